The drawn core against its schematic
====================================

The Gilbert core is drawn by ``layout/gilbert_core.py`` (``make layout``) and
the sign-off run extracts it with Magic, capacitance only. The sections below
are the core's history while it was the only drawn block, with the other
blocks as schematics; the note on the drawn blocks and the macro covers the
whole tap drawn.

Runs behind this note, on the circuit, benches and drawing of commit a751ad3:

- extracted: ``signoff run signoff/tubular_tap.toml`` in the clean-clone CI
  run of that commit;
- schematic: ``signoff sim signoff/tubular_tap.toml bw thd linearity noise
  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0``, and
  ``signoff sim signoff/tubular_tap.toml offset --corner tt --schematic``
  with the row's 50 samples.

Extracted and schematic
-----------------------

Each cell gives schematic / extracted. Bandwidth is the low range's (the
lower of the two at every corner), THD the high range's, dynamic range the
lower of the two ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth, GHz
     - THD high, dBc
     - Weight linearity, %
     - Dynamic range, dB
   * - tt
     - 1.435 / 1.236
     - −46.2 / −48.4
     - 0.393 / 0.396
     - 45.65 / 44.51
   * - ss_cold
     - 1.338 / 1.154
     - −41.2 / −44.0
     - 0.852 / 0.850
     - 48.60 / 47.67
   * - ss_hot
     - 1.224 / 1.052
     - −35.9 / −38.5
     - 0.193 / 0.182
     - 42.95 / 41.81
   * - ff_cold
     - 1.645 / 1.422
     - −48.0 / −49.8
     - 0.726 / 0.737
     - 47.38 / 46.35
   * - ff_hot
     - 1.473 / 1.264
     - −51.4 / −53.4
     - 0.039 / 0.042
     - 41.96 / 40.63

Weight offset at tt, mean ± 3σ of 50 samples: −1.68 to 1.82 % on the
schematic, −2.03 to 2.12 % extracted (the specification allows ±3 %).

Extraction costs 13.6 to 14.2 % of bandwidth and 0.9 to 1.3 dB of dynamic range,
and it improves THD by 1.8 to 2.7 dB. Both follow from the gate's wiring:
about 40 fF on each gate divides the data swing further (α falls), so the
Vy pair swings less, which costs gain and with it dynamic range but bends
less. The weight linearity does not move, as it is set by the quad.

Largest parasitics
------------------

From the extracted core of the same run (the netlist that ``signoff`` writes
under ``build/signoff/tubular_tap/netlists``; Magic, coupling capacitances
between nets and to vss):

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Largest
   * - outp, outn
     - 17.0 fF each
     - 4.2 fF between them
   * - gp, gn
     - 40.3 fF, 41.9 fF
     - 17.2 fF to vss, then 10.4 fF between them
   * - qp, qn
     - 57.5 fF each
     - 19.6 fF between them, then 13.4 fF to the tail
   * - bp, bn
     - 34.7 fF, 35.7 fF
     - 13.4 fF to their own vy line, then 13.2 fF to vss
   * - tail
     - 38.5 fF
     - 13.4 fF to qp

A capacitance between the two halves of a differential pair counts twice
for the differential signal.

Failures on the first drawn core and their fixes
------------------------------------------------

The first sign-off run on the extracted core, made on the working tree after
commit 1faf385 with the core's layout named in the configuration, failed
three things that the schematic met.

**Bandwidth.** The low range fell to 0.907 GHz at ss_hot and 0.963 GHz at
ss_cold (at least 1 GHz; the schematic gave 1.11 GHz at ss_hot). Cause, found
by copying that run's ``bw`` decks and removing the extracted capacitors of
one group of nets at a time (ngspice run directly), at ss_hot in the low
range: without any wiring 1.129 GHz; without the qp and qn wiring 0.986 GHz,
of which the 35 fF between qp and qn alone gave 0.946 GHz; without the
outputs' 17 fF, 0.954 GHz; without the gates', 0.930 GHz. The low range is
further held by the range switch that ties the lower plate of C_b to vy: with
vy at VDD − 0.3 V its PMOS has V_SG only about 0.3 V above |V_T| at the slow
corners, and bp carried 37 fF of wiring. In the same copies, a vy-side switch
twice as wide gave 0.985 GHz. Fix, judged with ``signoff sim`` ``bw`` on a
copy of the tree at the five corners (extracted):

