tubular-tap common-mode loop gain, broken at vbleed
.include ../design/tubular_tap.spice
.include ../design/tubular_tap_wiring.spice
.option method=gear reltol=1e-4
.include shadows.spice

vsupply vdd 0 {vdd}

* the blocks of the top level, wired here so that vbleed can be split
xcore vyp vyn vxp vxn outp outn tail vgc vbg iref range settle vdd 0 gilbert_core
xbias vdd 0 ibias icm vbg vgc vcmref vdd enable_b bias_gen
xmirror iref tail ota_tail ibias icm enable_b 0 tail_mirror
xload vdd outp outn vbleed_load load
xcmfb vdd 0 outp outn vcmref vbleed_ota ota_tail vdd cmfb
xwiring tail vbg vgc vbleed_load ota_tail outp outn vcmref ibias icm iref vdd enable_b 0 tubular_tap_wiring

* the bleed currents from copies of the bleed sources at their own node voltages
xbleed_copy_p outp vbleed_load vdd shadow_bleed
xbleed_copy_n outn vbleed_load vdd shadow_bleed

* loop break, series voltage and shunt current injection
vinj vbleed_load vbleed_ota dc 0 ac 0
iinj 0 vbleed_ota dc 0 ac 0

* bench sources and loads
ryp yps vyp 50
ryn yns vyn 50
rxp xps vxp 50
rxn xns vxn 50
rrange range_drive range 200
rsettle settle_drive settle 200
vyps yps 0 {vdd-0.3}
vyns yns 0 {vdd-0.3}
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}
vrange range_drive 0 0
vsettle settle_drive 0 0
iref vdd iref 50u
rref vdd iref 10meg
cref vdd iref 0.5p
cloadp outp 0 100f
cloadn outn 0 100f

.control
* bias of the loop
op
let bleed_p = abs(@n.xbleed_copy_p.xcopy.xm.nsg13_lv_pmos[ids])*1e6
let bleed_n = abs(@n.xbleed_copy_n.xcopy.xm.nsg13_lv_pmos[ids])*1e6
let vbleed_to_vss = v(vbleed_ota)
let vbleed_to_vdd = v(vdd) - v(vbleed_ota)
let outcm_to_vcmref = ((v(outp) + v(outn))/2 - v(vcmref))*1e3
let outcm_to_vdd = v(vdd) - (v(outp) + v(outn))/2
echo "bleed_ua = $&bleed_p"
echo "bleed_ua = $&bleed_n"
echo "vbleed_from_vss_v = $&vbleed_to_vss"
echo "vbleed_from_vdd_v = $&vbleed_to_vdd"
echo "outcm_error_mv = $&outcm_to_vcmref"
echo "outcm_below_vdd_v = $&outcm_to_vdd"

* voltage injection, then current injection
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 50 1k 20g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 1k 20g

* double injection, ac1 must stay the voltage run
let tv = -ac1.v(vbleed_ota)/ac1.v(vbleed_load)
let ti = -1/i(vinj) - 1
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_loop_gain_db find loop_db at=1k
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf_deg find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + phase_at_ugf_deg
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
