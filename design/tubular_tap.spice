.include gilbert_core.spice
.include bias_gen.spice
.include tail_mirror.spice
.include load.spice
.include cmfb.spice

.subckt tubular_tap vdd vss vyp vyn vxp vxn outp outn range settle iref enable
*.PININFO vdd:B vss:B vyp:I vyn:I vxp:I vxn:I outp:O outn:O range:I settle:I iref:I enable:I

xcore vyp vyn vxp vxn outp outn tail vgc vbg iref range settle vdd vss gilbert_core
xbias vdd vss ibias icm vbg vgc vcmref enable enable_b bias_gen
xmirror iref tail ota_tail ibias icm enable_b vss tail_mirror
xload vdd outp outn vbleed load
xcmfb vdd vss outp outn vcmref vbleed ota_tail enable cmfb

.ends tubular_tap
