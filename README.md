# gurvtc

gurvtc is a 10-bit, 200 kS/s successive-approximation ADC for the column outputs of an
infrared focal-plane readout chip on SKY130. It converts a single-ended 0 to 1.6 V input
against a 1.6 V reference (1 LSB = 1.5625 mV) from a 1.71 to 1.89 V supply, between -40 and
85 C. The comparator is time-based: two RC voltage-to-time converters turn the DAC top plate
and the held bias voltage into charging delays, and a sense-amplifier flip-flop decides which
delay ends first. After reset the controller trims the comparator offset with a
current-steering DAC, running its binary search through the converter's own sampling
sequence. On request it then tracks the offset's drift with the temperature, one trim step at
most in a slot of one conversion. The datasheet is `doc/datasheet.md`.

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
 clk, rst_n, cal_req ---------------------------------->[sar_ctrl]<-----+
       samp_top, samp_bot, code[9:0], trim[7:0], cal --> standard-cell buffers --> blocks
       dout[9:0], eoc, cal_done, cal_slot, busy --> outputs
```

## Results

Figures of the sign-off run `bash .ci/run` on a clean clone of commit 50c94e2 on 2026-12-21
(28 minutes of wall time on eight cores), the design with the `vbias` keeper at about 300 kOhm
a side.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conversion_typical: worst of five DC levels after calibration | 1 LSB | 0 LSB | | | met |
| conversion_corners: same | 3 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| calibration_time: reset release to cal_done | 40 us | 37.07 us | 37.07 us | 37.07 us | met |
| power at 200 kS/s: supply 50.29, reference 1.57, controller 3.97 uW | 120 uW | 55.84 uW | | | met |
| comparator_noise, estimate from .noise over the charging interval | 0.6 mV rms | 0.195 | 0.143 | 0.243 | met |
| comparator_noise_stretch | 0.4 mV rms | 0.195 | 0.143 | 0.243 | met |
| offset_trimmed: residual at the first comparison plus the corner's shift over a conversion, worst of 8 seeds | 0.8 mV | 0.247 mV | 0.180 mV | 0.290 mV | met |
| offset_untrimmed, worst of 8 seeds (reported) | none | 10.17 mV | 10.08 mV | 10.55 mV | reported |
| delay_half_bit: zero-input decision delay | 227.2 ns | 118.4 ns | 172.4 ns | 85.2 ns | met |
| delay_drift at tt, -40 C and 85 C against 27 C | 25% | 6.11% at -40 C, 3.86% at 85 C | | | met |
| trim_range_negative | at least 30 mV | 46.08 mV | 42.72 mV | 47.90 mV | met |
| trim_range_positive | at least 30 mV | 46.08 mV | 42.72 mV | 47.90 mV | met |
| trim_step: largest step | 1.2 mV | 0.377 mV | 0.353 mV | 0.396 mV | met |
| trim_monotonic: smallest signed step | above 0 | 0.321 mV | 0.310 mV | 0.321 mV | met |
| enob and enob_stretch (model), least of 8 seeds | 8.8 bit, 9.3 bit | 9.592 bit | 9.633 bit | 9.510 bit | met |
| model_agreement: largest difference of model and transistor codes at the five levels | 1 LSB | 0 LSB | 0 LSB | 0 LSB | met |
| logic_bench, logic_reset (Icarus) | 0, 0 | 0 failures, 0 unknown outputs | | | met |
| flow_routing, sky130hd OpenROAD flow | 0 | 0 violations | | | met |
| flow setup and hold slack, 5% derate | at least 0 | slow 357.8 ns and 0.861 ns, fast 361.9 ns and 0.243 ns | | | met |
| core_delay_half_bit (`signoff/comparator.toml`, core alone) | 227.2 ns | 118.4 ns | 172.4 ns | 85.2 ns | met |

Limits are the specification's. The comparator core (vtc_pair, saff and trimdac) is simulated
extracted, the trim DAC from its merged extraction, and the sampler, the DAC, the bias divider
and the standard cells are schematics. `signoff/comparator.toml` ends in SIGNOFF PASS and
`signoff/gurvtc.toml` in SIGNOFF OPEN, and `.ci/run` exited with 0: every row of the
specification is met, while three project rows and two planted faults that fail are listed in
`signoff/pending` (below), so the converter is not signed off. 35 of the 38 spec items pass.

The five levels are codes 515, 16, 1008, 259 and 764 plus half an LSB, applied in that order
with full-scale steps between them and changed in the middle of the preceding conversion, and
every level reads its own code at every corner. The behavioural model is fed from block
simulations made in the same run at the same corner and seed (see Benches), and it gives the
same five codes at every corner. Its input gain is the input's charge into the clamped top
plate, as its bit weights are (design review, W1). Before, the gain came from floating steps,
and the model gave 1009 for 1008.5 LSB at tt and 1007 and 763 at ss_cold. The last residue of
each level agrees with the transistors' within 0.008, 0.002 and 0.045 LSB at tt, ss_cold and
ff_hot (`model_residue`). Its ENOB is 9.51 to 9.68 bits over the 24 seeds, with each sample
taken late by the front end's measured sampling delay at its level and direction.

`offset_trimmed` is each seed's residual at the first comparison (the `offset` bench of this
run) plus the magnitude of its corner's threshold shift over a conversion, 0.04334, 0.03981 and
0.02433 mV at tt, ss_cold and ff_hot, which `measure/offset.py` holds in a table: at ss_cold
and ff_hot from the clean-clone run of commit eaf6ac6, at tt from a run of commit d9e9d4b with
a 1.2 MOhm keeper, above the 0.04231 and 0.04257 mV of the runs of eaf6ac6 and 50c94e2. The
`shift` bench of this run read 0.043, 0.040 and 0.024 mV, and it fails when it reads more than
the table by 25 uV. `offset_trimmed` is met on all 24 seeds (0.040 to 0.290 mV).

The project's own rows, from the same run, held at every corner (`enob_nominal` at tt only; the
rows at 1.71 V and at 85 C at every corner with that supply or temperature):

| project row | bound | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| frontend_sample_error: sampled error after a full-scale step | 0.2 LSB | 0.0167 | 0.0171 | 0.0434 | met |
| frontend_loop_tau: sampling loop time constant | 50 ns | 29.8 | 48.8 | 21.2 | met |
| frontend_dac_settle: top-plate settling at the end of the reset phase | 0.1 LSB | 0.321 | 0.132 | 0.155 | missed, pending |
| frontend_top_low and frontend_top_high: top-plate range | 0.05 to 1.75 V | 0.137 to 1.642 | 0.080 to 1.605 | 0.205 to 1.678 | met |
| frontend_sample_error_low_supply: the same with the supply at 1.71 V | 0.2 LSB | 0.0174 | 0.0171 | 0.0256 | met |
| frontend_dac_settle_low_supply: the same with the supply at 1.71 V | 0.1 LSB | 0.285 | 0.132 | 0.232 | missed, pending |
| frontend_top_high_hot: highest top-plate voltage at 85 C | 1.75 V | 1.670 | 1.684 | 1.678 | met |
| frontend_switch_order: bottom switches after the top switch | above 0 ns | 0.35 | 0.52 | 0.29 | met |
| frontend_sine_error: sampled-sine error of the front end, worst of 8 seeds | 0.1 LSB rms | 0.071 | 0.116 | 0.056 | missed at ss_cold, pending |
| enob_nominal: model ENOB of the nominal design, tt without mismatch | at least 8.8 bit | 9.651 | | | met |
| model_residue: last residue of the five levels, transistors against the model | 0.25 LSB | 0.008 | 0.002 | 0.045 | met |
| sampling_skew: offset change for samp_top 2 ns early or late | 0.1 mV | 0.0008 | 0.0006 | 0.0012 | met |
| offset_conversion_shift: threshold at comparison 10 of a conversion against comparison 1 | 0.1 mV | 0.043 | 0.040 | 0.024 | met |
| startup_trim_bias: unit current error at the first trim decision | 0.1% | 0.0026 | 0.0002 | 0.0051 | met |
| offset_tracked: worst residual over the last four tracking requests after a 0.6 mV step | 0.8 mV | 0.047 | 0.172 | 0.016 | met |

The three missed project rows have failure notes:
- `frontend_dac_settle` and `frontend_dac_settle_low_supply` miss since the real comparator
  took the place of 30 fF estimates on the sampler bench. At the first trial after a
  full-scale rising step top sits at 0.14 V, below the cut-off of the comparator's input
  follower, and the follower's source, falling in weak inversion, pulls top down by about
  0.5 mV over the cycle ("Top plate drifting behind a cut-off input follower"). The drift is
  capacitive and appears only while top is hundreds of millivolts below hold.
- `frontend_sine_error` misses at ss_cold (0.104 to 0.116 LSB over the seeds). The bottom
  switches were made flat (0.254 LSB before). About half of what is left is a delay that
  depends on the input's direction, most likely the top switch's slow turn-off at ss_cold
  ("Sampling delay rising with the input level").

The `vbias` keeper is at about 300 kOhm a side. With a keeper four times longer,
`offset_conversion_shift` read 0.146 mV at ff_hot and the power 52.03 uW (clean-clone run of
commit 711e6ed), so the keeper was put back ("Keeper too weak to hold vbias at 85 C").

Two clean-clone runs of the same decks on this machine, of commits eaf6ac6 and 50c94e2 (which
differ only in the shift table's ss_cold entry), did not give identical figures. The plain
decks moved a little: `frontend_dac_settle` at tt read 0.319 and 0.321 LSB, the loop time
constant at ss_cold 48.80 and 48.83 ns, the smallest trim step at ss_cold 0.309 and 0.310 mV.
Where a bisection or a vote decides, the figures moved by a step: `offset_tracked` at ss_cold
read 0.141 and 0.172 mV (one step of its bisection), the ff_hot tracking reached code 128 two
requests later in the first run, one ss_cold seed's untrimmed offset read 4.734 and 4.828 mV,
and the ENOB and sampled-sine error of some seeds moved in the third decimal. The cause was not
examined; every figure above is from the run of 50c94e2.

Of the eight planted faults six are caught. `trimdac_tracks_every_row` reaches only 0.063% of
`startup_trim_bias` at ss_cold since each trim bit has a cascode, and `sampler_top_pmos_length`
was judged on `frontend_dac_settle_low_supply`, which now misses without it. Both stay in as
listed misses in `signoff/pending`. The layout fault that the extracted core catches is
`trimdac_msb_unit_size` (design review, "Planted faults"), which read -0.184 mV on
`trim_monotonic_typical` (the figure of `trim_monotonic` at tt alone, 0.321 mV without it) in
this run's fault rerun. The drawn core passes DRC (the kit's KLayout deck and Magic's full
rules) and LVS in the same run.

The front-end rows come from the sampler bench (schematic), which loads top and hold with the
real comparator. The loop time constant at ss_cold (48.8 ns against 50 ns) has little margin.
Three project rows hold the crossings that missed before the top and hold switches were
changed: the sampled error and the DAC settling error with the supply at 1.71 V at every
corner (ff_hot at 1.71 V is the crossing of fast process, 85 C and low supply), and the top
plate's highest voltage at 85 C (ss_cold at 85 C is the crossing of slow process, 85 C and low
supply). The rows of the block benches were last run at the five crossed corners of `make
crossed` on an earlier design ("Crossed corners"), not on this one.

`offset_tracked` comes from the `track` bench on the nominal design. After the start-up search
with a series source of C - 0.3 mV on the hold side, the source steps to C + 0.3 mV. The step
stands for the largest change of the record "Offset drift over temperature" (0.5625 mV, seed 2
at ff process from 27 to -40 C and seed 8 at tt from 27 to 85 C), and its centre C (0.5, 0.3
and 1.1 mV at tt, ss_cold and ff_hot) sits about the nominal design's offset, so that the code
crosses the trim DAC's main carry. A tracking request then takes every slot, seven a corner:
one a code of the step, one turn and four settled. The code moved from 126, 127 and 126 across
the main carry to 128 at every corner, after two requests at tt and ff_hot and one at ss_cold,
and held there. With the code of a 27 C search held instead, each of the 24 recorded seeds,
eight at each corner, stays within 0.8 mV between -40 and 85 C, the worst at 0.609 mV (record
"Offset drift over temperature", `make drift` at commit 3ec54c3, outside CI), while other
mismatch samples leave 0.8 mV at the ends of that range, so a readout must request tracking
("Trim tracking").

## Use

The project needs the tools of this machine kind: ngspice 45 with d_cosim and vlnggen,
Verilator, Icarus Verilog, xschem, Magic, Netgen, KLayout, Yosys with read_slang,
OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, Python 3 with numpy,
pytest and matplotlib (for the plots), and `signoff`,
the project's sign-off command (`signoff help`). Only a run that ends in `SIGNOFF PASS` is
signed off. Items that are not met yet are listed, with their reasons, in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the netlists, the layouts of the comparator core, the Verilated controller and the synthesised controller, then runs the typical conversion and prints the five codes and the calibration time |
| `make layout` | draws `vtc_pair`, `saff` and `trimdac` into `build/layout` and makes the trim DAC's merged extraction |
| `make pictures` | the PNG pictures of the drawn cells in `doc/plots` ($PYTHON_EXE with the klayout module) |
| `make transfer` | the trim transfer on the eight mismatch seeds at tt, outside CI |
| `make linearity` | the model's DNL and INL at tt with seed 1, `doc/plots/model_linearity.png` |
| `make spectrum` | the model's spectrum at the corner and seed of lowest ENOB in the last sign-off, `doc/plots/model_spectrum.png` |
| `make delay-temperature` | the comparator's zero-input delay at tt from -40 to 85 C, `doc/plots/delay_temperature.png` |
| `make trim-transfer` | the trim transfer at tt, `doc/plots/trim_transfer.png` |
| `make crossed` | the block benches at the five crossed corners, outside CI |
| `make drift` | the residual offset at -40, 27 and 85 C with the start-up trim of 27 C held, eight mismatch seeds at tt (`DRIFT_CORNER`, `DRIFT_SAMPLES` for others), outside CI |
| `make drift-sensitivity` | the nominal comparator's offset per unit mismatch of each device group at -40, 27 and 85 C, outside CI |
| `make check` | the unit tests (`pytest`) and `signoff run` on every configuration in `signoff/`, as CI does |
| `make logic` | the controller's self-checking Icarus bench |

`.ci/run` installs the Python packages, builds everything from source, runs `make check`,
prints `signoff/pending` and ends with the CPU minutes of every sign-off run, their sum and the
longest run.

## Design

| block | source | contents |
|---|---|---|
| sampler | `xschem/sampler.sch` | LVT transmission gates from vin to each bottom plate, from vbias to the top plate and to the 1 pF hold MIM (their PMOS at L = 1.4 um, with a dummy PMOS on `top` and `hold` that turns on as they open), drivers that open the bottom switches only after the top switch, and `top_sense`, the sensed state of the top switch. The bottom switches' PMOS sides are 4.3 times as wide as their NMOS sides at L = 0.5 um, so that their resistance stays within a few hundred ohms where the NMOS turns off |
| cdac | `xschem/cdac.sch` | 1025 cap_mim_m3_1 units of 1.2 x 1.2 um (512 to 1 and a dummy), PMOS to vref and NMOS to vss per bit with non-overlapping drivers, idle while samp_bot is high |
| vbias | `xschem/vbias.sch` | res_high_po divider near vdd/2 with a Thevenin resistance below 5 kOhm, switched with samp_top, and a 300 kOhm keeper divider that holds vbias while it is off |
| vtc_pair | `xschem/vtc_pair.sch`, `layout/vtc_pair.tcl` | both converters (a on the DAC top plate, b on the hold node), each a follower MN3 with res_high_po load, MP3 degenerated by res_high_po to vdd, 0.6 pF ramp MIM with reset switch, long threshold device MN2 with a precharged drain loaded by a 2 x 2 um MIM, output inverters, the first of them (MN5, MP5) at L = 0.6 um because its threshold mismatch sets the level at which the drain is read and so the offset drift (design failure note "Offset drift from the first inverter on the threshold device's drain"). The layout interdigitates R1 and R2 and places the ramp capacitors in a common centroid |
| saff | `xschem/saff.sch`, `layout/saff.tcl` | StrongARM latch with weak keepers and a NAND SR latch |
| trimdac | `xschem/trimdac.sch`, `layout/trimdac.tcl` | eight binary-weighted subthreshold NMOS cells (21 um2 a unit) steered to V1 of either converter by low-threshold switches, each bit through a cascode with its gate on vdd, a one-unit half-step cell during calibration, unit current set by a res_high_po branch from vdd into 64 diode units. The layout places every unit in a common-centroid array inside a ring of dummies, and the cascodes at the switch block |
| comparator | `spice/comparator.spice` | vtc_pair, saff, trimdac, clock and output buffers |
| adc_core | `spice/adc_core.spice` | sampler, cdac, vbias, comparator, standard-cell input and clock buffers, and the reset interlock `comparator_clock` |
| sar_ctrl | `rtl/sar_ctrl.sv` | reset, trim search, conversion, trim tracking on request |
| model | `model/sar.py` | behavioural model of the converter: sampled kT/C, comparator noise and threshold, the trim search, the array's bit weights, the SAR loop |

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
| trimdac | 100,549 um2 | all 320 units (cells, 64 diode units, the half-step unit) in a 17 x 19 common-centroid array inside a ring of dummies, each bit's centroid at the centre; a cascode per bit between its bus and its switches |

Areas are `CELL.area_um2` of the clean-clone sign-off run of 2026-12-20. The longer first
inverter and the smaller drain MIM of `vtc_pair` fit its outline, and the DRC and LVS run of
`signoff/comparator.toml` on commit ec454ec gives the same 27,689 um2. Magic's extraction lists each of the trim DAC's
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
85 C. It draws about 5.5 uW. Four times that resistance saved 4 uW but let `vbias` wander by up
to 45 mV at ff_hot, and the threshold shift over a conversion grew to 0.146 mV there (failure
note "Keeper too weak to hold vbias at 85 C").

### Trim tracking

The offset left by the start-up search moves with temperature as the detector's cooler swings,
by up to 7.75 uV/K on the 24 seeds of the record "Offset drift over temperature" and by up to
22 uV/K before the drain inverter and the trim DAC's replica were changed (design review, U1).
Other mismatch samples drift faster than those 24 seeds and leave 0.8 mV at the ends of the
temperature range with the code of a 27 C search held. The held code's offset also moves with
the supply, because the search trims at the supply of reset release. A readout must therefore
request tracking steps whenever the temperature or the supply moves after reset, at least once
for every 10 K of temperature change, a figure that rests on an assumed largest drift of
14 uV/K, not on a bound (datasheet, "Offset over temperature"), and a search after a large
change. It requests a tracking step between conversions by raising `cal_req`, which is
sampled at each rising edge of the clock. A rise of
`cal_req` seen while the controller converts or tracks takes the next 11-cycle slot, which
holds no sample. The slot starts at the edge where the running conversion ends (B below), or at
once if the rise is first seen at that edge. The grid of samples is kept, and every 11th edge
carries exactly one of two one-cycle pulses: `eoc` after a conversion, or `cal_slot` after a
slot without a sample. `busy` is high from the slot's first edge to its last.

| edge | event |
|---|---|
| B | eoc of the last conversion, samp_top rises alone (bottom plates at code 512), cal and busy rise, trim set to the tested code |
| B + 1 | samp_top falls, first of nine comparisons |
| B + 2 to B + 10 | one vote registered at each edge. At B + 10 the tested code is kept on five or more votes of cmp = 1, otherwise the code below it is set, and cal falls |
| B + 11 | cal_slot instead of eoc, the next slot starts (samp_top and samp_bot rise and busy falls for a conversion) |

Each request tests one side of a dead band around the tracked code T: the code above it
(T + 1) on the upper side and T itself on the lower side. The first request after reset tests
the upper side. A request that moved the code tests the same side again at the next request,
and one that held it turns to the other side. The code therefore moves by at most one step a
request, follows a drift in one direction at every request, and does not move while the
residual stays within half a step. A turn of the drift costs one request, which tests the old
side and holds. A step saturates at 0 and 255. At 255 the upper side tests T, which can
only hold or step down. The last cycle of the slot, with the half-step cell off, lets the trim
DAC settle at the new code before the next sampling. `trim` shows the tested code while `busy`
is high and the tracked code otherwise.

A request held high for 23 consecutive edges, counted from the edge that first saw it, also
reruns the whole trim search once, at the next slot boundary after the 23rd edge. The search
runs as after reset (trim = 128, cal high, one sampling cycle and nine votes a bit) and is
padded from its 80 cycles to eight slots of 11 cycles. `cal_slot` pulses at the end of each of
the eight slots, and the next conversion samples at B + 88. A readout that holds `cal_req` until
it sees `cal_slot` and drops it at the next falling clock edge keeps it high for at most 22
edges, so such a handshake never starts a search. The start-up search after reset is not
padded. No stored trim code is ever restored, because a code found at another temperature can
be further off than a fresh search.

A request is dropped if it rises during reset, before cal_done, or while a requested search
runs, because that search answers it. A request still high when the search ends is not counted
again until it has been seen low. A request held high indefinitely therefore gets its tracking
slot and one search, and then conversions resume.

`cmp` is 1 when the DAC side fires first and a higher trim code slows the DAC side, while the
half-step cell acts as a code half a step lower, which is why the start-up search ends centred.
With the residual r in steps, positive where the DAC side still fires first at T, a comparison
at (T, cal high) asks whether r is above -0.5 and one at (T + 1, cal high) whether it is above
+0.5. Each edge is half a step from the band's centre, about one standard deviation of a
comparison (0.210 mV rms against steps of 0.321 to 0.396 mV at ff_hot, 0.132 mV against 0.310
to 0.354 mV at ss_cold). At 0.65 step rms, the ff_hot noise over its smallest step, a
comparison at the centre errs with 22%, a majority of five of nine with 3.0%, and a residual
half a step past an edge, as after such a false step, is corrected with 97%. Both edges in one
slot would leave four votes a side, with 3.7% false steps a side and 78% correction, so each
slot tests one side with the search's nine votes. A
false step is followed by a test of the same side, which holds, so it is undone at the second
request after it, with the residual at most one and a half steps in between. The sampled kT/C
noise is common to a slot's nine votes and is not reduced by them.

The controller's Icarus bench (`make logic`, RTL) compares every output with a reference model
of its own at every clock edge, checks that every 11th edge after calibration carries exactly
one of eoc and cal_slot, and checks each tracking slot's tested and final code and each search's
code against the comparator model's offset. Four of the nine comparisons after every sampling
are made wrong, so only a true majority gives the expected code.

| case | requests |
|---|---|
| conversions_after_startup | none, five offsets with 40 conversions each |
| request_at_every_cycle | first seen at each of the 11 edges of a conversion, one edge wide and held until cal_slot |
| drift_across_carry | one a conversion while the offset drifts 0.3 step a request up across codes 127 and 128 and back |
| drift_a_step_a_request | one a conversion while the offset moves a step a request, eight up and eight back, then one more |
| dead_band | residuals of 0.45 and 0.55 step on either side, four requests each |
| back_to_back | three slots in a row, the third rising at the edge that ends the second |
| request_in_reset | within reset, across reset release, and high through the start-up search |
| request_in_startup_search | a pulse and a request of 33 edges during the search |
| request_stuck_high | held for 400 edges, then again for 33 edges, with requests rising during the search |
| code_at_limits | at trim codes 0 and 255, holding and stepping away from them |

At commit a738262 the bench reported 0 failures and 0 unknown outputs over 484 conversions,
96 tracking slots (16 steps up and 14 down) and two requested searches. With the planted
fault `track_upper_edge_below` (the upper side tested one code below the tracked code) it
reported 3229 failures in seven of the ten cases, and with `track_side_alternates` (the tested
side turning after every request, also after one that moved the code) 1445 failures in six
(patched copies of the same commit). The flow on the same RTL (clean-clone sign-off run of
commit 684ea33, synthesised netlist) routed with 0 violations, with setup and hold slack of
357.78 and 0.861 ns at the slow corner and 361.94 and 0.243 ns at the fast corner. The
synthesised controller grew from 212 cells (51 flip-flops) before the tracking mode to 387
(68) with it and 389 (69) with the side rule, and its power in the power bench rose from 2.82
to 3.90 and 3.97 uW (clean-clone runs of commits 1c1fcbe and 32e2712, and `signoff sim` of the
power bench at commit 93882c7).

### Top and hold switches

The top switch's PMOS sees the top plate up to about 1.63 V while its gate sits at the supply,
so at 1.71 V it is only 85 mV from turning on, and at ff and 85 C an LVT device of L = 0.7 um
leaked 2.4 nA, enough to move the sampled charge by 0.3 LSB. The PMOS sides of the top and hold
switches are therefore at L = 1.4 um, which leaks about half as much at nearly the same W/L.
Their larger gate area would lift the top plate when they open, so a dummy PMOS on `top` and on
`hold` (source and drain on the node, gate on `top_on`) turns on as the switches open and takes
that charge back. Its channel adds about 3% to the node's capacitance only after sampling,
which narrows the top plate's range without slowing the sampling loop. With this the
front-end rows hold at the five crossed corners too (failure note "Top plate leaking through
the open top switch at low supply", record "Crossed corners").

### Trim DAC cascodes

The converters' V1 nodes, where the trim DAC draws its current, rise by about 0.19 V at the
end of every evaluation and fall back at the reset. Each bit's cell track runs from its units
across the array to the switch block, up to 1 pF, and is held only by a switch that carries a
few nanoamperes, so it settles in up to 0.43 us. Without a cascode the swing reached the tracks
through the wiring and the switches, each track returned the charge at its own pace, and the
low bits weighed up to 2% more than their share: the trim transfer was non-monotonic on every
mismatch seed. Each bit (and the half-step cell) therefore has a cascode at the left end of its
switch row, gate on vdd, sized at about 1/50 of its switches' W/L. The long track then stays
at vdd minus the cascode's gate-source voltage, and only the short node between cascode and
switches, 9 to 75 fF, moves; it settles in 4 to 60 ns. The switches are low-threshold devices,
so that each cascode keeps 0.09 to 0.31 V across it over the corners and the crossings of
supply and temperature. The failure note "Trim DAC bit weights moved by the converters' swing"
has the analysis and the attempts.

### Power-up

The trim DAC's bias node carries the gates of all unit cells and diode units (about 6,700 um2)
and is charged only by the 0.32 uA replica branch, so reset must be released at least 100 us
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
| cal_req | in | tracking request, sampled at the rising edge of clk. A rise takes the next slot for one tracking step. Held for 23 edges, it also reruns the trim search once |
| samp_top, samp_bot | out | sampling switches (top and hold, bottom plates) |
| code[9:0] | out | DAC code |
| trim[7:0] | out | comparator trim code |
| cal | out | half-step cell enable, high during calibration |
| dout[9:0] | out | last conversion result |
| eoc | out | one-cycle pulse when dout is updated |
| cal_done | out | high from the end of calibration |
| cal_slot | out | one-cycle pulse at the end of a slot that held no sample, at the edge where eoc would have pulsed |
| busy | out | high from reset to the first conversion, and during tracking slots and requested searches |

## Benches

CPU minutes are those of each run of the clean-clone sign-off of commit 50c94e2 on 2026-12-21,
as `.ci/run` prints them (`measure.cputime` on that run's folders). For command benches they
are the ngspice processes' CPU time, for decks the time that ngspice's `rusage` reports, which
in this ngspice build is the analysis's elapsed time.

| bench | kind | rows | runs | CPU minutes a run |
|---|---|---|---|---|
| convert | command (`measure.convert`), controller in d_cosim, then the model's block simulations without the moving input | conversion_typical, conversion_corners, calibration_time, model_agreement, model_residue | 3 corners | 5.9 to 6.3 |
| power | command (`measure.power`) | power | tt | 9.0 |
| offset | command (`measure.offset`), trim search in d_cosim, then a bisection | offset_trimmed, offset_untrimmed | 8 seeds at 3 corners | 2.3 to 2.6 |
| shift | command (`measure.shift`), real DAC from sources at the controller's edges, bisections at comparisons 1 and 10 | offset_conversion_shift | 3 corners, nominal | 3.8 to 4.2 |
| model | command (`measure.enob`), block simulations, the moving input and the behavioural model | enob, enob_stretch, enob_nominal, frontend_sine_error | 8 seeds at 3 corners and tt without mismatch | 1.8 to 2.0 |
| noise | deck, `measure.noise` after it | comparator_noise, comparator_noise_stretch | 3 corners | 0.2 to 0.3 |
| delay | deck | delay_half_bit, delay_drift (and core_delay_half_bit in `signoff/comparator.toml`) | 3 corners and tt at -40 and 85 C | 0.2 |
| trim | deck, `measure.trim` after it | trim_range_negative, trim_range_positive, trim_step, trim_monotonic, trim_monotonic_typical | 3 corners | 2.4 to 2.5 |
| sampler | deck, comparator as load | frontend rows | 3 corners, and each at 1.71 V and at 85 C | 0.5 to 0.7 |
| skew | deck | sampling_skew | 3 corners | 0.2 |
| startup | deck | startup_trim_bias | 3 corners | under 0.1 |
| track | command (`measure.track`), trim search and seven tracking requests in d_cosim, then a bisection | offset_tracked | 3 corners | 2.1 |
| logic | command (`make logic`, Icarus) | logic_bench, logic_reset | 1 | under 0.1 |
| flow | command (`measure.flow`, OpenROAD) | flow rows | 1 | 5.8 |

The sign-off took 173.4 CPU-minutes over 90 runs, the longest being the power bench at 9.0
minutes, and `.ci/run` took 28 minutes of wall time on eight cores from start to the CPU totals,
including the builds, the unit tests and the eight planted faults' reruns (164 s). In this run
the aims of at most 240 CPU-minutes and 30 minutes of wall time are met, and no run took over 25
minutes. The same benches took 1.6 to 4 times as much CPU (2.7 times in all) in the clean-clone
run of commit 711e6ed (462.6 CPU-minutes over 90 runs, 78 minutes, longest the power bench at
17.2), whose design differs only in the `vbias` keeper and its benches only in the shift table
and the delay deck's target, and the project's CI of commit 624ec43 took 86 minutes. The CPU
time thus follows the machine and its load more than the design, and the aims are not held on
every machine that runs CI; they stay open in `signoff/pending` until CI itself meets them. In
this run the `shift` bench took 11.9 CPU-minutes (44.3 in the run of 711e6ed), the moving-input
deck and the noise deck's longer transient about a third of the model bench's 46.9, and the real
comparator about two fifths of the sampler bench's 5.2 (shares scaled from the earlier runs).

The planted trim DAC fault is judged on `trim_monotonic_typical` (tt alone), so that its
rerun is one trim run instead of three. On two cores the 173 CPU-minutes of this run would take
about 90 minutes, and those of the run of 711e6ed well over CI's limit of 120 minutes (an
estimate, not a run).

The converter decks of the convert and power benches use KLU and a charge tolerance of
5e-14 C (`rig.OPTIONS`): the truncation error of small charges, not the 1 ps delays of d_cosim
and its bridges, sets most time steps, and this setting cuts a third of the iterations while it
moves a close race by about 1 ps against a run at reltol=1e-5. In the `shift` bench's deck the
same charge floor moved comparison 1's flip by 0.5 mV at tt and by more than 0.8 mV at ff_hot
while the top-to-hold difference moved by 0.02 mV, so that bench leaves it out. The convert
bench keeps it, and its calibration and conversions see the same threshold; how far it moves
that threshold has not been measured in the convert deck. The controller replay of the
power bench runs at the default tolerance with KLU. The offset decks (and the model's threshold
bisection, which uses the same deck) use KLU but not the charge tolerance, because the charge
tolerance moved the sampled top-to-hold difference by 0.01 mV in a hand run at ff_hot and
gained only 13%. KLU alone cut the offset runs at tt by 15% (`signoff sim` of the offset bench
at tt, eight samples, against the clean-clone run of commit 40dbff7): every seed ended at the
same trim code, and the bisected figures moved by at most 0.094 mV (two steps of the trimmed
bisection, one of the untrimmed one), where the solver's rounding decides the last steps.

| bench, deck | netlist | CPU minutes a simulated us, before | after | runs |
|---|---|---|---|---|
| convert, whole converter | schematic core | 0.40 | 0.22 | `signoff sim` at tt before, and the same deck with the new options, on one netlist |
| convert | extracted core | | 0.17 | `signoff sim` at tt with the final code |
| power, converter deck, first 10 us | extracted core | 0.43 | 0.21 | hand runs of the bench's deck |
| power, controller replay, per us of replay | synthesised netlist | 4.66 | 2.00 | hand runs of a 3.58 us stretch |
| power bench, whole run | | 42 min | 20.0 min | clean-clone runs of 2026-12-19 and 2026-12-20 |
| convert, whole converter, largest step 3 ns | extracted core | | 0.10 | the convert deck of the clean-clone run of commit 925c14a (396 s on average for 62.8 us) |
| offset, trim search deck, largest step 3 ns, KLU | extracted core | | 0.061 | the search deck of the same run (155 s on average for 42.4 us) |
| model, threshold bisection, largest step 3 ns, KLU | extracted core | | 0.046 | the bisection deck of the same run (57 s on average for 20 steps of 1.03 us) |

Every transient runs with reltol=1e-4, because the converters' race is decided by tens of
picoseconds in a 100 ns ramp (design failure note "Comparator race lost at the default
transient tolerance").

Noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise bench applies `.noise` to each converter in its charging state,
weights it by the charging interval and adds the reset kT/C. The ramp's voltage errors reach
the input through the race's slope, which the deck's transient measures near the threshold
(+-0.5 mV between the inputs), because the small-signal gain at mid-ramp overstates it by about
1.25 (failure note "Ramp noise referred through the small-signal gain"). For the same reason no bench
shows how often a noisy comparison misleads the trim search. The controller takes nine votes
per trim bit to keep that rate low at the noise that the noise row allows.

The offset bench measures the offset that a conversion sees. The comparator sits behind the
sampler and the capacitor array, clocked through the reset interlock. The switch, trim and cal
lines enter through the core's own input buffers (`frontend_inputs`), while the code lines'
buffers, which would drive nothing in this deck, are left out. The controller in d_cosim
runs its trim search. With the trim code held, a series voltage on the hold side is then
bisected, each step a sampling cycle with the controller's edge timing and one comparison,
for the residual at the first comparison. The array is placed as fixed capacitors with the
array's 50 fF top-plate wire. The votes of every trim bit are printed in the run's log.

A conversion moves the threshold between its first and its last comparison, which the seeds'
decks do not show, because their top plate never moves. The `shift` bench runs the converter
core with its real capacitor DAC and drivers from sources at the controller's edges, on the
nominal design at each corner. It bisects the threshold at comparison 10 of conversions of
levels 1008 and 16, whose early bits take the top plate near a rail, against the threshold at
comparison 1 of a mid-scale conversion, and `offset_conversion_shift` is the larger shift.
`offset_trimmed` on each seed is its residual at the first comparison plus the magnitude of its
corner's shift, because benches share no results: the offset bench takes the shift from a
table in `measure/offset.py`, typed in from a named run of the `shift` bench, and the `shift`
bench fails when it measures more than that table by over one bisection step.

The model bench (`measure/enob.py`) simulates the blocks that feed the behavioural model at
the run's corner and mismatch seed, through the same header and netlist as every other bench,
and prints where each parameter came from:

| parameter | simulation |
|---|---|
| bit weights, input gain, top-plate and hold capacitance | a transient of the real `adc_core` with the switches open and the clock held: each bit's and the input's charge into the top plate held at `vbias`, over the top plate's capacitance measured with known charges about `vbias`, and known charges into hold |
| sampling delay against level and direction | a transient of `adc_core` sampling pieces of the model's sine at six levels, rising and falling, against a static sample at each level (`measure/moving.py`) |
| comparator noise | the noise bench's deck and analysis |
| untrimmed threshold and trim step | the offset bench's held-code bisection at codes 128 and 192 |

The model (`model/sar.py`) then runs a copy of the controller's search (one sampling, nine
votes, a majority of five, the half-step cell) on that threshold, step and noise, and converts
a -1 dBFS sine of 2047 cycles in 4096 samples with fresh kT/C and comparator noise for every
sample, each sample taken late by the measured sampling delay at its level and direction.
ENOB comes from the SINAD of the windowless record. `sine_error_lsb` is the rms error that the
delay leaves on that sine once its mean and the best constant delay are removed. The convert
bench makes the same block simulations at its corner, except the moving input, which DC
levels do not need, and converts its five levels in the model without noise, as the transient
has none. `model_error_lsb` is the largest difference between the two codes, and
`residue_error_lsb` the largest difference of the top-to-hold residue at the last decision of
each level, transistors against the model, the transistors' taken against the difference held
at code 512 in the last comparison of calibration.

Every deck of the offset, convert and model benches runs with a largest step of 3 ns
(`rig.STEP`). With 10 ns the truncation-error control let the step grow while the ramps rise,
which moved a converter's firing by 0.3 ns and the threshold by about 2 mV (failure note "Trim
search stopped below the threshold on three seeds").

The power bench takes the analog power from its own converter run over two conversions after
calibration. The controller's power comes from `synth/sar_ctrl.ys` (Yosys with read_slang and
the tt Liberty of sky130_fd_sc_hd) written as SPICE by `synth/netlist_spice.py` with the kit's
cell netlists, and driven in transistors by the recorded clock and cmp: 82 cycles at 20 ns to
reach the end of calibration, then the two conversions at the bench clock.

Every bench holds cal_req low. In d_cosim, `rig.controller()` ties it to its own 0 V source
unless a bench names the node of its own request source, and the replay ties it to ground.

## Documents

The datasheet, with the pins, operating conditions, the specification table over corners and
seeds, timing, area and the main curves, is `doc/datasheet.md`. The design review of the
architecture, with the run that covers each finding, is in `doc/design_review.rst`. Each design failure met so far has a short note in `doc/failures/`
with what was seen, its cause and its fix. Two records are kept outside CI, each made by a make
target: the trim transfer on the eight mismatch seeds (`make transfer`, recorded in "Trim transfer on
the mismatch seeds") and the block benches at five crossed corners of process, supply,
temperature and passives (`make crossed`, recorded in "Crossed corners"), both in `doc/`.
