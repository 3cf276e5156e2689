Design review
=============

The design review of the plan lists faults found in it before any design
work, and each of them below was then worked into the circuit. The table
gives the failing case, its severity, the fix, and the run that covers it
with its result at the typical corner. Rows that need the other corners name
them, and a row still missed there stands in the pending list.

All results at tt are from the sign-off run of the clean-clone CI run of
commit a751ad3, with the Gilbert core extracted from its layout and the other
blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result at tt
   * - 1
     - The Vy pair's gate tunnelling current flows through a cut-off leakage
       device whose conductance spans six decades over the corners, so at
       ss_cold the gates sag about 0.15 V below VBG and the tail falls into
       triode.
     - High
     - A leakage device at each gate that carries the gate current with a
       few millivolts of drop. It is now a pair of cut-off PMOS in weak
       inversion whose current follows a bias current (see the note on the
       leakage element and cases 14, 18 and 23).
     - ``lf`` prints ``gate_offset_mv`` for each gate and ``tail_vds_v``.
       Row ``gate_offset`` (within 10 mV) holds at tt: −0.48 mV on each gate.
       ``lf`` and ``noise`` run at every corner in the sign-off run.
   * - 2
     - Reset through the leakage device's gate driven to VDD stalls at
       VDD − V_T at ss_cold and 1.08 V, so start-up takes far longer than 10 us.
     - High
     - A separate reset PMOS from each gate to VBG, its gate pulled to 0 V
       while ``settle`` is high.
     - ``startup`` with the gates started at 0 V and at VDD prints
       ``gate_release_mv``. Row ``gate_release`` (within 2 mV) holds at tt:
       −0.03 mV.
   * - 3
     - A fast reset released while data runs stores the data's instantaneous
       value on the gates, and HD2 reaches about −30 dBc.
     - Medium
     - Reset time constant of 0.1 to 0.3 us from a long reset PMOS, and
       ``settle`` held at least 2 us, so the gates store the data's mean.
     - ``release`` lets ``settle`` fall at 0, 90, 180 and 270 degrees of
       full-scale 100 MHz data and prints the gates' differential DC. Project
       row ``release_gate_dc`` (within 2 mV) holds at tt: −0.60 to 0.62 mV,
       largest at 0 and 180 degrees, where the gates' lag behind the data is
       largest. ``reset`` prints the reset time constant, and project row
       ``reset_time_constant`` (0.1 to 0.3 us) holds at tt: 0.181 us. The
       first 6 um reset PMOS missed both at ff_cold (see the note on data
       left at release). The same bench writes the output over the 80 ns
       after each release and over the same span of a run released 1.2 us
       earlier, and project row ``release_thd_change`` (within 1 dB) compares
       their THD: 0.002 to 0.047 dB at tt.
   * - 4
     - With a fixed 0.375 V drop across R_L, the bleed current turns negative
       at ff_cold and the loop loses its gain.
     - High
     - R_L of 552 ohm at tt, and VCMREF = VDD − I_cm·R_cm with R_cm made of 20
       copies of R_L, so the bleed keeps about 22 % of each side's current at
       every corner.
     - ``cmfb`` prints ``bleed_ua`` per side and vbleed's distance from both
       rails. Rows ``bleed_current`` (at least 100 uA), ``cmfb_loop_gain`` (at
       least 20 dB) and ``cmfb_stability`` hold at tt: 250 uA, 25.2 dB,
       63.8°.
   * - 5
     - The low-frequency sweep began at 1 kHz while the corner could fall to
       about 1 Hz, so the extractor found no crossing.
     - Medium
     - The ``lf`` sweep starts at 1 mHz, and the extractor fails when it
       finds no crossing rather than printing a figure.
     - Extractor tests with high-pass corners at 0.1 Hz, 1 kHz and 0.9 MHz and
       a sweep with no crossing pass. ``lf`` gives 0.045 MHz in each range at tt.
   * - 6
     - One k fitted over Vy in volts leaves 25 to 67 % error because both
       ranges give the same output at their own full scale.
     - Medium
     - Data normalised to each range's full scale, k fitted per range, and
       the ratio printed.
     - Extractor tests with a bilinear surface whose gain halves in the high
       range (0 %) and with a 10 % error in one range pass. ``tap`` gives
       1.12 % with a k ratio of 1.0002.
   * - 7
     - With Vx at VDD − 0.15 V the Vy pair is left 0.09 to 0.13 V at ss_cold
       and compresses the data peaks.
     - High
     - Vx common mode at VDD − 0.10 V, tail V_DS of 0.10 to 0.12 V from the
       resistor under the VBG replica.
     - ``operate`` prints V_DS − V_DSsat of the Vy pair and the quad sample by
       sample after 6 us of full-scale data (case 17). Row ``core_headroom``
       (at least 30 mV) is missed by the Vy pair at ss_cold and ss_hot and
       listed as pending.
   * - 8
     - A square-law quad at V_ov = 0.2 V gives 2 % of weight nonlinearity.
     - High
     - The first cut showed the quad's output conductance as the larger
       cause. The quad moved to strong inversion with a long channel (see the
       note on weight linearity).
     - ``linearity`` gives 0.40 % at tt. The sweep over quad sizes is
       recorded in the note.
   * - 9
     - At W·L = 7 um² per quad device the 3σ weight offset is 4.7 mV.
     - Medium
     - W·L of 24 um² per quad device (20/1.2 um), each a separate instance.
     - ``offset`` with 50 samples gives −2.03 to 2.12 % (3σ about the mean),
       and ``make mismatch`` with 200 samples −1.95 to 1.88 % (see the note on
       mismatch).
   * - 10
     - A 100 kohm shunt beside the reference source takes about 10 % of it.
     - Low
     - 10 Mohm and 0.5 pF beside the 50 uA source.
     - ``idd`` prints ``tail_ma``: 1.48 mA.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 11
     - A VBG replica with a scaled tail device under the diode stacks two
       current sources, so a few percent of mirror error moves VBG by hundreds
       of millivolts and the Vy pair enters triode at ss_cold.
     - High
     - Held for the plan. The replica stands on an rppd that drops about
       0.11 V, so only the PMOS mirror sets its current. This circuit never
       had the stacked form.
     - Project row ``thd_high_mismatch_ss_cold``, 10 samples at ss_cold:
       −43.4 dBc in the worst sample, every sample met.
   * - 12
     - VLK's decoupling capacitor charged by 5 nA takes about 160 us, long
       after start-up passes, and the gates have no DC path meanwhile.
     - High
     - Held for the plan, then made moot by case 14. VLK and its replica are
       gone, and the gates reach VBG through the reset PMOS and the triode
       chain. ``settle`` is released 2.3 us after the supply reaches 90 %.
     - ``startup`` prints ``vbg_settle_us``. Project row
       ``vbg_before_release`` (at most 2.3 us): 0 us at tt.

