TUTLA datasheet
===============

TUTLA is the transmit slice of a display-link PHY on the ASAP7 predictive FinFET kit. It sends 16 Gb/s NRZ over a
2 m twinax cable, and has an 8 Gb/s mode in which the logic repeats each bit. A 16-bit word from the logic at 1 GHz
passes an RTL 16:8 stage at 2 GHz, four transistor 2:1 muxes and a quarter-rate 4:1 on four 4 GHz phases, once for
the main stream and once for the post stream. A source-series-terminated driver of 16 equal segments follows, and
each segment sends either the main stream or the inverted post stream, which sets a one-tap post-cursor de-emphasis
of 20log(16/(16−2k)). Before data the slice calibrates its own output impedance against the attached line. A slow
square wave drives the pad, two matched peak-to-peak detectors read pad P and a reference taken from an unloaded
replica segment, a chopped StrongARM comparator judges the two swings, and the logic steps a 5-bit trim that is
common to all segments. The design is pre-layout, at 0.7 V ±5% and 0 to 100 °C.

::

   registers -> sequencer --- trim_fingers[6:0], post_sel[15:0], cal_en, chop[1:0], det_*, cmp_clk, cmp_trim[6:0]
                   |
   PRBS7 -> word + post word -> 16:8 (RTL, 2 GHz) -8+8-> 4 x mux2 (2 GHz) -4+4-> mux4 (4 x 4 GHz) -> main, post
                                                                                    |
                         16 segments (main or inverted post, trim) -> pad P/N -> twinax -> far-end pad, 50 ohm/leg
                                                                                    |
          replica segment -> refdiv (ratio to VDD/2) -> ref --+     pad P --+
                                       chopper (track window) -> ppdet A, ppdet B (p-p to vcm) -> StrongARM -> cmp_out

Features
--------

- 16 Gb/s NRZ, and 8 Gb/s with each bit sent twice by the logic, through a quarter-rate serialiser.
- Source-series-terminated driver of 16 segments, 50 Ω a leg, with post-cursor de-emphasis for k = 0 to 7. Each
  leg's trim moves resistance only, so the leg is linear and its code steps follow the resistors.
- Impedance calibration against the attached line, with a replica reference, chopped matched detectors, a StrongARM
  with a 7-bit offset trim found by successive approximation, a 5-bit trim code decoded into seven binary fingers, a code offset table and time-outs.
- Electrical idle with the common mode held and the codes kept, and wake to error-free data in 14 word clocks.
- PRBS7 generator, register port, and a pulse-response model fed by block simulations at the same corner.

Ports
-----

Analog slice
~~~~~~~~~~~~

The analog top is ``.subckt tutla_tx`` in ``spice/tutla_tx.sp``, where buses are separate pins (ser_main0 to
ser_main7 and so on). In the benches every input is driven through kit inverters.

==================  ======  =====  ===================  ====================================================================
Port                Dir     Width  Domain               Meaning
==================  ======  =====  ===================  ====================================================================
ser_main[7:0]       in      8      ck2                  Half-word bits of the main stream. mux2 j captures ser_main[j] and ser_main[j+4] at the rising edge of ck2 and sends the first while ck2 is high and the second while it is low.
ser_post[7:0]       in      8      ck2                  Half-word bits of the post stream, sent in the same way.
ck2, ck2b           in      2      2 GHz                Complementary clocks of the 2:1 muxes, each through its own clock buffer.
ck4_0 to ck4_3      in      4      4 GHz                Phases at 0, 62.5, 125 and 187.5 ps after the rising edge of ck2, so that ck4_0 rises with ck2. ck2 rising with ck4_2 instead garbles the data. Input qj of the 4:1 is sent while ck4_j is high and ck4_(j+1) is low.
post_sel[15:0]      in      16     static               Segment j sends the main stream when post_sel[j] is low and the inverted post stream when it is high.
trim[6:0]           in      7      static               Trim fingers (binary weights 1 to 64) of the trim bank of every pad of the 16 segments and of the replica. All low is the weakest leg.
cal_en              in      1      clk_word             Enables the replica, refdiv, chopper and both detectors. Low powers them down, grounds the replica's input and opens the chopper.
chop1, chop0        in      2      clk_word             Chopper state. 00 is phase 0 (pad P to detector A, reference to B), 01 is phase 1 (swapped) and 10 is the zero state (reference to both).
det_track           in      1      clk_word             Track window of the chopper and detectors, the last eighth of every half period.
det_high            in      1      clk_word             High in the high half of the square wave. It steers tracking onto the detector's high-level or low-level capacitor.
det_reset           in      1      clk_word             Clears both detectors to vcm.
det_sample          in      1      clk_word             Puts the held high level less the low level, referred to vcm, on the comparator input.
cmp_clk             in      1      clk_word             StrongARM strobe.
cmp_trim[6:0]       in      7      clk_word             StrongARM offset trim. A higher code favours cmp_out = 1.
padp, padn          out     2      line                 Differential output pads, 50 Ω a leg after calibration.
cmp_out             out     1      cmp_clk              StrongARM decision, held by its latch to the next strobe.
vdd, vss            supply  2                           0.7 V ±5% and ground.
==================  ======  =====  ===================  ====================================================================

Logic
~~~~~

The logic is ``module tutla_logic`` in ``rtl/tutla_logic.sv``. It holds the register block, the sequencer, the PRBS7
generator, the 16:8 stage and the trim decode.

