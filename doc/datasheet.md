# spurtrim-sar datasheet

spurtrim-sar is a 10-bit, 2 MS/s fully differential SAR ADC on SKY130. The input is sampled on the top plates of two binary capacitor arrays by bootstrapped nfet switches, and hold-mode feedthrough through the open switches is cancelled by trimmed off-state replicas driven from the opposite input. The sampling core (both main switches, the replicas and their trim selectors) is drawn in Magic and simulated as its C-only extraction. The logic is routed by the stock OpenROAD flow and simulated as the kit's transistors of its routed netlist. Every other block is simulated from its schematic with estimated wire loads. Each figure below names the run that made it, and says whether it comes from transistors or from the real-number model.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, 2.8 Vpp differential full scale about 0.9 V |
| vref | in | 1.4 V reference, supplies the array drivers only |
| vdda | supply | 1.62 to 1.98 V, bootstraps, comparator, drivers' delay and selectors |
| vddd | supply | Same range, logic only |
| vss | ground | Single ground for all |
| clk | in | 32 MHz clock, 16 cycles a conversion |
| rst_n | in | Asynchronous reset, active low, also the power-down |
| hold_test | in | Converts the held sample again in every frame while high |
| trim0 to trim3 | in | Replica selection, static, binary weighted |
| dout_0 to dout_9 | out | Offset binary code, 512 near zero input |
| valid | out | High for one cycle in every frame, when dout is loaded |

## Timing

| Parameter | Value |
|---|---|
| Clock | 32 MHz, 31.25 ns a cycle |
| Conversion rate | 2 MS/s, 16 cycles a frame |
| Tracking | cycles 0 to 3, 125 ns |
| Sampling instant | rising clock edge at the start of cycle 4 |
| Decisions | low halves of cycles 4 to 13 |
| dout loaded, valid high | rising edge at the start of cycle 14, for one cycle |
| Latency | 10 cycles from the sampling instant to valid |
| First frame after reset | not used, the boot capacitors start empty |
| hold_test, rst_n | hold_test is taken at the frame boundary, rst_n is asynchronous |

## Operation

One conversion takes 16 clock cycles. The switches track in cycles 0 to 3 (125 ns) and open on the rising edge of cycle 4. The comparator decides in the low half of cycles 4 to 13, and each rising edge from cycle 5 on takes one decision and steps the arrays. The first decision is the sign of the held input. The next eight move one half of 128 down to 1 units on each side in opposite directions, and the last moves a single unit on one side. dout is loaded at the edge of cycle 14, and valid is high for that cycle.

The arrays return to mid-scale at the start of every frame. With hold_test high at the frame boundary the switches stay open and the held charge is converted again from mid-scale, so repeated codes of one sample can be averaged for trim. With rst_n low the counter stops, the switches are open and the comparator sits in reset. The boot capacitors start empty, so the first frame after reset is not used.

The trim pins select replica fingers (1, 2, 4 and 8 per side for trim0 to trim3) whose drains are fed from the opposite input. Code 0 leaves every replica on ground, which is the untrimmed converter.

## Characteristics

