Crossings
=========

The five corners of the specification pair slow devices with low supply and
worst-case passives, and fast devices with high supply and best-case ones.
``make crossings`` runs the nine shortest benches of the whole circuit (tap,
linearity, thd, bw, lf, noise, idd, cmfb, startup) at six more corners from
a configuration of their own, ``signoff/crossings/crossings.toml``, which
adds them to the project's configuration. Mismatch is left out there.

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

The run below is ``make crossings JOBS=8`` on the circuit, benches and drawing
of commit a751ad3, with the core extracted. Every binding row holds at every
crossing. Of the stretch rows, thd_low_stretch misses at tt_wcs (−45.99 dBc)
and ss_lv_cold_bcs (−45.5 dBc), and bandwidth_stretch at all six.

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
   * - function
     - 1.44 %
     - ss_hv_cold_wcs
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

The row ``cmfb_loop_gain_ff_low_vdd`` names ff_hot in the main configuration;
at the crossings ``signoff sim`` ran it at each crossing with the supply at
1.08 V, and it gives 20.90 dB at worst (tt_bcs). At ss_lv_cold_bcs the tail
stands at 69 mV in ``lf``, just under the 70 mV of the ``operate`` row, which is
not run at the crossings.
