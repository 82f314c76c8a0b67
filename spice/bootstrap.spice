* bootstrap: boosted gate driver for one sampling switch

.subckt bootstrap vin gate sample vdda vss

* sample inverse and its late copy
xinvp sampleb sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um: even edges with the 1 um nfet
xinvn sampleb sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslowp slow sampleb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.5 um into 40 fF: about 1 ns of delay
xslown slow sampleb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcslow slow vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3  $ 40 fF: the input edge's kick falls with the square of the length
xlatep lateb slow vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlaten lateb slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boot capacitor, 0.3 pF
xcboot0 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ 3 x 100 fF: over 10 times the gate and node load
xcboot1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcboot2 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* charge in hold
* The bottom node is held low until the input nfet has taken it over. Released together with
* sample, it dips to -0.5 V as the gate draws its charge from the top node, which puts 2.3 V on
* the gates of the sample-driven nfets.
* The n-wells of the pfets on the top node sit on that node, which is the highest in both phases.
xcharge vdda gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um: refills 0.3 pF within the 375 ns hold
xbottom bottom sampleb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um: the gate keeps up with the top node as the bottom falls
xbottomlate bottom lateb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um: holds the bottom dip under 0.1 V

* boost while tracking
* The nfets whose gate is boosted sit in isolated p-wells (deep n-well at vdda) tied to the bottom
* node, so their gate-to-body voltage stays at the boost instead of vin plus vdda.
xinput bottom gate vin bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um: moves the bottom node with vin
xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um: the gate follows the top node down within 0.3 V
xpgateup pgate gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgatedown pgate gate bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgatestart pgate sample bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate pull-down in hold
* The middle node goes to vdda while tracking, so the upper nfet stays off at any vin and sees
* no more than vin across it. A tie to vin would turn it on at low inputs and drain the gate.
* The upper nfet conducts only once the middle node is a threshold below vdda, so the middle
* node is pulled down two gate delays after the bottom node. By then the bottom node has taken
* the gate down with it, and the upper nfet never sees more than about 1.6 V at ss_cold.
xholdupper gate vdda middle middle sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 um over 2 um: the middle node falls no faster than the gate, own p-well on the middle node
xholdlower middle pulldown vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um: gate fall under 0.3 ns
xmiddletie middle sampleb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* late rise, early fall for the lower nfet
* A nor of sample and its two-stage copy. A series nfet stack gated by sampleb would let the
* middle node lift its floating inner node, and the lower gate with it, at every rising edge.
* The falling output kicks the copy through the output pfet, so its inverter is sized to hold it.
xpulldelayp pulldelay sampleb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um over 1 um: keeps the kick under 0.1 V
xpulldelayn pulldelay sampleb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullfirstp pullstack sample vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsecondp pulldown pulldelay pullstack vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullsamplen pulldown sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldelayedn pulldown pulldelay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bootstrap
