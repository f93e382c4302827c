# gurvtc

gurvtc is a 10-bit, 200 kS/s successive-approximation ADC for the column outputs of an
infrared focal-plane readout chip on SKY130. It converts a single-ended 0 to 1.6 V input
against a 1.6 V reference (1 LSB = 1.5625 mV) from a 1.71 to 1.89 V supply, between -40 and
85 C. The comparator is time-based: two RC voltage-to-time converters turn the DAC top plate
and the held bias voltage into charging delays, and a sense-amplifier flip-flop decides which
delay ends first. After reset the controller trims the comparator offset with a
current-steering DAC, running its binary search through the converter's own sampling
sequence.

```
                      vref 1.6 V                         vdd
                          |                               |
 vin --[sampler: LVT TG]--bot10..bot0--[cdac 1024 units]--top-----------------+ inp
          |  (top and hold TG from vbias)                                     |
          +--hold (1 pF MIM)-------------------------------------------+ inn  |
 [vbias: res_high_po divider, on with samp_top]                        |      |
                                                      +----------------v------v------------+
 clk --[clock buffer]-------------------------------->| comparator                         |
                                                      |  vtc a (inp)  vtc b (inn)          |
                                                      |  saff clocked by vtc b             |
                                                      |  trimdac on the MP3 sources (V1)   |
                                                      +-----------------+------------------+
                                                                        | cmp
 clk, rst_n ------------------------------------------->[sar_ctrl]<-----+
       samp_top, samp_bot, code[9:0], trim[7:0], cal --> standard-cell buffers --> blocks
       dout[9:0], eoc, cal_done --> outputs
```

## Results

All figures below come from one sign-off run, `bash .ci/run` on a clean clone of this
repository on 2026-12-19 (`signoff run signoff/gurvtc.toml`), and all are simulations of the
schematic: no block is drawn yet, so none is extracted, and the behavioural model does not
exist yet. Limits are the specification's.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conversion_typical: worst of five DC levels after calibration | 1 LSB | 0 LSB | | | met |
| conversion_corners: same | 3 LSB | 0 LSB | 0 LSB | 1 LSB | met |
| calibration_time: reset release to cal_done | 40 us | 37.07 us | 37.07 us | 37.07 us | met |
| power at 200 kS/s: supply 45.31, reference 1.56, controller 2.91 uW | 120 uW | 49.77 uW | | | met |
| comparator_noise, estimate from .noise over the charging interval | 0.6 mV rms | 0.194 | 0.143 | 0.244 | met |
| comparator_noise_stretch | 0.4 mV rms | 0.194 | 0.143 | 0.244 | met |
| offset_trimmed, worst of 8 mismatch seeds | 0.8 mV | 1.07 mV | 0.133 mV | 0.680 mV | open: missed on one tt seed |
| offset_untrimmed, worst of 8 seeds (reported) | none | 11.7 mV | 10.9 mV | 14.0 mV | reported |
| delay_half_bit: zero-input decision delay | 227.2 ns | 106.1 ns | 155.9 ns | 74.3 ns | met |
| delay_drift at tt, -40 C and 85 C against 27 C | 25% | 5.92% at -40 C, 4.33% at 85 C | | | met |
| trim_range_negative | at least 30 mV | 46.97 mV | 36.64 mV | 54.14 mV | met |
| trim_range_positive | at least 30 mV | 46.97 mV | 36.65 mV | 54.14 mV | met |
| trim_step: largest step | 1.2 mV | 0.371 mV | 0.290 mV | 0.428 mV | met |
| trim_monotonic: smallest signed step | above 0 | 0.367 mV | 0.286 mV | 0.422 mV | met |
| enob, enob_stretch (model) | 8.8 bit, 9.3 bit | | | | open: model not built |
| model_agreement (model against transistors) | 1 LSB | | | | open: model not built |
| logic_bench, logic_reset (Icarus) | 0, 0 | 0 failures, 0 unknown outputs | | | met |
| flow_routing, sky130hd OpenROAD flow | 0 | 0 violations | | | met |
| flow setup and hold slack, 5% derate | at least 0 | slow 360.34 ns and 0.874 ns, fast 362.60 ns and 0.236 ns | | | met |