==================  ======  =====  ===================  ====================================================================
Port                Dir     Width  Domain               Meaning
==================  ======  =====  ===================  ====================================================================
clk_word            in      1      1 GHz                Word clock of the registers, sequencer and PRBS7.
ck2                 in      1      2 GHz                Clock of the 16:8 stage. Every clk_word rising edge must coincide with a ck2 rising edge.
reset               in      1      clk_word             Synchronous reset, active high, retimed to clk_word. The 16:8 stage takes its half-word phase from its fall.
reg_write           in      1      clk_word             Writes reg_write_data to reg_address at the rising edge.
reg_address         in      3      clk_word             Register address.
reg_write_data      in      32     clk_word             Write data.
reg_read_data       out     32     clk_word             Read data, registered one word clock after the address.
cmp_out             in      1      asynchronous         Comparator decision, taken through two flip-flops on clk_word.
ser_main[7:0]       out     8      ck2                  Main half word, bits 0 to 7 of the word and then bits 8 to 15.
ser_post[7:0]       out     8      ck2                  Post half word, in the same order.
post_sel[15:0]      out     16     clk_word             Segments 0 to k−1 on the post stream in data, 0x00ff in idle, 0 while calibrating.
trim_fingers[6:0]   out     7      clk_word             Trim code decoded by the generated table of ``rtl/tutla_trim_decode.sv``.
cal_en              out     1      clk_word             High while a calibration runs.
chop[1:0]           out     2      clk_word             Chopper state. chop[0] drives pin chop0. The zero state is held outside calibration.
det_track           out     1      clk_word             Detector track window.
det_high            out     1      clk_word             High half of the square wave.
det_reset           out     1      clk_word             Detector reset, word clocks 20 to 27 of a step.
det_sample          out     1      clk_word             Detector transfer, word clocks 0 to 7 of a step.
cmp_clk             out     1      clk_word             Comparator strobe, word clocks 10 to 13 of a step.
cmp_trim[6:0]       out     7      clk_word             Comparator offset trim found by the offset null.
==================  ======  =====  ===================  ====================================================================

Registers
---------

The registers are in ``rtl/tutla_registers.sv``. They are written at the rising edge of clk_word while reg_write is
high. Addresses 6 and 7 read zero, and writes to STATUS are ignored.

=======  ============  ========================================================================================  ==================
Address  Register      Fields                                                                                    Reset
=======  ============  ========================================================================================  ==================
0        CTRL          0 cal_start (write 1 to start, reads 0), 1 idle, 2 half_rate, 3 trim_override             idle 1, others 0
1        FFE           [2:0] k, the number of segments on the post stream                                        0
2        TRIM          [4:0] trim code loaded while trim_override is set                                         16
3        CAL_CONFIG    [11:0] half period H in word clocks, a multiple of 8 and at least 64.                     256, 4, 0x0000
                       [15:12] settle periods P, at least 1. [31:16] offset table, a signed nibble
                       at [4r+3:4r] for the averaged codes 8r to 8r+7.
4        CAL_TIMEOUT   [19:0] time-out of a whole calibration in word clocks                                     0xFFFFF
5        STATUS        0 cal_busy, 1 cal_done, 2 cal_timeout, 3 cal_range, 4 idle, [9:5] code0, [14:10] code1,   read only
                       [19:15] trim, [26:20] cmp_trim
=======  ============  ========================================================================================  ==================

The offset table at reset holds 0 codes in all four quarters of the range (0x0000). It is generated by
``make offset-table`` from the model's driver V–I at the seven PVT points (``doc/records/offset_table.txt``). The part
of the correction that is common to the seven points, +1.92 Ω or 6.40 mV of pad swing, is carried by refdiv's ratio
instead, and what differs between the points is at most 0.28 Ω (0.34 of a code), so no whole-code entry is needed.

Operating modes
---------------

After reset the slice is in idle with trim code 16. The sequencer is in ``rtl/tutla_sequencer.sv``.

Calibration
~~~~~~~~~~~

Writing 1 to CTRL.cal_start starts a calibration, and cal_en is high until it ends. The main stream carries a square
wave of half period H (det_high), the post stream is held low and every segment is on main. The calibration runs in
steps of 2·H·P word clocks, 2,048 word clocks at the reset values. In the first 14 word clocks of a step the detectors
pass the previous step's swings to the comparator and cmp_clk strobes it. The decision is read at word clock 16, where
the next code, chopper state and cmp_trim are applied, the detectors are reset from word clock 20 to 27, and they
track in the last eighth of every half period.

1. The first step's decision is discarded.
2. Offset null. In the zero state cmp_trim is found by successive approximation from the most significant bit, one
   decision a step, in seven steps. The first trial is 63, and each of the next six moves down by 32, 16, 8, 4, 2 and
   1 in turn when cmp_out was high and up when it was low. The seventh decision keeps the code when cmp_out is high
   and adds one when it is low. The result is the lowest code at which cmp_out is high, and it is held through both
   phases.
3. Phase 0. The trim code steps down from 31 while the pad swing reads above the reference. code0 is the first code
   that does not.
4. Phase 1 repeats the search with the chopper swapped and the decision inverted. code1 is the last code above.
5. The loaded trim code is (code0 + code1)/2 rounded down, plus the offset table's entry for that mean, limited to 0
   to 31. cal_done is set.

If the first decision of a phase at code 31 is not above, cal_range is set. A phase that reaches code 0, or a
calibration that runs past CAL_TIMEOUT, sets cal_timeout. Either flag ends the calibration and keeps the previous
trim.

When the offset lies beyond the trim range, the offset null ends at cmp_trim 0 (cmp_out high at code 0) or 127
(cmp_out low at code 126) and sets no flag. The residue enters the two phases with opposite signs, so a small one
still gives the right mean, and a larger one pushes a phase out of the code range, which ends in cal_range or
cal_timeout as above. STATUS then shows cmp_trim at 0 or 127.

Data at 16 and 8 Gb/s
~~~~~~~~~~~~~~~~~~~~~

With CTRL.idle and CTRL.half_rate clear, the PRBS7 generator (x^7 + x^6 + 1) sends 16 bits a word clock, bit 0 first.
The post word is the main word delayed by one line bit, and segments 0 to k−1 (FFE.k) send it inverted. The 16:8 stage
launches ser_main and ser_post at the rising edge of ck2.

