bootstrap stress: largest terminal difference of any bootstrap device, the boost at the end of tracking and the charge that vin feeds into the bootstrap at switch-off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bootstrap.spice
.include ../spice/sampler_core.spice
.include ../spice/cdac_array.spice
.include ../spice/cdac_drivers.spice
.include ../spice/sar_adc.spice

.param vdd=1.8 vref=1.4
.param offp=0.9 ampp=0.7 offn=0.9 ampn=-0.7

* supplies
vvdda vdda 0 {vdd}
vvref vref 0 {vref}

* inputs through 100 ohm
vsrcp srcp 0 sin({offp} {ampp} 1meg)
vsrcn srcn 0 sin({offn} {ampn} 1meg)
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* sample at the logic's timing, 125 ns track and 375 ns hold
vclock clock 0 pulse(0 {vdd} 50n 0.2n 0.2n 125n 500n)
xbuffer clock 0 0 vdda vdda sample sky130_fd_sc_hd__clkbuf_4

* bootstraps, each vin pin through its own current probe
vsensep vinp bootinp 0
vsensen vinn bootinn 0
xbootp bootinp gatep sample vdda 0 bootstrap
xbootn bootinn gaten sample vdda 0 bootstrap

* their load, arrays at the initial state and trim code 0
xcore vinp vinn topp topn gatep gaten 0 0 0 0 vdda 0 sampler_core
xwires topp topn 0 top_plate_wires
xarrp topp hip7 hip6 hip5 hip4 hip3 hip2 hip1 hip0 lop7 lop6 lop5 lop4 lop3 lop2 lop1 lop0 lsp 0 cdac_array
xdrvp vinp gatep sample 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ hip7 hip6 hip5 hip4 hip3 hip2 hip1 hip0 lop7 lop6 lop5 lop4 lop3 lop2 lop1 lop0 lsp vref vdda 0 cdac_drivers
xarrn topn hin7 hin6 hin5 hin4 hin3 hin2 hin1 hin0 lon7 lon6 lon5 lon4 lon3 lon2 lon1 lon0 lsn 0 cdac_array
xdrvn vinn gaten sample 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ hin7 hin6 hin5 hin4 hin3 hin2 hin1 hin0 lon7 lon6 lon5 lon4 lon3 lon2 lon1 lon0 lsn vref vdda 0 cdac_drivers

.options klu bypass=1 trtol=0.1

.control
let stress = 0
let when = 0
set worst = none
let boost = 10
let charge = 0
let charge_early = 0
let missing = 0
set first = ( sampleb sampleb sample sampleb sample slow slow slow lateb lateb lateb top vdda vdda
+ gate bottom bottom pulldown bottom bottom bottom inputgate gate pgate pgate gate pgate sample gate
+ vdda middle middle pulldown pulldelay pulldelay pulldelay pullstack pullstack pulldown pulldown
+ pulldelay pulldown cutkick cutkick cutkick cutb cut cutb cutb cut cutb cutb cut cut cutbstack
+ cutbstack inputgate inputgate cutb cutb vdda cutbsource cutbsource cut cut vdda cutreset cutreset
+ cutresetstack cutresetstack cutresetstack cutreset cutresetstack stacktie cutresetstack sample
+ lateb )
set second = ( sample vdda vdda vss vss sampleb vdda vss slow vdda vss bottom gate top top pulldown
+ vss vss lateb inputgate vin vin pgate top bottom bottom sample bottom middle middle pulldown vss
+ vdda sampleb vdda vss sample vdda pulldelay pullstack pullstack sample sample vdda vss sample
+ cutkick cut top top cutbstack bottom cutbstack bottom bottom gate cut top vdda cutbsource
+ cutbsource sampleb vss vdda cutreset cutreset cutresetstack vss vss lateb sample sample vdda vdda
+ stacktie stacktie stacktie )

* full-scale tone, then 0.2 V on one side and 1.6 V on the other
foreach case 1 2
  if $case = 2
    alterparam offp = 0.2
    alterparam ampp = 0
    alterparam offn = 1.6
    alterparam ampn = 0
    reset
  end
  save sample vdda vinp vinn gatep gaten vsensep#branch vsensen#branch
  + xbootp.sampleb xbootp.slow xbootp.lateb xbootp.top xbootp.bottom xbootp.pgate xbootp.middle
  + xbootn.sampleb xbootn.slow xbootn.lateb xbootn.top xbootn.bottom xbootn.pgate xbootn.middle
  + xbootp.pulldelay xbootp.pulldown xbootp.pullstack xbootn.pulldelay xbootn.pulldown xbootn.pullstack
  + xbootp.inputgate xbootp.cut xbootp.cutb xbootp.cutkick xbootp.cutbstack xbootp.cutbsource
  + xbootn.inputgate xbootn.cut xbootn.cutb xbootn.cutkick xbootn.cutbstack xbootn.cutbsource
  + xbootp.cutreset xbootp.cutresetstack xbootp.stacktie xbootn.cutreset xbootn.cutresetstack xbootn.stacktie
