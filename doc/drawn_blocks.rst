The drawn blocks and the macro
==============================

Every block of the tap is drawn by a short KLayout script on the kit's
SG13_dev PCells (``layout/NAME.py``, ``make layout``), and
``layout/tubular_tap.py`` places the five into one macro and draws the lines
between them. Each block has a configuration of its own under ``signoff/``
with the five corners, DRC, LVS against its schematic and one row on the
block alone, driven by the schematics of its neighbours. In the whole
circuit's configuration every block is extracted by Magic (capacitance only),
and the top level is the schematic ``design/tubular_tap.spice`` with the wire
loads of ``design/tubular_tap_wiring.spice`` on the lines between blocks.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size, µm
     - Matching
     - Own row
   * - Gilbert core
     - 44.0 × 111.4
     - see the note on the drawn core
     - core_bandwidth, at least 1 GHz
   * - Bias generator
     - 83.6 × 87.5
     - PMOS mirror interdigitated in pairs of fingers (reference at slots 1, 4,
       8 and 11 of 13), equal centroids, dummy fingers at both ends; the VBG
       replica (xm_rep) beside the diode it hangs from (xm_shift) in one row
       with end dummies; the VGC divider one stack of four units with a
       dummy at each end; the VCMREF string two rows of upright 2 × 4 µm
       units with end dummies, drawn as the load's R_L
     - tail_room: the core's tail voltage through VBG, at least 70 mV
   * - Tail mirror
     - 42.6 × 85.8
     - six rows of 12/1 µm units, the rows mirrored in pairs about shared
       gate straps and each row the 180° turn of its partner, so that tail,
       diode and icm share the array's centre; the diode in two pairs on the
       diagonal; one dummy at each row end
     - mirror_tail_current, within the whole circuit's tail_current bounds
   * - Loads
     - 14.0 × 16.9
     - bleed PMOS interdigitated p n n p p n n p with end dummies; R_L
       dummy, p, n, dummy (see below)
     - bleed, at least 100 µA a side
   * - CMFB
     - 25.4 × 24.4
     - OTA pair and PMOS mirror each A B B A with end dummies; sense
       resistors and feed-forward capacitors mirrored about the sense axis
     - cmfb_stability with the drawn loads, at least 45°

The two R_L are one unit each, the same 2 × 4 µm unit as the VCMREF string.
A common-centroid pair would need each R_L split into two parallel units and
the string into 38 such units; across the 2.6 µm between the two units a
gradient is far below the units' own mismatch, so they are drawn side by
side between dummies instead.

Enable switches
---------------

The enable pin powers the tap down through five switches and the inverter
that drives enable_b. Each is drawn in free space beside the node it
switches, so the matched patterns above keep their devices and their places,
and each switch adds only a short stub of wiring to a bias node.

.. list-table::
   :header-rows: 1

   * - Device
     - Block
     - Place
   * - xoff_ibias, xinv_en_p
     - Bias generator
     - in the PMOS mirror's well right of the icm line, on one gate strap,
       with xoff_ibias's drain on the end of the mirror's gate bar
   * - xinv_en_n, xoff_vbg
     - Bias generator
     - over the substrate tie above the well, with xoff_vbg's drain up on
       the VBG bus
   * - xon_gc
     - Bias generator
     - in a well of its own right of the VGC divider's heads, between the
       vdd line and the top of r1
   * - xoff
     - Tail mirror
     - lower left corner below the side lines, drain on the iref line and
       source on the vss rail
   * - xoff
     - CMFB
     - in the mirror's well above its left vbleed stripe, source on the next
       vdd stripe

xon_gc sits at the vdd end of the VGC divider, so the four units and their
dummies stay one row and VGC is still taken between r1 and r2. enable and
enable_b climb through the bias generator in metal 3 from its bottom edge,
between the VCMREF string and the icm line, away from the VBG and VGC lines
on its left edge. enable_b turns east under the divider to xon_gc in metal 2.

The macro
---------

.. image:: tubular_tap.png

The core sits in the middle with the CMFB and the loads above its outputs,
the tail mirror on its left with its tail bar level with the core's tail
strap, and the bias generator on its right with VBG and VGC level with the
core's own pins, so that both run straight across a 4 µm gap in metal 4.
The outputs run in one metal 4 track each over the core's top edge to the
CMFB's sense taps and the loads, and leave the macro in metal 5 at its top
edge. vss is a rail along the bottom edge and vdd along the top, with a
metal 5 spine down the right edge to the bias generator's vdd rail.

enable enters at a metal 4 pin on the bottom edge right of settle. It runs
in metal 2 along the bottom channel, below the bias tracks, to the bias
generator, and up the macro's left edge in metal 3 to the CMFB's left side.
enable_b runs from the bias generator to the tail mirror's switch in metal 2
between the mirror's bottom rail and the iref track, and rises to the switch
in metal 4 over the mirror's rail.

Wire loads between the blocks
-----------------------------