At 8 Gb/s (CTRL.half_rate set) the generator makes 8 bits a word clock and the logic sends each bit twice. The post
word is delayed by two line bits, so the tap acts on the 8 Gb/s bit. The analog slice is clocked as at 16 Gb/s.

Idle and wake
~~~~~~~~~~~~~

With CTRL.idle set, post_sel is 0x00ff, so eight segments drive each stream, and the generator is held at its seed
with constant data. The pads then sit at their common mode with no differential swing, and every code is kept.
Clearing CTRL.idle restores post_sel from FFE and restarts the generator. With CTRL.trim_override set, the TRIM code
is loaded whenever no calibration runs.

Characteristics
---------------

Corners
~~~~~~~

Every figure below is at these corners unless it names another. rscale multiplies every resistor of the IP, cscale
every capacitor, and cwire is the load on every local net. The channel, its pads and the far-end termination take
none of them.

======  =======  =======  ===========  ======  ======  =======
Corner  Process  VDD      Temperature  rscale  cscale  cwire
======  =======  =======  ===========  ======  ======  =======
tt      tt       0.7 V    25 °C        1.0     1.0     0.15 fF
ss      ss       0.665 V  100 °C       1.15    1.15    0.15 fF
ff      ff       0.735 V  0 °C         0.85    0.85    0.15 fF
======  =======  =======  ===========  ======  ======  =======

"Schematic" means transistors from the xschem netlists in ngspice, with junction areas and wire loads, since nothing
analog is drawn on ASAP7. "Model" means the pulse-response model of ``tutla_model/``, and "logic" the sequencer RTL
under Icarus with its loops closed around the model. No transient noise is simulated.

Lane
~~~~

The lane carries PRBS7 at 16 Gb/s through the transistor serialiser, driver, pads and channel, at the code that the
RTL loaded after calibrating on the model and at the model's best k, which is 5 at tt, ss and ff. The figures are
schematic, from the signoff run at revision 0bc0ee9 recorded in ``doc/records/signoff_figures.txt``.

===============================  =========  =========  =========  ==============================
Figure                           tt         ss         ff         Limit
===============================  =========  =========  =========  ==============================
errors at the far-end pad        0          0          0          0
bits counted                     272        272        272        at least 254
eye height                       133.7 mV   120.2 mV   141.7 mV   at least 40 mV at ss
eye width                        0.854 UI   0.859 UI   0.853 UI   at least 0.45 UI at ss
model against transistor eye     1.9 %      0.3 %      2.4 %      within 20 %
===============================  =========  =========  =========  ==============================

The lane drives 288 bits. The first 16 are warm-up, and the stop time carries every driven bit across the line, so
272 bits are compared. These runs show no error rate. A lane run costs 1,167 to 1,243 CPU s a corner
(``doc/records/ci_cost.txt``).

