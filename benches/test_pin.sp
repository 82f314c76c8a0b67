* test_pin: whole converter on transistors, held frames with hold_test, release and power-down

.include ../spice/sar_adc.spice
.param vdd=1.8 vref=1.4
.param period=31.25n frame={16*period}
.param tfirst=78.125n
.param trim_best=8

* frames: 0 warm-up, 1 sample, 2 to 4 held at trim_best, 5 and 6 held at code 0, 7 released
* The sample sits 10 mV above zero, so that its code is clear of the 511/512 edge.
.param vmid=0.01 vlow=-1.40 vhigh=1.40 vnew=-0.95
.param vcm=0.9 tedge=2n
.param tend1={tfirst+2*frame} tend2={tfirst+3*frame} tend3={tfirst+4*frame}
.param tend4={tfirst+5*frame} tend5={tfirst+6*frame} tend6={tfirst+7*frame} tend7={tfirst+8*frame}
.param ttrim={tend4-1.25*period}
.param tpower_down={tend7-0.75*period}
.param tstop={tend7+300n}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vclock_supply clock_supply 0 {vdd}

* clock through a kit buffer on its own supply, reset released between edges
* The clock stops low after cycle 15 of frame 7, so the power-down current is leakage alone.
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period} 130)
rclk clk_source clk_in 100
xclkbuf clk_in 0 0 clock_supply clock_supply clk sky130_fd_sc_hd__clkbuf_4
vrst rst_source 0 pwl(0 0 60n 0 60.1n {vdd} {tpower_down} {vdd} {tpower_down+100p} 0)
rrst rst_source rst_n 100

* hold_test high for frames 2 to 6, taken at the frame boundary
vhold hold_source 0 pwl(0 0 {tend1-1.5*period} 0 {tend1-1.5*period+tedge} {vdd}
+ {tend6-1.5*period} {vdd} {tend6-1.5*period+tedge} 0)
rhold hold_source hold_test 100

* trim pins, trim_best until the input is back at mid-scale after frame 4, then code 0
.param trim_bit0={trim_best-2*floor(trim_best/2)}
.param trim_bit1={floor(trim_best/2)-2*floor(trim_best/4)}
.param trim_bit2={floor(trim_best/4)-2*floor(trim_best/8)}
.param trim_bit3={floor(trim_best/8)}
vtrim0 trim0_source 0 pwl(0 {vdd*trim_bit0} {ttrim} {vdd*trim_bit0} {ttrim+tedge} 0)
vtrim1 trim1_source 0 pwl(0 {vdd*trim_bit1} {ttrim} {vdd*trim_bit1} {ttrim+tedge} 0)
vtrim2 trim2_source 0 pwl(0 {vdd*trim_bit2} {ttrim} {vdd*trim_bit2} {ttrim+tedge} 0)
vtrim3 trim3_source 0 pwl(0 {vdd*trim_bit3} {ttrim} {vdd*trim_bit3} {ttrim+tedge} 0)
rtrim0 trim0_source trim0 100
rtrim1 trim1_source trim1 100
rtrim2 trim2_source trim2 100
rtrim3 trim3_source trim3 100

* inputs through 100 ohm, each level set in cycle 14 or 15 of the frame before
vinp inp_source 0 pwl(0 {vcm+vmid/2}
+ {tend1-1.5*period} {vcm+vmid/2} {tend1-1.5*period+tedge} {vcm+vlow/2}
+ {tend2-1.5*period} {vcm+vlow/2} {tend2-1.5*period+tedge} {vcm+vhigh/2}
+ {tend3-1.5*period} {vcm+vhigh/2} {tend3-1.5*period+tedge} {vcm+vlow/2}
+ {tend4-1.75*period} {vcm+vlow/2} {tend4-1.75*period+tedge} {vcm+vmid/2}
+ {tend4-0.75*period} {vcm+vmid/2} {tend4-0.75*period+tedge} {vcm+vlow/2}
+ {tend5-1.5*period} {vcm+vlow/2} {tend5-1.5*period+tedge} {vcm+vhigh/2}
+ {tend6-1.5*period} {vcm+vhigh/2} {tend6-1.5*period+tedge} {vcm+vnew/2})
vinn inn_source 0 pwl(0 {vcm-vmid/2}
+ {tend1-1.5*period} {vcm-vmid/2} {tend1-1.5*period+tedge} {vcm-vlow/2}
+ {tend2-1.5*period} {vcm-vlow/2} {tend2-1.5*period+tedge} {vcm-vhigh/2}
+ {tend3-1.5*period} {vcm-vhigh/2} {tend3-1.5*period+tedge} {vcm-vlow/2}
+ {tend4-1.75*period} {vcm-vlow/2} {tend4-1.75*period+tedge} {vcm-vmid/2}
+ {tend4-0.75*period} {vcm-vmid/2} {tend4-0.75*period+tedge} {vcm-vlow/2}
+ {tend5-1.5*period} {vcm-vlow/2} {tend5-1.5*period+tedge} {vcm-vhigh/2}
+ {tend6-1.5*period} {vcm-vhigh/2} {tend6-1.5*period+tedge} {vcm-vnew/2})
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
* abstol at 1e-12 A, because the power-down figure is a fraction of a nanoampere.
* Device bypass stays off: it let the held plates drift by 0.07 mV a frame, and costs no time here.
* trtol is 7, as in dc_sweep, for the comparator's slow tail edge.
.options reltol=1e-4 klu bypass=0 trtol=7 vntol=1e-5 abstol=1e-12
.tran 1n {tstop}

