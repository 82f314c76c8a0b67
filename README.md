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

Every figure below is from the CI run of 2026-12-22 (`.ci/run` on a clean clone with an empty environment apart from PATH, HOME and PDK_ROOT, `signoff run` on both configurations) on the circuit of commit d42da20, which the later commits change only in documents, unless a row names the model. sampler_core is its C-only extraction from layout/sampler_core.tcl, the logic is its routed netlist from the stock OpenROAD flow, and every other block is its schematic with estimated wire loads. Worst means worst over the corners tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C), and over three mismatch samples where a row has them. `signoff run signoff/sampler_core.toml` ends SIGNOFF PASS, and `signoff run signoff/sar_adc.toml` ends SIGNOFF OPEN with only the two bootstrap-stress rows below open, both shown out of reach.

| Row of the specification | Limit | Figure | Where | Status |
|---|---|---|---|---|
| feedthrough_trimmed, best trim code | at most -72 dB | -89.4 dB | ss_cold (tt -94.3, ff_hot -91.9), code 8 | met on the extracted core |
| feedthrough_trimmed_typical (stretch) | at most -80 dB | -94.3 dB | tt | met on the extracted core |
| conversion_typical, eight DC inputs after endpoint fit | at most 2 LSB | 0.43 LSB | tt | met |
| dc_linearity, the same at every corner | at most 2 LSB | 0.43 LSB | every corner | met |
| supply_current, analog and reference | at most 70 uA | 12.71 uA | tt | met |
| comparator_delay at 1 mV | at most 6 ns | 3.21 ns | ss_cold | met |
| comparator_offset, sigma of 30 seeds | at most 6 mV | 3.41 mV | tt | met |
| sndr_model, trimmed, near-Nyquist tone | at least 58 dB | 60.66 dB | ff_hot sample 1 (ff_hot 60.66 to 60.95, ss_cold 61.06 to 61.20) | met on the model |
| sndr_model_stretch | at least 60 dB | 60.66 dB | ff_hot sample 1, every sample of both corners above 60 | met on the model, stretch |
| model_agreement, model against transistor codes | at most 1 LSB | 0 LSB | every corner | met |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus | met |
| logic_route, logic_setup_slack, logic_hold_slack | 0, at least 0 ns | 0, 1.909 ns, 0.175 ns | slow for setup, fast for hold, 5% derate | met |

The project's own rows, held at every corner unless a corner is named:

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| reach_negative, code at -1.40 V | at least 1 | 5 | ff_hot | met |
| reach_positive, code at +1.40 V | at most 1022 | 1018 | ff_hot | met |
| trim_code_range, best trim code | 3 to 12 | 8 | every corner | met |
| feedthrough_single_minimum | at most 1 | 1 | every corner | met |
| held_cubic, third-order coefficient of the held difference, staircase with 100 ohm sources | at most 0.2 mV/V3 | 0.060 mV/V3 | ff_hot (tt 0.004, ss_cold 0.033) | met |
| bootstrap_vin_charge, charge through a bootstrap's vin pin from its pull-down to the gate at vin + 0.4 V | at most 1 fC | 0.43 fC | tt (ss_cold 0.41, ff_hot 0.40) | met |
| step_asymmetry, how much further a 128-unit half steps lowered than the other raised | at most 0.4% | 0.152% | ff_hot (tt 0.133, ss_cold 0.116) | met |
| plate_kick, plates' differential change from the start of evaluation to the end of integration, or against the decision until the latch splits, at a full-scale code | at most 0.5 mV | 0.019 mV | ss_cold (tt 0.008, ff_hot 0.017) | met |
| decision_against, largest plate difference a decision went against, co-simulated DC sequence | at most 0.5 mV | 0 | every corner, none of 100 decisions | met |
| held_feedthrough, held difference per volt of input step in held frames, best code | at most -72 dB | -91.9 dB | ff_hot (code 0: -57.1 dB) | met |
| held_codes, held frames against the sampled one | at most 1 LSB | 0 | every corner | met |
| release_conversion, frame after hold_test falls, against the ideal code | 2 to 14 LSB | 3.4 to 10.4 LSB | ff_hot, ss_cold | met |
| power_down_current, vdda plus vref with rst_n low | at most 250 nA | 24.6 nA | ff_hot (tt 2.5, ss_cold 2.0) | met |
| comparator_offset_corners, sigma of the same 30 seeds | at most 6 mV | 3.42 mV | ff_hot (ss_cold 3.39) | met |
| reenable_margin, boosted gate off to range drivers on | at least 0.1 ns | 0.213 ns | ff_hot | met |
| bootstrap_boost, smallest boost at the end of tracking | at least 1.2 V | 1.38 V | ss_cold | met |
| range_tracking, range-line error at sampling | at most 1 mV | 0.021 mV | ss_cold | met |
| comparator_noise_estimate, from .noise | at most 0.4 mV rms | 0.351 mV | ff_hot (tt 0.300, ss_cold 0.247) | met, an estimate |
| bootstrap_stress, largest terminal difference | at most 1.98 V | 2.101 V | ff_hot (tt 1.976, ss_cold 1.911) | out of reach, pending |
| bootstrap_stress_cold, the same at ff_hot taken to -40 C | at most 1.98 V | 2.095 V | ff_hot at -40 C | out of reach, pending |
| core_feedthrough, sampler_core alone in hold (signoff/sampler_core.toml) | at most -72 dB | -76.5 dB | ss_cold (tt -94.1, ff_hot -93.1) | met on the extracted core |
| core_single_minimum, the same against trim code | at most 1 | 1 | every corner | met on the extracted core |