The five levels are codes 515, 16, 1008, 259 and 764 plus half an LSB, applied in that order
with full-scale steps between them and changed in the middle of the preceding conversion. At
ff_hot three of them read one code high (16, 1008 and 764 read 17, 1009 and 765).

The sampler bench holds the front-end rules of the design review as the project's own rows,
held at every corner (schematic, same run).

| project row (sampler bench) | bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| frontend_sample_error: sampled error after a full-scale step | 0.2 LSB | 0.0043 | 0.0032 | 0.0125 |
| frontend_loop_tau: sampling loop time constant | 50 ns | 29.1 | 49.7 | 20.3 |
| frontend_dac_settle: DAC error at the end of the reset phase | 0.1 LSB | 0.0007 | 0.0007 | 0.0106 |
| frontend_top_low and frontend_top_high: top-plate range | 0.05 to 1.75 V | 0.108 to 1.697 | 0.057 to 1.641 | 0.162 to 1.746 |
| frontend_switch_order: bottom switches after the top switch | above 0 ns | 0.32 | 0.46 | 0.27 |

The loop time constant at ss_cold and both ends of the top-plate range have little margin.

## Use

The project needs the tools of this machine kind: ngspice 45 with d_cosim and vlnggen,
Verilator, Icarus Verilog, xschem, Yosys with read_slang, OpenROAD-flow-scripts in
`$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`,
the project's sign-off command (`signoff help`). Only a run that ends in `SIGNOFF PASS` is
signed off. Items that are not met yet are listed, with their reasons, in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the netlists, the Verilated controller and the synthesised controller, then runs the typical conversion and prints the five codes and the calibration time |
| `make check` | the unit tests (`pytest`) and `signoff run` on every configuration in `signoff/`, as CI does |
| `make logic` | the controller's self-checking Icarus bench |

`.ci/run` installs the Python packages, builds everything from source, runs `make check` and
prints `signoff/pending`.

## Design

| block | source | contents |
|---|---|---|
| sampler | `xschem/sampler.sch` | LVT transmission gates from vin to each bottom plate, from vbias to the top plate and to the 1 pF hold MIM, drivers that open the bottom switches only after the top switch, and `top_sense`, the sensed state of the top switch |
| cdac | `xschem/cdac.sch` | 1025 cap_mim_m3_1 units of 1.2 x 1.2 um (512 to 1 and a dummy), PMOS to vref and NMOS to vss per bit with non-overlapping drivers, idle while samp_bot is high |
| vbias | `xschem/vbias.sch` | res_high_po divider near vdd/2 with a Thevenin resistance below 5 kOhm, switched with samp_top, and a 300 kOhm keeper divider that holds vbias while it is off |
| vtc_pair | `xschem/vtc_pair.sch`, `layout/vtc_pair.tcl` | both converters (a on the DAC top plate, b on the hold node), each a follower MN3 with res_high_po load, MP3 degenerated by res_high_po to vdd, 0.6 pF ramp MIM with reset switch, long threshold device MN2 with a precharged MIM-loaded drain, output inverters. The layout interdigitates R1 and R2 and places the ramp capacitors in a common centroid |
| saff | `xschem/saff.sch`, `layout/saff.tcl` | StrongARM latch with weak keepers and a NAND SR latch |
| trimdac | `xschem/trimdac.sch`, `layout/trimdac.tcl` | eight binary-weighted subthreshold NMOS cells (21 um2 a unit) steered to V1 of either converter, a one-unit half-step cell during calibration, unit current mirrored from a replica of the converter branch. The layout places every unit in a common-centroid array inside a ring of dummies |
| comparator | `spice/comparator.spice` | vtc_pair, saff, trimdac, clock and output buffers |
| adc_core | `spice/adc_core.spice` | sampler, cdac, vbias, comparator, standard-cell input and clock buffers, and the reset interlock `comparator_clock` |
| sar_ctrl | `rtl/sar_ctrl.sv` | reset, trim search, conversion |

