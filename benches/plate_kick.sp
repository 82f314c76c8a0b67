* plate_kick: differential change of the floating top plates as the comparator starts to evaluate

.include ../spice/sar_adc.spice
.param vdd=1.8 vref=1.4
.param vcm=0.9 tclock=5n half_period=15.625n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}

* inputs at mid-scale through 100 ohm, switches open throughout
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source vinp 100
rinn inn_source vinn 100
vsample sample_source 0 0
rsample sample_source sample_in 100
xsamplebuf sample_in 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2

* sampling network in hold, the plates' own load
xbootp vinp gatep sample vdda 0 bootstrap
xbootn vinn gaten sample vdda 0 bootstrap
xcore vinp vinn topp topn gatep gaten trim0 trim1 trim2 trim3 vdda 0 sampler_core
xwires topp topn 0 top_plate_wires
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* full-scale code, static: every P half at vref, every N half at ground
* The control lines are the logic's, at vdd levels, through its output buffers.
vcontrol_low control_low_source 0 0
vcontrol_high control_high_source 0 {vdd}
xcontrol_low control_low_source 0 0 vddd vddd c_low sky130_fd_sc_hd__buf_2
xcontrol_high control_high_source 0 0 vddd vddd c_high sky130_fd_sc_hd__buf_2
xdrvp vinp gatep sample c_low c_low c_low c_low c_low c_low c_low c_low
+ c_low c_low c_low c_low c_low c_low c_low c_low c_low
+ hip7 hip6 hip5 hip4 hip3 hip2 hip1 hip0 lop7 lop6 lop5 lop4 lop3 lop2 lop1 lop0 lsp vref vdda 0 cdac_drivers
xdrvn vinn gaten sample c_high c_high c_high c_high c_high c_high c_high c_high
+ c_high c_high c_high c_high c_high c_high c_high c_high c_high
+ hin7 hin6 hin5 hin4 hin3 hin2 hin1 hin0 lon7 lon6 lon5 lon4 lon3 lon2 lon1 lon0 lsn vref vdda 0 cdac_drivers
xarrp topp hip7 hip6 hip5 hip4 hip3 hip2 hip1 hip0 lop7 lop6 lop5 lop4 lop3 lop2 lop1 lop0 lsp 0 cdac_array
xarrn topn hin7 hin6 hin5 hin4 hin3 hin2 hin1 hin0 lon7 lon6 lon5 lon4 lon3 lon2 lon1 lon0 lsn 0 cdac_array

* bottom-plate line estimates, as in sar_adc
cwhip7 hip7 0 2f
cwhip6 hip6 0 2f
cwhip5 hip5 0 2f
cwhip4 hip4 0 2f
cwhip3 hip3 0 2f
cwhip2 hip2 0 2f
cwhip1 hip1 0 2f
cwhip0 hip0 0 2f
cwlop7 lop7 0 2f
cwlop6 lop6 0 2f
cwlop5 lop5 0 2f
cwlop4 lop4 0 2f
cwlop3 lop3 0 2f
cwlop2 lop2 0 2f
cwlop1 lop1 0 2f
cwlop0 lop0 0 2f
cwlsp lsp 0 2f
cwhin7 hin7 0 2f
cwhin6 hin6 0 2f
cwhin5 hin5 0 2f
cwhin4 hin4 0 2f
cwhin3 hin3 0 2f
cwhin2 hin2 0 2f
cwhin1 hin1 0 2f
cwhin0 hin0 0 2f
cwlon7 lon7 0 2f
cwlon6 lon6 0 2f
cwlon5 lon5 0 2f
cwlon4 lon4 0 2f
cwlon3 lon3 0 2f
cwlon2 lon2 0 2f
cwlon1 lon1 0 2f
cwlon0 lon0 0 2f
cwlsn lsn 0 2f

* comparator clock from a kit clock buffer, two evaluations at the converter's rate
* The first one only sets the state that reset leaves behind. From the operating point the tail starts
* near 0.7 V, while after the converter's half period of reset it sits near 0.4 V, so only the second
* evaluation is measured.
vclock clock_source 0 pwl(0 0 {tclock} 0 {tclock+100p} {vdd} {tclock+half_period} {vdd}
+ {tclock+half_period+100p} 0 {tclock+2*half_period} 0 {tclock+2*half_period+100p} {vdd})
xclock clock_source 0 0 vddd vddd comp_clk sky130_fd_sc_hd__clkbuf_4

