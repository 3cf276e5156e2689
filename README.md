# tubular-tap

tubular-tap is the tap-weight multiplier of the adaptive feed-forward equalizer in a 2.5 Gb/s optical receiver, built on IHP SG13G2 with sg13_lv MOS. A Gilbert core multiplies the data Vy by the weight Vx and delivers k·Vx·Vy as a differential current into resistive loads. The data reaches the Vy pair through capacitively coupled quasi-floating gates, and a range pin moves half of each input capacitor from Vy to VGC, so the data full scale is 250 mV in the low range and 500 mV in the high range at the same gate swing. The weight is a slow DC value of ±150 mV on the quad gates. The circuit runs from 1.08 to 1.32 V over −40 to 105 °C.

```
 vdd ──┬──────────────┬─────────────────────────────────────────┐
       │ load: R_L ‖ bleed PMOS per side                         │
       │   outp ●─────────● outn ──► 100 fF per side             │
       │        │  cmfb: rppd sense ─► 5T OTA ─► vbleed          │
 vxp/vxn ─────► quad, 20/0.8 um ×4                               │
       │        │ qp        qn │                                 │
 vyp/vyn ─► C_a, C_b ─► gp, gn ─► Vy pair, 20/0.13 um ×2         │
 range ──► transmission gates move C_b between Vy and VGC        │
 gp, gn ◄── leakage PMOS (well at vbg, gate at vlk) ◄── vbg      │
 gp, gn ◄── reset PMOS while settle = 1 ◄── vbg                  │
       │        tail ◄── tail_mirror ◄── iref (50 uA)            │
       │  bias_gen: vbg, vlk, vgc, vcmref                        │
 vss ──┴─────────────────────────────────────────────────────────┘
```

## Results at the typical corner

Every figure below comes from the schematic (no block is drawn yet), from the sign-off run `signoff run signoff/tubular_tap.toml` made by the clean-clone CI run (`.ci/run`) of commit 03d67e9, at tt (1.2 V, 27 °C). The other corners of the same run are summarised after the table.

| Row | Limit | Figure at tt | Status at tt | View |
|---|---|---|---|---|
| function_tt, tap error from k·x·y | at most 10 % | 1.64 % | met | schematic |
| weight_linearity, low range | at most 1 % | 0.75 % | met | schematic |
| thd_high | at most −34 dBc | −46.5 dBc | met | schematic |
| thd_low_stretch (stretch) | at most −46 dBc | −46.4 dBc | met | schematic |
| bandwidth, low / high range | at least 1 GHz | 1.54 / 1.61 GHz | met | schematic |
| bandwidth_stretch (stretch) | at least 2 GHz | 1.54 GHz | missed | schematic |
| lf_corner, each range | at most 1 MHz | 0.19 MHz | met | schematic |
| weight_offset, 3σ of 50 samples | within ±3 % | −1.97 to 2.11 % | met | schematic |
| dynamic_range, each range (estimate from .noise) | at least 40 dB | 45.2 dB | met | schematic |
| supply_current | at most 2.0 mA | 1.68 mA | met | schematic |
| cmfb_stability, phase margin | at least 45° | 69.8° | met | schematic |
| startup | at most 10 us | 2.78 us | met | schematic |
| model_thd | within ±2 dB | not built | open | |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | as locked | not built | open | |

At the other four corners the same run meets every binding row above except weight_linearity, which is missed at ss_cold (1.62 %) and ff_cold (1.26 %). Of the stretch rows, which are printed and gate nothing, thd_low_stretch is missed at ss_cold (−43.6 dBc) and ss_hot (−42.9 dBc), and bandwidth_stretch at every corner (1.30 to 1.81 GHz). The tap error stays at or below 2.46 % (ss_hot), the bandwidth at or above 1.30 GHz (ss_hot), THD in the high range at or below −43.4 dBc (ss_hot) and the dynamic range at or above 42.2 dB (ff_hot). Every row that is not met, and every part not built yet, stands in `signoff/pending`, which CI prints.

The project's own rows, from the design reviews (see `doc/design_review.rst`), come from the same run:

| Project row | Limit | Figure at tt | Other corners | View |
|---|---|---|---|---|
| gate_offset, each gate from vbg | within ±10 mV | −0.06 mV | −0.17 mV at worst (ff_hot) | schematic |
| gate_release, gates from vbg when settle falls | within ±2 mV | −0.02 mV | −0.07 mV at worst (ff_hot) | schematic |
| release_gate_dc, release under full-scale data | within ±2 mV | −0.58 to 0.57 mV | −0.71 to 0.70 mV at worst (ss_cold) | schematic |
| reset_time_constant | 0.1 to 0.3 us | 0.168 us | 0.109 (ff_cold) to 0.251 us (ss_hot) | schematic |
| vlk_before_release | at most 2.3 us | 0.02 us | 0.07 us at worst (ss_hot) | schematic |
| bleed_current, each side | at least 100 uA | 156 uA | missed at ss_hot (97.4 uA), pending | schematic |
| cmfb_loop_gain | at least 20 dB | 24.9 dB | 22.0 dB at worst (ss_hot) | schematic |
| core_headroom, V_DS − V_DSsat | at least 30 mV | 29.7 mV, missed | missed at ss_hot and ff_hot, pending | schematic |
| thd_high_mismatch_ss_cold, 10 samples | at most −34 dBc | ss_cold only | −45.1 dBc in the worst sample | schematic |

## Commands

| Command | What it does |
|---|---|
| `make tap` | runs the whole circuit at the typical corner and prints its figures |
| `make test` | runs the extractor tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs the Python packages and calls `make test`.

## Tools

The project needs the kit under `$PDK_ROOT` (ihp-sg13g2), ngspice 45, Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification over the corners. Only a run whose last line reads SIGNOFF PASS is signed off, and a run that ends SIGNOFF OPEN still has the items of `signoff/pending` to close.

## Blocks

| Block | File | Ports |
|---|---|---|
| Gilbert core | `design/gilbert_core.spice` | vyp vyn vxp vxn outp outn tail vgc vbg vlk range settle vdd vss |
| VGC and gate-bias generator | `design/bias_gen.spice` | vdd vss ibias icm vbg vlk vgc vcmref |
| Tail mirror | `design/tail_mirror.spice` | iref tail iota ibias icm vss |
| Loads with bleed | `design/load.spice` | vdd outp outn vbleed |
| Common-mode feedback | `design/cmfb.spice` | vdd vss outp outn vcmref vbleed iota |
| Top level | `design/tubular_tap.spice` | vdd vss vyp vyn vxp vxn outp outn range settle iref |

| Pin | Level |
|---|---|
| vyp, vyn | common mode VDD − 0.30 V, full scale 250 mV pk diff (range = 0) or 500 mV pk diff (range = 1) |
| vxp, vxn | common mode VDD − 0.10 V, full scale ±150 mV diff |
| outp, outn | common mode VDD − 0.32 V from vcmref, 100 fF per side |
| range, settle | CMOS levels, edges of 50 ps or more. `settle` = 1 resets the gates to vbg and must be held at least 2 us |
| iref | 50 uA sunk into the tail mirror's diode |

The benches under `benches/` are plain ngspice decks, one for each bench of the specification, and the waveform extractors under `measure/` are run by them as post scripts. The block benches under `benches/blocks/` were used while sizing each block, with ideal stand-ins for its neighbours, and are not part of the sign-off run. The design review table is in `doc/design_review.rst`, and each design failure met so far has a note under `doc/`.
