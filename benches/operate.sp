tubular-tap operating point after 6 us of full-scale data at full weight, each range
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4

* settle is released from the start, so the gates begin at their operating point and find their
* own mean under the data. 6 us is nearly two time constants of the gates at the slowest corner,
* and the drift between the last two windows shows what is still to come.
.param high=0
.param amplitude={0.125*(1+high)}
vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 {high*vdd}
vsettle settle_drive 0 0

vyps yps 0 sin({vdd-0.3} {amplitude} 100meg)
vyns yns 0 sin({vdd-0.3} {-amplitude} 100meg)
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}

* shadow devices: one finger of each core device, and copies of the tail mirror's output and of
* the bleed sources, each driven by the drawn device's own node voltages
.include shadows.spice
xsh1 x1.xcore.qp x1.xcore.gp x1.tail shadow_n wf=2u lf=0.13u
xsh2 x1.xcore.qn x1.xcore.gn x1.tail shadow_n wf=2u lf=0.13u
xsh3 outn vxp x1.xcore.qp shadow_n wf=5u lf=1.2u
xsh4 outp vxn x1.xcore.qp shadow_n wf=5u lf=1.2u
xsh5 outn vxn x1.xcore.qn shadow_n wf=5u lf=1.2u
xsh6 outp vxp x1.xcore.qn shadow_n wf=5u lf=1.2u
xtail_copy x1.tail iref shadow_tail
xbleed_copy_p outp x1.vbleed vdd shadow_bleed
xbleed_copy_n outn x1.vbleed vdd shadow_bleed

* figures come from the last 200 ns window (twenty data periods), drifts from the last window
* less the one before
.control
foreach level 0 1
  alterparam high = $level
  reset
  save v(outp) v(outn) v(x1.tail) v(x1.vbg) v(x1.xcore.gp) v(x1.xcore.gn) v(x1.xcore.qp) v(x1.xcore.qn) v(vxp) v(vxn)
  save @n.xsh1.xm.nsg13_lv_nmos[vdss] @n.xsh2.xm.nsg13_lv_nmos[vdss] @n.xsh3.xm.nsg13_lv_nmos[vdss]
  save @n.xsh4.xm.nsg13_lv_nmos[vdss] @n.xsh5.xm.nsg13_lv_nmos[vdss] @n.xsh6.xm.nsg13_lv_nmos[vdss]
  save @n.xbleed_copy_p.xcopy.xm.nsg13_lv_pmos[ids] @n.xbleed_copy_n.xcopy.xm.nsg13_lv_pmos[ids]
  save @n.xtail_copy.xcopy.xm.nsg13_lv_nmos[vdss] @n.xtail_copy.xcopy.xm.nsg13_lv_nmos[ids]
  tran 0.5n 6u 5.6u

  * core headroom
  let tail = v(x1.tail)
  let m1 = v(x1.xcore.qp) - tail - @n.xsh1.xm.nsg13_lv_nmos[vdss]
  let m2 = v(x1.xcore.qn) - tail - @n.xsh2.xm.nsg13_lv_nmos[vdss]
  let m3 = v(outn) - v(x1.xcore.qp) - @n.xsh3.xm.nsg13_lv_nmos[vdss]
  let m4 = v(outp) - v(x1.xcore.qp) - @n.xsh4.xm.nsg13_lv_nmos[vdss]
  let m5 = v(outn) - v(x1.xcore.qn) - @n.xsh5.xm.nsg13_lv_nmos[vdss]
  let m6 = v(outp) - v(x1.xcore.qn) - @n.xsh6.xm.nsg13_lv_nmos[vdss]
  let vy_margin = min(m1, m2)*1e3
  let quad_margin = min(min(m3, m4), min(m5, m6))*1e3
  meas tran vy_pair_margin_mv min vy_margin from=5.8u to=6u
  meas tran quad_margin_mv min quad_margin from=5.8u to=6u
  let core_margin_mv = min(vy_pair_margin_mv, quad_margin_mv)
  echo "core_margin_mv = $&core_margin_mv"

  * tail
  let tail_mv = tail*1e3
  let tail_margin = (tail - @n.xtail_copy.xcopy.xm.nsg13_lv_nmos[vdss])*1e3
  let tail_current = @n.xtail_copy.xcopy.xm.nsg13_lv_nmos[ids]*1e3
  meas tran tail_vds_previous_mv avg tail_mv from=5.6u to=5.8u
  meas tran tail_vds_mv avg tail_mv from=5.8u to=6u
  meas tran tail_margin_mv min tail_margin from=5.8u to=6u
  meas tran tail_ma avg tail_current from=5.8u to=6u
  let tail_drift_mv = tail_vds_mv - tail_vds_previous_mv
  echo "tail_drift_mv = $&tail_drift_mv"

  * gates' common mode from vbg
  let gcm = ((v(x1.xcore.gp) + v(x1.xcore.gn))/2 - v(x1.vbg))*1e3
  meas tran gate_cm_previous_mv avg gcm from=5.6u to=5.8u
  meas tran gate_cm_mv avg gcm from=5.8u to=6u
  let gate_cm_drift_mv = gate_cm_mv - gate_cm_previous_mv
  echo "gate_cm_drift_mv = $&gate_cm_drift_mv"

  * bleed current, each side
  let bleed_p = @n.xbleed_copy_p.xcopy.xm.nsg13_lv_pmos[ids]*1e6
  let bleed_n = @n.xbleed_copy_n.xcopy.xm.nsg13_lv_pmos[ids]*1e6
  meas tran bleed_p_previous_ua avg bleed_p from=5.6u to=5.8u
  meas tran bleed_n_previous_ua avg bleed_n from=5.6u to=5.8u
  meas tran bleed_p_ua avg bleed_p from=5.8u to=6u
  meas tran bleed_n_ua avg bleed_n from=5.8u to=6u
  echo "bleed_ua = $&bleed_p_ua"
  echo "bleed_ua = $&bleed_n_ua"
  let bleed_drift_p = bleed_p_ua - bleed_p_previous_ua
  let bleed_drift_n = bleed_n_ua - bleed_n_previous_ua
  echo "bleed_drift_ua = $&bleed_drift_p"
  echo "bleed_drift_ua = $&bleed_drift_n"
end
.endc
.end
