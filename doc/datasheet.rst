tubular-tap datasheet
=====================

tubular-tap is the tap-weight multiplier of an adaptive feed-forward equalizer for a 2.5 Gb/s optical receiver, on IHP SG13G2 with sg13_lv MOS only. It forms the product k·x·y of the received data Vy and a slowly adapted weight Vx, and delivers it as a differential voltage across resistive loads. The data enters through capacitively coupled quasi-floating gates, and a range pin selects a data full scale of 250 mV or 500 mV peak differential at the same gate swing. An enable pin powers the tap down when the equalizer does not use it. A small sequencer, tap_ctrl, drives the range and settle pins at power-up, on each range change and when the tap is enabled again.

The figures below come from the sign-off run named in the section on electrical characteristics. Every block is drawn and every figure is taken with all five blocks extracted, and the lines between them carry the wire loads of the extracted macro.

Block diagram
-------------

::

   vdd ──┬───────────────────────────────────────────────────────────┐
         │ load: R_L ‖ bleed PMOS per side                           │
         │    outp ●───────────● outn ──► 100 fF per side            │
         │         │ cmfb: rppd sense ─► 5T OTA ─► vbleed            │
   vxp, vxn ─────► quad, gates on the weight                         │
         │         │ qp       qn │                                   │
   vyp, vyn ─► C_a, C_b ─► gp, gn ─► Vy pair                         │
   range ──► switches move C_b between Vy and VGC                    │
   gp, gn ◄── cut-off PMOS pairs, bootstrapped ◄── vbg, iref         │
   gp, gn ◄── reset PMOS while settle = 1 ◄── vbg                    │
         │         tail ◄── tail_mirror ◄── iref                     │
         │  bias_gen: vbg, vgc, vcmref                               │
   enable ──► bias_gen: enable_b, switches on ibias, vbg, vgc        │
         │  tail_mirror: iref to vss; cmfb: vbleed to vdd            │
   vss ──┴───────────────────────────────────────────────────────────┘

   clk, rst_n, enable, range_req ─► tap_ctrl ─► range, settle (to the tap), hold (to the correlator)

Each data-pair gate sums Vy through C_a, either Vy or VGC through C_b, and finds its DC level at vbg through a cut-off leakage element, two PMOS in anti-series biased in weak inversion by a source follower from the tail mirror's bias and bootstrapped to the gate's swing, so that it does not rectify the data. In the low range C_b is on Vy, and in the high range it is on VGC, so the gate sees half of the data and the full scale doubles. The reset PMOS joins each gate to vbg while settle is high, with a time constant of 0.1 to 0.3 µs, so that the gates store the mean of the data rather than its value at the instant of release.

.. image:: gilbert_core.png
   :alt: the drawn Gilbert core

The drawn core measures 44.0 × 111.4 µm (4902.5 µm²). The Vy pair (40 fingers of 2/0.13 µm a side) is interdigitated with dummies, the quad is in common centroid with dummies, and the four input capacitors (C_a and C_b of each side, two unit MIM capacitors each) form one common-centroid array inside a dummy ring. The leakage elements, the reset PMOS and the range switches of the two sides are interleaved in common centroid with end dummies. The other blocks are drawn as the note on the drawn blocks and the macro describes: the tail mirror as six rows of 12/1 µm units around a common centre, the bias generator's PMOS mirror interdigitated with its VBG replica beside the diode it hangs from, the bleed PMOS interdigitated, the CMFB's OTA pair and mirror in common centroid, and the resistor strings as matched unit rows with dummies.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vyp, vyn
     - input
     - data, common mode VDD − 0.30 V, full scale 250 mV pk diff (range = 0) or 500 mV pk diff (range = 1), DC-balanced
   * - vxp, vxn
     - input
     - weight, common mode VDD − 0.10 V, full scale ±150 mV differential, slow DC
   * - outp, outn
     - output
     - common mode 0.24 to 0.29 V below VDD, set by vcmref, for 100 fF per side
   * - range
     - input
     - CMOS, 1 selects the high range
   * - settle
     - input
     - CMOS, 1 resets the gates to vbg, held at least 2 µs
   * - iref
     - input
     - 50 µA sunk into the tail mirror's diode, taken to vss while enable is low
   * - enable
     - input
     - CMOS, 1 powers the tap up, also taken by tap_ctrl
   * - clk
     - input (tap_ctrl)
     - 156.25 MHz control clock, a sixteenth of the line rate
   * - rst_n
     - input (tap_ctrl)
     - asynchronous reset, active low, released when the supply is up
   * - enable
     - input (tap_ctrl)
     - the tap's enable; a low level raises settle and hold at once, and a rise starts the start-up
   * - range_req
     - input (tap_ctrl)
     - requested range, any clock domain
   * - hold
     - output (tap_ctrl)
     - 1 while the tap is settling, so that the correlator freezes its weight