The temperature compensation differs from the follower scheme of "A cryogenic SAR ADC for
infrared readout circuits" (Section 3) in where the drift is removed. In this process the MP3
source voltage cannot rise with temperature, because the |Vgs| of pfet_01v8 falls faster than
the follower can raise its output. The threshold device MN2 is therefore long and narrow with a
MIM-loaded drain, so it trips at a current density where its threshold moves least (design
failure note "Converter delay drift from the MP3 source voltage"). The ramp capacitor is
0.6 pF rather than 2 pF, because the small headroom-to-trip ratio already keeps the
input-referred kT/C small.

### Layout

The comparator core is drawn: `vtc_pair`, `saff` and `trimdac`, each by a short Magic Tcl
script in `layout/` that places the kit's device generators and writes the GDS at build time.
`signoff/comparator.toml` checks the three leaves (DRC with the kit's KLayout deck and Magic's
full rules, LVS with netgen) and holds the core's zero-input delay on the extracted netlist.
In `signoff/gurvtc.toml` the same three leaves are simulated extracted in every row that
involves the comparator, while the sampler, the DAC and the bias divider stay schematics.

| cell | area | matching |
|---|---|---|
| vtc_pair | 27,689 um2 | R1 and R2 of both sides as res_high_po_1p41 segments interdigitated a b b a, ramp capacitors in one row dummy a b b a dummy, MN2, MP3 and MN3 of both sides as pairs in one orientation, MP3 in its own n-well |
| saff | 834 um2 | input pair and latch mirrored about the centre axis |
| trimdac | 95,467 um2 | all 320 units (cells, 64 diode units, the half-step unit) in a 17 x 19 common-centroid array inside a ring of dummies, each bit's centroid at the centre |

Areas are the sign-off run's `CELL.area_um2`. Magic's extraction lists each of the trim DAC's
units as its own device, which made the comparator benches about six times slower. The trim
DAC is therefore simulated from a second Magic extraction of the same layout
(`layout/extract.tcl`) in which parallel units are merged, and `layout/merged_netlist.py`
gives each merged group the kit's `mult`, whose mismatch scales with the number of units.
Its parasitic capacitances are kept, and sign-off checks that it matches the schematic.
Pictures of the three cells are in `doc/plots` (`make pictures`).

### Timing

The bit clock is 2.2 MHz with a 25% high phase: 113.6 ns of reset, when the DAC settles and
the converters are reset, and 340.9 ns of evaluation. A conversion takes 11 cycles.

| cycle | rising edge | clock low |
|---|---|---|
| 0 | last bit registered, dout updated, eoc asserted, samp_top and samp_bot rise, code = 512 | vin tracks onto the bottom plates |
| 1 | samp_top and samp_bot fall (top switch first) | bit 9 compared |
| 2 to 10 | previous bit registered, next trial bit set | bits 8 to 0 compared |

The converters' reset does not follow the clock directly. An interlock in the converter core
(`comparator_clock`, an and2b gate) starts it only once the sampler's own sense of its top
switch (`top_sense`, after the switch drivers) has fallen, because the reset kicks `top` and
`hold` through the followers' gates and a kick that arrives while the switches are closed is
sampled unequally on the two sides. The order therefore holds for any skew of samp_top against
the clock. In the sampling cycle the reset is cut short when samp_top rises, and the decision of
that cycle is not used.

cmp is 1 when the DAC-side converter fires first (V(top) < V(hold)), and the trial bit is
then kept. After reset release the controller waits two cycles, then decides each trim bit
from one sampling cycle (samp_top alone, bottom plates held at code 512) and nine
comparisons, keeping the bit on a majority of five. A higher trim code slows the DAC-side
converter. The half-step cell (one unit, half a code step) is on during the search so that it
ends within half a step of zero.
Calibration takes 82 cycles, and cal_done rises 37.3 us after reset release at the latest.

