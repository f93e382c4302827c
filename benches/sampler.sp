front-end settling testbench: sampler, cdac and vbias
.include spice/comparator.spice
.include spice/adc_core.spice

* Figures, all from the schematic. Each conversion runs the trial codes 512, 768, 1023 after
* the rising input step (0 to 1.6 V) and 512, 256, 1 after the falling one.
*   sample_error_lsb  largest sampled error of the two full-scale steps: V(top) - V(hold) at the
*                     last trial code against its ideal value, with the settled sample's offset
*                     removed, in input LSB (1.5625 mV)
*   pedestal_lsb      V(top) - V(hold) of a fully settled sample at vin = 0 and code 0, the top and
*                     hold pedestal mismatch that calibration trims
*   dac_settle_lsb    largest change of V(top) from the end of the reset phase to the end of the
*                     cycle over the six trial codes, in input LSB
*   loop_tau_ns       slower sampling-loop time constant of the two step samples, from the time the
*                     drop across the 1 kohm input resistor takes to fall from 20 mV to 2 mV
*   vbias_settle_mv   largest deviation of vbias at the falling edge of samp_top in a step sample
*                     from its value in the settled sample
*   top_min_v         lowest and highest V(top) during both conversions
*   top_max_v
*   bottom_lag_ns     bottom switches opening after the top switch, gate midpoints
*   drive_lag_ns      dac drivers enabled after the bottom switches opened

.option reltol=1e-4

* The controller outputs change at 50 ns + k x 454.545 ns. The input is sampled settled at 0 V
* (k = 0 to 2), after its step to 1.6 V (k = 3) and after the step back to 0 V (k = 7).

* supply, reference and input through their source impedances
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_src 0 1.6
rref vref_src vref 50
vin vin_src 0 pwl(0 0 1109.090n 0 1110.090n 1.6 2927.270n 1.6 2928.270n 0)
rin vin_src vin 1k

* controller outputs through standard-cell buffers
vsamp samp_in 0 pwl(0 0 50.000n 0 51.000n {vdd} 959.090n {vdd} 960.090n 0 1413.635n 0 1414.635n {vdd} 1868.180n {vdd} 1869.180n 0 3231.815n 0 3232.815n {vdd} 3686.360n {vdd} 3687.360n 0)
xbst samp_in vss vss vdd vdd samp_top sky130_fd_sc_hd__buf_4
xbsb samp_in vss vss vdd vdd samp_bot sky130_fd_sc_hd__buf_4
vcode9 code9_in 0 pwl(0 0 1868.180n 0 1869.180n {vdd} 4140.905n {vdd} 4141.905n 0)
vcode8 code8_in 0 pwl(0 0 2322.725n 0 2323.725n {vdd} 3686.360n {vdd} 3687.360n 0 4140.905n 0 4141.905n {vdd} 4595.450n {vdd} 4596.450n 0)
vcode7 code7_in 0 pwl(0 0 2777.270n 0 2778.270n {vdd} 3686.360n {vdd} 3687.360n 0)
vcode6 code6_in 0 pwl(0 0 2777.270n 0 2778.270n {vdd} 3686.360n {vdd} 3687.360n 0)
vcode5 code5_in 0 pwl(0 0 2777.270n 0 2778.270n {vdd} 3686.360n {vdd} 3687.360n 0)
vcode4 code4_in 0 pwl(0 0 2777.270n 0 2778.270n {vdd} 3686.360n {vdd} 3687.360n 0)
vcode3 code3_in 0 pwl(0 0 2777.270n 0 2778.270n {vdd} 3686.360n {vdd} 3687.360n 0)
vcode2 code2_in 0 pwl(0 0 2777.270n 0 2778.270n {vdd} 3686.360n {vdd} 3687.360n 0)
vcode1 code1_in 0 pwl(0 0 2777.270n 0 2778.270n {vdd} 3686.360n {vdd} 3687.360n 0)
vcode0 code0_in 0 pwl(0 0 2777.270n 0 2778.270n {vdd} 3686.360n {vdd} 3687.360n 0 4595.450n 0 4596.450n {vdd})
xbc9 code9_in vss vss vdd vdd code9 sky130_fd_sc_hd__buf_2
xbc8 code8_in vss vss vdd vdd code8 sky130_fd_sc_hd__buf_2
xbc7 code7_in vss vss vdd vdd code7 sky130_fd_sc_hd__buf_2
xbc6 code6_in vss vss vdd vdd code6 sky130_fd_sc_hd__buf_2
xbc5 code5_in vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xbc4 code4_in vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbc3 code3_in vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbc2 code2_in vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbc1 code1_in vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbc0 code0_in vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2

* front end
xsamp vin vbias top hold bot10 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 samp_top samp_bot top_sense vdd vss sampler
xdac top bot10 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ samp_bot vref vdd vss cdac
xbias samp_top vbias vdd vss vbias

* comparator as the load of top and hold, trim at mid code. Its clock is held high, so the
* interlock keeps it in reset once the top switch has opened: the settling figures read top
* as the comparator sees it at the end of a reset phase, without the kickback of the
* evaluations that follow, which the converter benches include.
vclk clk 0 {vdd}
xclock clk top_sense clk_cmp vdd vss comparator_clock
vtrim7 trim7 0 {vdd}
vtrim0 trim0 0 0
xcmp top hold clk_cmp trim7 trim0 trim0 trim0 trim0 trim0 trim0 trim0 trim0 cmp vdd vss comparator
xnext cmp vss vss vdd vdd next sky130_fd_sc_hd__inv_1
.ic v(xcmp.q)=0

