# spurtrim-sar datasheet

spurtrim-sar is a 10-bit, 2 MS/s fully differential SAR ADC on SKY130. The input is sampled on the top plates of two binary capacitor arrays by bootstrapped nfet switches, and hold-mode feedthrough through the open switches is cancelled by trimmed off-state replicas driven from the opposite input. The sampling core (both main switches, the replicas and their trim selectors) is drawn in Magic and simulated as its C-only extraction. Every other block is simulated from its schematic with estimated wire loads. Each figure below names the run that made it.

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

## Operation

One conversion takes 16 clock cycles. The switches track in cycles 0 to 3 (125 ns) and open on the rising edge of cycle 4. The comparator decides in the low half of cycles 4 to 13, and each rising edge from cycle 5 on takes one decision and steps the arrays. The first decision is the sign of the held input. The next eight move one half of 128 down to 1 units on each side in opposite directions, and the last moves a single unit on one side. dout is loaded at the edge of cycle 14, and valid is high for that cycle.

The arrays return to mid-scale at the start of every frame. With hold_test high at the frame boundary the switches stay open and the held charge is converted again from mid-scale, so repeated codes of one sample can be averaged for trim. With rst_n low the counter stops, the switches are open and the comparator sits in reset. The boot capacitors start empty, so the first frame after reset is not used.

The trim pins select replica fingers (1, 2, 4 and 8 per side for trim0 to trim3) whose drains are fed from the opposite input. Code 0 leaves every replica on ground, which is the untrimmed converter.

## Characteristics

From the `make signoff` run of 2026-12-20 on this tree (`signoff run signoff/sar_adc.toml`), with sampler_core as its C-only extraction and every other block as its schematic. The DC points are converted by the whole converter on transistors, logic included.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Supply vdda, vddd | 1.8 | 1.62 | 1.98 | V |
| Temperature | 27 | -40 | 85 | C |
| Error after endpoint fit, eight DC points from -1.33 V to +1.33 V | 0.57 | 0.86 | 0.43 | LSB |
| Codes at -1.33, -0.95, -0.57, -0.19 V | 38, 173, 308, 444 | 41, 175, 309, 444 | 33, 170, 306, 443 | |
| Codes at +0.19, +0.57, +0.95, +1.33 V | 579, 715, 850, 985 | 579, 714, 848, 982 | 580, 717, 853, 990 | |
| Codes at -1.40 V and +1.40 V | 13, 1010 | 16, 1007 | 8, 1015 | |
| Analog and reference current at 2 MS/s (vdda plus vref) | 6.90 | 7.27 | 7.78 | uA |
| of which vref | 3.40 | 4.32 | 2.65 | uA |
| Logic current at 2 MS/s (vddd) | 14.3 | 12.4 | 19.4 | uA |
| Power-down current, rst_n low, clock stopped (vdda plus vref) | 6.3 | 1.8 | 848 | nA |
| Comparator decision at 1 mV overdrive | | 1.06 | | ns |
| Comparator offset sigma, 30 fixed seeds | 2.83 | 2.82 | 2.84 | mV |
| Comparator input noise, estimate from .noise | 0.40 | 0.32 | 0.47 | mV rms |
| Range-line error at sampling, 0.99 MHz full-scale tone | 0.009 | 0.009 | 0.005 | mV |
| Range drivers' re-enable after the boosted gate falls below 0.4 V | 0.30 | 0.52 | 0.20 | ns |
| Smallest boost of the sampling switch gate | 1.52 | 1.40 | 1.61 | V |
| Largest terminal difference of a bootstrap device | 1.89 | 1.76 | 2.09 | V |

The logic current is measured over the same nine frames as the analog current, with the testbench's clock buffer on a supply of its own. At tt the converter draws 3.50 uA from vdda, 3.40 uA from vref and 14.3 uA from vddd, 36.9 uW in all with vref at 1.4 V. The power-down current at tt and ss_cold is still falling at the end of the 323 ns of power-down, so those two figures are upper bounds, while ff_hot has settled. At ff_hot it is the subthreshold leakage of the bootstraps (about 490 nA) and the comparator (about 290 nA).

The largest bootstrap terminal difference misses the project's 1.98 V goal at ff_hot, where vdda itself is 1.98 V and the edges of the bootstrap's inverters overshoot their rails. The row is shown out of reach by four recorded attempts and stands in signoff/pending. At ff_hot taken to -40 C the same figure is 2.11 V.

![DC transfer](plots/dc_transfer.png)

