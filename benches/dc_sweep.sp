* dc_sweep: whole converter on transistors, eight DC inputs and the two range points

.include ../spice/sar_adc.spice
.param vdd=1.8 vref=1.4
.param period=31.25n frame={16*period}
.param tfirst=78.125n
.param trim_code=8
* frames converted after the warm-up: 8, or 10 with the two range points
.param points=8
.param tstop={tfirst+(1+points)*frame+2*period}
.csparam points={points}
* with decisions=1 the top plates and the comparator are written out for the decision check
.param decisions=0
.csparam decisions={decisions}

* differential inputs: warm-up, eight DC points, then -1.40 V and +1.40 V
.param vd0=-1.33 vd1=-1.33 vd2=-0.95 vd3=-0.57 vd4=-0.19 vd5=0.19 vd6=0.57 vd7=0.95 vd8=1.33
.param vd9=-1.40 vd10=1.40
.param vcm=0.9 tedge=2n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vclock_supply clock_supply 0 {vdd}

* clock through a kit buffer, reset released between edges
* The buffer has its own supply, so the vddd current is the logic's alone.
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk_in 100
xclkbuf clk_in 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4
vrst rst_source 0 pwl(0 0 60n 0 60.1n {vdd})
rrst rst_source rst_n 100
vhold hold_test 0 0

* trim pins, static
vtrim0 trim0_source 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1_source 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2_source 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3_source 0 {vdd*floor(trim_code/8)}
rtrim0 trim0_source trim0 100
rtrim1 trim1_source trim1 100
rtrim2 trim2_source trim2 100
rtrim3 trim3_source trim3 100

* inputs through 100 ohm, each level set in the last cycles of the frame before
vinp inp_source 0 pwl(0 {vcm+vd0/2}
+ {tfirst+1*frame-1.5*period} {vcm+vd0/2} {tfirst+1*frame-1.5*period+tedge} {vcm+vd1/2}
+ {tfirst+2*frame-1.5*period} {vcm+vd1/2} {tfirst+2*frame-1.5*period+tedge} {vcm+vd2/2}
+ {tfirst+3*frame-1.5*period} {vcm+vd2/2} {tfirst+3*frame-1.5*period+tedge} {vcm+vd3/2}
+ {tfirst+4*frame-1.5*period} {vcm+vd3/2} {tfirst+4*frame-1.5*period+tedge} {vcm+vd4/2}
+ {tfirst+5*frame-1.5*period} {vcm+vd4/2} {tfirst+5*frame-1.5*period+tedge} {vcm+vd5/2}
+ {tfirst+6*frame-1.5*period} {vcm+vd5/2} {tfirst+6*frame-1.5*period+tedge} {vcm+vd6/2}
+ {tfirst+7*frame-1.5*period} {vcm+vd6/2} {tfirst+7*frame-1.5*period+tedge} {vcm+vd7/2}
+ {tfirst+8*frame-1.5*period} {vcm+vd7/2} {tfirst+8*frame-1.5*period+tedge} {vcm+vd8/2}
+ {tfirst+9*frame-1.5*period} {vcm+vd8/2} {tfirst+9*frame-1.5*period+tedge} {vcm+vd9/2}
+ {tfirst+10*frame-1.5*period} {vcm+vd9/2} {tfirst+10*frame-1.5*period+tedge} {vcm+vd10/2})
vinn inn_source 0 pwl(0 {vcm-vd0/2}
+ {tfirst+1*frame-1.5*period} {vcm-vd0/2} {tfirst+1*frame-1.5*period+tedge} {vcm-vd1/2}
+ {tfirst+2*frame-1.5*period} {vcm-vd1/2} {tfirst+2*frame-1.5*period+tedge} {vcm-vd2/2}
+ {tfirst+3*frame-1.5*period} {vcm-vd2/2} {tfirst+3*frame-1.5*period+tedge} {vcm-vd3/2}
+ {tfirst+4*frame-1.5*period} {vcm-vd3/2} {tfirst+4*frame-1.5*period+tedge} {vcm-vd4/2}
+ {tfirst+5*frame-1.5*period} {vcm-vd4/2} {tfirst+5*frame-1.5*period+tedge} {vcm-vd5/2}
+ {tfirst+6*frame-1.5*period} {vcm-vd5/2} {tfirst+6*frame-1.5*period+tedge} {vcm-vd6/2}
+ {tfirst+7*frame-1.5*period} {vcm-vd6/2} {tfirst+7*frame-1.5*period+tedge} {vcm-vd7/2}
+ {tfirst+8*frame-1.5*period} {vcm-vd7/2} {tfirst+8*frame-1.5*period+tedge} {vcm-vd8/2}
+ {tfirst+9*frame-1.5*period} {vcm-vd8/2} {tfirst+9*frame-1.5*period+tedge} {vcm-vd9/2}
+ {tfirst+10*frame-1.5*period} {vcm-vd9/2} {tfirst+10*frame-1.5*period+tedge} {vcm-vd10/2})
rinp inp_source vinp 100
rinn inn_source vinn 100

