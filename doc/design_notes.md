# Design notes

Each entry is a design failure met while building the converter, with its cause and the fix. Figures name the run that made them.

## Range lines lag the input at mid-scale (cdac_drivers)

The range halves (hi4 and lo4, 16 units each) were first tied to vin through transmission gates with the pfet in a vdda well. A scratch run at ss_cold (one line with its 16 units into a 1.4 pF top plate, a 0.99 MHz tone of 0.9 V ± 0.7 V through 100 ohm, ngspice transient, schematic) showed the line up to 100 mV away from vin near 0.8 V. There both devices have under 0.1 V of overdrive, with the body effect on top, so the gate turns into a large resistor exactly where the tone is fastest. The error depends on the level and reaches the top plate scaled by about 32/512, which is far above the distortion budget.

Fix: each range line is tied to vin by an nfet whose gate is that side's boosted gate from the bootstrap, so its Vgs stays near vdda over the whole range. The same scratch run with this nfet, its gate driven by a behavioural vin + 0.9 vdda, gave ±0.1 mV. With the real bootstrap, the range_tracking bench of the whole signoff run gives at most 0.010 mV (ss_cold) at the sampling instant. The tri-stated range drivers come back through a delay of four inverters. A scratch run of one bootstrap and one cdac_drivers at a 1.6 V input put that re-enable 0.64 ns (ss_cold), 0.34 ns (tt) and 0.21 ns (ff_hot) after the boosted gate has fallen below 0.4 V, so the margin is thinnest at ff_hot. The range_tracking bench now prints this margin (reenable_margin_ns), counting the earlier of the two enables of each side, and a project row holds it to 0.1 ns at every corner.

## Boosted gate drained at low inputs (bootstrap)

The node between the two hold pull-down nfets was first tied to vin while tracking, by an nfet gated from the boosted gate. The upper pull-down has its gate at vdda, so at vin = 0.2 V it had 1.6 V of Vgs and conducted. A hand run at tt (one bootstrap, eight main-switch fingers as load, vin = 0.2 V through 100 ohm, 125 ns of tracking) left the gate at 1.084 V, only 0.88 V above vin, and the main switch at 815 ohm. Current ran from vdda through the charge pfet, the boot capacitor, the pass pfet, the gate, the upper pull-down and the tie into vin.

Fix: the middle node is tied to vdda through a pfet driven by the inverse of sample, so the upper nfet stays off at every input and never sees more than vdda. The same run then gave a gate of 1.865 V (1.665 V of boost) and 115 ohm. The bootstrap bench keeps this as a row (bootstrap_boost).

## Bootstrap devices past 1.98 V (bootstrap)

The first cut saw 3.4 V from gate to body on the nfets whose gate is boosted, because their body was at vss. These nfets now sit in isolated p-wells tied to the boot capacitor's bottom node, and the upper pull-down's body is its middle node, which needs deep n-well in layout. The main switch still sees vin plus vdda from gate to body, but across an inverted channel, which the stress bench does not count. The bottom node then dipped to -0.5 V at both sample edges, because the gate drew its charge from the boot capacitor while the bottom node was being released, and the pass pfet drained the top node into the falling gate. A second bottom pull-down on a delayed sample inverse and a pass pfet cut from 4 um to 1 um keep the dip under 0.1 V, with the gate still falling in 0.18 ns. A long-channel delay inverter was kicked from -0.6 V to 2.3 V by coupling, so its output node carries a 20 fF MIM load.

## Comparator repeated its last decision (comparator)

With a NAND set-reset latch driven straight from the StrongARM's latch nodes, +1 mV and -1 mV gave the same answer. The NAND gates load the two latch nodes unequally, depending on the state they hold. Identical inverters now sit between the latch nodes and a NOR latch, so both directions see the same load and decide in the same time.

## Comparator offset above target (comparator)

The first sizing gave an offset sigma of 5.5 mV over 4 samples at tt, because the latch devices were at minimum length and a 4 um tail gave the input pair a high overdrive, so the integration gain was low. The latch devices went to L = 0.3 um and the tail to W = 1 um. The comparator_offset bench then gave 2.83 mV over its 30 fixed-seed samples at tt.

## Noise estimate at the wrong operating point (comparator)

With clk held high, the DC solution of the StrongARM is its metastable point, with the input pair in triode (Vds of 25 mV), so .noise gave a meaningless figure. The noise bench now runs a frozen copy of the integration phase with the x nodes held at vdd - 0.25 V and the y nodes at vdda through 1 mH inductors (1 H stalled the transient with "timestep too small"). A .save line in the deck also emptied the noise plots, so the saves are made inside the control block and cleared before the noise analysis.

The slow tail of the comparator first spends up to a nanosecond falling on its own capacitor while the x nodes stay up, and the bench took the integration time from the clock edge, which counted that dead time and read 0.33 mV instead of 0.52 mV at ff_hot. The integration now starts when the x nodes have fallen 20 mV below the supply. The comparator as it was before the slow tail reads 0.571 mV at ff_hot by the same rule, against the 0.475 mV printed before.

## Logic larger than needed (sar_logic)

The first synthesis gave 152 cells, because abc picked lpflow isolation cells and size-0 cells. Both are excluded in the synthesis script. Each N-side half is the complement of a P-side half at every step (n_lo = !p_hi, n_hi = !p_lo), so one flop and an inverter serve both. dout loads on its own gated clock at the edge of cycle 14, which removed ten multiplexers. Storing which halves were lowered and which were raised lets every array flop reset to 0, so dfrtp_1 replaced dfstp_1. The netlist now has 123 cells and 1506 transistors.

## comp_clk left high in power-down (sar_logic)

The clock-gate latch holds its last value if clk stops low, so comp_clk could stay high with rst_n low and the comparator would draw current. comp_clk is now the gated clock ANDed with rst_n, and the logic test stops the clock during reset to catch it.

## Each whole-converter run simulated twice (dc_sweep)

The first dc_sweep took 17 CPU minutes at tt. A deck with both a .tran card and a run command in its control block is simulated twice by ngspice in batch mode, once for the control block and again for the card. The control blocks of dc_sweep and range_tracking now end with quit.

## Codes moved by a loose reltol (dc_sweep)

To save time the whole-converter run was tried with reltol = 1e-3, with the other solver settings as now. At tt it gave 127 (0001111111) for -0.95 V where reltol = 1e-4 gave 173, so the third decision went the wrong way, and other points moved by up to 6 LSB. We did not trace which node's error flipped it. dc_sweep stays at reltol = 1e-4, with KLU and device bypass for speed, and dc_sweep_tight reruns it at 1e-5. At ss_cold all ten codes of the tight run (33 CPU minutes) equal those of dc_sweep at 1e-4.

## Bootstrap terminal difference at ss_cold and ff_hot (bootstrap)

