gurvtc trim dac bias start-up from supply ramp to the first trim decision
.include spice/comparator.spice

* reset is released twait after supply-good, and the controller decides its first trim bit
* 12 clock periods later (two waits, one sampling cycle, nine comparisons)
.param tramp=1u
.param twait=100u
.param tclk={1/2.2meg}
.param tdecide={tramp + twait + 12*tclk}

* supply from 0 over tramp, supply-good at tramp
Vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* inp sees the dac array and inn the hold capacitor, both from vbias through 5 kOhm
Vbias vbias 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})
Rtop vbias inp 5k
Rhold vbias inn 5k
Xarray inp 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 MF=1025 m=1025
Xhold inn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* The clock is held high, so both converters stay in reset with their MP3 branch on. V1 then sits
* at its operating level, and a running clock would cost minutes without moving the bias node.
Vclk clksrc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rclk clksrc clk 50

* reset state of the controller: trim code 128, half-step cell on
Xdrive7 0 0 0 vdd vdd trim7 sky130_fd_sc_hd__inv_1
Xdrive6 vdd 0 0 vdd vdd trim6 sky130_fd_sc_hd__inv_1
Xdrive5 vdd 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1
Xdrive4 vdd 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
Xdrive3 vdd 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
Xdrive2 vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xdrive1 vdd 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xdrive0 vdd 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
Xdrivecal 0 0 0 vdd vdd cal sky130_fd_sc_hd__inv_1

Xcmp inp inn clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal cmp vdd 0 comparator
Xnext cmp 0 0 vdd vdd next sky130_fd_sc_hd__inv_1

* probe unit on the bias node, its drain current read by Vprobe
Vprobe vdd probe 0
Xprobe probe xcmp.xtrim.bias 0 0 sky130_fd_pr__nfet_01v8 L=14 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0

.tran 50n {tdecide + 1u} 0 100n

.control
set num_threads=1

* settled unit current from the operating point at full supply
op
let settled = i(vprobe)
set settled_here = $&settled

* the run stops 1 us after the first trim decision
run
let tdecide = time[length(time)-1] - 1e-6
meas tran early find i(vprobe) at=$&tdecide
let unit_error_pct = 100*abs(early/$settled_here - 1)
print unit_error_pct
rusage time
.endc
.end
