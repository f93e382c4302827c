# gurvtc datasheet

gurvtc is a 10-bit successive-approximation ADC for the column outputs of an infrared
focal-plane readout chip, built on SKY130. It converts a single-ended input of 0 to 1.6 V
against a 1.6 V reference at 200 kS/s. The capacitor DAC is binary-weighted (1025 MIM units,
512 down to 1 and a dummy) and samples the input on its bottom plates, while the top plate and
a 1 pF hold capacitor are sampled from a mid-rail bias.

The comparator is time-based. Two RC voltage-to-time converters turn the DAC top plate and the
held bias into charging delays, and a sense-amplifier flip-flop decides which delay ends first.
The threshold device of each converter is long and narrow with a MIM-loaded drain, so it trips
at a current density where its threshold moves least. This keeps the comparator's delay steady
from -40 to 85 C (see "Comparator delay against temperature"). After reset the controller trims
the comparator offset with an 8-bit current-steering DAC, running a binary search through the
converter's own sampling sequence. The trim code is then held for every conversion, and on
request the controller tracks the offset's drift with temperature and supply, one step at most in the slot
of one conversion.

The IP consists of the analog converter core (`adc_core`) and the controller (`sar_ctrl`),
which is synthesised to sky130_fd_sc_hd standard cells.

## Pins

The converter core:

| pin | direction | function |
|---|---|---|
| vin | analog in | input, 0 to 1.6 V, sampled onto the bottom plates |
| vref | analog in | DAC reference, 1.6 V |
| clk | in | bit clock, 2.2 MHz |
| samp_top | in | closes the top-plate and hold switches |
| samp_bot | in | connects the bottom plates to vin |
| code9 to code0 | in | DAC code, code9 the most significant bit |
| trim7 to trim0 | in | comparator trim code |
| cal | in | half-step trim cell enable |
| cmp | out | comparator decision, 1 when V(top) < V(hold) |
| vdd, vss | supply | 1.8 V supply and ground |

The controller:

| pin | direction | function |
|---|---|---|
| clk | in | bit clock |
| rst_n | in | asynchronous reset, active low |
| cmp | in | comparator decision |
| cal_req | in | tracking request, sampled at the rising edge of clk. A rise takes the next slot for one tracking step. Held for 23 edges, it also reruns the trim search once |
| samp_top, samp_bot | out | sampling switches, to the converter core |
| code[9:0] | out | DAC code, to the converter core |
| trim[7:0] | out | trim code, to the converter core |
| cal | out | high during calibration |
| dout[9:0] | out | result of the last conversion |
| eoc | out | one-cycle pulse when dout is updated |
| cal_done | out | high from the end of calibration until the next reset |
| cal_slot | out | one-cycle pulse at the end of a slot that held no sample, at the edge where eoc would have pulsed |
| busy | out | high from reset to the first conversion, and during tracking slots and requested searches |

The controller outputs that drive the core are connected port to port. Inside the core they pass
through standard-cell buffers.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| reference vref | | 1.6 | | V |
| input vin | 0 | | 1.6 | V |
| clock frequency | | 2.2 | | MHz |
| clock high time | | 113.6 | | ns |
| conversion rate | | 200 | | kS/s |
| reset release after supply-good | 100 | | | us |

One LSB is 1.5625 mV. The converter benches drive vin through 1 kOhm and vref and clk through
50 Ohm, with clock edges of 1 ns. Sources of higher impedance have not been simulated.

Reset must be released at least 100 us after the supply is good. The bias node of the trim DAC
carries the gates of every unit cell and is charged only by a 0.32 uA replica branch. Released
later than that, the unit current is within 0.1% of its settled value at the first trim
decision at every corner (row `startup_trim_bias`, `startup` bench).

The sign-off corners are:

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.89 V | 85 C | low |

## Electrical characteristics