* converter, dout loaded by the next stage's flop inputs
xadc vinp vinn vref vdda vddd 0 clk rst_n hold_test trim0 trim1 trim2 trim3
+ dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 dout_8 dout_9 valid sar_adc
cdout0 dout_0 0 2f
cdout1 dout_1 0 2f
cdout2 dout_2 0 2f
cdout3 dout_3 0 2f
cdout4 dout_4 0 2f
cdout5 dout_5 0 2f
cdout6 dout_6 0 2f
cdout7 dout_7 0 2f
cdout8 dout_8 0 2f
cdout9 dout_9 0 2f
cvalid valid 0 2f

* solver settings
* KLU and device bypass cut the CPU time of the logic's 1500 transistors by a third. reltol must
* stay at 1e-4, because 1e-3 moved a code by 47 LSB; dc_sweep_tight checks it against 1e-5.
* A 4 ns step limit between edges saves a tenth and left the codes unchanged.
* trtol is 7, because at 20 the steps skipped over the comparator's half-nanosecond tail edge, and
* the co-simulated sequence at ff_hot then decided against up to 1.46 mV of plate difference.
.options reltol=1e-4 klu bypass=1 trtol=7 vntol=1e-5 abstol=1e-10
.tran 1n {tstop} 0 4n

.control
save v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(dout_6) v(dout_7) v(dout_8) v(dout_9)
save v(valid) v(vddd) v(inp_source) v(inn_source) i(vdda) i(vref) i(vddd)
if decisions > 0
  save v(xadc.topp) v(xadc.topn) v(xadc.comp_clk) v(xadc.comp_p) v(xadc.comp_n)
end
run
rusage time

* analog and reference current over the whole frames after the first point, valid to valid
let half = v(vddd)[0] / 2
let last_valid = points + 1
meas tran t_first when v(valid)=$&half rise=2
meas tran t_last when v(valid)=$&half rise=$&last_valid
meas tran i_vdda avg i(vdda) from=$&t_first to=$&t_last
meas tran i_vref avg i(vref) from=$&t_first to=$&t_last
let i_analog_ua = -(i_vdda + i_vref) * 1e6
print i_analog_ua

* logic supply over the same frames, a figure for the figure of merit
meas tran i_vddd avg i(vddd) from=$&t_first to=$&t_last
let i_logic_ua = -i_vddd * 1e6
print i_logic_ua

* codes, read half a cycle after each valid, and the input then
let frame = 1
while frame <= points
  let strobe = frame + 1
  meas tran t_valid when v(valid)=$&half rise=$&strobe
  let t_read = t_valid + 15.625n
  meas tran vin_plus find v(inp_source) at=$&t_valid
  meas tran vin_minus find v(inn_source) at=$&t_valid
  let vin = vin_plus - vin_minus
  let code = 0
  let bit = 0
  while bit < 10
    meas tran level find v(dout_$&bit) at=$&t_read
    if level > half
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  echo vin_$&frame = $&vin
  echo code_$&frame = $&code
  let frame = frame + 1
end

if decisions > 0
  wrdata decisions.txt v(xadc.topp) v(xadc.topn) v(xadc.comp_clk) v(xadc.comp_p) v(xadc.comp_n) v(valid)
end

* batch mode would run the .tran card once more
quit
.endc