* comparator, loaded by the logic's input flops
xcmp topp topn comp_clk outp outn vdda 0 comparator
xflopp 0 outp vddd 0 0 vddd vddd qp sky130_fd_sc_hd__dfrtp_1
xflopn 0 outn vddd 0 0 vddd vddd qn sky130_fd_sc_hd__dfrtp_1
cwirep outp 0 2f
cwiren outn 0 2f

* plates floating at equal levels
* The operating point holds both plates at the common mode, and the transient lets them go.
.ic v(topp)={vcm} v(topn)={vcm}

.options klu trtol=1 abstol=1e-12 vntol=1e-7

* 10 ns after the measured edge: when the kick leaves the plates only microvolts apart, the
* comparator takes over 5 ns to decide at ss_cold.
.tran 2p {tclock+2*half_period+10n} 0 10p

.control
save v(topp) v(topn) v(comp_clk) v(outp) v(outn) v(vddd) v(xcmp.yp) v(xcmp.yn)
run

* differential change over the first nanosecond of evaluation, against its value at the edge
let half = v(vddd)[0] / 2
meas tran t_edge when v(comp_clk)=$&half rise=2
let t_end = t_edge + 1n
let difference = v(topp) - v(topn)
let common = (v(topp) + v(topn)) / 2
meas tran diff_edge find difference at=$&t_edge
meas tran common_edge find common at=$&t_edge
meas tran diff_high max difference from=$&t_edge to=$&t_end
meas tran diff_low min difference from=$&t_edge to=$&t_end
meas tran common_low min common from=$&t_edge to=$&t_end
let kick_diff_mv = 1e3 * max(abs(diff_high - diff_edge), abs(diff_low - diff_edge))
let kick_common_mv = 1e3 * (common_low - common_edge)
print kick_diff_mv kick_common_mv

* the same for each plate, for the record
meas tran topp_edge find v(topp) at=$&t_edge
meas tran topn_edge find v(topn) at=$&t_edge
meas tran topp_low min v(topp) from=$&t_edge to=$&t_end
meas tran topn_low min v(topn) from=$&t_edge to=$&t_end
let kick_vref_side_mv = 1e3 * (topp_low - topp_edge)
let kick_ground_side_mv = 1e3 * (topn_low - topn_edge)
print kick_vref_side_mv kick_ground_side_mv

* the same up to the decision
* The latch's regeneration kicks the plates apart in the direction of its own decision, by about
* 0.4% of the latch nodes' split, which does no harm. So over the integration, until the latch
* nodes' mean falls a quarter supply and regeneration starts, every change counts, and from there
* to the decision (latch nodes split by a tenth of the supply) only a change against the decision.
let split = abs(v(xcmp.yp) - v(xcmp.yn))
let tenth = v(vddd)[0] / 10
meas tran t_decided when split=$&tenth rise=1 td=$&t_edge
let latch_mid = (v(xcmp.yp) + v(xcmp.yn)) / 2
let three_quarters = 0.75 * v(vddd)[0]
meas tran t_integrated when latch_mid=$&three_quarters fall=1 td=$&t_edge
meas tran diff_high_integrated max difference from=$&t_edge to=$&t_integrated
meas tran diff_low_integrated min difference from=$&t_edge to=$&t_integrated
let kick_diff_integration_mv = 1e3 * max(abs(diff_high_integrated - diff_edge), abs(diff_low_integrated - diff_edge))

* +1 where yp fell first, so the comparator took topp as the higher plate
meas tran yp_decided find v(xcmp.yp) at=$&t_decided
meas tran yn_decided find v(xcmp.yn) at=$&t_decided
let direction = (yn_decided - yp_decided) / abs(yn_decided - yp_decided)
let against = direction * (diff_edge - difference)
meas tran against_max max against from=$&t_edge to=$&t_decided
let kick_against_decision_mv = 1e3 * against_max
let kick_diff_decided_mv = max(kick_diff_integration_mv, kick_against_decision_mv)
let integration_ns = 1e9 * (t_integrated - t_edge)
let decision_ns = 1e9 * (t_decided - t_edge)
print kick_diff_integration_mv kick_against_decision_mv kick_diff_decided_mv integration_ns decision_ns
quit
.endc

.end
