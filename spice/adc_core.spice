* gurvtc converter core: sampler, capacitor DAC, bias divider, comparator and input buffers

* every control line from the controller enters through a standard cell
.subckt ctrl_inputs samp_top samp_bot
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal
+ st sb c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 t7 t6 t5 t4 t3 t2 t1 t0 cal_buf vdd vss
Xfrontend samp_top samp_bot trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal
+ st sb t7 t6 t5 t4 t3 t2 t1 t0 cal_buf vdd vss frontend_inputs
Xbuf_c9 code9 vss vss vdd vdd c9 sky130_fd_sc_hd__buf_1
Xbuf_c8 code8 vss vss vdd vdd c8 sky130_fd_sc_hd__buf_1
Xbuf_c7 code7 vss vss vdd vdd c7 sky130_fd_sc_hd__buf_1
Xbuf_c6 code6 vss vss vdd vdd c6 sky130_fd_sc_hd__buf_1
Xbuf_c5 code5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_1
Xbuf_c4 code4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_1
Xbuf_c3 code3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_1
Xbuf_c2 code2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_1
Xbuf_c1 code1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_1
Xbuf_c0 code0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_1
.ends ctrl_inputs

* switch and trim lines, all that the sampler and the comparator take
.subckt frontend_inputs samp_top samp_bot trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal
+ st sb t7 t6 t5 t4 t3 t2 t1 t0 cal_buf vdd vss
Xbuf_st samp_top vss vss vdd vdd st sky130_fd_sc_hd__buf_2
Xbuf_sb samp_bot vss vss vdd vdd sb sky130_fd_sc_hd__buf_2
Xbuf_t7 trim7 vss vss vdd vdd t7 sky130_fd_sc_hd__buf_1
Xbuf_t6 trim6 vss vss vdd vdd t6 sky130_fd_sc_hd__buf_1
Xbuf_t5 trim5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_1
Xbuf_t4 trim4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
Xbuf_t3 trim3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
Xbuf_t2 trim2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
Xbuf_t1 trim1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
Xbuf_t0 trim0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
Xbuf_cal cal vss vss vdd vdd cal_buf sky130_fd_sc_hd__buf_1
.ends frontend_inputs

* The converters' reset kicks top and hold through the followers' gates, so it must not
* start before the top and hold switches are open: the reset waits for the sampler's own
* sense of its top switch, whatever the skew of samp_top against clk.
.subckt comparator_clock clk top_sense clk_cmp vdd vss
Xbuf clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_2
Xgate top_sense clk_buf vss vss vdd vdd clk_cmp sky130_fd_sc_hd__and2b_1
.ends comparator_clock

.subckt adc_core vin vref clk samp_top samp_bot
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal cmp vdd vss

Xinputs samp_top samp_bot code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal
+ st sb c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 t7 t6 t5 t4 t3 t2 t1 t0 cal_buf vdd vss ctrl_inputs

Xclock clk top_sense clk_cmp vdd vss comparator_clock

* analog blocks
Xbias st vbias vdd vss vbias
Xsampler vin vbias top hold bot10 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 st sb top_sense vdd vss sampler
Xdac top bot10 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 sb vref vdd vss cdac
Xcomparator top hold clk_cmp t7 t6 t5 t4 t3 t2 t1 t0 cal_buf cmp vdd vss comparator

.ends adc_core
