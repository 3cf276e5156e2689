# tubular-tap

tubular-tap is the tap-weight multiplier of the adaptive feed-forward equalizer in a 2.5 Gb/s optical receiver, built on IHP SG13G2 with sg13_lv MOS. A Gilbert core multiplies the data Vy by the weight Vx and delivers k·Vx·Vy as a differential current into resistive loads. The data reaches the Vy pair through capacitively coupled quasi-floating gates, and a range pin moves half of each input capacitor from Vy to VGC, so the data full scale is 250 mV in the low range and 500 mV in the high range at the same gate swing. The weight is a slow DC value of ±150 mV on the quad gates. The circuit runs from 1.08 to 1.32 V over −40 to 105 °C. An enable pin powers the tap down, and tap_ctrl brings it back through its start-up. A Verilog-A view of the tap, compiled with OpenVAF, stands in for the transistors in equalizer-level simulation.

```
 vdd ──┬──────────────┬─────────────────────────────────────────┐
       │ load: R_L ‖ bleed PMOS 66/0.25 um per side              │
       │   outp ●─────────● outn ──► 100 fF per side             │
       │        │  cmfb: rppd sense ─► 5T OTA ─► vbleed          │
 vxp/vxn ─────► quad, 20/1.2 um ×4                               │
       │        │ qp        qn │                                 │
 vyp/vyn ─► C_a, C_b (60 fF each) ─► gp, gn ─► Vy pair, 80/0.13 um ×2
 range ──► switches move C_b between Vy (24 um PMOS) and VGC (8 um)
 gp, gn ◄── two cut-off 0.3/1 um PMOS in anti-series, bootstrapped ◄── vbg
 gp, gn ◄── reset PMOS 0.15/3.8 um while settle = 1 ◄── vbg      │
       │        tail ◄── tail_mirror ◄── iref (50 uA)            │
       │  bias_gen: vbg, vgc, vcmref                             │
 vss ──┴─────────────────────────────────────────────────────────┘
```

Each gate finds its DC level at vbg through a cut-off leakage element: two PMOS in anti-series in weak inversion, whose V_SG comes from a source follower biased from the tail mirror, with their midpoint and gates bootstrapped to half of the gate's swing so that the element does not rectify the data (see the note on the leakage element).

Every block is drawn by a short KLayout script (`layout/NAME.py`) and the five are placed into one macro of 186.2 × 166.0 µm by `layout/tubular_tap.py`, with every pin at its edge. The core's input capacitors and quad are in common centroid and its Vy pair interdigitated; the tail mirror's 12 µm units, the bias generator's PMOS mirror, the bleed PMOS and the CMFB's OTA are interdigitated or in common centroid with dummies, and the resistor strings are matched unit rows (see the notes on the drawn core and on the drawn blocks and the macro). Every row below runs with all five blocks extracted by Magic, and the lines between them carry the wire loads of the extracted macro.

![The drawn macro](doc/tubular_tap.png)

## Results

