Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the limits, working by hand from the ASAP7 model
cards. Each finding below is a failing case that they could show, with the fix
now in the design and the run that covers it. A second reading of the plan
added DR10 to DR12, and later reviews DR13 to DR58. "Not yet covered" means that no test or run of the project
exercises the case yet.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Each StrongARM input pair saw a whole detector's peaks, about 0.35 V
       apart at tt, so both pairs were fully steered and every code gave the
       same decision. A matched line ended in a time-out.
     - blocking
     - Each ppdet samples vmax − vmin on a switched capacitor referred to vcm,
       and the StrongARM compares the two swings on one input pair.
     - The frontend bench (``benches/frontend.py``, schematic): ±5 mV of pad
       swing about the reference flips the decision in both chopper phases at
       tt, ss and ff (rows frontend_flips_phase0 and frontend_flips_phase1).
       On its own the StrongARM resolves ±1 mV at every corner
       (``make strongarm-record``).
   * - DR2
     - On the lossy cable the near-end level creeps up for a round trip and
       settles on the skin tail, so the peaks of a 64-word-clock half period
       read 6 to 15 % high and the loop stopped at 57 to 65 Ω. A lumped loss
       behind one T line does not show the creep.
     - blocking
     - Track only in the last eighth of each half period, with a 256-word-clock
       half period, on a channel whose loss is spread over its sections.
     - Channel bench: near-end step against the telegrapher's equations over
       512 ns (0.58 % worst error; the level at 224 to 256 ns sits 1.0 %
       above its final value). The model reads the pad in the same track
       window as the detectors. The zcal check against the DC 50 Ω code is
       not yet covered.
   * - DR3
     - About 40 mV σ of detector and comparator offset put the two chopper
       phases 10 to 14 Ω apart, so one phase clipped at a code end.
     - blocking
     - Offset null first in the zero state with a 6-bit StrongARM trim, then
       chopping. Three spare codes at each end of the trim range.
     - Logic bench (model): with +130 mV and −130 mV planted in the
       comparator's offset the offset null and both phases end in cal_done
       at tt, ss and ff. Seeds wait for zcal.
   * - DR4
     - A plain binary trim stepped 2 Ω or more near its weak end at ff.
     - serious
     - A fixed decode table from the 5-bit code to seven binary fingers,
       derived from a DC sweep of one segment at tt, ss and ff.
     - ``make trim-table`` prints the largest step per corner (see DR12). The
       zout rows are not yet covered.
   * - DR5
     - The cable's resistance and skin tail raise the impedance that the loop
       matches by 2.6 to 5.4 % at a short half period.
     - serious
     - 256-word-clock half period with the late track window, carried as +3 %
       in the budget.
     - Not yet covered (zcal at every corner, model test on a line of known
       resistance).
   * - DR6
     - The 9 ns cable holds 144 bits in flight, so a 300-bit lane delivers
       fewer than the 254 bits that the bit rows need.
     - serious
     - Warm-up is not counted, and the stop time carries every driven bit
       across the line, so 272 of 288 driven bits are compared.
     - The lane bench's ``bits`` figure at every corner.
   * - DR7
     - A far-end termination that scaled with rscale would sit at 57.5 Ω at ss
       and 42.5 Ω at ff, and the benches would judge the bench.
     - serious
     - The channel, its pads and its termination take no rscale, cscale or
       cwire.
     - Channel bench prints the far-end termination. zcal at ss and ff is not
       yet covered.
   * - DR8
     - A 40 kΩ divider into a decoupled mid-rail rippled it by 40 mV each half
       period, so the reference read 20 mV high.
     - serious
     - refdiv ties ref to the replica through R and to each rail through 2R, so
       ref = (rep + VDD/2)/2 by ratio with no mid-rail.
     - ``make refdiv-record`` (schematic) with half periods of 64 and 256
       word clocks at tt, ss and ff, with the current segment as replica.
   * - DR9
     - A phase that decided at its first code was accepted, so a shorted line
       or a 25 Ω termination reported cal_done at code 31.
     - serious
     - The first decision of a phase, at code 31, must be "above", or cal_range
       is raised and the previous trim kept.
     - Logic bench (model): a shorted line and 25 Ω at tt, ss and ff end in
       cal_range with the previous trim kept, and an open line in cal_timeout
       (row open_line_timeout). The frontend bench reads an open line above
       at code 0 on transistors.
   * - DR10
     - No row joined the routed 16:8 stage to the transistor mux2. The lane
       drove ser_main and ser_post at a time of its own choosing and the flow
       had no output delay, so a late ser_* at ss could pass every row and
       still send wrong bits.
     - serious
     - The phases are stated: at the sources a ck2 rising edge coincides with
       a ck4[0] rising edge, and the 16:8 stage launches on ck2's rising edge.
       The serialiser bench finds the earliest and latest ser_* arrival at
       mux2 that still sends the right bits. That window becomes the flow's
       output delay, and the lane is to run at both of its limits.
     - The serialiser bench (``benches/serialiser_tb.sp``, schematic) puts the
       window at 2.1 to 493.3 ps after the ck2 edge over tt, ss and ff, and
       the lane runs at 250 ps. The flow bench (``benches/flow.py``) takes the
       ss window (−1 to 489 ps, ``python3 -m tutla.serialiser_check --corner
       ss --window``) as the ser_* output delays at both corners, and the
       routed logic's ser_* arrive 188 to 228 ps after ck2 at the slow corner
       and 93 to 109 ps at the fast. The ff window and the lane at the routed
       arrival limits are not yet covered.
   * - DR11
     - Calibration matches the large-signal ratio V/I to 50 Ω, but reflections
       see the slope dV/dI, which is higher where the trim devices carry a
       large share of the leg (about +2.7 Ω at ff by hand).
     - serious
     - zout is the small-signal slope dV/dI at the settled pad level, for each
       leg and state. The trim table and the lane's impedance figures use the
       slope, and print the ratio beside it.
     - ``make trim-table`` prints slope minus ratio per corner. The offset
       table follows the mean (``make offset-table``), and zcal measures the
       slope at the loaded code over 16 seeds: 47.57 to 51.76 Ω at tt, ss
       and ff (schematic, with mismatch).
   * - DR12
     - With the finger spread of the kit, 32 codes cannot step by at most 1 Ω
       over the whole trim range at every corner and keep three spare codes at
       each end.
     - serious
     - The 1 Ω rule is applied to the codes that put the leg between 45 and
       55 Ω at the corner concerned, with the spare codes kept.
     - ``make trim-table``: even inside the band the steps reach 1.38, 1.31
       and 1.28 Ω at tt, ss and ff (the finger spread is 1.72 to 1.98 times,
       not 2 to 2.5). Still open, and listed as pending.