After the fixes above the bootstrap bench still gave 2.020 V at ss_cold (gate to middle) and 2.133 V at ff_hot against the 1.98 V goal, with 1.916 V at tt. At ss_cold the upper hold nfet, whose gate is at vdda, only starts to conduct once the middle node is a threshold below vdda, while the boosted gate is still at vin plus the boost, so its drain-source sees vin + boost - vdda + Vt. At ff_hot a long-channel delay node was kicked 0.15 V past the rails by its own channel charge. The attempts, each run at the corners shown (signoff sim of the bootstrap bench, or the same deck by hand with the candidate circuit):

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | middle node pulled down two gate delays after the bottom node; delay inverter L 1 to 0.5 um into 40 fF | not run | 1.921 V | 2.201 V |
| 2 | pass pfet 1 to 2 um, bottom pull-down 4 to 2 um, since the gate lagged the top node by 0.5 V | not run | 1.847 V | 2.164 V |
| 3 | the series stack replaced by a NOR of sample and its delayed copy, driving one lower nfet, since the stack's inner node rose above vdda | not run | 1.814 V | 2.077 V |
| 4 | NOR pfets swapped | 2.071 V | 1.873 V | not run, reverted |
| final | attempt 3 with the delayed copy's inverter at 2/1 um, since the NOR output kicked it to -0.19 V | 1.890 V | 1.757 V | 2.069 V |

tt and ss_cold now meet the goal. ff_hot still misses at 2.069 V, and the cause is common to every rail-to-rail node: at ff_hot vdda is itself 1.98 V, and each inverter output overshoots its rail by 20 to 90 mV at an edge (the first cut already had 22 node pairs above 1.96 V there, sampleb 2.023 V among them). Wider devices add coupling and holding strength in the same proportion, so the overshoot stays. The row stays open with its best figure. It now carries these four attempts as its out-of-reach records (doc/attempts/). With the drawn core in place of the schematic one the signoff run gives 2.087 V at ff_hot, and the crossed-corner runs give 2.108 V at ff, 1.98 V, -40 C, the same mechanism with sharper cold edges.

Note that the switch now opens 120 to 170 ps later, and the difference in that time between 0.2 V and 1.6 V inputs grew from about 28 ps to 53 ps at ss_cold. Grounding the bottom node first also shorts vin to ground for a moment through the input nfet, so a 1.6 V input through 100 ohm dips to 1.53 V at switch-off at ss_cold. dc_sweep and the feedthrough bench include this.

## Feed lines nearest the rows (sampler_core layout)

In the first cut of the drawn core each switched feed line ran nearest its own replica row, bit 1's at 1.95 um from it. A C-only extraction (`signoff extract signoff/sampler_core.toml sampler_core`) gave per unit 0.187, 0.213, 0.188 and 0.184 fF for bits 0 to 3 against 0.197 fF for a main unit, so code 8 fell 0.10 fF short of the main switch and bit 1 did not scale with its weight. A line that couples to the row adds to its own bit alone, which is the hazard that gives the trim curve several minima.

Fix: a shield line now sits nearest each row (vss above the replicas, the gate net below the main switch), and the feed lines run behind it. The main input's line mirrors bit 3's. The extraction of the final core gives 0.186, 0.377, 0.738 and 1.468 fF for bits 0 to 3 on both halves (about 0.185 fF a unit) and 1.495 fF for the main switch, so code 8 is within 0.027 fF of it. Each mirror line of the opposite input couples 0.202 fF, the same as the own input line beside it.

## DRC on the first drawn core (sampler_core layout)

Four rules failed on the way to a clean core, each in the script's own wiring rather than the kit's generators. The wells that the generator draws around each pfet stuck out below the drawn well and left 0.36 um gaps (nwell.2a), so the drawn well now starts 1.35 um below the pfets. The two input routes came within 0.13 um of each other at a via pad (met2.2), so the second route moved up 0.6 um. The via pads on the inverted trim lines did not fit a 0.5 um pitch (met2.2), so the pitch is 0.52 um. At bit 3's pfet gate a narrow strap joined two pads 0.065 um apart and left a notch (met1.2), so that strap is 0.29 um wide.

## Selector nearly off near mid-supply at ss_cold (sampler_core)

The minimum transmission gates that feed the opposite input to the replicas have little overdrive at 0.9 V on a 1.62 V supply. In the core-alone bench (`signoff run signoff/sampler_core.toml`, extracted, .ac at 1 MHz with both inputs at 0.9 V) the gate is 30 kohm at tt, 5.2 kohm at ff_hot and 1.86 Mohm at ss_cold. At ss_cold that puts the feed node's corner near 7 MHz, about 8 degrees of phase at 1 MHz, which no trim code removes, so the best core-alone figure there is -76.5 dB at code 7 against -94.1 dB at tt, and bit 3 reads 3% low. The converter's feedthrough bench, whose inputs swing by 0.7 V about mid-supply, gives -89.5 dB at ss_cold because the gate is strong over most of the swing. Both meet the specification's -72 dB, and the selectors are left at minimum size for now. A wider gate would cut the phase error in proportion only until its own junctions dominate the feed node.

## Power-down current set by leakage at ff_hot (test_pin)

The power-down row passed at every corner, but with little margin at ff_hot: the test_pin bench gave 848 nA against 1000 nA, where tt gave 6.3 nA and ss_cold 1.8 nA. A scratch run at ff_hot with rst_n low from the start and vdda split by block gave 486 nA in the two bootstraps, 286 nA in the comparator, 74 nA in the array drivers' vdda part, 0.1 nA in sampler_core and 0.4 nA from vref. It was the subthreshold leakage of minimum-length devices that sit off across the whole supply in hold, about 56 nA per um of pfet at ff_hot. The row is now 250 nA at every corner, and the devices off the speed paths changed:
- Bootstrap: the pass, middle-tie, pulldelay and new cut pfets went to L = 0.18 um, about 40 times less leakage at ff_hot. Both bootstraps leak 12.3 nA at ff_hot in a scratch deck (one bootstrap with its load, sample low, mean of the last 100 ns of 400 ns), against 502 nA before.
- Comparator: the output inverters' pfets take their supply through a header that is off in reset, because a longer inverter pfet moves the trip point and cost 0.11 to 0.30 ns. The set-reset latch's pfets driven by the other output are at L = 0.2 um. 5.1 nA at ff_hot, against 287 nA.
- Drivers: the last re-enable pull-up is stacked, 2.4 nA at ff_hot against 74.8 nA.

test_pin at ff_hot then gave 22.4 nA (`signoff sim`, schematic blocks, extracted core), and 23.4 nA in the CI run of commit 97a112b with the input cut's reset stack, against 2.9 nA at tt and 2.4 nA at ss_cold. At tt and ss_cold the comparator's tail capacitor still recharges slowly in reset, as 1/t, so those figures are upper bounds.

