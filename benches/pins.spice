* sources through 50 ohm a side, control pins through 200 ohm
ryp yps vyp 50
ryn yns vyn 50
rxp xps vxp 50
rxn xns vxn 50
rrange range_drive range 200
rsettle settle_drive settle 200
renable enable_drive enable 200

* reference current with its shunt
iref vdd iref 50u
rref vdd iref 10meg
cref vdd iref 0.5p

* next-stage load
cloadp outp 0 100f
cloadn outn 0 100f

* the tap's own supply current, without the reference's
vtap vdd tap_vdd 0
x1 tap_vdd 0 vyp vyn vxp vxn outp outn range settle iref enable tubular_tap
