# tutla_model

The model of the transmit slice takes every parameter from short block benches run at one corner on the leaf
netlists, and from the channel netlist of the lane. `tutla_model.measure_blocks` runs the benches and returns the
parameters; every other function is a pure computation on them.

## Data path

A bit's differential level at the pad comes from the driver's V-I. One segment is swept over the whole pad range at
each of the 128 finger codes, and a leg of 16 segments with n of them pulling up carries
n up(V) + (16 - n) down(V). Pad P pulling up and pad N pulling down are swept; the P and N legs of a segment are
mirror images, which the check bench confirms. The level of main bit m and post bit p with k segments on the
inverted post stream is the loop of both legs into 50 Ω a leg, so the tap levels of every k, including their
departure from (16 - 2k)/16, come from the curves themselves.

The far-end voltage is the superposition v(t) = Σ (D_i − D_i−1) y(t − τ_i). τ_i is bit i's launch time: its
nominal slot, plus the opening of its mux4 window for a rise or the closing of the window before for a fall, plus a
shift that depends on the path (the main segments move the level first, the post segments next), the direction of
that path's bit, and whether the run before it is a single bit. A window opens on its phase's rising edge and closes
on the previous phase's falling edge, so a skew or duty error of the 4 GHz phases moves the two apart; where one
window closes before the next opens, a stream that stays high dips for the gap. The serialiser and pre-drivers make those shifts: at tt a falling main transition after a single one comes
12 ps early, and without the shifts the model's eye lay far above the transistor lane's (doc/failures.rst).
y is the far-end response to a unit level step: the channel's transfer G(f) from a source behind 50 Ω a leg,
simulated in ngspice as an ac analysis of `channel/channel.sp`, times the driver's edge w(t). The edge is the
launch step u(t) measured into 200 fF and 50 Ω a leg, with the pad pole taken out, w = u + τ_pad du/dt, since the
channel carries its own pads. A level into 50 Ω stands for half the open-circuit step, which holds to 0.1 % for a
leg within 45 to 55 Ω.

PRBS7 is repeated over four periods so that each bit meets each mux4 window, and the waveform of that 508-bit period
is computed exactly on the lines of its period. The eye is folded on a uniform bit clock, as the lane measures it.
The phases searched run from two UI before to two UI after the span in which the far-end response to a one-UI pulse
is at least half its peak. An eye opens only where its cursor is the pulse's largest sample, so it lies in that span
even on a lossy line whose step reaches its middle several UI after the pulse's peak. A closed eye has its height
(zero or below) at its best phase and no width.

| Figure | Definition |
|---|---|
| height_v, width_ui | lowest one less highest zero at the best phase, and the span of positive opening about it (1/64 UI grid) |
| pd_height_v, pd_width_ui | the same for the worst pattern of all, found exactly by dynamic programming over the three latest bits, worst of the four cursor windows |
| ber_log10 | estimate: mean over the 508 bits of Q(margin / σ), σ² = (1 mV)² + (slope × 1 ps)², at the best phase |

A boundary's level change and timing depend on the four main bits up to it, so the far-end sample is a sum of terms
in consecutive bits, and the peak-distortion search carries the lowest one and the highest zero through the 8
states of three bits. best_k is the FFE code with the highest superposition eye, a closed eye counting by its height,
so a line closed at every k gives the least closed one. far_end_samples gives the far-end voltage at each line bit's
eye centre for any sequence of normalised leg levels; transitions older than 127 ns count at their dc response.

## Calibration front end

In the track window the line behaves as a resistance a leg, taken from the periodic steady state of the square wave
(half period 256 ns) at the near end: the mean over the last eighth of the high half less that of the low half,
from the line's near-end response at the odd harmonics. The simulated terminations run from a short (1 mΩ) through
25 to 200 Ω to an open line, and others are interpolated between them. Pad P's high and low levels are the loop of
the two legs through that resistance, so the pad swing is read in the same window as the detectors read it.

The replica is pad P's leg of a segment driving refdiv, taken from the same V-I and refdiv's own sweep. The replica
cell adds power-down devices of 768 and 384 fins at its rails, which carry only refdiv's current and which the model
leaves out. The reference in
the window sits a fraction of a millivolt below its dc level because the chopper and detectors load it; the
detector bench measures that shift.

| Chopper state | out_A − out_B |
|---|---|
| phase 0 | g (x_pad − x_ref) + c (cm_pad − cm_ref) + offset_0 |
| phase 1 | −g (x_pad − x_ref) − c (cm_pad − cm_ref) + offset_1 |
| zero | offset_zero |

cmp_out is 1 when out_A − out_B plus any extra offset lies above the comparator's trip point at cmp_trim. The trip
point is measured at cmp_trim 0, 127 and the two codes on either side of the trim's carries (0, 63, 64 and 127
for the binary trim in use), one run of the comparator bench a decision, and taken on straight lines between them.
For a cell whose top bits drive thermometer units (the tail-fraction cell kept aside drives seven units of 16
codes), blocks.CMP_BINARY_BITS sets the codes either side of every carry into a unit, so each carry's step stays
at its unit boundary. A mismatch seed is measured at 0, 63, 64 and 127 and takes the nominal cell's shape between
them.

