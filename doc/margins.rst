Margins before the remaining blocks are drawn
=============================================

The bias generator, tail mirror, loads and CMFB are still schematics. Drawing
them adds extracted capacitance to the outputs and to VBG, so the circuit was
to gain margin first. The aims, with the core extracted and every row of the
specification met at the five corners, were a bandwidth of at least 1.2 GHz
and a dynamic range of at least 42 dB at every corner, with the weight
linearity at most 0.9 % and the high-range THD at most −37 dBc. The supply
current had 0.35 mA of room at tt.

The aims were not reached. The attempts below were run on the schematic,
where the core's extraction was known to cost 13.6 to 14.2 % of bandwidth and
0.9 to 1.3 dB of dynamic range and to gain 1.8 to 2.7 dB of THD (see the note
on the drawn core). On the schematic the aims are therefore about 1.39 GHz at
ss_hot, about 43.3 dB everywhere and about −34.5 dBc.

Runs
----

Every attempt is a copy of the tree with the change below, run with
``signoff sim signoff/tubular_tap.toml bw thd noise linearity idd --schematic
--samples 0`` at the corners shown. The starting point is the circuit with the
repairs of the review of the landed tap (the first bootstrapped leakage element
and the level-shifted VBG replica). Bandwidth is the low range's, THD the high
range's, dynamic range the lower of the two ranges.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Circuit
     - Bandwidth ss_hot, GHz
     - Dynamic range, worst, dB
     - THD ss_hot, dBc
     - Linearity ss_cold, %
     - Supply tt, mA
     - Corners run
   * - Starting point
     - 1.250
     - 41.88 (ff_hot)
     - −34.76
     - 0.868
     - 1.697
     - all five
   * - 1. Tail 15 % up (41.4 to 1), R_L 13 % down (and the VCMREF string with it)
     - 1.414
     - 41.28 (ff_hot)
     - −34.68
     - not run
     - 1.898
     - tt, ss_hot, ff_hot
   * - 2. Tail V_DS 20 mV down (replica resistor 9 um instead of 11 um)
     - not run
     - not run
     - −35.77
     - not run
     - not run
     - ss_cold, ss_hot
   * - 3. Quad 24/1.2 um instead of 20/1.2 um
     - not run
     - 42.81 (ff_hot)
     - −36.75
     - 0.957
     - not run
     - ss_cold, ss_hot, ff_hot
   * - 4. Attempts 1 and 3 together
     - 1.345
     - 42.27 (ff_hot)
     - −36.44
     - 0.882
     - 1.905
     - all five
   * - 5. Quad 22/1.2 um
     - 1.220
     - 42.38 (ff_hot)
     - −35.70
     - 0.911
     - not run
     - ss_cold, ss_hot, ff_hot

The circuit as built, with the source-follower drive of the leakage element
that replaced the first bootstrapped element afterwards, gives on the same
benches 1.250 GHz, 41.82 dB (ff_hot), −34.83 dBc, 0.877 % and 1.699 mA, the
starting point's figures within 0.1 dB and 0.01 %.

Attempt 1 raises the output pole as R_L falls, but the gain falls with R_L
faster than the Vy pair's g_m rises, so the dynamic range and the THD at ss_hot
get worse, and the supply current at tt comes within 5 % of its limit.
Attempt 2 gives the Vy pair 20 mV more room at ss_hot and 1 dB of THD, but the
tail current at ss_cold falls to 1.339 mA, outside the tail_current row.
Attempt 3 lowers the quad's V_GS, which frees the Vy pair at ss_hot and raises
the weight gain at the hot corners, so THD and dynamic range improve, but the
narrower overdrive at ss_cold bends the weight gain past the linearity aim.
Attempt 4 keeps the linearity, because the larger tail current restores the
quad's overdrive, and meets the THD aim, but misses both the bandwidth and the
dynamic-range aims and leaves 5 % of the supply limit. Attempt 5 sits between
the starting point and attempt 3.

With the core extracted, the sign-off run that the README names gives
1.074 GHz at ss_hot, 40.40 dB at ff_hot, −37.07 dBc at ss_hot and 0.867 % at
ss_cold (0.901 % in the worst of its 10 mismatch samples at ss_cold), so the
THD and linearity aims are met at the five corners and the bandwidth and
dynamic-range aims are not. The pending list carries these figures.

Why the aims are out of reach here
----------------------------------

Over the corners the output noise moves much less than the signal (281 to
339 uV against 35 to 90 mV rms at full scale on the schematic), so most of it
does not scale with the gain. The dynamic range then grows with the gain, and
the gain at a fixed output pole grows with the Vy pair's g_m, so bandwidth and
dynamic range together need more current, while the supply limit at tt leaves
about 0.3 mA. The THD at ss_hot and the weight linearity at ss_cold pull the
quad's width in opposite directions (see the note on core headroom). The
circuit keeps the starting point's sizes, and the next blocks are drawn with
the margins that the sign-off run gives (see the README).
