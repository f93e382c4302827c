gurvtc offset change with the sampling edge moved
.include spice/comparator.spice
.include spice/adc_core.spice

* samp_top and samp_bot leave the controller with the bridge's 1 ns edge at the clock edge;
* shift moves both edges against the clock
.param shift=0
.param lsb={1.6/1024}

Vdd vdd 0 {vdd}
Vref vref_source 0 1.6
Rref vref_source vref 50
Vin vin_source 0 {512.5*lsb}
Rin vin_source vin 1k

* clock edges cross vdd/2 at 100 ns and 554.5 ns
Vclk clk_source 0 pulse(0 {vdd} 99.5n 1n 1n 112.6n 454.5n)
Rclk clk_source clk 50

* sampling cycle from the first edge, switches open at the second
Vsamp_top samp_top 0 pwl(0 0 {100n+shift} 0 {101n+shift} {vdd} {554.5n+shift} {vdd} {555.5n+shift} 0)
Vsamp_bot samp_bot 0 pwl(0 0 {100n+shift} 0 {101n+shift} {vdd} {554.5n+shift} {vdd} {555.5n+shift} 0)

* dac at 512, trim at mid code, half-step cell off
Vcode9 code9 0 {vdd}
Vcode8 code8 0 0
Vcode7 code7 0 0
Vcode6 code6 0 0
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vtrim7 trim7 0 {vdd}
Vtrim6 trim6 0 0
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vcal cal 0 0

Xadc vin vref clk samp_top samp_bot code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal cmp vdd 0 adc_core
Xnext cmp 0 0 vdd vdd next sky130_fd_sc_hd__inv_1
.ic v(xadc.xcomparator.q)=0

.control
set num_threads=1
save xadc.top xadc.hold

* sampled difference near the end of the first reset phase, when the converters are idle
tran 0.2n 660n
let difference = v(xadc.top) - v(xadc.hold)
meas tran nominal find difference at=650n
set nominal = $&nominal

alterparam shift=-2n
reset
tran 0.2n 660n
let difference = v(xadc.top) - v(xadc.hold)
meas tran early find difference at=650n
set early = $&early

alterparam shift=2n
reset
tran 0.2n 660n
let difference = v(xadc.top) - v(xadc.hold)
meas tran late find difference at=650n
set late = $&late

let early_mv = ($early - $nominal) * 1e3
let late_mv = ($late - $nominal) * 1e3
echo "early_shift_mv = $&early_mv"
echo "late_shift_mv = $&late_mv"
let worst = max(abs(early_mv), abs(late_mv))
echo "offset_shift_mv = $&worst"
rusage totiter traniter tranpoints trancuriters time
.endc

.end
