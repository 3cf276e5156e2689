Tail mirror ratio
=================

The tail device has only about 0.1 V across it, set by the VBG replica. With a
plain 30 to 1 ratio from the 50 uA reference, drain-induced barrier lowering
left the tail at about 86 % of the diode's current density, near 1.26 mA. The
output device was therefore made 36 times the diode, and since the mirror is
drawn it is 140 units of 12/1 um against the diode's 4, a ratio of 35 to 1
(see the section on the unit below).

The trim holds at tt only, because the same effect changes with the corner.
With the tail node held at 0.11 V (the tail mirror alone, run directly with
ngspice and the kit's corner models, outside the project's benches) the tail
carries 1.499 mA at tt, 1.399 mA at ss_cold (−6.7 %), 1.465 mA at ss_hot,
1.511 mA at ff_cold and 1.566 mA at ff_hot (+4.5 %). Near 0.11 V the current
rises about 2.5 % for each 10 mV of V_DS, so the tail's V_DS over the corners
adds to this spread. ``operate`` prints the tail current after data, and the
row ``tail_current`` holds it within ±10 % of its tt figure.

Unit width
----------

The schematic first had 2.5/1 um fingers: 680 in the tail and 19 in the diode.
Drawn that way, the extracted mirror holds one device for each finger, and the
whole-circuit ``idd`` bench took 67 s at tt against 17 s with the mirror as one
instance (ngspice runs of a copy of the tap with the fingers written out, on
the circuit of 7e9794f). Every output is therefore made of one 12/1 um unit:
the diode 4, the tail 140, the OTA tail 3, ibias 1 and icm 2, 150 fingers in
all.

Wider fingers lower the threshold of this kit's NMOS. With the diode at
50 uA, its V_GS falls from 0.304 V with 2.5 um fingers to 0.273 V with 12 um
and 0.256 V with 24 um (the diode and a 36-fold output run directly with
ngspice at tt). The mirror ratio hardly moves (31.0 to 31.4 at a V_DS of
0.11 V), but the iref line also biases the core's leakage sinks, and ibias
and icm were sized against the old diode. A first try with 24 um units and
the other outputs in their old widths gave 1.388 mA in the tail against
1.525 mA at tt (``idd``, core extracted), because ibias, now a narrower
finger than the diode, lost current and with it VBG and the tail's V_DS.
With 12 um units the repairs are:

- every output a whole number of units, so ibias is 12/48 of the reference
  rather than 10/47.5; the bias generator's PMOS output is 90 um rather than
  110 um, which keeps its 37.5 uA;
- icm two units, 0.5 of the reference rather than 0.474, with 19 copies of
  R_L in the VCMREF string rather than 20, which keeps the output common mode;
- the tail 140 units (35 to 1) rather than 144, which gives 1.519 mA at tt
  as before;
- the core's leakage sinks 0.5/8 um rather than 0.5/13 um: at the lower V_GS
  the 13 um sinks fell to 0.04 uA and the gates' corner to 41 kHz; at 8 um
  they carry 0.089 uA at tt and the corner is 47 to 72 kHz over the corners.

Checked with ``signoff sim`` (``idd``, ``operate``, ``lf``; the core
extracted, the other blocks as schematics) at tt, ss_cold, ss_hot and ff_hot
before the other blocks were drawn: the tail carries 1.384 to 1.635 mA after
data, and the core's headroom is −93.1 mV at ss_hot against −96.2 mV before.