.control
save v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(dout_6) v(dout_7) v(dout_8) v(dout_9)
save v(valid) v(vddd) v(inp_source) v(inn_source) v(xadc.topp) v(xadc.topn) i(vdda) i(vref)
run
rusage time

* codes, read half a cycle after each valid, and the held difference at the end of cycle 3
let half = v(vddd)[0] / 2
let frame = 1
while frame <= 7
  let strobe = frame + 1
  meas tran t_valid when v(valid)=$&half rise=$&strobe
  let t_read = t_valid + 15.625n
  let t_held = t_valid - 10 * 31.25n - 2n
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
  if frame = 1
    let code_sample = code
    let spread_best = 0
    let spread_zero = 0
  end
  if frame >= 2 & frame <= 6
    meas tran top_plus find v(xadc.topp) at=$&t_held
    meas tran top_minus find v(xadc.topn) at=$&t_held
    let held_mv = (top_plus - top_minus) * 1e3
    echo held_mv_$&frame = $&held_mv
    let move = abs(code - code_sample)
    if frame <= 4 & move > spread_best
      let spread_best = move
    end
    if frame >= 5 & move > spread_zero
      let spread_zero = move
    end
  end
  if frame = 2
    let held_low_first = held_mv
    let vin_low = vin
  end
  if frame = 3
    let held_high = held_mv
    let vin_high = vin
  end
  if frame = 4
    let held_low_last = held_mv
  end
  if frame = 5
    let held_zero_low = held_mv
  end
  if frame = 6
    let held_zero_high = held_mv
  end
  if frame = 7
    let code_release = code
    let vin_release = vin
  end
  let frame = frame + 1
end

* held difference per volt of input step
* At the best code the two -1.40 V frames bracket the +1.40 V one, so their mean cancels a
* linear drift of the held difference from frame to frame.
let step_best = (held_high - (held_low_first + held_low_last) / 2) * 1e-3
let step_zero = (held_zero_high - held_zero_low) * 1e-3
let held_ft_best_db = 20 * log10(abs(step_best / (vin_high - vin_low)))
let held_ft_code0_db = 20 * log10(abs(step_zero / (vin_high - vin_low)))
print held_ft_best_db held_ft_code0_db

* codes of the held frames against the sample's code, and the released frame against its input
let held_code_spread_lsb = spread_best
let held_code_spread_code0_lsb = spread_zero
let release_ideal = 512 + vin_release * 1024 / 2.8
let release_error_lsb = code_release - release_ideal
print held_code_spread_lsb held_code_spread_code0_lsb release_error_lsb

* power-down current, vdda plus vref, over the last 100 ns and the 100 ns before as a settling check
let t_last = time[length(time) - 1]
let t_from = t_last - 100n
let t_early = t_last - 200n
meas tran pd_vdda avg i(vdda) from=$&t_from to=$&t_last
meas tran pd_vref avg i(vref) from=$&t_from to=$&t_last
meas tran early_vdda avg i(vdda) from=$&t_early to=$&t_from
meas tran early_vref avg i(vref) from=$&t_early to=$&t_from
let pd_current_na = -(pd_vdda + pd_vref) * 1e9
let pd_current_early_na = -(early_vdda + early_vref) * 1e9
print pd_current_na pd_current_early_na

* batch mode would run the .tran card once more
quit
.endc
