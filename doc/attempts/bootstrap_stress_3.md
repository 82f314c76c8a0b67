# bootstrap_stress, attempt 3

Change: the series pull-down stack replaced by a NOR of sample and its delayed copy driving one lower nfet, because the stack's inner node rose above vdda.

Run: the bootstrap bench as a scratch run on the candidate circuit (schematic), at ss_cold and ff_hot. tt was not run.

Result: 1.814 V at ss_cold, 2.077 V at ff_hot, against 1.98 V. With the delayed copy's inverter then widened to 2/1 um (the NOR output had kicked it to -0.19 V), the signoff run of the first landing gave 1.890 V at tt, 1.757 V at ss_cold and 2.069 V at ff_hot. This is the circuit in spice/bootstrap.spice.