The feedthrough and DC plots are written by doc/plots/plots.tcl (`make plots`) from the logs of the signoff run named above.

## Feedthrough before and after trim

Hold-mode feedthrough at the held top plates, loaded by the arrays, with a 1 MHz 2.8 Vpp differential input, from the feedthrough bench of the same run on the extracted core. Code 0 selects no replica and is the converter before trim. The best code is 8 at every corner, with a single minimum against code.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0, before trim | -59.5 | -61.7 | -57.1 |
| 1 | -60.6 | -62.9 | -58.2 |
| 2 | -62.0 | -64.3 | -59.6 |
| 3 | -63.6 | -65.8 | -61.2 |
| 4 | -65.4 | -67.6 | -63.0 |
| 5 | -67.9 | -70.1 | -65.5 |
| 6 | -71.4 | -73.6 | -69.0 |
| 7 | -77.4 | -79.4 | -75.0 |
| 8, after trim | -95.8 | -89.5 | -93.8 |
| 9 | -78.7 | -80.7 | -76.2 |
| 10 | -72.0 | -74.2 | -69.5 |
| 11 | -68.3 | -70.6 | -65.9 |
| 12 | -65.9 | -68.2 | -63.4 |
| 13 | -63.9 | -66.1 | -61.4 |
| 14 | -62.2 | -64.5 | -59.8 |
| 15 | -60.8 | -63.1 | -58.4 |

All figures are in dB. The same trim, seen in the whole converter with hold_test, is in the next section.

![Feedthrough against trim code](plots/feedthrough.png)

## Test pin

The test_pin bench runs the whole converter on transistors (same run). It samples +10 mV, holds three frames with hold_test high at trim code 8 while the input steps to -1.40 V, +1.40 V and -1.40 V, switches the trim pins to code 0 with the input back near zero and holds two more frames with the same steps, then releases hold_test with a new input of -0.95 V. The held top-plate difference is read at the end of cycle 3 of every held frame, where the array is back at its initial state.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Codes: sampled, held at code 8 (three frames), held at code 0 (two frames) | 515; 515 515 515; 515 516 | 515; 515 515 515; 515 516 | 515; 515 515 515; 515 516 | |
| Change of held difference per volt of input step, code 8 | -95.1 | -98.8 | -92.4 | dB |
| The same at code 0 | -59.3 | -61.6 | -56.9 | dB |
| Code of the released frame at -0.95 V (ideal 164.6) | 173 | 175 | 170 | |

The held codes stay within 1 LSB at code 0 too, since a full-scale step there moves the held difference by about half an LSB, so the dB figure and not the codes tells a trimmed core from an untrimmed one. The released frame lands 5 to 10 LSB above the ideal code, as the reach of the array above 1.4 V sets. The held difference drifts by about 0.07 mV a frame at every corner, so the code 8 figure takes the +1.40 V frame against the mean of the two -1.40 V frames around it.

## Layout of the sampling core

sampler_core is drawn by layout/sampler_core.tcl (`make layout`) from the kit's nfet_01v8 and pfet_01v8 generators, and measures 52.0 x 20.4 um (1059.8 um2). Each half, P on the left and N mirrored on the right, has a top-plate bus with a matched row on each side. The main switch sits below it (8 units) and the replicas above it (15 units in the order 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8, where each number is the weight of the bit that the unit belongs to). A unit is one feed stripe between two top-plate stripes, two fingers of W 0.5 um and L 0.15 um, so neighbouring units share only top-plate stripes and no two bits share a drain. Dummies with every terminal on vss close both ends of each row.

