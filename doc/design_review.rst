Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification, the plan and the locked limits. A second reading of the plan later added three cases
(C1 to C3). The table keeps each finding that held for the plan, with the fix and the run or test that
covers it now. Items that belong to the real-number model, the production trim or the drawn core are
marked as coming with those parts, which are not built yet and stand in ``signoff/pending``.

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
     - ``dc_sweep`` converts -1.40 V and +1.40 V at every corner, held by the project rows
       ``reach_negative`` (code at least 1) and ``reach_positive`` (code at most 1022).
   * - R2
     - A model that steps by vref x Ci/sum(Ci) ignores the top-plate parasitic and lands 7 to 18 LSB
       away from the transistors.
     - serious
     - The model scales the held signal by the range units and steps over the total top-plate
       capacitance measured in block runs at the same corner.
     - Comes with the model (``model_agreement``), not built yet.
   * - R3
     - The kit's off nfet has no drain-source capacitance, so the schematic showed no feedthrough to
       cancel and every trim code read the same.
     - serious
     - Every finger, main and replica, carries an estimated 0.12 fF strap capacitor until the core is
       extracted. Layout will mirror the replicas' feed along the own input line.
     - ``feedthrough`` prints all 16 codes, ``feedthrough_trimmed``, and the project rows
       ``trim_code_range`` (best code from 3 to 12) and ``feedthrough_single_minimum``.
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
     - Comes with the production trim, not built yet.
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
     - The CPU time of each bench in the README, and CI's total time. dc_sweep takes 966 CPU seconds
       at ss_cold, over the 12 minutes planned, and dc_sweep_tight gave the same ten codes at
       reltol = 1e-5 as dc_sweep at 1e-4 there.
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
       line error, held to 1 mV at every corner by the project row ``range_tracking``. The model's
       tracking term comes with the model.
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
     - Comes with the production trim and the model, both described in ``signoff/pending``.