## Held difference drifts in held frames (test_pin)

In the held frames of the test_pin bench the top-plate difference moved by 0.07 to 0.08 mV a frame at every corner, with the input stepping between -1.40 V and +1.40 V. Over the 128 conversions a code of the production trim that would reach about 3 LSB. The rate did not change with corner, so it was unlikely to be leakage. Four `signoff sim` runs of the bench at tt, each with one solver setting changed, traced it (the held difference of frames 2 and 4, both at -1.40 V and two frames apart):

| Solver settings | Drift a frame |
|---|---|
| reltol 1e-4, device bypass on, trtol 20 (the bench as it was) | 0.074 mV |
| trtol 7 | 0.082 mV |
| reltol 1e-5 | 0.005 mV |
| device bypass off | 0.002 mV |
| reltol 1e-5, bypass off, trtol 7 | 0.001 mV |

So the drift was the solver's, from device bypass. Bypass skips a device's evaluation while its terminal voltages move little, which on a floating plate leaves a small charge error at each of the frame's steps, always with the same sign because every held frame repeats the same decisions. The comparator's kick is not its cause. The bench now runs with bypass off, which cost no time (57.9 s against 57.5 s of analysis), and the feedthrough bench already had it off for the same reason. The bench still takes the +1.40 V frame against the mean of the two -1.40 V frames around it. dc_sweep and the transistor sequence keep bypass on for the routed logic's sake, where it can move a held plate by up to about 0.07 mV within a frame, a tenth of the 0.5 mV that the decision check allows.

## Held difference compressed near full scale (sampling network)

The held top-plate difference fell short of its linear value by 4.7 mV at ±1.4 V at tt, about 1.7 LSB. The model's staircase block run and a co-simulated run of dc_sweep's sequence with the top plates saved both showed it, and the model fitted it as a cubic in the sampled difference (a3 of -1.24e-3 at tt, -1.51e-3 at ss_cold, -1.09e-3 at ff_hot, V per V cubed), about -64 dBc of third harmonic at full scale. Variants of the staircase run traced it: with 1 ohm sources in place of 100 ohm, or an ideal gate drive in place of the bootstraps, the cubic was 25 to 100 times smaller. The bootstrap grounded its bottom node while the input nfet, whose gate was the boosted gate, still conducted, so each input was pulled towards ground through its source impedance as the switch opened, by an amount that depended on its level. Pulling the gate down first would not have been enough, because the pass and charging pfets would then have emptied the boot capacitor out of vin while the switch still conducted.

Fix: the input nfet now has a gate of its own in the floating domain and is turned off first. A small latch supplied by the top and bottom nodes is kicked by sample through two MIM capacitors of 7 fF and 9 fF, and its output cuts the input nfet as tracking ends. A cascoded stack resets it outright as tracking starts (see the note on the input cut stuck through tracking). Only then does pulldown ground the bottom node, and the bottom node, the top node and the gate fall together through the pass pfet, which stays on. Currents inside the floating domain draw nothing from vin, and the gate stays within the boost of the top node, so there is no window between the switch opening and the stress limit to time. This departs from the order in the plan (cut the pass and charging pfets, pull the gate down, then release the bottom node from the gate's level), which would still have fed several fC of the gate's coupling to the floating domain out of vin. The rule is the same: while the main switch conducts, vin supplies only the switch's own capacitances. The input nfet went from 2 um to 0.42 um, because its junction to the bottom node's p-well and its overlap are what vin still feeds. The kick capacitors load the top node, so the boot capacitor went from 0.3 pF to 0.4 pF to keep the boost.

| Figure, schematic bootstrap, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| a3 of the staircase, before (`signoff sim`) | -1.24e-3 | -1.51e-3 | -1.09e-3 |
| a3 of the staircase, bootstrap changed alone (`signoff sim`) | -3.1e-5 | -7.5e-6 | -5.8e-6 |
| a3 of the staircase, every change of this step (CI run of commit 97a112b) | +2.6e-5 | +8.0e-6 | -6.2e-5 |
| Charge through the bootstrap's vin pin, pull-down edge to gate at vin + 0.4 V (CI) | 0.43 fC | 0.41 fC | 0.40 fC |
| The same from sample's falling edge, the cut included (CI) | 1.59 fC | 1.59 fC | 1.48 fC |
| Largest terminal difference of a bootstrap device (CI) | 1.975 V | 1.910 V | 2.101 V |
| Smallest boost (CI) | 1.51 V | 1.38 V | 1.60 V |

The window of the charge row ends at vin + 0.4 V because a dc sweep of one main-switch finger needs at least 0.66 V of gate drive for 100 nA W/L at 50 mV (ff_hot, vin = 0.2 V), so the switch has opened by then at every corner. The measurement was checked in a copy of the bench at tt: a 20 uA pulse of 101 ps inside one window raised that window's charge by 2.02 fC, a -30 uA pulse gave its magnitude, and an unreachable threshold printed every window as missing and the figure as 1e15 fC. The sampling instant now differs by 56 to 60 ps between 0.2 V and 1.6 V inputs (50 ps before at ss_cold).

Variants that failed on the way, each in a copy of the bootstrap bench:
- A symmetric latch of minimum devices kicked by sample and its inverse absorbed the kick at the start of tracking (its node reached only 0.19 V), so the input nfet never turned on again and nothing tracked.
- Keepers of L = 4 um gated by pgate cancelled the kick with their 14 fF of channel.
- A latch cleared through the hold and kicked by sample at both edges gave a cubic of 5.6e-6 at tt, but sample's rise drove cutb 2.59 V above the top node.
- A kick driver with no edge at the start of tracking (a pass gate on lateb) left its node weakly held, and the falling domain dragged it to -0.8 V (2.59 V of stress).
- The cut driven from a local two-gate copy of sample came after the pull-down, and vin fed 3.6 to 6.7 fC.
- The main kick on the top-side node was too slow, with 1.0 to 1.3 fC.
- The bottom pull-down on an inverter of its own put 2.12 to 2.15 V between release and bottom at ff_hot.
- The middle tie left on sampleb after the bottom pull-down moved to pulldown let the middle node float and reach 2.149 V against pulldown at ff_hot, so the tie now shares pulldown. At L = 0.25 um the tie and the pulldelay pfet lifted it to 2.137 V, so they are at L = 0.18 um.
- A cutb kick capacitor of 1.5 um gave 2.08 V between cutb and sample at tt.
- Three boot units of 100 fF left 1.32 V of boost at ss_cold, because the kick capacitors load the top node. The capacitor is now three units of 133 fF.

## Comparator decisions in the converter differ from its bench (comparator, cdac_drivers)

In a co-simulated run of dc_sweep's sequence at tt with the top plates saved, 8 of 100 decisions went against the plate difference read 0.2 ns before comp_clk rose, by up to 2.16 mV, all among the last three of a frame. The comparator_offset bench, whose inputs are driven through 100 ohm, showed no such memory, and the comparator's internal nodes started every evaluation alike. The cause was outside it. At the start of evaluation the tail fell from 0.40 V to 0.09 V within 50 ps and the pair's gate charge left both floating plates at once, about 9 to 15 mV of common-mode kick. The bottom-plate lines followed that fast kick through their capacitors far more where pfets held them at vref (1.4 V of gate drive, holes, 3.1 times the nfet's on-resistance on a 128-unit line at tt) than where nfets held them at ground. So the plate whose side had more halves at vref moved about twice as far, a differential error during the decision that grew with the code's distance from mid-scale. That also explains why the model's gain fell short of the transistors' at the ends of the range.