From the CI run of 2026-12-22 (`.ci/run` on a clean clone, `signoff run signoff/sar_adc.toml`) on the circuit of commit d42da20, with sampler_core as its C-only extraction, the logic as its routed netlist and every other block as its schematic. The DC points are converted by the whole converter on transistors, logic included, in three parts of three, three and two points, each after its own warm-up frame. The range points at -1.40 V and +1.40 V and the test pin run with every analog block on transistors and the logic co-simulated in Icarus. Every input is driven through 100 ohm.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Supply vdda, vddd | 1.8 | 1.62 | 1.98 | V |
| Temperature | 27 | -40 | 85 | C |
| Error after endpoint fit, eight DC points from -1.33 V to +1.33 V | 0.43 | 0.43 | 0.43 | LSB |
| Codes at -1.33, -0.95, -0.57, -0.19 V | 36, 172, 308, 444 | 40, 175, 309, 444 | 30, 168, 305, 443 | |
| Codes at +0.19, +0.57, +0.95, +1.33 V | 579, 715, 851, 987 | 579, 714, 848, 983 | 580, 718, 855, 993 | |
| Codes at -1.40 V and +1.40 V | 11, 1012 | 15, 1008 | 5, 1018 | |
| Analog and reference current at 2 MS/s (vdda plus vref) | 12.71 | 12.90 | 13.27 | uA |
| of which vref | 4.37 | 5.29 | 3.59 | uA |
| Logic current at 2 MS/s (vddd), cells without junction or wiring capacitance, a lower bound | 22.6 | 19.3 | 27.5 | uA |
| Power-down current, rst_n low, clock stopped (vdda plus vref) | 2.5 | 2.0 | 24.6 | nA |
| Comparator decision at 1 mV overdrive | | 3.21 | | ns |
| Comparator offset sigma, 30 fixed seeds | 3.41 | 3.39 | 3.42 | mV |
| Comparator input noise, estimate from .noise | 0.300 | 0.247 | 0.351 | mV rms |
| Plates' differential change from the start of evaluation to the end of integration, or against the decision until the latch splits by a tenth of the supply, full-scale code | 0.008 | 0.019 | 0.017 | mV |
| Plates' common-mode kick at the start of evaluation | -0.63 | -0.59 | -2.41 | mV |
| Largest plate difference that a decision went against, DC sequence (decisions against, of 100) | 0 (0) | 0 (0) | 0 (0) | mV |
| Range-line error at sampling, 0.99 MHz full-scale tone | 0.018 | 0.021 | 0.017 | mV |
| Range drivers' re-enable after the boosted gate falls below 0.4 V | 0.32 | 0.58 | 0.21 | ns |
| Smallest boost of the sampling switch gate | 1.51 | 1.38 | 1.60 | V |
| Largest terminal difference of a bootstrap device | 1.976 | 1.911 | 2.101 | V |

The currents are the means over every part's whole frames after its first point, with the testbench's clock buffer on a supply of its own. The vref share is read from the same three parts' logs and weighted by their frames as dc_sweep weights the totals. The logic current is that of the routed netlist on the kit's SPICE netlists of the standard cells, whose devices carry no junction areas, and the routed netlist carries no wiring capacitance, so the figure is a lower bound on what the logic draws. The power-down current at tt and ss_cold is still falling at the end of the 323 ns of power-down, so those two figures are upper bounds. With the logic co-simulated in Icarus (model_match), every code is the same as above at every corner.

The largest bootstrap terminal difference misses the project's 1.98 V goal at ff_hot, where vdda itself is 1.98 V and the edges of the bootstrap's inverters overshoot their rails, the largest being sample's undershoot below ground as the input cut's kick capacitor couples the falling floating domain back into it. The row is shown out of reach by four recorded attempts and stands in signoff/pending. At ff_hot taken to -40 C the same figure is 2.095 V.

## Sampling instant

The figures assume a source impedance of 100 ohm on vinp and vinn. While a main switch conducts, its input supplies only the switch's own capacitances. Each bootstrap turns its input nfet off first, by a latch in its floating domain, and only then pulls the floating domain and the gate down together, so the charge that the input draws through the bootstrap's vin pin is small and does not depend on the level.

From the same CI run, schematic bootstraps and extracted core:

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Charge through a bootstrap's vin pin, from its pull-down edge to the gate at vin + 0.4 V | 0.43 | 0.41 | 0.40 | fC |
| The same from sample's falling edge, the input nfet's cut included | 1.59 | 1.59 | 1.48 | fC |
| Third-order coefficient of the held difference, model staircase with 100 ohm sources | +0.004 | +0.033 | -0.060 | mV/V3 |

The charge figures are the largest over a full-scale 1 MHz tone and DC inputs of 0.2 V and 1.6 V (bootstrap bench).

![DC error after endpoint fit](plots/dc_error.png)

The feedthrough and DC plots are written by doc/plots/plots.tcl (`make plots`) from the logs of `make -j4 test` of 2026-12-22 on the same circuit, whose figures are those given here, and the model plots from the `make records` run named below.

## Feedthrough before and after trim

