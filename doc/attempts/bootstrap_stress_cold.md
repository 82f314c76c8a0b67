# bootstrap_stress at ff, 1.98 V and -40 C

Run: `make crossings` (sweeps/crossings.toml), the bootstrap bench at ff, 1.98 V, -40 C, and a scratch probe of the same bootstrap at that crossing with the middle, pulldown and sampleb nodes saved.

Result: 2.105 V against 1.98 V with the schematic core and its strap estimates, and 2.108 V in the rerun with the drawn core, on the lower hold nfet from the middle node to pulldown. While tracking that pair holds exactly vdda, 1.98 V here. At the falling edge of sample the middle node is kicked 72 mV above vdda (sampleb rising through the tie pfet) and pulldown 81 mV below ground (sample falling through the NOR's nfet), and sampleb itself overshoots vdda by 57 mV. Cold fast devices give the sharpest edges, so this case is worse than ff_hot.

This is the mechanism of the four attempts recorded for bootstrap_stress at ff_hot, run on the same circuit, and none of them was repeated at -40 C. As there, the limit equals vdda and every rail-to-rail edge overshoots its rail, so the case cannot be met as defined.

In the signoff run of the converter's configuration, the row bootstrap_stress_cold (ff_hot taken to -40 C, so with low passives) gives 2.110 V.