Limits are the specification's, except in rows marked as project rows, which carry the
project's own bounds. Minimum and maximum are taken over the three corners and, in
rows with mismatch, over the eight mismatch seeds at each corner. Typical is the tt corner, or
the mean of its eight seeds in rows with mismatch. The figures are those of the clean-clone
sign-off run of commit 50c94e2 on 2026-12-21 (`bash .ci/run`, `signoff run
signoff/gurvtc.toml`, its `spec/values.csv`), with the `vbias` keeper at about 300 kOhm a side.

The netlist column says what was simulated. "Extracted" means the comparator core (vtc_pair,
saff and trimdac) from its extraction, the trim DAC from its merged extraction. "Extracted core,
schematic front end" adds the sampler, the capacitor DAC and the bias divider as schematics
and the standard cells from the kit's netlists. "Model" is the behavioural model fed from block
simulations of the same corner and seed.

| parameter | conditions | min | typ | max | limit | unit | netlist | row, bench |
|---|---|---|---|---|---|---|---|---|
| DC level error | worst of five levels after calibration, tt only | | 0 | | 1 | LSB | extracted core, schematic front end | conversion_typical, convert |
| DC level error | worst of five levels after calibration | 0 | 0 | 0 | 3 | LSB | extracted core, schematic front end | conversion_corners, convert |
| calibration time | reset release to cal_done | 37.07 | 37.07 | 37.07 | 40 | us | extracted core, schematic front end | calibration_time, convert |
| power | 200 kS/s, supply, reference and controller, tt only | | 55.84 | | 120 | uW | extracted core, schematic front end, controller as synthesised netlist | power, power |
| comparator noise | input-referred, estimate from .noise over the charging interval | 0.1433 | 0.1949 | 0.2426 | 0.6 (stretch 0.4) | mV rms | extracted | comparator_noise, noise |
| offset after calibration | magnitude of the residual at the first comparison plus the corner's threshold shift over a conversion | 0.03995 | 0.1527 | 0.2900 | 0.8 | mV | extracted core, schematic front end | offset_trimmed, offset and shift |
| threshold shift over a conversion | comparison 10 of levels 1008 and 16 against comparison 1, nominal design, magnitude | 0.02433 | 0.04257 | 0.04257 | 0.1 | mV | extracted core, schematic front end | offset_conversion_shift (project row), shift |
| offset while tracking | nominal design, worst of the last four requests after a 0.6 mV step on the hold side | 0.01563 | 0.04687 | 0.1719 | 0.8 | mV | extracted core, schematic front end | offset_tracked (project row), track |
| offset before calibration | magnitude, reported | 0.04688 | 4.605 | 10.55 | none | mV | extracted core, schematic front end | offset_untrimmed, offset |
| comparator delay | zero differential input | 85.16 | 118.4 | 172.4 | 227.2 | ns | extracted | delay_half_bit, delay |
| comparator delay drift | tt at -40 C, against 27 C | | 6.111 | | 25 | % | extracted | delay_drift, delay |
| comparator delay drift | tt at 85 C, against 27 C | | 3.859 | | 25 | % | extracted | delay_drift, delay |
| trim range, negative | correction at code 0, magnitude | 42.72 | 46.08 | 47.9 | at least 30 | mV | extracted | trim_range_negative, trim |
| trim range, positive | correction at code 255 | 42.72 | 46.08 | 47.9 | at least 30 | mV | extracted | trim_range_positive, trim |
| trim step, largest | between adjacent codes | 0.3533 | 0.3772 | 0.3957 | 1.2 | mV | extracted | trim_step, trim |
| trim step, smallest | signed in the direction of the code | 0.3097 | 0.3209 | 0.3209 | above 0 | mV | extracted | trim_monotonic, trim |
| ENOB | -1 dBFS sine at 99.95 kHz, corner noise, seed mismatch and the front end's sampling delay | 9.510 | 9.626 | 9.676 | at least 8.8 (stretch 9.3) | bit | model | enob, model |
| sampled-sine error | rms error of the front end's level- and direction-dependent sampling delay on that sine | 0.0548 | 0.07035 | 0.1161 | 0.1 (missed at ss_cold) | LSB rms | extracted core, schematic front end | frontend_sine_error (project row), model |
| model agreement | model against transistor codes, five DC levels | 0 | 0 | 0 | 1 | LSB | model against extracted core, schematic front end | model_agreement, convert |
| model residue | last top-to-hold residue of the five levels, model against transistors | 0.0020 | 0.0084 | 0.0452 | 0.25 | LSB | model against extracted core, schematic front end | model_residue (project row), convert |

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise bench applies `.noise` to each converter in its charging
state, weights it by the charging interval and adds the reset kT/C. The ramp's voltage errors
are referred to the input through the race's slope, measured in a transient near the
threshold. The five DC levels are
codes 515, 16, 1008, 259 and 764 plus half an LSB, applied in that order with full-scale steps
between them.

