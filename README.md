# tubular-tap

tubular-tap is the tap-weight multiplier of the adaptive feed-forward equalizer in a 2.5 Gb/s optical receiver, built on IHP SG13G2 with sg13_lv MOS. A Gilbert core multiplies the data Vy by the weight Vx and delivers k·Vx·Vy as a differential current into resistive loads. The data reaches the Vy pair through capacitively coupled quasi-floating gates, and a range pin moves half of each input capacitor from Vy to VGC, so the data full scale is 250 mV in the low range and 500 mV in the high range at the same gate swing. The weight is a slow DC value of ±150 mV on the quad gates. The circuit runs from 1.08 to 1.32 V over −40 to 105 °C.

```
 vdd ──┬──────────────┬─────────────────────────────────────────┐
       │ load: R_L ‖ bleed PMOS 66/0.25 um per side              │
       │   outp ●─────────● outn ──► 100 fF per side             │
       │        │  cmfb: rppd sense ─► 5T OTA ─► vbleed          │
 vxp/vxn ─────► quad, 20/1.2 um ×4                               │
       │        │ qp        qn │                                 │
 vyp/vyn ─► C_a, C_b (60 fF each) ─► gp, gn ─► Vy pair, 80/0.13 um ×2
 range ──► switches move C_b between Vy (24 um PMOS) and VGC (8 um)
 gp, gn ◄── six 0.15/12 um PMOS in triode (wells at vbg) ◄── vbg  │
 gp, gn ◄── reset PMOS 0.15/3.8 um while settle = 1 ◄── vbg      │
       │        tail ◄── tail_mirror ◄── iref (50 uA)            │
       │  bias_gen: vbg, vgc, vcmref                             │
 vss ──┴─────────────────────────────────────────────────────────┘
```

The Gilbert core is drawn (`layout/gilbert_core.py`, in common centroid), and every row below runs with it extracted; the bias generator, tail mirror, loads and CMFB are not drawn yet and run as schematics with the top level's wire loads.

![The drawn Gilbert core](doc/gilbert_core.png)

## Results

Every figure below comes from the sign-off run `signoff run signoff/tubular_tap.toml` made by the clean-clone CI run (`.ci/run`, with ../shared beside the clone, so the lock check ran and passed) of commit 8e6be62 (32 minutes in all, exit 0), over the five corners of the specification (tt 1.2 V 27 °C; ss 1.08 V at −40 and 105 °C with worst-case passives; ff 1.32 V at −40 and 105 °C with best-case passives). Each row shows its worst figure over the corners, where it falls, and its view. Extracted: the Gilbert core extracted from its layout, with the other four blocks as schematics. Model: the behavioural model against the same circuit. Logic: the sequencer in Icarus. Routed: the sequencer's layout from the stock OpenROAD flow. The datasheet (`doc/datasheet.rst`) gives min, typ and max, the sequencer's timing, the model's parameters at each corner and the main curves from the clean-clone CI run of 7faa4b6, on the same circuit; the characteristics table that `doc/characteristics.py` generates from the sign-off run of 8e6be62 is identical to the datasheet's, and the worst figure of every row below is the same in both runs. Between the two, edaa972 changed how the model bench reports and how the test cases are written (its own clean-clone CI run also exited 0 with the same verdicts), and 8e6be62 mended the waveform reader of the tap bench and the model bench's path to the kit's device models.

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| weight_linearity, low range | at most 1 % | 0.850 % | ss_cold | extracted | met |
| thd_high | at most −34 dBc | −38.5 dBc | ss_hot | extracted | met |
| thd_low_stretch (stretch) | at most −46 dBc | −38.3 dBc | ss_hot | extracted | missed, gates nothing |
| bandwidth, each range | at least 1 GHz | 1.052 GHz (low range) | ss_hot | extracted | met |
| bandwidth_stretch (stretch) | at least 2 GHz | 1.052 GHz | ss_hot | extracted | missed, gates nothing |
| lf_corner, each range | at most 1 MHz | 0.073 MHz | ff_cold | extracted | met |
| weight_offset, mean ± 3σ of 50 samples | within ±3 % | −2.03 to 2.12 % | tt | extracted | met |
| dynamic_range, each range (estimate from .noise) | at least 40 dB | 40.63 dB | ff_hot | extracted | met |
| supply_current | at most 2.0 mA | 1.65 mA | tt | extracted | met |
| function_tt, tap error from k·x·y, range and settle from tap_ctrl | at most 10 % | 0.65 % | tt | extracted, with the sequencer in Icarus | met |
| function, the same at every corner | at most 10 % | 1.49 % | ss_hot | extracted, with the sequencer in Icarus | met |
| cmfb_stability, phase margin | at least 45° | 58.9° | ss_cold | extracted | met |
| startup | at most 10 us | 0.76 us | ss_hot | extracted | met |
| model_thd, model less transistors, high-range THD | within ±2 dB | −0.78 dB | tt | model against extracted | met |
| logic_bench, testbench failures | 0 | 0 | one run | logic | met |
| logic_reset, outputs unknown after reset | 0 | 0 | one run | logic | met |
| flow_setup, slow corner with 5 % derate | at least 0 ns | 4.220 ns | one run | routed | met |
| flow_hold, fast corner with 5 % derate | at least 0 ns | 0.123 ns | one run | routed | met |
| flow_violations | 0 | 0 | one run | routed | met |