Macro and views
---------------

.. image:: tubular_tap.png

The five blocks are drawn into one hard macro of 186.2 × 166.0 µm
(``layout/tubular_tap.py``, ``make layout``). Every pin of the top-level netlist is
labelled at the macro's edge, and no other label sits in its top cell.
Positions are from the macro's lower-left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position, µm
   * - vdd
     - top
     - Metal2 and Metal3 rail, 2 µm
     - y 164.0 to 166.0, full width
   * - vss
     - bottom
     - Metal1 and Metal2 rail, 2 µm
     - y 0 to 2.0, full width
   * - outp, outn
     - top
     - Metal5, 0.6 µm
     - x 87.65, 91.35
   * - vyp, vyn
     - bottom
     - Metal5, 0.6 µm
     - x 54.28, 90.88
   * - range, settle
     - bottom
     - Metal4, 0.4 µm
     - x 63.68, 81.48
   * - enable
     - bottom
     - Metal4, 0.4 µm
     - x 86.18
   * - iref
     - left
     - Metal2, 0.4 µm
     - y 50.77
   * - vxp
     - left
     - Metal2, 0.36 µm
     - y 119.71
   * - vxn
     - right
     - Metal2, 0.36 µm
     - y 120.29

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - Layout
     - ``build/gds/tubular_tap.gds``
     - ``make layout``, from the five block scripts and ``layout/tubular_tap.py``
   * - Abstract
     - ``build/views/tubular_tap.lef``
     - ``make views``: Magic reads the GDS, makes every top-cell label a port and writes a pin-only LEF
   * - Netlist
     - ``design/tubular_tap.spice``
     - hand-written, with ``*.PININFO`` directions; LVS matches the macro to it
   * - Symbol
     - ``design/tubular_tap.sym``
     - hand-written xschem symbol, pins in the netlist's order
   * - Wire loads
     - ``design/tubular_tap_wiring.spice``
     - ``make wiring``, from the extracted macro less the extracted blocks, for simulation of the top level as a schematic
   * - Behavioural view
     - ``build/views/tubular_tap.osdi`` and ``model/tubular_tap_corners.spice``
     - ``make views``: OpenVAF compiles ``model/tubular_tap.va``, and ``model/va_parameters.py`` writes the corner cards from a sign-off run

The GDS, the LEF and the compiled view are built, not kept in the repository.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - −40
     - 27
     - 105
     - °C
   * - Reference current iref
     -
     - 50
     -
     - µA
   * - Load on each output
     -
     - 100
     -
     - fF
   * - Source impedance of Vy and Vx
     -
     - 100
     -
     - Ω differential
   * - Control clock
     -
     - 156.25
     -
     - MHz

The five corners of the specification are tt (1.2 V, 27 °C, typical passives), ss at 1.08 V with worst-case passives at −40 °C (ss_cold) and 105 °C (ss_hot), and ff at 1.32 V with best-case passives at −40 °C (ff_cold) and 105 °C (ff_hot).

.. include:: characteristics.rst

Typical curves
--------------

Each plot is made by ``make plots`` (``doc/plots.py``) from the sign-off run of the clean-clone CI run of commit c805674, apart from the transistor points of THD against amplitude. Those come from ``make records`` at the typical corner, run on the same circuit with every block extracted.

.. image:: datasheet_gain.png
   :alt: data gain against weight at 100 MHz, model and extracted transistors

Data gain at 100 MHz against the weight, typical corner. The line is the model in each range and the points are the transistors at the nine weights of the linearity bench (low range, half-scale data).

.. image:: datasheet_response.png
   :alt: frequency response at the five corners

Frequency response of the differential output over Vy at weight +FS, both ranges, at the five corners.

.. image:: datasheet_thd.png
   :alt: THD against data amplitude, model and transistors

