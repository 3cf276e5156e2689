.include gilbert_core.spice
.include bias_gen.spice
.include tail_mirror.spice
.include load.spice
.include cmfb.spice

.subckt tubular_tap vdd vss vyp vyn vxp vxn outp outn range settle iref

xcore vyp vyn vxp vxn outp outn tail vgc vbg iref range settle vdd vss gilbert_core
xbias vdd vss ibias icm vbg vgc vcmref bias_gen
xmirror iref tail ota_tail ibias icm vss tail_mirror
xload vdd outp outn vbleed load
xcmfb vdd vss outp outn vcmref vbleed ota_tail cmfb

* routing between blocks
xw_tail tail vss cparasitic c=8f
xw_outp outp vss cparasitic c=8f
xw_outn outn vss cparasitic c=8f
xw_vbg vbg vss cparasitic c=10f
xw_vgc vgc vss cparasitic c=10f
xw_vbleed vbleed vss cparasitic c=5f
xw_ota_tail ota_tail vss cparasitic c=5f

.ends tubular_tap