Every figure in this README comes from one run, the sign-off run (`make test`) of the clean-clone CI run of commit ea7b3a8, with ../shared beside the clone and an empty HOME. It took 78 minutes 47 seconds and exited 0. The clean-clone CI run of the last code commit, d2e79ea (the va bench's runner and the sequencer's testbench tidied, no circuit or bench deck changed), exited 0 in 77 minutes 43 seconds with the same verdicts. The five corners are those of the specification (tt 1.2 V 27 °C; ss 1.08 V at −40 and 105 °C with worst-case passives; ff 1.32 V at −40 and 105 °C with best-case passives). Each row shows its worst figure over the corners and where it falls. "Every block extracted" means the five blocks extracted from their layouts by Magic (capacitance only), with the wire loads of the extracted macro on the lines between them; the model, logic and routed rows say so. The function and wake rows also simulate the kit's sg13g2_buf_2 cells that drive range and settle from tap_ctrl, as SPICE netlists with no layout, which is why signoff marks those four rows "on the schematic".

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| weight_linearity, low range | at most 1 % | 0.8408 % | ss_cold | every block extracted | met |
| thd_high | at most −34 dBc | −36.43 dBc | ss_hot | every block extracted | met |
| thd_low_stretch (stretch) | at most −46 dBc | −36.31 dBc | ss_hot | every block extracted | missed, gates nothing |
| bandwidth, each range | at least 1 GHz | 1.095 GHz | ss_hot | every block extracted | met |
| bandwidth_stretch (stretch) | at least 2 GHz | 1.095 GHz | ss_hot | every block extracted | missed, gates nothing |
| lf_corner, each range | at most 1 MHz | 0.07302 MHz | ff_hot | every block extracted | met |
| weight_offset, mean ± 3σ of 50 samples | within ±3 % | −1.421 to 1.808 % | tt, 3sigma of 50 samples | every block extracted | met |
| dynamic_range, each range (estimate from .noise) | at least 40 dB | 40.8 dB | ff_hot | every block extracted | met |
| supply_current | at most 2 mA | 1.708 mA | tt | every block extracted | met |
| function_tt, tap error from k·x·y, range and settle from tap_ctrl | at most 10 % | 1.266 % | tt | every block extracted, sequencer in Icarus | met |
| function, the same at every corner | at most 10 % | 2.29 % | ss_hot | every block extracted, sequencer in Icarus | met |
| cmfb_stability, phase margin | at least 45° | 55.94° | ss_cold | every block extracted | met |
| startup | at most 10 us | 0.3016 us | ff_hot | every block extracted | met |
| model_thd, model less transistors, high-range THD | within ±2 dB | −0.7595 dB | tt | model against every block extracted | met |
| logic_bench, testbench failures | at most 0 | 0 | one run | logic | met |
| logic_reset, outputs unknown after reset | at most 0 | 0 | one run | logic | met |
| flow_setup, slow corner with 5 % derate | at least 0 ns | 4.245 ns | one run | routed | met |
| flow_hold, fast corner with 5 % derate | at least 0 ns | 0.1198 ns | one run | routed | met |
| flow_violations | at most 0 | 0 | one run | routed | met |

The project's own rows, from the design reviews (see the design review under `doc/`), come from the same run:

| Project row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| gate_offset, each gate from vbg | within ±10 mV | −0.2432 mV | ff_cold | every block extracted | met |
| gate_release, gates from vbg when settle falls | within ±2 mV | −0.02055 mV | ff_hot | every block extracted | met |
| release_gate_dc, release under full-scale data | within ±2 mV | −1.572 mV | ff_cold | every block extracted | met |
| release_thd_change, THD after release against an undisturbed run | within ±1 dB | 0.04714 dB | ss_hot | every block extracted | met |
| reset_time_constant | 0.1 to 0.3 us | 0.2831 us | ss_hot | every block extracted | met |
| vbg_before_release | at most 2.3 us | 0.002598 us | ss_cold | every block extracted | met |
| bleed_current, each side | at least 100 uA | 218.5 uA | ss_hot | every block extracted | met |
| cmfb_loop_gain | at least 20 dB | 23.31 dB | ff_hot | every block extracted | met |
| cmfb_loop_gain_ff_low_vdd, ff 105 °C bcs at 1.08 V | at least 20 dB | 21.77 dB | ff_hot vdd=1.08 | every block extracted | met |
| core_headroom, V_DS − V_DSsat sample by sample in operation | at least 30 mV | −95.33 mV | ss_hot | every block extracted | missed, pending |
| gate_cm_after_data, gates from vbg after 6 us of 100 MHz data | within ±10 mV | −3.092 mV | ff_cold | every block extracted | met |
| tail_vds_after_data | at least 70 mV | 98.21 mV | ss_cold | every block extracted | met |
| bleed_after_data, each side | at least 100 uA | 216.2 uA | ss_hot | every block extracted | met |
| gate_cm_slow_data, gates from vbg after 8 us of 3 and 10 MHz data | within ±10 mV | −1.409 mV | ff_cold | every block extracted | met |
| gate_cm_slow_drift, last window less the one before | within ±0.2 mV | −0.09746 mV | ss_cold | every block extracted | met |
| tail_current, after data, within ±10 % of tt | 1.367 to 1.671 mA | 1.387 mA | ss_cold | every block extracted | met |
| gate_cm_drift, operate's last window less the one before | within ±0.1 mV | −0.03714 mV | ss_cold | every block extracted | met |
| tail_drift, the same for the tail voltage | within ±0.1 mV | −0.03787 mV | ss_cold | every block extracted | met |
| bleed_drift, the same for the bleed current | within ±1 uA | −0.0336 uA | ss_cold | every block extracted | met |
| model_thd_every_corner, model less transistors | within ±2 dB | −1.539 dB | ff_hot | model against every block extracted | met |
| thd_high_mismatch_ss_cold, 10 samples | at most −34 dBc | −41.1 dBc | ss_cold sample 4 | every block extracted | met |
| weight_linearity_mismatch_ss_cold, 10 samples | at most 1 % | 0.888 % | ss_cold sample 7 | every block extracted | met |
| disabled_current_tt, vdd pin with enable low, iref excluded | at most 1 uA | 0.2287 uA | tt | every block extracted | met |
| disabled_current, the same against the enabled current | at most 1 % of the enabled current | 0.3333 % of the enabled current | ff_hot | every block extracted | met |
| disabled_levels, bias lines from their rails with enable low | at most 50 mV | 24.64 mV | ss_hot | every block extracted | met |
| wake_gates, enable rising to gates within 2 mV of vbg, through tap_ctrl | at most 10 us | 4.659 us | tt | every block extracted, sequencer in Icarus | met |
| wake_output, enable rising to output within 10 % of a tap that stays on, 10 MHz data | at most 10 us | 2.406 us | ff_cold | every block extracted, sequencer in Icarus | met |
| va_thd, Verilog-A view less transistors, high-range THD | within ±2 dB | −0.7372 dB | tt | view against every block extracted | met |
| va_bandwidth, the same for the low-range bandwidth | within ±10 % | 0.3864 % | tt | view against every block extracted | met |