Cases from the review of the first circuit
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 13
     - Weight linearity at ss_cold (1.62 %) and ff_cold (1.26 %), blamed in
       the first note on the quad's drain conductance. The ac decomposition
       puts most of it in the quad's steering.
     - High
     - The note on weight linearity is rewritten around the steering term.
       The quad is 20/1.2 um under an 80 um Vy pair. An offset-pair doublet
       met the row with 0.35 % but tripled the weight offset, and was dropped.
     - ``make quad`` (``benches/blocks/quad_ac.sp``) prints the quad's g_m,
       the transconductance and the output impedance at nine weights.
       ``linearity`` at every corner, and row
       ``weight_linearity_mismatch_ss_cold`` with 10 samples.
   * - 14
     - The leakage PMOS conducts like a diode and rectifies the gate swing,
       so after 10 us of full-scale data the gates sit 20 to 31 mV below VBG
       and the tail and bleed follow.
     - High
     - Six PMOS in series in triode, gates at 0 V and wells at VBG, whose
       current is near odd in the swing. Replaced by the bootstrapped cut-off
       element of cases 18 and 23 (see the note on the leakage element).
     - ``operate`` runs 6 us of full-scale data at full weight in each range.
       Rows ``gate_cm_after_data`` (within 10 mV), ``tail_vds_after_data``
       (at least 70 mV) and ``bleed_after_data`` (at least 100 uA).
   * - 15
     - The quad's margin equals V_T − V_GD and follows the output common
       mode's drop d below VDD, not the quad's V_GS. It was −54 mV at ff_hot.
       The note on margins had the direction of the V_GS effect wrong.
     - High
     - I_cm cut by a tenth, so d falls from about 0.30 to 0.27 V, and the
       bleed PMOS widened to 72 um to carry the extra current at the same V_SG
       (66/0.25 um since the core was drawn).
       The tracking VCMREF of the review was not needed for the quad.
     - Row ``core_headroom`` taken by ``operate``, which prints the quad's and
       the Vy pair's least margin apart. ``cmfb`` prints d as
       ``outcm_below_vdd_v``.
   * - 16
     - The bleed is I_tail/2 − 20·I_cm, so its shortfall at ss_hot comes from
       the tail-to-I_cm ratio, not from the resistor corner.
     - Medium
     - No replica at the tail's voltage. The lower I_cm of case 15 raises the
       bleed at ss_hot from 97 to about 190 uA, and the 80 um Vy pair and the
       replica at its density set the tail near 0.09 V there.
     - Rows ``bleed_current`` and ``bleed_after_data`` at every corner and at
       the crossings (see the note on crossings).
   * - 17
     - The headroom figure took V_DSsat from the quiescent ``.op``, while the
       least V_DS falls at the current peak, where V_DSsat is 14 to 27 mV
       higher.
     - Medium
     - Each core device has a one-finger shadow in the ``operate`` bench,
       driven through voltage sources by the core's own node voltages, whose
       V_DSsat is saved sample by sample. The shadow needs no instance name in
       the core, so it works on the extracted netlist.
     - Row ``core_headroom`` from ``operate``. It is missed by the Vy pair at
       ss_cold and ss_hot and stands in the pending list (see the note on
       core headroom).