Review of the first lane
------------------------

The landed lane was reviewed in the same way: netlists, benches, waveforms and
the sign-off report were read, and short single-block runs made at ss. The
findings continue the numbering, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - The source-follower detector reached a gain of 0.28 at ss in one 30 ns
       track window, and its reset left vmin 19 mV above the pad's low level.
       A 2.5 mV common-mode shift read as 3.7 mV of swing, and the comparator's
       trim step referred to the pad was 5 to 7 driver codes, so the
       offset-null residue could push a chopper phase out of the spare codes.
     - blocking
     - A synchronous detector: the high level is sampled onto a small
       capacitor in the high half's track window (det_high) and the low level
       in the low half's, and det_sample puts high − low on the comparator
       input, referred to vcm.
     - ``make ppdet-record`` (schematic): gain 0.986, 0.987 and 0.984 at tt,
       ss and ff, 99.4 to 99.6 % settled in one window, 0.06 to 0.08 mV read
       for 2.5 mV of common mode. The frontend bench's ±5 mV flips in both
       phases at every corner. The trim step at the pad (7.0 to 7.5 mV) is
       0.2 mV over two codes at ss and stays listed as cmp-trim-step.
   * - DR14
     - The lane loaded the code whose DC impedance was nearest 50 Ω, and a
       whole calibration of the transistor slice cannot be simulated.
     - blocking
     - Training on the model: the sequencer RTL calibrates against the
       model's comparator at the corner, and the lane runs at that code. The
       transistor front end is checked where the model's decisions come from.
     - The lane bench prints the logic's code0, code1, cmp_trim and loaded
       code at every corner. The frontend bench bisects the transistor
       thresholds against the model's. The logic bench's cases.
   * - DR15
     - In the de-emphasised state the leg reads about 2 Ω higher than in the
       calibrated state, and with slope over ratio and the cable the high side
       reaches about +14 %.
     - serious
     - zout is the slope at both levels in the aligned and de-emphasised
       states, and a code offset from a table in CAL_CONFIG centres it.
     - zcal at tt, ss and ff over 16 seeds in both states
       (``benches/zcal.py``, schematic): the de-emphasised state reads 2.1
       to 2.9 Ω above the aligned one, and every leg lies in 47.57 to
       51.76 Ω. Linearity was not changed; a study of a larger resistor
       share halves the spread but loses the 45 Ω reach at ss without a
       wider trim bank.
   * - DR16
     - No FinFET carried junction areas, so BSIM-CMG had no junction
       capacitance, and main and post carried 0.15 fF for a run past 17
       segments.
     - serious
     - The netlister gives every device ASEJ, ADEJ, PSEJ and PDEJ from nfin
       with the kit's fin and gate pitch, shared diffusion halved; main and
       post carry 96 wire loads (14.4 fF, 80 µm of M4). The mux4 output gained
       a tapered buffer to drive it.
     - ``tests/test_netlist.py`` checks every device line. The tt lane fell
       from 128.9 mV and 0.850 UI to 79.6 mV and 0.639 UI before the mux4
       buffer (see the failures); the lane rows at every corner cover it now.
   * - DR17
     - The warm-up was applied to the received samples, the eye and the
       error count covered different bits, and the alignment searched a
       fixed window about a latency guess.
     - moderate
     - The eye is measured over exactly the compared bits, warm-up and bits in
       flight are taken from the sent sequence, the latency is found over the
       whole pattern and the stop time includes the line's delay.
     - ``tests/test_lane_measure.py``.
   * - DR18
     - Stopping the comparison early, picking the trim code farthest from
       50 Ω, or an ngspice run that ended early passed every test.
     - serious
     - Tests with single-bit errors at an early and a late position, the code
       pick on a known curve in both orders, and an early-stopped waveform.
     - ``tests/test_lane_measure.py``, ``tests/test_dc_code.py``.
   * - DR19
     - Changing the channel's far-end termination or its pads passed every
       test, and the channel bench exited 0 whatever its loss.
     - serious
     - The channel subcircuit on disk is tested, and the channel bench fails
       outside 14.0 ± 0.2 dB.
     - ``tests/test_channel.py``; ``make channel``.
   * - DR20
     - README figures came from hand-run commands with no recorded output,
       k = 5 was never scanned at ss, and the doubled-wire-load report was
       neither built nor listed.
     - moderate
     - Make targets write their results with the command to doc/records; the
       lane uses the model's best k; the wire-load report is in the README,
       from ``make wire-loads``.
     - ``make strongarm-record``, ``make serialiser-window``, ``make
       k-scan``, ``make ppdet-record``, ``make refdiv-record``, ``make
       lane-pair``, ``make wire-loads`` (doc/records/wire_loads_*.txt).
   * - DR21
     - The post path passes a stacked tristate and the main path a pass gate,
       so the −k/16 tap lands 5 to 11 ps late.
     - moderate
     - Main and post each pass a like tristate inverter, and post is
       inverted by swapping which pad takes the pass gate and which the
       inverting branch, so both paths have the same stages.
     - The segment_paths bench (``benches/segment_paths.py``, schematic, one
       edge into a main and a post segment): post minus main within 0.31 ps
       and pad P against pad N within 0.92 ps at tt, ss and ff (rows
       segment_post_skew_* and segment_leg_skew_*). The model's launch bench
       puts the post tap 0.17 ps early at ss (``benches/lane.py model
       --corner ss``).
   * - DR22
     - The serialiser bench loaded mux4 with a stand-in for the segments, and
       the chopper's comment gave the reference's Thevenin resistance as
       30 kΩ.
     - minor
     - mux4 is loaded with the 17 segment inputs and the window remeasured;
       the comment reads 12.5 kΩ.
     - ``make serialiser-window`` (doc/records/serialiser_window.txt).