A new bench (plate_kick) holds the control words static at a full-scale code, every P half at vref and every N half at ground, with the plates floating at equal levels, and prints the largest change of the plates' difference in the first nanosecond of evaluation. A first evaluation and its reset run before the measured one, because from the operating point the tail starts near 0.7 V instead of the 0.4 V that reset leaves. Replaying the measured tail and x waveforms into the input pair alone at tt split the kick: the pair turning on as the tail falls gives 3.0 fC within 50 ps and on its own the whole fast peak, the x lift -0.4 fC, the later x discharge 5.3 fC over 0.1 to 1 ns, and the tail nfet's gate edge 0.01 fC.

Fix, in both blocks, since their effects multiply:
- Comparator: the tail is a weak 0.42/0.4 um nfet loaded by a 50 fF MOS capacitor, so it falls over about half a nanosecond and the pair's charge leaves the plates slowly enough for the lines to hold. Cascodes keep the x lift and the x fall off the pair's overlap. The latch went to L = 0.2 um, which won back 0.15 ns.
- Drivers: every pfet now has its nfet's on-resistance, and the nfets are built from 0.42 um fingers, which move with the corners like the pfet (+11% and -9%, where a wide nfet moves under 2% and the pfet +22% and -14%). The on pfet's channel holds its line through its gate by about 8 fF more than the nfet's on a 128-unit line, so a pfet gate capacitor from each line to vref, inverted only while the line is at ground, makes that up. The 128-unit half now settles to 0.25 LSB in 1.4 ns at ss_cold instead of 4.2 ns, and its control input has 15.4 fF instead of 6.8 fF.

| plate_kick, largest differential change in the first ns, `signoff sim` | tt | ss_cold | ff_hot |
|---|---|---|---|
| before | 9.01 mV | 8.66 mV | 9.08 mV |
| comparator changed alone | 1.10 mV | 1.20 mV | 1.07 mV |
| drivers changed alone | 0.19 mV | 0.38 mV | 2.18 mV |
| both | 0.012 mV | 0.050 mV | 0.025 mV |
| both, with the tail held at vdda in reset, CI run of commit 97a112b | 0.034 mV | 0.082 mV | 0.063 mV |

In the same CI run the co-simulated DC sequence decided against the plates twice in 100 decisions at ff_hot, by at most 0.133 mV, and never at tt or ss_cold. With the drivers alone, ff_hot was set by the old comparator's decision kickback about 0.5 ns after the edge. The same bench with the codes swapped flipped the sign and kept the size at every corner. The matching rests on the sign-off corners pairing low vdd with cold. At ff, 1.98 V, -40 C the ratio of the on-resistances is 1.43 and at ss, 1.62 V, 85 C it is 0.69, against 4.36 and 2.34 before, which `make crossings` has not yet run.

Variants that failed, each plate_kick at tt, ss_cold and ff_hot:
- Comparator: a tail gate ramped by a weak pfet still switched the current on late and steeply (3.0 mV within 3 ns at 3.27 ns of delay); a weak tail alone gave 2.83 mV; cascodes on the old tail 7.35 mV, because the fast part is the tail's fall and not x; a pair of 4/0.8 um at the same area 8.3 mV; wider pairs of 12/0.27 and 16/0.2 um 1.03 mV, not worth the capacitance; a 4 x 4 um tail capacitor 0.79 mV, but it left the tail at 0.345 V in reset and added 3.3 fF of input capacitance.
- Drivers: a pre-inverter supplied from vref in front of each driver, matched at tt, gave 1.44, 0.82 and 2.60 mV, because the on-resistance ratio spreads more over the corners with vref on both gates (±28%) than with the logic's vdd levels (±20%). Pfets widened to match at tt gave 1.26, 0.52 and 2.21 mV, with 1.26 mV of code-dependent kick left at the fast edge from the channel capacitance difference. Today's pfets with weakened nfets gave 0.97, 1.56 and 4.00 mV, because the lighter plates took a larger common-mode kick. Nfets lengthened to L = 0.42 um moved the wrong way with the corners (-13% and +9%). Fingers without the gate capacitors left a code-dependent 0.59, -0.35 and 0.86 mV.

## Whole-converter runs over the CPU budget (test_pin, model_match)

With the model's benches, CI would have needed about 250 CPU minutes. In a 2-frame profile of dc_sweep at tt, the logic's 1506 transistors took most of the time: the co-simulated sequence, with sar_logic in Icarus through d_cosim and every analog block on transistors, gave exactly dc_sweep's ten codes at tt, ss_cold and ff_hot in about 185 CPU seconds a corner against 1576 to 1748 s. So test_pin and model_match run the logic that way, and dc_sweep keeps the logic's transistors. At tt the co-simulated test_pin gave the same codes as the transistor one, a held feedthrough of -94.2 dB against -95.1 dB and a power-down current of 6.25 nA against 6.27 nA. dc_sweep dropped its two range points, which the co-simulated sequence converts for the reach rows, takes at most 4 ns steps between edges, which saved a tenth in a 3-frame run, and runs its eight points as two ngspice processes of five frames at once, each after its own warm-up frame. The CI run of commit a5eb8db gave the same eight codes as before at every corner. Three traps of d_cosim with Icarus were met. A port wider than 32 bits is scrambled, so the Verilog top keeps sar_logic's own ports. A reset held low from time zero is no edge to the co-simulated registers, so the top releases the core's reset after the first picosecond. Any XSPICE device makes ngspice cut trtol to 1 unless xtrtol is set, so the run sets xtrtol to the bench's 20.

## Hold leakage reads the solver's gmin at tt (model block runs)

With the top plates pinned at 0.9 V, the `.op` of the model's block run shows the pin supplying 42.5 pA to each plate at tt, the same at every input and on both plates, so each plate alone loses 42.5 pA. That is most likely ngspice's gmin of 1e-12 S across the junctions on each plate (about 47 of them at 0.9 V would give it) rather than device leakage. The transient runs carry the same gmin, so the model keeps the figure as measured. At ff_hot the figure rises to about 98 pA and starts to depend on the input. The first version of the model took the pin's current as the plate's own leakage, with the wrong sign. The two plates differ by under 1 pA, so the differential droop it gave was wrong by under 1 uV a conversion, and the model now takes the opposite of the pin's current.