Cases from the review of the landed tap
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 18
     - The leakage element was six PMOS in triode with their gates at 0 V,
       not a cut-off path, and it rectified the data: the gates sank 2.3 mV
       below VBG after 18 us of high-range data at tt.
     - High
     - A cut-off element: two PMOS in anti-series in weak inversion, their
       V_SG set by a bias current through a source follower, and their
       midpoint and gates bootstrapped to half of the gate's swing (see the
       note on the leakage element). Reviewed once more as an architecture
       change (cases 23 to 25).
     - ``lf`` (gate_offset, lf_corner), ``operate`` (gate_cm_after_data at
       100 MHz) and ``tone`` (gate_cm_slow_data at 3 and 10 MHz) at every
       corner: gate_offset −0.184 to −0.0327 mV, lf_corner 0.0547 to 0.0689 MHz, gate_cm_after_data −2.79 to −1.52 mV and gate_cm_slow_data −1.21 to −0.865 mV in the sign-off run that the README names (core extracted).
   * - 19
     - ``operate`` read its windows about one time constant after release,
       so its rows were not settled figures.
     - Medium
     - ``operate`` starts from the operating point, which the new element
       keeps under data, and prints the drift of the gates' common mode, the
       tail voltage and the bleed current between its last two 200 ns
       windows. Rows ``gate_cm_drift``, ``tail_drift`` and ``bleed_drift``
       fail while they still move. The crossing ss 1.08 V 105 °C with
       best-case passives was added.
     - Rows ``gate_cm_drift``, ``tail_drift`` and ``bleed_drift`` at the five corners: at most 0.017 mV, 0.013 mV and 0.015 uA a window in the sign-off run that the README names; the new crossing is in the note on crossings.
   * - 20
     - The tail sat 32 mV under its V_DSsat at tt, and the VBG replica ran at
       V_DS ≈ V_GS while the Vy pair ran at 0.26 to 0.36 V, so the tail's
       current depended on its V_DS.
     - Medium
     - The replica's drain sits a diode drop (a 40/0.5 um NMOS) below VBG, so
       it runs near the Vy pair's V_DS, and the drop grows with V_T as the
       quad's V_GS does. ``operate`` prints the tail's margin and current,
       and row ``tail_current`` holds the current within ±10 % of its tt
       figure. The replica does not copy the quad itself (case 24).
     - ``operate`` gives the tail's V_DS − V_DSsat from −61.2 mV (ss_hot) to 22.1 mV (ff_cold), and row ``tail_current`` 1.377 to 1.645 mA against 1.367 to 1.671 mA, in the sign-off run that the README names. The row is missed at three crossings (case 24).
   * - 21
     - The leakage elements, reset PMOS and range switches were drawn as a
       left half and its mirror, without end dummies.
     - Medium
     - The p and n devices of each pair are interleaved in one row (A B B A
       for the leakage PMOS and the range switches, mirrored about a shared
       stripe for the single-finger reset PMOS), with end dummies; the small
       MIMs are placed as matched pairs. README and datasheet corrected.
     - DRC and LVS of the core in ``signoff run signoff/gilbert_core.toml``;
       row ``weight_offset``: DRC zero errors and LVS matched; weight offset −1.91 to 1.78 % (mean ± 3σ of 50 samples) in the sign-off run that the README names.
   * - 22
     - ``core_bw`` drove the drawn core from ideal stand-ins at a bias the
       circuit never has.
     - Medium
     - ``core_bw`` drives the core from the bias generator, tail mirror,
       loads and CMFB schematics, wired as the top level wires them.
     - Row ``core_bandwidth``: core_bandwidth at worst 1.077 GHz (ss_hot, low range) in the sign-off run that the README names.
   * - —
     - Proposed: fold the data stage to free the stack under the quad.
     - —
     - Rejected on the current and bandwidth budgets (about 2.8 times the Vy
       tail current). The project row ``core_headroom`` stands as out of
       reach with its three attempts (see the note on core headroom).
     - —

