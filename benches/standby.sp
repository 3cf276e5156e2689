tubular-tap supply current with enable low, against the current with enable high
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4

.param on=0
vsupply vdd 0 {vdd}
venable enable_drive 0 {on*vdd}
vrange range_drive 0 0
vsettle settle_drive 0 {(1-on)*vdd}

vyps yps 0 {vdd-0.3}
vyns yns 0 {vdd-0.3}
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

.control
let off_current = 0
save vtap#branch v(outp) v(outn) v(iref) v(x1.vbg) v(x1.vgc) v(x1.ibias) v(x1.vbleed) v(x1.xcore.gp) v(x1.xcore.gn) v(vdd)

* idle current from a transient, as the operating point alone can hide a stuck node;
* the transient opens a plot of its own, so the disabled current is kept in const
tran 1n 2u
let tap_current = i(vtap)
meas tran off_mean avg tap_current from=1u to=2u
let off_ua = off_mean*1e6
echo "off_ua = $&off_ua"
let const.off_current = off_mean
let out_drop = v(vdd) - (v(outp) + v(outn))/2
meas tran out_drop_off avg out_drop from=1u to=2u
let out_drop_off_mv = out_drop_off*1e3
echo "out_drop_off_mv = $&out_drop_off_mv"
meas tran iref_off avg v(iref) from=1u to=2u
let iref_off_mv = iref_off*1e3
echo "iref_off_mv = $&iref_off_mv"
* each bias node from the rail that its switch holds it at, the larger of two as (a + b + |a - b|)/2
let level = abs(v(x1.vbg))
foreach distance abs(v(x1.vgc)) abs(v(iref)) abs(v(vdd)-v(x1.ibias)) abs(v(vdd)-v(x1.vbleed)) abs(v(vdd)-v(outp)) abs(v(vdd)-v(outn))
  let other = $distance
  let level = (level + other + abs(level - other))/2
end
meas tran level_off max level from=1u to=2u
let level_mv = level_off*1e3
echo "level_mv = $&level_mv"
meas tran gate_p_off avg v(x1.xcore.gp) from=1u to=2u
meas tran gate_n_off avg v(x1.xcore.gn) from=1u to=2u
let gate_p_off_mv = gate_p_off*1e3
let gate_n_off_mv = gate_n_off*1e3
echo "gate_p_off_mv = $&gate_p_off_mv"
echo "gate_n_off_mv = $&gate_n_off_mv"

alterparam on = 1
reset
tran 1n 1u
let tap_current = i(vtap)
meas tran on_mean avg tap_current from=0.5u to=1u
let on_ua = on_mean*1e6
echo "on_ua = $&on_ua"
let off_pct = 100*const.off_current/on_mean
echo "off_pct = $&off_pct"
.endc
.end
