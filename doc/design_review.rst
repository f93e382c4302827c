Design review
=============

The architecture was read against the specification before any circuit was drawn, by
readers who had no part in it and who worked concrete cases by hand. A second reading
later added two cases (S1 and S2), a reading of the landed converter added
seven more (T1 to T7), the behavioural model's work added two (T8 and T9), and the trim
transfer on the mismatch seeds added T10 and the crossed corners T11. A reading of the converter with
its comparator core drawn added U1 to U5 and V1 to V5, of which U1, V1, V2 and V5 are taken
here, a reading of its netlists and benches with short decks of its own added W1 to W7, and
a reading of its documents X1.
Each finding below is listed with the fix taken and the bench run or test that covers it. A
run named here is a ``signoff`` bench of the configuration ``signoff/gurvtc.toml``; its
figures are recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A comparator sized for 130 ns at tt decides in 236 to 251 ns at ss_cold, past
       half the bit period, because resistance, capacitance, MN2's threshold and the
       headroom across R all move the same way.
     - Zero-input delay targeted at 110 ns at tt. MP3 has its own n-well.
     - ``delay`` bench, row ``delay_half_bit``, at ss_cold
   * - R2
     - serious
     - A class-AB follower driving ``vbias`` starves at 1.71 V and -40 C and leaves
       ``vbias`` up to 0.3 V off after a large code step.
     - ``vbias`` is a switched res_high_po divider with a Thevenin resistance of at most
       5 kOhm and no transistor in its path.
     - ``sampler`` bench, row ``frontend_sample_error`` at every corner; ``convert`` bench at
       every corner
   * - R3
     - serious
     - The sampling loop still carries current when the switches open, and the drop
       across the source and switches is sampled as an input error of several LSB.
     - Loop time constant at most 50 ns at ss_cold and cap-high. Full-scale steps in the
       ``convert`` bench's level sequence.
     - ``sampler`` bench, rows ``frontend_loop_tau`` and ``frontend_sample_error``;
       ``convert`` bench
   * - R4
     - serious
     - Regular-threshold transmission gates at mid-rail nearly turn off at ss_cold.
     - LVT transmission gates with bulks at the rails.
     - ``sampler`` bench, row ``frontend_loop_tau`` at ss_cold; level 515.5 LSB of the
       ``convert`` bench
   * - R5
     - serious
     - A plain binary trim search stops up to one full step from zero, and small
       subthreshold unit cells mismatch enough to break the step rows.
     - 8 trim bits with a half-step cell during the search; unit cells of at least
       20 um2.
     - ``offset`` bench, 8 seeds at three corners; ``trim`` bench
   * - R6
     - serious
     - Trim current steered into the ramp node is pulled the wrong way by the ramp's
       slope, so a code step can move the offset backwards.
     - The trim DAC acts on the MP3 source nodes, which stay at DC while the ramp
       charges. The trim bench measures delay differences in transient.
     - ``trim`` bench, rows ``trim_monotonic`` and ``trim_step``
   * - R7
     - serious
     - Calibrating with the sampling switches held closed misses their charge injection
       and the sampled common mode.
     - Calibration runs through the sampling sequence, with ``samp_top`` and
       ``samp_bot`` separate.
     - ``offset`` bench (sampler switches and array in the loop); ``convert`` bench
   * - R8
     - moderate
     - Noise budgeted at tt while the worst case is ff_hot.
     - Noise budgeted at ff_hot with a ramp capacitor near 2 pF.
     - ``noise`` bench at ff_hot
   * - R9
     - moderate
     - The threshold of MN2 alone drifts the delay by 13% over temperature, and the
       first budget ignored part of it.
     - MN3 in weak inversion, MP3 in moderate inversion, so V1 rises with temperature.
     - ``delay`` bench, row ``delay_drift`` at -40 C and 85 C
   * - R10
     - moderate
     - The synthesised controller in transistors over a whole conversion run would take
       about 95 minutes.
     - The ``power`` bench replays the recorded clock and decisions into the controller
       netlist alone.
     - ``power`` bench; CPU times in the README
   * - R11
     - moderate
     - The kit's MIM edge term makes a 1.5 um unit 5.45 fF, and the untrimmed offset was
       underestimated.
     - 1.2 um unit (3.65 fF); offset budget 9 mV sigma.
     - ``offset`` bench, row ``offset_untrimmed``
   * - S1
     - serious
     - Every DC level sat half an LSB above a code ending in zeros, so a settling error
       at the deciding bit cost only one LSB and passed.
     - Levels at codes 515, 16, 1008, 259 and 764 plus half an LSB. The follower's
       discharge current is sized for the 0.4 V falling step.
     - ``convert`` bench, rows ``conversion_typical`` and ``conversion_corners``
   * - S2
     - serious
     - With the noise that the noise row allows, a majority of three comparisons decides
       a trim bit wrongly about once in 30 start-ups at ff_hot.
     - Nine comparisons a trim bit. Calibration takes 82 cycles (37.3 us).
     - ``convert`` bench, row ``calibration_time``; ngspice devices are silent in
       transient, so no bench shows the error rate itself
   * - T1
     - serious
     - The converters' reset kicked ``top`` and ``hold`` while their switches were still
       closed, so the offset after calibration moved with the skew of ``samp_top``
       against the clock: -0.888 mV for the sampling edges 2 ns late at tt (``skew``
       bench, schematic, before the fix).
     - The reset waits for the sampler's sense of its top switch (``comparator_clock``
       interlock). The ``offset`` bench drives the sampling edges with the controller's
       timing. Failure note "Offset moved by the sampling instant".
     - ``skew`` bench, project row ``sampling_skew`` at every corner; ``offset`` bench
   * - T2
     - serious
     - At ff_hot the top-to-hold difference fell by 0.72 and 1.54 mV (seeds 1 and 2)
       over the ten comparisons after one sampling, because the switched-off ``vbias``
       floated towards the supply and the open top and hold switches leaked.
     - A 300 kOhm keeper divider holds ``vbias`` near mid-rail while the main divider is
       off. ``offset_trimmed`` is read at the worst of the ten comparisons. Failure note
       "Top and hold drift at 85 C from a floating vbias".
     - ``offset`` bench, project row ``offset_index_drift`` and row ``offset_trimmed``,
       8 seeds at three corners. In the clean-clone run of commit 925c14a (2026-12-20) the
       drift is at most 0.0009 mV and ``offset_trimmed`` at most 0.266 mV
   * - T3
     - serious
     - The cycles that the rows need cost about 330 CPU-minutes at the first cut's cost
       per simulated microsecond, and Magic's own extraction of the trim DAC lists every
       one of its 320 unit cells, which made the comparator benches six times slower.
     - Cheaper simulated cycles in the command benches, and the trim DAC simulated from
       a Magic extraction with its parallel units merged, each bit carrying the kit's
       ``mult`` so that its mismatch scales with its units.
     - CPU totals printed by ``.ci/run`` and recorded in the README
   * - T4
     - moderate
     - The trim DAC's bias node carries about 6,700 um2 of gate fed by 0.33 uA, while
       every bench starts from a settled operating point.
     - A start-up bench with a supply ramp and reset release at the stated least time.
     - ``startup`` bench, project row ``startup_trim_bias`` at every corner
   * - T5
     - moderate
     - The converters' W=1 res_high_po cannot be drawn by the kit's generators.
     - R1 and R2 moved to res_high_po_1p41 segments of the same resistance, drawn
       interdigitated.
     - ``delay``, ``noise`` and ``trim`` benches; LVS of ``vtc_pair`` in
       ``signoff/comparator.toml``
   * - T6
     - moderate
     - Trim steps of 0.13 and 0.69 mV on one seed where 0.37 mV is nominal.
     - The trim transfer on the eight seeds at tt is a make target (``make transfer``),
       recorded in "Trim transfer on the mismatch seeds".
     - ``make transfer``, outside CI
   * - T7
     - moderate
     - Thin margins of the front-end rows at the locked corners could be lost at the
       crossings of process, supply, temperature and passives.
     - Each block's shortest bench at five crossed corners (``make crossed``), recorded
       in "Crossed corners".
     - ``make crossed``, outside CI
   * - T8
     - serious
     - The command benches' decks let the transient step grow to 10 ns while the ramps
       rise, which moved a converter's firing by about 0.3 ns (2 mV at the input). The
       held-code bisection then disagreed with the trim search, and ``offset_trimmed``
       read 1.078 to 1.891 mV on three seeds.
     - Largest step of the offset, convert and model decks 3 ns, where the firing skew
       holds within 10 ps of a 0.2 ns run. Failure note "Trim search stopped below the
       threshold on three seeds".
     - ``offset`` bench, row ``offset_trimmed``, 8 seeds at three corners
   * - T9
     - moderate
     - The model's bit weights, taken as the step of a floating top plate, carried a
       0.7% error from the voltage dependence of the comparator input and switch
       junctions, which the converter does not see because it decides with the top
       plate at ``vbias``.
     - Each bit's weight is its charge into the top plate held at ``vbias``, divided by
       the top plate's capacitance, as the input gain is.
     - ``model`` bench; ``convert`` bench, row ``model_agreement``
   * - T10
     - serious
     - The trim transfer on the eight seeds at tt was non-monotonic on every seed (down to
       -0.94 mV) with a 1.56 mV step. The converters' V1 nodes swing by about 0.19 V every
       cycle; the swing reached each bit's long cell track through the wiring and the
       minimum-length switch, and each track gave the charge back at its own time constant
       (up to 0.43 us for bit 0), so the low bits weighed up to 2% more than their share.
     - A cascode per bit (gate on vdd) at the switch block keeps the long track still; the
       switches are low-threshold devices so that the cascode keeps at least 4.5 thermal
       voltages across it. Failure note "Trim DAC bit weights moved by the converters'
       swing".
     - ``make transfer``, outside CI (every seed monotonic, steps 0.086 to 0.433 mV);
       ``trim`` bench, rows ``trim_step`` and ``trim_monotonic`` at every corner
   * - T11
     - moderate
     - At ff, 1.71 V, 85 C the top switch's LVT PMOS leaked 2.4 nA with the top plate at
       1.625 V, 85 mV under its gate (sampled error 0.31 LSB, DAC settling 0.20 LSB), and at
       ss, 1.71 V, 85 C the top plate peaked at 1.770 V at the hand-over from sampling.
     - PMOS sides at L = 1.4 um (27 and 7.4 um wide), which leak about half as much, and a
       dummy PMOS on ``top`` and on ``hold`` that turns on as the switches open: it takes back
       the longer PMOS's extra channel charge and adds about 3% to the node's capacitance
       only after sampling. Failure note "Top plate leaking through the open top switch at
       low supply".
     - ``sampler`` bench at every corner, project rows ``frontend_sample_error_low_supply``
       and ``frontend_dac_settle_low_supply`` (every corner at 1.71 V) and
       ``frontend_top_high_hot`` (every corner at 85 C); ``make crossed``, outside CI
   * - U1
     - serious
     - A code found by the start-up search at 27 C and held leaves up to 1.547 mV at tt
       (seed 2 at -40 C) and 2.891 mV at ss (seed 6 at -40 C), against 0.8 mV. Each
       corner's own search hides it. The first inverter on each converter's MN2 drain
       (0.42/0.15 um, 55 mV of threshold sigma) reads the slowly falling drain at a level
       whose effect on the offset doubles from -40 to 85 C, and the trim step rises by 29%
       while MP3's offset, the largest, is flat.
     - The drain inverter enlarged to 1.68/0.6 um (failure note "Offset drift from the first
       inverter on the threshold device's drain") and the trim DAC's replica without its
       PMOS, which flattens the step to a 10.6% rise (failure note "Trim DAC step rising with
       temperature"). On eight seeds at each of tt, ss_cold and ff_hot the held code then
       stays within 0.609 mV, at 4.0 to 4.7 uV/K rms (record "Offset drift over temperature",
       commit 3ec54c3). A tracking mode between conversions holds the offset for the tail
       beyond the record (V1, V2).
     - ``make drift`` at the three corners, outside CI, row ``offset_held_temperature`` of
       ``sweeps/drift.toml``; ``track`` bench, project row ``offset_tracked`` at every
       corner
   * - V1
     - serious
     - Tracking by one code a request dithers between the two codes around the threshold,
       up to one and a half steps with no temperature change.
     - A dead band of half a step: a request tests one edge of the band, and the code moves
       only when the residual is beyond that edge on a majority of five of nine votes. A
       request that moved the code tests the same edge again and one that held it the other
       edge, so a drift in one direction is followed at every request.
     - ``logic`` bench, cases ``dead_band`` and ``drift_a_step_a_request``; ``track`` bench,
       row ``offset_tracked`` (the worst residual over at least four requests after
       convergence, with the code crossing the main carry)
   * - V2
     - serious
     - A tracking step inserted between back-to-back conversions would shift every later
       sample by a cycle of the 11-cycle grid.
     - A request takes exactly one slot of 11 cycles, marked by ``cal_slot`` instead of
       ``eoc``. A request held for 23 edges reruns the search, padded to eight slots.
     - ``logic`` bench: every 11th edge after calibration carries exactly one of ``eoc``
       and ``cal_slot``, cases ``request_at_every_cycle``, ``back_to_back`` and
       ``request_stuck_high``
   * - V5
     - moderate
     - Restoring a stored trim after a temperature change is worse than a fresh search.
     - No stored code is restored. A reset or a held request runs a fresh search from
       code 128.
     - ``logic`` bench, cases ``request_stuck_high`` and ``request_in_reset``

   * - W1
     - moderate
     - The model's input gain came from floating top-plate steps of about 78 mV and its bit
       weights from charges into the clamped top plate. The top plate's capacitance is not
       linear, so the model's gain was off by -0.067% at tt and +0.090% at ss_cold (about
       0.7 and 0.9 LSB at code 1008), and ``model_agreement`` sat at its limit because of
       the bench.
     - The gain is the input's charge into the clamped top plate, the same ratio as the
       weights; an ideal binary array gives 1023/1024 (unit test). Failure note "Model input
       gain read from a floating top plate".
     - ``convert`` bench, rows ``model_agreement`` and ``model_residue`` (the last residue of
       each level, transistors against the model, at most 0.25 LSB) at every corner
   * - W2
     - serious
     - No bench sampled a moving input. On a ramp of the sine's largest slope the sampling
       delay rose by 2 ns at tt and 4 ns at ss_cold above about 1 V, where the NMOS of each
       bottom switch turns off, an error of about 0.19 and 0.29 LSB rms that the model's DC
       gain did not see.
     - The moving-input deck feeds each model run a table of sampling delay against level
       and direction, and the model's sine takes each sample that much late. The bottom
       switches' PMOS sides are 4.3 times the NMOS width at L = 0.5 um. Failure note
       "Sampling delay rising with the input level".
     - ``model`` bench, project row ``frontend_sine_error`` (8 seeds at every corner) and
       rows ``enob`` and ``enob_stretch``
   * - W3
     - serious
     - The offset decks held the top plate still, so the "worst of ten comparisons" read only
       the static leakage of top and hold, not what a conversion's early swings leave at its
       last comparison.
     - The ``shift`` bench bisects the threshold at comparison 10 of real conversions near
       both ends of the range against comparison 1, on the nominal design at every corner,
       and ``offset_trimmed`` adds the corner's shift to each seed's residual. The static
       row ``offset_index_drift`` is dropped. The first runs read 0.117 mV at ff_hot (failure
       note "Threshold shift over a conversion at ff_hot").
     - ``shift`` bench, project row ``offset_conversion_shift``; ``offset`` bench, row
       ``offset_trimmed``
   * - W4
     - moderate
     - The ``sampler`` bench loaded top and hold with 30 fF estimates, and the offset and
       threshold decks left out the array's 50 fF top-plate wire.
     - The real comparator loads the ``sampler`` bench, and the offset decks carry the
       wire. With the real comparator the DAC settling rows miss, because its input follower
       cuts off while top is far below hold (failure note "Top plate drifting behind a cut-off
       input follower").
     - ``sampler`` bench, rows ``frontend_dac_settle`` and ``frontend_dac_settle_low_supply``
       (in ``signoff/pending``) and the other front-end rows
   * - W5
     - moderate
     - The noise estimate referred the ramp's voltage errors to the input through the
       small-signal gain at mid-ramp, which overstates the race's slope by 1.25 at tt.
     - The noise deck measures the race's slope in a transient at the threshold. Failure note
       "Ramp noise referred through the small-signal gain".
     - ``noise`` bench, rows ``comparator_noise`` and ``comparator_noise_stretch``
   * - W6
     - minor
     - The 300 kOhm keeper of ``vbias`` drew 5.5 uW, a tenth of the supply power.
     - Not taken. A keeper four times longer saved 4 uW at tt, but ``vbias`` then wandered by
       up to 45 mV at ff_hot and ``offset_conversion_shift`` read 0.146 mV there, so the
       keeper stays at about 300 kOhm a side (failure note "Keeper too weak to hold vbias at
       85 C").
     - ``shift`` bench, project row ``offset_conversion_shift`` at ff_hot; ``power`` bench
   * - W7
     - minor
     - The README opened its results with three paragraphs before the table.
     - The table stands under the line that names the run.
     - Read in the README
   * - X1
     - moderate
     - A 16 K request interval rested on 24 seeds' largest drift; other samples drift faster,
       and the supply moves the held offset.
     - Requests every 10 K, from an assumed 14 uV/K, and on supply changes.
     - Read in the datasheet

Planted faults
--------------

Each planted fault is a patch that ``signoff run`` applies to a copy of the project, after
which the named row must fail. The patches are in ``tests/faults``.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Slip
     - Caught by
   * - ``trim_majority_off_by_one``
     - The trim vote needs one agreeing comparison more than a majority.
     - ``logic`` bench, row ``logic_bench``
   * - ``sampler_top_pmos_width``
     - The PMOS of the top-plate switch is entered as 2.7 um instead of 27 um. The
       ``sampler`` bench read a loop time constant of 74.9 ns at ss_cold (schematic) in the
       clean-clone run of commit 1c1fcbe (76.7 ns in that of commit 925c14a, when the PMOS
       was 12 um by 0.7 um and the slip 1.2 um, and 77.19 ns in that of commit 711e6ed).
     - ``sampler`` bench, row ``frontend_loop_tau``
   * - ``sampler_top_pmos_length``
     - The PMOS of the top-plate switch is entered at L = 0.7 um, its length before it was
       widened, instead of 1.4 um. With the top plate near the supply at ff, 85 C and 1.71 V
       it leaks several times more, and the ``sampler`` bench read a DAC settling error of
       0.116 LSB at ff_hot with the supply at 1.71 V (schematic) in the clean-clone run of
       commit 1c1fcbe.
     - Not caught any more: a listed miss in ``signoff/pending``. Since the real comparator
       loads the ``sampler`` bench, ``frontend_dac_settle_low_supply`` misses without the
       fault (0.231 LSB at ff_hot), and with it reads 0.249 LSB, while
       ``frontend_sample_error_low_supply`` reads 0.082 LSB against 0.025 without it, under
       its 0.2 LSB (``signoff sim`` of the ``sampler`` bench at ff_hot on a patched copy of
       commit 41c30e7, schematic)
   * - ``trimdac_tracks_every_row``
     - Every drain track of the trim DAC runs through every row of the unit array. LVS
       still matches, but the tracks couple into the bias gate lines, and the ``startup``
       bench read 0.109% at ss_cold (extracted, merged trim DAC) in the clean-clone run
       of commit 925c14a. Since each bit has a cascode at its switches, the same fault
       reads 0.063% at ss_cold (hand run of the ``startup`` bench on a patched copy), below
       the row's 0.1%.
     - Not caught any more: a listed miss in ``signoff/pending``. A replacement was tried:
       the trim DAC's replica resistor drawn 170 um a segment instead of 130 um, which LVS
       refuses (it compares the merged resistor's length), so it is not a layout-only slip.
       ``trimdac_msb_unit_size`` below is the layout fault that the extracted core catches.
   * - ``trimdac_msb_unit_size``
     - The units of trim bit 7 come from their own generated cell, drawn at W = 1.49 um and
       L = 14.05 um instead of the unit's 1.5 um and 14 um. Each size is within LVS's 1%
       tolerance, so DRC and LVS of the comparator core pass (``signoff run
       signoff/comparator.toml --only drc,lvs`` on a patched copy), but bit 7 is about 1%
       (1.3 units) weaker, and the ``trim`` bench read a smallest step of -0.186 mV at tt, at
       the carry from code 127 to 128 (extracted, merged trim DAC; ``signoff sim`` on a
       patched copy). In the fault run of the clean-clone sign-off of commit 32e2712 it read
       -0.146 to -0.196 mV at the three corners, and -0.184 mV at tt in those of commits
       684ea33 and 711e6ed, after the trim DAC's replica lost its PMOS.
     - ``trim`` bench, row ``trim_monotonic`` (in the run of commit 32e2712); from the
       following commit the project row ``trim_monotonic_typical``, the same figure at tt
       alone, so that the fault's rerun is one trim run
   * - ``track_upper_edge_below``
     - The upper edge of the tracking dead band is tested one code below the tracked code
       instead of one above. The ``logic`` bench reported 3229 failures in seven of its ten
       cases on a patched copy (RTL, commit a738262).
     - ``logic`` bench, row ``logic_bench``
   * - ``track_side_alternates``
     - The tested side of the dead band turns after every tracking request, also after one
       that moved the code, so a steady drift is followed at one step every two requests.
       The ``logic`` bench reported 1445 failures in six of its ten cases on a patched copy
       (RTL, commit a738262).
     - ``logic`` bench, row ``logic_bench``
   * - ``cdac_bit2_units``
     - The bit 2 capacitor is entered with MF=8, the unit count of the bit above, so
       bit 2 weighs eight LSB instead of four. The ``model`` bench read 7.454 to 7.481 bit
       on the 24 seeds (model fed from the schematic array) in the clean-clone run of
       commit 925c14a.
     - ``model`` bench, project row ``enob_nominal`` (one run at tt without mismatch: 7.487 bit
       in the clean-clone run of commit 1c1fcbe and 7.468 bit in that of commit 711e6ed;
       ``enob`` itself read 7.460 to 7.485 bit on the eight tt seeds in a hand run on a patched
       copy)
