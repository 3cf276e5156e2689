Tail mirror ratio
=================

The tail device has only 0.10 to 0.12 V across it, set by the resistor under
the VBG replica. With a plain 30 to 1 ratio from the 50 uA reference, drain
induced barrier lowering left the tail at about 86 % of the diode's current
density, near 1.26 mA. The output device was therefore made 680 fingers of
2.5/1 um against the diode's 19, a ratio of 36 to 1, which gives 1.499 mA at
0.11 V in the mirror's block bench at tt and 1.50 mA in the whole circuit
(``idd`` prints ``tail_ma``; schematic, sign-off run named in the README).

The trim holds at tt only. The mirror's block bench gave −6.8 % at ss_cold
and +4.4 % at ff_hot, because the same effect changes with the corner. The
block bench figures are from ``benches/blocks/tail_mirror_op.sp`` on the
schematic, run directly with ngspice and the kit's corner models at tt,
ss_cold and ff_hot on 2026-12-24.