Each block's own configuration ends SIGNOFF PASS in the same run, with DRC at zero errors, LVS matched and its row met at the five corners: the core's bandwidth 1.128 GHz (ss_hot, low range; at least 1 GHz) at worst with the other blocks as schematics, the tail through VBG 99.4 mV at worst (ss_cold; at least 70 mV), the tail mirror's current 1.390 to 1.646 mA (1.367 to 1.671 mA), the bleed 222 uA a side at worst (ss_hot; at least 100 uA), and the CMFB's phase margin with the drawn loads 56.3° at worst (ss_cold; at least 45°). The macro's configuration (`signoff/tubular_tap_macro.toml`) ends SIGNOFF PASS too: DRC and LVS of the whole macro against `design/tubular_tap.spice`, signoff's LEF check of the abstract that `make views` writes, and the bandwidth of the macro extracted in one piece, 1.089 GHz (ss_hot, low range) at worst (at least 1 GHz). The project's own rule script (`make rules`) finds no LU.b and no wide-metal spacing violation on any block or on the macro, and a test checks that the LEF's pins are exactly the netlist's ports.

Six planted faults are caught in the same run. The range inverter driving the wrong switch gates (in the schematic and the drawing) fails dynamic_range. Two crossed quad drains in the core's drawing fail LVS. One tail drain stripe of the tail mirror drawn without its via fails LVS. Load resistors drawn four squares long, where two are meant, fail bandwidth. A count register in tap_ctrl sized for the short counts, so that settle is released after a fraction of its time, fails logic_bench. The VGC divider's old link to vdd left beside its new series switch, in the drawing and the schematic, draws 10.4 µA with enable low at tt and fails disabled_current_tt.