The project's own rows, from the design reviews (see the design review under `doc/`), come from the same run:

| Project row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| gate_offset, each gate from vbg | within ±10 mV | −1.20 mV | ff_hot | extracted | met |
| gate_release, gates from vbg when settle falls | within ±2 mV | −0.063 mV | ss_hot | extracted | met |
| release_gate_dc, release under full-scale data | within ±2 mV | 0.91 mV | ff_cold | extracted | met |
| release_thd_change, THD after release against an undisturbed run | within ±1 dB | 0.09 dB | ff_cold | extracted | met |
| reset_time_constant | 0.1 to 0.3 us | 0.112 and 0.278 us | ff_cold, ss_hot | extracted | met |
| vbg_before_release | at most 2.3 us | 0.010 us | ss_cold | extracted | met |
| bleed_current, each side | at least 100 uA | 193 uA | ss_hot | extracted | met |
| cmfb_loop_gain | at least 20 dB | 22.5 dB | ff_hot | extracted | met |
| cmfb_loop_gain_ff_low_vdd, ff 105 °C bcs at 1.08 V | at least 20 dB | 21.0 dB | ff_hot at 1.08 V | extracted | met |
| core_headroom, V_DS − V_DSsat sample by sample in operation | at least 30 mV | −73.4 mV (Vy pair) | ss_hot | extracted | missed, pending; three attempts recorded |
| gate_cm_after_data, gates from vbg after 6 us of data | within ±10 mV | −2.21 mV | ff_hot | extracted | met |
| tail_vds_after_data | at least 70 mV | 83.8 mV | ss_cold | extracted | met |
| bleed_after_data | at least 100 uA | 193 uA | ss_hot | extracted | met |
| thd_high_mismatch_ss_cold, 10 samples | at most −34 dBc | −43.4 dBc | ss_cold | extracted | met |
| weight_linearity_mismatch_ss_cold, 10 samples | at most 1 % | 0.898 % | ss_cold | extracted | met |
| model_thd_every_corner, model less transistors | within ±2 dB | −1.38 dB | ff_hot | model against extracted | met |

The core's own configuration, `signoff run signoff/gilbert_core.toml`, in the same CI run: DRC with zero errors, LVS matched, the core's bandwidth with ideal loads 1.41 GHz at worst (ff_hot, at least 1 GHz), 4513 µm² (44 × 102.6 µm). The own rule script (`make rules`) finds no LU.b and no wide-metal spacing violation on the drawn core.

Four planted faults are caught in the same run. The range inverter driving the wrong switch gates (in the schematic and the drawing) fails dynamic_range. Two crossed quad drains in the drawing fail LVS. Load resistors drawn four squares long, where two are meant, fail bandwidth, and move the model's fitted k and output pole (see the note on the behavioural model). A count register in tap_ctrl sized for the short counts, so that settle is released after a fraction of its time, fails logic_bench.

That run of the whole circuit ends SIGNOFF OPEN: everything that fails stands in `signoff/pending`, and it is not signed off; the core's own run ends SIGNOFF PASS. At the core_headroom row the Vy pair works partly in triode at ss_hot; THD, linearity and dynamic range hold there. The three attempts and their analysis are in the note on core headroom. Every row that is not met stands in `signoff/pending`, which CI prints. The flow's DRC leaves out the kit's global density rules, which apply to a whole chip after fill and not to a block of about 100 µm; that is the only check left out of flow_violations.

Outside CI (see the notes on crossings, mismatch and the behavioural model under `doc/`): `make crossings` runs ten benches at six crossings of process, supply, temperature and passives, and `make mismatch` runs weight offset with 200 samples at tt and weight linearity and THD with 30 samples at ss_cold. On the circuit of 43241a6 (the circuit of the sign-off run above), with the Gilbert core extracted, every binding row of the specification and every project row but core_headroom holds at the six crossings (the CMFB loop gain 20.99 dB at ff 1.08 V 105 °C bcs, and the tail after data 70.02 mV at ss 1.08 V −40 °C bcs, the least margins; the tap bench at tt with best-case passives was run again alone after the waveform reader was mended, see the note on crossings). core_headroom is missed at two crossings, which `signoff/pending` lists with the row. The longer mismatch run on the same circuit gave a weight offset of −1.95 to 1.88 % (mean ± 3σ of 200 samples), at most 0.907 % of weight linearity and at most −43.4 dBc of THD in the high range in 30 samples at ss_cold. The model's long records (`make model`, `make model-records`) give a 41-step weight linearity of up to 1.21 % at ss_cold in the low range; the specification's 1 % is set on nine steps, where the model gives 0.855 %.