Review of the changed plan
--------------------------

The changed plan (training on the model, zout in data mode, the code offset,
the detector requirements, the verification benches and the impedance budget)
was read against the specification by one reviewer with no part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - Phase 0 records floor(x) and phase 1 floor(x) + 1 for a crossing at x,
       so their mean rounded down always loads the weaker neighbour.
     - serious
     - refdiv's ratio raises the reference by about half a code of pad
       swing, so the loaded code is the nearest.
     - Logic bench, model: with the comparator's balance half a code above
       x.1 and x.9 at tt, ss and ff the RTL loads the nearest code. The shift
       now also carries the common code offset (DR43), and it is not yet
       judged against pad P on transistors (refdiv-shift).
   * - DR24
     - One fixed code offset leaves ±4.3 %, and in whole codes up to ±10 %.
     - serious
     - The offset is a table in CAL_CONFIG indexed by the averaged code.
     - Logic bench case with a non-zero table; ``make offset-table`` fills
       it with 4, 4, 3 and 3 codes from the driver's V–I, and zcal covers
       it at every corner.
   * - DR25
     - The ±5 mV front-end check passes a transistor threshold 4 mV from the
       model's, and such an error reaches no row.
     - serious
     - The frontend bench bisects the threshold to 0.5 mV in each phase and
       holds the chopped mean within 1.7 mV of the model's, with the
       decisions at the averaged code and its neighbour.
     - The frontend rows at tt, ss and ff.
   * - DR26
     - Three lanes alone fill CI's 30 minutes.
     - serious
     - The lane's driver is two segment instances of 16 − k and k copies,
       exact without mismatch.
     - ``make lane-pair``: the near-end and far-end waveforms of the two
       forms differ by at most 0.0004 mV on a 64-bit run at tt.
   * - DR27
     - With error_db taken only up to the k behind max_db, a decode slip
       giving 12 dB at k = 7 passes both de-emphasis rows.
     - moderate
     - max_db is measured at k = 7 and error_db over all eight values of k.
     - The deemph bench (``benches/driver.py deemph``, schematic) at ss:
       17.77 dB at k = 7 and a worst error of 0.306 dB over k = 0 to 7, at
       the logic's code 26 (``make deemph CORNER=ss``).