The channel is the project's own model of a 2 m twinax, and no compliance with a standard is claimed. ``make channel``
(the netlist in ngspice against the telegrapher's equations in Python) gives 14.04 dB of differential loss at 8 GHz
for the cable alone and 14.40 dB with the pads, against a target of 14.0 ± 0.2 dB for the cable.

.. figure:: plots/channel_loss.png

   Differential insertion loss of the channel netlist in ngspice against the telegrapher's equations
   (``make channel``, ``python3 channel/bench.py --plots``).

.. figure:: plots/eye_tt.png

   Far-end eye at tt, schematic, k = 5 and trim code 18, from ``make lane`` at tt at revision 2e7ebe6 (0 errors in
   304 bits, 134.54 mV, 0.852 UI).

.. figure:: plots/eye_ss.png

   Far-end eye at ss, schematic, k = 5 and trim code 26, from the run of ``make bathtub-ss`` at revision 2e7ebe6.

Model
~~~~~

These figures come from the model, whose parameters come from block benches at the same corner (bench model,
``python3 benches/lane.py model --corner C``), in the signoff run of ``doc/records/signoff_figures.txt``. They are
taken at the code that the logic loads (16, 25 and 7), which the model's own calibration reproduces and the bench
checks against the RTL. The error rate is an estimate over the 508-bit PRBS7 period at its best phase, with 1 mV rms noise and
1 ps rms random jitter, and shows only that the eye is wide against them.

===============================  ===========  ===========  ===========  ===================
Figure                           tt           ss           ff           Limit
===============================  ===========  ===========  ===========  ===================
superposition eye height         136.3 mV     120.5 mV     145.1 mV     at least 40 mV
superposition eye width          0.860 UI     0.845 UI     0.858 UI     at least 0.45 UI
peak-distortion eye height       71.3 mV      57.7 mV      77.4 mV      printed
peak-distortion eye width        0.576 UI     0.549 UI     0.575 UI     printed
estimated error rate (log10)     −387         −341         −362         at most −12 (stretch)
===============================  ===========  ===========  ===========  ===================

Calibration codes
~~~~~~~~~~~~~~~~~

These are the codes that the RTL found on the model (logic on the model) in the signoff run of bench lane recorded in
``doc/records/signoff_figures.txt``. The leg impedance at the loaded code is the slope dV/dI of the model's DC sweep
of one segment in the aligned state (schematic). The last column is the code at which pad P's swing on the matched
line is half its open-circuit swing. refdiv's ratio sets the reference about half a code plus 1.92 Ω of common offset
above that swing, so the comparator balances about two codes higher and the loaded code follows it.

======  =====  =====  ========  ===========  ===========  ==========  ===============
Corner  code0  code1  cmp_trim  Loaded code  zout P high  zout N low  Half-swing code
======  =====  =====  ========  ===========  ===========  ==========  ===============
tt      15     18     64        16           49.79 Ω      49.93 Ω     14.15
ss      24     26     64        25           49.43 Ω      49.05 Ω     22.50
ff      6      9      64        7            49.77 Ω      50.01 Ω     5.04
======  =====  =====  ========  ===========  ===========  ==========  ===============

The frontend bench (``python3 benches/frontend.py --corner C``, schematic against the model) shows at tt, ss and ff
that ±5 mV of pad swing about the reference flips the comparator in both chopper phases, that the chopped mean of the
bisected transistor thresholds lies within 1.7 mV of the model's, that the decisions at the averaged code and its
upper neighbour straddle the crossing as the model says, and that an open line reads above at code 0.

.. figure:: plots/training_trace.png

   Calibration by the RTL under Icarus on the model at tt, one matched-line case of the logic bench with the
   target at code 16.10 (the comparator's balance less half a code) and no code offset
   (``python3 benches/logic.py --plots``, ``make logic``, at revision 7d76818). Logic on the model.

Impedance after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The impedance is measured on the schematic with mismatch by bench zcal (``python3 benches/zcal.py --corner C``).
Sixteen fixed seeds (1 to 16) of delvtrand with σ = 15 mV are placed on every device of the 16 segments, the replica,
refdiv, the chopper, both detectors and the StrongARM. Each seed's block benches give its model, the RTL calibrates
on it, and dV/dI of both legs at both levels is measured on that seed's transistors at the loaded code, in the
aligned state and the de-emphasised state at k = 5. The locked corners come from the signoff run of
``doc/records/signoff_figures.txt`` and the four crossings from ``make zcal-crossed``
(``doc/records/zcal_crossed.txt``), which runs the same bench with each crossing's own header.

==========  ========  ========  =====  ==========  =============================
Point       zout min  zout max  Seeds  cal_done    Loaded code
==========  ========  ========  =====  ==========  =============================
tt          49.76 Ω   49.97 Ω   16     every seed  16 on every seed
ss          49.01 Ω   49.55 Ω   16     every seed  25 on every seed
ff          49.75 Ω   50.02 Ω   16     every seed  7 on every seed
ss-cold     49.43 Ω   49.63 Ω   16     every seed  24 on every seed
ff-hot-low  49.61 Ω   50.62 Ω   16     every seed  7 on 10 seeds, 8 on 6 seeds
ss-rc-low   49.33 Ω   49.85 Ω   16     every seed  10 on every seed
ff-rc-high  49.49 Ω   49.87 Ω   16     every seed  22 on every seed
==========  ========  ========  =====  ==========  =============================

The specification's limit is 45 to 55 Ω. With linear legs the de-emphasised state reads within 0.3 Ω of the aligned
one, and the spread at a point is mostly the code that a seed loads.

On the nominal model the crossed bench (``python3 benches/crossed.py``, signoff run) calibrates at each crossing with
no residue and with one comparator trim step of offset-null residue planted in each sense, and holds the legs within
47 to 53 Ω, the share of the budget left to the systematic terms.

==========  ==================  ==============  ======================
Crossing    Codes (none, +, −)  zout min, max   Comparator step at pad
==========  ==================  ==============  ======================
ss-cold     24, 24, 24          49.46, 49.60 Ω  4.81 mV
ff-hot-low  7, 7, 8             49.63, 50.61 Ω  6.00 mV
ss-rc-low   10, 10, 10          49.36, 49.80 Ω  7.19 mV
ff-rc-high  22, 22, 22          49.51, 49.86 Ω  4.81 mV
==========  ==================  ==============  ======================

Impedance budget
~~~~~~~~~~~~~~~~

Each term of the budget at its limit, against the figure that the project has for it. The systematic terms are held
to 47 to 53 Ω on the nominal model and the random ones share the 2 Ω left to 45 and 55 Ω.

==========================================  ==========  ===========================================================
Term                                        Budget      Measured
==========================================  ==========  ===========================================================
quantisation (half the in-band step)        ±0.75 Ω     ±0.59 Ω: the largest in-band step is 1.18 Ω at any of the seven points (``make trim-table``, schematic)
reference against pad P                     ±0.4 Ω      −0.30 to +0.30 of a code at the seven points (``make refdiv-record``, schematic), against a quarter of a code (refdiv-shift)
offset table's sub-code residue             ±0.4 Ω      at most 0.28 Ω, at ff-hot-low (``make offset-table``, model)
half the aligned-to-de-emphasised gap       ±0.6 Ω      at most 0.16 Ω: the gap is −0.09 to 0.32 Ω at the seven points on transistors with mismatch (zcal) and at most 0.28 Ω on the model (crossed bench)
detectors' common mode                      ±0.4 Ω      inside the model's calibration and the crossed bench's figures, not taken apart
pull-up against pull-down                   ±0.4 Ω      at most ±0.24 Ω: the legs are 0.47 Ω apart at ss-rc-low (``make trim-table``, schematic)
mismatch                                    ±0.8 Ω      at one code the 16 seeds span at most 0.52 Ω with both states and legs (ss-rc-low); a seed that loads the next code moves by one step (zcal)
front-end residue after chopping            ±0.5 Ω      one trim step of residue moves the loaded code by at most one (crossed bench, model)
==========================================  ==========  ===========================================================

Driver segment
~~~~~~~~~~~~~~

Each segment selects the main stream or the inverted post stream through like tristate inverters, so main and post
see the same load whatever the select, and buffers it. Each of a pad's two data switches has a drive stage of its
own, skewed so that the switch turns off fast and on slowly: the PMOS gate is pulled up by 12 fins and down by 4, the
NMOS gate down by 10 and up by 4, so one switch is off before the other turns on. For each pad
a 128-fin PMOS and a 96-fin NMOS switch (slvt) drive one node from the rails, and a trim bank and a 200 Ω resistor
take that node to the pad. The bank is an 848 Ω base beside seven binary fingers of 51.8 kΩ down to 809 Ω, each
behind a transmission gate at the switch node. The gate's PMOS carries the high level and its NMOS the low one, both
at full gate drive, and each is 5 to 10 % of its finger at tt. The inverters that drive the gates' complements are
sized with their fingers (pull-downs of 1 to 46 fins, pull-ups of 1 to 23). The trim therefore moves resistance, which spreads only
with rscale, and the one nonlinear part of a leg is its data switch, whose source sits at its rail. The data segments
carry no power-down device. The replica (``cells/replica.sch``) is pad P's leg of a segment with the same switches and
bank, power-down devices of 768 fins (PMOS) and 384 fins (NMOS, both rvt) between the rails and its data switches, and
an input that takes main while cal_en is high and a grounded input otherwise.

=================================  ===============  ===============  ===================================================
Figure                             Before           Now              Run
=================================  ===============  ===============  ===================================================
devices in a segment               74               78               netlist of ``cells/segment.sch``
fins in a segment                  1,230            1,377            same
resistors in a segment             18               18               same
segment energy a transition        28.3 fJ          19.4 fJ          ``make bench-segment_toggle``, tt
pad P rise, 20 to 80 %             11.8 ps          13.0 ps          same
trimb5 bounce, peak to peak        131 mV           35 mV            same
energy at tt                       0.4620 pJ/bit    0.3877 pJ/bit    bench energy, signoff runs
de-emphasis error at ss            0.199 dB         0.271 dB         bench deemph, signoff runs
eye height at ss                   120.85 mV        120.17 mV        bench lane, signoff runs
replica in data mode               0.0000 pJ/bit    0.0000 pJ/bit    bench energy, signoff runs
=================================  ===============  ===============  ===================================================

"Before" is the segment of revision e0512ed and its signoff run, with one drive stage for both switches of a pad and
1-fin trim inverters, and "Now" the signoff run of revision 0bc0ee9. The drive stages leave the segment's DC levels
as they were (a DC sweep of all 128 finger codes at tt moves no pad current by more than 0.5 nA), so the trim decode
and its in-band step of up to 1.18 Ω stand. With one stage both switches conducted during every edge, and the overlap current was about a third of a
segment's dynamic energy. The one-segment toggle deck (``make bench-segment_toggle``, schematic, tt) reads 19.4 fJ a
transition against 28.3 fJ with the single stage, the pad's 20 to 80 % rise is 13.0 ps against 11.8 ps, and trimb5
moves 35 mV peak to peak under its 46-fin gate against 131 mV. A first sizing with 3-fin turn-on stages slowed the
edge to 14.0 ps and cost 4.7 mV of eye at ss. It and two earlier layouts of the bank are kept in
``doc/failures.rst`` (Driver).

The pads' differential return loss (``make return-loss``, ``doc/records/return_loss.txt``, schematic) is taken from
an AC run of the 16 segments at tt's loaded code in the aligned state with the pads' 200 fF, the operating point set
by the line's load. It is 10.82 dB at 8 GHz and 5.99 dB at 16 GHz, against 12.26 dB at 8 GHz for an ideal 50 Ω with
200 fF a leg.

.. figure:: plots/return_loss.png

   Differential return loss of the pads at tt's loaded code beside an ideal 50 Ω with 200 fF a leg, from ``make
   return-loss`` at revision eb93f6f. Schematic.

De-emphasis
~~~~~~~~~~~

The table comes from the schematic at ss, ``make deemph CORNER=ss`` (``benches/driver.py deemph --corner ss``), at
trim code 25, in the signoff run of ``doc/records/signoff_figures.txt``. The serialiser and driver drive 200 fF and
50 Ω a leg to a decoupled centre tap with runs of four and five bits. The bit centres are those of the grid set by the
edges' halfway crossings. The transition bit is read at its centre and the de-emphasised level at the centre of
the last bit of each run, where it has settled, so the step is the tap ratio that the segment split sets. Averaged
over every bit after a transition bit, the first one included, as an oscilloscope reads PRBS7, the step at k = 7
falls outside ±0.5 dB at ss, because the transition's tail still lifts the first de-emphasised bit.

===  ========  =======  ========  ===============
k    Ideal dB  Ones dB  Zeros dB  Worst error dB
===  ========  =======  ========  ===============
0    0.000     −0.261   −0.226    −0.271
1    1.160     0.914    0.945     −0.255
2    2.499     2.268    2.296     −0.239
3    4.082     3.867    3.890     −0.223
4    6.021     5.820    5.839     −0.208
5    8.519     8.333    8.348     −0.193
6    12.041    11.869   11.877    −0.178
7    18.062    17.901   17.895    −0.169
===  ========  =======  ========  ===============

The range is 17.89 dB at k = 7 against the specification's 8.5 dB, and the worst error over all eight values of k is
0.271 dB (k = 0) against ±0.5 dB. The error at every k is the transition bit reaching about 97 % of its level at its
centre.

Swing, energy and segment paths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All figures here are schematic, from the signoff run of ``doc/records/signoff_figures.txt``. The energy bench runs
PRBS7 at k = 5 and trim code 16 into the near-end load of the matched line with the detectors off, each group on its
own supply, over 127 bits in 8 windows. The skew limits are
the project's own rows (segment_post_skew and segment_leg_skew), not the specification's.

==============================  ===============  ==================  ===================================================
Figure                          Value            Limit               Run
==============================  ===============  ==================  ===================================================
launch swing at ss, FFE off     0.671 Vppd       at least 0.38 Vppd  bench swing
energy at tt                    0.3877 pJ/bit    at most 0.6 pJ/bit  bench energy
of which driver                 0.3725 pJ/bit                        same run
of which serialiser             0.0122 pJ/bit                        same run
of which clock buffers          0.0030 pJ/bit                        same run
of which idle replica           0.0000 pJ/bit                        same run
power at tt                     6.203 mW                             same run
post tap less main tap          within 0.32 ps   ±3 ps               ``python3 benches/segment_paths.py --corner C``
pad P less pad N                within 2.26 ps   ±3 ps               same bench, at tt, ss and ff
==============================  ===============  ==================  ===================================================

Wire loads doubled
~~~~~~~~~~~~~~~~~~

Doubling the wire load stands in for layout. ``make wire-loads`` runs each bench at cwire = 0.15 fF and again at
0.3 fF, everything else as signed off, and the channel takes no cwire. All figures are schematic, each pair from one
run (``doc/records/wire_loads_lane.txt`` and ``wire_loads_zcal.txt`` at revision 5ec3db1,
``wire_loads_energy.txt`` at ee530a1). These runs predate the linear legs and have not been repeated on them.

=======================================  ==============  ==============  ====================
Figure                                   0.15 fF         0.3 fF          Change
=======================================  ==============  ==============  ====================
eye height at ss                         121.32 mV       118.43 mV       −2.89 mV (−2.4 %)
eye width at ss                          0.857 UI        0.855 UI        −0.002 UI
errors at ss                             0 in 304 bits   0 in 304 bits
latency at ss                            9.964 ns        9.983 ns        +18.5 ps
zout min, max at tt                      47.57, 51.26 Ω  47.57, 51.26 Ω  0
zout min, max at ss                      47.94, 51.38 Ω  47.94, 51.38 Ω  0
zout min, max at ff                      48.21, 51.76 Ω  48.20, 51.76 Ω  −0.01, 0 Ω
energy at tt                             0.3376 pJ/bit   0.3461 pJ/bit   +0.0085 (+2.5 %)
of which serialiser                      0.0122          0.0172          +0.0050
of which driver                          0.3198          0.3230          +0.0032
=======================================  ==============  ==============  ====================

No row of the specification fails with the loads doubled. The eye loses height through timing rather than level,
because the loads of the mux4's local nets and of main and post (96 wire loads each) move the launch and the mux4
windows. The calibration codes do not move at tt and ss. At ff three seeds at a decision edge move by one code.

Margin at ss
~~~~~~~~~~~~

``make bathtub-ss`` (revision 2e7ebe6) runs the lane at ss and draws the model's estimated error rate against
sampling phase beside the transistor eye's opening over the 304 compared bits. At trim code 26 and k = 5 the model's
bathtub is 0.635 UI wide at 1e-12, and the estimate at its centre is 10^-291.8. This is an estimate with 1 mV rms noise
and 1 ps rms random jitter, which are the specification's assumptions and not measured figures. The transistor eye
opens over 0.857 UI, and the model's superposition eye follows it within about 4.5 mV at the centre.

.. figure:: plots/bathtub_ss.png

   Model bathtub (estimate) and transistor eye opening against phase at ss, from ``make bathtub-ss`` at revision
   2e7ebe6. Model and schematic.

Quarter-rate clock margin
~~~~~~~~~~~~~~~~~~~~~~~~~

A mux4 window opens on its 4 GHz phase's rising edge and closes on the previous phase's falling edge. The model takes
each window's opening and closing from the launch bench, and a gap between windows dips a run of ones.
``make phase-margin-ss`` sweeps the model at ss, the logic's code and k = 5 (``doc/records/phase_margin_ss.txt``,
revision 6cd72a6, model, on the break-before-make segment).

=====================================  =====================  =====================
Sweep                                  Eye height 40 mV at    Eye width 0.45 UI at
=====================================  =====================  =====================
skew of ck4[1], early                  −20.91 ps              −20.89 ps
skew of ck4[1], late                   +17.60 ps              +16.66 ps
duty error of all four, short high     −17.54 % (−43.9 ps)    −22.52 % (−56.3 ps)
duty error of all four, long high      +15.18 % (+38.0 ps)    +19.22 % (+48.0 ps)
=====================================  =====================  =====================

With ck4[1] 10 ps late the transistor lane at ss (schematic, 272 bits, 0 errors) gives 75.16 mV and 0.633 UI against
the model's 81.66 mV and 0.633 UI, 8.66 % apart against the check's 10 %, and the window edges at the mux4 output
agree within 0.27 ps. On the segment before the break-before-make stages the heights were 16.9 % apart (revision
45d9383), because a transition after a shortened bit came about 2.4 ps early on transistors.

.. figure:: plots/phase_margin_ss.png

   Model eye height and width at ss against the skew of ck4[1] and the duty error of all four 4 GHz phases, from
   ``make phase-margin-ss`` at revision 6cd72a6. Model.

Calibration front end at the seven PVT points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detectors and the reference are recorded at the seven points on transistors: ``make ppdet-record``
(``doc/records/ppdet.txt``, revision 4434344) and ``make refdiv-record`` (``doc/records/refdiv.txt``, revision
5d44058, on the break-before-make segment), schematic. Droop is the larger change of the two detectors' held swings
(each output less vcm) over one 2,048 ns step. The reference's error is its crossing against pad P, at the loaded
code with the 16 segments into the line's dc load, less the design's (half a code and the 6.40 mV of common offset
above pad P's half swing), in codes of the driver at that point.

==========  ============  ============  ==============  ================
Point       Droop (mV)    Settling (%)  CM error (mV)   Reference (code)
==========  ============  ============  ==============  ================
tt          0.23          98.2          0.017           +0.12
ss          0.20          97.7          0.010           +0.19
ff          0.43          98.6          0.020           −0.10
ss-cold     0.11          97.8          0.010           +0.15
ff-hot-low  0.48          98.6          0.020           −0.30
ss-rc-low   0.28          98.5          0.019           +0.03
ff-rc-high  0.32          98.0          0.016           +0.30
limit       at most 1     at least 90   quarter code    ±0.25
==========  ============  ============  ==============  ================

The crossed bench's droop deck, read the same way, gives 0.11, 0.49, 0.28 and 0.32 mV at ss-cold, ff-hot-low,
ss-rc-low and ff-rc-high on the model, while vcm itself moves 0.78 to 1.51 mV over the step as it recovers from the
deck's track windows (``python3 benches/crossed.py``, revision 4434344).

At 100 °C the off devices leak 0.70 to 3.98 µA each at the loaded code (ss and ff-hot-low), the replica's within 1 %
of the segments', and pad and reference move alike. What is left of the reference's error at ff-hot-low and
ff-rc-high is the replica's loading error, 1.4 to 1.9 % of its swing as rscale moves while calibration holds the
replica near 800 Ω (refdiv-shift; three attempts in ``doc/failures.rst``, Reference).

The StrongARM's trim in use is a 7-bit resistor trim whose old six bits sit above a half-weight bit 0. On the model
at the four crossings (crossed bench, rows crossed_*_cmp_step and crossed_*_cover) its largest step referred to the
pad is 1.20 to 2.32 driver codes, over two at ff-hot-low and ss-rc-low, and it covers at least 163.75 mV.

The tail-fraction trim of the architecture is kept aside as ``cells/strongarm_tail.sch``. A one-fin clocked copy of
the tail is shared by 127 sram select fins, the top three bits are thermometer-coded, a clk-low precharge holds the
shared foot and a clk-low device the helper node at vdd, and the select drivers are sram devices sized with their
switches. The cell draws 99.9 nA at ff-hot-low while clk is low, against 1,057 nA with lvt drivers. Installed at
revision 6cd72a6 it ran through its strobe in every trapezoidal bench, and the crossed bench gave a largest step of
0.86 to 1.46 driver codes at the pad and a cover of 166 to 254 mV at the four crossings (model). The cell is
symmetric about codes 63 and 64, however, so the offset null leaves half a trim step of residue even without
mismatch, about half a driver code at the pad. With that residue the rounded-down mean of the two phase codes was the
upper neighbour of the nearest code in three cases of the logic bench, and the front end did not straddle at tt,
ff-hot-low and ss-rc-low (``doc/failures.rst``, Comparator). The resistor trim therefore stays in use.

``make frontend-crossed`` (``doc/records/frontend_crossed.txt``, revision 8ee0505, schematic against the model) runs
the front end at ff-hot-low and ss-rc-low. The transistors agree with the model on every decision and their chopped
thresholds lie within 0.07 mV of the model's. At ff-hot-low the phase codes are 6 and 9 and the averaged code 7 and
its upper neighbour straddle the crossing. At ss-rc-low they do not (crossed-straddle): the null's residue puts the
phase codes at 9 and 12, and the averaged code 10 already reads 0.38 mV above the reference (0.20 mV on the model).

Crossed corners
~~~~~~~~~~~~~~~

``make crossed-corners`` runs each block's shortest bench once at four crossed corners (schematic,
``doc/records/crossed_corners.txt``, revision abd153f). The limits are the design's own,
not the specification's, and the record ends in a failure because some are missed. The clock buffers and the mux4
meet theirs at every crossing. The record was made on the segment and refdiv ratio before the linear legs, so its
trim-step and reference rows no longer describe the design (the seven-point figures are under Impedance after
calibration). Its detector droop was read on each held level against ground, so it counts vcm's recovery; read
against vcm the droop is under 0.5 mV at every crossing (above). Its comparator rows stand.

==========  ======================================  ====================================================================
Crossing    Conditions                              Results
==========  ======================================  ====================================================================
ss-cold     ss, 0 °C, 0.665 V, R and C ×1.15        Trim step in the band 1.612 Ω misses 1.4 Ω. The rest meets, and the front end straddles at averaged code 21.
ff-hot-low  ff, 100 °C, 0.665 V, R and C ×0.85      Reference shift −0.333 code misses 0.1 to 0.9, detector droop 1.73 mV misses 1 mV, comparator trim step at the pad 7.69 mV misses 5.27 mV, and the front end does not straddle at averaged code 6.
ss-rc-low   ss, 100 °C, 0.665 V, R and C ×0.85      Comparator trim step at the pad 9.88 mV misses 5.26 mV. The rest meets. No front-end run.
ff-rc-high  ff, 0 °C, 0.735 V, R and C ×1.15        Trim step in the band 1.554 Ω misses 1.4 Ω, detector droop 1.085 mV misses 1 mV, and the comparator trim covers 151.2 mV against 160 mV. No front-end run.
==========  ======================================  ====================================================================

Logic bench
~~~~~~~~~~~

These figures come from the logic on the model, in bench logic (``python3 benches/logic.py``), in the signoff run of
``doc/records/signoff_figures.txt``. The bench measures the
model's blocks at tt, ss and ff and runs the RTL in Icarus against the model's decisions: matched lines with the
target code (the comparator's balance less the half code that refdiv's ratio adds) at x.1 and x.9 of a code at
each corner, with and without an offset table, an open line, a shorted line,
25 Ω, ±130 mV of comparator offset, idle and wake at both rates, and the reset test. Wake is counted from the write
that clears idle to the end of the first word after which every compared bit at the model's far-end pad is right,
over 2,048 line bits at each rate, with the cable's 9 ns.

===================================  ==================================  ===============
Figure                               Value                               Limit
===================================  ==================================  ===============
failed checks                        0                                   0
open line ends in cal_timeout        1                                   at least 1
unknown outputs after reset          0 in 14,161 samples                 0
wake at 16 Gb/s                      14 word clocks                      at most 64
wake at 8 Gb/s                       14 word clocks                      at most 64
===================================  ==================================  ===============

Logic implementation
~~~~~~~~~~~~~~~~~~~~

The logic goes through the kit's stock OpenROAD step scripts for ASAP7 from synthesis to detailed route
(``flow/run.sh``, bench flow): clk_word at 1 GHz and ck2 at 2 GHz from one source, synthesis on the slow Liberty,
repair at the slow and fast corners, extraction of the routed design with the kit's OpenRCX rules, and each corner
timed on its own Liberty with a 5% derate. The ser_* output delays come from the serialiser window at ss (−1 to
489 ps after the ck2 edge), which stands in for the fast corner until its window is measured. Figures from the
signoff run of ``doc/records/signoff_figures.txt`` (1,289 CPU s).

=================================================  ==================================  ===============
Row                                                Figure                              Limit
=================================================  ==================================  ===============
flow_setup_slack, worst setup slack                +38.0 ps (slow corner)              at least 0 ps
flow_hold_slack, worst hold slack                  +15.6 ps (fast corner)              at least 0 ps
flow_violations, detailed-route violations         0                                   0
ser_* arrival after ck2                            188 to 228 ps slow, 93 to 109 fast  (window −1 to 489)
=================================================  ==================================  ===============

What is not met
---------------

Every row below stands in ``signoff/pending``, and no release is cut while one does. Each is one of the
project's own limits, the crossed_* rows among them; every locked row of the specification is met.

========================================  ==========================================================================================
Row                                       Reason
========================================  ==========================================================================================
tutla:spec:crossed_*_trim_step            The trim decode's largest step in the 45 to 55 ohm band is 1.13 to 1.17 ohm at the four crossings on the model (crossed bench) against 1 ohm; the open item trim-step.
tutla:spec:crossed_ff_hot_low_cmp_step    The resistor trim's largest step referred to the pad is 2.10 driver codes at ff-hot-low on the model against 2; the open item cmp-trim-step.
tutla:spec:crossed_ss_rc_low_cmp_step     The same, 2.32 driver codes at ss-rc-low; the open item cmp-trim-step.
trim-step                                 The trim decode chosen over the seven PVT points steps up to 1.18 ohm in the 45 to 55 ohm band (1.13 to 1.18 ohm at each point, make trim-table, doc/trim_table.csv) against 1 ohm; the bands of the seven points need about 27.7 codes of 1 ohm where three spare codes at each end leave 25, and three attempts with linear legs are in doc/failures.rst.
serialiser-window                         No record doc/records/serialiser_window.txt yet: make serialiser-window costs about 84 min a corner at two ngspice processes; the ss window (-1 to 489 ps after the ck2 edge) comes from its command alone (python3 -m tutla.serialiser_check --corner ss --window --jobs 2 --set k=5), and the flow's fast corner uses the ss window until the ff window is measured.
ser-arrival                               The lane runs with ser_* arriving 250 ps after the ck2 edge only, not at the routed logic's arrival limits (188 to 228 ps at the slow corner, 93 to 109 ps at the fast, from the flow bench).
cmp-trim-step                             The 7-bit trim in use is the resistor trim, its old six bits above a half-weight bit 0; on the model its largest step referred to the pad is 2.10 and 2.32 driver codes at ff-hot-low and ss-rc-low (5.96 and 7.14 mV at cmp_trim 63 to 64) against two (crossed bench, rows crossed_ff_hot_low_cmp_step and crossed_ss_rc_low_cmp_step), and it is not swept at the seven points on transistors (doc/records/strongarm.txt is the six-bit cell's); the tail-fraction trim (cells/strongarm_tail.sch, not netlisted), now with clk-low resets of trimfoot and trimhelp and sram select drivers (99.9 nA at ff-hot-low against 1,057 nA with lvt drivers), met the step and the cover at the four crossings in the crossed bench (0.86 to 1.46 driver codes, 166 to 254 mV, revision 30369d0) but, symmetric about codes 63 and 64, leaves half a trim step of null residue without mismatch, and installed it failed three nearest-code cases of the logic bench and the frontend straddle at tt (doc/failures.rst, Comparator), so it is kept aside and has no record at the seven points.
cmp-cover                                 The resistor trim in use covers 163.75 mV at ss-cold and ff-rc-high on the model (crossed bench, 2.5 mV bisection), against 160 mV, with no transistor sweep at the seven points since its old six bits covered 151 mV at ff-rc-high (doc/records/crossed_corners.txt); the tail-fraction trim covers 166 to 254 mV at the crossings on the model and is kept aside (cmp-trim-step).
refdiv-shift                              Judged against pad P at the loaded code with the 16 segments into the channel's dc load (make refdiv-record, doc/records/refdiv.txt at revision 5d44058, schematic), the reference's crossing lies -0.30 of a code from the design's at ff-hot-low and +0.30 at ff-rc-high against a quarter of a code (-0.10 to +0.19 at the other points); the replica's loading error (1.4 to 1.9 %) follows rscale while calibration holds the replica near 800 ohm, and a smaller error needs a divider whose Thevenin resistance the chopper's 12.5 kohm pad-side resistor no longer matches; three attempts are in doc/failures.rst (Reference).
crossed-straddle                          Make frontend-crossed (doc/records/frontend_crossed.txt at revision 8ee0505, schematic against the model) fails at ss-rc-low: the transistors agree with the model on every decision, but the null's residue puts the phase codes at 9 and 12, so the averaged code 10 already reads 0.38 mV above the reference (0.20 mV on the model) and both codes read above; ff-hot-low straddles there (phase codes 6 and 9, averaged code 7); the rounded-down mean lies below the balance only while the residue is smaller than the balance's distance to the nearer code (doc/failures.rst, Comparator), and installed, the tail-fraction trim failed at tt, ff-hot-low and ss-rc-low the same way (revision 6cd72a6); no fix has been recorded.
ci-cpu                                    The signoff run at revision 0bc0ee9 took 298.9 CPU minutes over its 29 bench runs (258.7 for the spec stage, 40.2 for the faults), and the whole .ci/run 304.8 CPU minutes in 52.9 minutes of wall time on 8 cores with nothing else running (doc/records/ci_cost.txt), against 240; zcal (88.2) and the lanes (60.0) are the largest; a profile of zcal at tt (revision 9280c6d) found that its seeds already decide in two stages, the 16 segments running only in the driver's operating points and the impedance decks, so a new first stage (DR45) could save at most 14 % of zcal, about 12 CPU minutes.
========================================  ==========================================================================================