Cases from the review of the leakage element
--------------------------------------------

One reviewer, who had no part in the design, read the specification, the plan,
the earlier reviews, the netlists, benches and notes, and worked cases on the
first bootstrapped element by hand and with ngspice runs on the schematic in a
copy of the tree. The cases that showed no fault were the gate current
against the element's saturation current, cut-off at every corner, start-up
from 0 V and from VDD, 100 MHz data for 12 us, the low-frequency corner, the
noise at ff_hot, a 4 % mismatch of one bootstrapping capacitor (0.10 mV of
differential gate offset), forward bias of the gate-to-well junction, and the
feed's leakage at ff_hot. The reviewer did not simulate the extracted core or
run mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 23
     - Full-scale high-range data below about 30 MHz. The gates' feed, a
       0.15/4 um NMOS from VLK with its gate on VBG, conducted 0.5 to 1.7 uS,
       so the devices' gates stopped following the midpoint, and the gates
       settled 12.1 mV (tt) and 15.8 mV (ss_cold) below VBG at 10 MHz and
       15.5 mV below at 3 MHz (tt). The near-zero figure at 100 MHz came
       from two errors that cancelled.
     - Medium
     - The devices' gates are driven by an NMOS source follower from the
       midpoint, whose V_GS sets their V_SG, so they follow the midpoint at
       every frequency. The midpoint's MIMs were resized to put it at half of
       the gate's swing with the wells' capacitance counted. A full-scale
       tone at 3 and 10 MHz was added as the ``tone`` bench.
     - Rows ``gate_cm_slow_data`` and ``gate_cm_slow_drift``: −1.21 to −0.865 mV and at most 0.051 mV of drift at the five corners in the sign-off run that the README names (core extracted), and at worst −1.21 mV at the seven crossings (see the note on crossings).
   * - 24
     - The level-shifted replica matched the Vy pair's V_DS only at tt and
       drifted ±0.17 V from it at the other corners, so the tail spread from
       −10.0 to +9.3 % of its tt current, and at ss_hot the tail took 9.8 mV
       more from the Vy pair, which cost 0.9 dB of THD.
     - Medium
     - The resistor shift became an NMOS diode, whose drop follows V_T as
       the quad's V_GS does (−9.4 to +8.3 % at the operating point). A
       replica of the quad itself cannot sit in the replica's stack: at the
       fast corners the quad's source lies within 50 mV of VBG, and at ss_cold
       a level shift above VBG leaves no room under the 1.08 V supply. The
       row ``tail_current`` is missed at the crossing ss 1.08 V 105 °C with
       best-case passives and stands in the pending list.
     - Row ``tail_current``: 1.377 to 1.645 mA at the five corners in the sign-off run that the README names; missed at three crossings.
   * - 25
     - The drawn core still held the six-PMOS chain and no VLK, so every
       extracted row would fail.
     - High
     - The core was drawn again with the new element.
     - DRC and LVS of the core: DRC zero errors and LVS matched in ``signoff run signoff/gilbert_core.toml``, which ends SIGNOFF PASS in the sign-off run that the README names.