Review of the landed brief
--------------------------

The project at its first SIGNOFF PASS was reviewed on its netlists, records, code and short single-block runs at
one corner, with the impedance run over 16 seeds at two of the four crossings of the specification's ranges that the
locked corners do not hold. The seven PVT points are tt, ss and ff with ss at 0 °C (ss-cold), ff at 100 °C and
0.665 V (ff-hot-low), ss with the passives at 0.85 (ss-rc-low) and ff with the passives at 1.15 (ff-rc-high).

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR28
     - The offset table is indexed by the averaged code, which shows the corner only while the passives follow the
       transistors. At ss-rc-low it loads code 16, whose de-emphasised high leg reads 53.9 Ω nominal, and zcal over
       the 16 seeds reads 49.20 to 54.26 Ω there; at ff-rc-high 47.28 to 49.45 Ω.
     - serious
     - More linear legs (no power-down devices in the data segments, the linear share in the trim bank), and the
       decode and offset derived over the seven points.
     - Bench crossed (``python3 benches/crossed.py``, model, rows crossed_*_zout_low and _high): 49.36 to 50.61 Ω
       at the four crossings with no residue and with one comparator trim step of residue each way. zcal over the
       16 seeds at the four crossings: ``make zcal-crossed`` (``doc/records/zcal_crossed.txt``, schematic).
   * - DR29
     - The StrongARM's resistor-fed trim spreads 1.77 times over PVT against the input pair's gm: its step at the
       pad is 9.88 mV at ss-rc-low and 7.69 mV at ff-hot-low against two driver codes of 5.26 and 5.27 mV, and its
       cover is 151 mV at ff-rc-high against 160 mV.
     - serious
     - Trim currents as binary fractions of the comparator's own tail, with thermometer-coded top bits.
     - Not yet covered. The tail-fraction trim (``cells/strongarm_tail.sch``: a one-fin clocked copy of the tail
       shared by 127 sram select fins, the top three bits thermometer-coded) reads 3.02 to 4.48 mV at the pad
       against two driver codes of 5.50 to 8.21 mV and covers 175 to 254 mV at the seven points in short sweeps of
       ``benches/strongarm_tb.sp`` (not a record), but the trapezoidal benches that hold it stop at the strobe, so
       the cell in use is still a resistor trim, now of seven bits (doc/failures.rst, Comparator). The crossed
       bench's rows crossed_*_cmp_step and crossed_*_cover hold the cell in use on the model at the crossings;
       cmp-trim-step and cmp-cover stay open.
   * - DR30
     - The reference's shift moves with temperature, not with rscale: 1.6 mV between ss-cold and ss at code 6. It
       is behind the missed straddle at ff-hot-low.
     - moderate
     - Measure the replica's off-device currents at 100 °C; judge the reference against pad P (see DR47).
     - ``make refdiv-record`` (``doc/records/refdiv.txt``, schematic) judges the reference against pad P and
       prints the off currents at 100 °C: 0.70 to 3.98 µA a device, the replica's within 1 % of the segments', and
       they move pad and reference alike. The reference's crossing still lies −0.30 and +0.30 of a code from the
       design's at ff-hot-low and ff-rc-high, from the replica's loading error, which follows rscale
       (refdiv-shift). The straddle at the crossings is ``make frontend-crossed`` (crossed-straddle).
   * - DR31
     - Every data segment carries the replica's power-down devices, 61 % of its fins, an rvt device in series with
       every leg and the reason for the 96 wire loads on main and post.
     - moderate
     - The enable stays in the replica only.
     - The segment has no power-down device (1,230 fins against 1,902, ``cells/segment.sch``). Segment DC sweep at
       the seven points (``make trim-table``, ``doc/trim_table.csv``); energy and lane in the signoff run of
       ``doc/records/signoff_figures.txt``; the lane at ss in ``doc/records/lane_ss.txt``.
   * - DR32
     - The decode was derived at the locked corners, so its in-band step is 1.61 and 1.55 Ω at ss-cold and
       ff-rc-high, and codes 30 and 31 are 0.04 to 0.06 Ω apart.
     - minor
     - Derive the decode over the seven points, with code 31 a step of its own.
     - ``make trim-table`` (``doc/trim_table.csv``, schematic): the decode is chosen over the seven points, with at
       least three spare codes at each end at every point, and code 31 is 1.18 to 1.60 Ω below code 30. The in-band
       step is at most 1.18 Ω, still above the project's 1 Ω (trim-step).
   * - DR33
     - The replica's buffers follow main in data mode: 0.0026 pJ/bit and a 17th load on main.
     - minor
     - The replica selects its grounded input while cal_en is low.
     - The replica is a cell of its own (``cells/replica.sch``). The energy bench's replica group draws
       0.0000 pJ/bit at tt (signoff run of ``doc/records/signoff_figures.txt``).
   * - DR34
     - No figure says how much skew or duty error of the four 4 GHz phases the serialiser tolerates; the model's
       window offsets moved whole windows and could show neither.
     - moderate
     - The model takes each mux4 window's opening and closing from the launch bench, and a gap between windows
       dips a run of ones. A margin scan at ss sweeps the skew of one phase and the duty error of all four.
     - ``make phase-margin-ss`` (``doc/records/phase_margin_ss.txt``, ``doc/plots/phase_margin_ss.png``, model):
       the eye holds 40 mV and 0.45 UI for ck4[1] from about −21 to +17 ps and duty errors from about −18 to
       +15 % of the period. The transistor lane with ck4[1] 10 ps late moves the window edges within 0.27 ps of
       the model, but its eye is 16.9 % below the model's against 10 % (phase-margin-check, three attempts in
       doc/failures.rst).
   * - DR35
     - model_eye_error_pct, behind the locked row model_agreement, was computed inline in the lane bench, and
       dividing by the model's eye passed every test.
     - serious
     - ``tutla.measure.model_error_pct`` with known-answer tests (110 and 90 mV against 100 mV each give 10 %;
       a lane eye at or below zero is refused).
     - Unit tests in ``tests/test_measure.py``. On a copy with the model's eye as the denominator three of them
       fail.
   * - DR36
     - No test pinned the instant at which lane errors are counted: counting half a UI after the centre passed,
       because the test line's eye was 0.9 UI wide.
     - moderate
     - A known line whose eye is 0.4 UI wide about 0.95 UI after each bit's start.
     - ``tests/test_lane_measure.py``: the centre lies within 0.05 UI of the eye's middle and no bit is in error.
       On a copy that counts half a UI after the centre the test fails.
   * - DR37
     - The model's own calibration loaded the mean with no offset, so the model rows, best k, eye centre and the
       wake bench's far-end samples were taken at a code the product never loads (tt 14 against 18).
     - moderate
     - The model applies the product's generated offset table as the RTL does, and the model bench checks its
       code against the RTL's on the same decision table and prints it beside its rows.
     - Model and lane benches at every corner (the signoff run of ``doc/records/signoff_figures.txt``); the logic
       bench's wake cases check the RTL's fingers against the model's. The eye search on a lossier line is covered
       by ``tests/test_model.py``.
   * - DR38
     - Figures in the README and datasheet named no record or revision, and the crossed-corner record was a failed
       run on an older netlist with uncommitted changes. The "crossing of the 50 Ω point" was the calibration
       crossing on the matched line.
     - minor
     - Figures of the signoff run are recorded with their revision by ``make signoff-figures``; the crossed-corner
       record is rerun on a committed revision; the column is named for what it is.
     - ``doc/records/signoff_figures.txt``, ``doc/records/crossed_corners.txt`` (revision abd153f).
   * - DR39
     - The zcal seed decks switched method after 200 s of wall time, so the method followed the machine's load,
       and outlier seeds cost four times the median.
     - serious
     - A bounded order (``optran 1 0 1 0 0 0``, KLU), a retry of only the failed points when the log shows a
       failed operating point, and no switch on time.
     - zcal at every corner in the signoff run, with each seed's CPU seconds printed.
   * - DR40
     - CI ran 63 to 65 minutes and about 396 CPU minutes against its 30-minute aim.
     - serious
     - Source stepping in the model's DC sweep at tt and ff, count-bounded and smaller seed decks, 288 driven lane
       bits, a calibration-only block set, one ngspice process for the lane, model and logic benches, and a flow
       bench on one thread that stops after detailed route.
     - ``doc/records/ci_cost.txt``, written by ``make ci-cost`` from the signoff run.
   * - DR41
     - A larger series resistor cannot buy the linearity: at ss the strongest code caps it near 584 Ω, and 540 Ω
       takes the energy to about 0.62 to 0.71 pJ/bit and the de-emphasis error past 0.5 dB.
     - serious
     - Every trim finger a resistor behind a small static switch, the data switch sized for edge rate.
     - Each pad's data switches drive one node from the rails and a bank of resistive fingers behind transmission
       gates takes it to the pad. Two earlier layouts of the bank failed (doc/failures.rst, Driver). The model's
       aligned-to-de-emphasised gap is at most 0.16 Ω at tt and ss and 0.28 Ω at the crossings (model and crossed benches); de-emphasis
       error and energy in the signoff run of ``doc/records/signoff_figures.txt``.
   * - DR42
     - The impedance budget did not close with every term at its limit, and omitted the reference's tolerance, the
       detectors' common mode and the table's residue at the crossings.
     - serious
     - The budget restated at each point: systematic terms against 47 to 53 Ω, random ones in the 2 Ω left.
     - Bench crossed holds 47 to 53 Ω on the model at each crossing with a trim step of residue either way;
       ``make zcal-crossed`` gives the seeds there (``doc/records/zcal_crossed.txt``). The terms against their
       figures are in the datasheet (Impedance budget).
   * - DR43
     - One table of whole codes cannot serve the seven points: a code is 0.56 Ω at ff-hot-low and 1.1 Ω at ff in
       one table region.
     - serious
     - The common part of the correction goes into refdiv's ratio; the table keeps the sub-code part.
     - ``make offset-table`` (``doc/records/offset_table.txt``, model): +1.92 Ω (6.40 mV of pad swing) common to the
       seven points is in refdiv's ratio (0.521); what differs between them is at most 0.28 Ω, so the table is
       zero and prints each entry in ohms at the seven points.
   * - DR44
     - With six bits the StrongARM trim has no room at the hot crossings: a 160 mV cover needs a mean step of
       5.0 mV against two driver codes of 5.26 mV.
     - serious
     - A 7-bit cmp_trim of about 2.5 mV a step and an offset null by successive approximation.
     - The null takes seven decisions from the most significant bit (rtl/tutla_sequencer.sv), and the logic bench
       places the null one code either side of each decision's trial code. The 7-bit trim in use is resistor-fed
       (see DR29).
   * - DR45
     - The measures of DR40 alone give back about 60 of the 174 CPU minutes needed.
     - serious
     - The calibration-only block set, smaller seed decks, and a budget per bench from recorded CPU.
     - ``doc/records/ci_cost.txt`` gives each bench run's CPU and wall seconds. A profile of zcal at tt (revision
       9280c6d, 1,712 CPU s) found that the seeds already decide in two stages: the 16 segments run only in the
       driver's operating points and the impedance decks, and the detector and comparator benches take the
       pad levels from sources. The detector bench is 34 % of the bench, the comparator trips 22 %, the driver
       points 14 %, the impedance decks 10 % and the nominal block set 14 %, so a new first stage could save at
       most 14 %.
   * - DR46
     - A crossed bench holding only a nominal zout would pass a crossing whose comparator step, cover, droop or
       in-band step fails, or whose zout sits one code of residue from its limit.
     - moderate
     - Rows at each crossing for those figures, and the calibration repeated with one trim step of residue in each
       sense.
     - The crossed bench's rows crossed_*_cmp_step, _cmp_monotonic, _cover, _droop and _trim_step, from the same
       calibration-only block runs and a droop deck beside the detector bench (benches/model_droop.sp).
   * - DR47
     - Raising the divider current cannot remove the replica's leakage at 100 °C, which the 16 data segments leak
       alike into pad P.
     - moderate
     - Judge the reference against pad P at the loaded code with the 16 segments and the line's settled load at
       the seven points; set the divider current by its loading error.
     - ``make refdiv-record`` (``benches/refdiv_pad.py``, schematic) at the seven points: the leakage cancels, and
       what is left is the loading error (see DR30).

