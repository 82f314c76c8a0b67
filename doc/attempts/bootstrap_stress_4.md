# bootstrap_stress, attempt 4

Change: the NOR's two pfets swapped in their stack.

Run: the bootstrap bench as a scratch run on the candidate circuit (schematic), at tt and ss_cold. ff_hot was not run.

Result: 2.071 V at tt and 1.873 V at ss_cold, both worse than attempt 3, so it was reverted.

Analysis of all four: at ff_hot the limit equals vdda (1.98 V), and every rail-to-rail inverter output in the same run overshoots its rail by 20 to 90 mV at an edge (sampleb reaches 2.023 V). The worst pair is the lower hold nfet from the middle node to its gate, which holds vdda while tracking and takes an edge's overshoot on top. Wider devices add coupling and holding strength in the same proportion, so the overshoot stays, and the row cannot be met as defined at a 1.98 V corner. With the drawn core in place of the schematic one, the signoff run gives 2.087 V at ff_hot.
