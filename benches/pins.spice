* sources through 50 ohm a side, control pins through 200 ohm
ryp yps vyp 50
ryn yns vyn 50
rxp xps vxp 50
rxn xns vxn 50
rrange range_drive range 200
rsettle settle_drive settle 200

* reference current with its shunt
iref vdd iref 50u
rref vdd iref 10meg
cref vdd iref 0.5p

* next-stage load
cloadp outp 0 100f
cloadn outn 0 100f

x1 vdd 0 vyp vyn vxp vxn outp outn range settle iref tubular_tap