## Timing

The bit clock is 2.2 MHz with a 25% high phase. While the clock is high (113.6 ns) the DAC
settles and both converters are reset, and while it is low (340.9 ns) the converters charge
and the comparator decides. The controller registers cmp on the next rising edge. A conversion
takes 11 cycles:

| cycle | at the rising edge | while the clock is low |
|---|---|---|
| 0 | previous result registered, dout updated, eoc asserted, samp_top and samp_bot rise, code = 512 | vin is tracked onto the bottom plates |
| 1 | samp_top and samp_bot fall, the top switch first | bit 9 is compared |
| 2 to 10 | the previous bit is registered and the next trial bit is set | bits 8 to 0 are compared |

The converters' reset is started by an interlock in the core only after the sampler's own top
switch has opened, so samp_top may arrive with any skew against the clock. The decision made
in a sampling cycle is not used.

Calibration starts when rst_n is released, with trim = 128 and cal high. Edges are counted from
the first rising edge after the release:

| rising edge | event |
|---|---|
| 1 | wait |
| 2 | samp_top rises, bottom plates held at code 512, sampling cycle of trim bit 7 |
| 3 | samp_top falls, first of nine comparisons |
| 4 to 12 | one vote registered at each edge. At edge 12 bit 7 is kept on five or more votes of cmp = 1, bit 6 is set on trial and samp_top rises |
| 12 + 10 n | trim bit 7 - n decided, the next bit set on trial |
| 82 | trim bit 0 decided, cal falls, cal_done rises, samp_top and samp_bot rise (cycle 0 of the first conversion) |

Each trim bit takes one sampling cycle and nine comparisons, so calibration takes
2 + 8 x 10 = 82 cycles, 37.3 us at 2.2 MHz. A higher trim code slows the DAC-side converter.
The half-step cell (half a trim step) is on while cal is high, so that the search ends within
half a step of zero offset. In the waveform below every signal changes at a rising edge, except
rst_n, and `..` marks cycles left out.

```
edge         1   2   3   4       11  12  13      81  82  83      92  93  94
rst_n    __/----------------- .. ------------ .. ------------ .. ------------
samp_top ________/---\_______ .. ____/---\___ .. ____/---\___ .. ____/---\___
cal      -------------------- .. ------------ .. ----\_______ .. ____________
cal_done ____________________ .. ____________ .. ____/------- .. ------------
eoc      ____________________ .. ____________ .. ____________ .. ____/---\___
         wait    |bit 7              |bit 6          |conversion 1   |conversion 2
```

### Tracking

A rise of cal_req seen at a rising edge while the controller converts or tracks takes the next
slot of 11 cycles, which holds no sample. The slot starts at the edge B where the running
conversion ends, or at once if the rise is first seen at that edge. Every 11th edge carries
exactly one of eoc and cal_slot, so the grid of samples is kept.

| rising edge | event |
|---|---|
| B | eoc of the last conversion, samp_top rises alone (code = 512), cal and busy rise, trim = tested code |
| B + 1 | samp_top falls, first of nine comparisons |
| B + 10 | ninth vote. The tested code is kept on five or more votes of cmp = 1, otherwise the code below it is set, and cal falls |
| B + 11 | cal_slot pulses, and the next slot starts |

