Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the limits, working by hand from the ASAP7 model
cards. Each finding below is a failing case that they could show, with the fix
now in the design and the run that covers it. A second reading of the plan
added DR10 to DR12, and later reviews DR13 to DR27. "Not yet covered" means that no test or run of the project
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
       across the line, so about 300 of 320 driven bits are compared.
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
     - Logic bench, model: crossings at x.1 and x.9 at tt, ss and ff load the
       nearest code. ``make refdiv-record``: 0.58, 0.59 and 0.26 of a code at
       tt, ss and ff, listed as refdiv-shift.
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
