trim dac sweep of the comparator at zero differential input
.include spice/comparator.spice

.param tclk={1/2.2meg}
.param tlead=5
.param tsweep={tlead*tclk}
.param vcm={vdd/2}
.param dvin=5m

vsupply vdd 0 {vdd}

* clock, 113.6 ns reset and 340.9 ns evaluation
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 112.6n {tclk})
rclock clock_source clk 50

* inputs near mid-rail, a known differential pair in periods 2 and 3
vinp inp_source 0 pwl(0 {vcm} {2*tclk+5n} {vcm} {2*tclk+6n} {vcm+dvin/2} {3*tclk+5n} {vcm+dvin/2}
+ {3*tclk+6n} {vcm-dvin/2} {4*tclk+5n} {vcm-dvin/2} {4*tclk+6n} {vcm})
vinn inn_source 0 pwl(0 {vcm} {2*tclk+5n} {vcm} {2*tclk+6n} {vcm-dvin/2} {3*tclk+5n} {vcm-dvin/2}
+ {3*tclk+6n} {vcm+dvin/2} {4*tclk+5n} {vcm+dvin/2} {4*tclk+6n} {vcm})
rinp inp_source inp 5k
rinn inn_source inn 5k

* array and hold capacitor loads
xarray inp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
xhold inn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* staggered bit edges keep ngspice from meeting nearly coincident breakpoints
* trim code counts up once a period from 128 through 255 and 0 to 127. Each code is applied
* 305 to 319 ns after the rising edge of the period before the one that reads it, once both
* converters of that period have fired, because the drawn cell nodes need most of a period to
* settle after a carry. The controller likewise holds a trim code for a whole sampling cycle
* before the first comparison that uses it. The sources give the inverted bits, because the
* controller cells invert
.param tchange={300n-tclk}
vbit7 bit7_n 0 pulse(0 {vdd} {tsweep+128*tclk+tchange+19n} 1n 1n {128*tclk-1n} {256*tclk})
vbit6 bit6_n 0 pulse({vdd} 0 {tsweep+64*tclk+tchange+17n} 1n 1n {64*tclk-1n} {128*tclk})
vbit5 bit5_n 0 pulse({vdd} 0 {tsweep+32*tclk+tchange+15n} 1n 1n {32*tclk-1n} {64*tclk})
vbit4 bit4_n 0 pulse({vdd} 0 {tsweep+16*tclk+tchange+13n} 1n 1n {16*tclk-1n} {32*tclk})
vbit3 bit3_n 0 pulse({vdd} 0 {tsweep+8*tclk+tchange+11n} 1n 1n {8*tclk-1n} {16*tclk})
vbit2 bit2_n 0 pulse({vdd} 0 {tsweep+4*tclk+tchange+9n} 1n 1n {4*tclk-1n} {8*tclk})
vbit1 bit1_n 0 pulse({vdd} 0 {tsweep+2*tclk+tchange+7n} 1n 1n {2*tclk-1n} {4*tclk})
vbit0 bit0_n 0 pulse({vdd} 0 {tsweep+tclk+tchange+5n} 1n 1n {tclk-1n} {2*tclk})
vcal cal_n 0 {vdd}

* controller output cells
xdrive7 bit7_n 0 0 vdd vdd trim7 sky130_fd_sc_hd__inv_1
xdrive6 bit6_n 0 0 vdd vdd trim6 sky130_fd_sc_hd__inv_1
xdrive5 bit5_n 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1
xdrive4 bit4_n 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
xdrive3 bit3_n 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
xdrive2 bit2_n 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
xdrive1 bit1_n 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
xdrive0 bit0_n 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
xdrivecal cal_n 0 0 vdd vdd cal sky130_fd_sc_hd__inv_1

xdut inp inn clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal cmp vdd 0 comparator
xnext cmp 0 0 vdd vdd next sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option numdgt=12

* at the default reltol the ramp crossings scatter by 10 to 20 ps, a sixth of a step at ff_hot
option reltol=1e-4
save v(clk) v(vdd) v(inp) v(inn) v(xdut.outa) v(xdut.outb) v(xdut.xvtc.rampa) v(xdut.xvtc.rampb)
tran 1n 118.64u 0 2n

* per-period delays of both converters from the falling clock edge
* The ramps are timed at 0.8 V, below the trip point (1.12 to 1.16 V), because the outputs
* switch within one 2 ns time step. The output times only confirm which converter fires first.
meas tran supply_level find v(vdd) at=1n
let half = supply_level/2
let level = 0.8
let tperiod = 1/2.2e6
let periods = 261
let lead = 5
let sweep = vector(periods)*0
let vdiff = vector(periods)*0
let delay_a = vector(periods)*0
let delay_b = vector(periods)*0
let output_a = vector(periods)*0
let output_b = vector(periods)*0
let code = vector(periods)*0
let input_pair = v(inp) - v(inn)
let p = 0
while p < periods
  let start = p*tperiod + 60e-9
  let sample = p*tperiod + 110e-9
  let ramp_a = -1
  let ramp_b = -1
  let fire_a = -1
  let fire_b = -1
  let input_step = 1
  meas tran ramp_a trig v(clk) val=$&half fall=1 td=$&start targ v(xdut.xvtc.rampa) val=$&level rise=1 td=$&start
  meas tran ramp_b trig v(clk) val=$&half fall=1 td=$&start targ v(xdut.xvtc.rampb) val=$&level rise=1 td=$&start
  meas tran fire_a trig v(clk) val=$&half fall=1 td=$&start targ v(xdut.outa) val=$&half cross=1 td=$&start
  meas tran fire_b trig v(clk) val=$&half fall=1 td=$&start targ v(xdut.outb) val=$&half cross=1 td=$&start
  meas tran input_step find input_pair at=$&sample
  let vdiff[p] = input_step
  let delay_a[p] = ramp_a
  let delay_b[p] = ramp_b
  let output_a[p] = fire_a
  let output_b[p] = fire_b
  let code[p] = 128
  if p >= lead
    let code[p] = p - lead + 128
    let sweep[p] = 1
  end
  if code[p] > 255
    let code[p] = code[p] - 256
  end
  let p = p + 1
end
set resultplot = $curplot
setplot new
let period = vector({$resultplot}.periods)
let code = {$resultplot}.code
let sweep = {$resultplot}.sweep
let vdiff = {$resultplot}.vdiff
let delay_a = {$resultplot}.delay_a
let delay_b = {$resultplot}.delay_b
let output_a = {$resultplot}.output_a
let output_b = {$resultplot}.output_b
setscale period
set wr_singlescale
set wr_vecnames
wrdata trim_codes.txt code sweep vdiff delay_a delay_b output_a output_b
rusage time
.endc
.end