Review of the landed driver and front end
-----------------------------------------

The linear-leg driver and the front end with the seven-bit trim were reviewed on their netlists and records, with
single-block runs at tt and at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR48
     - The energy at tt rose from 0.338 to 0.462 pJ/bit with the linear legs. One segment toggling at 16 Gb/s took
       28.3 fJ a transition against 12.0 before, and about 9.4 fJ of it was current through both data switches at
       once, which sit on the rails with nothing in series.
     - moderate
     - Each data switch has a drive stage of its own, skewed so that it turns off fast and on slowly (12 and 10
       fins to turn the PMOS and NMOS off, 4 fins to turn them on).
     - The energy bench in the signoff run of ``doc/records/signoff_figures.txt``; the one-segment toggle deck
       (``make bench-segment_toggle``, schematic, tt) reads 19.4 fJ a transition. De-emphasis error,
       segment_paths skews and the lanes in the same run.
   * - DR49
     - The crossed bench's droop deck read each held level against ground and so saw vcm recover from the deck's
       own track windows (at ff-rc-high the output moved −3.55 mV with vcm −3.50 mV). The detector bench had the
       same fault with the opposite sign.
     - serious
     - Both decks read each held level against vcm at the same instants, and the droop is computed from those
       levels in one function.
     - Unit tests of the droop with vcm moving alone and with a 1 mV droop of either sign; the crossed bench's rows
       crossed_*_droop; ``make ppdet-record`` (``doc/records/ppdet.txt``).
   * - DR50
     - The tail-fraction StrongARM trim was held out because trapezoidal benches stopped at its strobe, a failure
       seen only with 1-fin select drivers.
     - serious
     - The tail-fraction cell with sram select drivers sized with their switches runs through its strobe in the
       trapezoidal benches. Installed, it broke the sequencer's rounding: symmetric about codes 63 and 64, it leaves
       half a trim step of null residue without mismatch, and three nearest-code cases of the logic bench and the
       frontend straddle at tt failed. It is kept aside as ``cells/strongarm_tail.sch``.
     - Not yet covered at the seven PVT points. Runs at revision 6cd72a6 with the cell installed, recorded in
       ``doc/failures.rst`` (Comparator): the crossed bench met the step (0.86 to 1.46 driver codes) and the cover
       (166 to 254 mV) at the four crossings on the model; the logic bench and the frontend bench at tt failed.
   * - DR51
     - trimfoot and trimhelp floated while clk was low, so the trip after a rest of 2 µs differed from the trip
       10 ns after a strobe by about eleven trim steps at code 0, tt.
     - serious
     - A clk-low precharge of trimfoot and a clk-low device holding trimhelp at vdd, in the kept-aside cell.
     - Design runs at tt, code 0, on ``benches/strongarm_rest_tb.sp`` (178.0, 178.2 and 178.6 mV on one strobe,
       10 ns and 2,048 ns after a strobe, before the helper and driver changes; ``doc/failures.rst``, Comparator).
       Not yet covered at the seven PVT points.
   * - DR52
     - The 1-fin trim inverters let trimb5 bounce 138 mV under its 46-fin gate, and the trim bank costs return
       loss at the pad.
     - minor
     - Each trim inverter is sized with its finger. The return loss is recorded.
     - The toggle deck (``make bench-segment_toggle``) reads 35 mV peak to peak on trimb5 and 2.3 mV 50 ps after
       the pad edge; ``make return-loss`` (``doc/records/return_loss.txt``, schematic, tt) reads 10.82 dB at 8 GHz
       against 12.26 dB for an ideal 50 Ω with 200 fF a leg.

