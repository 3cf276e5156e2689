Crossings
=========

The five corners of the specification pair slow devices with low supply and
worst-case passives, and fast devices with high supply and best-case ones.
``make crossings`` runs the nine shortest benches of the whole circuit (tap,
linearity, thd, bw, lf, noise, idd, cmfb, startup), the operating point after
data (operate) and the slow data (tone) at seven more corners from a
configuration of their own, ``signoff/crossings/crossings.toml``, which adds
them to the project's configuration. Mismatch is left out there. The seventh
crossing, ss_lv_hot_bcs, was added with the bootstrapped leakage element.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
   * - ff_lv_hot_bcs
     - ff
     - 1.08 V
     - 105 °C
     - bcs
   * - ss_hv_cold_wcs
     - ss
     - 1.32 V
     - −40 °C
     - wcs
   * - tt_wcs
     - tt
     - 1.2 V
     - 27 °C
     - wcs
   * - tt_bcs
     - tt
     - 1.2 V
     - 27 °C
     - bcs
   * - ff_hv_hot_wcs
     - ff
     - 1.32 V
     - 105 °C
     - wcs
   * - ss_lv_cold_bcs
     - ss
     - 1.08 V
     - −40 °C
     - bcs
   * - ss_lv_hot_bcs
     - ss
     - 1.08 V
     - 105 °C
     - bcs

Results on the present circuit
------------------------------

The run below is ``make crossings JOBS=6`` on the circuit of commit f278007
(the bootstrapped leakage element and the redrawn core), with the Gilbert core
extracted; the sign-off run that the README names is on the same circuit.
Every binding row of the specification holds at the seven crossings. Each
row shows its worst figure over the crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Where
     - Limit
   * - weight_linearity
     - 0.829 %
     - ss_hv_cold_wcs
     - at most 1 %
   * - thd_high
     - −41.1 dBc
     - ss_lv_hot_bcs
     - at most −34 dBc
   * - bandwidth
     - 1.125 GHz
     - ff_hv_hot_wcs
     - at least 1 GHz
   * - lf_corner
     - 0.070 MHz
     - ff_lv_hot_bcs
     - at most 1 MHz
   * - dynamic_range
     - 40.16 dB
     - ff_lv_hot_bcs
     - at least 40 dB
   * - supply_current
     - 1.89 mA
     - ff_hv_hot_wcs
     - at most 2.0 mA
   * - function, with tap_ctrl through ``d_cosim``
     - 1.75 %
     - ss_lv_hot_bcs
     - at most 10 %
   * - cmfb_stability
     - 56.3°
     - ss_hv_cold_wcs
     - at least 45°
   * - startup
     - 0.33 us
     - ff_lv_hot_bcs
     - at most 10 us
   * - bleed_current
     - 196 uA
     - ss_lv_hot_bcs
     - at least 100 uA
   * - cmfb_loop_gain
     - 17.3 dB
     - ss_lv_hot_bcs
     - at least 20 dB: missed
   * - gate_cm_after_data
     - −2.72 mV
     - ss_lv_cold_bcs
     - within ±10 mV
   * - gate_cm_slow_data
     - −1.21 mV
     - ss_lv_cold_bcs
     - within ±10 mV
   * - tail_vds_after_data
     - 84.0 mV
     - ss_lv_cold_bcs
     - at least 70 mV
   * - bleed_after_data
     - 195 uA
     - ss_lv_hot_bcs
     - at least 100 uA
   * - tail_current
     - 1.337 and 1.694 mA
     - ss_lv_cold_bcs, ff_hv_hot_wcs
     - 1.367 to 1.671 mA: missed
   * - core_headroom
     - −62.5 mV (Vy pair)
     - ss_lv_hot_bcs
     - at least 30 mV: missed

The drift rows hold everywhere (at most 0.053 mV a window for the gates,
0.025 mV for the tail and 0.021 uA for the bleed).

Three project rows are missed, and ``signoff/pending`` lists each with this
run:

- ``tail_current`` at ss_lv_cold_bcs (1.337 mA), ss_lv_hot_bcs (1.354 mA) and
  ff_hv_hot_wcs (1.694 mA). The tail's V_DS is the replica's 37.5 uA through
  an rppd, so best-case resistors lower it and worst-case ones raise it, and
  near 0.11 V the tail's current moves about 2.5 % for each 10 mV. The five
  corners pair the slow devices with worst-case resistors, which partly
  cancels this, and the crossings do not.
- ``cmfb_loop_gain`` at ss_lv_hot_bcs, 17.3 dB (phase margin 78.8°). The
  crossing is new, and the common-mode loop was not changed for it.
- ``core_headroom`` at ss_lv_hot_bcs (−62.5 mV), ff_lv_hot_bcs (−32.4 mV) and
  ff_hv_hot_wcs (−18.5 mV), for the reasons given below for the earlier runs.

Results on the schematic
------------------------

The run below is ``make crossings`` on the schematic of commit 428e352,
before the core was drawn. Every binding row holds at every crossing. Of the stretch rows,
thd_low_stretch misses at five crossings and bandwidth_stretch at all six, as
they do at the five corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Where
     - Limit
   * - weight_linearity
     - 0.83 %
     - ss_hv_cold_wcs
     - at most 1 %
   * - thd_high
     - −43.4 dBc
     - ff_lv_hot_bcs
     - at most −34 dBc
   * - bandwidth
     - 1.24 GHz
     - ff_hv_hot_wcs
     - at least 1 GHz
   * - lf_corner
     - 0.074 MHz
     - ss_hv_cold_wcs
     - at most 1 MHz
   * - dynamic_range
     - 41.9 dB
     - ff_lv_hot_bcs
     - at least 40 dB
   * - supply_current
     - 1.85 mA
     - ff_hv_hot_wcs
     - at most 2.0 mA
   * - function
     - 1.62 %
     - ss_lv_cold_bcs
     - at most 10 %
   * - cmfb_stability
     - 60.3°
     - ss_hv_cold_wcs
     - at least 45°
   * - startup
     - 2.30 us
     - ss_lv_cold_bcs
     - at most 10 us
   * - bleed_current
     - 189 uA
     - ss_lv_cold_bcs
     - at least 100 uA
   * - cmfb_loop_gain
     - 20.5 dB
     - ff_lv_hot_bcs
     - at least 20 dB

The loop gain at ff_lv_hot_bcs has 0.5 dB left. At that crossing the OTA's
output sits 0.44 V below the supply with 228 uA of bleed, so the OTA's NMOS
drains are closest to triode. At ss_lv_cold_bcs the tail stands at 69 mV in
``lf``, just under the 70 mV of the ``operate`` row, which is not run at the
crossings.

Results with the core drawn
---------------------------

A first ``make crossings JOBS=5`` on the circuit, benches and drawing of
commit 40c59a5, with the Gilbert core extracted from its layout and the other
blocks as schematics, met every binding row but one: the CMFB loop gain at
ff_lv_hot_bcs was 19.95 dB against at least 20 dB, with the bleed PMOS at
60/0.25 um. The bleed PMOS is now 66/0.25 um (see the note on the drawn core),
and the case stays in CI as the project row ``cmfb_loop_gain_ff_low_vdd``,
which runs ``cmfb`` at ff_hot with the supply at 1.08 V, the same crossing.

A second ``make crossings JOBS=8`` on the circuit, benches and drawing of
commit a751ad3, with the core extracted, met every binding row at every
crossing, with the ``tap`` bench of that commit, which drove ``range`` and
``settle`` from ideal sources.

Since then the ``tap`` bench takes ``range`` and ``settle`` from tap_ctrl
through ``d_cosim``, and ``make crossings`` also runs ``operate``, the
operating point after 6 us of full-scale data, so that the rows the design
review asked to hold in operation are taken at the crossings as well. The
run below is ``make crossings JOBS=5`` on the circuit, benches and drawing of
commit 43241a6 with the ``crossings`` target that adds ``operate``, with the
core extracted and the other blocks as schematics. Every row that the first
nine benches share with the run of a751ad3 gave the same figure there, to
the digits below; only ``function`` moved, as its bench changed.