The figures assume 100 ohm sources on vinp and vinn. At the sampling instant each bootstrap draws 0.40 to 0.43 fC through its own vin pin once its pull-down starts, and 1.5 to 1.6 fC counted from sample's falling edge, which includes the cut of its input nfet. The model's SNDR meets the 60 dB stretch on every sample, by 0.66 dB at the least (ff_hot, sample 1), where the comparator's noise estimate (0.35 mV rms) is the largest term after quantisation. bootstrap_stress cannot be met at a 1.98 V corner as defined, because its limit equals vdda and every rail-to-rail edge overshoots its rail. It carries the records of its four attempts (doc/attempts/) and stays printed as unmet. The comparator noise is an estimate from .noise of the integration phase, because ngspice devices are silent in transient, and the model's noise term is that estimate. The supply current above is that of vdda and vref. The logic's own current (datasheet) comes from the kit's SPICE netlists of the standard cells, which carry no junction or wiring capacitance, and is a lower bound. The four planted faults are caught: a longer comparator tail fails comparator_delay (16.7 ns at ss_cold), bit 0's feed line run along the top plate fails core_single_minimum, the single ls unit left on vss fails sndr_model (53.5 to 54.0 dB) and the single unit raised on the wrong side fails logic_bench. The datasheet (doc/datasheet.md) has the figures of every corner, code and sample, the model's values, its long records and the logic's timing. doc/design_review.rst keeps the reviews, and doc/design_notes.md every design failure met so far.

## Using it

| Command | What it does |
|---|---|
| `make` | Routes the logic and converts the DC sequence at the typical corner (dc_sweep on transistors). |
| `make flow` | Runs the stock OpenROAD flow on sar_logic (flow/run_flow.tcl) and writes the routed netlist, build/flow/sar_logic.spice, and the slow and fast timing reports. |
| `make layout` | Draws sampler_core in Magic and writes build/layout/sampler_core.gds. |
| `make -j4 test` | Everything CI runs: generated sources, unit tests, the logic tests in Icarus, the flow, the layout, and `signoff run` on every configuration in signoff/. This is the test command that `.ci/run` calls. |
| `make trim` | Block runs at CORNER (default tt), the production trim on the model and the model's near-Nyquist tone (the model_sndr bench). |
| `make records` | Long model records outside CI (sweeps/model_records.toml): full-code DNL and INL, 16384-point spectra of a near-Nyquist tone and of a 0.2 MHz tone, and feedthrough over temperature with the code trimmed at 27 C. |
| `make -j2 tight-codes` | dc_sweep_tight (reltol 1e-5) at tt and ff_hot, whose codes are recorded beside dc_sweep's. |
| `make crossings` | Each block's shortest bench, dc_sweep and model_match at seven crossed corners (sweeps/crossings.toml, about 310 CPU minutes, an hour on 8 cores with three benches at a time), outside CI. |
| `make reltol-check` | The whole converter at ss_cold, timed, and again with a tenfold tighter reltol. |
| `make plots` | The datasheet's plots from the last `signoff run` and `make records` (needs gnuplot, Debian's gnuplot-nox). |

