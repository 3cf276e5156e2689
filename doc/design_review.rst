Design review
=============

The plan was reviewed before any design work, and each finding below was then
worked into the circuit. The table gives the failing case, its severity, the
fix, and the run that covers it with its result at the typical corner. Rows
that need the other corners name them, and the corner part stands in the
pending list until those runs are closed.

All results are from the schematic (no block is drawn yet), taken from the
sign-off run named in the README.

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
     - A leakage device in weak inversion at each gate, biased from a
       replica that carries I_set of about 5 nA. The device is a PMOS with its
       well at VBG (see the note on the leakage device).
     - ``lf`` prints ``gate_offset_mv`` for each gate and ``tail_vds_v``.
       Row ``gate_offset`` (within 10 mV) holds at tt: −0.06 mV on each gate.
       ``lf`` and ``noise`` run at every corner in the sign-off run.
   * - 2
     - Reset through the leakage device's gate driven to VDD stalls at
       VDD − V_T at ss_cold and 1.08 V, so start-up takes far longer than 10 us.
     - High
     - A separate reset PMOS from each gate to VBG, its gate pulled to 0 V
       while ``settle`` is high.
     - ``startup`` with the gates started at 0 V and at VDD prints
       ``gate_release_mv``. Row ``gate_release`` (within 2 mV) holds at tt:
       −0.02 mV.
   * - 3
     - A fast reset released while data runs stores the data's instantaneous
       value on the gates, and HD2 reaches about −30 dBc.
     - Medium
     - Reset time constant of 0.1 to 0.3 us from a long reset PMOS, and
       ``settle`` held at least 2 us, so the gates store the data's mean.
     - ``release`` lets ``settle`` fall at 0, 90, 180 and 270 degrees of
       full-scale 100 MHz data and prints the gates' differential DC. Project
       row ``release_gate_dc`` (within 2 mV) holds at tt: −0.58 to 0.57 mV,
       largest at 0 and 180 degrees, where the gates' lag behind the data is
       largest. ``reset`` prints the reset time constant, and project row
       ``reset_time_constant`` (0.1 to 0.3 us) holds at tt: 0.168 us. The
       first 6 um reset PMOS missed both at ff_cold (see the note on data
       left at release). The THD comparison with an undisturbed run is not
       built yet and is listed as pending.
   * - 4
     - With a fixed 0.375 V drop across R_L, the bleed current turns negative
       at ff_cold and the loop loses its gain.
     - High
     - R_L of 552 ohm at tt, and VCMREF = VDD − I_cm·R_cm with R_cm made of 20
       copies of R_L, so the bleed keeps about 22 % of each side's current at
       every corner.
     - ``cmfb`` prints ``bleed_ua`` per side and vbleed's distance from both
       rails. Rows ``bleed_current`` (at least 100 uA), ``cmfb_loop_gain`` (at
       least 20 dB) and ``cmfb_stability`` hold at tt: 156 uA, 24.9 dB,
       69.8°.
   * - 5
     - The low-frequency sweep began at 1 kHz while the corner could fall to
       about 1 Hz, so the extractor found no crossing.
     - Medium
     - The ``lf`` sweep starts at 1 mHz, and the extractor fails when it
       finds no crossing rather than printing a figure.
     - Extractor tests with high-pass corners at 0.1 Hz, 1 kHz and 0.9 MHz and
       a sweep with no crossing pass. ``lf`` gives 0.19 MHz in each range at tt.
   * - 6
     - One k fitted over Vy in volts leaves 25 to 67 % error because both
       ranges give the same output at their own full scale.
     - Medium
     - Data normalised to each range's full scale, k fitted per range, and
       the ratio printed.
     - Extractor tests with a bilinear surface whose gain halves in the high
       range (0 %) and with a 10 % error in one range pass. ``tap`` gives
       1.64 % with a k ratio of 0.9993.
   * - 7
     - With Vx at VDD − 0.15 V the Vy pair is left 0.09 to 0.13 V at ss_cold
       and compresses the data peaks.
     - High
     - Vx common mode at VDD − 0.10 V, tail V_DS of 0.10 to 0.12 V from the
       resistor under the VBG replica.
     - ``noise`` prints V_DS − V_DSsat of each core device over a full-scale
       record. Row ``core_headroom`` (at least 30 mV) is missed at tt by the
       quad (29.7 mV) and listed as pending.
   * - 8
     - A square-law quad at V_ov = 0.2 V gives 2 % of weight nonlinearity.
     - High
     - The first cut showed the quad's output conductance as the larger
       cause. The quad moved to strong inversion with a long channel (see the
       note on weight linearity).
     - ``linearity`` gives 0.75 % at tt. The sweep over quad sizes is
       recorded in the note.
   * - 9
     - At W·L = 7 um² per quad device the 3σ weight offset is 4.7 mV.
     - Medium
     - W·L of 16 um² per quad device, each a separate instance.
     - ``offset`` with 50 samples gives −1.97 to 2.11 % (3σ about the mean). The
       200-sample run outside CI has not been made yet.
   * - 10
     - A 100 kohm shunt beside the reference source takes about 10 % of it.
     - Low
     - 10 Mohm and 0.5 pF beside the 50 uA source.
     - ``idd`` prints ``tail_ma``: 1.50 mA.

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
       −45.1 dBc in the worst sample, every sample met.
   * - 12
     - VLK's decoupling capacitor charged by 5 nA takes about 160 us, long
       after start-up passes, and the gates have no DC path meanwhile.
     - High
     - Held for the plan. VLK has no capacitor, and with the PMOS leakage
       device it rises through the replica diode, so it settles at power-up
       within the supply ramp. ``settle`` is released 2.3 us after the supply
       reaches 90 %.
     - ``startup`` prints ``vlk_settle_us``. Project row
       ``vlk_before_release`` (at most 2.3 us) holds at tt: 0.02 us.
