# bootstrap_stress, attempt 1

Change: the middle node of the hold pull-down is pulled down two gate delays after the bottom node, and the long-channel delay inverter went from L 1 um to 0.5 um into a 40 fF MIM load.

Run: the bootstrap bench as a scratch run on the candidate circuit (schematic), at ss_cold and ff_hot. tt was not run.

Result: 1.921 V at ss_cold, 2.201 V at ff_hot, against 1.98 V. At ff_hot a long-channel delay node was kicked 0.15 V past the rails by its own channel charge.