The project needs the `signoff` command, which is the project's sign-off: it runs the benches at the corners, holds each figure to the specification, checks the drawn core's DRC and LVS, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. It also needs ngspice 45 with its d_cosim and Icarus Verilog 13 (the model and the co-simulated logic), Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in FLOW_HOME, Magic, Netgen, KLayout, tclsh with tcllib, Python 3 with NumPy, and the sky130A PDK under PDK_ROOT. `.ci/run` installs the Debian packages that the machine lacks (netgen-lvs and klayout for Netgen and KLayout), NumPy from PyPI where Python lacks it, and calls `make -j4 test`. Debian serves no Magic and no OpenROAD package here, and its Icarus is version 12, which ngspice's d_cosim cannot load, so the machine's own Magic 8.3, OpenROAD and Icarus 13 are used, and `.ci/run` stops with an error where one is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block, and the top level sar_adc with its estimated wire loads to the arrays. cdac_array.spice is generated by spice/gen/cdac_array.tcl. |
| layout/ | sampler_core.tcl, the Magic script that draws the sampling core from the kit's device generators. |
| rtl/ | sar_logic.sv, the SAR control. |
| flow/ | Synthesis of the logic to sky130_fd_sc_hd, the stock OpenROAD flow with its constraints and timing script, and the conversion of the netlists to a SPICE subcircuit. |
| model/ | The real-number model (sar_analog.sv around rtl/sar_logic.sv), its block runs, the production trim, the spectrum and linearity code, the check of the transistor sequence's decisions against the top plates, and the co-simulated logic for the transistor decks. |
| benches/ | ngspice testbenches, the Tcl scripts that reduce their output, and the command benches of the model, the logic and dc_sweep. |
| signoff/ | The converter's configuration with the copy of the locked limits, the drawn core's own configuration, and the pending list. |
| sweeps/ | The crossed-corner configuration and the model records, which `make crossings` and `make records` run and CI does not. |
| tests/ | Unit tests of the measurement scripts, the logic test, test cases and planted faults. |
| doc/ | Datasheet, design review table, design notes, the records of out-of-reach attempts, and plots. |

## CPU time

From `make -j4 test` of 2026-12-22 on the circuit of commit d42da20, the test command that `.ci/run` calls, in a working tree alone on the 8 cores of this machine. It took 35 minutes 49 seconds and 214 CPU minutes (user plus system time of every process it started), over the 30-minute aim and the plan's ceiling of 200 CPU minutes. The CI run of 2026-12-22 that the results name, `.ci/run` on a clean clone of the same circuit, gave the same figures in every log and took 40 minutes 40 seconds and 235 CPU minutes. The OpenROAD flow took 2.7 minutes while the layout, the unit tests and the drawn core's configuration ran beside it, the converter's sign-off checks 27.3 minutes with six jobs, and its planted faults 5.8 minutes after them. Each run of a bench below is its elapsed time in that run, with one ngspice thread a process and up to 9 processes on 8 cores, so it is an upper bound on the run's CPU time.

| Bench | What it simulates | Time a run |
|---|---|---|
| dc_sweep | whole converter, logic on transistors (1701 devices of the routed netlist), three ngspice processes of four, four and three frames | 1248 s tt, 1311 s ss_cold, 1248 s ff_hot |
| test_pin | analog blocks on transistors, logic in Icarus through d_cosim, 8 frames and 323 ns of power-down | 214 to 234 s |
| model_match | the same co-simulated converter through dc_sweep's sequence and the range points, the model's block runs and the model | 490 to 509 s |
| model_sndr | the model's block runs, the production trim and a 2048-point tone on the model, three samples at each of two corners | 227 to 247 s |
| feedthrough | extracted sampler_core, bootstraps, arrays, drivers, comparator input, all 16 trim codes | 242 to 284 s |
| bootstrap | both bootstraps, a full-scale tone and two DC inputs | 54 to 61 s (four runs, one at ff_hot taken to -40 C) |
| range_tracking | sampling network at eight phases of a 0.99 MHz tone | 64 to 67 s |
| plate_kick | arrays, drivers, comparator and the sampling network in hold, two evaluations | 48 to 51 s |
| comparator_delay | comparator with flop loads, ss_cold only | 83 s |
| comparator_offset | bisection of a static input, one seed a run, 30 runs at each of three corners | 3 to 10 s |
| comparator_noise | .noise of the integration phase | 4 to 5 s |
| logic_sim, logic_flow | Icarus around the model; the flow's reports | 1 s, 1 s |
| planted faults | comparator_delay at ss_cold, model_sndr at six runs on the faulted array, logic_sim on the faulted RTL; core_coupling on the faulted layout | 46 s, 347 s for the six runs, 2 s; 15 s |

The run is set by the three parts of dc_sweep at each corner, whose transient analyses took 959 to 1294 s a part, and then by the model fault, whose six runs come after the checks. The whole-converter decks step at trtol 7. `make reltol-check` reran dc_sweep at ss_cold with reltol = 1e-5 before the core was drawn, and `make -j2 tight-codes` reran it at tt and ff_hot on the synthesised logic before the bootstrap's input cut and the present comparator and drivers (datasheet); every code was the same as at 1e-4.
