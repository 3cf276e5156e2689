tail mirror output currents
.include ../../design/tail_mirror.spice
.option method=gear reltol=1e-4

* reference and held outputs
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u
rref vdd iref 10meg
cref vdd iref 0.5p
vtail tail 0 0.11
viota iota 0 0.4
vibias ibias 0 {vdd-0.42}
vicm icm 0 0.43

x1 iref tail iota ibias icm vss tail_mirror

.control
op
let v_iref = v(iref)
let i_tail = -i(vtail)*1e3
let i_iota = -i(viota)*1e6
let i_ibias = -i(vibias)*1e6
let i_icm = -i(vicm)*1e6
let tail_error = (i_tail/1.5 - 1)*100
echo "v_iref = $&v_iref"
echo "i_tail_ma = $&i_tail"
echo "tail_error_pct = $&tail_error"
echo "i_iota_ua = $&i_iota"
echo "i_ibias_ua = $&i_ibias"
echo "i_icm_ua = $&i_icm"
let vov_tail = @n.x1.xm_tail.nsg13_lv_nmos[vgt]
let vdsat_tail = @n.x1.xm_tail.nsg13_lv_nmos[vdss]
echo "vov_tail = $&vov_tail"
echo "vdsat_tail = $&vdsat_tail"

dc vtail 0.09 0.13 0.01
let i_sweep = -i(vtail)*1e3
meas dc i_tail_100_ma find i_sweep at=0.10
meas dc i_tail_120_ma find i_sweep at=0.12
.endc
.end