The model's own calibration reads the protocol off these decisions (offset null, then both chopper phases from code
31 down) and loads the code that the sequencer loads. That code is the mean of the two phase codes rounded down, plus
the offset table's entry for the mean's quarter of the code range (mean // 8), held to 0 to 31. The table is read
from tutla/offset_table.py, which the offset generator writes, so the data code, best k, eye centre and latency are
those of the logic's code. The model bench runs the sequencer RTL on the same decision table and fails where the two
codes differ.

## Block benches

| Deck | Circuit | Parameters |
|---|---|---|
| benches/model_dc.sp | one segment, pads swept 0 to vdd at each finger code; refdiv against its input | V-I of both directions, reference against replica level, vcm |
| benches/model_channel_far.sp | channel behind 50 Ω a leg, ac to 32 GHz on the lines of a 127 ns period | G(f), dc gain |
| benches/model_channel_near.sp | channel with 12 far-end terminations, ac at the square wave's odd harmonics | line resistance in the track window |
| launch, generated | the serialiser's clock buffers, 2:1 and 4:1 of both paths from the analog top, 11 segments on main and 5 on post as in the lane at k = 5, each group into its share of 50 Ω and 200 fF a leg | edge, each window's opening and closing, the shift of each transition class, delay from the ck2 edge; the mux4 output must follow the bits without a dip |
| benches/model_detector.sp | five front ends (refdiv, chopper, two ppdet, StrongARM) through one compressed calibration step | g, c, offsets, reference shift; strobes checked against the trip |
| benches/model_comparator.sp | StrongARM at one trim code a run: codes 0, 64 and 127 in seven bisection runs each, the codes beside the carries about the line through those | trip point against cmp_trim |
| benches/model_droop.sp | one front end from a cold start, held over a 2,048 ns step (crossed bench only) | droop of both held swings, each output less vcm, and vcm's own move |
| benches/model_check.sp | 16 − k and k segments fighting, and all 16 pulling pad P down, into 50 Ω a leg | the model's levels within 1 mV, or the run fails |

The DC sweep finds its operating points by source stepping (`.options noopiter gminsteps=0`) at tt and ff, which
halves it with currents within 0.08 %; at ss source stepping finds no point at one code, so ss keeps gmin stepping
(doc/failures.rst, Model). The whole set takes about 190 CPU s at tt and 210 at ff, of which the launch bench is the
largest part. Benches that need only the code the logic loads (frontend, deemph, swing, and the logic bench at ss and
ff) run the calibration-only set, `measure_blocks(..., calibration_only=True)`: the DC sweep, the near channel, the
detector pair and the comparator, about 100 CPU s. Its parameters carry no launch, and every eye function refuses
them. When the launched pads do not follow the sent bits (at ss the main net does not
swing rail to rail for alternating bits), the front end's parameters are still returned and every eye function
refuses to run. The latency from the ck2 edge that launches a half word to the far-end eye centre of its first bit
is the launch delay plus the eye centre.

## Mismatch seeds

`tutla_model.seed.measure_seed` gives the calibration front end of one mismatch seed, whose cells are the uniquely
named copies that `tutla.mismatch` writes with delvtrand on every FinFET. Everything that no device mismatch
changes (the line in the track window, the trim decode, the best k) comes from the corner's nominal parameters.

| Deck | Circuit | Parameters |
|---|---|---|
| seed_driver, generated | the 16 segment copies in both data states with every pad held at its nominal level on the matched line, and the replica copy into the refdiv copy, one operating point per code | each leg's current at its level, the replica, reference and vcm |
| benches/model_detector.sp | the seed's refdiv, chopper, detectors and StrongARM in place of the cells, stopped 50 ps after the read | g, c, offsets, reference shift |
| benches/model_comparator.sp | the seed's StrongARM at the nominal set's codes, six bisection runs each from the nominal trip ±120 mV | trip point against cmp_trim |

The driver is simulated first at the nominal crossing's code, which also places the detector bench, and then only at
the codes where the seed's protocol turns: code0 and the code above it, code1 and the code below it. A turn that
lands on a code not yet simulated adds a round, at most three, and a seed whose turns are still not simulated fails.
A leg is a straight line through its measured point with the nominal slope (a seed moves the level by a few
millivolts, over which the slope changes by parts per million of the current). Other codes take the nominal levels
plus the seed's departure at the nearest simulated code; there only the sign of the decision counts. The decision
table holds the decode's finger codes; a finger code that the decode never drives takes the row of the nearest
decoded one. The seed's detector bench ends before the strobe, whose step stalled some seeds at ff; the nominal set
still checks the strobes at every corner.

The seed's operating points are found in a bounded order, `optran 1 0 1 0 0 0` in the control block (direct
Newton, then source stepping, no gmin stepping and no transient operating point), with KLU and 1 GΩ from every node
to ground. Without the shunt one code of three seeds of 16 found no operating point by any method; it moves a leg
current by under 1 µA in 3 mA. Where the log says that an operating point was not found, only the failed points run
once more under Sparse 1.3, which finds the few that KLU's source stepping misses. Nothing is chosen by time; a
time-out only fails a run that hangs. A seed costs about 51 to 150 CPU s (detector about 25 to 30 s, comparator
about 15 s, driver 7 to 14 s, zout 5 to 7 s).