While the `vbias` divider is off, a keeper divider of about 300 kOhm a side holds `vbias` near
mid-rail, so that the open top and hold switches see no voltage across them and do not leak at
85 C.

### Power-up

The trim DAC's bias node carries the gates of all unit cells and diode units (about 6,700 um2)
and is charged only by the 0.33 uA replica branch, so reset must be released at least 100 us
after the supply is good. With reset released then, the unit current is within 0.1% of its
settled value at the first trim decision at every corner (`startup` bench, row
`startup_trim_bias`). A precharge of the bias node would need a new port through the comparator
and the converter core and would still leave the replica's own settling tail, so the
requirement is placed on the reset timing instead.

### Controller ports

| port | direction | meaning |
|---|---|---|
| clk | in | bit clock |
| rst_n | in | asynchronous reset, active low |
| cmp | in | comparator decision |
| samp_top, samp_bot | out | sampling switches (top and hold, bottom plates) |
| code[9:0] | out | DAC code |
| trim[7:0] | out | comparator trim code |
| cal | out | half-step cell enable, high during calibration |
| dout[9:0] | out | last conversion result |
| eoc | out | one-cycle pulse when dout is updated |
| cal_done | out | high from the end of calibration |

## Benches

Times are the wall-clock times of single-threaded runs within one sign-off run, with eight
runs in parallel on eight cores, read from each run folder of the sign-off run of 2026-12-19.

| bench | kind | rows | runs | time a run |
|---|---|---|---|---|
| convert | command (`measure.convert`), controller in d_cosim | conversion_typical, conversion_corners, calibration_time, model_agreement | 3 corners | 24 to 27 min |
| power | command (`measure.power`) | power | tt | 20 min for the converter, 23 min for the controller replay |
| offset | command (`measure.offset`), trim search in d_cosim | offset_trimmed, offset_untrimmed | 8 seeds at 3 corners | 7 to 12 min |
| noise | deck, `measure.noise` after it | comparator_noise, comparator_noise_stretch | 3 corners | 21 to 35 s |
| delay | deck | delay_half_bit, delay_drift | 3 corners and tt at -40 and 85 C | 21 to 31 s |
| trim | deck, `measure.trim` after it | trim_range_negative, trim_range_positive, trim_step, trim_monotonic | 3 corners | 4 to 5 min |
| sampler | deck | frontend rows | 3 corners | 1 to 1.5 min |
| logic | command (`make logic`, Icarus) | logic_bench, logic_reset | 1 | 1 s |
| flow | command (`measure.flow`, OpenROAD) | flow rows | 1 | 3 min |

The whole of `.ci/run` took 45 minutes (2,673 s) on eight cores, half again the 30 minutes aimed at. The
offset bench (24 runs) and the power bench dominate it. Every transient runs with reltol=1e-4,
because the converters' race is decided by tens of picoseconds in a 100 ns ramp (design failure
note "Comparator race lost at the default transient tolerance").

Noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise bench applies `.noise` to each converter in its charging state,
weights it by the charging interval and adds the reset kT/C. For the same reason no bench
shows how often a noisy comparison misleads the trim search. The controller takes nine votes
per trim bit to keep that rate low at the noise that the noise row allows.

The power bench takes the analog power from its own converter run over two conversions after
calibration. The controller's power comes from `synth/sar_ctrl.ys` (Yosys with read_slang and
the tt Liberty of sky130_fd_sc_hd) written as SPICE by `synth/netlist_spice.py` with the kit's
cell netlists, and driven in transistors by the recorded clock and cmp: 82 cycles at 20 ns to
reach the end of calibration, then the two conversions at the bench clock.

## Documents

The design review of the architecture, with the run that covers each finding, is in
`doc/design_review.rst`. Each design failure met so far has a short note in `doc/failures/`
with what was seen, its cause and its fix. Two records are kept outside CI, each made by a make
target: the trim transfer on the eight mismatch seeds (`make transfer`, recorded in "Trim transfer on
the mismatch seeds") and the block benches at five crossed corners of process, supply,
temperature and passives (`make crossed`, recorded in "Crossed corners"), both in `doc/`.