The whole circuit's configuration extracts the five blocks, not the macro, so
the lines that the macro draws between them are carried by
``design/tubular_tap_wiring.spice``, which ``benches/fixture.spice`` hangs on
the top level's nets. ``make wiring`` writes it with ``layout/wiring.py``:
each line's capacitance in the extracted macro less the capacitance that the
blocks' own extractions hold on the same ports, as one load to vss. These
values replace the estimates of the schematic top level (8 fF on tail and on
each output, 10 fF on vbg and vgc, 5 fF on vbleed and ota_tail, none on the
bias lines).

.. list-table::
   :header-rows: 1

   * - Line
     - In the macro, fF
     - In the blocks, fF
     - Between, fF
   * - tail
     - 281.2
     - 278.7
     - 2.43
   * - vbg
     - 50.0
     - 47.5
     - 2.53
   * - vgc
     - 28.1
     - 26.3
     - 1.78
   * - vbleed
     - 23.9
     - 18.7
     - 5.19
   * - ota_tail
     - 26.2
     - 19.3
     - 6.94
   * - outp, outn
     - 32.1, 30.9
     - 25.8, 24.7
     - 6.30, 6.24
   * - vcmref
     - 45.4
     - 27.9
     - 17.50
   * - ibias, icm
     - 56.5, 47.6
     - 40.6, 23.7
     - 15.94, 23.93
   * - iref
     - 385.7
     - 364.5
     - 21.15
   * - enable, enable_b
     - 41.8, 29.1
     - 5.0, 11.4
     - 36.78, 17.75

Largest parasitics of the sensitive nets in the extracted macro (Magic,
capacitance only, every capacitor on the net summed):

.. list-table::
   :header-rows: 1

   * - Net
     - Total, fF
     - Largest, fF
   * - outp, outn
     - 32.1, 30.9
     - 8.5 between them, then 6.7 to vdd
   * - gp, gn
     - 33.3, 33.4
     - 14.2 and 12.6 to vss, then 7.5 between them
   * - qp, qn
     - 41.7, 41.6
     - 12.5 to the tail, then 8.1 between them
   * - tail
     - 281.2
     - 151.2 to vss, 92.0 to iref (the tail mirror's drains over its gate straps)
   * - vbg
     - 50.0
     - 24.9 to vss, 5.7 to vdd

A capacitance between outp and outn counts twice for the differential signal.
Of the 8.5 fF between them, 4.7 fF lie in the core, 0.9 fF in the load and
0.6 fF in the CMFB; the other 2.3 fF are the two output tracks of the macro,
which run side by side over the core's top edge.

Every block extracted
---------------------

Runs behind this section, on the circuit and drawings of commit c805674:

- extracted: ``signoff run signoff/tubular_tap.toml`` in the clean-clone CI
  run of that commit, every block extracted (the README's run; a run on the
  working tree before the commit gave the same figure in every row);
- schematic: ``signoff sim signoff/tubular_tap.toml bw thd linearity noise
  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0``, every
  block as its schematic with the same wire loads between blocks;
- the block configurations and the macro's (``signoff run signoff/NAME.toml``)
  in the same CI run, each SIGNOFF PASS.

Each cell gives schematic / extracted. Bandwidth is the low range's (the lower
of the two at every corner), THD the high range's, dynamic range the lower of
the two ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth, GHz
     - THD high, dBc
     - Weight linearity, %
     - Dynamic range, dB
   * - tt
     - 1.476 / 1.272
     - −45.7 / −47.7
     - 0.371 / 0.369
     - 45.62 / 44.67
   * - ss_cold
     - 1.381 / 1.181
     - −40.0 / −42.5
     - 0.856 / 0.841
     - 48.54 / 47.79
   * - ss_hot
     - 1.277 / 1.095
     - −34.5 / −36.4
     - 0.237 / 0.193
     - 42.43 / 41.51
   * - ff_cold
     - 1.680 / 1.451
     - −47.8 / −49.5
     - 0.710 / 0.713
     - 47.44 / 46.59
   * - ff_hot
     - 1.510 / 1.305
     - −51.5 / −53.2
     - 0.019 / 0.016
     - 41.94 / 40.80

Extraction costs 13.6 to 14.5 % of bandwidth and 0.75 to 1.14 dB of dynamic
range, and improves THD by 1.7 to 2.5 dB, much as with the core alone drawn:
the core's own wiring dominates, and the loads, the CMFB and the macro's
output tracks add about 17 fF to each output (32.1 fF on outp in the macro
against 14.7 fF in the core). Every row of the specification
is met at the five corners with every block extracted; the project row
core_headroom stays missed (−95.3 mV at ss_hot, out of reach, see the note on
core headroom), and the stretch rows are not reached. The tightest rows are
the dynamic range (40.80 dB at ff_hot against 40), the bandwidth (1.095 GHz
at ss_hot against 1) and the high-range THD (−36.4 dBc at ss_hot against −34).
No row that the core-only drawing met failed here, so no block was redrawn for
a row.

