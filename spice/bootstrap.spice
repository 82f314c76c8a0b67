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

* boot capacitor, 0.4 pF
xcboot0 top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 3 x 133 fF: the cut's kick capacitors load the top node as well as the gate
xcboot1 top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcboot2 top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* charge in hold
* The bottom node is pulled down with the gate once the input nfet is cut, and held low until
* the input nfet has taken it over. Released together with sample, it dips to -0.5 V as the gate
* draws its charge from the top node, which puts 2.3 V on the gates of the sample-driven nfets.
* The n-wells of the pfets on the top node sit on that node, which is the highest in both phases.
* The pfets that are off across the whole supply in hold have L 0.18 um or more, which cuts
* their leakage at ff_hot about 40 times.
xcharge vdda gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um: refills 0.4 pF within the 375 ns hold
xbottom bottom pulldown vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5 um: the bottom node falls no faster than the gate can follow
xbottomlate bottom lateb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um: holds the bottom dip under 0.1 V

* boost while tracking
* The nfets whose gate is boosted sit in isolated p-wells (deep n-well at vdda) tied to the bottom
* node, so their gate-to-body voltage stays at the boost instead of vin plus vdda.
xinput bottom inputgate vin bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum: its junction and overlap are all that vin feeds at switch-off
xpass gate pgate top top sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3 um: the gate follows the falling top node, L 0.18 um: off in hold
xpgateup pgate gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgatedown pgate gate bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgatestart pgate sample bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate pull-down in hold
* The middle node goes to vdda while tracking, so the upper nfet stays off at any vin and sees
* no more than vin across it. A tie to vin would turn it on at low inputs and drain the gate.
* The upper nfet conducts only once the middle node is a threshold below vdda, so the gate starts
* down after the bottom node. The tie and the lower nfet share their input, so the middle node
* never floats, because a floating middle node is lifted past vdda by the gate at the cut.
xholdupper gate vdda middle middle sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 um over 1.5 um: the middle node falls no faster than the gate, own p-well on the middle node
xholdlower middle pulldown vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5 um: gate fall under 0.3 ns, and the middle node no faster
xmiddletie middle pulldown vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 0.18 um: off in hold

* late rise, early fall for the pull-downs
* A nor of sample and its two-stage copy. A series nfet stack gated by sampleb would let the
* middle node lift its floating inner node, and the lower gate with it, at every rising edge.
* The falling output kicks the copy through the output pfet, so its inverter is sized to hold it.
xpulldelayp pulldelay sampleb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um over 1 um: keeps the kick under 0.1 V, L 0.18 um: off in hold
xpulldelayn pulldelay sampleb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullfirstp pullstack sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um: pulldown drives both pull-downs and the middle tie
xpullsecondp pulldown pulldelay pullstack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpullsamplen pulldown sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldelayedn pulldown pulldelay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input cut
* At the end of tracking the input nfet is turned off before the floating domain is pulled down,
* so vin feeds no charge into it while the main switch opens. The falling sample kicks cutb low
* through a capacitor, which turns cut high and the input nfet off. cutkick kicks cut high at the
* same time and gives back most of the charge that the first kick drew out of the domain. The
* rising sample kicks both back, helped by the cascode from cutbsource, which also holds cutb on
* the bottom node through the hold and after power-up, and by the forced reset below. The nfets
* here share the bottom node's p-well and the pfets the top node's n-well.
xkickp cutkick sample vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: cutkick rises within the sample edge
xkickn cutkick sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkickcutb cutb sample sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75  $ 7 fF: over twice the cutb node, so the kick takes it past the inverter
xkickcut cut cutkick sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 9 fF: returns the charge of the cutb kick and its coupling
xcutbkeep cutb cut top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ L 0.5 um: weak against the kick
xcutbhold cutb cut cutbstack bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: cutb follows the falling bottom node
xcutbholdgate cutbstack gate bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off until the gate is up, so it lets the reset through
xcutp cut cutb top top sky130_fd_pr__pfet_01v8 w=0.85 l=0.15 ad=0.25 as=0.25 pd=2.28 ps=2.28  $ 0.85 um: cut follows the falling top node against its kick capacitor
xcutn cut cutb bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinputup inputgate cut top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ L 0.18 um: off in hold
xinputcut inputgate cut bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum: the input nfet's gate follows the falling bottom node

* reset path
* The cascode only conducts once cutb is a threshold below vdda, so it never touches cutb while
* tracking. Its p-well sits on cutbsource.
xcutbcascode cutb vdda cutbsource cutbsource sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.5 um: weaker than the stack, cutb stays within 60 mV of the bottom node
xcutbtie cutbsource sampleb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: cutb is past the inverter as the gate rises, L 0.18 um: off in hold
xcutbrelease cutbsource sampleb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* forced reset as tracking starts
* The kick alone left the latch cut through tracking on one side of a mismatch sample at ff_hot,
* so the input nfet never tied the bottom node to vin. While sample is high and lateb still holds
* the bottom node at ground, this stack pulls cut to ground outright. As hold starts both inner
* nodes go to vdda, so the cascode sees no more than the top node less vdda, and the lower one
* goes back to ground only once lateb has risen, after the kick on cut has settled.
xcutcascode cut vdda cutreset cutreset sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: little load on cut, own p-well on cutreset
xcutresetsample cutreset sample cutresetstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 0.25 um: off across the supply in hold
xcutresetlate cutresetstack lateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcutresettie cutreset sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ L 0.18 um: off across the supply in tracking
xcutstacktie cutresetstack sample stacktie vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcutstacklate stacktie lateb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off with lateb, so no current flows in hold

.ends bootstrap