THD at 100 MHz and weight +FS against data amplitude at the typical corner. Lines are the model and points are the transistors. The THD is almost entirely third harmonic.

.. image:: datasheet_noise.png
   :alt: output noise density at the five corners

Output noise density in the low range at the five corners, from ``.noise``. ngspice has no periodic noise analysis and the reset switches are off in operation, so the density is an estimate for the circuit with settle low.

Power-down
----------

While enable is low the tap draws only what its off devices leak. A switch takes the tail mirror's gate line to vss, so the tail, the CMFB's OTA tail, the bias generator's currents and the leakage elements' sinks are off together, and the reference current flows from the iref pin to vss through that switch. Further switches hold vbg and VGC at vss and the PMOS mirror's gate and the bleed gates at vdd, and the outputs rest at vdd through R_L. tap_ctrl holds settle high, so the gates are joined to vbg and rest a little above vss. The note on the power-down gives each switch and its size.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
   * - Current into vdd with enable low
     - operating point with enable low, tt / worst of the other corners
     - 0.229 µA / 0.333 % of the enabled current (ff_hot, 5.94 µA)
   * - Reference current with enable low
     - flows from iref to vss, not counted above
     - 50 µA
   * - Bias lines from their rails with enable low
     - vbg, VGC, iref from vss; ibias, vbleed, outputs from vdd
     - at most 24.6 mV (iref at ss_hot)
   * - Enable rising to settle released
     - tap_ctrl's start-up, 156.25 MHz clock
     - 2.31 µs
   * - Enable rising to gates within 2 mV of vbg
     - no data, the release's kick included
     - 4.66 µs at tt, at most 4.66 µs (tt; 3.84 µs at ss_hot)
   * - Enable rising to output within 10 % of a tap that stays on
     - full-scale 10 MHz data, weight +FS
     - 2.31 µs at tt, at most 2.41 µs (ff_cold)

The current is higher while the gates discharge after enable falls.

Releasing settle kicks both gates up by 4.4 to 7.5 mV, the channel charge of the reset PMOS as they turn off; the kick is common mode and decays with the gates' low-frequency time constant, so the gates come within 2 mV of vbg 1.5 to 2.4 µs after the release. Under slow data the release also leaves a differential offset (see Limitations).

The figures are from the sign-off run of the clean-clone CI run of commit ea7b3a8, with every block extracted. ngspice finds the operating point with enable low only through its transient fallback, because the gates, the tail and the leakage elements' nodes are then held by off devices alone; the benches start from that point and run for microseconds before they read a figure.

Sequencer
---------

tap_ctrl (``rtl/tap_ctrl.sv``) runs on the 156.25 MHz control clock. Its counts are parameters, and the table gives their defaults. The reset and a low enable are each asserted at once and released through a two-stage synchroniser, and range_req passes through a two-stage synchroniser as well.

.. list-table::
   :header-rows: 1

   * - Interval
     - Parameter
     - Cycles
     - Time
   * - settle after reset release
     - STARTUP_CYCLES
     - 360
     - 2.304 µs
   * - hold before settle, and settle before the range moves
     - LEAD_CYCLES
     - 4 each
     - 25.6 ns each
   * - settle after the range moves
     - SETTLE_CYCLES
     - 320
     - 2.048 µs
   * - settle low to hold low
     - GUARD_CYCLES
     - 32
     - 204.8 ns

During reset, settle and hold are high and range is 0. After the start-up interval settle falls, and hold follows after the guard time. A change of range_req raises hold, then settle, then moves range, holds settle for the settle interval, releases it, and releases hold after the guard time. A request that arrives during a sequence is served when the sequence ends, and hold then stays high into the next sequence. Range moves only while settle is high, so the switched half of each input capacitor changes plate while the gates are held at vbg.

A low enable raises settle and hold at once, with no clock edge, so any low pulse on the pin is seen, and range keeps its value. When enable rises, settle is held for the start-up interval and released as after a reset, and a range request made while the tap was disabled is served when the start-up ends. The clock must run for the start-up to end.

