tubular-tap tail voltage set through vbg, after settle is released
.include ../../design/tubular_tap.spice
.include ../fixture.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 0
vsettle settle_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)

vyps yps 0 {vdd-0.3}
vyns yns 0 {vdd-0.3}
vxps xps 0 {vdd-0.1}
vxns xns 0 {vdd-0.1}

* a failed meas keeps the value it had, so each starts from a value no run can give
.control
save v(x1.tail) v(x1.vbg)
tran 100p 400n
let tail_mean = -1
let vbg_mean = -1
meas tran tail_mean avg v(x1.tail) from=200n to=400n
meas tran vbg_mean avg v(x1.vbg) from=200n to=400n
if tail_mean > 0
  let tail_mv = tail_mean*1e3
  echo "tail_mv = $&tail_mv"
end
if vbg_mean > 0
  echo "vbg_v = $&vbg_mean"
end
.endc
.end
