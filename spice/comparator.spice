.subckt comparator inp inn clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal cmp vdd vss

* reset clock to both converters
Xclkbuf clk vss vss vdd vdd clkv sky130_fd_sc_hd__buf_2

* converter a on the dac top plate, b on the hold node
Xvtc inp inn clkv v1a v1b outa outb vdd vss vtc_pair

* converter b clocks the flip-flop, so it samples whether a has already fired
Xdb outa vss vss vdd vdd outab sky130_fd_sc_hd__inv_1
Xff outb outa outab q qb vdd vss saff

Xtrim trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal v1a v1b vdd vss trimdac

Xcmpbuf q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1

.ends
