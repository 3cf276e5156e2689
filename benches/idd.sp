tubular-tap supply current after settle is released
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4
.include shadows.spice

vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 0
vsettle settle_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)

vyps yps 0 {vdd-0.3}
vyns yns 0 {vdd-0.3}
vxps xps 0 {vdd-0.1}
vxns xns 0 {vdd-0.1}

* the tail current from a copy of the mirror's output at its own node voltages
xtail_copy x1.tail iref shadow_tail

.control
save vsupply#branch @n.xtail_copy.xcopy.xm.nsg13_lv_nmos[ids]
tran 100p 400n
let supply = -i(vsupply)
meas tran supply_mean avg supply from=200n to=400n
let idd_ma = supply_mean*1e3
echo "idd_ma = $&idd_ma"
let tail = @n.xtail_copy.xcopy.xm.nsg13_lv_nmos[ids]
meas tran tail_mean avg tail from=200n to=400n
let tail_ma = tail_mean*1e3
echo "tail_ma = $&tail_ma"
.endc
.end
