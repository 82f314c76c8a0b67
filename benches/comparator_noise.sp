Comparator input-referred noise estimate from .noise

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/comparator.spice

.param vdd=1.8 vref=1.4
.param vcm=0.9 vod=1m

* KLU breaks .noise
.options sparse

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clocked copy, integration time at 1 mV
vclock clock_in 0 pwl(0 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0)
xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
vsourcep sourcep 0 {vcm+vod/2}
vsourcen sourcen 0 {vcm-vod/2}
rsourcep sourcep inp 100
rsourcen sourcen inn 100
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
xtimed inp inn clk outp outn vdda 0 comparator
xflopp 0 outp vddd 0 0 vddd vddd qp sky130_fd_sc_hd__dfrtp_1
xflopn 0 outn vddd 0 0 vddd vddd qn sky130_fd_sc_hd__dfrtp_1

* Copy frozen in its integration phase. That phase has no DC operating point, so
* inductors hold the pair's drains a quarter volt below the supply and the latch
* nodes at the supply, and leave them capacitive above a few tens of MHz. We keep
* them at 1 mH because 1 H stalls the transient. The top plates are left off, as
* their roll-off with the 100 ohm source would inflate the input-referred figure.
vnoisep noisep 0 dc {vcm} ac 1
vnoisen noisen 0 {vcm}
rnoisep noisep ninp 100
rnoisen noisen ninn 100
xfrozen ninp ninn vdda nout nout_b vdda 0 comparator
vdrain drain_hold 0 {vdd-0.25}
lholdxp xfrozen.xp drain_hold 1m
lholdxn xfrozen.xn drain_hold 1m
lholdyp xfrozen.yp vdda 1m
lholdyn xfrozen.yn vdda 1m

.control
* a .save line would also empty the noise plots
* the tail device's own current, since the vss pin also returns the falling nodes' junction currents
save v(clk) v(xtimed.xp) v(xtimed.xn) v(xtimed.yp) v(xtimed.yn) v(vdda) @m.xtimed.xtail.msky130_fd_pr__nfet_01v8[id]
tran 10p 20n
let half = v(vdda)[0]/2
* Integration starts once the x nodes fall 20 mV below the supply, not at the clock edge, because
* the tail first spends up to a nanosecond falling on its own capacitor while x stays up.
let start_level = v(vdda)[0] - 0.02
let drain_mid = (v(xtimed.xp)+v(xtimed.xn))/2
* integration ends as the latch nodes fall a quarter supply, near one pfet threshold
let level = 0.75*v(vdda)[0]
let latch_mid = (v(xtimed.yp)+v(xtimed.yn))/2
meas tran edge when v(clk)=$&half rise=1
meas tran started when drain_mid=$&start_level fall=1 td=$&edge
meas tran integrated when latch_mid=$&level fall=1
let t_window_ns = 1e9*(integrated - started)
echo t_window_ns = $&t_window_ns
meas tran q_tail integ @m.xtimed.xtail.msky130_fd_pr__nfet_01v8[id] from=$&started to=$&integrated
set q_tail = $&q_tail

* The noise power goes as the inverse of the pair's gm integrated over the window, and gm follows the
* tail current, so the window counts as the tail's charge over the frozen copy's full current. A tail
* that ramps through the window then reads as the shorter time that it really integrates for.
delete all
save @m.xfrozen.xtail.msky130_fd_pr__nfet_01v8[id]
op
let i_full = @m.xfrozen.xtail.msky130_fd_pr__nfet_01v8[id]
let t_integrate = $q_tail/i_full
let i_full_ua = 1e6*i_full
let q_tail_fc = 1e15*$q_tail
let t_integrate_ns = 1e9*t_integrate
let bandwidth = 1/(2*t_integrate)
echo i_full_ua = $&i_full_ua
echo q_tail_fc = $&q_tail_fc
echo t_integrate_ns = $&t_integrate_ns

delete all
* The sweep ends at its last point below the bandwidth, within 1.2% of it at 200 points a decade.
noise v(xfrozen.xp,xfrozen.xn) vnoisep dec 200 1e5 $&bandwidth
setplot noise2
* estimate only, the transient itself carries no device noise
let noise_estimate_mv_rms = 1000*inoise_total
echo noise_estimate_mv_rms is an estimate from .noise of the integration phase, to 1/(2 t_integrate)
echo noise_estimate_mv_rms = $&noise_estimate_mv_rms
.endc

.end
