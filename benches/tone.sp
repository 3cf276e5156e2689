tubular-tap gates' common mode under slow full-scale data, high range
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4

* settle is released from the start, as in operate. 3 and 10 mhz lie below the follower's
* corner and about the midpoint's, where the leakage element is most exposed
.param frequency=3meg
vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 {vdd}
vsettle settle_drive 0 0

vyps yps 0 sin({vdd-0.3} 0.25 {frequency})
vyns yns 0 sin({vdd-0.3} -0.25 {frequency})
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
foreach f 3e6 10e6
  alterparam frequency = $f
  reset
  save v(x1.vbg) v(x1.xcore.gp) v(x1.xcore.gn)
  tran 1n 8u 5u 2n
  let gcm = ((v(x1.xcore.gp) + v(x1.xcore.gn))/2 - v(x1.vbg))*1e3
  meas tran gate_cm_previous_mv avg gcm from=5.333333u to=6.666667u
  meas tran gate_cm_mv avg gcm from=6.666667u to=8u
  let gate_cm_drift_mv = gate_cm_mv - gate_cm_previous_mv
  echo "gate_cm_drift_mv = $&gate_cm_drift_mv"
end
.endc
.end