Each request tests one edge of a dead band of half a trim step around the tracked code: the
upper edge at the code above it, or the lower edge at the code itself. The first request after
reset tests the upper edge. A request that moved the code tests the same edge again, and one
that held it tests the other edge. The code thus moves by at most one step a request, only when
the residual is beyond half a step on the tested side, follows a drift in one direction at
every request, and saturates at 0 and 255. trim shows the tested code while busy is high.

A request held for 23 consecutive edges also reruns the trim search once at the next slot
boundary. The search is padded to eight slots (88 cycles), with cal_slot at the end of each,
and the next conversion samples at B + 88. The request is counted again only after it has been
seen low. A request that rises during reset, before cal_done or during a requested search is
dropped. No stored trim code is restored.

### Offset over temperature

The start-up search trims the comparator at the temperature of reset release. With that code
held, the residual offset moves with temperature, because the comparator's mismatch offset and
the trim step both depend on it. On eight mismatch seeds at each of tt, ss_cold and ff_hot,
trimmed at 27 C, the drift spans -6.5 to +7.75 uV/K (4.0 to 4.7 uV/K rms a corner), and each of
these 24 recorded seeds stays within 0.8 mV from -40 to 85 C, the worst at 0.609 mV. The largest
change from the 27 C residual is 0.5625 mV, and the largest rate 9.7 uV/K (record "Offset drift
over temperature", section "Present design", `make drift` at commit 3ec54c3, extracted
comparator core, schematic front end). The drift was three times larger before the first
inverter on each converter's threshold-device drain was enlarged and the trim DAC's replica lost
its PMOS, which made the trim step nearly flat over temperature.

Twenty-four seeds do not bound the tail of the mismatch, and other mismatch samples leave 0.8 mV
at the ends of the range with the 27 C code held. A seed at three standard deviations of the
drift (about 14 uV/K) would move by about 0.9 mV over the range. A readout must therefore
request tracking steps whenever the temperature moves after reset.

The held code's offset also moves with the supply, because the search trims the comparator at
the supply of reset release as well. A readout must therefore request tracking steps when the
supply moves after reset, or a search (`cal_req` held for 23 edges) after a large change.

With requests in back-to-back slots after a step of 0.6 mV on the hold side, which stands for
the record's largest change, the code followed at one step a request across the main carry to
code 128 and held there at every corner. The worst residual over the last four requests was
0.047, 0.172 and 0.016 mV at tt, ss_cold and ff_hot (clean-clone sign-off run of commit
50c94e2, `track` bench, extracted comparator core, schematic front end, nominal design; row
`offset_tracked`, limit 0.8 mV). The figures of this bench moved by a bisection step or a
request between two runs of the same decks (README, Results).

The largest temperature change allowed between two requests follows from these figures and from
an assumed largest drift of 14 uV/K, three standard deviations of the recorded spread. That
drift is an assumption, not a bound: no run bounds the tail of the mismatch. A drift in one
direction is followed at one step a request, which keeps up while the change between requests
stays below the smallest trim step over the corners, 0.310 mV at ss_cold: 0.310 / 0.014 = 22 K.
Just before a correction the residual is at most half the largest step (0.198 mV at ff_hot),
plus the drift since the last correction, plus the shift of the threshold from the first to the
last comparison of a conversion (at most 0.043 mV, at tt, `offset_conversion_shift`), plus about
one standard deviation of the comparator noise that a majority of five of nine votes can still
misjudge (0.243 mV at ff_hot). Held to 0.8 mV, this leaves 0.316 mV for the drift since the last
correction. Where the drift turns, one request tests the old side and holds, so the drift of two
requests accumulates: 0.316 / (2 x 0.014) = 11 K between requests, the tighter of the two
limits.

