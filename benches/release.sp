tubular-tap settle released at four phases of full-scale data
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4

.param release=2u
vsupply vdd 0 {vdd}
vrange range_drive 0 0
vsettle settle_drive 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)

vyps yps 0 sin({vdd-0.3} 0.125 100meg)
vyns yns 0 sin({vdd-0.3} -0.125 100meg)
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
save v(x1.xcore.gp) v(x1.xcore.gn)

* release at 0, 90, 180 and 270 degrees of the tone
foreach delay 2u 2.0025u 2.005u 2.0075u
  alterparam release = $delay
  reset
  tran 50p 2.1u
  let gate_diff = (v(x1.xcore.gp) - v(x1.xcore.gn))*1e3
  meas tran release_gate_mv avg gate_diff from=2.03u to=2.08u
end
.endc
.end
