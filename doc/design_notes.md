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

The power-down row passes at every corner, but at ff_hot with little margin: the test_pin bench gave 848 nA against 1000 nA (signoff sim of test_pin at ff_hot on the extracted core), where tt gave 6.3 nA and ss_cold 1.8 nA. A scratch run at ff_hot with rst_n low from the start and vdda split by block gave 486 nA in the two bootstraps, 286 nA in the comparator, 74 nA in the array drivers' vdda part, 0.1 nA in sampler_core and 0.4 nA from vref, 846 nA in all. It is the subthreshold leakage of minimum-length devices that sit off across the whole supply in hold: the pass and middle-tie pfets and the inverter and NOR devices of each bootstrap, and the comparator's buffers and set-reset latch. Nothing is faulty. If more margin is wanted, the devices that are off in hold and on no speed path can be made longer. At tt and ss_cold the figure is still falling at the end of the 323 ns of power-down (7.4 then 6.3 nA in the last two 100 ns windows at tt, and 4.3 nA after 1.2 us in a scratch run), so those two are upper bounds.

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

The held top-plate difference falls short of its linear value by 4.7 mV at ±1.4 V at tt, about 1.7 LSB. The model's staircase block run (`signoff sim` of model_sndr, extracted core) and a co-simulated run of dc_sweep's sequence with the top plates saved both show it, -4.75 mV at +1.40 V and +4.73 mV at -1.40 V in the latter, so it is no artefact of the block run. The model fits it as a cubic in the sampled difference (a3 of -1.24e-3 at tt, -1.51e-3 at ss_cold, -1.09e-3 at ff_hot, V per V cubed), and its third harmonic, about -64 dBc at full scale, is the largest error term after quantisation. It holds the modelled SNDR at 59.0 dB at ss_cold and 59.5 dB at ff_hot, so the 58 dB row passes and the 60 dB stretch does not. We have not traced it. The likeliest cause is the main switch's channel charge, which changes with the input through the threshold's body effect even with a bootstrapped gate. Splitting the compression between the two plates (a bottom-plate-style early opening of a small series switch) would be the first fix to try.

## Comparator decisions in the converter differ from its bench (comparator)

In a co-simulated run of dc_sweep's sequence at tt with the top plates saved, the last two decisions of a conversion went against differences of up to 2.2 mV at the comparator's inputs (for example +2.13 mV read as N higher in the -1.40 V frame), and mostly in the direction opposite to the decision before. The comparator_offset bench, whose inputs are driven through 100 ohm, shows no such memory and gives -0.15 mV at ss_cold and ff_hot on nominal devices. The model carries only the bench's offset, so model_match differs from the transistors by up to 1 LSB, at the ends of the range, at every corner (tt, ss_cold and ff_hot, `signoff sim` of the block runs against the transistor codes). We have not traced it. A state left on an internal node that is not reset, acting on the floating top plates, would explain it. Until it is found, the model may not match the transistors by more than the 1 LSB of its row.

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
