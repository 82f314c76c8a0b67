* cdac_drivers: bottom-plate drivers of one array side, supplied from vref

.subckt cdac_drivers vin gate sample c_hi7 c_hi6 c_hi5 c_hi4 c_hi3 c_hi2 c_hi1 c_hi0
+ c_lo7 c_lo6 c_lo5 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ls
+ hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 ls vref vdda vss

* 128-unit halves, 0.34 pF
* 1.1 kohm at ss_cold: 0.25 LSB in under 4 ns
xphi7 hi7 c_hi7 vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhi7 hi7 c_hi7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplo7 lo7 c_lo7 vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlo7 lo7 c_lo7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 64-unit halves, half the width
xphi6 hi6 c_hi6 vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhi6 hi6 c_hi6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplo6 lo6 c_lo6 vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlo6 lo6 c_lo6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 32-unit halves
xphi5 hi5 c_hi5 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhi5 hi5 c_hi5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplo5 lo5 c_lo5 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlo5 lo5 c_lo5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 16-unit range halves, tri-stated while tracking
* Every pfet that touches these lines sits in a vdda well, because the lines follow vin up to 1.6 V.
* Stacked pairs at twice the width of a 32-unit driver keep the same drive.
xphi4 hi4_p c_hi4 vref vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi4e hi4 late hi4_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhi4e hi4 late_b hi4_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhi4 hi4_n c_hi4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplo4 lo4_p c_lo4 vref vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplo4e lo4 late lo4_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlo4e lo4 late_b lo4_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlo4 lo4_n c_lo4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range lines to vin while tracking
* Boosted-gate nfets from the bootstrap: Vgs stays near vdda over the whole input range, so the
* line error does not depend on the level, unlike a transmission gate near mid-supply at ss_cold.
* 2 um: 0.9 kohm with 42 fF, 40 ps against the main switch's 0.4 ns
xthi4 hi4 gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtlo4 lo4 gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* re-enable delay
* The range drivers come back only after the boosted gate has fallen, or they would pull the top
* plate through a main switch that is still closing. Four inverters, three of them long, give
* 0.46 to 1.05 ns, which is 0.21 ns (ff_hot) to 0.64 ns (ss_cold) after the gate is below 0.4 V.
xd1p sample_1 sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n sample_1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p sample_2 sample_1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n sample_2 sample_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p late_b sample_2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n late_b sample_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p late late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* small halves and the single unit, 2.6 to 21 fF
xphi3 hi3 c_hi3 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnhi3 hi3 c_hi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplo3 lo3 c_lo3 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnlo3 lo3 c_lo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphi2 hi2 c_hi2 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnhi2 hi2 c_hi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplo2 lo2 c_lo2 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnlo2 lo2 c_lo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphi1 hi1 c_hi1 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnhi1 hi1 c_hi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplo1 lo1 c_lo1 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnlo1 lo1 c_lo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphi0 hi0 c_hi0 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnhi0 hi0 c_hi0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplo0 lo0 c_lo0 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnlo0 lo0 c_lo0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpls ls c_ls vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnls ls c_ls vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends cdac_drivers