The sequencer's figures are in the table of electrical characteristics (rows logic_bench, logic_reset, flow_setup, flow_hold and flow_violations). In the whole-circuit testbench behind the function rows, tap_ctrl runs in Icarus through ngspice's d_cosim, with its clock, reset and request fed through source resistors with 100 ps edges and its outputs driven onto range and settle by the kit's sg13g2_buf_2 cells on the tap's supply. The self-checking testbench runs tap_ctrl against a behavioural model of the gates at reset time constants of 0.1 and 0.3 µs and counts every miss of the sequence above. The reset test in Icarus counts unknown outputs at every clock edge from the first reset on. The stock OpenROAD flow takes tap_ctrl to a routed layout with CORNERS = slow fast (1.08 V at 125 °C and 1.32 V at −40 °C libraries) and a 5 % derate, and its script times the routed design one corner at a time. The flow's DRC is run without the kit's global density rules, which apply to a whole chip after fill and not to a block of about 100 µm.

Behavioural model
-----------------

``model/tap_model.py`` describes each range by the differential output

.. math::

   v_{out} = k\,\left[(x - x_{os})\,y + c_{xxy}\,x^2 y + c_{xyy}\,x\,y^2 + c_{xyyy}\,x\,y^3 + c_{xxxy}\,x^3 y + c_{xxxyyy}\,x^3 y^3\right]

where x is Vx over the weight's full scale (150 mV) and y is Vy over the range's full scale, after a first-order high-pass at f_lf. The product then passes a first-order pole at f_p, which shapes the harmonics. The output noise is a density from ``.noise`` and is an estimate. Gain, weight offset and the x²y and xy² terms are the ones the specification names. The x·y³ term is needed as well, because the transistors' distortion is almost all third harmonic, which neither x²y nor xy² can produce. The x³y term carries the bend of the gain against the weight, and the x³y³ term the growth of the third harmonic at large weight. For a data sine of amplitude A at weight x, the second harmonic is k·c_xyy·x·A²/2 and the third is k·(c_xyyy·x + c_xxxyyy·x³)·A³/4, each scaled by the pole at its own frequency.

The model bench fits the parameters at each corner from short simulations of the whole circuit with every block extracted: a transient surface of 100 MHz data at three quarters of full scale at the nine weights in each range, an AC run for f_lf and f_p, and a ``.noise`` run. It then compares the model's THD at full-scale 100 MHz data and weight +FS in the high range with one transistor run of the same case, which the fit does not use, so the figure is a prediction in amplitude. The note on the behavioural model gives the fitting in more detail, and the long records made with the model.

Verilog-A view
--------------

The Verilog-A view ``model/tubular_tap.va`` describes the tap by the equations of the behavioural model and has the ports of the pin table, in the netlist's order. ``make views`` compiles it with OpenVAF into ``build/views/tubular_tap.osdi``. Its parameters are model cards, one for each corner (``tubular_tap_tt``, ``tubular_tap_ss_cold``, ``tubular_tap_ss_hot``, ``tubular_tap_ff_cold``, ``tubular_tap_ff_hot``), in ``model/tubular_tap_corners.spice``, which ``model/va_parameters.py`` writes from the model, reset, cmfb and idd benches of a sign-off run. The file names the run its cards come from.

The differential data passes a first-order high-pass at f_lf and the polynomial of the selected range, and the result passes a first-order pole with the white noise ahead of it. Each output is tied to vdd through r_load, and a current sink on each output carries out_cm_drop / r_load and half of the signal current, so the outputs sit out_cm_drop below vdd and their difference is the polynomial. The model bench measures f_pole with 100 fF on each output, and the view places its own pole so that together with r_load and c_fit_load the −3 dB point is f_pole. Other loads move the bandwidth through r_load much as they do in the transistors.

