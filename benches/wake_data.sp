tubular-tap waking from power-down with full-scale data running, against a second tap that stays on
.param amplitude=0.125
.include wake.spice

* the reference: a second tap on the same sources and loads, enabled and released from the start
ryp_ref yps vyp_ref 50
ryn_ref yns vyn_ref 50
rxp_ref xps vxp_ref 50
rxn_ref xns vxn_ref 50
iref_ref vdd iref_ref 50u
rref_ref vdd iref_ref 10meg
cref_ref vdd iref_ref 0.5p
cloadp_ref outp_ref 0 100f
cloadn_ref outn_ref 0 100f
xwiring_ref x2.tail x2.vbg x2.vgc x2.vbleed x2.ota_tail outp_ref outn_ref x2.vcmref x2.ibias x2.icm iref_ref vdd x2.enable_b 0 tubular_tap_wiring
x2 vdd 0 vyp_ref vyn_ref vxp_ref vxn_ref outp_ref outn_ref 0 0 iref_ref vdd tubular_tap

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(enable) v(settle) v(outp) v(outn) v(outp_ref) v(outn_ref)
tran 1n 4.4u
let enable = v(enable)/v(vdd)
let settle = v(settle)/v(vdd)
let out = v(outp) - v(outn)
let reference = v(outp_ref) - v(outn_ref)
wrdata wake_data.txt enable settle out reference
.endc
.end