* pulldown undershoots for 15 ps as tracking ends. With the default truncation tolerance the
* steps miss up to 50 mV of it, so trtol is 0.1, good to about 1 mV. The 1 ns step limit is for
* the tone between edges.
  tran 0.1n 2.05u 0 1n

  foreach side p n
    let vin = v(vin{$side})
    let gate = v(gate{$side})
    let sample = v(sample)
    let vdda = v(vdda)
    let vss = 0 * time
    let sampleb = v(xboot{$side}.sampleb)
    let slow = v(xboot{$side}.slow)
    let lateb = v(xboot{$side}.lateb)
    let top = v(xboot{$side}.top)
    let bottom = v(xboot{$side}.bottom)
    let pgate = v(xboot{$side}.pgate)
    let middle = v(xboot{$side}.middle)
    let pulldelay = v(xboot{$side}.pulldelay)
    let pulldown = v(xboot{$side}.pulldown)
    let pullstack = v(xboot{$side}.pullstack)
    let inputgate = v(xboot{$side}.inputgate)
    let cut = v(xboot{$side}.cut)
    let cutb = v(xboot{$side}.cutb)
    let cutkick = v(xboot{$side}.cutkick)
    let cutbstack = v(xboot{$side}.cutbstack)
    let cutbsource = v(xboot{$side}.cutbsource)
    let cutreset = v(xboot{$side}.cutreset)
    let cutresetstack = v(xboot{$side}.cutresetstack)
    let stacktie = v(xboot{$side}.stacktie)

*   every pair of nodes that one device spans
    let pair = 1
    repeat 77
      set one = $first[$&pair]
      set two = $second[$&pair]
      let spread = abs($one - $two)
      let across = vecmax(spread)
      if across > const.stress
        let const.stress = across
        let const.when = vecmax((spread ge across) * time)
        set worst = "$one to $two, side $side, case $case"
      end
      let pair = pair + 1
    end

*   lowest boost over the last 5 ns of each tracking phase
    let lift = gate - vin
    foreach frame 0 1 2 3
      let start = 169e-9 + $frame * 500e-9
      let window = (time ge start) * (time le start + 5e-9)
      let lowest = vecmin(lift * window + 10 * (1 - window))
      if lowest < const.boost
        let const.boost = lowest
      end
    end

*   charge that vin feeds at each switch-off
*   From pulldown, which drives both pull-downs, rising through half supply to the gate falling
*   through vin + 0.4 V. The main switch's fingers need at least 0.66 V of drive for 100 nA W/L
*   at 50 mV (ff_hot, vin 0.2 V), so the window closes after the switch has opened. The early
*   figure starts as sample falls through half supply and counts the cut as well. Each time is
*   preset, so a window that is not found counts as missing instead of reusing the last one.
    let half = vdda[0] / 2
    let drive = gate - vin
    let feed = i(vsense{$side})
    foreach frame 1 2 3 4
      let t_sample = -1
      let t_pull = -1
      let t_open = -1
      meas tran t_sample when sample=$&half fall=$frame
      if t_sample > 0
        meas tran t_pull when pulldown=$&half rise=1 td=$&t_sample
        meas tran t_open when drive=0.4 fall=1 td=$&t_sample
      end
      if t_pull > 0 and t_open > t_pull
        let fed = 1
        let fed_early = 1
        meas tran fed integ feed from=$&t_pull to=$&t_open
        meas tran fed_early integ feed from=$&t_sample to=$&t_open
        if abs(fed) > const.charge
          let const.charge = abs(fed)
        end
        if abs(fed_early) > const.charge_early
          let const.charge_early = abs(fed_early)
        end
      else
        echo "no switch-off window: side $side, case $case, frame $frame"
        let const.missing = const.missing + 1
      end
    end
  end
end

* a missing window prints both charges as 1e15 fC
if const.missing > 0
  let const.charge = 1
  let const.charge_early = 1
end

echo "v_stress_max_v = $&const.stress"
echo "boost_min_v = $&const.boost"
let q_vin_max_fc = const.charge * 1e15
let q_vin_from_sample_fc = const.charge_early * 1e15
print q_vin_max_fc q_vin_from_sample_fc
echo "worst pair: $worst at $&const.when s"
.endc

.end
