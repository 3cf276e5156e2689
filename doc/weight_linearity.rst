Weight linearity
================

The weight gain of the quad is set by how the Vy pair's signal current divides
between the two quad devices on each source node. For a square-law pair the
split (g_m3 − g_m4)/(g_m3 + g_m4) is exactly linear in the weight, because
both square roots of the drain currents move by the same amount. Mobility
degradation and velocity saturation make g_m grow slower than the square root
of the current, so the sum g_m3 + g_m4 falls as the weight unbalances the pair
and the split expands. The quad's drain conductance adds a smaller term of
either sign, through the output impedance.

The first cut had the quad at 44/0.32 um and missed with 2.70 % at tt. The
second, 20/0.8 um, gave 0.75 % at tt but 1.62 % at ss_cold and 1.26 % at
ff_cold. At ss_cold its quad carried too little overdrive, and the Vy pair's
drain room was too small to give it more.

Decomposition
-------------

``benches/blocks/quad_ac.sp`` runs the whole circuit at nine weights and
100 MHz. It prints g_m of each quad device and of the Vy pair, the
transconductance from Vy into outputs held at AC ground by 1 F, and the
differential output impedance. The table is for the circuit now in the
project (20/1.2 um quad, 80 um Vy pair), schematic, run with ``signoff sim``
on the exploration configuration that adds this bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - g_m3 + g_m4, zero to full weight
     - Transconductance, full over four times a quarter
     - Output impedance
     - Deviation, transconductance alone and with impedance
   * - tt
     - 3.92 to 3.80 mS
     - +1.3 %
     - 475.7 to 477.4 ohm
     - 0.44 %, 0.40 %
   * - ss_cold
     - 4.50 to 4.31 mS
     - +2.2 %
     - 516.6 to 519.6 ohm
     - 0.75 %, 0.93 %
   * - ss_hot
     - 2.93 to 2.85 mS
     - +1.2 %
     - 527.6 to 533.4 ohm
     - 0.41 %, 0.16 %

At every corner the steering term is the larger one. The output impedance
adds to it at ss_cold and cancels part of it at ss_hot.

Attempts
--------

Each attempt below was judged with ``signoff sim signoff/tubular_tap.toml
linearity`` at the corners named, on a copy of the tree whose core differed
only as stated (the copies were not committed).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Core
     - deviation_pct
     - Other rows
   * - 1, offset-pair doublet
     - Each half of the Vy pair steers into a 4:1 pair (32/1 and 8/1 um), the
       two halves mirrored
     - 0.09 tt, 0.35 ss_cold, 0.33 ss_hot, 0.32 ff_cold, 0.39 ff_hot
     - weight_offset 3 sigma 8.4 % at tt, bandwidth 0.98 GHz at ss_hot
   * - 2, doublet at 2:1
     - 12/1.2 and 6/1.2 um
     - 0.27 tt, 0.64 ss_cold, 0.56 ff_cold
     - weight_offset 3 sigma 5.3 % at tt
   * - 3, plain quad, W/L near 12
     - 14/1.2, 12/1.4, 10/1.6 um, 40 um Vy pair
     - 0.89, 0.87, 0.87 at ss_cold
     - 14/1.2: weight_offset ±2.0 %, Vy pair 143 mV into triode at ss_hot,
       dynamic range 37.2 dB at ss_hot
   * - 4, plain quad, wider Vy pair
     - 20/1.2 um quad, 80 um Vy pair, no C_gc
     - 0.79 at ss_cold
     - Vy pair 61 mV into triode at ss_hot, dynamic range 40.3 dB at ss_hot

The doublet flattens the weight gain well, but its two halves carry equal and
opposite built-in offsets that cancel only as far as the two halves of the
Vy pair match. A mismatch of the halves' currents then shows as a weight
offset, which missed the specification by nearly three times. A narrower
quad gains linearity at ss_cold, but its larger V_GS takes the Vy pair's drain
room at ss_hot. A wider Vy pair gives that room back at the cost of gate
capacitance, which the larger input capacitors of the dynamic-range fix cover
(see the note on core headroom).

The circuit now is attempt 4 with 60 fF input capacitors and a 5 um reset
PMOS. Its deviation is 0.34 % at tt, 0.86 % at ss_cold, 0.09 % at ss_hot,
0.71 % at ff_cold and 0.06 % at ff_hot (schematic). That meets the 1 % of the
specification at every corner but misses the 0.8 % aim at ss_cold, so
extraction has 0.14 % of room there.

With the core drawn and extracted, the clean-clone CI run of commit a751ad3
gives 0.396 % at tt, 0.850 % at ss_cold, 0.182 % at ss_hot, 0.737 % at
ff_cold and 0.042 % at ff_hot: against the schematic of
the same circuit, extraction moves it by 0.012 % at most (see the note on the
drawn core). Under mismatch at ss_cold the worst of the row's 10 samples
is 0.898 % (see the note on mismatch for 30 samples).