- the vy-side switch PMOS is 24 um (three times the vgc side's 8 um), which
  leaves the high range as it was;
- the bleed PMOS is 66/0.25 um rather than 72/0.3 um: the shorter channel
  loads the outputs less, and the W/L of 264 (240 before) keeps the OTA's
  output high and the loop gain at 21.0 dB at ff 1.08 V 105 °C with
  best-case passives. 60/0.25 um gave 1.0 % more bandwidth at ss_hot but
  19.9 dB of loop gain at that crossing (see the note on crossings), and
  48/0.2 um 2.4 % more bandwidth with 20.9 dB at ff_hot;
- in the drawing, the Vy pair's drain tracks are narrower and 0.44 um apart
  (qp to qn 35 → 20 fF), the tail, qp and qn straps are 1 um apart, the tail
  buses between the Vy rows are metal 1 only, and the lines and crossings of
  the capacitor array's lower plates are ordered so that each switched plate
  has only its own vy line beside it (bp to vyn 5.2 → 0.3 fF).

The low range now gives 1.052 GHz at ss_hot and 1.154 GHz at ss_cold.
Two OTA changes meant to buy back loop gain for a shorter bleed PMOS were
tried on the same copy and dropped: a 6/2 um input pair lowered the loop gain
to 17.3 dB at ff_hot and the phase margin to 40° at ff_cold, and a smaller or
larger OTA tail current left the loop gain within 0.9 dB of where it was.

**Reset time constant.** The extra wiring on the gates raised τ to 0.359 us at
ss_hot (0.1 to 0.3 us). The reset PMOS is 0.15/3.8 um rather than 0.15/5 um,
which gives 0.112 us at ff_cold and 0.278 us at ss_hot.

**Release bench.** ``release`` ran its five records of 2.1 us and did not finish
within 30 minutes at ss_cold and ff_hot on the extracted core, so
``release_gate_dc`` and ``release_thd_change`` had no value there. Settle is now
released 1.2 us in, over four reset time constants at the slowest corner, and
each record is 1.3 us long; the run finishes at every corner.

The core redrawn for the bootstrapped leakage element
-----------------------------------------------------

The figures above belong to the drawing of commit a751ad3. The core was drawn
again when the triode leakage chain gave way to the bootstrapped cut-off
element (see the note on the leakage element), and the switched plates'
nets are now named plate_p and plate_n. It measures 44.0 × 107.4 um
(4726.5 um²). The two anti-series PMOS of each side are interleaved with the
other side's in one row (dummy, a_p, b_n, a_n, b_p, dummy), each device in
its own small n-well tied to its midpoint. The single-finger reset PMOS are
mirrored about a shared stripe with end dummies, the range switches are
interleaved in their rows with end dummies, the followers are one mirrored
two-finger cell on the core's axis with end dummies, and the small MIMs of
the two sides are placed side by side in the same orientation. The 0.5/13 um
sinks of the followers (0.5/8 um since the tail mirror's units were widened,
see the note on the tail mirror ratio) are a mirrored pair without dummies,
since each dummy would be another long device.

Extracted capacitance of the sensitive nets (Magic, capacitance only, sum of
every capacitor on the net, from ``signoff run signoff/gilbert_core.toml
--only drc,lvs,pex`` on the drawing of commit b2575d2):

.. list-table::
   :header-rows: 1

   * - Net
     - p side
     - n side
     - Largest parts
   * - gp, gn
     - 42.91 fF
     - 44.65 fF
     - 19.1 and 18.1 fF to vss, 10.3 fF between them
   * - leak_mid_p, leak_mid_n
     - 7.31 fF
     - 6.70 fF
     - 2.7 and 2.4 fF to vss, 2.0 and 1.8 fF to their own gate node
   * - leak_gate_p, leak_gate_n
     - 5.59 fF
     - 4.60 fF
     - 2.3 and 1.6 fF to vss, 2.0 and 1.8 fF to their own midpoint
   * - plate_p, plate_n
     - 37.22 fF
     - 38.48 fF
     - 14.9 and 18.2 fF to their own vy line, 13.4 and 11.5 fF to vss

Each midpoint carries two n-wells of 0.92 × 2.86 um (5.26 um² and 15.1 um of
perimeter in all), whose capacitance to the substrate Magic does not extract.

The Vy pair in 2 um fingers
---------------------------

With every block drawn, the extracted tap holds one device for each finger,
480 MOS in all, and the whole-circuit benches ran about twice as long as
with the core alone extracted. The Vy pair was the largest group: 80
fingers of 1/0.13 um a side. It is now 40 fingers of 2/0.13 um a side,
drawn in two-finger units as before, with rows of ten units in the same
a b b a / b a a b order, and the VBG replica (xm_rep) is two fingers of
2 um so that it still copies the pair's finger. The ring around the Vy
rows and the quad keeps its width, as the capacitor array below needs it,
so the shorter rows leave room inside it. The core is now 44.0 × 111.4 µm.
The extracted tap holds 398 MOS, and the ``idd`` bench, run directly with
ngspice on the two extracted netlists one after the other, took 24.4 s
against 31.5 s.

On the whole tap with every block extracted (``signoff sim`` of ``bw`` and
``thd`` at tt and ss_hot, against the sign-off run of the 1 um drawing
stopped after its first benches), the low range's bandwidth rose from
1.059 to 1.094 GHz at ss_hot and from 1.229 to 1.271 GHz at tt, and the
high range's THD moved from −37.26 to −36.43 dBc at ss_hot and from
−48.26 to −47.74 dBc at tt. The shorter gate tracks of the Vy rows load
the gates less, which raises the gate's share of the data (α): more gain
and bandwidth, and a little more distortion.