The gates join in a poly bar on the side away from the bus, and the feeds leave on that side too, so only the top-plate straps face the bus. A shield line (vss above the replicas, the main switch's gate below it) sits nearest each row, and the switched feed lines run behind it, so every unit sees the same surroundings. Beyond the rows the own input runs along the bus, and an unswitched line of the opposite input, taken before the selectors, mirrors it on the other side. The selectors and trim inverters sit above the replica row.

From the `signoff run signoff/sampler_core.toml` of the same `make signoff` (DRC in KLayout and Magic, LVS in Netgen and C-only extraction all pass), the core_coupling bench gives these couplings from each feed to its top plate, equal on both halves to within 0.01%.

| Coupling | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Bit 0 (1 unit) | 0.186 | 0.186 | 0.186 | fF |
| Bit 1 (2 units) | 0.377 | 0.374 | 0.377 | fF |
| Bit 2 (4 units) | 0.738 | 0.727 | 0.738 | fF |
| Bit 3 (8 units) | 1.468 | 1.424 | 1.468 | fF |
| Best code of the core alone, and its feedthrough | 8, -94.1 dB | 7, -76.5 dB | 8, -93.1 dB | |

A C-only extraction of the core (`signoff extract signoff/sampler_core.toml sampler_core`) gives 1.495 fF from each input to its own top plate through the main switch and 0.202 fF on each mirror line. At ss_cold the selectors' minimum transmission gates are nearly off with both inputs at 0.9 V (1.86 Mohm), so bit 3 reads 3% low and the core alone, which sits at 0.9 V in that bench, trims only to -76.5 dB. In the converter's bench the inputs swing by 0.7 V about mid-supply and the same corner trims to -89.5 dB.

![Layout of sampler_core](plots/sampler_core_layout.png)

The layout plot is written by doc/plots/layout_png.py with KLayout's Python module from build/layout/sampler_core.gds.

## Crossed corners

The locked corners cross process, supply and temperature in one direction only. `make crossings` (sweeps/crossings.toml, which CI does not run) runs each block's shortest bench at seven crossings that the specification's ranges of 1.62 to 1.98 V and -40 to 85 C allow, holding each figure to the same limits. The figures below are from its run of 2026-12-20 on this tree, with sampler_core extracted and the other blocks as schematics. Passives are typical unless named.

| Parameter | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C | ff, 1.98 V, -40 C | ss, 1.62 V, -40 C, RC low | ff, 1.98 V, 85 C, RC high | sf, 1.8 V, 27 C | fs, 1.8 V, 27 C | Unit |
|---|---|---|---|---|---|---|---|---|
| Feedthrough, code 0 | -59.5 | -59.5 | -59.5 | -57.1 | -61.7 | -59.5 | -59.5 | dB |
| Feedthrough, best code (8 at every crossing, one minimum) | -96.0 | -96.3 | -95.4 | -84.8 | -98.5 | -95.8 | -95.9 | dB |
| Error after endpoint fit, eight DC points | 0.71 | 0.57 | 1.00 | 1.14 | 0.43 | 0.57 | 0.71 | LSB |
| Codes at -1.40 V and +1.40 V | 12, 1011 | 13, 1010 | 15, 1009 | 5, 1018 | 18, 1005 | 14, 1009 | 12, 1011 | |
| Analog and reference current | 6.68 | 7.27 | 7.08 | 5.42 | 9.67 | 6.76 | 7.01 | uA |
| Logic current | 13.0 | 14.6 | 16.6 | 12.4 | 19.4 | 14.3 | 14.7 | uA |
| Comparator decision at 1 mV | 1.02 | 0.74 | 0.55 | 1.06 | 0.57 | 0.67 | 0.81 | ns |
| Comparator input noise, estimate from .noise | 0.43 | 0.47 | 0.35 | 0.32 | 0.47 | 0.43 | 0.38 | mV rms |
| Smallest boost | 1.36 | 1.34 | 1.68 | 1.34 | 1.68 | 1.52 | 1.51 | V |
| Largest bootstrap terminal difference | 1.71 | 1.70 | **2.11** | 1.76 | **2.07** | 1.92 | 1.91 | V |
| Range-line error at sampling | 0.011 | 0.008 | 0.009 | 0.010 | 0.007 | 0.005 | 0.011 | mV |
| Range drivers' re-enable after the boosted gate falls | 0.47 | 0.33 | 0.19 | 0.53 | 0.20 | 0.36 | 0.25 | ns |

Every block works at every crossing, and every figure meets its limit except the largest bootstrap terminal difference at the two 1.98 V crossings (in bold), which misses the project's 1.98 V goal by the same overshoot of a rail-to-rail edge as at ff_hot. The cold case is kept in the converter's configuration as the row bootstrap_stress_cold (ff_hot taken to -40 C), and both stand in signoff/pending as out of reach. The re-enable margin is thinnest at ff, 1.98 V, -40 C, 0.19 ns against the 0.1 ns that the project's row holds. The weakest feedthrough, -84.8 dB, is at slow devices with low passives, where the arrays are smallest and the selectors weakest.

## Not yet characterised

The real-number model, modelled SNDR, the production trim, full-code INL and DNL, feedthrough over temperature with the code trimmed at 27 C and the logic's place and route are not built yet, and stand in signoff/pending. Only sampler_core is drawn. The arrays, drivers, bootstraps, comparator and logic are simulated from their schematics, with 20 fF of estimated routing on each top plate and 2 fF on each bottom-plate line.