Hold-mode feedthrough at the held top plates, loaded by the arrays, with a 1 MHz 2.8 Vpp differential input, from the feedthrough bench of the same CI run on the extracted core. Code 0 selects no replica and is the converter before trim. The best code is 8 at every corner, with a single minimum against code.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0, before trim | -59.5 | -61.7 | -57.1 |
| 1 | -60.7 | -62.9 | -58.2 |
| 2 | -62.0 | -64.3 | -59.6 |
| 3 | -63.6 | -65.8 | -61.2 |
| 4 | -65.4 | -67.6 | -63.0 |
| 5 | -67.8 | -70.1 | -65.4 |
| 6 | -71.4 | -73.6 | -69.0 |
| 7 | -77.2 | -79.3 | -74.8 |
| 8, after trim | -94.3 | -89.4 | -91.9 |
| 9 | -79.0 | -80.9 | -76.6 |
| 10 | -72.1 | -74.3 | -69.7 |
| 11 | -68.4 | -70.7 | -66.0 |
| 12 | -66.0 | -68.2 | -63.6 |
| 13 | -63.9 | -66.2 | -61.5 |
| 14 | -62.3 | -64.5 | -59.9 |
| 15 | -60.9 | -63.2 | -58.5 |

All figures are in dB. The same trim, seen in the whole converter with hold_test, is in the next section, and its drift over temperature in the model section.

![Feedthrough against trim code](plots/feedthrough.png)

## Test pin

The test_pin bench runs the converter with every analog block on transistors and the logic co-simulated in Icarus (same CI run). It samples +10 mV, holds three frames with hold_test high at trim code 8 while the input steps to -1.40 V, +1.40 V and -1.40 V, switches the trim pins to code 0 with the input back near zero and holds two more frames with the same steps, then releases hold_test with a new input of -0.95 V. The held top-plate difference is read at the end of cycle 3 of every held frame, where the array is back at its initial state.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Codes: sampled, held at code 8 (three frames), held at code 0 (two frames) | 515; 515 515 515; 515 516 | 515; 515 515 515; 515 515 | 515; 515 515 515; 514 516 | |
| Change of held difference per volt of input step, code 8 | -94.3 | -96.6 | -91.9 | dB |
| The same at code 0 | -59.5 | -61.7 | -57.1 | dB |
| Code of the released frame at -0.95 V (ideal 164.6) | 172 | 175 | 168 | |

The held codes stay within 1 LSB at code 0 too, since a full-scale step there moves the held difference by about half an LSB, so the dB figure and not the codes tells a trimmed core from an untrimmed one. The released frame lands 3.4 to 10.4 LSB above the ideal code, as the reach of the array above 1.4 V sets. The bench runs without the solver's device bypass, which made the held difference drift (design notes), and the code 8 figure takes the +1.40 V frame against the mean of the two -1.40 V frames around it.

## Real-number model and production trim

The model (model/sar_analog.sv) stands in for the sampling network, both arrays and the comparator around the logic's own RTL, and Icarus runs it in a few milliseconds a conversion. Each top plate holds its sampled input, shifted by the range halves' return to their start levels and by the pedestal, and then moves by each half's measured capacitance over the total top-plate capacitance as the logic steps the arrays. The moving input adds the signed feedthrough of the chosen trim code, each plate droops by its own hold leakage, and the comparator decides on the difference with the offset of the sample and a seeded Gaussian noise whose sigma is the .noise estimate. Every value comes from block runs at the same corner and mismatch sample (model/blocks.py): one staircase transient of the sampling network, arrays and comparator with a SAR-like step sequence at six levels, two sampling instants of a 0.99 MHz full-scale tone for the range lines, .ac in hold for the capacitance and for the feedthrough of each code on the extracted core, .op with the plates pinned for the leakage, the offset bench's bisection and the noise bench's .noise.

Values of the nominal corners, from the model_match runs of the CI run named under Characteristics:

