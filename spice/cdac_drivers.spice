* cdac_drivers: bottom-plate drivers of one array side, supplied from vref

.subckt cdac_drivers vin gate sample c_hi7 c_hi6 c_hi5 c_hi4 c_hi3 c_hi2 c_hi1 c_hi0
+ c_lo7 c_lo6 c_lo5 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ls
+ hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 ls vref vdda vss

* Each line must hold as firmly at vref as at ground while the comparator kicks the top plates
* (50 ps to 1 ns), or a code far from mid-scale turns the common-mode kick into a differential one
* in proportion to the difference of the on pfet's and the on nfet's resistance.
* No choice of widths makes the two track over 1.62 to 1.98 V and -40 to 85 C, because the pfet
* runs near its zero-temperature point from vref while the nfet follows its mobility and vdda
* (ratio 1.42 at ff, 1.98 V, -40 C and 0.69 at ss, 1.62 V, 85 C). So the 128-, 64- and 32-unit
* halves are four times as strong as settling needs, which cuts the difference by four.
* The pair is still matched at the sign-off corners. Parallel 0.42 um nfet fingers move with the
* corners like the pfet (+11% and -9%, where a wide nfet moves under 2% and the pfet +22% and -14%).
* The on pfet's channel also holds its line through the gate more than the nfet's, so a pfet gate
* capacitor from the line to vref, inverted only while the line is at ground, makes up the difference.
* Two inverters on vdda drive the gates of these halves, so the logic sees 2 fF instead of 15 fF.
* Their pfets are high-Vt, because a standard pfet at l 0.15 leaks about 52 nA per um at ff_hot with
* vdda across it, and half of them sit that way in power-down. The final gates swing to vdda, which
* keeps each off pfet at least 0.2 V beyond its source at vref.

* 128-unit halves, 0.34 pF
* 98 ohm each way at tt; 0.25 LSB in 0.85 ns at ss_cold, gate inverters included
xahi7p hi7_a c_hi7 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ 1.26 um: 0.11 ns into the second inverter at ss_cold
xahi7n hi7_a c_hi7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: four to six times the high-Vt pfet's drive per um
xbhi7p hi7_g hi7_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 6 um: the 62 fF of gates up in 0.2 ns at ss_cold
xbhi7n hi7_g hi7_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5 um: the same gates down in 0.14 ns
xphi7 hi7 hi7_g vref vref sky130_fd_pr__pfet_01v8 w=12.2 l=0.15 ad=3.538 as=3.538 pd=24.98 ps=24.98 m=4  $ 4 x 12.2 um: the nfets' on-resistance
xnhi7 hi7 hi7_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24  $ 24 fingers: a quarter of the 390 ohm that settling needs
xchi7 vref hi7 vref vref sky130_fd_pr__pfet_01v8 w=3 l=0.65 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2  $ 2 x 3 um: least kick at tt once the gates sit on the inverters
xalo7p lo7_a c_lo7 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xalo7n lo7_a c_lo7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblo7p lo7_g lo7_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xblo7n lo7_g lo7_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xplo7 lo7 lo7_g vref vref sky130_fd_pr__pfet_01v8 w=12.2 l=0.15 ad=3.538 as=3.538 pd=24.98 ps=24.98 m=4
xnlo7 lo7 lo7_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24
xclo7 vref lo7 vref vref sky130_fd_pr__pfet_01v8 w=3 l=0.65 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2

* 64-unit halves, half the width
xahi6p hi6_a c_hi6 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xahi6n hi6_a c_hi6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbhi6p hi6_g hi6_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbhi6n hi6_g hi6_a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xphi6 hi6 hi6_g vref vref sky130_fd_pr__pfet_01v8 w=6.15 l=0.15 ad=1.784 as=1.784 pd=12.88 ps=12.88 m=4
xnhi6 hi6 hi6_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12
xchi6 vref hi6 vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
xalo6p lo6_a c_lo6 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xalo6n lo6_a c_lo6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblo6p lo6_g lo6_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xblo6n lo6_g lo6_a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xplo6 lo6 lo6_g vref vref sky130_fd_pr__pfet_01v8 w=6.15 l=0.15 ad=1.784 as=1.784 pd=12.88 ps=12.88 m=4
xnlo6 lo6 lo6_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12
xclo6 vref lo6 vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2

