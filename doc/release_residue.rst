Data left on the gates at release
=================================

The first cut's reset PMOS was 0.15/6 um. The clean-clone CI run of commit
cbb8f38 failed the project row ``release_gate_dc`` (within 2 mV) at ff_cold:
−2.17 to 2.13 mV, while tt (±1.61 mV), ss_cold, ss_hot and ff_hot held.

Cause. While ``settle`` is high, each gate is a high-pass from the data with
the reset time constant τ = C_gate / g_reset. The gate then lags the data by
an amount of the order of α·V_y/(ωτ), and this lag is what stays stored when
the reset opens; the first-order estimate gives 3.2 mV at ff_cold against the
2.2 mV printed, so it only sizes the effect. It is
largest when ``settle`` falls at the data's zero crossings (0 and 180 degrees)
and small at its peaks (90 and 270 degrees), which is the pattern the
``release`` bench printed. An AC run of the gates' response with ``settle``
held, on the schematic (the deck that became the ``reset`` bench, run directly
with ngspice), put τ at 0.059 us at ff_cold, 0.091 us at tt and 0.137 us at
ss_hot, so the plan's 0.1 to 0.3 us was missed at the fast cold corner,
where the PMOS conducts best.

Fix. The reset PMOS is now 0.15/12 um. The ``reset`` bench and the project
row ``reset_time_constant`` (0.1 to 0.3 us, the plan's budget) keep it in
place. With ``signoff sim`` one bench at one corner on the schematic:

- ``reset``: τ = 0.168 us at tt, 0.109 us at ff_cold, 0.251 us at ss_hot.
- ``release``: −0.58 to 0.57 mV at tt, −0.63 to 0.61 mV at ff_cold, −0.71 to
  0.70 mV at ss_cold.
- ``startup`` (settle still held 2.3 us after the supply reaches 90 %):
  ``gate_release`` −0.016 mV at ss_hot and −0.007 mV at ss_cold; start-up
  time 3.31 us at ss_hot (at most 10 us).
- ``tap`` at tt: tap error 1.64 %, ratio of the two ranges' k 0.9993.

The whole sign-off run named in the README gives the figures at every corner.
The plan's upper bound of 0.3 us leaves little room for a longer device: τ is
already 0.25 us at ss_hot, and the gates must reach VBG within the 2 us that
``settle`` is held.

The reset PMOS is 0.15/5 um in commit 428e352. Since the core was drawn, each
gate carries about 40 fF of wiring, and the reset PMOS is 0.15/3.8 um to keep
τ inside 0.1 to 0.3 us (see the note on the drawn core).