| Value | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Total top-plate capacitance, each side | 1410 | 1828 | 1069 | fF |
| 128-unit halves of the P side, high and low | 338.7, 338.3 | 442.6, 442.1 | 253.7, 253.3 | fF |
| Pedestal, linear and cubic terms (held difference against sampled difference) | -1.02e-3, +3.7e-6 | -0.81e-3, +3.3e-5 | -1.36e-3, -6.0e-5 | V/V, V/V3 |
| Range lines against the top plate at a full-scale tone, as a delay (P, N) | -0.17, -0.21 | -0.33, -0.36 | -0.12, -0.16 | ns |
| Feedthrough of code 8 by .ac in hold (signed ratio) | 1.9e-5 | 3.9e-5 | 2.5e-5 | |
| Hold leakage out of each plate at 0.9 V | 42.5 | 42.5 | 97 | pA |

The leakage at tt and ss_cold is the solver's gmin on the plates' junctions, as in the transient runs. The 128-unit halves step 0.12% to 0.15% further when lowered than when raised (the project row step_asymmetry), from the comparator input pair's gate capacitance on the plates, which depends on each plate's level.

The production trim (model/trim.py, `make trim`) first moves the sampled level until the held code is at least 512 half of the time, so that the held level sits on a code transition where the comparator's noise dithers it. For each trim code it then takes 32 fresh samples at that level, holds each through four frames with the input at +1.40 V, -1.40 V, -1.40 V and +1.40 V (the order alternating from one sample to the next, so that the droop cancels), and compares the average code at +1.40 V with that at -1.40 V over the 128 conversions. The code whose average moves least is kept. At ff_hot, sample 1, the average moved by +0.53 LSB at code 7, +0.03 LSB at code 8 and -0.45 LSB at code 9, by a whole LSB or more at code 4 and below, and by about a whole LSB from code 12 up.

The model with a 2.8 Vpp tone at 0.99707 MHz (1021 cycles in 2048 conversions at 2 MS/s, coherent, rectangular window, two settling frames left out), after the production trim, from the model_sndr runs of the same CI run. THD takes the harmonics 2 to 10, folded into the first Nyquist zone, and SFDR the largest bin other than DC and the tone, harmonic or not. The comparator noise in the model is the .noise estimate of each sample.

| Corner, sample | Trim code | Feedthrough of that code | Offset | Noise | SNDR | SNR | SFDR | THD | ENOB |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold, 1 | 8 | -86.6 dB | -1.78 mV | 0.249 mV | 61.06 dB | 61.18 dB | 79.2 dB | -76.5 dB | 9.85 |
| ss_cold, 2 | 8 | -89.3 dB | -2.37 mV | 0.246 mV | 61.20 dB | 61.31 dB | 80.4 dB | -77.3 dB | 9.87 |
| ss_cold, 3 | 8 | -89.5 dB | +6.47 mV | 0.251 mV | 61.18 dB | 61.22 dB | 82.1 dB | -81.8 dB | 9.87 |
| ff_hot, 1 | 8 | -91.9 dB | -1.44 mV | 0.365 mV | 60.66 dB | 60.76 dB | 81.2 dB | -77.2 dB | 9.78 |
| ff_hot, 2 | 8 | -91.9 dB | -2.42 mV | 0.362 mV | 60.95 dB | 61.00 dB | 82.0 dB | -80.4 dB | 9.83 |
| ff_hot, 3 | 8 | -91.9 dB | +6.47 mV | 0.366 mV | 60.71 dB | 60.76 dB | 82.5 dB | -80.5 dB | 9.79 |

Every sample meets the specification's 58 dB and the 60 dB stretch. With the single ls unit's bottom plate planted on vss (a planted fault of the same run) the same runs gave 53.5 to 54.0 dB.

The model against the transistors, for dc_sweep's DC sequence and the two range points with the model's noise off (model_match, same CI run). The transistor codes come from a run with every analog block on transistors and the logic co-simulated, which gave exactly dc_sweep's codes at every corner.

