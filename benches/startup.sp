tubular-tap start-up from a supply ramp, gates starting at 0 v and at vdd
.include ../design/tubular_tap.spice
.include fixture.spice
.option method=gear reltol=1e-4
.include shadows.spice

.param gate_start=0
vsupply vdd 0 pwl(0 0 1u {vdd})
venable enable_drive vdd 0
vrange range_drive 0 0
vsettle settle_drive 0 pwl(0 0 1u {vdd} 3.2u {vdd} 3.2001u 0)

* inputs follow the supply, no data
vyps yps 0 pwl(0 0 1u {vdd-0.3})
vyns yns 0 pwl(0 0 1u {vdd-0.3})
vxps xps 0 pwl(0 0 1u {vdd-0.1})
vxns xns 0 pwl(0 0 1u {vdd-0.1})

* the tail current from a copy of the mirror's output at its own node voltages
xtail_copy x1.tail iref shadow_tail

.ic v(x1.xcore.gp)={gate_start*vdd} v(x1.xcore.gn)={gate_start*vdd}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) v(x1.vbg) v(x1.xcore.gp) v(x1.xcore.gn) @n.xtail_copy.xcopy.xm.nsg13_lv_nmos[ids]

* gates from 0 v
tran 2n 8u uic
let outcm = (v(outp) + v(outn))/2
let itail = @n.xtail_copy.xcopy.xm.nsg13_lv_nmos[ids]
let vbg = v(x1.vbg)
let vdd = v(vdd)
wrdata startup_zero.txt vdd outcm itail vbg
let gate_p = (v(x1.xcore.gp) - v(x1.vbg))*1e3
let gate_n = (v(x1.xcore.gn) - v(x1.vbg))*1e3
meas tran gate_release_mv find gate_p at=3.2u
meas tran gate_release_mv find gate_n at=3.2u

* gates from vdd
alterparam gate_start = 1
reset
tran 2n 8u uic
let outcm = (v(outp) + v(outn))/2
let itail = @n.xtail_copy.xcopy.xm.nsg13_lv_nmos[ids]
let vbg = v(x1.vbg)
let vdd = v(vdd)
wrdata startup_vdd.txt vdd outcm itail vbg
let gate_p = (v(x1.xcore.gp) - v(x1.vbg))*1e3
let gate_n = (v(x1.xcore.gn) - v(x1.vbg))*1e3
meas tran gate_release_mv find gate_p at=3.2u
meas tran gate_release_mv find gate_n at=3.2u
.endc
.end