Range, enable and settle switch at vdd/2, smoothed over v_soft for convergence. While settle is high, the data's high-pass moves to the reset time constant, as the reset switches hold the gates at vbg. While enable is low, the sinks, the remaining supply current and the noise are off, so the outputs sit at vdd through r_load, their difference is zero and no current is drawn from vdd. The iref pin is a resistor to vss of r_iref_on while enabled, which gives the input diode's 0.273 V at 50 µA (tt), and of r_iref_off while disabled. The reference current sets nothing in the view, and its figures hold at 50 µA.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Value or source
   * - k_low, k_high
     - V
     - model bench
   * - x_os, c_xxy, c_xyy, c_xyyy, c_xxxy, c_xxxyyy (each with _low and _high)
     -
     - model bench
   * - f_lf_low, f_lf_high
     - Hz
     - model bench
   * - f_pole_low, f_pole_high
     - Hz
     - model bench, with c_fit_load on each output
   * - noise_low, noise_high
     - V/√Hz
     - model bench, white density ahead of the pole
   * - tau_reset_low, tau_reset_high
     - s
     - reset bench
   * - out_cm_drop
     - V
     - cmfb bench, output common mode below vdd
   * - supply_current
     - A
     - idd bench at tt less the 50 µA reference current, at every corner
   * - weight_full_scale, data_full_scale_low, data_full_scale_high
     - V
     - 0.150, 0.250 and 0.500
   * - r_load
     - Ω
     - 552
   * - c_fit_load
     - F
     - 100 fF, the benches' load on each output
   * - r_iref_on, r_iref_off
     - Ω
     - 5.46 k and 300
   * - v_soft
     - V
     - 0.01
   * - g_node
     - S
     - 1 mS, the scale of the two internal nodes

The view holds in steady operation at its card's corner, with 50 µA of reference current, data up to the range's full scale, weights within ±150 mV and loads of about 100 fF on each output. The va bench compares it with the extracted transistors at tt, in the rows va_thd (high-range THD at full scale and full weight) and va_bandwidth (the low range's −3 dB bandwidth) of the table of electrical characteristics.

The view does not describe the following:

* noise other than the white density. The transistors' density rises below about 10 MHz, and the noise enters .noise only, so transient runs are noiseless.
* start-up. The operating currents flow at any supply, and the view is at its operating point from the first time step.
* the settle sequence. It holds no sequencer, and the release of settle leaves no offset on the gates. A change of range acts at once, with no charge moved between the input capacitors.
* output offsets, mismatch, headroom and clipping beyond the fitted polynomial, and the change of gain with supply or reference current. Supply and temperature are those of the card's corner, and the supply current is the tt figure at every corner.
* input capacitance. The data and weight pins draw no current.
* the common-mode loop. The output common mode comes from fixed sink currents, so a resistive load moves it.
* the wake after enable. The view is at its operating point at once, where the transistors need tap_ctrl's start-up and the decay of the release's kick on the gates.
* the disabled supply current, which is zero in the view and, at the operating point with enable low, a fraction of a microampere to a few microamperes in the transistors.
* the drawing. Its cards are fitted to the tap with every block extracted, and they hold for the macro as drawn, not for its schematic.

The view is continuous-time, with no event functions, and runs in .op, .ac, .noise and .tran. It is instantiated in ngspice as below::

   .control
   pre_osdi build/views/tubular_tap.osdi
   .endc
   .include model/tubular_tap_corners.spice
   ntap vdd vss vyp vyn vxp vxn outp outn range settle iref enable tubular_tap_tt

Every parameter is a model parameter, so a changed set needs a model card of its own (``.model mytap tubular_tap k_low=...``), and the instance line takes none. A card whose f_pole lies above the pole of r_load and c_fit_load, or whose supply_current is below 2 out_cm_drop / r_load, stops the simulation, and ngspice then reports only an error in the OSDI set-up.

Limitations
-----------

The core_headroom row of the design review (V_DS less V_DSsat of the Vy pair and quad, at least 30 mV sample by sample in operation) is not met at ss_hot and ss_cold, where the Vy pair works partly in triode at the data peaks. THD, linearity and dynamic range hold there, and the note on core headroom records three attempts and their analysis. The stretch rows (low-range THD at most −46 dBc, bandwidth 2 GHz) are not met.

A release of settle under slow data leaves the reset's low-passed copy of the data on the gates, about α·V_y/(2π·f·τ_reset), ten times more at 10 MHz than at the 100 MHz of the release rows. After a wake under full-scale 10 MHz data the output differs from that of a tap that stayed on by up to 8.5 % of its amplitude just after the release (ss_cold), and the offset decays with the gates' low-frequency time constant while hold is already low. A gradual release of the reset would need a change to the core.

The drawn blocks are extracted with capacitance only, so drops along the supply and ground lines are not simulated (a hand estimate puts the tail mirror's ground 0.5 mV above the rail), and the wire loads between the blocks are lumped to vss. The crossings of process, supply, temperature and passives and the long mismatch runs were made with only the core drawn and have not been repeated on the drawn tap.