| Input (V) | -1.33 | -0.95 | -0.57 | -0.19 | +0.19 | +0.57 | +0.95 | +1.33 | -1.40 | +1.40 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, transistors | 36 | 172 | 308 | 444 | 579 | 715 | 851 | 987 | 11 | 1012 |
| tt, model | 36 | 172 | 308 | 444 | 579 | 715 | 851 | 987 | 11 | 1012 |
| ss_cold, transistors | 40 | 175 | 309 | 444 | 579 | 714 | 848 | 983 | 15 | 1008 |
| ss_cold, model | 40 | 175 | 309 | 444 | 579 | 714 | 848 | 983 | 15 | 1008 |
| ff_hot, transistors | 30 | 168 | 305 | 443 | 580 | 718 | 855 | 993 | 5 | 1018 |
| ff_hot, model | 30 | 168 | 305 | 443 | 580 | 718 | 855 | 993 | 5 | 1018 |

The model gives every transistor code at every corner, against the row's 1 LSB. The same run wrote the top plates and the comparator's outputs, and of the 100 decisions of each sequence none went against the plate difference read 0.2 ns before comp_clk rose, at any corner.

The transistor codes were checked for convergence with `make -j2 tight-codes`, dc_sweep_tight with reltol 1e-5 at tt and ff_hot, in runs of 2026-12-21 on the synthesised netlist of the logic, before the routed one replaced it and before the bootstrap's input cut and the present comparator and drivers. It gave exactly the same eight codes as dc_sweep at both corners then. That check has not been run on the present circuit. The whole-converter decks step at trtol 7.

## Long records on the model

From `make records` (sweeps/model_records.toml, outside CI) of 2026-12-22 on the circuit of commit d42da20, with the model's values from block runs at each corner on nominal devices and the production trim applied. It ends SIGNOFF PASS.

| Record | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Largest DNL over every code, endpoint fit, noise off | 0.10 | 0.11 | 0.09 | LSB |
| Largest INL over every code, endpoint fit, noise off | 0.12 | 0.09 | 0.14 | LSB |
| SNDR of a 16384-point record, 0.99988 MHz full-scale tone | 61.22 | 61.29 | 61.00 | dB |
| ENOB of the same | 9.88 | 9.89 | 9.84 | |
| SNR, SFDR and THD of the same | 61.23, 86.4, -88.7 | 61.30, 86.1, -87.6 | 61.03, 84.4, -82.2 | dB |
| SNDR of a 16384-point record, 0.20007 MHz full-scale tone | 61.20 | 61.28 | 61.02 | dB |
| ENOB of the same | 9.87 | 9.89 | 9.84 | |
| SNR, SFDR and THD of the same | 61.21, 87.0, -89.5 | 61.30, 85.2, -85.6 | 61.06, 83.0, -81.5 | dB |

DNL and INL come from a ramp of 8192 conversions over ±1.47 V, eight a code, through the transition levels. The spectra are coherent with a rectangular window, THD takes the harmonics 2 to 10, folded, and SFDR the largest other bin but DC.

Feedthrough over temperature at tt with the code that the production trim chose at 27 C, from the same run (.ac in hold on the extracted core, in block runs whose header was moved to each temperature):

| Temperature | -40 C | 27 C | 85 C |
|---|---|---|---|
| Feedthrough at the code trimmed at 27 C (code 8) | -94.28 dB | -94.34 dB | -94.33 dB |
| Best code at that temperature | 8 | 8 | 8 |

At tt the trim taken at 27 C holds within 0.06 dB over the range. The coupling that the replicas cancel is mostly the extracted wiring and strap capacitance, which has no temperature term in the models.

![Model spectrum, near-Nyquist tone](plots/spectrum.png)

![Model spectrum, 0.2 MHz tone](plots/spectrum_low.png)

![Model DNL and INL](plots/linearity.png)

## Power and figure of merit

At tt the converter draws 8.35 uA from vdda, 4.37 uA from vref and 22.6 uA from vddd at 2 MS/s (dc_sweep of the CI run named under Characteristics, transistors), 61.9 uW in all with vref at 1.4 V, of which 21.1 uW is vdda and vref. The vddd current comes from the kit's SPICE netlists of the standard cells, which carry no junction or wiring capacitance, so it and the total are lower bounds. With the model's ENOB at tt (9.88, the near-Nyquist record of `make records`), the Walden figure of merit P / (2^ENOB x fs) is 11.2 fJ per conversion step without the logic, and at least 32.9 fJ with it, a lower bound for the same reason.

## Logic