## Clock tree of the routed logic (sar_logic flow)

The first run of the stock OpenROAD flow used its default clock tree of clkbuf_16 cells with insertion-delay buffers, about 450 devices on 34 registers, which every whole-converter deck would simulate. A clkbuf_4 tree without dummy loads costs 100. Dropping the insertion delay as well made the result registers behind load_gate lag the rest, so the flow added ten hold buffers, and the delay was kept. Marking a cell dont_touch before the power grid leaves its supply pins unconnected, because global_connect skips it, and clock tree synthesis stops with ODB-0370 on a dont_touch cell in the clock path. So only sample_driver is kept, and only from global placement on. The routed netlist has 164 cells and 1701 devices against 123 cells and 1506 devices after synthesis, and gave the same outputs as the synthesised one over a reset and one frame in ngspice at tt (1645 samples). The I/O pins are placed by the flow and not yet constrained to the sides where the array and comparator sit.

## Bootstrap stress under-read by the time steps (bootstrap)

The bootstrap's largest terminal difference is a 15 ps undershoot of pulldown, about 0.1 V below ground at tt, as sample falls at the end of tracking while middle is still at vdda. At ngspice's default truncation tolerance the bench's steps near that edge caught only part of it, and it read 1.887 V at tt. With trtol = 0.1 it reads 1.940 V at tt, 2.102 V at ff_hot and 1.797 V at ss_cold (`signoff sim` of the bootstrap bench at each corner), within 1 mV of trtol = 0.03 to 0.05 and of Gear integration. tt still meets the project's 1.98 V, and the ff_hot rows were already out of reach. The same run cut the bench's CPU time by a factor of five, with KLU, device bypass and a 1 ns step limit for the tone between edges. The feedthrough bench keeps bypass off, because bypass froze the slow droop of the held plates and moved code 8 by 1.3 dB.

## Offset bisection ended on an unresolved decision (comparator_offset)

The offset bench now halves a ±25 mV interval ten times with a static input, instead of a 3.34 us ramp, which cut a run from about 29 s to 3.5 s. In the first CI run with it (`.ci/run` on a clean clone), 7 of the 30 ss_cold seeds printed no offset, because a trial that came within the latch's metastable window had not resolved late in its phase, and the bench treated that as an error. The same seeds also resolved in a rerun, so the outcome at the threshold depends on the solver's path. A decision that is still open late in its phase means that the input sits on the threshold, so the bench now closes the interval there, and only a threshold outside the range prints no figure.

## Four staircase frames were too few for the array weights (model block runs)

To save CPU time the model's staircase was cut from six sampled levels to four (±0.5 V and ±1.4 V). In the first CI run with it, model_agreement read 2 LSB at ff_hot (transistor codes 33 and 8 against the model's 35 and 10 at -1.33 V and -1.40 V), where six levels had given 1 LSB in a `signoff sim` run of the same blocks. Each half's weight is the mean of the steps it takes in the staircase, and the top plates sit at different levels in each frame, so their junction capacitance changes the step by up to 0.4%. With four frames each half is averaged over only two levels, and the 64-unit halves moved by 0.37 fF. The staircase is back at six levels (±0.3, ±0.9 and ±1.4 V). A model of the top-plate capacitance against level would be the proper fix.

## Time steps too coarse for the slow tail (dc_sweep, model_match)

With the comparator's half-nanosecond tail, the co-simulated sequence at trtol = 20 decided against the plates 9 times at ff_hot, by up to 1.46 mV, and at tt twice by 0.08 mV, where trtol = 7 gave no decision against at tt or ff_hot (`signoff sim` of model_match, the same netlists). The codes at the range points moved by 1 LSB between the two. The steps skipped over the tail's edge, so the integration was resolved too coarsely. dc_sweep.sp, which both dc_sweep and the co-simulated sequence run, and test_pin now step at trtol = 7, which costs about a quarter more time (63 s against 50 s of analysis for the co-simulated sequence at ff_hot). To keep CI's longest run short, dc_sweep runs as three parts of three, three and two points at once, each after its own warm-up frame, so its longest run has four frames instead of five.

## Plate capacitance depended on the plates' difference (comparator)

With the cubic of the sampling instant gone, model_sndr at ff_hot fell from 59.3 to 58.2 dB (two mismatch samples, `signoff sim`), with odd harmonics at -67, -69 and -71 dBc. The model's block values traced it: the 128-unit halves stepped 0.8% further when lowered than when raised at ff_hot, and the model with binary weights gave 61.8 dB. The staircase with the comparator replaced by two linear 12 fF capacitors gave 0.1% between the two, so the comparator was the cause. In reset the tail floated a threshold below the higher input, which left that input's device on and the other's off, so each plate's capacitance depended on the plates' difference. A staircase run of the design before this step at ff_hot showed the same asymmetry, 0.64%, beside the old cubic.

Fix: a small pfet holds the tail at vdda in reset, so both input devices are off whatever the plates hold. The staircase then gave 0.4% at ff_hot, and model_sndr 59.6 and 59.7 dB at ff_hot and 60.6 and 60.7 dB at ss_cold (two samples each). With the input cut's reset as well, the CI run of commit 97a112b gave 59.33 to 59.84 dB at ff_hot and 60.73 to 60.75 dB at ss_cold on all three samples. The tail now falls from vdda, so the decision at 1 mV takes 3.16 ns at ss_cold instead of 2.35 ns, and the offset sigma over the 30 seeds rose from 2.93 to 3.30 mV at tt. The rest of the asymmetry is the pair's gate-to-body depletion capacitance, which depends on each plate's own level.

## Input cut stuck through tracking on a mismatch sample (bootstrap)

The first CI run with the input cut gave 57.4 dB of model_sndr at ff_hot on mismatch sample 3, against 59.6 and 59.7 dB on the other two, with a second harmonic at -60.9 dBc. The model's block values carried a second-order pedestal (-1.2e-3 V per V squared), and a staircase run of the bootstrap before the cut on the same sample had none. Waveforms of that sample's staircase showed the N side's latch still cut through the whole of tracking (the input nfet's gate at the bottom node), so that bootstrap never tied its bottom node to vin. At the start of tracking the reset went through a weak cascode on cutb, which had to beat the stack that holds cutb down once the gate rises, and on that sample it lost the race. The bootstrap bench on three mismatch samples showed nothing, because with the input nfet off no charge flows from vin and the boost still reads right.

