tail mirror output current at its operating drain voltage, after settle is released
.include ../../design/tubular_tap.spice
.include ../../design/tubular_tap_wiring.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* the blocks and wire loads of the top level, the tail read through vtail
xcore vyp vyn vxp vxn outp outn tail_core vgc vbg iref range settle vdd 0 gilbert_core
xbias vdd 0 ibias icm vbg vgc vcmref vdd enable_b bias_gen
xmirror iref tail ota_tail ibias icm enable_b 0 tail_mirror
xload vdd outp outn vbleed load
xcmfb vdd 0 outp outn vcmref vbleed ota_tail vdd cmfb
vtail tail_core tail 0
xwiring tail vbg vgc vbleed ota_tail outp outn vcmref ibias icm iref vdd enable_b 0 tubular_tap_wiring

* reference current with its shunt
iref vdd iref 50u
rref vdd iref 10meg
cref vdd iref 0.5p

* next-stage load
cloadp outp 0 100f
cloadn outn 0 100f

* data and control through the fixture's resistors, settle released at 50 ns
vyps yps 0 {vdd-0.3}
vyns yns 0 {vdd-0.3}
vxps xps 0 {vdd-0.1}
vxns xns 0 {vdd-0.1}
ryp yps vyp 50
ryn yns vyn 50
rxp xps vxp 50
rxn xns vxn 50
vrange range_drive 0 0
vsettle settle_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rrange range_drive range 200
rsettle settle_drive settle 200

* a failed meas keeps the value it had, so each starts from a value no run can give
.control
save vtail#branch v(tail)
tran 100p 400n
let tail_mean = -1
let vds_mean = -1
meas tran tail_mean avg i(vtail) from=200n to=400n
meas tran vds_mean avg v(tail) from=200n to=400n
if tail_mean > 0
  let tail_ma = tail_mean*1e3
  echo "tail_ma = $&tail_ma"
end
if vds_mean > 0
  let tail_vds_mv = vds_mean*1e3
  echo "tail_vds_mv = $&tail_vds_mv"
end
.endc
.end
