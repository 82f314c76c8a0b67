* StrongARM comparator with a NOR set-reset latch

.subckt comparator inp inn clk outp outn vdda vss

* tail
* The MIM capacitor is linear, so the tail falls at an even rate from vdda. A MOS capacitor is off
* near vdda, and the tail then dropped by 0.8 V within 0.1 ns at ff_cold_high, the fastest part of
* the kick.
* 0.55/0.4: tail current for the integration charge, 3.2 ns at 1 mV at ss_cold
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.4 ad=0.16 as=0.16 pd=1.68 ps=1.68
* about 22 fF: the tail falls to 0.2 V in about 0.6 ns at tt
xtailcap tail vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* The tail goes to vdda in reset, so both input devices are off whatever the plates hold. A tail
* left floating sits a threshold below the higher input, which turns that device on alone, and
* the plates' capacitance then depends on their difference: the 128-unit halves stepped 0.8%
* further down than up at ff_hot.
xtailup tail clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
* 3.2 um2 each: pair offset sigma near 3.4 mV
* 10/0.32 rather than 8/0.4: nearer weak inversion for less noise, and its channel forms slowly
* enough for the ramp below to follow. A wider pair costs plate capacitance, its own and that of
* its cancellation, which comes out of the array's reach.
xinp drainp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.32 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn drainn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.32 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drain reset
* The drains go to vdda in reset as well. The cascodes alone leave them a threshold below vdda,
* and a plate near 1.6 V then holds its device at the edge of conduction from the drain side, so
* the 128-unit halves stepped 0.45% further down than up at ff_hot without these pfets.
xresetdp drainp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetdn drainn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick cancellation
* As the tail falls and then the drains, the pair's overlap and channel draw about 10 fC from
* each floating plate. The ramp node rises from ground over the same time and returns that charge
* through a MIM capacitor on each input, so the plates' common-mode kick stays near 1 mV at tt.
* Linear capacitors leave the plates' capacitance independent of their levels, and the ramp is
* held at ground in reset.
* 2 um: the ramp starts with the tail at the clock edge
xrampgatep rampgate clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrampgaten rampgate clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.4/0.4 on 22 fF: the ramp spans the tail's fall and the drains' fall after it
xrampup ramp rampgate vdda vdda sky130_fd_pr__pfet_01v8 w=1.4 l=0.4 ad=0.41 as=0.41 pd=3.38 ps=3.38
xrampdown ramp rampgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrampcap ramp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* 4.8 fF each: the pair's charge over a full ramp
xcancelp inp ramp sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xcanceln inn ramp sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* cascodes
* Once the pair conducts, its drains sit a threshold below vdda while the reset pfets lift x at the
* clock edge and while x falls, so neither swing reaches the inputs through the pair's overlap
* capacitance.
xcasp xp vdda drainp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: noise under 0.1% of the pair's at ff_hot
xcasn xn vdda drainn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration capacitors
* about 10 fF on each x node: integrated charge for a noise estimate near 0.35 mV at ff_hot
xintegratep vss xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintegraten vss xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled latch
* l 0.2: latch offset well under the pair's once divided by the integration gain
xlnp yp yn xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn yn yp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp yp yn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn yn yp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* minimum: nodes back at vdda within 1 ns at ss_cold
xrxp xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxn xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xryp yp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xryn yn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Inverters isolate yp and yn from the latch. A NAND latch on them directly loads
* the two nodes unequally by its state, and the comparator repeats its last decision.
* 2:1 pfet to nfet: trip point near vdda/2
xbpp setp yp supply vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpn setp yp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnp setn yn supply vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnn setn yn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverter supply, cut in reset
* In reset both inverter pfets are off with the whole supply across them, and at l 0.15 a pfet leaks
* about 56 nA per um at ff_hot. A longer inverter pfet would move the trip point and cost 0.15 ns,
* so a header that is off in reset takes the supply instead.
xclockbp clockb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclockbn clockb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xheader supply clockb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3 um: wider than both 2 um inverter pfets, so the edge into the latch keeps its speed

* set-reset latch, holds through reset
* 2 um series pfets: drives a flop D pin and wire in under 0.3 ns
* l 0.2 on the pfets driven by the other output: one of them is off in reset, and it leaks 0.3 nA
* at ff_hot against 110 nA at l 0.15
xsp1 sp setn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 outp outn sp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 outp setn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 sn setp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 outn outp sn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 outn setp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