Fix: a cascoded stack now pulls cut to ground while sample is high and lateb still grounds the bottom node, so the latch is reset outright whatever the kick did. Its first version, with 2 um devices gated by sample, raised the largest terminal difference to 1.984 V at tt and 2.133 V at ff_hot through the load on cut and on sample. Gating it from pulldelay instead let the reset's fall kick cutkick below ground through the 9 fF capacitor (2.27 V at ff_hot). With 1 um devices the stack's inner node sat at ground while the top one was kicked above vdda at the start of hold (2.111 V), and tying both inner nodes to vdda through sample shorted vdda to ground in hold (200 uA of power-down current at ff_hot). The final stack ties its lower node to vdda only until lateb rises. It gives 1.976 V at tt, 1.910 V at ss_cold and 2.101 V at ff_hot, 0.40 to 0.43 fC through vin, 23.4 nA of power-down current at ff_hot, and a symmetric staircase on all three samples at ff_hot (`signoff sim` of each bench).

A deck of the block runs rerun by hand with ngspice, without the kit's compatibility mode (ngbehavior=hsa) that signoff and the project's own runs set, gave held levels up to 3.4 mV away from the signoff run on the same sample, and no second-order term. Scratch runs of a signoff deck must keep its start-up file.

## Comparator noise short of the SNDR stretch, and its kick at crossed corners (comparator)

With the tail held at vdda in reset, the noise estimate was 0.438, 0.349 and 0.511 mV rms at tt, ss_cold and ff_hot (`signoff sim` of comparator_noise, schematic), and the model's SNDR stretch was missed at ff_hot. The 8/0.4 pair worked in moderate inversion with its tail near 0.2 V, and the x nodes took only 21 fC from the tail over the integration at ff_hot. Less noise needs more integrated charge for each unit of the pair's gm, and a wider pair with more charge draws more charge from the floating plates as well. The kick was already the weak point at the crossed corners: 0.48 mV of differential change at ff_cold_high, 0.27 mV at sf_typical and 0.25 mV at ss_hot_low (`signoff sim` of plate_kick on the crossings, schematic). The waveforms of that run put the peak 0.05 ns after the clock edge. The MOS tail capacitor is off while the tail is near vdda, so the tail dropped by 0.8 V within 0.1 ns, and the lines held at vref and at ground followed that fast step differently. A smaller second peak came as the pair's channel formed at the end of the tail's fall.

Fix:
- Noise: the pair is 10/0.32 um, the same gate area, with a 10 fF MOS capacitor on each x node and a 0.55/0.4 tail. At ff_hot the tail now delivers 45 fC over the integration at 55 uA.
- Tail: a 22 fF MIM capacitor replaces the MOS one, so the tail falls at an even rate from vdda, to 0.2 V in about 0.6 ns at tt.
- Kick: a ramp node is pulled from ground to vdda by a 1.4/0.4 pfet on its own 22 fF MIM capacitor, switched by its own inverter on clk so that it starts with the tail. A 4.8 fF MIM capacitor from the ramp to each input returns the charge that the pair draws. Both capacitors are linear and the ramp sits at ground in reset, so the plates' capacitance still does not depend on their levels. On the comparator alone with two ideal 1.45 pF plates at tt (a scratch deck), the common-mode kick to the decision was -6.7 mV without the ramp and under 1 mV with it.
- Drains: two 0.42 um pfets hold the pair's drains at vdda in reset. The cascodes alone leave them a threshold below vdda, so a plate near 1.6 V kept its device at the edge of conduction from the drain side. In a scratch run of model_match's staircase deck at ff_hot, the 128-unit halves of the old comparator stepped 0.37% further down than up, and 0.15% with only the drain pfets added. So the residual asymmetry was this conduction, not the depletion capacitance that the entry on plate capacitance assumed.

| Figure (`signoff sim`, schematic) | Corner | Before | After |
|---|---|---|---|
| comparator_noise, noise_estimate_mv_rms | tt, ss_cold, ff_hot | 0.438, 0.349, 0.511 | 0.300, 0.247, 0.351 |
| comparator_delay, t_decide_ns | tt, ss_cold, ff_hot | 2.59, 3.16, 2.22 | 2.50, 3.21, 2.06 |
| comparator_delay, i_decide_ua | tt, ss_cold, ff_hot | 4.42, 3.62, 5.61 | 6.07, 5.65, 6.86 |
| comparator_offset, sigma of 30 seeds (mV) | tt, ss_cold, ff_hot | 3.30, 3.28, 3.25 | 3.41, 3.39, 3.42 |
| plate_kick, kick_common_mv | tt, ss_cold, ff_hot | -4.26, -2.73, -6.75 | -0.92, -0.87, -2.81 |
| plate_kick, kick_diff_decided_mv | tt, ss_cold, ff_hot | 0.034, 0.082, 0.063 | 0.037, 0.043, 0.046 |
| plate_kick, kick_diff_decided_mv | ff_cold_high, sf_typical, ss_hot_low | 0.482, 0.267, 0.254 | 0.171, 0.155, 0.146 |
| plate_kick, kick_diff_decided_mv | fs_typical, ff_hot_low, ss_passives_low, ff_passives_high | 0.184, 0.154, 0.083, 0.065 | 0.092, 0.082, 0.061, 0.063 |
| model_match, step_asymmetry_pct | tt, ss_cold, ff_hot | 0.37 at ff_hot | 0.151, 0.123, 0.158 |
| model_match, decision_against_max_mv | tt, ss_cold, ff_hot | 0, 0, 0.133 | 0, 0, 0 |
| model_match, code_neg_fs and code_pos_fs | ff_hot | 8, 1015 | 5, 1018 |
| test_pin, release_error_lsb | ff_hot | 5.4 | 3.4 |
| test_pin, pd_current_na | ff_hot | 23.4 | 22.9 |
| model_sndr, sndr_db over three samples | ff_hot | 59.33 to 59.84 | 60.63 to 60.97 |
| model_sndr, sndr_db over three samples | ss_cold | 60.73 to 60.75 | 61.15 to 61.32 |

The before column is our `signoff sim` runs of the previous comparator, except for step asymmetry (the scratch staircase run above) and the model_match, test_pin and model_sndr figures, which are from the CI run of commit 97a112b. The 30 offset seeds are drawn per device in the order of the netlist, so any change of the netlist moves the figure by several percent. Seeds 31 to 120 at tt (scratch runs of the comparator_offset deck) gave 2.80 mV for the previous comparator and 2.88 mV for this one.

The cost is plate capacitance. In reset at ff_hot each input now presents 13.7 fF against 7.6 fF (.ac of the comparator alone), and the cancellation capacitor is 4.8 fF of the difference. At 1.4 mV of reach per fF, this moves the reach codes and the released conversion by two to three codes, as the table shows. Note also that plate_kick reads a decision only up to about 4.8 ns after the buffered edge, because its run ends 5 ns after the second edge of the clock source. With equal plates the latch resolves on the kick's residue alone, so a better cancellation decides later. This comparator decides at 4.28 ns at ss_passives_low, and at 3.78 and 3.72 ns at ss_cold and ss_hot_low.

