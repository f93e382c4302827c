gurvtc comparator noise, estimate from .noise over the charging interval
.include spice/comparator.spice

Vdd vdd 0 {vdd}

* inputs driven directly: the sampled kT/C of the array and the hold capacitor is the model's.
* The transient splits them by +0.5 mV in the first cycle and -0.5 mV in the third for the
* race slope, which refers the ramp's voltage errors to the input where the small-signal
* gain at mid-ramp overstates it. .noise runs at the DC values.
.param split=0.25m
Vinp inp 0 dc {vdd/2} ac 1 pwl(0 {vdd/2+split} 750n {vdd/2+split} 751n {vdd/2} 1200n {vdd/2} 1201n {vdd/2-split})
Vinn inn 0 dc {vdd/2} ac 1 pwl(0 {vdd/2-split} 750n {vdd/2-split} 751n {vdd/2} 1200n {vdd/2} 1201n {vdd/2+split})

* clk starts low, so the operating point is the charging state
Vclk clksrc 0 pulse(0 {vdd} 400n 1n 1n 112.6n 454.5n)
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

* device temperature for the kT/C term
Btemp celsius 0 V=temper

* ramp and dynamic-node holders: open (1 TOhm) in the transient, 1 Ohm for .noise, both noiseless
Rholda xcmp.xvtc.rampa holda 1e12 noisy=0
Vholda holda 0 0 ac 1
Hsensea sensea 0 Vholda 1
Rholdb xcmp.xvtc.rampb holdb 1e12 noisy=0
Vholdb holdb 0 0 ac 1
Hsenseb senseb 0 Vholdb 1
Rholdxa xcmp.xvtc.xa holdxa 1e12 noisy=0
Vholdxa holdxa 0 0
Hsensexa sensexa 0 Vholdxa 1
Rholdxb xcmp.xvtc.xb holdxb 1e12 noisy=0
Vholdxb holdxb 0 0
Hsensexb sensexb 0 Vholdxb 1

.ic v(xcmp.q)=0

.control
set num_threads=1
save clk vdd xcmp.outa xcmp.outb xcmp.xvtc.rampa xcmp.xvtc.rampb

* charging interval and trip voltage, second cycle
tran 0.1n 1700n
let half = v(vdd)[0] / 2
meas tran interval_a trig v(clk) val=$&half fall=2 targ v(xcmp.outa) val=$&half rise=2
meas tran interval_b trig v(clk) val=$&half fall=2 targ v(xcmp.outb) val=$&half rise=2
meas tran fire_a when v(xcmp.outa)=$&half rise=2
meas tran fire_b when v(xcmp.outb)=$&half rise=2
meas tran trip_a find v(xcmp.xvtc.rampa) at=fire_a
meas tran trip_b find v(xcmp.xvtc.rampb) at=fire_b
let hold_a = trip_a / 2
let hold_b = trip_b / 2
set half = $&half
set interval_a = $&interval_a
set interval_b = $&interval_b
set trip_a = $&trip_a
set trip_b = $&trip_b
meas tran upper_a trig v(clk) val=$half fall=1 targ v(xcmp.outa) val=$half rise=1
meas tran upper_b trig v(clk) val=$half fall=1 targ v(xcmp.outb) val=$half rise=1
meas tran lower_a trig v(clk) val=$half fall=3 targ v(xcmp.outa) val=$half rise=3
meas tran lower_b trig v(clk) val=$half fall=3 targ v(xcmp.outb) val=$half rise=3
let slope = (upper_a - upper_b - lower_a + lower_b) / 1e-3
set slope = $&slope

* charging current noise: ramps held at half their trip voltage
alter rholda resistance=1
alter rholdb resistance=1
alter vholda dc=$&hold_a
alter vholdb dc=$&hold_b
delete all
save all
op
let current_a = i(vholda)
let current_b = i(vholdb)
let temperature = v(celsius)
echo "interval_a = $interval_a" > charging.txt
echo "interval_b = $interval_b" >> charging.txt
echo "trip_a = $trip_a" >> charging.txt
echo "trip_b = $trip_b" >> charging.txt
echo "current_a = $&current_a" >> charging.txt
echo "current_b = $&current_b" >> charging.txt
echo "temperature = $&temperature" >> charging.txt
echo "race_slope = $slope" >> charging.txt

noise v(sensea) vinp dec 20 10 1g
setplot noise1
wrdata noise_a.dat onoise_spectrum inoise_spectrum
noise v(senseb) vinn dec 20 10 1g
setplot noise3
wrdata noise_b.dat onoise_spectrum inoise_spectrum

* threshold noise of MN2: ramps at the trip voltage, dynamic nodes at vdd/2
alter vholda dc=$trip_a
alter vholdb dc=$trip_b
alter rholdxa resistance=1
alter rholdxb resistance=1
alter vholdxa dc=$half
alter vholdxb dc=$half
op
let threshold_a = -i(vholdxa)
let threshold_b = -i(vholdxb)
echo "threshold_current_a = $&threshold_a" >> charging.txt
echo "threshold_current_b = $&threshold_b" >> charging.txt
noise v(sensexa) vholda dec 20 10 1g
setplot noise5
wrdata threshold_a.dat onoise_spectrum inoise_spectrum
noise v(sensexb) vholdb dec 20 10 1g
setplot noise7
wrdata threshold_b.dat onoise_spectrum inoise_spectrum

rusage time
.endc

.end
