# spurtrim-sar

spurtrim-sar is a 10-bit, 2 MS/s fully differential SAR ADC, hard IP on SKY130 for a sensor hub. Its headline figure is hold-mode feedthrough of -72 dB or better after trim. The open sampling switch still couples the moving input to the held top plate, and we cancel that coupling with off-state replicas of the switch driven from the opposite input, in a 4-bit binary array selected by trim pins, instead of diluting it with an oversized capacitor array.

Both inputs are sampled on the top plates of two 512-unit cap_mim_m3_1 arrays by bootstrapped nfet switches. A StrongARM comparator compares the top plates, and synchronous logic on sky130_fd_sc_hd steps the bottom plates between the 1.4 V reference and ground. Both 16-unit halves of each side track their own input while sampling, so the array reaches past full scale although the top plates carry parasitic capacitance.

```
 vinp ──┬──────────[ main switch P ]───────────┬── topp ──[ cdac_array P ]──◄ cdac_drivers P ◄──┐
        │  bootstrap P ─► gatep                │                                              │
        └─► trim selectors ─► replicas on topn │                                              │
 vinn ──┬─► trim selectors ─► replicas on topp ┘                                              │
        └──────────[ main switch N ]────────────── topn ──[ cdac_array N ]──◄ cdac_drivers N ◄──┤
           bootstrap N ─► gaten                    topp, topn ─► comparator ─► sar_logic ──────┘
           (sampler_core: both main switches, 2 x 15 replica fingers, trim selectors)
```

## Results

Every figure below is from the schematic (transistors, estimated wire loads and estimated switch straps; nothing is drawn yet), from the `signoff run signoff/sar_adc.toml` of `make test` on this tree. Worst means worst over the corners tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C).

| Row of the specification | Limit | Figure | Where | Status |
|---|---|---|---|---|
| feedthrough_trimmed, best trim code | at most -72 dB | -85.8 dB | ff_hot (tt -88.1, ss_cold -89.3) | met on the schematic; extracted core not built |
| feedthrough_trimmed_typical (stretch) | at most -80 dB | -88.1 dB | tt | met on the schematic |
| conversion_typical, eight DC inputs after endpoint fit | at most 2 LSB | 1.0 LSB | tt | met |
| dc_linearity, the same at every corner | at most 2 LSB | 1.0 LSB | tt (ss_cold and ff_hot 0.43) | met |
| supply_current, analog and reference | at most 70 uA | 6.85 uA | tt | met |
| comparator_delay at 1 mV | at most 6 ns | 1.06 ns | ss_cold | met |
| comparator_offset, sigma of 30 seeds | at most 6 mV | 2.83 mV | tt | met |
| sndr_model | at least 58 dB | none | | pending: the model is not built |
| model_agreement | at most 1 LSB | none | | pending: the model is not built |
| logic_bench, logic_reset | 0 | none | | pending: logic_sim is not built; the Icarus test of `make test` passes |
| logic_route, logic_setup_slack, logic_hold_slack | 0, at least 0 ns | none | | pending: the logic flow is not built |

The project's own rows, held at every corner:

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| reach_negative, code at -1.40 V | at least 1 | 10 | ff_hot | met |
| reach_positive, code at +1.40 V | at most 1022 | 1013 | ff_hot | met |
| trim_code_range, best trim code | 3 to 12 | 10 | every corner | met |
| feedthrough_single_minimum | at most 1 | 1 | every corner | met |
| bootstrap_stress, largest terminal difference | at most 1.98 V | 2.069 V | ff_hot (tt 1.890, ss_cold 1.757) | missed, pending |
| bootstrap_boost, smallest boost at the end of tracking | at least 1.2 V | 1.429 V | ss_cold | met |
| range_tracking, range-line error at sampling | at most 1 mV | 0.010 mV | ss_cold | met |
| comparator_noise_estimate, from .noise | at most 0.6 mV rms | 0.475 mV | ff_hot | met, an estimate |

The comparator noise is an estimate from .noise of the integration phase, because ngspice devices are silent in transient. The datasheet (doc/datasheet.md) has the figures of every corner and code. doc/design_review.rst keeps the review of the plan, and doc/design_notes.md every design failure met so far.

## Using it

| Command | What it does |
|---|---|
| `make` | Synthesises the logic and converts the DC sequence at the typical corner (dc_sweep on transistors). |
| `make test` | Everything CI runs: generated sources, unit tests, the logic test in Icarus, and `signoff run` on every configuration in signoff/. |
| `make reltol-check` | The whole converter at ss_cold, timed, and again with a tenfold tighter reltol. |
| `make plots` | The datasheet's plots from the last `signoff run` (needs gnuplot, Debian's gnuplot-nox). |

The project needs the `signoff` command, which is the project's sign-off: it runs the benches at the corners, holds each figure to the specification, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. It also needs ngspice, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, and the sky130A PDK under PDK_ROOT. `.ci/run` installs the Debian packages that the machine lacks and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block, and the top level sar_adc with its estimated wire loads. cdac_array.spice is generated by spice/gen/cdac_array.tcl. |
| rtl/ | sar_logic.sv, the SAR control. |
| flow/ | Synthesis of the logic to sky130_fd_sc_hd and its conversion to a SPICE subcircuit. |
| benches/ | ngspice testbenches and the Tcl scripts that reduce their output. |
| signoff/ | The configuration, the copy of the locked limits, and the pending list. |
| tests/ | Unit tests of the measurement scripts, the logic test, test cases and planted faults. |
| doc/ | Datasheet, design review table, design notes and plots. |

## CPU time

CPU time of one run of each bench, from the same signoff run with 8 cores and one ngspice thread a run, so each run's elapsed time is its CPU time. The plan's budget was 12 CPU minutes for a whole-converter run and 4 for feedthrough.

| Bench | What it simulates | CPU time a run |
|---|---|---|
| dc_sweep | whole converter, 11 frames (5.5 us), 1506 logic transistors | 914 s tt, 966 s ss_cold, 859 s ff_hot |
| feedthrough | sampler core, bootstraps, arrays, drivers, comparator input, all 16 trim codes | 202 to 209 s |
| bootstrap | both bootstraps, a full-scale tone and two DC inputs | 154 to 159 s |
| range_tracking | sampling network at eight phases of a 0.99 MHz tone | 98 to 112 s |
| comparator_delay | comparator with flop loads, ss_cold only | 52 s |
| comparator_offset | slow ramp, one seed a run, 30 runs | 18 to 32 s |
| comparator_noise | .noise of the integration phase | 3 to 4 s |
| planted fault | comparator_delay on the patched copy | 44 s |

The whole signoff run took 16 min 53 s on 8 cores (76 CPU minutes). dc_sweep is over its 12-minute budget by about a third, and bootstrap and range_tracking are over the 1 minute planned for the other benches. It runs at reltol = 1e-4 with KLU and device bypass, because reltol = 1e-3 moved a code by 47 LSB (design notes). `make reltol-check` reran it at ss_cold with reltol = 1e-5 (dc_sweep_tight, 33 CPU minutes), and all ten codes were the same as at 1e-4: 41, 175, 310, 444, 579, 713, 848, 982, 17 and 1006.