Variants that failed:
- A 16/0.2 pair alone gave 0.385 mV at ff_hot, but a common-mode kick of -5.4 mV at tt against -4.3 mV (scratch runs of comparator_noise and plate_kick). With the ramp, its 30 seeds gave 3.53 mV at tt against 3.29 mV for a 13/0.25 pair in the same netlist (scratch runs of comparator_offset).
- A complementary pfet pair on the inputs, its source pulled up during evaluation, cut the kick of the comparator alone only from -7.4 to -5.2 mV at tt. The pfets couple about 0.15 fF per um of width against the nfets' 0.23 fF, and they would follow the nfets poorly at sf and fs.
- The MIM tail without the ramp, on the final circuit, gave 0.50 mV at ff_cold_high, 0.35 mV at sf_typical and 0.37 mV at ss_hot_low (scratch runs of plate_kick).
- A ramp switched from the existing clockb inverter started after the tail and gave 0.19 mV at ff_cold_high. At ss_hot_low the latch did not decide within plate_kick's window, so the run printed no figure. A ramp made later and steeper on purpose raised the peak common-mode rate from -4.6 to between -7.9 and -10.9 mV/ns at ff_cold_high (the comparator alone).
- A slower tail and ramp on 50 fF each gave 0.11 mV at worst, but 4.14 ns at ss_cold, and no decision within the window at ss_cold, ss_hot_low and ss_passives_low. A 0.5/0.4 tail with the final pair gave 0.144 mV at worst, but decided 4.8 ns after the edge at ss_passives_low, at the end of the window.
- A 13/0.25 pair without the drain pfets gave 0.119 mV at worst, but a step asymmetry of 0.55% at ff_hot (`signoff sim` of model_match). With the drain pfets it met every row, with 0.156 mV at worst, but each input presented 16.8 fF, the reach codes were 3 and 1020 and release_error_lsb was 2.4 LSB at ff_hot (`signoff sim` of model_match and test_pin).
- An 8/0.4 pair with the drain pfets presented 11.2 fF, but its channel formed within 0.2 ns at the end of the tail's fall, a peak rate of -6 to -7.4 mV/ns at ff_cold_high that the ramp could not follow (the comparator alone).
- 3 um latch devices in place of 2 um slowed the decision at ss_cold from 3.60 to 3.85 ns, because they load themselves.
- With a 0.5/0.4 tail and 1/1 integration capacitors, comparator_noise printed -nan at ff_hot. The frozen copy's tail device returned a NaN thermal noise at that bias. The final sizes print a figure at every corner, but a NaN from that device is the first thing to check if the estimate disappears.

## Kick matching broke at the crossed corners (cdac_drivers)

The drivers' match of pfet and nfet on-resistance kept the plates' differential kick at 0.034 to 0.082 mV at the sign-off corners, but `signoff sim` of plate_kick at the crossings of sweeps/crossings.toml (schematic) gave 0.482 mV at ff, 1.98 V, -40 C, 0.267 mV at sf and 0.254 mV at ss, 1.62 V, 85 C, against the row's 0.5 mV. With the waveforms written from a copy of the ff, 1.98 V, -40 C run, the figure is set 60 ps after the clock edge. By then the input pair has pulled 2.5 mV of common mode off the plates, and the difference has reached a fifth of that.

The on-resistances of one 128-unit line's devices at 10 mV of drain bias (ngspice .op at each corner) show why no width ratio survives the crossings:

| Corner | pfet, 12.2 um, gate at 0 | nfet, 6 fingers, gate at vdd | Ratio |
|---|---|---|---|
| tt | 394 ohm | 387 ohm | 1.02 |
| ss_cold | 482 ohm | 434 ohm | 1.11 |
| ff_hot | 339 ohm | 353 ohm | 0.96 |
| ff, 1.98 V, -40 C | 366 ohm | 258 ohm | 1.42 |
| ss, 1.62 V, 85 C | 426 ohm | 622 ohm | 0.69 |
| sf, 1.8 V, 27 C | 446 ohm | 347 ohm | 1.29 |
| fs, 1.8 V, 27 C | 357 ohm | 438 ohm | 0.82 |

The pfet has 1.4 V of gate drive from vref, close to its zero-temperature point, so going from 85 C to -40 C at ff slows it by 8% while the nfet gets 27% faster. Only the nfet's gate follows vdda. The sign-off corners pair cold with low supply, which hides both effects.

Variants that failed, each a scratch run of the plate_kick deck in a copy of the `signoff sim` run folder with the candidate drivers, at ff, 1.98 V, -40 C and then ss, 1.62 V, 85 C:
- Ideal switches of equal resistance in both states gave 0.000 mV at both, so the drivers are the only source of the difference in this bench. With the vref side 1.42 times the ground side and no line capacitance they gave 0.922 mV at ff, 1.98 V, -40 C.
- Every device and gate capacitor of the 128-, 64- and 32-unit halves made 2 and 3 times wider, still driven by the logic, gave 0.294 and 0.151 mV, and 0.213 and 0.107 mV. All halves 3 times wider gave 0.190 and 0.097 mV, and 4 times wider 0.146 mV (first corner only). The 128-unit control pin then carries 31 to 62 fF, while the logic's timing assumes 30 fF on each control pin.
- A linear capacitor from each line to ground of 25%, 50% and 100% of the line's own array capacitance gave 0.273 and 0.172 mV, 0.200 mV (first corner only), and 0.183 and 0.142 mV. It only slows the fast part of the kick, while the part over 0.1 to 1 ns still sees the resistance difference, and at 100% it doubles the line's reference charge and its settling time. With the devices twice as wide, 25% and 50% gave 0.192 and 0.147 mV (first corner only).
- Four times the devices behind vdda inverters, with four times the gate capacitors, gave 0.162 and 0.082 mV, and without gate capacitors 0.174 and 0.089 mV. Two of the old gate capacitors gave 0.166 and 0.086 mV and the least kick at tt (0.005 mV, against 0.012 mV with four and 0.024 mV with none), so we kept two. In an earlier cut with smaller gate inverters, making the 8- to 1-unit halves three times wider as well only moved the first corner from 0.159 to 0.151 mV, so they stay as they were.
- Standard pfets at l 0.15 in the gate inverters leak 52 nA per um at ff_hot with 1.98 V across them (.op of one device), and half of them sit that way in power-down. High-Vt pfets leak 0.07 nA per um and drive 55 uA per um at ss_cold against 81 uA.

