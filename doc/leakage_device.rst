Leakage device headroom
=======================

The plan set each gate's DC level with a leakage NMOS between the gate and
VBG, its gate at VLK from a diode-connected copy carrying I_set of 5 nA above
VBG. A single-device operating point (schematic, run directly with ngspice;
its deck is not kept in the project) at ss_cold (1.08 V, −40 °C) put V_GS of a
0.15/1 um NMOS at 0.37 V for 5 nA with its source at 0.65 V, and the Vy pair's
V_GS at 0.77 V for 0.75 mA, so VBG sits near 0.88 V and VLK near 1.25 V, above
the supply. The replica and its current source cannot work there.

The leakage device is now a 0.15/1 um PMOS with its n-well tied to VBG, so it
has no body effect. Its replica in the bias generator is diode-connected from
VBG down to VLK and carries I_set into an NMOS sink, so VLK = VBG − V_SG sits
near 0.43 V at ss_cold and 0.55 V at ff_hot (``benches/blocks/bias_gen_op.sp``
on the schematic, run directly with ngspice and the kit's corner models on
2026-12-24). The
reset PMOS shares the same well at VBG.

VLK carries no decoupling capacitor. It rises through the replica diode at
power-up and only falls through the 5 nA sink, so it settles within the supply
ramp. The ``startup`` bench prints ``vlk_settle_us``, 0.02 us after the supply
reaches 90 % at tt and at most 0.07 us at any corner in the sign-off run
named in the README.
