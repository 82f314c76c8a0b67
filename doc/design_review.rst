Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification, the plan and the locked limits. A second reading of the plan later added three cases
(C1 to C3). The first landed converter was then read as netlists, benches and waveforms, together with
the plan of the drawn core, the crossed corners and the test-pin bench, which added L1 to L11. The step
that brought the model, the production trim and the logic's bench and flow was read against the CPU
budget and the interfaces between the model and the transistors, which added M1 to M3. The converter
that completed the specification was read again as netlists, benches and waveforms, with scratch
variants of the model's staircase run and of the co-simulated DC sequence, which added S1 to S5, and
the plan beyond the specification was read by hand calculation, which added T1. The landing that
fixed linearity and the kick was run on cases that no bench ran (crossed corners, split supplies,
wire on the boosted gates, other source impedances), which added U1 to U11, and the plan for the
two schematic steps after it was read by hand calculation, which added V1 to V5. The table keeps each
finding that held, with the fix and the run or test that covers it now. Findings whose fix belongs to
a later step of the plan are listed once that step has landed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With top-plate sampling the steps are scaled by Cdac/(Cdac + Cp) while the held input is not,
       so a 1.4 V reference reaches only about 1.38 V at tt and full-scale peaks clip.
     - serious
     - Both 16-unit halves of each side track their own input on the bottom plate and return to
       their start levels as the switches open, so they hold no input charge and the reach becomes
       1.4 V x 510/(480 + Cp/Cu).
     - The transistor sequence of ``model_match`` converts -1.40 V and +1.40 V at every corner, held by
       the project rows ``reach_negative`` (code at least 1) and ``reach_positive`` (code at most
       1022), and ``sndr_model`` converts a 2.8 Vpp tone.
   * - R2
     - A model that steps by vref x Ci/sum(Ci) ignores the top-plate parasitic and lands 7 to 18 LSB
       away from the transistors.
     - serious
     - The model scales the held signal by the range units and steps over the total top-plate
       capacitance measured in block runs at the same corner.
     - ``model_match`` compares the model with the transistor DC sequence at every corner, held by
       ``model_agreement``.
   * - R3
     - The kit's off nfet has no drain-source capacitance, so the schematic showed no feedthrough to
       cancel and every trim code read the same.
     - serious
     - Every finger carried an estimated 0.12 fF strap capacitor until the core was drawn. The benches
       now simulate the C-only extraction of the drawn core, whose straps and wiring give about 0.185 fF
       a unit, and a line of the opposite input mirrors the own input line along each top plate.
     - ``feedthrough`` prints all 16 codes on the extracted core, ``feedthrough_trimmed``, and the
       project rows ``trim_code_range`` (best code from 3 to 12) and ``feedthrough_single_minimum``.
   * - R4
     - The upper hold pull-down of the bootstrap saw about 2.2 V near full scale.
     - serious
     - The node between the two pull-downs is tied while tracking. See C1 for the level it is tied to.
     - ``bootstrap`` prints the largest terminal difference of any bootstrap device, held to 1.98 V at
       every corner by the project row ``bootstrap_stress``. It is met at tt and ss_cold and still
       missed at ff_hot (2.069 V), where it stands in ``signoff/pending``.
   * - R5
     - With the held level in the middle of a code, the trim's average cannot resolve -78 dB.
     - moderate
     - The trim first settles the held level on a transition, then steps between -FS and +FS and
       averages 128 conversions for each code.
     - ``Trim`` in ``tests/test_model.py`` finds a known best code of a model case, rising and
       falling, and ``model_sndr`` prints each code's movement and the code it kept.
   * - R6
     - hold_test reconverted from the previous frame's final array state, and valid pulsed only on a
       changed code.
     - moderate
     - The control words return to mid-scale at the start of cycle 0 of every frame, hold_test is
       sampled at the frame boundary and valid pulses once per frame.
     - The Icarus test in ``tests/logic`` (repeated hold_test frames give the first frame's code, one
       valid a frame). The self-checking bench around the model comes later.
   * - R7
     - The CI budget counted only the whole-converter runs.
     - moderate
     - Every run is counted, faults aim at short benches, and the whole-converter run is timed at
       ss_cold with a reltol that leaves its codes unchanged against a tenfold tighter one.
     - The CPU time of each bench in the README, and CI's total time. dc_sweep takes 1436 s at
       ss_cold with the drawn core and every core of the machine busy, over the 12 minutes planned,
       and dc_sweep_tight gave the same ten codes at reltol = 1e-5 as dc_sweep at 1e-4 there before
       the core was drawn.
   * - R8
     - Two slips in the budget arithmetic (1.06 mV total, and 0.5 fF against 1.4 pF is -69 dB).
     - minor
     - Corrected in the plan.
     - Nothing to run.
   * - C1
     - The R4 fix tied the pull-downs' middle node to vin while tracking. The upper pull-down has its
       gate at vdda, so at vin = 0.2 V it conducts and drains the boosted gate into vin. A hand run at
       tt left the gate 0.88 V above vin and the main switch at 815 ohm instead of about 300 ohm.
     - serious
     - The middle node is tied to vdda through a pfet on the inverse of sample, so the upper nfet stays
       off at every input and sees at most vdda. The same run then gave 1.665 V of boost and 115 ohm.
     - ``bootstrap`` prints the smallest boost at the end of tracking over a full-scale tone and DC
       inputs of 0.2 V and 1.6 V, held to 1.2 V at every corner by the project row
       ``bootstrap_boost``.
   * - C2
     - No row sampled a moving input. At ss_cold a transmission gate on a range line has under 0.1 V of
       overdrive near mid-scale, and a scratch run showed the line 100 mV away from a 0.99 MHz
       full-scale tone there, which reaches the top plate as about 6 mV of level-dependent error.
     - serious
     - The range lines are tied to vin by nfets driven from the side's boosted gate, so their Vgs
       stays near vdda at every level.
     - ``range_tracking`` samples a full-scale 0.99 MHz tone at eight phases and prints the largest
       line error, held to 1 mV at every corner by the project row ``range_tracking``. The model takes
       the lines' delay from two steepest phases of a tone in its block runs.
   * - C3
     - The trim holds one sample over 256 frames, and the -FS and +FS averages are centred 64 us apart,
       so a differential droop of about 15 pA on 1.4 pF looks like -72 dB of feedthrough. A scratch
       operating-point run of sampler_core at ff_hot with three mismatch seeds gave 110 to 165 pA into
       each held top plate and 2 to 22 pA between them, nearly the same at -FS and +FS, so the droop
       over 64 us reaches 1 mV.
     - moderate
     - The production trim samples again every few frames and alternates the order of -FS and +FS, so
       the droop cancels in the average, and the model takes each side's hold leakage with mismatch
       from a transistor run.
     - The model reads each side's leakage at three inputs from ``.op`` with the top plates pinned,
       and ``Trim`` in ``tests/test_model.py`` runs the trim with 60 pA on one side only.
   * - L1
     - ``bootstrap_stress`` holds every bootstrap device to 1.98 V, which at ff_hot is vdda itself, and
       every rail-to-rail node there overshoots its rail by 20 to 90 mV at an edge (2.069 V worst after
       four recorded attempts).
     - moderate
     - The row keeps its limit and carries ``out_of_reach`` with the four attempts and the analysis in
       ``signoff/sar_adc.toml``. The hazard behind it (a device holding vin plus vdda) is gone at every
       corner.
     - ``bootstrap_stress`` is still run and printed as unmet with its best figure, and stays in
       ``signoff/pending``.
   * - L2
     - dc_sweep ties hold_test low, so a stale array, a switch that closes again or a drifting boosted
       gate in held frames would pass every transistor check.
     - serious
     - The whole-converter bench ``test_pin`` samples near mid-scale, holds three frames with hold_test
       high at the best trim code while the input steps between -1.40 V and +1.40 V, holds two more at
       code 0, then releases hold_test with a new input.
     - Project rows ``held_codes`` (held codes within 1 LSB of the sampled frame) and
       ``release_conversion`` (the released frame converts -0.95 V to within its reach's gain error) at
       every corner.
   * - L3
     - rst_n is the power-down, and no bench measured the current in it.
     - moderate
     - ``test_pin`` ends with rst_n low and the clock stopped for 323 ns and averages vdda plus vref over
       the last 100 ns.
     - Project row ``power_down_current``, at most 1000 nA at every corner. ff_hot sets it, mostly by
       the subthreshold leakage of the bootstraps and the comparator.
   * - L4
     - The locked offset row runs its 30 seeds at tt only.
     - moderate
     - The same 30 fixed seeds also run at ss_cold and ff_hot.
     - Project row ``comparator_offset_corners``, sigma at most 6 mV at ss_cold and ff_hot.
   * - L5
     - dc_sweep printed vdda plus vref only, so the figure of merit had no logic term.
     - minor
     - dc_sweep also prints the vddd current over the same nine frames. The bench's clock buffer has its
       own supply, so that figure is the logic's alone.
     - ``dc_sweep.i_logic_ua``, a printed figure and no row.
   * - L6
     - The range drivers come back 0.21 ns after the boosted gate falls below 0.4 V at ff_hot. At a
       crossing where the delay chain speeds up more than the gate's fall, they would pull the range
       lines while a main switch still conducts.
     - moderate
     - ``range_tracking`` prints the margin from the boosted gate falling below 0.4 V to the range
       drivers' enable, the smallest over its eight sampling instants and both sides, at every locked
       corner and at every crossing of ``make crossings``.
     - ``range_tracking.reenable_margin_ns`` in every signoff run, and the crossings table of the
       datasheet.
   * - L7
     - On one diffusion neighbouring fingers share a stripe, so the plan's common-centroid order would
       have shorted the bits' feeds together.
     - serious
     - Each replica unit is two 0.5 um fingers around its own feed stripe, with top-plate stripes
       outside, so neighbouring units share only top-plate stripes. The main switch is eight of the same
       units, dummies at the row ends have every terminal on vss, and the halves are mirrored.
     - LVS in ``signoff/sampler_core.toml``, where each bit keeps its own feed net.
   * - L8
     - Switched feed lines that run beside the top plate add a coupling that does not scale with the
       bit's weight, which gives the trim curve several minima.
     - serious
     - One unswitched line of the opposite input, taken before the selectors, mirrors the own input
       line along the top plate. The switched lines enter behind a shield line, away from the
       top-plate comb.
     - ``core_coupling`` prints each bit's extracted feed-to-top coupling on both halves, and the
       project row ``feedthrough_single_minimum`` runs on the extracted core at every corner.
   * - L9
     - A one-sided wiring slip of 0.3 fF is absorbed by one trim step, so such a planted fault is never
       caught.
     - moderate
     - The planted layout fault runs bit 0's switched line about 10 um over one top plate (about 0.8 fF
       more on that bit alone), which neither the trim nor LVS can absorb.
     - The fault ``tests/faults/feed_line_along_top.patch``, rebuilt by ``make layout``, must fail
       ``feedthrough_single_minimum``.
   * - L10
     - The power-down current is a fraction of a microampere, which reads as a missing unit prefix in
       uA, and the whole-converter decks ran with abstol = 1e-10 A.
     - moderate
     - The current is printed in nA, and ``test_pin`` runs with abstol = 1e-12 A.
     - ``power_down_current``.
   * - L11
     - At code 0 a full-scale step moves the held difference by about half an LSB, so held codes alone
       cannot tell a trimmed core from an untrimmed one.
     - moderate
     - ``test_pin`` prints the held top-plate difference at the end of cycle 3 of every held frame and
       from it the change per volt of input step, at the best code and at code 0 in the same run.
     - Project row ``held_feedthrough``, at most -72 dB at the best code at every corner; the code-0
       figure is printed beside it.
   * - M1
     - With the model's benches, CI needs 250 to 300 CPU minutes, over 30 minutes on 8 cores.
     - serious
     - ``model_match`` and ``test_pin`` run the logic in Icarus through d_cosim with every analog
       block on transistors, while ``dc_sweep`` keeps the logic's transistors, drops the two range
       points and runs its eight points as two processes of five frames at once. The model's block runs are one staircase transient, two phases of a tone, ``.ac`` and
       ``.op``. The OpenROAD flow runs once in the build. The layout fault runs on the core's own
       configuration.
     - Each bench's CPU time in the README, and the time of CI.
   * - M2
     - Most circuit slips are absorbed by the model's 2 dB of margin at ff_hot, and
       ``model_agreement`` cannot see a slip that the block runs and the transistors share.
     - moderate
     - The model fault leaves the single ls unit's bottom plate on vss, so half of the codes are
       missing.
     - The fault ``tests/faults/ls_unit_on_vss.patch`` must fail ``sndr_model``.
   * - M3
     - ``model_match``'s transistor codes are not checked for convergence at tt and ff_hot.
     - moderate
     - ``make tight-codes`` runs ``dc_sweep_tight`` at tt and ff_hot, and ``model_match`` prints the
       transistor-minus-model difference of every code.
     - The recorded codes in the datasheet.
   * - S1
     - The bootstrap grounded its bottom node while the input nfet still conducted, so each input was
       pulled towards ground through its 100 ohm source as the switch opened. The held difference
       was compressed by 4.7 mV at +-1.4 V (a cubic of -1.24e-3 V/V3 at tt).
     - serious
     - The input nfet has a gate of its own in the floating domain, cut by a latch that sample kicks
       through two small MIM capacitors before the bottom node is grounded. The bottom node, the top
       node and the gate then fall together, and vin feeds only the switch's own capacitances. The
       datasheet states the 100 ohm source and the charge that the input draws.
     - Project rows ``held_cubic`` (``model_match``, at most 0.2 mV/V3 at every corner) and
       ``bootstrap_vin_charge`` (``bootstrap``, at most 1 fC); ``bootstrap_stress``,
       ``bootstrap_boost`` and ``reenable_margin`` on the new order.
   * - T1
     - Pulling the gate down first would still have emptied the boot capacitor out of vin through the
       pass and charging pfets, about 30 fC for each 0.1 V of the top node.
     - serious
     - The input nfet is turned off before anything pulls the floating domain, so the pass pfet can
       stay on, the gate stays within the boost of the top node, and no stress window needs timing.
       The design note on the held difference gives the reason for this order.
     - ``bootstrap_vin_charge``, and ``q_vin_from_sample_fc`` printed beside it with the cut
       included.
   * - S2
     - The comparator's common-mode kick at the start of evaluation, followed twice as far by the
       lines that pfets hold at vref as by those that nfets hold at ground, made decisions of the
       co-simulated DC sequence at tt go against up to 2.16 mV.
     - serious
     - The comparator's tail falls over about half a nanosecond and cascodes shield the pair from the
       x nodes. Every driver's pfet has its nfet's on-resistance, with nfet fingers that track the
       pfet over corners and a gate capacitor that makes up the on pfet's channel. The whole-converter
       decks step at trtol 7, which resolves the slower edge.
     - Project rows ``plate_kick`` (``plate_kick``, at most 0.5 mV at a full-scale code, now over the
       window up to the decision, see U2) and ``decision_against`` (``model_match``, at most 0.5 mV),
       both at every corner and crossing; the tests of ``model/decisions.py`` in
       ``tests/test_model.py``.
   * - S3
     - ``model_agreement`` sat at its 1 LSB limit at every corner, and the model carried only the
       offset bench's offset.
     - moderate
     - S2's fix at its cause. The comparator's tail is also held at vdda in reset, because a floating
       tail made each plate's capacitance depend on the plates' difference and the 128-unit halves
       step 0.8% further down than up at ff_hot.
     - ``model_agreement``, with every code's difference printed by ``model_match``; the README gives
       the margin at each corner.
   * - S4
     - Power-down leakage of 848 nA at ff_hot left 15% of margin against the 1000 nA row.
     - moderate
     - Devices off across the supply in hold are longer or stacked, and the comparator's output
       inverters take their supply through a header that is off in reset.
     - Project row ``power_down_current``, now at most 250 nA at every corner.
   * - S5
     - ``.ci/run`` checked the flow scripts at a default FLOW_HOME without exporting it, so the flow
       stopped with a Tcl error where the variable was unset.
     - moderate
     - ``.ci/run`` exports the default it checks.
     - CI on a clean clone run with an empty environment apart from PATH, HOME and PDK_ROOT.
   * - U1
     - The modelled SNDR missed the 60 dB stretch on all three ff_hot samples (59.33 to 59.84 dB),
       because the comparator's noise estimate there was 0.52 to 0.54 mV rms.
     - serious
     - The input pair keeps its gate area and becomes shorter and wider (10/0.32 um), each x node
       carries a 10 fF integration capacitor and the tail current rises, so the pair integrates about
       twice the charge. A MIM capacitor makes the tail fall evenly, and pfets hold the pair's drains
       at vdda in reset.
     - Project row ``comparator_noise_estimate``, tightened from 0.6 to 0.4 mV rms at every corner and
       crossing; ``sndr_model_stretch`` printed on three samples at ss_cold and ff_hot;
       ``comparator_delay``, ``comparator_offset`` and ``comparator_offset_corners`` on the new
       circuit.
   * - U2
     - At ff, 1.98 V, -40 C the differential kick reached 0.48 mV against the 0.5 mV row, because the
       drivers' pfet-to-nfet match holds only where low supply meets cold.
     - serious
     - The comparator returns the pair's gate charge to the plates through a MIM capacitor on each
       input from a ramp that rises as the tail falls, which cuts the common-mode kick three to
       seven times. The 128-, 64- and 32-unit halves' drivers are four times as strong, behind
       inverters on vdda, which divides whatever resistance difference the corners leave by four.
     - ``plate_kick`` and ``decision_against`` at every corner and, in ``make crossings``, at every
       crossing, with their 0.5 mV rows.
   * - V1
     - The noise goes with absolute temperature, so 0.40 mV at 85 C means about 0.26 mV at -40 C, and
       a pair of larger area to reach it would raise the 128-unit halves' 0.37% step asymmetry past
       0.4%.
     - serious
     - The noise is budgeted at 85 C, and the pair keeps its area. The asymmetry came mostly from the
       pair's drains sitting a threshold below vdda in reset, which left a plate near 1.6 V at the edge
       of conduction; pfets now lift the drains to vdda.
     - Project row ``step_asymmetry`` (``model_match``, at most 0.4% at every corner).
   * - V2
     - The noise bench divided by an integration time read from the transient, so a tail that ramps
       through the window would read as up to 0.7 of its true noise, and ``plate_kick`` read only the
       first nanosecond of an integration that may run 2 to 4 ns.
     - serious
     - The integration time is the tail device's charge over the window divided by the frozen copy's
       full tail current. ``plate_kick`` counts every change until regeneration starts and any change
       against the decision until the latch has split by a tenth of the supply.
     - ``comparator_noise`` prints both times; ``plate_kick`` prints the integration and decision
       windows. The design notes give both windows on the comparator before this change.
   * - V3
     - 0.40 mV of noise would leave the stretch within the model's own 0.3 dB seed scatter at ff_hot.
     - serious
     - The comparator is designed for about 0.35 mV at ff_hot.
     - ``sndr_model_stretch`` on every sample at both corners; the datasheet gives SNR, SFDR and THD of
       each sample beside its SNDR.
   * - V4
     - The crossing rows of this step need ``make crossings`` to run whole, and on 8 cores four of its
       seven dc_sweep runs stopped on a part's 30-minute limit.
     - serious
     - ``make crossings`` runs three benches at a time on 8 cores, and the range points moved from a
       five-frame dc_sweep part to ``model_match``'s co-simulated sequence.
     - The ``make crossings`` run named in the datasheet, and the README's CPU table.
   * - W1
     - Datasheet and README gave the comparator's and drivers' earlier figures, and a logic current
       of cells without junction capacitance as whole.
     - moderate
     - Figures from one named CI run; logic figures marked lower bounds.
     - Run names in the tables.
