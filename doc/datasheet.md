# spurtrim-sar datasheet

spurtrim-sar is a 10-bit, 2 MS/s fully differential SAR ADC on SKY130. The input is sampled on the top plates of two binary capacitor arrays by bootstrapped nfet switches, and hold-mode feedthrough through the open switches is cancelled by trimmed off-state replicas driven from the opposite input. Every figure below is from ngspice on the schematic, with estimated wire loads and estimated switch strap capacitors, and names the run that made it. Nothing is drawn or extracted yet.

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

From `signoff run signoff/sar_adc.toml` (the run of `make test`), schematic with estimated wire loads and strap capacitors. The DC points are converted by the whole converter on transistors, logic included.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Supply vdda, vddd | 1.8 | 1.62 | 1.98 | V |
| Temperature | 27 | -40 | 85 | C |
| Error after endpoint fit, eight DC points from -1.33 V to +1.33 V | 1.0 | 0.43 | 0.43 | LSB |
| Codes at -1.33, -0.95, -0.57, -0.19 V | 39, 173, 308, 444 | 41, 175, 310, 444 | 34, 170, 307, 443 | |
| Codes at +0.19, +0.57, +0.95, +1.33 V | 579, 715, 850, 984 | 579, 713, 848, 982 | 580, 716, 853, 989 | |
| Codes at -1.40 V and +1.40 V | 14, 1009 | 17, 1006 | 10, 1013 | |
| Analog and reference current at 2 MS/s (vdda plus vref) | 6.85 | 7.20 | 7.80 | uA |
| of which vref | 3.40 | 4.32 | 2.65 | uA |
| Comparator decision at 1 mV overdrive | | 1.06 | | ns |
| Comparator offset sigma, 30 fixed seeds | 2.83 | | | mV |
| Comparator input noise, estimate from .noise | 0.40 | 0.32 | 0.47 | mV rms |
| Range-line error at sampling, 0.99 MHz full-scale tone | 0.006 | 0.010 | 0.004 | mV |
| Smallest boost of the sampling switch gate | 1.56 | 1.43 | 1.65 | V |
| Largest terminal difference of a bootstrap device | 1.89 | 1.76 | 2.07 | V |

The largest bootstrap terminal difference misses the project's 1.98 V goal at ff_hot, where vdda itself is 1.98 V and the edges of the bootstrap's inverters overshoot their rails. It stands in signoff/pending.

## Feedthrough before and after trim

Hold-mode feedthrough at the held top plates, loaded by the arrays, with a 1 MHz 2.8 Vpp differential input, from the feedthrough bench of the same signoff run. Code 0 selects no replica and is the converter before trim. The figures use the estimated strap capacitors of the schematic, and will be replaced by those of the extracted core.

| Corner | Before trim (code 0) | Code 8 | Code 9 | After trim (code 10) | Code 11 | Code 12 | Code 15 |
|---|---|---|---|---|---|---|---|
| tt | -61.0 dB | -73.5 dB | -78.1 dB | -88.1 dB | -86.7 dB | -77.6 dB | -68.2 dB |
| ss_cold | -63.2 dB | -75.7 dB | -80.1 dB | -89.3 dB | -88.6 dB | -79.9 dB | -70.5 dB |
| ff_hot | -58.6 dB | -71.1 dB | -75.7 dB | -85.8 dB | -84.2 dB | -75.2 dB | -65.8 dB |

The best code is 10 at every corner, with a single minimum against code.

![Feedthrough against trim code](plots/feedthrough.png)

![DC transfer](plots/dc_transfer.png)

The plots are written by doc/plots/plots.tcl (`make plots`) from the logs of the signoff run named above.

## Not yet characterised

The figures above come from the schematic, where the feedthrough that the replicas cancel is an estimate (0.12 fF per finger). Feedthrough from the extracted core, the real-number model, modelled SNDR, the production trim and the logic's place and route are not built yet, and stand in signoff/pending.
