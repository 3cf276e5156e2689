common-mode loop gain of load and cmfb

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

* loop break at vbleed
* the series source keeps the dc loop closed, and the bleed gates stay on the ota output
vinj vbleed_load vbleed_ota dc 0 ac 0
iinj 0 vbleed_ota dc 0 ac 0

xload vdd outp outn vbleed_load load
xcmfb vdd 0 outp outn vcmref vbleed_ota iota cmfb

.control
* voltage injection, then current injection
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 50 1k 20g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 1k 20g

* middlebrook double injection, exact for a break at one node
* ac1 must be the voltage run, so keep these two runs first in the deck
* iinj feeds the ota side, so the load side takes -i(vinj) of the injected current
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
