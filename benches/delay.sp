gurvtc comparator zero-input delay
.include spice/comparator.spice

Vdd vdd 0 {vdd}

* inp sees the dac array (1025 units of 1.2 um) and inn the hold capacitor, both from vbias through 5 kOhm
Vbias vbias 0 {vdd/2}
Rtop vbias inp 5k
Rhold vbias inn 5k
Xarray inp 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1025 m=1025
Xhold inn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* 2.2 MHz, 113.6 ns reset and 340.9 ns evaluation at 50%
Vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 112.6n 454.5n)
Rclk clksrc clk 50

* mid-range trim code 128, half-step cell off
Vtrim7 trim7 0 {vdd}
Vtrim6 trim6 0 0
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vcal cal 0 0

Xcmp inp inn clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal cmp vdd 0 comparator
Xnext cmp 0 0 vdd vdd next sky130_fd_sc_hd__inv_1

.ic v(xcmp.q)=0

.control
set num_threads=1
save clk vdd xcmp.xff.outn xcmp.xff.outp

* zero_input_ns is measured in the second cycle from clk falling through vdd/2 to the first
* flip-flop output (outn or outp) falling through vdd/2. At zero input cmp need not toggle, while
* one of the two always falls once the flip-flop has resolved, and cmp follows it by the nand
* latch and buffer delay. The target is the first fall after the second cycle's reset starts
* (td = one period): at zero input the first cycle's resolution can cross vdd/2 twice (0.7 ns
* apart at tt and 50 C), so counting falls from the start took it for the second cycle.
tran 0.1n 910n
let decided = (v(xcmp.xff.outn) + v(xcmp.xff.outp) - abs(v(xcmp.xff.outn) - v(xcmp.xff.outp))) / 2
let half = v(vdd)[0] / 2
meas tran tdelay trig v(clk) val=$&half fall=2 targ decided val=$&half td=454.5n fall=1
if tdelay > 0
  set delay_here = $&tdelay
else
  set delay_here = 0
end

* reference run at 27 C
option temp=27
tran 0.1n 910n
let decided = (v(xcmp.xff.outn) + v(xcmp.xff.outp) - abs(v(xcmp.xff.outn) - v(xcmp.xff.outp))) / 2
let half = v(vdd)[0] / 2
meas tran tdelay27 trig v(clk) val=$&half fall=2 targ decided val=$&half td=454.5n fall=1
if tdelay27 > 0
  set delay_27 = $&tdelay27
else
  set delay_27 = 0
end

if $delay_here > 0
  let nsec = $delay_here * 1e9
  echo "zero_input_ns = $&nsec"
  if $delay_27 > 0
    let drift = abs($delay_here / $delay_27 - 1) * 100
    echo "drift_pct = $&drift"
  end
end
rusage time
.endc

.end
