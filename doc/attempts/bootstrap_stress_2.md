# bootstrap_stress, attempt 2

Change: the pass pfet from 1 um to 2 um and the bottom pull-down from 4 um to 2 um, because the boosted gate lagged the top node by 0.5 V at the falling edge.

Run: the bootstrap bench as a scratch run on the candidate circuit (schematic), at ss_cold and ff_hot. tt was not run.

Result: 1.847 V at ss_cold, 2.164 V at ff_hot, against 1.98 V.
