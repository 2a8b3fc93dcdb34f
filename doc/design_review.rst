Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the limits, working by hand from the ASAP7 model
cards. Each finding below is a failing case that they could show, with the fix
now in the design and the run that covers it. A second reading of the plan
added DR10 to DR12. "Not yet covered" means that no test or run of the project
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
     - Not yet covered. The run that joins them,
       ``python3 benches/calibration.py --front-end`` (±5 mV of pad-side swing
       about the reference in both chopper phases), has not finished. On its own
       the StrongARM resolves ±1 mV at every corner
       (``python3 -m tutla.strongarm_sweep``).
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
       above its final value). The calibration of the whole slice and the
       zcal check against the DC 50 Ω code are not yet covered.
   * - DR3
     - About 40 mV σ of detector and comparator offset put the two chopper
       phases 10 to 14 Ω apart, so one phase clipped at a code end.
     - blocking
     - Offset null first in the zero state with a 6-bit StrongARM trim, then
       chopping. Three spare codes at each end of the trim range.
     - Not yet covered: the calibration of the whole slice has not finished
       (see the failures), and seeds, corners and the ±130 mV logic case
       wait for zcal and the logic bench.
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
     - About 450 bits a corner, with warm-up and bits in flight not counted.
     - The lane bench's ``bits`` figure at tt.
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
     - ``benches/refdiv_tb.sp`` at ss and ff with half periods of 64 and 256
       ns: ref swing 99.64 % and 99.99 % of VDD/2, with the first
       (100-device) segment as replica at code 16; not rerun with the
       current segment.
   * - DR9
     - A phase that decided at its first code was accepted, so a shorted line
       or a 25 Ω termination reported cal_done at code 31.
     - serious
     - The first decision of a phase, at code 31, must be "above", or cal_range
       is raised and the previous trim kept.
     - Not yet covered: the open-line run (``benches/calibration.py
       --open-line``) is a run of the whole slice and has not finished, and
       the logic cases wait for the logic bench.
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
       the lane runs at 250 ps. The flow's output delay and the lane at both
       limits are not yet covered.
   * - DR11
     - Calibration matches the large-signal ratio V/I to 50 Ω, but reflections
       see the slope dV/dI, which is higher where the trim devices carry a
       large share of the leg (about +2.7 Ω at ff by hand).
     - serious
     - zout is the small-signal slope dV/dI at the settled pad level, for each
       leg and state. The trim table and the lane's impedance figures use the
       slope, and print the ratio beside it.
     - ``make trim-table`` prints slope minus ratio per corner. The budget term and a code offset for its mean wait
       for zcal and are not yet covered.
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
