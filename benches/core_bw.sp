gilbert core bandwidth of each range, fed by the schematics of its neighbours
.include ../design/bias_gen.spice
.include ../design/tail_mirror.spice
.include ../design/load.spice
.include ../design/cmfb.spice
.include ../design/tubular_tap_wiring.spice
.option method=gear reltol=1e-4

.param high=0
vsupply vdd 0 {vdd}

* the blocks and wire loads of the top level
xcore vyp vyn vxp vxn outp outn tail vgc vbg iref range settle vdd 0 gilbert_core
xbias vdd 0 ibias icm vbg vgc vcmref vdd enable_b bias_gen
xmirror iref tail ota_tail ibias icm enable_b 0 tail_mirror
xload vdd outp outn vbleed load
xcmfb vdd 0 outp outn vcmref vbleed ota_tail vdd cmfb
xwiring tail vbg vgc vbleed ota_tail outp outn vcmref ibias icm iref vdd enable_b 0 tubular_tap_wiring

* reference current with its shunt
iref vdd iref 50u
rref vdd iref 10meg
cref vdd iref 0.5p

* next-stage load
cloadp outp 0 100f
cloadn outn 0 100f

* inputs through 50 ohm a side
vyps yps 0 dc {vdd-0.3} ac 0.5
vyns yns 0 dc {vdd-0.3} ac 0.5 180
vxps xps 0 {vdd-0.1+0.075}
vxns xns 0 {vdd-0.1-0.075}
ryp yps vyp 50
ryn yns vyn 50
rxp xps vxp 50
rxn xns vxn 50
vrange range 0 {high*vdd}
vsettle settle 0 0

.control
foreach level 0 1
  alterparam high = $level
  reset
  ac dec 40 1meg 20g
  let g = mag(v(outp,outn))
  meas ac g100 find g at=100meg
  let g3 = g100/sqrt(2)
  meas ac f3db when g=g3 fall=last
  let bw = f3db/1e9
  echo "bw_ghz = $&bw"
end
.endc
.end
