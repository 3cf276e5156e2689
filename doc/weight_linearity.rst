Weight linearity
================

The first cut had the quad at 44/0.32 um (W/L near 137), sized for moderate
inversion as planned, and missed the specification's 1 % weight linearity
with 2.70 % at tt. The data gain grew faster than the weight: at full weight
it was 4.43 times the gain at a quarter of full scale.

The expansion does not come mainly from the quad's square law. An ac run of
the first-cut core with ideal neighbours (schematic, at tt; that core was not
committed) showed the differential output resistance
rising from 818 ohm near zero weight to 889 ohm at full weight. At zero weight
each quad device loads its output with its own drain conductance. At full
weight the conducting device sits on the Vy pair's drain, which is a current
source, so it acts as a cascode and the output sees only R_L. The short quad
channel makes that drain conductance large.

Three attempts were made, each judged with ``signoff sim
signoff/tubular_tap.toml linearity --corner tt`` on a working copy whose core
differed only as stated (the copies were not committed).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Quad (W/L, um)
     - C_gc
     - deviation_pct at tt
   * - 1, first cut
     - 44/0.32
     - 119 fF
     - 2.70
   * - 2, wider toward weak inversion
     - 78/0.18, 94/0.15, 120/0.13, 100/0.5, 150/0.5, 80/0.8
     - 119 fF
     - 4.35, 4.63, 4.33, 3.17, 3.21, 2.12
   * - 3, strong inversion and long channel
     - 20/0.8
     - 30 fF
     - 0.75

Weaker inversion made the quad's weight gain compressive, as the plan
expected, but it also sharpened the steering, so the output resistance moved
over a smaller weight range and the net deviation grew. A long channel cuts
the drain conductance, and strong inversion keeps the quad's own square-law
expansion small. The weight gain K falls with it, so C_gc was cut from 119 fF
to 30 fF, which raises alpha_low from 0.31 to about 0.5 and keeps the
dynamic range at 45.2 dB at tt (schematic, sign-off run named in the
README).

Attempt 3 is the circuit now. In the sign-off run named in the README it
meets the row at tt, ss_hot and ff_hot and misses it at ss_cold (1.62 %) and
ff_cold (1.26 %). The cold corners stand in the pending list.