In that run the ``tap`` bench at tt_bcs gave no figure: ngspice wrote the
instant 5.5969 us twice, a second solution of the same time point where an
output of the ``d_cosim`` instance changed, and the waveform reader failed on
a time that does not increase. The reader now keeps the last solution of an
instant for the ``tap`` bench only, and still fails on a time that goes back
(extractor tests for both). ``signoff sim`` of ``tap`` at tt_bcs alone, with
that reader and the core extracted, gave a tap error of 0.55 % there.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Where
     - Limit
   * - weight_linearity
     - 0.83 %
     - ss_hv_cold_wcs
     - at most 1 %
   * - thd_high
     - −46.1 dBc
     - tt_wcs
     - at most −34 dBc
   * - bandwidth
     - 1.12 GHz
     - ff_hv_hot_wcs
     - at least 1 GHz
   * - lf_corner
     - 0.059 MHz
     - ss_hv_cold_wcs
     - at most 1 MHz
   * - dynamic_range
     - 40.6 dB
     - ff_lv_hot_bcs
     - at least 40 dB
   * - supply_current
     - 1.85 mA
     - ff_hv_hot_wcs
     - at most 2.0 mA
   * - function, with tap_ctrl through ``d_cosim``
     - 0.89 %
     - ss_lv_cold_bcs
     - at most 10 %
   * - cmfb_stability
     - 56.7°
     - ss_hv_cold_wcs
     - at least 45°
   * - startup
     - 0.36 us
     - ss_lv_cold_bcs
     - at most 10 us
   * - bleed_current
     - 189 uA
     - ss_lv_cold_bcs
     - at least 100 uA
   * - cmfb_loop_gain
     - 20.99 dB
     - ff_lv_hot_bcs
     - at least 20 dB
   * - gate_cm_after_data
     - −2.50 mV
     - ff_hv_hot_wcs
     - within ±10 mV
   * - tail_vds_after_data
     - 70.02 mV
     - ss_lv_cold_bcs
     - at least 70 mV
   * - bleed_after_data
     - 192 uA
     - ss_lv_cold_bcs
     - at least 100 uA
   * - core_headroom
     - −17.0 mV (quad)
     - ff_hv_hot_wcs
     - at least 30 mV: missed

Of the stretch rows, thd_low_stretch misses at ss_lv_cold_bcs (−45.5 dBc)
and tt_wcs (−45.99 dBc), and bandwidth_stretch at all six. The row
``cmfb_loop_gain_ff_low_vdd`` names ff_hot in the main configuration; at the
crossings ``signoff sim`` ran it at each crossing with the supply at 1.08 V,
and it gives 20.90 dB at worst (tt_bcs).

The tail after data stands at 70.02 mV at ss_lv_cold_bcs, on the row's
limit: the slow devices at the low supply and −40 °C need the most V_GS in the
Vy pair, and the tail takes what is left under VBG. It is met, with nothing
to spare.

core_headroom is missed at two crossings, in both ranges alike:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Vy pair
     - Quad
   * - ff_lv_hot_bcs
     - −10.3 mV
     - 23.9 mV
   * - ff_hv_hot_wcs
     - 119.2 mV
     - −17.0 mV
   * - ss_lv_cold_bcs
     - 56.3 mV
     - 186.7 mV
   * - tt_wcs
     - 81.0 mV
     - 58.6 mV
   * - tt_bcs
     - 119.5 mV
     - 118.6 mV
   * - ss_hv_cold_wcs
     - 202.6 mV
     - 143.6 mV

At ff_lv_hot_bcs the Vy pair is short of drain room for the reason it is at
ss_hot (see the note on core headroom): at 1.08 V the quad's source stands
Vx_cm − V_GS(quad) above ground, and the Vy pair gets what the tail leaves.
At ff_hv_hot_wcs the quad's margin is V_T − V_GD with V_GD set by the output
common mode's drop below VDD (0.318 V there, the most of the eleven corners
and crossings, as worst-case load resistors set it) and by the output swing,
which the same resistors make the largest; the fast hot quad has the lowest
V_T. THD in the high range is −47.3 dBc there and −46.3 dBc at ff_lv_hot_bcs,
and weight linearity and dynamic range hold at both, so the devices' short
stay in triode at the data peaks does not show in any binding row. Both
misses stand with the row in ``signoff/pending``.
