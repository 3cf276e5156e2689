bias generator and tail mirror, operating point and power-up
.include ../../design/tail_mirror.spice
.include ../../design/bias_gen.spice
.option method=gear reltol=1e-4

* supplies ramp 0 to vdd in 1 us for the transient
vdd_tm vdd_tm 0 dc {vdd} pwl(0 0 1u {vdd})
vdd_bg vdd_bg 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0

* reference from the bench
iref vdd_tm iref dc 50u pwl(0 0 1u 50u)
rref vdd_tm iref 10meg
cref vdd_tm iref 0.5p

* core and cmfb stand-ins
vtail tail 0 0.11
viota iota 0 0.4

x1 iref tail iota ibias icm vss tail_mirror

.control
op
let vbg_op = v(vbg)
let vgc_op = v(vgc)
let vcmref_op = v(vcmref)
let vdd_now = v(vdd_bg)
let vgc_drop = vdd_now - vgc_op
let vcm_drop = vdd_now - vcmref_op
let v_rep = v(x2.rep)
let i_stack = @n.x2.xm_rep.nsg13_lv_nmos[ids]*1e6
let i_ibias = @n.x2.xp_ref.nsg13_lv_pmos[ids]*1e6
let i_cm = @n.x2.xm_cas.nsg13_lv_nmos[ids]*1e6
let i_bg = -i(vdd_bg)*1e6
let i_bg_bias = i_bg - i_cm
let i_tm = -i(vdd_tm)*1e6
let i_tail = -i(vtail)*1e3
let i_iota = -i(viota)*1e6
let v_icm = v(icm)
let v_ibias = v(ibias)
echo "vbg = $&vbg_op"
echo "vgc = $&vgc_op"
echo "vcmref = $&vcmref_op"
echo "vdd_minus_vgc = $&vgc_drop"
echo "vdd_minus_vcmref = $&vcm_drop"
echo "v_rep = $&v_rep"
echo "v_icm = $&v_icm"
echo "v_ibias = $&v_ibias"
echo "i_stack_ua = $&i_stack"
echo "i_ibias_ua = $&i_ibias"
echo "i_cm_ua = $&i_cm"
echo "i_tail_ma = $&i_tail"
echo "i_iota_ua = $&i_iota"
echo "i_supply_tail_mirror_ua = $&i_tm"
echo "i_supply_bias_gen_ua = $&i_bg"
echo "i_supply_bias_gen_less_icm_ua = $&i_bg_bias"
set vbg_final = $&vbg_op
set vgc_final = $&vgc_op
set vcmref_final = $&vcmref_op

* power-up, settling to within 10 mV of the operating point
tran 5n 6u
let e_vbg = abs(v(vbg) - $vbg_final)
let e_vgc = abs(v(vgc) - $vgc_final)
let e_vcmref = abs(v(vcmref) - $vcmref_final)
meas tran t_vbg when e_vbg=0.01 cross=last
meas tran t_vgc when e_vgc=0.01 cross=last
meas tran t_vcmref when e_vcmref=0.01 cross=last
meas tran end_vbg find e_vbg at=6u
let t_vbg_us = t_vbg*1e6
let t_vgc_us = t_vgc*1e6
let t_vcmref_us = t_vcmref*1e6
let end_vbg_mv = end_vbg*1e3
echo "settle_vbg_us = $&t_vbg_us"
echo "settle_vgc_us = $&t_vgc_us"
echo "settle_vcmref_us = $&t_vcmref_us"
echo "end_error_vbg_mv = $&end_vbg_mv"
.endc
.end