sar_logic is routed by the stock OpenROAD flow on sky130_fd_sc_hd (flow/run_flow.tcl, `make flow`), with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners and a 5% derate, early 0.95 and late 1.05. From the flow of the CI run named under Characteristics:

| Figure | slow | fast | Unit |
|---|---|---|---|
| Worst setup slack | 1.909 | 3.669 | ns |
| Worst hold slack | 0.632 | 0.175 | ns |
| Routing violations after detailed routing | 0 | | |
| Cells, of which clock tree | 164, 10 clkbuf_4 | | |
| Die | 62.8 x 62.8 | | um |

The routed netlist, written by OpenROAD's CDL writer, is what the whole-converter decks simulate (1701 devices against 1506 after synthesis). The logic's self-checking testbench around the model and its reset test pass in Icarus (logic_sim: 0 failures, 0 unknown outputs).

## Layout of the sampling core

sampler_core is drawn by layout/sampler_core.tcl (`make layout`) from the kit's nfet_01v8 and pfet_01v8 generators, and measures 52.0 x 20.4 um (1059.8 um2). Each half, P on the left and N mirrored on the right, has a top-plate bus with a matched row on each side. The main switch sits below it (8 units) and the replicas above it (15 units in the order 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8, where each number is the weight of the bit that the unit belongs to). A unit is one feed stripe between two top-plate stripes, two fingers of W 0.5 um and L 0.15 um, so neighbouring units share only top-plate stripes and no two bits share a drain. Dummies with every terminal on vss close both ends of each row.