A readout must therefore raise `cal_req` at least once for every 10 K of temperature change, for
example every 10 s for a cooler that moves by 1 K/s. A sample that drifts faster than the
assumed 14 uV/K needs a shorter interval, 0.316 mV / (2 x drift): every 10 K holds up to 15.8
uV/K. Each request costs one sample slot, so a request every millisecond removes one sample in
200 (0.5%). A request held for 23 cycles reruns the whole search (eight slots), which is the
choice after a large, unknown temperature or supply change, for example after the cooler has
settled.

## Area and layout

Only the comparator core is drawn. Its three leaves pass DRC (the kit's KLayout deck and
Magic's full rules) and LVS with netgen.

| cell | area | contents |
|---|---|---|
| vtc_pair | 27,689 um2 | both voltage-to-time converters, resistors interdigitated, ramp capacitors in common centroid |
| saff | 834 um2 | sense-amplifier flip-flop and SR latch |
| trimdac | 99,904 um2 | 320 units in a common-centroid array inside a ring of dummies, a cascode per bit at the switch block, the replica resistor beside the array |
| comparator core, sum of leaves | 128,427 um2 | |

Areas are `CELL.area_um2` of the sign-off run of commit 684ea33 (`bash .ci/run` on a clean
clone), from the drawn layouts.

The following parts are not drawn yet and are simulated as schematics (sampler, cdac, vbias)
or as a standard-cell netlist:

| part | state |
|---|---|
| sampler | schematic |
| cdac, 1025 MIM units and switch drivers | schematic |
| vbias divider and keeper | schematic |
| comparator clock and output buffers, core input buffers | kit standard cells, not placed |
| sar_ctrl | routed by the sky130hd OpenROAD flow (`flow` bench, no violation in the sign-off run of commit 684ea33), not placed beside the core |

No area of the whole converter can be given until the capacitor DAC and the sampler are drawn.

## Plots

Each plot is drawn by a make target from its own run and is committed with its generator in
`plots/`. The two model plots were redrawn on 2026-12-21 from the block results of the
clean-clone sign-off run of commit 50c94e2, the delay plot from a run of commit 315c6b1, and the
trim transfer on 2026-12-20 with the netlists and code of that date.

| plot | make target | run | netlist |
|---|---|---|---|
| `doc/plots/model_linearity.png` | `make linearity`, or `python3 -m plots.linearity BLOCKS PNG` | the clean-clone sign-off run of commit 50c94e2, tt sample 1 | model |
| `doc/plots/model_spectrum.png` | `make spectrum` (lowest ENOB of the last sign-off), or `make spectrum BLOCKS=... SEED=n` | the clean-clone sign-off run of commit 50c94e2, ff_hot sample 6 | model |
| `doc/plots/delay_temperature.png` | `make delay-temperature` | `signoff sim signoff/gurvtc.toml delay --corner tt --at temp=-40,-20,0,27,50,85 --out build/signoff/delay-temperature` at commit 315c6b1 | comparator core extracted, front end as schematic |
| `doc/plots/trim_transfer.png` | `make trim-transfer` | `signoff sim signoff/gurvtc.toml trim --corner tt --out build/signoff/trim-transfer` | extracted |

### Static linearity (model)

![DNL and INL of the model at tt, seed 1](plots/model_linearity.png)

The model's DNL and INL are noise-free and come from the transition levels of a ramp with 64
points an LSB, so they are resolved to 1/64 LSB. The bit weights, the input gain, the
capacitances, the noise and the comparator threshold are taken from block simulations at the
same corner and seed (capacitor array and sampler as schematics, comparator core extracted),
here the block results of the clean-clone sign-off run of commit 50c94e2:

| seed at tt | DNL | INL | ENOB |
|---|---|---|---|
| 1 | -0.062 to +0.125 LSB | -0.094 to +0.094 LSB | 9.625 bit |
| 2 | -0.031 to +0.063 LSB | -0.047 to +0.047 LSB | 9.633 bit |

On seed 1 the largest DNL error is at the carry to code 256. The DNL is resolved in steps of
1/64 LSB, the ramp's resolution.

### Spectrum (model)

![Model spectrum at the corner and seed of lowest ENOB](plots/model_spectrum.png)

The record is 4096 samples of a -1 dBFS sine with 2047 cycles (99.95 kHz at 200 kS/s), with the
corner's comparator noise, the sampled kT/C, the seed's capacitor mismatch and the front end's
sampling delay at each sample's level and direction. The plot redraws
the record of the ENOB run from its block results and seed, and stops if its ENOB differs from
the one listed for that run.

The plot shows the lowest ENOB of the model bench in the clean-clone sign-off run of commit
50c94e2 on 2026-12-21, 9.510 bit at ff_hot with seed 6, drawn by `make spectrum` from that
run's block results. ENOB in bits of every seed in that run:

| corner | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 | seed 6 | seed 7 | seed 8 |
|---|---|---|---|---|---|---|---|---|
| tt | 9.625 | 9.633 | 9.644 | 9.635 | 9.625 | 9.592 | 9.632 | 9.620 |
| ss_cold | 9.676 | 9.673 | 9.651 | 9.666 | 9.658 | 9.633 | 9.660 | 9.654 |
| ff_hot | 9.557 | 9.574 | 9.567 | 9.557 | 9.557 | 9.510 | 9.567 | 9.550 |

### Comparator delay against temperature (extracted)

![Zero-input delay of the comparator at tt against temperature](plots/delay_temperature.png)

Run of commit 315c6b1, `make delay-temperature`, comparator core extracted, front end as
schematic, tt process at 1.8 V, nominal design:

| temperature | -40 C | -20 C | 0 C | 27 C | 50 C | 85 C |
|---|---|---|---|---|---|---|
| zero-input delay (ns) | 125.61 | 123.29 | 121.09 | 118.38 | 116.42 | 113.81 |
| drift against 27 C | +6.11% | +4.15% | +2.29% | 0 | -1.65% | -3.86% |

### Trim transfer (extracted)

![Offset correction against trim code at tt](plots/trim_transfer.png)

The correction is referred to the input and to the middle of codes 127 and 128, and a positive
correction acts as if inp were raised. The bench applies each code for one clock period and
refers the delay difference of the two converters to the input through two periods of known
differential input. Run of 2026-12-20, `make trim-transfer`, comparator core extracted, tt:

| range at code 0 | range at code 255 | largest step | smallest step |
|---|---|---|---|
| -46.69 mV | +46.70 mV | 0.382 mV | 0.328 mV |

This run is a single corner without mismatch, on the trim DAC with a cascode per bit. The
transfer on the eight mismatch seeds, monotonic on every seed with steps of 0.086 to 0.433 mV,
is recorded in "Trim transfer on the mismatch seeds".

## Comparison with published figures

"A cryogenic SAR ADC for infrared readout circuits" (Section 4) reports a 10-bit 200 kS/s
converter with a temperature-compensated time-based comparator, made in a 0.35 um process at
3.3 V. The comparison is for context only and gates nothing.

| | DNL | INL | SNDR or ENOB |
|---|---|---|---|
| published, room temperature, measured | -0.89 to +1.7 LSB | -1.1 to +1.1 LSB | 54.1 dB |
| published, 77 K, measured | -0.12 to +0.64 LSB | -0.59 to +0.37 LSB | 57.7 dB (9.3 bit) |
| gurvtc model, tt seed 1, noise-free | -0.125 to +0.109 LSB | -0.114 to +0.100 LSB | 9.684 bit with noise |

The model's errors are far smaller than the measured ones. Its bit weights come from the
schematic array with the kit's mismatch of the MIM units, linearised where the converter
decides. It has no gradient across a drawn array, no coupling between routed bit lines, no
incomplete settling of the DAC or the reference, and no change of the array's capacitance with
the top-plate voltage. The measured figures contain all of these and the test setup. The
comparison should be repeated once the capacitor DAC is drawn and its extraction feeds the
model.
