# Design notes

Each entry is a design failure met while building the converter, with its cause and the fix. Figures name the run that made them.

## Range lines lag the input at mid-scale (cdac_drivers)

The range halves (hi4 and lo4, 16 units each) were first tied to vin through transmission gates with the pfet in a vdda well. A scratch run at ss_cold (one line with its 16 units into a 1.4 pF top plate, a 0.99 MHz tone of 0.9 V ± 0.7 V through 100 ohm, ngspice transient, schematic) showed the line up to 100 mV away from vin near 0.8 V. There both devices have under 0.1 V of overdrive, with the body effect on top, so the gate turns into a large resistor exactly where the tone is fastest. The error depends on the level and reaches the top plate scaled by about 32/512, which is far above the distortion budget.

Fix: each range line is tied to vin by an nfet whose gate is that side's boosted gate from the bootstrap, so its Vgs stays near vdda over the whole range. The same scratch run with this nfet gave ±0.1 mV. The tri-stated range drivers come back through a delay of four inverters, so the line is never driven while its nfet is still on.
