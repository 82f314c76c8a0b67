* StrongARM comparator with a NOR set-reset latch

.subckt comparator inp inn clk outp outn vdda vss

* tail
* The tail is weak and loaded, so it falls over about half a nanosecond at the clock edge. The
* pair's gate charge then leaves the floating top plates slowly enough for the bottom-plate lines
* to hold their levels.
* 0.42/0.4: low pair overdrive, 3.2 ns at 1 mV at ss_cold
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 50 fF: the tail's fall rate
xtailcap tail vdda tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* The tail goes to vdda in reset, so both input devices are off whatever the plates hold. A tail
* left floating sits a threshold below the higher input, which turns that device on alone, and
* the plates' capacitance then depends on their difference: the 128-unit halves stepped 0.8%
* further down than up at ff_hot.
xtailup tail clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
* 3.2 um2 each: pair offset sigma near 3 mV
xinp drainp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn drainn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes
* The pair's drains stay a threshold below vdda while the reset pfets lift x at the clock edge and
* while x falls, so neither swing reaches the inputs through the pair's overlap capacitance.
xcasp xp vdda drainp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: half the latch nfets' width, so the x nodes stay light
xcasn xn vdda drainn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
