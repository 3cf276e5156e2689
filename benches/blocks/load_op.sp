load and cmfb operating point

.include ../../design/load.spice
.include ../../design/cmfb.spice

vdd vdd 0 {vdd}

* core stand-in
* 68 ff is the drain capacitance of two quad devices at this bias, overlap included
icore_p outp 0 0.75m
icore_n outn 0 0.75m
ccore_p outp 0 68f
ccore_n outn 0 68f
cbench_p outp 0 100f
cbench_n outn 0 100f

* vcmref from 20 load resistors
xrcm1 vdd cm1 vdd rppd w=2u l=4u
xrcm2 cm1 cm2 vdd rppd w=2u l=4u
xrcm3 cm2 cm3 vdd rppd w=2u l=4u
xrcm4 cm3 cm4 vdd rppd w=2u l=4u
xrcm5 cm4 cm5 vdd rppd w=2u l=4u
xrcm6 cm5 cm6 vdd rppd w=2u l=4u
xrcm7 cm6 cm7 vdd rppd w=2u l=4u
xrcm8 cm7 cm8 vdd rppd w=2u l=4u
xrcm9 cm8 cm9 vdd rppd w=2u l=4u
xrcm10 cm9 cm10 vdd rppd w=2u l=4u
xrcm11 cm10 cm11 vdd rppd w=2u l=4u
xrcm12 cm11 cm12 vdd rppd w=2u l=4u
xrcm13 cm12 cm13 vdd rppd w=2u l=4u
xrcm14 cm13 cm14 vdd rppd w=2u l=4u
xrcm15 cm14 cm15 vdd rppd w=2u l=4u
xrcm16 cm15 cm16 vdd rppd w=2u l=4u
xrcm17 cm16 cm17 vdd rppd w=2u l=4u
xrcm18 cm17 cm18 vdd rppd w=2u l=4u
xrcm19 cm18 cm19 vdd rppd w=2u l=4u
xrcm20 cm19 cmtap vdd rppd w=2u l=4u
icm cmtap 0 29u
ecm vcmref 0 cmtap 0 1

* ota tail
iiota iota 0 40u

xload vdd outp outn vbleed load
xcmfb vdd 0 outp outn vcmref vbleed iota cmfb

.control
op
let vsupply = v(vdd)
let vout_cm = (v(outp) + v(outn))/2
let cm_headroom = vsupply - vout_cm
let cm_error_mv = 1000*(vout_cm - v(vcmref))
let bleed_p_ua = 1e6*@n.xload.xmb_p.nsg13_lv_pmos[ids]
let bleed_n_ua = 1e6*@n.xload.xmb_n.nsg13_lv_pmos[ids]
let bleed_share_pct = 100*(bleed_p_ua + bleed_n_ua)/1500
let vbleed = v(vbleed)
let vbleed_to_vdd = vsupply - v(vbleed)
let bleed_sat_mv = 1000*(cm_headroom - @n.xload.xmb_p.nsg13_lv_pmos[vdss])
let ota_out_sat_mv = 1000*(v(vbleed) - v(iota) - @n.xcmfb.xm2.nsg13_lv_nmos[vdss])
let ota_diode_sat_mv = 1000*(v(xcmfb.diode) - v(iota) - @n.xcmfb.xm1.nsg13_lv_nmos[vdss])
let viota = v(iota)
echo "vout_cm = $&vout_cm"
echo "cm_headroom = $&cm_headroom"
echo "cm_error_mv = $&cm_error_mv"
echo "bleed_p_ua = $&bleed_p_ua"
echo "bleed_n_ua = $&bleed_n_ua"
echo "bleed_share_pct = $&bleed_share_pct"
echo "vbleed = $&vbleed"
echo "vbleed_to_vdd = $&vbleed_to_vdd"
echo "bleed_sat_mv = $&bleed_sat_mv"
echo "viota = $&viota"
echo "ota_out_sat_mv = $&ota_out_sat_mv"
echo "ota_diode_sat_mv = $&ota_diode_sat_mv"
.endc

.end