The macro's own configuration extracts the whole macro in one piece, with the
couplings between the blocks' lines: its bandwidth is 1.089 GHz at worst
(ss_hot, low range) and 1.498 GHz at best, against 1.095 GHz for the blocks
extracted one by one with the wire loads between them. The blocks' own rows:
the core's bandwidth with the other blocks as schematics 1.128 GHz at ss_hot;
the tail through VBG 99.4 mV at ss_cold (at least 70 mV); the tail mirror's
current 1.390 to 1.646 mA (1.367 to 1.671 mA); the bleed 222 uA a side at
ss_hot (at least 100 uA); the CMFB's phase margin with the drawn loads 56.3°
at ss_cold (at least 45°). The blocks' own configurations run their neighbours as
schematics, which now carry no wire estimates of their own, so these rows
read a little optimistic: the core's bandwidth there is 1.128 GHz against
1.095 GHz in the drawn tap.

Resistance is not extracted. By hand, from the kit's sheet resistances
(about 0.12 ohm a square in metal 1, 0.09 in metals 2 to 5): the tail
mirror's 1.6 mA reaches the vss rail through two 2 um metal 1 straps, about
0.3 ohm, so its sources sit about 0.5 mV above the rail, which moves the tail
current by about 0.1 %; the bias generator returns about 50 uA through about
1.2 ohm of metal 2 into the core's ring (0.06 mV). The vss and vdd rails run
the macro's full width, and an integrator connects them along their length.

The planted layout fault of the tail mirror (one tail drain stripe without its
via to the tail band, so two tail fingers float) fails LVS in the tail
mirror's configuration, and the load resistors drawn four squares long in the
drawing and the schematic fail the bandwidth row (0.795 GHz at ss_hot).

Simulation time
---------------

Magic extracts one device for each finger, so the drawn tap holds 398 MOS,
37 poly resistors and 36 MIM capacitors, against about 250 MOS with the core
alone drawn and the other blocks as single instances. The whole circuit's
sign-off run took 50 min 24 s on 8 cores (357 CPU minutes) on the working
tree, and the clean-clone CI run of commit c805674 took 53 min 51 s against
30 min 26 s for commit a0347ef, which had the core alone drawn. Three things were done to hold it down, each checked on the
figures: the tail mirror is drawn in 12 µm units rather than 2.5 µm (about
570 fewer devices; see the note on the tail mirror ratio), the Vy pair in
2 µm fingers rather than 1 µm (80 fewer; see the note on the drawn core), and
the benches' tail and bleed probes read copies of those devices rather than
more of the circuit. A netlist with each group of parallel fingers joined into
one device ran the ``idd`` bench 4.4 times faster, but on the drawing with
1 µm Vy fingers it gave 3.4 % more bandwidth at tt (1.271 against 1.229 GHz)
than Magic's netlist, because the
model does not treat one device of n fingers exactly as n devices; it was not
used. ngspice's KLU solver saved 8 % on ``idd`` and is not used either.

With the enable rows the clean-clone CI run of commit ea7b3a8 took 78 min
47 s. Two more attempts were made with the enable change. The tail mirror's
netlist, extracted from the CI run of c805674, with each four of its 12 µm
fingers joined into one 48 µm device (162 devices down to 42), ran the
``thd`` bench at tt in 54 s against 75 s, but the supply current fell from
1.708 to 1.357 mA. The kit's model is not invariant to finger width: at the
same bias one 48 µm finger carries 33 % more current per µm than a 12 µm one,
and one 24 µm finger 16 % more. Wider fingers therefore need the mirror's
ratios and the bias generator centred again, with the small outputs (one
ibias unit, three OTA tail units) no longer whole numbers of a wider unit, and
this was not done. The tap bench with a maximum step of 1 ns rather than
100 ps ran in 106 s against 139 s on the schematic at tt, but moved the tap
error from 0.84 to 1.05 %, and was dropped.

Fault builds at the same time
-----------------------------

The clean-clone CI run of commit 9f4ae5a failed with exit 2: two faults of
the whole circuit's configuration rebuild the layout, and signoff built them
at once. The kit's PCell library writes fixed-name files into the temporary
folder as it loads and deletes them again, so one build deleted the other's
file and stopped (``FileNotFoundError: /tmp/bondpad_code_pre.py``). The
drawing primitives now give the library a temporary folder of its own while
it loads. Checked by building the two faults' copies of the tree at once
three times (every build ended without error) and by comparing the rebuilt
GDS of the core and of the macro with the earlier ones (identical); no
clean-clone CI run was made after the fix.

Faults met while drawing
------------------------

Each was caught by the macro's or the core's DRC and LVS and mended before
any run of the rows:

- LVS of the macro refused the top level's wire loads (ideal elements in the
  schematic), so they moved out of ``design/tubular_tap.spice`` into the
  wiring file above.
- vdd was shorted to vss: the via stack that takes the core's vdd to the bias
  generator's rail landed on the core's metal 2 vss line at its right edge.
  The stack moved 1.2 um outside the core.
- vgc was shorted to vbg: the via stack onto the bias generator's vgc pin
  reached metal 3, where the block's vbg line runs along that edge. vgc now
  drops to metal 2 outside the block.
- With the Vy pair in 2 um fingers, the ring around the Vy rows and the quad
  followed the narrower rows inward and met a fixed via stack of the
  capacitor array (Via1 spacing). The ring keeps the width that the array
  needs.