Cases from the review of the drawn tap
--------------------------------------

A fresh reviewer read the specification, the plan, the design review of the
plan and the change that drew the bias generator, tail mirror, loads and CMFB
and assembled the macro (commit c805674), with the runs behind it. The
reviewer did not read the core's, CMFB's and load's drawing scripts in full,
the model, measure, rtl and flow code, or the other notes, and ran one
simulation (the tail mirror's bench at tt with a device copy beside the
direct reading). The cases that are not mended stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 26
     - The documents at c805674 mixed the new circuit with tables and sizes
       of the core-only run (README tables, core size, fault count,
       characteristics), and the pending list pointed at a run that no note
       held.
     - Medium
     - The README, datasheet, characteristics and note on the drawn blocks
       are filled from the clean-clone CI run of c805674, which they name.
     - Documents only.
   * - 27
     - The fault with the load resistors drawn four squares long was not
       caught by the first whole run: it patched the schematic and the
       script, but the configuration built nothing, so the extracted load
       kept its 4 um units.
     - Medium
     - The fault builds the layout before it runs its row.
     - Bandwidth 0.795 GHz at ss_hot under the fault (at least 1 GHz), in a
       faults run of the working tree and in the clean-clone CI run.
   * - 28
     - THD has its least margin at ss_hot, where the Vy pair is partly in
       triode and the VBG replica's mismatch (4/0.13 um, about 16 mV at
       3 sigma) moves its V_DS, but the mismatch THD row runs at ss_cold.
     - Medium
     - Not mended: a mismatch THD row at ss_hot needs about 25 CPU minutes
       more in CI, which is already over its time. Listed in the pending list.
     - thd_high −36.4 dBc at ss_hot without mismatch (at most −34).
   * - 29
     - The tail current has 1.5 % margin at ss_cold (1.387 mA, at least
       1.367) and is not judged under mismatch; the ibias unit sits at a row
       end of the mirror, off the diode's centroid.
     - Low
     - Not mended; listed in the pending list with case 28.
     - tail_current 1.387 to 1.639 mA at the five corners.
   * - 30
     - The crossings and the blocks' own benches have not been run on the
       drawn tap, and the dynamic range, 40.80 dB at ff_hot, is the tightest
       binding row.
     - Medium
     - Not mended; the README states which circuit the crossings ran on.
       Listed in the pending list.
     - None on the drawn tap.
   * - 31
     - Resistance is not extracted, so the supply and ground drops between
       the tail mirror's sources and the replica's ground, and between the
       loads' vdd and the VCMREF string's top, are not simulated.
     - Low
     - Estimated by hand from the kit's sheet resistances: the mirror's
       1.6 mA crosses about 0.3 ohm of metal1 to the vss rail (0.5 mV, 0.1 %
       of tail current); the bias generator returns about 50 uA through
       about 1.2 ohm (0.06 mV). Not simulated; listed in the pending list.
     - None.
   * - 32
     - The wire loads between the blocks are lumped to vss, so the 2.3 fF
       between the two output tracks counts once a side rather than twice
       for the differential signal, and nothing in CI checks that the file
       follows the drawings.
     - Low
     - Not mended; the macro's own configuration, which extracts the whole
       macro, judges the bandwidth with the true coupling. Listed in the
       pending list.
     - Macro bandwidth 1.089 GHz against 1.095 GHz for the blocks with the
       wire loads, ss_hot.
   * - 33
     - The block configurations that run their neighbours as schematics
       lost those neighbours' wire estimates, so their rows read a few per
       cent optimistic.
     - Low
     - Stated in the note on the drawn blocks: the core's own bandwidth
       row gives 1.128 GHz at ss_hot against 1.095 GHz in the drawn tap.
     - Documents only.
   * - 34
     - The device copies that benches read for the tail and bleed are
       separate instances, so under mismatch samples they would not read
       the drawn devices.
     - Remark
     - Said in ``benches/shadows.spice``. No row that reads a copy runs
       samples.
     - The reviewer's run at tt: 1.5259 mA through the tail mirror's own
       source and through the copy.
   * - 35
     - The core's leakage sinks are a 0.5/8 um copy of the 12 um diode in
       another block, working in subthreshold, and no row prints their
       current; the R_L pair's side-by-side drawing is argued without a
       figure.
     - Remark
     - Not mended; listed in the pending list.
     - lf_corner 45.8 to 73.0 kHz and gate_cm_after_data −3.09 mV at worst.