* 32-unit halves
* second inverter a third of the 128-unit one, for 21 fF of gates
xahi5p hi5_a c_hi5 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xahi5n hi5_a c_hi5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbhi5p hi5_g hi5_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbhi5n hi5_g hi5_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphi5 hi5 hi5_g vref vref sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=4
xnhi5 hi5 hi5_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xchi5 vref hi5 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.65 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xalo5p lo5_a c_lo5 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xalo5n lo5_a c_lo5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblo5p lo5_g lo5_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblo5n lo5_g lo5_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplo5 lo5 lo5_g vref vref sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=4
xnlo5 lo5 lo5_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xclo5 vref lo5 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.65 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* 16-unit range halves, tri-stated while tracking
* Every pfet that touches these lines sits in a vdda well, because the lines follow vin up to 1.6 V.
* The gate capacitor's diffusion is at vref, so the line only reaches its gate.
xphi4 hi4_p c_hi4 vref vdda sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xphi4e hi4 late hi4_p vdda sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xnhi4e hi4 late_b hi4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
xnhi4 hi4_n c_hi4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
xchi4 vref hi4 vref vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.65 ad=0.638 as=0.638 pd=4.98 ps=4.98
xplo4 lo4_p c_lo4 vref vdda sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xplo4e lo4 late lo4_p vdda sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18
xnlo4e lo4 late_b lo4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
xnlo4 lo4_n c_lo4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
xclo4 vref lo4 vref vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.65 ad=0.638 as=0.638 pd=4.98 ps=4.98

* range lines to vin while tracking
* Boosted-gate nfets from the bootstrap: Vgs stays near vdda over the whole input range, so the
* line error does not depend on the level, unlike a transmission gate near mid-supply at ss_cold.
* 2 um: 0.9 kohm with 42 fF, 40 ps against the main switch's 0.4 ns
xthi4 hi4 gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtlo4 lo4 gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* re-enable delay
* The range drivers come back only after the boosted gate has fallen, or they would pull the top
* plate through a main switch that is still closing. Four inverters, three of them long, give
* 0.46 to 1.00 ns into the wider range devices, which the range_tracking bench puts 0.25 ns (ff_hot)
* to 0.63 ns (ss_cold) after the gate is below 0.4 V.
* The last pull-up is stacked, because it sits off across the whole supply in power-down and leaked
* 37 nA at ff_hot as a single device. Its edge only cuts the range drivers as tracking starts.
xd1p sample_1 sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n sample_1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p sample_2 sample_1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n sample_2 sample_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p late_b sample_2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n late_b sample_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p late late_b late_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4q late_p late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* small halves and the single unit, 2.6 to 21 fF
* One minimum nfet finger sets the size here.
xphi3 hi3 c_hi3 vref vref sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xnhi3 hi3 c_hi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchi3 vref hi3 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplo3 lo3 c_lo3 vref vref sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xnlo3 lo3 c_lo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclo3 vref lo3 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphi2 hi2 c_hi2 vref vref sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xnhi2 hi2 c_hi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchi2 vref hi2 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplo2 lo2 c_lo2 vref vref sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xnlo2 lo2 c_lo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclo2 vref lo2 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphi1 hi1 c_hi1 vref vref sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xnhi1 hi1 c_hi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchi1 vref hi1 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplo1 lo1 c_lo1 vref vref sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xnlo1 lo1 c_lo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclo1 vref lo1 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58
xphi0 hi0 c_hi0 vref vref sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xnhi0 hi0 c_hi0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchi0 vref hi0 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplo0 lo0 c_lo0 vref vref sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xnlo0 lo0 c_lo0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclo0 vref lo0 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpls ls c_ls vref vref sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xnls ls c_ls vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcls vref ls vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.65 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends cdac_drivers
