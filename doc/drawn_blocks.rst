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
     - 44.0 × 107.4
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
     - 281.1
     - 278.7
     - 2.39
   * - vbg
     - 49.5
     - 47.0
     - 2.53
   * - vgc
     - 28.1
     - 26.3
     - 1.78
   * - vbleed
     - 23.6
     - 18.4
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
     - 44.8
     - 27.4
     - 17.37
   * - ibias, icm
     - 55.7, 43.5
     - 40.0, 23.0
     - 15.73, 20.50
   * - iref
     - 379.7
     - 362.9
     - 16.83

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
     - 281.1
     - 151.3 to vss, 91.9 to iref (the tail mirror's drains over its gate straps)
   * - vbg
     - 49.5
     - 24.8 to vss, 5.7 to vdd

A capacitance between outp and outn counts twice for the differential signal.
Of the 8.5 fF between them, 4.7 fF lie in the core, 0.9 fF in the load and
0.6 fF in the CMFB; the other 2.3 fF are the two output tracks of the macro,
which run side by side over the core's top edge.