Review of the plan for the pre-cursor tap and the 3 m cable
------------------------------------------------------------

The plan as changed for the later work (a pre-cursor tap, a 3 m cable and the 8 Gb/s mode on transistors) was read,
with the specification and the records of the built design, by one reviewer who had no part in it, working by
reading and hand arithmetic. These cases belong to work that follows the release, so none of them is covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR53
     - The 3 m benches were priced at about 2,000 CPU s. One de-emphasis deck for each of the 26 tap pairs, two
       3 m lanes and the 3 m model at three corners come to about 4,000 CPU s at the speed of the 8d18cf6 run,
       which takes CI near its 120-minute wall limit on a machine 1.7 times slower.
     - serious
     - The zcal seeds' two-stage decisions first, every touched bench costed from a recorded run, the tap pairs
       as one deck for each p, and the 3 m benches as recorded make targets until ``doc/records/ci_cost.txt``
       shows room for them.
     - Not yet covered. ``doc/records/ci_cost.txt`` records each landing's cost.
   * - DR54
     - The matched 3 m line reads about 0.9 Ω higher in the track window than the 2 m one at every PVT point,
       because the channel takes no rscale. With the systematic terms at their limits the top reaches about
       53.9 Ω.
     - moderate
     - A second refdiv ratio, about 3.2 mV of pad swing higher, selected by a CAL_CONFIG bit, unless the crossed
       bench and zcal at ss on the 3 m line keep every point within 47 to 53 Ω without it.
     - Not yet covered.
   * - DR55
     - A pre word held constant at p = 0 leaves the inverted constant on the pre segments for 18 to 21 line bits
       after p is written, because pre_sel acts at once and the released word arrives about 1.2 ns later. That is
       about 21 mV of offset a segment against a half eye of 27 mV at 3 m.
     - moderate
     - The pre word always carries data.
     - Not yet covered (logic bench: p from 0 to 3 while sending).
   * - DR56
     - With p of at most 3 and p + k of at most 7 there are 26 pairs, not 30, and a write of 4 into a 2-bit p
       field wraps to 0 and passes the refusal.
     - minor
     - The pair list and the refusal derived from the field widths, with the written value checked before it is
       truncated.
     - Not yet covered (unit test and logic bench).
   * - DR57
     - The energy estimate left out the pre path's clocked nodes and the clock buffers' added load at p = 0.
       At the 3 m best pair (p = 1, k = 6) it is about 0.41 pJ/bit.
     - minor
     - Estimate corrected.
     - Not yet covered (energy bench with the pre path).
   * - DR58
     - pre_sel was to be forced to zero in idle "as post_sel is", but post_sel is eight segments in idle.
     - minor
     - pre_sel is zero in calibration and idle, and post_sel stays at eight segments in idle.
     - Not yet covered (logic bench's idle cases).
