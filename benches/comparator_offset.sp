Comparator input-referred offset from a slow differential ramp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/comparator.spice

.param vdd=1.8 vref=1.4
.param vcm=0.9
.param ramp_start=-25.05m ramp_end=25.05m ramp_time=3.34u
.param period=20n first_edge=10n
.param ramp_step={(ramp_end-ramp_start)*period/ramp_time}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* one decision every 20 ns, 0.3 mV of ramp apart
vclock clock_in 0 pulse(0 {vdd} {first_edge-50p} 100p 100p {period/2-100p} {period})
xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

vsourcep sourcep 0 pwl(0 {vcm+ramp_start/2} {ramp_time} {vcm+ramp_end/2})
vsourcen sourcen 0 pwl(0 {vcm-ramp_start/2} {ramp_time} {vcm-ramp_end/2})
rsourcep sourcep inp 100
rsourcen sourcen inn 100
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

xdut inp inn clk outp outn vdda 0 comparator

xflopp 0 outp vddd 0 0 vddd vddd qp sky130_fd_sc_hd__dfrtp_1
xflopn 0 outn vddd 0 0 vddd vddd qn sky130_fd_sc_hd__dfrtp_1
cwirep outp 0 2f
cwiren outn 0 2f

.save v(outp)
.tran 1n {ramp_time}

* The first decision clears outp, so the first rise after it marks the threshold.
* It lies between the ramp at that edge and one step before.
.meas tran flip when v(outp)={vdd/2} rise=1 td={first_edge+period/2}
.meas tran flip_edge param='first_edge + period*floor((flip-first_edge)/period)'
.meas tran offset_mv param='1000*(ramp_start + (ramp_end-ramp_start)*flip_edge/ramp_time - ramp_step/2)'

.end
