tubular-tap settle released at four phases of full-scale data
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4

* released 1.2 us in, over four reset time constants at the slowest corner; the output's last 80 ns are judged
.param phase=0 start=1.2u
.param release={start+phase*10n/360}
vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 0
vsettle settle_drive 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)

vyps yps 0 sin({vdd-0.3} 0.125 100meg)
vyns yns 0 sin({vdd-0.3} -0.125 100meg)
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
set wr_singlescale
set wr_vecnames
save v(x1.xcore.gp) v(x1.xcore.gn) v(outp) v(outn)

* release at 0, 90, 180 and 270 degrees of the tone
foreach degrees 0 90 180 270
  alterparam phase = $degrees
  reset
  tran 100p 1.3u
  let gate_diff = (v(x1.xcore.gp) - v(x1.xcore.gn))*1e3
  meas tran release_gate_mv avg gate_diff from=1.23u to=1.28u
  let out = v(outp) - v(outn)
  wrdata release_{$degrees}.txt out
end

* undisturbed, settle released at the start
alterparam phase = 0
alterparam start = 1n
reset
tran 100p 1.3u
let out = v(outp) - v(outn)
wrdata release_none.txt out
.endc
.end