Cases from the review of the enable change
------------------------------------------

A fresh reviewer read the specification, the plan, its design review, the
tool notes, the README, the datasheet, this design review, every schematic,
the changes to the drawing scripts of the bias generator, tail mirror, CMFB,
macro and wire loads, the benches and measures of the enable rows, tap_ctrl
and its testbenches, the Verilog-A view with its bench and parameter writer,
the configuration and the pending list, on the change of commit a80818f before
it was committed. The drawing scripts outside their changes, the model bench,
the flow, DRC, LVS, the rule script, mismatch and the logic bench were neither
read in full nor run. Every run of the reviewer was on the schematic with the
wire loads: standby, wake, wake_data and va through signoff, and ngspice runs
on copies of their decks (operating points with enable low and high at four
corners, a 1 µs disable and a 4.5 ns enable pulse under 10 MHz data, a wake
with the clock stopped, standby with two switches removed). Found without
fault: VGC 1.4 to 1.8 mV (0.2 %) low through the series PMOS, at most 4 nA of
switch leakage while enabled, every node at a defined level while disabled,
and the leakage elements back within about 5 mV of vbg 0.7 µs after enable.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 36
     - The blocks power down within nanoseconds of enable falling, while
       tap_ctrl saw enable through a two-stage synchroniser: settle and hold
       rose 18 ns after it, a 4.5 ns low pulse between clock edges was not
       seen at all (the gates came back 8.1 mV below vbg), and with the clock
       stopped a disable left settle low, so the gates needed 17.8 µs (tt) to
       come within 2 mV of vbg after enable.
     - Medium
     - A low enable clears tap_ctrl's enable synchroniser at once, as rst_n
       clears its own, and the synchroniser's output clears the sequence, so
       settle and hold rise with no clock edge; range and its target keep
       rst_n's reset alone. The datasheet says that the clock must run for
       the start-up.
     - The sequencer's testbench with a 4.5 ns pulse between clock edges in
       each state and two disables with the clock stopped: 0 failures on the
       fix, 30 on the earlier design (``python3 rtl/bench.py``).
   * - 37
     - A release of settle under 10 MHz data stores the reset's low-passed
       copy of the data on the gates, about α·V_y/(2π·f·τ_reset), ten times
       more than at the 100 MHz of the release rows: after a wake the output's
       mean steps by 5.2 mV at tt and 9.4 mV at ff_cold (6 and 9 % of the
       amplitude), and hold falls 205 ns after the release.
     - Medium
     - Not mended: a gradual release of the reset needs a change to the
       core. wake_data now counts the offset against its band (case 38).
       Listed in the pending list.
     - wake_output: the woken tap differs from one that stayed on by 4.1
       to 8.5 % of its amplitude just after the release (ss_cold worst).
   * - 38
     - wake_output could pass when it should fail: its envelope hardly saw a
       DC offset, and its settled value was the end of the same record, so a
       lasting error of gain or offset would have passed. The description of
       wake_gates no longer matched its measure.
     - Medium
     - wake_data runs a second tap on the same sources that stays enabled
       with settle released, and judges the woken tap's difference from it,
       peak over each data period, DC included, against 10 % of the
       reference's amplitude (a rerun with alterparam is not possible, as
       d_cosim does not start again after a reset). Measure tests with a
       lasting gain loss and a decaying offset. The description of wake_gates
       is brought in line.
     - wake_output 2.31 to 2.41 µs at the five corners (at most 10 µs),
       in the sign-off run of the clean-clone CI run of ea7b3a8; measure
       tests in ``tests/test_wake.py``.
   * - 39
     - No row held a node's level while disabled: with xoff_vbg and the
       CMFB's xoff removed both disabled-current rows still passed, while vbg
       floated at 86 mV and vbleed 213 mV below vdd (tt).
     - Low
     - standby prints the largest distance of vbg, VGC and iref from vss and
       of ibias, vbleed and the outputs from vdd, and the project row
       disabled_levels holds it to at most 50 mV.
     - disabled_levels 13.3 to 24.6 mV at the five corners (at most
       50 mV), in the same run.
   * - 40
     - The Verilog-A view's cards came from the sign-off run of c805674,
       which has none of the switches and older wire loads.
     - Low
     - The cards are written again from the clean-clone CI run of this
       change (commit a80818f). A test that fails when the cards predate a change under
       ``design/`` or ``layout/`` is not built; listed in the pending list.
     - va_thd −0.74 dB and va_bandwidth 0.39 % at tt, in the same run, with
       cards written from the clean-clone CI run of a80818f, which was
       stopped after 51 minutes once the benches the cards read had run.
   * - 41
     - The view's list of what it does not describe left out the wake, the
       disabled supply current and that its cards hold for the drawn macro.
     - Remark
     - Added to the datasheet.
     - Documents only.
   * - 42
     - On a disable vbg, the reset PMOS's n-well, reaches vss within 6 ns
       while the gates are still near 0.7 V, so each reset PMOS's drain
       junction is forward biased by up to 0.78 V; only the gate's own
       0.2 pC is behind it, so no latch-up can be sustained.
     - Remark
     - None needed.
     - Gates at rest while disabled, printed by standby.
   * - 43
     - At ff_hot most of the disabled current (6.40 of 6.53 µA) flows
       through the tail mirror's outputs, whose gate line the switch holds at
       17 mV; the reference's 50 µA keeps flowing through the tap and is left
       out of the rows.
     - Remark
     - The datasheet gives the reference's current beside the disabled
       current.
     - Documents only.
   * - 44
     - The tap bench's power cycle lasts 0.2 µs, so it does not reach the
       fully disabled state.
     - Remark
     - Said in the bench; the wake benches start from the disabled
       operating point.
     - wake and wake_data.
   * - 45
     - A range request made while disabled is served after the start-up with
       a settle of its own, so a wake into a new range takes about 4.8 µs,
       although range could move at the start of the start-up.
     - Remark
     - Not mended: the issue that added enable asks for the request to be
       taken after the start-up, and the range then moves inside a settle of
       its own as after any request.
     - The sequencer's testbench scenario with a request while disabled.
   * - 46
     - Found after this review: the gate level and supply current given for
       enable low hold only at its operating point, reached long after
       enable falls.
     - Remark
     - Named in the note's gate level, the datasheet's table and view
       list.
     - Documents only.