The gates join in a poly bar on the side away from the bus, and the feeds leave on that side too, so only the top-plate straps face the bus. A shield line (vss above the replicas, the main switch's gate below it) sits nearest each row, and the switched feed lines run behind it, so every unit sees the same surroundings. Beyond the rows the own input runs along the bus, and an unswitched line of the opposite input, taken before the selectors, mirrors it on the other side. The selectors and trim inverters sit above the replica row.

From the `signoff run signoff/sampler_core.toml` of the same CI run (DRC in KLayout and Magic, LVS in Netgen and C-only extraction all pass), the core_coupling bench gives these couplings from each feed to its top plate, equal on both halves to within 0.01%.

| Coupling | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Bit 0 (1 unit) | 0.186 | 0.186 | 0.186 | fF |
| Bit 1 (2 units) | 0.377 | 0.374 | 0.377 | fF |
| Bit 2 (4 units) | 0.738 | 0.727 | 0.738 | fF |
| Bit 3 (8 units) | 1.468 | 1.424 | 1.468 | fF |
| Best code of the core alone, and its feedthrough | 8, -94.1 dB | 7, -76.5 dB | 8, -93.1 dB | |

A C-only extraction of the core (`signoff extract signoff/sampler_core.toml sampler_core`, run on 2026-12-22) gives 1.697 fF of wiring capacitance from each input to its own top plate, beside the main switch's device capacitances, and 0.202 fF from each input to the other side's top plate. At ss_cold the selectors' minimum transmission gates are nearly off with both inputs at 0.9 V (1.86 Mohm), so bit 3 reads 3% low and the core alone, which sits at 0.9 V in that bench, trims only to -76.5 dB. In the converter's bench the inputs swing by 0.7 V about mid-supply and the same corner trims to -89.4 dB.

![Layout of sampler_core](plots/sampler_core_layout.png)

The layout plot is written by doc/plots/layout_png.py with KLayout's Python module from build/layout/sampler_core.gds.

## Crossed corners

The locked corners cross process, supply and temperature in one direction only. `make crossings` (sweeps/crossings.toml, which CI does not run) runs each block's shortest bench, dc_sweep and model_match at seven crossings that the specification's ranges of 1.62 to 1.98 V and -40 to 85 C allow, holding each figure to the same limits. The figures below are from its run of 2026-12-21 on commit d42da20, the circuit of the tables above, with sampler_core extracted, the routed logic and the other blocks as schematics. It ended SIGNOFF OPEN with only bootstrap_stress open. Passives are typical unless named.

| Parameter | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C | ff, 1.98 V, -40 C | ss, 1.62 V, -40 C, RC low | ff, 1.98 V, 85 C, RC high | sf, 1.8 V, 27 C | fs, 1.8 V, 27 C | Unit |
|---|---|---|---|---|---|---|---|---|
| Feedthrough, code 0 | -59.5 | -59.5 | -59.5 | -57.1 | -61.7 | -59.5 | -59.5 | dB |
| Feedthrough, best code (8 at every crossing, one minimum) | -94.1 | -94.3 | -94.3 | -84.7 | -96.6 | -94.3 | -94.3 | dB |
| Error after endpoint fit, eight DC points | 0.43 | 0.43 | 0.43 | 0.43 | 0.57 | 0.43 | 0.43 | LSB |
| Codes at -1.40 V and +1.40 V | 10, 1013 | 11, 1012 | 11, 1012 | 4, 1019 | 16, 1008 | 11, 1012 | 10, 1013 | |
| Model against transistors, largest code difference | 1 | 0 | 0 | 0 | 1 | 1 | 0 | LSB |
| Analog and reference current | 11.64 | 11.96 | 12.67 | 9.87 | 15.52 | 11.91 | 12.42 | uA |
| Logic current, cells without junction or wiring capacitance, a lower bound | 20.6 | 21.2 | 25.3 | 19.1 | 27.6 | 22.8 | 22.6 | uA |
| Comparator decision at 1 mV | 3.53 | 2.40 | 1.81 | 3.09 | 2.15 | 2.16 | 2.92 | ns |
| Comparator input noise, estimate from .noise | 0.346 | 0.366 | 0.252 | 0.247 | 0.351 | 0.314 | 0.289 | mV rms |
| Plates' differential change to the end of integration, or against the decision | 0.071 | 0.039 | 0.080 | 0.019 | 0.018 | 0.052 | 0.047 | mV |
| Plates' common-mode kick | -0.36 | -1.21 | -0.73 | -2.26 | -0.40 | -1.46 | -0.43 | mV |
| Largest plate difference a decision went against (of 100) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0.056 (1) | 0 (0) | 0 (0) | mV |
| Step asymmetry of the 128-unit halves | 0.147 | 0.127 | 0.122 | 0.201 | 0.085 | 0.129 | 0.163 | % |
| Third-order coefficient of the held difference | 0.007 | 0.035 | 0.025 | 0.005 | 0.008 | 0.001 | 0.016 | mV/V3 |
| Smallest boost | 1.35 | 1.33 | 1.67 | 1.33 | 1.66 | 1.51 | 1.50 | V |
| Largest bootstrap terminal difference | 1.89 | 1.84 | **2.123** | 1.94 | **2.164** | 1.978 | 1.97 | V |
| Range-line error at sampling | 0.033 | 0.025 | 0.0085 | 0.022 | 0.017 | 0.015 | 0.021 | mV |
| Range drivers' re-enable after the boosted gate falls | 0.49 | 0.35 | 0.21 | 0.60 | 0.20 | 0.40 | 0.26 | ns |

Every block works at every crossing, and every figure meets its limit except the largest bootstrap terminal difference at the two 1.98 V crossings (in bold), which misses the project's 1.98 V goal by the overshoot of a rail-to-rail edge, as at ff_hot. Both stand in signoff/pending as out of reach, and the cold case is also kept in the converter's configuration as the row bootstrap_stress_cold (ff_hot taken to -40 C). The re-enable margin is thinnest at ff, 1.98 V, 85 C with RC high, 0.20 ns against the 0.1 ns that the project's row holds. The weakest feedthrough, -84.7 dB, is at slow devices with low passives, where the arrays are smallest and the selectors weakest.

## Not characterised

Only sampler_core is drawn. The arrays, drivers, bootstraps and comparator are simulated from their schematics, with 20 fF of estimated routing on each top plate and 2 fF on each bottom-plate line, and the logic's routed netlist carries no extracted wiring. The standard cells are simulated from the kit's SPICE netlists, whose devices carry no junction areas, so the logic current and the figure of merit with the logic are lower bounds. Comparator noise is an estimate from .noise, since ngspice devices are silent in transient.