The whole circuit's run ends SIGNOFF OPEN, so it is not signed off: core_headroom is missed and stands in `signoff/pending`, which CI prints, as out of reach with its three recorded attempts (see the note on core headroom). At ss_hot the Vy pair works partly in triode at the data peaks, and THD, weight linearity and dynamic range hold there. The stretch rows and the margins of the note on margins (bandwidth 1.2 GHz and dynamic range 42 dB at every corner) are not reached, and the CI run takes longer than 30 minutes (78 minutes 47 seconds), because the extracted tap holds about twice the devices that it held with the core alone drawn and the enable rows add three benches at every corner, one of them with two taps; `signoff/pending` lists each of these with its figures. A release of settle under slow data leaves an offset on the gates (after a wake under 10 MHz data, up to 8.5 % of the output's amplitude just after the release), which the wake_output row counts and a change to the core would be needed to remove. The flow's DRC leaves out the kit's global density rules, which apply to a whole chip after fill and not to a block of about 100 µm; that is the only check left out of flow_violations.

Outside CI, on the circuit of commit f278007 with only the core drawn (see the notes on crossings and mismatch under `doc/`): `make crossings` ran eleven benches at seven crossings of process, supply, temperature and passives, and every binding row of the specification held there. Three project rows were missed at crossings and stand in `signoff/pending`: tail_current at three of them, cmfb_loop_gain at ss 1.08 V 105 °C with best-case passives (17.3 dB), and core_headroom. The crossings and the long mismatch runs have not been made again with every block drawn, nor with the enable switches.

## Commands

A new user on a fresh machine starts with the first two commands.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs make, rsync and the Python packages (it runs apt-get and pip), then runs `make test` |
| `make tap` | draws the blocks and the macro and compiles the sequencer, then runs the whole circuit at the typical corner and prints its figures (in `build/tap`) |
| `make test` | draws the five blocks and the macro, writes the macro's LEF and compiles the Verilog-A view, runs the extractor, rule-script and view tests, compiles tap_ctrl, runs the rule script on every GDS, then `signoff run` on each configuration in `signoff/` (the whole circuit, each block alone and the macro), then prints `signoff/pending` |
| `make layout` | draws each block with KLayout (`$PYTHON_EXE layout/NAME.py`) into `build/gds/NAME.gds`, then the macro (`layout/tubular_tap.py`) into `build/gds/tubular_tap.gds` |
| `make views` | the macro's pin-only LEF abstract, written by Magic from the GDS (`layout/views.tcl`) into `build/views/tubular_tap.lef`, and the Verilog-A view compiled by OpenVAF into `build/views/tubular_tap.osdi` |
| `make wiring` | outside CI: extracts the blocks and the macro with `signoff extract` and writes the wire loads between the blocks (`layout/wiring.py`) into `design/tubular_tap_wiring.spice` |
| `make layout-png` | the PNGs of the drawn core and of the macro (`layout/plot_layout.py`) |
| `make rules` | the project's own check of every drawn block and of the macro for LU.b and wide-metal spacing (`layout/rules.py`) |
| `make rtl` | compiles tap_ctrl with Icarus for the d_cosim instance of the whole-circuit bench |
| `make logic` | the sequencer's self-checking testbench and reset test (`rtl/bench.py`) |
| `make flow` | tap_ctrl through the stock OpenROAD flow for ihp-sg13g2 and its timing at the slow and fast corners (`flow/run.py`) |
| `make crossings` | outside CI: eleven benches, the operating point after data (`operate`) and the slow data (`tone`) among them, at seven crossings, from `signoff/crossings/crossings.toml` |
| `make mismatch` | outside CI: weight offset with 200 samples at tt, weight linearity and THD with 30 samples at ss_cold |
| `make quad` | outside CI: the quad's steering decomposition at nine weights, on the schematic |
| `make model` | outside CI: the model bench at the five corners |
| `make model-records` | outside CI: the model's long records (41-step linearity, THD against amplitude, long spectrum), after `make model` |
| `make records` | outside CI: transistor THD at four data amplitudes in each range, for the datasheet |
| `make plots RUN=... RUN_NAME=...` | the datasheet's plots and characteristics tables from a recorded sign-off run (`doc/plots.py`, `doc/characteristics.py`) |
| `make va-cards RUN=... RUN_NAME=...` | the Verilog-A view's corner cards (`model/tubular_tap_corners.spice`) from the model, reset, cmfb and idd benches of a recorded sign-off run (`model/va_parameters.py`) |

Every target builds what it needs first. The flow bench takes tap_ctrl from its source through synthesis and routing within the sign-off run.

