Tail mirror ratio
=================

The tail device has only about 0.1 V across it, set by the VBG replica. With a
plain 30 to 1 ratio from the 50 uA reference, drain-induced barrier lowering
left the tail at about 86 % of the diode's current density, near 1.26 mA. The
output device was therefore made 680 fingers of 2.5/1 um against the diode's
19, a ratio of 36 to 1.

The trim holds at tt only, because the same effect changes with the corner.
With the tail node held at 0.11 V (the tail mirror alone, run directly with
ngspice and the kit's corner models, outside the project's benches) the tail
carries 1.499 mA at tt, 1.399 mA at ss_cold (−6.7 %), 1.465 mA at ss_hot,
1.511 mA at ff_cold and 1.566 mA at ff_hot (+4.5 %). Near 0.11 V the current
rises about 2.5 % for each 10 mV of V_DS, so the tail's V_DS over the corners
adds to this spread. ``operate`` prints the tail current after data, and the
row ``tail_current`` holds it within ±10 % of its tt figure.
