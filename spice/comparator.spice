* StrongARM comparator with a NOR set-reset latch

.subckt comparator inp inn clk outp outn vdda vss

* tail and input pair
* 1 um tail: low pair overdrive, so a high integration gain
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3.2 um2 each: pair offset sigma near 3 mV
xinp xp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn xn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled latch
* l 0.3: latch offset well under the pair's once divided by the gain
xlnp yp yn xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn yn yp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp yp yn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn yn yp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* minimum: nodes back at vdda within 1 ns at ss_cold
xrxp xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxn xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xryp yp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xryn yn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Inverters isolate yp and yn from the latch. A NAND latch on them directly loads
* the two nodes unequally by its state, and the comparator repeats its last decision.
* 2:1 pfet to nfet: trip point near vdda/2
xbpp setp yp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpn setp yp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnp setn yn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnn setn yn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch, holds through reset
* 2 um series pfets: drives a flop D pin and wire in under 0.3 ns
xsp1 sp setn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 outp outn sp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 outp setn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 sn setp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 outn outp sn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 outn setp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