## Tools

The project needs the kit under `$PDK_ROOT` (ihp-sg13g2), ngspice 45 with its d_cosim interface to Icarus Verilog 13 and its OSDI interface, OpenVAF (`make views` compiles the Verilog-A view), Magic and Netgen (which `signoff` runs for extraction and LVS; `make views` runs Magic for the LEF), KLayout's Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and OpenROAD, Python 3 with numpy and pytest (matplotlib for `make plots`), and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification over the corners. Only a run whose last line reads SIGNOFF PASS is signed off, and a run that ends SIGNOFF OPEN still has the items of `signoff/pending` to close.

## Blocks

| Block | Schematic | Drawing | Ports |
|---|---|---|---|
| Gilbert core | `design/gilbert_core.spice` | `layout/gilbert_core.py` | vyp vyn vxp vxn outp outn tail vgc vbg iref range settle vdd vss |
| VGC and gate-bias generator | `design/bias_gen.spice` | `layout/bias_gen.py` | vdd vss ibias icm vbg vgc vcmref enable enable_b |
| Tail mirror | `design/tail_mirror.spice` | `layout/tail_mirror.py` | iref tail ota_tail ibias icm enable_b vss |
| Loads with bleed | `design/load.spice` | `layout/load.py` | vdd outp outn vbleed |
| Common-mode feedback | `design/cmfb.spice` | `layout/cmfb.py` | vdd vss outp outn vcmref vbleed ota_tail enable |
| Top level, one macro | `design/tubular_tap.spice`, symbol `design/tubular_tap.sym` | `layout/tubular_tap.py` | vdd vss vyp vyn vxp vxn outp outn range settle iref enable |
| Sequencer | `rtl/tap_ctrl.sv` (SystemVerilog) | | clk rst_n enable range_req, range settle hold |
| Behavioural model | `model/tap_model.py`, fitted by `model/bench.py` | | |
| Verilog-A view | `model/tubular_tap.va`, parameters `model/tubular_tap_corners.spice` from `model/va_parameters.py` | | the top level's |

The block scripts share the drawing primitives of `layout/draw.py` (rectangles, via stacks, ties, labels and the kit's PCells); each places and wires its own devices.

| Pin | Level |
|---|---|
| vyp, vyn | common mode VDD − 0.30 V, full scale 250 mV pk diff (range = 0) or 500 mV pk diff (range = 1) |
| vxp, vxn | common mode VDD − 0.10 V, full scale ±150 mV diff |
| outp, outn | common mode 0.24 to 0.30 V below VDD over the corners (0.27 V at tt), set by vcmref, 100 fF per side |
| range, settle | CMOS levels, edges of 50 ps or more. `settle` = 1 resets the gates to vbg and must be held at least 2 us |
| iref | 50 uA sunk into the tail mirror's diode, whose gate line also biases the leakage elements' followers; taken to vss while enable is low |
| enable | CMOS level, 1 powers the tap up; tap_ctrl takes the same signal and holds settle through its start-up after enable rises |

The benches under `benches/` are plain ngspice decks, one for each bench of the specification and of the project's rows, and the waveform extractors under `measure/` are run by them as post scripts. `benches/blocks/` holds each drawn block's own bench (bias_gen, tail_mirror, load; the CMFB's configuration runs `benches/cmfb.sp`) and the quad's steering decomposition that `make quad` runs. `benches/fixture.spice` puts the tap on the benches' sources and loads with the wire loads between its blocks, and `benches/macro_bw.sp` runs the extracted macro without them. Benches read the tail mirror's output and the bleed sources through copies of those devices driven by their node voltages (`benches/shadows.spice`), since an extracted block has no instance names to probe. The design review and a note on each design failure are under `doc/`: the design review, leakage element, weight linearity, tail mirror ratio, data left on the gates at release, core headroom (with the records of its three attempts under `doc/records/`), margins before the remaining blocks are drawn, crossings, mismatch beyond the sign-off samples, the drawn core against its schematic, the drawn blocks and the macro, the behavioural model, the sequencer's hold between range changes, and the power-down. The datasheet is `doc/datasheet.rst`.