.control
save v(top) v(hold) v(vbias) v(vdd) v(vin) v(vin_src) v(samp_top) v(xsamp.top_onb) v(xsamp.bot_on) v(xdac.en)
tran 1n 5054.995n

let period = 454.545e-9
let start = 50e-9
let reset = 113.636e-9
let lsb = 1.6/1024
let failed = 0

meas tran vsupply find v(vdd) at=20n
let half = vsupply/2

* switch opening of the settled, rising-step and falling-step samples
let open1 = -1
let open2 = -1
let open3 = -1
meas tran open1 when v(xsamp.top_onb)=$&half rise=1
meas tran open2 when v(xsamp.top_onb)=$&half rise=2
meas tran open3 when v(xsamp.top_onb)=$&half rise=3
if open1 < 0 or open2 < 0 or open3 < 0
  let failed = 1
end

* vbias as the top switch starts to open
let cut1 = -1
let cut2 = -1
let cut3 = -1
meas tran cut1 when v(samp_top)=$&half fall=1
meas tran cut2 when v(samp_top)=$&half fall=2
meas tran cut3 when v(samp_top)=$&half fall=3
if cut1 < 0 or cut2 < 0 or cut3 < 0
  let failed = 1
end
let vb1 = 0
let vb2 = 0
let vb3 = 0
meas tran vb1 find v(vbias) at=$&cut1
meas tran vb2 find v(vbias) at=$&cut2
meas tran vb3 find v(vbias) at=$&cut3
let vbias_dev = 1e3*max(abs(vb2 - vb1), abs(vb3 - vb1))

* switch order in the falling-step sample
let botoff = -1
let enon = -1
meas tran botoff when v(xsamp.bot_on)=$&half fall=3
meas tran enon when v(xdac.en)=$&half rise=3
if botoff < 0 or enon < 0
  let failed = 1
end

* top minus hold at known codes: settled sample, rising step, first trial, falling step
let tq = start + 3*period - 5e-9
let tu = start + 7*period - 5e-9
let tm = start + 9*period - 5e-9
let td = start + 11*period - 5e-9
let sample = 0
let diff = vector(4)
let times = vector(4)
let times[0] = tq
let times[1] = tu
let times[2] = tm
let times[3] = td
while sample < 4
  let at = times[sample]
  let vt = 1e3
  let vh = -1e3
  meas tran vt find v(top) at=$&at
  meas tran vh find v(hold) at=$&at
  let diff[sample] = vt - vh
  if abs(vt - vh) > 1
    let failed = 1
  end
  let sample = sample + 1
end

* top plate gain from the first trial after the falling step (code 512, vin 0)
let gain = (diff[2] - diff[0])/0.8
let err_up = (diff[1] - diff[0] + gain*lsb)/lsb
let err_down = (diff[3] - diff[0] - gain*lsb)/lsb

* sampling loop time constant from the input current decaying from 20 mV to 2 mV across 1 kohm
let drop = abs(v(vin_src) - v(vin))
let slowest = 0
foreach k 3 7
  let from = start + $k*period + 20e-9
  let to = start + ($k + 1)*period
  let t1 = -1
  let t2 = -1
  meas tran t1 when drop=0.02 fall=last from=$&from to=$&to
  meas tran t2 when drop=0.002 fall=last from=$&from to=$&to
  if t1 > 0 and t2 > t1
    let tau = 1e9*(t2 - t1)/ln(10)
    if tau > slowest
      let slowest = tau
    end
  else
    let failed = 1
  end
end

* dac settling over every trial code
let worst = 0
foreach k 4 5 6 8 9 10
  let ta = start + $k*period + reset
  let tb = start + ($k + 1)*period - 5e-9
  let va = 1e3
  let vb = -1e3
  meas tran va find v(top) at=$&ta
  meas tran vb find v(top) at=$&tb
  let step = abs(va - vb)/(gain*lsb)
  if step > worst
    let worst = step
  end
end

let lo = 1e3
let hi = -1e3
let lo2 = 1e3
let hi2 = -1e3
let from1 = start + 4*period
let to1 = start + 7*period
let from2 = start + 8*period
let to2 = start + 11*period
meas tran lo min v(top) from=$&from1 to=$&to1
meas tran hi max v(top) from=$&from1 to=$&to1
meas tran lo2 min v(top) from=$&from2 to=$&to2
meas tran hi2 max v(top) from=$&from2 to=$&to2

let sample_worst = max(abs(err_up), abs(err_down))
let pedestal = diff[0]/lsb
let top_low = min(lo, lo2)
let top_high = max(hi, hi2)
let bottom_lag = 1e9*(botoff - open3)
let drive_lag = 1e9*(enon - botoff)
if failed = 0
  echo "sample_error_lsb = $&sample_worst"
  echo "pedestal_lsb = $&pedestal"
  echo "dac_settle_lsb = $&worst"
  echo "loop_tau_ns = $&slowest"
  echo "vbias_settle_mv = $&vbias_dev"
  echo "top_min_v = $&top_low"
  echo "top_max_v = $&top_high"
  echo "bottom_lag_ns = $&bottom_lag"
  echo "drive_lag_ns = $&drive_lag"
else
  echo "front-end measurement failed"
end
echo "info: rising step $&err_up LSB, falling step $&err_down LSB, top-plate gain $&gain"
rusage time
.endc

.end