## Commands

| Command | What it does |
|---|---|
| `make layout` | draws the Gilbert core with KLayout (`$PYTHON_EXE layout/gilbert_core.py`) into `build/gds/gilbert_core.gds` |
| `make rules` | the project's own check of the drawn core for LU.b and wide-metal spacing (`layout/rules.py`) |
| `make tap` | runs the whole circuit at the typical corner and prints its figures |
| `make test` | runs the extractor and rule-script tests, draws the core, runs the rule script, then `signoff run` on each configuration in `signoff/` (the whole circuit and the core alone), then prints `signoff/pending` |
| `make crossings` | outside CI: nine benches and the operating point after data (`operate`) at six crossings, from `signoff/crossings/crossings.toml` |
| `make mismatch` | outside CI: weight offset with 200 samples at tt, weight linearity and THD with 30 samples at ss_cold |
| `make quad` | outside CI: the quad's steering decomposition at nine weights, on the schematic |
| `make rtl` | compiles tap_ctrl with Icarus for the d_cosim instance of the whole-circuit bench (`make test` does it first) |
| `make logic` | the sequencer's self-checking testbench and reset test (`rtl/bench.py`) |
| `make flow` | tap_ctrl through the stock OpenROAD flow for ihp-sg13g2 and its timing at the slow and fast corners (`flow/run.py`) |
| `make model` | outside CI: the model bench at the five corners |
| `make model-records` | outside CI: the model's long records (41-step linearity, THD against amplitude, long spectrum) from the run of `make model` |
| `make records` | outside CI: transistor THD at four data amplitudes in each range, for the datasheet |
| `make plots RUN=... RUN_NAME=...` | the datasheet's plots and characteristics tables from a recorded sign-off run (`doc/plots.py`, `doc/characteristics.py`) |

`.ci/run` installs make, rsync and the Python packages and calls `make test`, which compiles tap_ctrl from source before the sign-off runs; the flow bench takes tap_ctrl from its source through synthesis and routing within the sign-off run. `layout/plot_core.py` writes the PNG of the drawn core from the built GDS.

## Tools

The project needs the kit under `$PDK_ROOT` (ihp-sg13g2), ngspice 45 with its d_cosim interface to Icarus Verilog 13, Magic and Netgen (which `signoff` runs for extraction and LVS), KLayout's Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and OpenROAD, Python 3 with numpy and pytest (matplotlib for `make plots`), and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification over the corners. Only a run whose last line reads SIGNOFF PASS is signed off, and a run that ends SIGNOFF OPEN still has the items of `signoff/pending` to close.

## Blocks

| Block | File | Ports |
|---|---|---|
| Gilbert core | `design/gilbert_core.spice`, drawn by `layout/gilbert_core.py` | vyp vyn vxp vxn outp outn tail vgc vbg range settle vdd vss |
| VGC and gate-bias generator | `design/bias_gen.spice` | vdd vss ibias icm vbg vgc vcmref |
| Tail mirror | `design/tail_mirror.spice` | iref tail iota ibias icm vss |
| Loads with bleed | `design/load.spice` | vdd outp outn vbleed |
| Common-mode feedback | `design/cmfb.spice` | vdd vss outp outn vcmref vbleed iota |
| Top level | `design/tubular_tap.spice` | vdd vss vyp vyn vxp vxn outp outn range settle iref |
| Sequencer | `rtl/tap_ctrl.sv` (SystemVerilog) | clk rst_n range_req, range settle hold |
| Behavioural model | `model/tap_model.py`, fitted by `model/bench.py` | |

| Pin | Level |
|---|---|
| vyp, vyn | common mode VDD − 0.30 V, full scale 250 mV pk diff (range = 0) or 500 mV pk diff (range = 1) |
| vxp, vxn | common mode VDD − 0.10 V, full scale ±150 mV diff |
| outp, outn | common mode 0.24 to 0.29 V below VDD over the corners (0.27 V at tt), set by vcmref, 100 fF per side |
| range, settle | CMOS levels, edges of 50 ps or more. `settle` = 1 resets the gates to vbg and must be held at least 2 us |
| iref | 50 uA sunk into the tail mirror's diode |

The benches under `benches/` are plain ngspice decks, one for each bench of the specification, and the waveform extractors under `measure/` are run by them as post scripts. The block benches under `benches/blocks/` were used while sizing each block, with ideal stand-ins for its neighbours, and are not part of the sign-off run. The design review and a note on each design failure met so far are under `doc/`: the design review, leakage element, weight linearity, tail mirror ratio, data left on the gates at release, core headroom, crossings, mismatch beyond the sign-off samples, the drawn core against its schematic, the behavioural model, and the sequencer's hold between range changes. The datasheet is `doc/datasheet.rst`.