Fix: the 128-, 64- and 32-unit halves are four times as strong as before, 98 ohm each way at tt on a 128-unit line, which cuts the resistance difference by four at every corner. Their nfets keep the 0.42 um fingers, so the pair is still matched at the sign-off corners. Two inverters on vdda, with high-Vt pfets, drive each line's final gates, so the control pins get lighter instead of heavier. The range halves, the small halves and the single unit are unchanged. The differential share of the common-mode kick fell from 8.8% to 3.2% at ff, 1.98 V, -40 C and from 10.4% to 4.0% at ss, 1.62 V, 85 C, so it scales with whatever kick the comparator leaves.

| plate_kick, kick_diff_decided_mv, `signoff sim`, schematic | Before | After |
|---|---|---|
| tt | 0.034 mV | 0.005 mV |
| ss_cold | 0.082 mV | 0.027 mV |
| ff_hot | 0.063 mV | 0.023 mV |
| ff, 1.98 V, -40 C | 0.482 mV | 0.166 mV |
| sf, 1.8 V, 27 C | 0.267 mV | 0.092 mV |
| ss, 1.62 V, 85 C | 0.254 mV | 0.086 mV |
| fs, 1.8 V, 27 C | 0.184 mV | 0.062 mV |
| ff, 1.62 V, 85 C | 0.154 mV | 0.054 mV |
| ss, 1.62 V, -40 C, RC low | 0.083 mV | 0.026 mV |
| ff, 1.98 V, 85 C, RC high | 0.065 mV | 0.025 mV |

The same bench with the codes swapped, from copies of the ff, 1.98 V, -40 C and ss, 1.62 V, 85 C runs, flipped the sign and kept the size within 0.001 mV. With so little difference left, the comparator at ss_cold decided 5.2 ns after the edge, after the run had already ended, so the decision figure failed to measure. The bench now runs for 10 ns after the clock edge.

The other duties were checked in scratch runs of one side's drivers and array, with the plate floating and the 128-unit half's control driven by the logic's inv_1:

| Figure | Before | After |
|---|---|---|
| 128-unit half to 0.25 LSB of the plate, slower edge, ss_cold | 1.40 ns | 0.85 ns |
| Control pin capacitance of the 128-, 64- and 32-unit halves, tt | 15.4, 7.7, 5.3 fF | 2.0, 1.5, 1.5 fF |
| vref charge for one up and down cycle of a 128-unit half, tt | 389 fC | 450 fC |
| vdda charge for the same cycle, tt | 0 fC | 142 fC |
| Peak vref current on a 128-unit edge, tt | 0.59 mA | 1.83 mA |
| One side's drivers in power-down, vdda plus vref, ff_hot | 1.31 nA | 2.15 nA |

The 64- and 32-unit halves add 32 fC and 21 fC of vref charge and 72 fC and 50 fC of vdda charge per cycle at tt. Each of the three bits cycles two halves in every conversion (one side's vref half down, the other side's ground half up, and both back at sampling), so the drivers add 0.45 uA of reference current and 1.06 uA of vdda current at 2 MS/s and tt. That would take dc_sweep's 9.48 uA to about 11.0 uA, against 70 uA (+1.35 uA at ss_cold, +1.66 uA at ff_hot), while the logic's current falls by about 0.2 uA. dc_sweep was not rerun. The power-down current rises by about 1.7 nA at ff_hot. Every edge of these halves now draws three times the peak current from vref, which matters once vref comes from a real source instead of the benches' ideal one.

range_tracking kept its figures. `signoff sim` gave a range error of 0.018, 0.021, 0.018 and 0.008 mV at tt, ss_cold, ff_hot and ff, 1.98 V, -40 C, and a re-enable margin of 0.323, 0.581, 0.213 and 0.208 ns. The CI run of commit 97a112b gave the same at the first three corners, and a copy of the last run with the old drivers gave 0.009 mV and 0.208 ns. model_match at ff_hot (`signoff sim`, before and after) no longer decides against the plates (0.133 mV, 2 of 100, before). Its code difference went from 0 to 1 LSB at -0.57 V, where the transistor code moved from 307 to dc_sweep's 306. Its step asymmetry went from 0.373% to 0.396% against the row's 0.4%, but the same staircase deck without device bypass and at trtol 1 gives 0.393% before and 0.390% after. So the rise is the solver's step error on the floating plates, and both designs sit close to the row, as the note on the plate capacitance explains. At ff, 1.98 V, -40 C model_match (`signoff sim` of sweeps/crossings.toml) decided against 0.293 mV before (2 of 100) and 0.280 mV after (3 of 100). The large ones are among the last two decisions of the frames at the ends of the range (±1.33 V before, ±1.40 V after). There the plates stayed 0.2 to 0.29 mV apart through the whole integration, and after the change the kick moved them by only 0.08 mV. That part belongs to the comparator at this crossing, not to the drivers.

## Noise estimate took its window from the clock and its sweep from a coarse grid (comparator_noise)

The noise bench divided the .noise density of the frozen copy, taken at its full tail current, by twice a window read from the transient. A tail that ramps through that window integrates less charge than the window suggests, so a slower tail would have read as less noise. The window now counts as the tail device's charge over the window divided by the frozen copy's tail current. The comparator's vss pin could not serve as the probe, because it also returns the junction currents of the falling x and y nodes: at tt it carried 18 uA in the window against 36 uA through the tail device (a copy of the `signoff sim` run folder with the device currents saved). So the bench reads the tail device's own current. On the comparator of that time the two windows agreed within 0.2% (0.560 against 0.559 ns at tt, 0.669 against 0.668 ns at ss_cold, 0.489 against 0.489 ns at ff_hot), as expected of a tail at its full current through the window.

The .noise sweep at 40 points a decade ends at its last point below the bandwidth and integrates coarsely. The same deck at tt (copies of the run folder) gave 0.4625, 0.4481, 0.4397 and 0.4377 mV at 20, 40, 100 and 200 points a decade, and NaN at 1000. The sweep now takes 200 points a decade, which moved that comparator's estimates from 0.448, 0.349 and 0.520 mV to 0.438, 0.349 and 0.511 mV at tt, ss_cold and ff_hot.

## plate_kick's decision window read the latch's own regeneration (plate_kick)

With its row moved from the first nanosecond to the window up to the decision (latch nodes split by a tenth of the supply), plate_kick gave 0.72 mV at ff_hot on the comparator of that time, against 0.063 mV in the first nanosecond (`signoff sim`, schematic). The plates' difference, written from a copy of that run, stayed within 0.045 mV until the latch nodes began to split, and then grew with the split at about 0.4% of it (0.17 mV at a split of 43 mV, 0.74 mV at 190 mV), always in the direction that the latch was deciding. That is the regeneration pulling the plates apart through the pair, which helps the decision under way and cannot turn it. The window now counts every change of the difference until the latch nodes' mean has fallen a quarter of the supply, where regeneration starts (the noise bench's end of integration), and from there to the decision only a change against the decision. On the same comparator that gave 0.034, 0.082 and 0.063 mV at tt, ss_cold and ff_hot.
