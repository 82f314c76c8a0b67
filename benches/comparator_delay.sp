Comparator decision time at 1 mV overdrive and supply current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/comparator.spice

.param vdd=1.8 vref=1.4
.param vcm=0.9 vod=1m

* supplies, comparator on its own source
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* 20 MHz clock, six decisions, then reset held
vclock clock_in 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0
+ 110n 0 110.1n {vdd} 135n {vdd} 135.1n 0 160n 0 160.1n {vdd} 185n {vdd} 185.1n 0
+ 210n 0 210.1n {vdd} 235n {vdd} 235.1n 0 260n 0 260.1n {vdd} 285n {vdd} 285.1n 0)
xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* inputs alternate -1 mV and +1 mV, changed in reset
vsourcep sourcep 0 pwl(0 {vcm-vod/2} 40n {vcm-vod/2} 40.2n {vcm+vod/2} 90n {vcm+vod/2} 90.2n {vcm-vod/2}
+ 140n {vcm-vod/2} 140.2n {vcm+vod/2} 190n {vcm+vod/2} 190.2n {vcm-vod/2} 240n {vcm-vod/2} 240.2n {vcm+vod/2})
vsourcen sourcen 0 pwl(0 {vcm+vod/2} 40n {vcm+vod/2} 40.2n {vcm-vod/2} 90n {vcm-vod/2} 90.2n {vcm+vod/2}
+ 140n {vcm+vod/2} 140.2n {vcm-vod/2} 190n {vcm-vod/2} 190.2n {vcm+vod/2} 240n {vcm+vod/2} 240.2n {vcm-vod/2})
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* top plates, 1.4 pF each
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

xdut inp inn clk outp outn vdda 0 comparator

* logic input flops and wire
xflopp 0 outp vddd 0 0 vddd vddd qp sky130_fd_sc_hd__dfrtp_1
xflopn 0 outn vddd 0 0 vddd vddd qn sky130_fd_sc_hd__dfrtp_1
cwirep outp 0 2f
cwiren outn 0 2f

.save v(clk) v(outp) v(outn) i(vdda)
.tran 10p 500n

* +1 mV decision on the second edge, -1 mV on the third
.meas tran edge_up when v(clk)={vdd/2} rise=1 td=55n
.meas tran outp_up when v(outp)={vdd/2} rise=1 td=55n
.meas tran outn_down when v(outn)={vdd/2} fall=1 td=55n
.meas tran edge_down when v(clk)={vdd/2} rise=1 td=105n
.meas tran outn_up when v(outn)={vdd/2} rise=1 td=105n
.meas tran outp_down when v(outp)={vdd/2} fall=1 td=105n
.meas tran t_up_ns param='(max(outp_up, outn_down) - edge_up)*1e9'
.meas tran t_down_ns param='(max(outn_up, outp_down) - edge_down)*1e9'
.meas tran t_decide_ns param='max(t_up_ns, t_down_ns)'

* supply current over four decisions, then in reset
.meas tran supply_decide avg i(vdda) from=60n to=260n
.meas tran supply_idle avg i(vdda) from=400n to=500n
.meas tran i_decide_ua param='-1e6*supply_decide'
.meas tran i_idle_na param='-1e9*supply_idle'

.end
