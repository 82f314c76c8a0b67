* cdac_drivers: bottom-plate drivers of one array side, supplied from vref

.subckt cdac_drivers vin gate sample c_hi7 c_hi6 c_hi5 c_hi4 c_hi3 c_hi2 c_hi1 c_hi0
+ c_lo7 c_lo6 c_lo5 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ls
+ hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 ls vref vdda vss

* Each line must hold as firmly at vref as at ground while the comparator kicks the top plates
* (50 ps to 1 ns), or a code far from mid-scale turns the common-mode kick into a differential one.
* So every pfet and nfet pair has equal on-resistance. The gates stay at the logic's vdd levels,
* where the nfet moves by under 2% over the corners and the pfet by +22% (ss_cold) and -14% (ff_hot).
* Parallel 0.42 um nfet fingers move by +11% and -9%, which leaves about 7% at the corners.
* The on pfet's channel also holds its line through the gate, 8 fF more on a 128-unit line than the
* nfet's. A pfet gate capacitor from the line to vref, inverted only while the line is at ground,
* makes up the difference.

* 128-unit halves, 0.34 pF
* 390 ohm each way at tt; 0.25 LSB in 1.4 ns at ss_cold
xphi7 hi7 c_hi7 vref vref sky130_fd_pr__pfet_01v8 w=12.2 l=0.15 ad=3.538 as=3.538 pd=24.98 ps=24.98
xnhi7 hi7 c_hi7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xchi7 vref hi7 vref vref sky130_fd_pr__pfet_01v8 w=3 l=0.65 ad=0.87 as=0.87 pd=6.58 ps=6.58
xplo7 lo7 c_lo7 vref vref sky130_fd_pr__pfet_01v8 w=12.2 l=0.15 ad=3.538 as=3.538 pd=24.98 ps=24.98
xnlo7 lo7 c_lo7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xclo7 vref lo7 vref vref sky130_fd_pr__pfet_01v8 w=3 l=0.65 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 64-unit halves, half the width
xphi6 hi6 c_hi6 vref vref sky130_fd_pr__pfet_01v8 w=6.15 l=0.15 ad=1.784 as=1.784 pd=12.88 ps=12.88
xnhi6 hi6 c_hi6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
xchi6 vref hi6 vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58
xplo6 lo6 c_lo6 vref vref sky130_fd_pr__pfet_01v8 w=6.15 l=0.15 ad=1.784 as=1.784 pd=12.88 ps=12.88
xnlo6 lo6 c_lo6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
xclo6 vref lo6 vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.65 ad=0.435 as=0.435 pd=3.58 ps=3.58

* 32-unit halves
xphi5 hi5 c_hi5 vref vref sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xnhi5 hi5 c_hi5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xchi5 vref hi5 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.65 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplo5 lo5 c_lo5 vref vref sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xnlo5 lo5 c_lo5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xclo5 vref lo5 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.65 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
