Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Runs
are named by their command. Entries are grouped by block, oldest first.

Channel
-------

Equal lumped sections resonated
   With all the loss in the series arm of equal sections, the sections
   reflected in phase every 889 MHz, giving up to 3.6 dB of error, and 8 GHz
   sat on the ninth such frequency. Fix: above the knee each loss branch is
   split evenly between its own arm and a matched dual in the other arm.

Exact de-embedded section could not be fitted
   The split of each section that moves with sin(ωτ)/ωτ needs negative
   branches. Fix: each branch is split by its pole's electrical angle.

Ripple near 19 GHz
   A series-then-shunt section left 0.43 dB of ripple near 19 GHz. Fix: a
   symmetric pi section, 0.19 dB.

Tee section too slow
   A tee section cost 15.1 s of ngspice time per 31 ns of data. Fix: the pi
   section, with dielectric branches only from 10 MHz up, 10.6 s at the same
   accuracy (``python3 channel/bench.py``).

Target line had no time response
   A constant loss tangent is not causal, so the target's damped transform did
   not exist. Fix: a wideband Debye form of the loss tangent, and a skin term
   with its own reactance, Rs(1 + j)√f.

Driver
------

Trim table misses the 1 Ω step
   Seven binary fingers and 32 codes cannot hold 1 Ω steps in the 45 to 55 Ω
   band at every corner. One finger unit spreads 1.72 times (NMOS) and 1.98
   times (PMOS) from ss to ff, and with the ±15 % resistor the three corners'
   bands land on separate finger codes (code 16 gives 51 Ω at tt, 64 Ω at ss
   and 42 Ω at ff). Even with unlimited finger resolution the floor is about
   1.28 Ω. The first table minimised the worst in-band step to 1.26 Ω at tt,
   1.46 Ω at ss and 1.49 Ω at ff, and the slimmer segment below to 1.38,
   1.31 and 1.28 Ω (``make trim-table``, schematic). Still open.

Trim sweep did not converge
   A finger-code sweep with sources for the bits and kit-cell drivers failed to
   converge at code 1. Fix: one run per code with the bits as static levels and
   a two-point sweep of the pad current.

Table search jumped the band
   The first table search accepted one step that leapt across the whole band.
   Fix: a step counts as in band when its range overlaps 45 to 55 Ω.

Select-stage skew
   A pass gate against a tristate inverter in the select stage gave 9 ps of
   skew between padp and padn. Fix: 2-fin tristates and a 3-fin cross-coupled
   pair, 1.1 ps or less.

Slow turn-off of the pull-up switches
   The NAND could turn the 254-fin PMOS switches off only in about 40 ps. Fix:
   each PMOS finger is 2 fins of trim and 1 of switch, and the final stage was
   resized.

refdiv enable leakage
   lvt enable switches in refdiv leaked 100 nA at ss. Fix: sram-flavour
   switches, 5.9 nA.

Segment with per-finger switches was too costly to simulate
   The first segment had a data switch and a NAND or NOR for every finger,
   100 transistors, so the 17 segments were two thirds of the lane's devices.
   Fix: one shared trim bank a direction and one data switch a pad and
   direction, 52 transistors.

Unit finger too coarse
   With a 1-fin unit finger the step near 55 Ω at ff was 2.2 to 2.4 Ω. Fix:
   finger 0 is half a fin through a series resistor, and a resistor across
   each bank sets a base conductance.

ss could not reach 45 Ω
   The series switch and enable devices add transistor resistance that spreads
   like the fingers, and with a 440 Ω pad resistor code 127 gave 44.0 to
   46.8 Ω at ss. Fix: a 420 Ω pad resistor, wide static enable devices and a
   600 Ω base, so the resistor is 52 % of the segment rather than 60 %.

Skew between the pads
   With rvt pull-down switches padp and padn differed by up to 2.1 ps. Fix:
   slvt pull-down switches and a split inverter with a stronger NMOS, 1.6 ps
   or less at every corner.

Enable leakage
   A slvt enable device leaked 10 µA at ss and 100 °C. Fix: rvt, 0.25 µA.

Post tristate stalled the simulation
   A 5 or 6 fin post tristate inverter stopped the ss transient with sel=1
   ("Timestep too small"). Fix: 3 fins, so post arrives 5 to 11 ps after main.

Post path late at every corner
   The post stream passed a stacked tristate inverter of 3 fins and the main
   stream a pass gate, so on the segment paths bench the post pair crossed
   3.6 and 8.2 ps after the main pair at tt (rising and falling edge on main
   and post), 4.4 and 11.8 ps at ss and 3.1 and 6.4 ps at ff, against 3 ps
   (``python3 benches/segment_paths.py --corner C`` on the old schematic,
   schematic). The model's launch bench put it at 8.6 ps at ss. Larger
   tristates had stalled the ss transient. Fix: the select and pre-driver
   below.

Pass gates at the select skewed main against post with k
   First attempt: main and post each through a pass gate into x, and the
   inversion of post made by swapping the roles of the two pads behind the
   buffer. The differential crossings of the two paths are then alike by
   construction, but a pass gate loads its input net with the x node only
   while it is on, so at k = 5 main carried twelve such loads and post five.
   The post net crossed 1.4 ps early and with a faster edge, and the post
   pair landed 3.3 ps early at tt (limit missed). Fix: like tristate
   inverters on main and post, whose gate load does not depend on sel; the
   two nets then cross within 0.1 ps of each other.

Longer path slowed the internal edges at ss
   The tristate inputs add a buffer stage. With lvt devices and a 4-fin
   buffer the path from main to the pads took 75 ps at ss against 51 ps
   before, and the pass branch's node rose in 33 ps (20 to 80 %). Fix: slvt
   devices in the select and pre-driver and a 6-fin buffer, 62 ps at ss and
   edges of 24 ps or less.

A shared select tie bounced
   The first bench tied the selects of eleven segments through one 2 kΩ
   resistor, and the enable gates kicked it, so post led main by 1.6 ps on
   the falling edge at tt. Fix: a tie a segment, as the post_sel pins of
   tutla_tx have. The 1-fin select inverter bounced too (post against main
   -0.77 and +0.52 ps at ss); with 3 fins it is -0.31 and -0.07 ps.

Drive stage ratio set pad P against pad N
   With a 12/10-fin drive stage the rising pad led the falling one, and pad P
   against pad N read 2.4 ps at ss. A stronger pull-down (12/14) turned the
   wrong way, 5.5 ps at ss (limit missed). Fix: 12/8, which slows the
   switch-on of the pull-up to the pull-down's pace, and an 11-fin stacked
   pull-up in the inverting branch so that it keeps pace with the pass
   gate's fall: within 0.92 ps at tt, ss and ff.

Study sweep lost its operating point at single codes
   In the DC sweep of the study variants (a larger pad resistor, wider
   switches) the operating point failed at one finger code (126 or 127) at
   ss, and at ff with today's segment, even with rshunt at 1 GΩ. Fix for the
   study only: the sweep restarts after the failed code and that code is
   left out.

A shared resistive bank degenerated the data switches
   First attempt at the linear leg: the power-down devices gone, and each
   direction's trim bank (an 848 Ω base and seven binary fingers, each a
   resistor behind a static switch of about 7 % of it) left between the
   rail and the sources of both pads' data switches, with 200 Ω to each pad.
   The bank's current lifts the switch's source, so the switch's resistance
   rises with the leg current: the model's aligned-to-de-emphasised gap
   (k = 5) was 2.65 Ω at tt and 3.3 Ω at ss at the loaded code, no better
   than the first cut, and 3.0 to 4.6 Ω at the crossings
   (``python3 benches/lane.py model``, ``python3 benches/crossed.py``,
   schematic). The rail node also slowed the edge: de-emphasis error 0.61 dB
   at ss (``python3 benches/driver.py deemph --corner ss``, limit 0.5 dB).

A bank per pad and direction left the switch's drain undriven
   Second attempt: each data switch at its rail and a bank of its own between
   its drain and the pad. The leg was linear (gap 0.11 Ω at tt, 0.0 Ω at
   ss), but when a switch opened, its drain node and the finger switches on
   it discharged through the bank into the pad. The transition bit reached
   91 % of its level at its centre and the de-emphasis error was 0.85 dB at
   ss; the model's eye fell to 119 mV at tt. Fix: both data switches of a pad
   share one node, x, which one of them always drives from a rail, and one
   linear bank per pad takes x to the pad resistor. Each finger's switch is a
   transmission gate at x, whose PMOS carries the high level and NMOS the low
   one, each at full gate drive. Gap 0.12 to 0.16 Ω at tt and under 0.1 Ω at
   ss, de-emphasis error 0.15 dB at ss, model eye 144.5 mV at tt and
   129.5 mV at ss (same benches, schematic, at the stale offset table).

1 Ω step with linear legs
   With resistive fingers the in-band step follows rscale alone, and the
   table chosen over the seven PVT points steps at most 1.22 Ω (shared bank),
   1.17 Ω (bank per pad and direction) and 1.18 Ω (bank per pad)
   (``make trim-table``, schematic). The 45 to 55 Ω bands of the seven
   points, taken in nominal resistance, span about 440 Ω a segment, and a
   1 Ω step allows 13.9 Ω of nominal resistance a code where rscale is 1.15,
   16 at tt and 18.8 where it is 0.85: about 27.7 codes, against the 25 that
   three spare codes at each end leave. Still open (trim-step).

Break-before-make drivers slowed the edge
   The first split drive stages turned each data switch off through 10 fins
   (pull-up) or 8 fins (pull-down) and on through 3. A segment took 17.9 fJ
   a transition against 28.3 fJ with one shared stage, and the energy at tt
   fell to 0.378 pJ/bit, but the slow turn-on stretched the pad's rise from
   11.8 to 14.0 ps (the segment toggle deck on that segment, tt). The
   de-emphasis error at ss rose from 0.199 to 0.340 dB and the lane's eye at
   ss fell from 120.85 to 116.12 mV (0.860 UI, 0 errors in 272 bits)
   (``python3 benches/energy.py --corner tt``, ``python3 benches/driver.py
   deemph --corner ss`` and ``python3 benches/lane.py lane --corner ss
   --jobs 1`` at revision 183eefe, schematic). Fix: 4-fin turn-on and 12- and 10-fin turn-off devices. At
   revision 1e7d86f a segment takes 19.4 fJ a transition with a 13.0 ps
   rise, the de-emphasis error at ss is 0.271 dB, the eye at ss 120.17 mV
   and 0.859 UI, and the energy at tt 0.388 pJ/bit (same benches and
   ``make bench-segment_toggle``, schematic).

Detectors
---------

Hold switches could not pass the reset levels
   Single-device hold switches in the ppdet could not pass 0 V (PMOS) or VDD
   (NMOS), so vmax reached only 0.055 V after 260 ns. Fix: full transmission
   gates.

Reset fought the followers
   During reset the clear switches fought the followers through the closed
   gates, and vmin sat at 0.56 V at ss. Fix: the follower gates open during
   reset too.

Output at the edge of the comparator's range
   The followers' Vgs of about 0.11 V each put out at 0.40 V at tt. Fix: a
   shift capacitor adds about VDD/3, and the gain is now about 0.63.

Reset outside a track window
   Released outside a track window, det_reset lets a detector charge to the
   held level of the chopper output, which belongs to the previous code. Fix:
   the calibration releases reset inside the first track window.

Peak detector did not settle
   The source-follower peak detector reached a gain of 0.28 at ss in one
   30 ns track window, and its reset lifted vmin only to the pad's low level
   plus 19 mV. Fix: a synchronous detector. The high level is sampled through
   a transmission gate onto 25 fF while det_track and det_high are high, the
   low level onto a second 25 fF in the low window, both with their bottom
   plates at vcm. det_sample floats the bottom plates and moves the low
   plate to vcm, so the two capacitors in series put vcm + high − low on the
   output (``make bench-ppdet CORNER=ss``: gain 0.987, 99.4 % settled in one
   window, schematic).

Control edges that coincide
   det_track falls with det_high rising at the end of each low window and
   with det_sample rising at the end of a step, so a plain AND of the
   controls could close the other sampling switch for a few ps, or move the
   low plate before the bottom plates float. Fix: each window also needs a
   copy of det_high delayed by about 0.3 ns through an RC, and the low plate
   moves to vcm only after a copy of the transfer latch delayed the same
   way.

Droop over a step at ss and 100 °C
   With one-fin rvt switches the held output fell 1.45 mV over 2 µs at ss
   (leakage of the switches to the input and to vcm, about 9 pA). Fix:
   sram-flavour switches, 0.72 mV over 2 µs and 0.14 mV over the 256 ns that
   the high level is really held (``make bench-ppdet CORNER=ss``, schematic).

Reset fought the sampling switch
   A run that starts inside the high window with reset high closed both the
   clear switch and the sampling switch, so each detector drew current from
   the pad or the reference into vcm, and vcm sat 87 mV high and was still
   55 mV high when the window closed. Fix: reset and en low also hold the
   track window off inside the detector.

Droop above 1 mV on hot ff devices
   The held levels drooped 1.49 mV over a 2,048 ns step at ff, 1.73 mV at
   ff-hot-low and 1.08 mV at ff-rc-high (doc/records/ppdet.txt,
   doc/records/crossed_corners.txt). A dc probe of one detector at
   ff-hot-low with out held at 0.53 V drew 7.5 pA from out. Cause: on a
   one-fin sram nmos whose drain sits at 0.53 V the drain junction leaks
   about 2.8 pA at 100 °C whatever its gate, and out carried two such
   drains (the high and clear switches), and the pmos of the clear switch
   leaked another 2.4 pA through its channel. The nmos of the high switch
   and the pmos of the clear, bottom and refer switches pass nothing,
   because the high level lies above VDD/2 and vcm at VDD/4. First fix:
   pmos-only high switch, nmos-only clear (2 fins), bottom (2 fins) and
   refer (1 fin) switches, Chigh 50 fF and Clow 100 fF. The droop fell to
   0.40 mV at ff-hot-low and 0.09 mV at ss, but at ss the low plate still
   stood 4.5 mV from vcm at the end of the 8 ns reset (limit a quarter of a
   code, about 1 mV), because Clow, four times larger, settled through one
   nmos fin and the bottom switch in series (probe runs of
   benches/ppdet_tb.sp at ss and ff-hot-low, schematic). Fix: 4 fins in
   the refer and bottom switches, which leak only at the 0.17 V of their
   nodes.

Detector bench stopped at a strobe
   With the 7-bit comparator, ``benches/ppdet_tb.sp`` stopped with
   "Timestep too small" at the first strobe at tt (596 ns) and at the last
   at ff (1.62 µs), with the old detector and the new alike. Fix: the step
   guide rings at 2e11 rad/s over the strobes, as in the front-end decks,
   and at 1e11 elsewhere.

Droop deck read vcm's recovery
   The crossed bench's droop deck (``benches/model_droop.sp``) read 1.06 to
   1.84 mV over a step at the four crossings (rows crossed_*_droop of the
   signoff run at e0512ed, model), while the detector bench read 0.03 to
   0.41 mV on the same cells. Cause: the deck read each held output against
   ground. Each output is vcm plus the held swing, and vcm sits behind
   refdiv's 15 kΩ and 4 pF. The deck starts cold and its hold begins 16 ns
   after its second track window, while vcm is still recovering from the
   windows, so both outputs followed vcm (at ff-rc-high vcm moved −1.51 mV
   over the step and out_a −1.84 mV). Fix: the deck prints both held levels
   and vcm at both ends of the step, and the droop is the change of
   out − vcm. The crossed bench then reads 0.10 to 0.49 mV, with vcm moving
   −0.78 to −1.51 mV over the step (``python3 benches/crossed.py`` at
   revision 4434344, model). The detector bench now reads its holds against
   vcm as well. Its vcm is in periodic steady state and moves only +0.07 to
   +0.09 mV over the step, the other way from the droop, so the droop at the
   seven points reads 0.11 to 0.48 mV where it read 0.03 to 0.41 mV. Its
   hold over the high half (high_droop_mv) was mostly vcm too: −0.28 mV at
   tt against ground, −0.02 mV against vcm (``make ppdet-record``,
   doc/records/ppdet.txt at revision 4434344, schematic).

Reference
---------

Half-code shift moves with the corner
   refdiv's ratio raises the reference by half a driver code, but the
   replica's own 775 Ω does not take rscale while the divider does, so the
   shift is 0.79 Ω at tt (code 16), 0.85 Ω at ss (code 24) and 0.46 Ω at ff
   (code 6) against 0.65 Ω (``make bench-refdiv CORNER=C``, schematic). Rail
   switches that do not scale either would cancel it only if their
   resistance fell at ss, where it rises. With 23.8 kΩ in the replica branch
   the shift at ss was 0.78 of a code at the crossing, and the model put the
   logic's crossing at x.1 on the stronger neighbour. Fix: 23.9 kΩ, so the
   shift is 2.06, 2.16 and 0.97 mV at tt, ss and ff (0.58, 0.59 and 0.26 of
   the 3.6 mV code at the crossing, ``make refdiv-record``, schematic). The
   spread over the corners remains, inside the 0.1 to 0.9 of a code that
   keeps the loaded code the nearest.

Reference crossing more than a quarter code from the design's
   Judged against pad P at the loaded code with the 16 segments into the
   channel's dc load (``make refdiv-pad POINT=P``, schematic), the divider of
   23.03 kΩ and two 50 kΩ rail branches puts the reference's crossing
   −0.30 of a code from the design's at ff-hot-low and +0.30 at ff-rc-high,
   against a quarter of a code. The other points read −0.10 (ff) to +0.19
   (ss). Cause: calibration holds the replica near 800 Ω at every point
   while the divider follows rscale, so the replica's loading error (1.63 %
   at tt) reads 1.92 % at rscale 0.85 and 1.41 % at 1.15, about a quarter of
   a code either way. The errors are already centred, so the ratio cannot
   help. The off devices' leakage is not the cause. It reaches 4.0 µA a
   device at ff-hot-low, but it flows from the data switches' inner node,
   moves the replica's and the pad's levels alike by about 0.2 mV, and the
   figure reads both.

   With the ratio kept near 0.51, a smaller loading error needs a larger
   Thevenin resistance at ref, and the chopper's pad-side resistor
   (12.5 kΩ) is matched to today's. First attempt: six times the resistances
   (142.16 kΩ and 300 kΩ, ratio set to keep the reference at tt). The pad-P
   figure read −0.14 to +0.18 of a code over the seven points, but the
   detector reading ref through 73 kΩ (``benches/ppdet_tb.sp`` with that
   source, ff-rc-high) read the reference 17 mV low against the pad side,
   because the charge on the chopper's 40 fF output, left at the other
   level by the previous window, settled through six times the pad side's
   resistance, and the minus pair decided wrongly. Second attempt: three
   times (70.68 kΩ and 150 kΩ). The figure read −0.17 (ff-hot-low) to +0.19
   (ff-rc-high) at the five points run (not ff or ss-rc-low), but the same run with a 36.6 kΩ source left a 2.1 mV
   offset at ff-rc-high, more than half a code. Third attempt, run on a
   copy of the netlist only: three times the resistances with the chopper's
   pad-side resistor at 36.6 kΩ, and the bench's reference source at
   36.6 kΩ times rscale. At ss-cold the pair then read −0.02 mV of offset,
   settled 95.8 % in a window and decided both pairs rightly, but the run at
   ff-rc-high stopped with "Timestep too small" and ff and ss-rc-low were
   not run on the pad-P bench. The chopper is another block, so the tree
   keeps 23.03 kΩ and 49.75 kΩ, and the limit stays open at −0.30 and
   +0.30 of a code (refdiv-shift).

Pad-P bench stalled at ff-rc-high
   The first operating point of the pad-P bench at ff-rc-high had not
   converged after 5 CPU minutes with source stepping alone. Fix: rshunt of
   1 GΩ, which moves the crossing at tt by 0.003 of a code.

Transient refdiv bench stopped at ff
   ``benches/refdiv_tb.sp`` stopped with "Timestep too small" at the first
   edge into the replica (10.01 ns, node main_fast) at ff and ff-rc-high,
   in the committed deck as well, although it carries rshunt. Fix: reltol
   1e-4, with which ff, ff-hot-low and ff-rc-high run in about 40 CPU s.

Serialiser
----------

Unequal NAND4 inputs narrowed the eye
   The first mux4 select used NAND4 gates, whose input delay depended on the
   position in the stack, and the eye at the mux4 output was 54.2 ps wide.
   Fix: a tree of NAND2 and NOR2 gates, each split into two stacks in swapped
   order.

Rising edges lagged falling edges
   After that fix rising edges lagged falling edges by 9 ps, because the
   parallel devices were too small. Fix: each select stage sized for equal
   rise and fall within 0.5 ps, giving a 61.3 ps eye at tt.

Latch operating point
   The operating point of the 44 latches needed source stepping in every run
   and failed in one copy of the deck. Fix: the bench starts from zero (uic);
   the results agreed with the stepped operating point to four digits.

Wire load of main and post narrowed the eye
   main and post now carry the wire load of their run past the 17 segments,
   80 µm of M4 at 0.18 fF/µm (14.4 fF), where they carried 0.15 fF, and
   every device carries its junction areas. At tt the transistor lane's eye
   fell from 128.9 mV and 0.850 UI (code 16, before) to 79.6 mV and 0.639 UI
   (code 14, the logic's code on the model), 0 errors in 464 compared bits
   (``python3 benches/lane.py lane --corner tt``, schematic, eye measured
   by the committed lane measurement because the new one refused the
   waveform). The launch bench of the model shows why: in an alternating
   pattern the pad crossings lie 64, 60, 65 ps apart without junctions and
   with 0.15 fF, 66, 58, 67 ps with junctions, and 70, 54, 71 ps with the
   14.4 fF, so mux4's output stage cannot carry the run at 16 Gb/s. Fix:
   the mux4 output buffer below.

mux4 output stage too weak for main
   The mux4 ended in one inverter of 10 and 9 fins, sized for 17 segment
   inputs of 0.4 fF. With junction areas on every device a segment input is
   about 1.2 fF, and main also carries 14.4 fF of wire past the 17 segments,
   about 35 fF in all. At ss the edges of main took 87 ps (rise) and 71 ps
   (fall) from 20 to 80 %, isolated ones peaked at 0.35 V and isolated zeros
   fell only to 0.29 V around a threshold of 0.33 V, and the pads of the
   model's launch bench missed bits (``make bench-mux4_drive CORNER=ss``,
   schematic). Fix: the select drives two inverters of 5/4 and 16/12 fins
   ahead of an output stage of 50/40 fins (fan-out about 3, 3 and 7). Edges
   are now 12 ps at tt and 18 ps at ss, and isolated bits reach the rails.
   The select's last gate now drives 9 fins instead of 19, so the delay from
   the ck4 edge to main fell from 84 to 56 ps at ss despite the two added
   stages.

Window edges from the mux4 output alone
   The first per-edge window timing took each window's opening and closing
   from the mux4 output's transitions with the mean of all eight edges taken
   out. The output's rises come 0.6 to 0.8 ps after its falls at every
   boundary, which edges alone cannot tell from a real gap, and with each
   direction's mean taken out separately the nominal eye at ss still moved
   +1.9 mV and +0.012 UI. Fix: the openings and closings come from the pads'
   transitions after single bits, as the window offsets did, and the
   direction means stay in the edge shifts (within 0.6 mV and 0.003 UI of the
   old model at tt and ss, ``python3 benches/lane.py model --corner C``).

Model eye too high with one 4 GHz phase late
   With ck4[1] 10 ps late at ss (``make phase-margin-ss``,
   doc/records/phase_margin_ss.txt) the transistor lane gives 74.96 mV and
   0.624 UI over 272 bits without error and the model 87.62 mV and
   0.635 UI, 16.9 % apart against the 10 % that the check allows; with no
   skew they are 121.32 and 126.37 mV (4.2 %). The window edges at the mux4
   output move within 0.27 ps of the model's. At the pads a transition after
   a bit that the skew shortened comes 2.3 to 2.4 ps early on transistors
   and one after a lengthened bit 0.4 to 1.0 ps late, while the model's
   shifts, measured on bits one UI long, do not move: the driver's delay
   depends on how long the bit before lasted. Three attempts at a shift that
   follows the previous bit's width, none kept:

   1. An exponential in the width with a 12 ps time constant, fitted to the
      check's own pad data: 66 mV at the 10 ps skew (12 % below the lane),
      and the nominal eye at ss moved −1.7 mV.
   2. The single-bit part of each shift scaled by the swing the launch edge
      still had to make when the bit ended, from the launch bench's own edge:
      68.17 mV (9.1 % below the lane), but the nominal eye moved −1.51 mV at
      ss and −0.62 mV at tt, because the window edges, read from the same
      single-bit transitions, already carry that part.
   3. The window edges and single-bit shifts solved together over four
      passes: 71.81 mV (4.2 %) with the nominal eye within 0.9 mV, but the
      solution refuses any edge that settles within a UI and no longer reads
      the synthetic launches of the unit tests. Counting the edge's remaining
      swing down to 1 ‰ of it gave 74.85 mV, a floor chosen after the first
      figure was seen, and a known-answer launch with a planted width
      dependence came back with closings 0.3 ps off. It was not run through
      the transistor check.

   The model stays as it was before the attempts and the check stands as
   missed (phase-margin-check). A skewed burst in the launch bench (0xAA as
   a ninth word, ck4[1] and ck4[3] 12 ps late in one period and early in the
   next, about 10 % more launch time) would give the dependence from a block
   bench rather than from the edge's shape.

Comparator
----------

Switched trim capacitors lost their binary weights
   The 0.15 fF wire load on each switched node broke the binary weights of
   the trim capacitors, and code 31 to 32 moved 34 mV the wrong way. Fix:
   varactors whose source and drain sit on the select lines, so no switched
   node exists.

Varactor select lines bounced
   1-fin inverters driving the varactor select lines bounced under the 32-fin
   MSB varactor, and code 31 to 32 stepped −4.5 mV. Fix: driver fins grow
   with the load (1, 1, 1, 2, 4, 8).

Capacitor trim followed the pair's overdrive
   A capacitor-only trim covered ±117 mV at 0.40 V common mode but ±243 mV at
   0.60 V (tt). Fix: a push-pull resistor trim, whose range falls with common
   mode, beside a varactor trim diluted by 6 fF.

Current trim with small integration nodes
   A current-only trim with small integration nodes gave decisions that were
   not monotonic in the input, because the nodes collapsed before
   regeneration. Fix: 6 fF on each integration node.

Latch hysteresis
   A NAND latch loading the regeneration nodes directly gave more than 1 mV of
   hysteresis. Fix: isolating inverters and a NOR latch.

Metastable operating point
   The operating point landed on the latch's metastable point and ngspice
   stalled. Fix: ``.ic`` on the latch in the comparator bench, and one retry
   at 1 ps in its sweep.

Trip point moved with the integration method
   The trapezoidal rule at 0.5 ps moved the trip point by 2.7 mV. Fix: the
   comparator bench uses gear, which agrees within 0.1 mV between 2 ps and
   0.5 ps.

MOS ladder tied integp to integn
   The first seven-bit current trim split a clocked copy of the tail device
   into eight equal branches (seven thermometer units and an M-2M ladder for
   the four low bits), steered into integp or integn. Every output of such a
   divider shares the divider's nodes, so the triode switches joined the two
   integration nodes and the code moved charge between them: the carry into
   the fourth unit jumped 47 mV (code 63 at +23.4 mV, code 64 at −23.7 mV)
   and code 0 reached only +85 mV at tt (transistor netlists of the candidate
   cell on the comparator bench at 7f049c6, run folders under
   ``build/runs/strongarm_design``). Fix: one clocked foot shared by saturated
   select devices whose fin counts set the fractions, one device of each pair
   on at a time, so no path through the divider joins the two nodes.

Trim current late at the strobe
   With the shared foot, trimfoot sits at its precharge level (0.62 V) while
   clk is low and reached its operating point (about 0.34 V) only 40 to 60 ps
   after the edge, so the trim acted for half of the integration at tt and a
   quarter at ff-hot-low: code 0 tripped at +153 mV at tt and +100 mV at
   ff-hot-low (same runs). A capacitor from the inverted clock onto trimfoot
   brought the foot down in time, but the cover then followed that capacitor
   (+272 and +195 mV at ff-hot-low with 3 and 5 fF), a charge trim rather than
   a current trim. Fix: a clocked sram diode on trimfoot that pulls hard while
   the foot is high and carries little at the operating point.

Half-fin bit stepped the wrong way
   Halving the fins per unit (8) lowers trimfoot and widens the headroom, but
   needs half a fin for bit 0, made of two fins in series. At ff-hot-low that
   pair ran out of headroom near the ends and bit 0 stepped the wrong way
   (code 0 to 1 by −0.66 mV, code 2 to 3 by −0.52 mV), while bit 1 stepped
   8.6 mV. Fix: 16 fins per unit, so every bit is whole fins and the least
   significant is a single fin.

Select lines of the units drooped
   With every select line driven by a 1-fin gate, the carries into the
   thermometer units stepped the wrong way: code 31 to 32 by −5.30 mV at tt,
   −7.99 mV at ff and −5.88 mV at ff-hot-low, and code 63 to 64 by −1.33,
   −3.25 and −2.38 mV (short sweep of the candidate cell on the comparator
   bench, run folders under ``build/runs/strongarm_design``), although the DC
   split was exact. The integration nodes' swing couples through each switch's
   gate-drain capacitance into its select line, so a 16-fin unit's line droops
   sixteen times as far as a 1-fin bit's behind the same driver, and a few
   millivolts of gate move a subthreshold switch's current by tens of percent.
   Fix: each select line driven by fins in proportion to the switch it drives
   (16 for a unit, 8, 4, 2 and 1 for the bits), both polarities from
   inverters. Code 31 to 32 then steps 2.98 mV and code 63 to 64 2.86 mV at
   ff-hot-low.

Wide select drivers leak while clk is low
   With those drivers in lvt, the cell draws 1,084 nA at ff-hot-low and 568 nA
   at ss-rc-low while clk is low, against 94 nA for the six-bit cell at ss
   (100 °C, doc/records/strongarm.txt). The select lines are static, and the
   22 select inverters, 14 of them of 16 fins, are where the added leakage
   lies as far as can be told. Fix: every select driver in sram with its fins
   unchanged. At ff-hot-low, code 64, after a rest of 2,048 ns, the cell then
   draws 99.9 nA against 1,057 nA with lvt drivers, and 121 nA with an
   8-fin lvt helper in place of the sram one (rest deck
   ``benches/strongarm_rest_tb.sp`` on the candidate cell at 9280c6d with
   the reset of the next entries, schematic). The weaker drivers let the
   select lines droop a little more, and the carries at ff-hot-low grew
   from 2.86 to 3.39 mV (code 63 to 64), with 3.49 mV at 31 to 32 and
   3.62 mV at 15 to 16, every one the right way and near the mean step
   (single-strobe comparator bench on the same netlists, run folders under
   ``build/design``). rvt drivers were not measured on a transient.

Tail-fraction trim stops the trapezoidal benches
   The seven-bit trim that shares a clocked foot among 127 sram select fins
   runs on the comparator bench, which integrates with gear at 2 ps, but with
   1-fin select drivers the benches that hold the comparator and integrate
   with the trapezoidal rule stopped with "Timestep too small": ppdet_tb.sp
   at 596 ns of its tt run (``python3 -m tutla.spice benches/ppdet_tb.sp
   --corner tt``), and the model detector deck 122 ps after its strobe under
   both ``python3 benches/lane.py model --corner tt --jobs 1`` and ``signoff
   sim signoff/tutla.toml frontend --corner tt``. With the comparator bench
   switched to the trapezoidal rule, 5 of 6 decisions near the trip stopped
   about 100 ps after the edge, and the bare comparator without any trim
   stopped too once its integration capacitors were 12 fF (2 of 6). Cause:
   the 1-fin drivers, as far as can be told, not the rule. With each select
   line driven by fins in proportion to its switch (Select lines of the
   units drooped), the cell as installed at 5f28398 runs through its strobe
   in every trapezoidal bench that holds it: the model detector and
   comparator decks under ``python3 benches/lane.py model --corner tt --jobs
   1`` (every block bench ran, three front-end strobes checked against the
   trip, 343 CPU s), the 20 front-end decisions of ``python3
   benches/frontend.py --corner tt`` without a retry (513 CPU s), and
   ppdet_tb.sp at tt (gain 0.9967, in the pad stage of ``python3 -m
   tutla.strongarm_sweep --corner tt ... --pad`` at 1f8c0a6). The stops no
   longer keep the cell aside; its rounding does (next entries but one).

Trim nodes floated between strobes
   trimfoot and trimhelp had no device that set them while clk was low, so
   the trip depended on the time since the last strobe. At tt and code 0,
   10 ns after a strobe they sat at 0.535 V and 0.371 V and after 2,048 ns
   at 0.610 V and 0.504 V, and an input of 220 mV decided 0 on the late
   strobe and 1 on the first strobe after the operating point, which is a
   long rest (two strobes a rest apart, the first form of
   ``benches/strongarm_rest_tb.sp``, on the cell of 9280c6d, run folders
   under ``build/design``). The comparator bench missed it because its sweep took
   each decision on one strobe after the operating point and its other runs
   strobed every 10 ns, so no run compared the two, and calibration strobes
   once in 2 µs. Fix: a 1-fin clk-low precharge of trimfoot to vdd, as on the
   integration nodes, and a 1-fin clk-low device that holds trimhelp at vdd,
   so the diode between them carries nothing at rest. Both nodes then sit
   within 0.1 mV of vdd 10 ns after a strobe, and with the 2-fin lvt helper
   of that time the trip at code 0, tt, is 178.0 mV on one strobe after the
   operating point, 178.2 mV 10 ns after a strobe and 178.6 mV 2,048 ns
   after one (same deck and folders).

Foot reset cost the cover
   Starting every strobe with trimfoot at vdd delays the trim current, and
   with the 2-fin lvt helper below trimhelp the trip at code 0 fell to
   147.5 mV at ss-cold and 158.4 mV at ss-rc-low against the 160 mV cover
   (single-strobe comparator bench on the candidate cell with the reset,
   run folders under ``build/design``). Fix: the helper as 16 sram fins,
   which pull the diode's source and so trimfoot down faster at the edge
   and leak little while clk is low: 168.9 mV at ss-cold. A 4-fin and an
   8-fin lvt helper gave 160.9 and 171.4 mV, and an slvt foot 176.9 mV.

Tail-fraction cell broke the sequencer's rounding
   With the cell installed as the strongarm leaf (6cd72a6), the logic bench
   (``python3 benches/logic.py``, model) failed three of its cases: on the
   matched lines whose target lies at x.1 of a code at tt, ss and ff the
   logic loaded 17, 25 and 7 where the nearest code is 16, 24 and 6. The
   phase codes were 16 and 18, 24 and 26, and 6 and 8. The frontend bench at
   tt (30369d0, schematic against the model) failed its straddle the same
   way: phase codes 16 and 18, loaded 17, where pad P reads 1.74 mV above
   the reference (1.58 mV on the model), and ``make frontend-crossed``
   failed at ff-hot-low and ss-rc-low with phase codes 7 and 9, and 9 and
   11, the transistors agreeing with the model on every decision. Cause:
   the cell is symmetric, so codes 63 and 64 trip half a step either side
   of zero and the null leaves half a trim step of residue even without
   mismatch, about half a driver code at the pad. Each phase's code
   quantises its own threshold, moved by that residue with opposite signs,
   and the rounded-down mean of the two codes lies below the balance point
   only while the residue is smaller than the distance from the balance to
   the nearer whole code. The resistor trim passes those cases (signoff run
   of e0512ed), and its residue at the nominal corners was not measured
   here. The cell
   is therefore kept aside as ``cells/strongarm_tail.sch`` with its reset
   devices and sram drivers, and the resistor trim stays the strongarm
   leaf. Open (cmp-trim-step, crossed-straddle): the rounding needs
   information on the balance finer than a driver code, such as a residue
   well below a driver code or decisions at a shifted cmp_trim.

Operating point lost at ss-cold
   The first run of ``make strongarm-record`` with the installed cell (ca81db9)
   stopped at ss-cold on its first run at code 127, ``Transient op failed,
   timestep too small`` at 2 ps and again at 1 ps, with ngspice warning of a
   singular matrix at the latch (xcmp.hold), and the ff sweep ended at code
   120, the same way as far as can be told. Fix: 1 GΩ shunts
   (``rshunt=1e9``) in both comparator decks, as in the detector decks. The
   same ss-cold run then decides, and so do runs at ff and code 120.

Rest deck stopped at the first strobe at ff
   In the second run of ``make strongarm-record`` (1f8c0a6) the deck of two
   strobes a rest apart (``benches/strongarm_rest_tb.sp``, gear with a step
   guide at 2e11 rad/s) ended with "Timestep too small" at 0.514 ns, 14 ps
   into its first strobe, at ff and code 0, so the ff sweep stopped in its
   spacing check. At ss the same check did not bracket both spacings within
   a quarter trim step of the single strobe's trip and fell back to
   bisecting each spacing in that deck, more than 20 minutes of runs. The
   run was then stopped, before any record was written. Open: the deck
   needs the comparator bench's retry and a guide that holds the step at
   the strobe edge; the guide at 5e11 rad/s ran at tt in the design runs.

Logic
-----

Step ran one half period long
   The first sequencer counted halves up to {P, 1}, that is 2P + 1, so a step
   lasted 2H(P + 1/2) word clocks (2,560 in place of 2,048 at the defaults).
   The harness's step spacing showed it. Fix: the last half is 2P - 1.

Trim fingers unknown for one word clock after reset
   The fingers leave a register loaded from the decode of the next code, and
   that code came from registers still unknown on the edge that first saw the
   retimed reset. The Icarus reset test counted seven unknown bits. Fix: the
   next code is the reset code while reset is high.

Loaded code is not the nearest at ss
   With the crossing at 22.1 of a code at ss, the logic loads code 23, the
   stronger neighbour (``python3 benches/logic.py``, model). In the model at
   ss the pad swing meets the reference 0.95 of a code above the 50 ohm point
   (22.1 line: pad minus reference -0.19 mV at code 23, +3.45 mV at code 24),
   where refdiv's ratio is meant to add half a code. The phase codes (22 and
   25) sit symmetrically about that point, so the chopping works and the
   logic follows the protocol exactly, and a whole-code offset cannot remove
   a half-code shift. Fix: refdiv's replica branch from 23.8 kΩ to 23.9 kΩ
   (see Reference), after which the logic bench has no failed check.

Model
-----

Eye searched about the wrong phase
   The first eye search took one UI after the middle of the far-end step. On
   the 14 dB channel the step rises to 44 % within a UI and creeps to its dc
   value over microseconds, so its middle lies after the cursor's peak and
   every eye read negative (-102 mV at k = 5, tt). Fix: the search spans two UI
   either side of the step's middle and keeps the best phase, since only the
   right alignment of bits and samples opens an eye (118.7 mV at k = 5,
   ``python3 benches/lane.py model --corner tt``).

Model eye far above the lane's
   The first tt lane at the logic's code 14 and k = 5 (448 bits, 0 errors)
   had a far-end eye of 79.6 mV and 0.639 UI; the model said 118.4 mV at the
   same code and k, 49 % high. Putting 11 segments on main and 5 on post in
   the launch bench, as the lane holds them, brought it to 107 mV, and the
   near-end and far-end waveforms of the lane showed the rest: a transition's
   time depends on its direction and on whether a single bit came before it
   (a falling main transition after a single one is 12 ps early at tt), which
   one edge shape placed on the bit grid cannot follow. Fix: the launch bench
   measures a shift for each path, direction and run class, the superposition
   and the peak-distortion search use them, and the model gives 90.4 mV and
   0.646 UI there, 14 % high (89.1 mV on the lane's own bits, 12 %). The
   second tt lane, at the model's best k = 6 and the logic's code 14, gave
   102.56 mV and 0.810 UI in 448 bits without error, against the model's
   99.99 mV: 2.5 % (``signoff sim signoff/tutla.toml lane --corner tt``).

Segment sweep dominated by operating points
   The V-I sweep cost 0.55 CPU s a finger code however few pad points it held,
   because every new code restarts the operating point through gmin stepping.
   A code sweep in one dc analysis, binary or Gray-coded, failed to converge
   where a trim inverter flips. Fix: one segment only (its P and N legs are
   mirror images, checked on a direct run to 0.03 mV) and refdiv swept apart,
   about 35 s a corner.

Detector bench operating point
   Without a node shunt the five front ends' operating point converged through
   gmin stepping to a state far from steady state (vcm 0.29 V against
   0.17 V), which had not recovered by the read 106 ns later; with five front
   ends instead of six it failed outright. Fix: rshunt = 1 GΩ, about 0.2 mV of
   common droop on the held outputs.

Reference read in the window differed from dc
   Pad sources set at the reference's dc levels left the pad 1.2 to 1.5 mV off
   the reference in the bench, which read as a 2.8 mV detector offset. The
   expected reference came from an older refdiv, and the reference in the
   track window also sits 0.05 to 0.14 mV below its dc level (the detectors
   load it). Fix: the fit uses the pad and reference levels each front end
   held at the end of its windows, and the model applies the measured shift.

Launch at ss: main net does not follow 16 Gb/s
   ``signoff sim signoff/tutla.toml model --corner ss`` fails in the launch
   bench: for alternating bits the mux4 output (main, with the 96 wire loads
   of the 17-segment run and the pass gates of the segments) swings only
   between 0.13 and 0.39 V at ss, and the pads miss most of bits 33 to 47. The bench
   holds eight segments on main, fewer than the lane at k = 5 (eleven), so the
   lane at ss is expected to fail as well. Fix: the mux4 output buffer
   (Serialiser); the model bench at ss then gives an eye of 120.8 mV and
   0.836 UI at k = 5 (``python3 benches/lane.py model --corner ss``).

Model calibrated at a code the product never loads
   The model's own calibration loaded the mean of its two phase codes with no
   offset, while the RTL adds CAL_CONFIG's table entry, so the model rows, the
   best k, the eye centre and the wake samples were taken at code 14 at tt,
   23 at ss and 4 at ff against the RTL's 18, 26 and 8. Fix: the model
   applies the product's generated offset table as the RTL does, and the
   model bench checks its code against the RTL's on the same decision table
   (``python3 benches/lane.py model --corner C``, model). At ss the eye moved
   from 121.47 to 125.82 mV, best k stayed 5 and the centre did not move.

Eye search missed the eye on a lossier line
   The eye search spanned two UI either side of the far-end step's middle.
   On the tt line's transfer squared the eyes at k = 4 to 7 were read at the
   wrong alignment, and at k = 0 to 3 the peak-distortion search was handed
   an empty phase slice and raised a numpy error, so best k failed. Fix: the
   search spans two UI either side of the phases where the one-UI pulse
   response is at least half its peak, a closed eye is a height at or below
   zero, and best k takes the least-closed k when every eye is closed (k = 7,
   21.5 mV, 4.36 UI before the step's middle on the squared line). A
   fractional power of the complex transfer gave no usable lossier line,
   because its phase wraps, so the unit tests use a synthetic skin-loss line.

Source stepping lost the operating point at ss
   ``.options noopiter gminsteps=0`` halved the model's DC sweep at tt and ff
   (37.1 to 15.9 and 47.1 to 24.5 CPU s, currents within 0.08 %, codes and
   eye unchanged), but at ss it found no operating point at finger code 12
   (node xhigh.selb), nor did the transient fallback. ``.options gminsteps=0``
   failed at 20 codes, ``srcsteps=20`` at every code, and one nested sweep
   over code and pad voltage fell back to gmin stepping 124 times at ss and
   failed at tt. Fix: source stepping at tt and ff only; ss keeps gmin
   stepping, which costs 23 CPU s there. Source stepping in the detector and
   comparator decks saved nothing and was not kept.

Impedance after calibration
---------------------------

Driver sweep across codes fell back to gmin stepping
   The seed's 16 segments in both data states, with the replica and refdiv (34
   segment instances), were first swept in one dc analysis per code, then in
   one nested dc sweep with the code as the outer source through B-source
   plateaus. Every change of code flips trim inverters, and without voltage
   limiting in the model the Newton step from the previous point failed each
   time, so each code cost a dynamic gmin stepping: 583 CPU s for 32 codes
   with 5 pad points, and 337 CPU s for 8 codes with quarter-code sub-steps.
   Fix: one operating point per code with ``.options noopiter gminsteps=0``
   (source stepping, 0.8 s for 16 segments against 3.0 s with gmin stepping),
   a leg taken as a straight line through its simulated point with the nominal
   slope, and only the nominal crossing's code and four either side simulated.

Source stepping alone failed on some seeds
   In the first 16-seed run at tt (``benches/zcal.py --corner tt --jobs 3``)
   source stepping and the transient operating point after it failed at one
   code of seeds 2 and 3, and seed 11 hung in the transient operating point for
   more than 9 minutes. A deck whose operating point fails, or that runs past
   a time-out, now runs again in ngspice's own order, but seed 11 also failed
   there at code 12: dynamic and true gmin stepping, source stepping and the
   transient operating point all failed, and the transient hung. Fix:
   ``rshunt=1e9`` with source stepping; seed 11 then converged at every code in
   about 5 s a code. The shunt moves a leg current by under 1 µA in 3 mA.

Quasi-static transient for the driver
   A transient that stepped the code and the pads from one operating point
   took 24.5 CPU s for 8 codes (219 time points of 1,800 devices) and the
   pad currents were still settling by 1e-6 A 100 ps after a step. Fix: as
   above.

Four states in one operating point
   The impedance deck with the four states (aligned and de-emphasised, both
   levels) as four copies of the 16 segments and four channels took 49 CPU s
   for its one operating point. Fix: one deck a state, 4 CPU s each.

Nominal model fails at ff with the changed segment
   With the segment's new post path in the working tree, model_dc's operating
   point fails at three finger codes at ff (dynamic and true gmin stepping,
   source stepping and the transient operating point all fail, and so does
   source stepping from the start), so
   ``make offset-table`` and every bench that measures the model's blocks stop
   at ff. The legs of the segment are unchanged. Fix: rshunt in model_dc
   (see Operating points lost with the new pre-driver, under Simulation).

Seed detector bench stalled at the strobe at ff
   ``benches/zcal.py --corner ff --jobs 3`` stopped at seed 5: the detector
   bench on the seed's copies ended with "Timestep too small" at 106.1 ns, 0.1
   ns into the strobe (the nominal bench at ff runs). Fix: a seed's detector
   bench that ends so runs again with a 0.1 ns maximum step and the step guide
   at 2e11 rad/s, as in the comparator bench; seed 5 then ran in 110 CPU s.

Seed decks switched method on wall time
   The seed decks ran source stepping and, after 200 s of wall time or a
   failure, ngspice's own order, so the method depended on the machine's
   load, and outlier seeds cost four times the median (ff seed 16: 505 CPU s
   in its driver deck). ``optran 1 0 1 0 0 0`` under Sparse 1.3 converged
   that deck in 111 s but slowed the ordinary seeds (ff seed 2: 72 against
   22 s), mostly reordering the matrix after singular first iterations, and
   KLU's source stepping alone missed points (2 of 9 codes at ff seed 9).
   Fix: the bounded order under KLU, and only the points whose operating
   point failed once more under Sparse 1.3; no method is chosen by time.
   With the driver simulated only at the codes where a seed's decisions
   turn and the seed's detector bench stopped at the read, zcal cost 1,406,
   1,273 and 1,510 CPU s at tt, ss and ff against 1,895, 1,735 and 2,764 on
   the same machine, with every seed's codes unchanged and the extremes
   within 0.04 Ω (``python3 benches/zcal.py --corner C --jobs 3``,
   schematic). The one move, tt seed 10's de-emphasised low leg (51.259 to
   51.221 Ω), was an error of the old run: its first sweep point had landed
   on an operating point 38 mV low (50.744 and 51.187 Ω at reltol 1e-4).
   Tried and not kept: one DC sweep across codes (E sources failed, B
   sources cost 2.7 times the iterations and failed at ff seeds 2 and 16),
   nodesets from the centre code (no gain), a 2 ns largest step in the
   detector bench (9 % fewer iterations), one comparator instance a run
   (a third of the cost, but the shared strobe inverter's load moved the
   trips), three front ends with the nominal gain and common mode (up to
   8 µV at the input against a smallest decision margin of 9 µV), and
   reltol 1e-6 in the zout decks (no operating point).

Crossed corners
---------------

Each entry is a case of ``make crossed-corners`` (schematic, doc/records/crossed_corners.txt) that misses one of
the block's own limits at a crossing of the corners that the specification's ranges allow. The crossings are ss at
0 °C (ss-cold), ff at 100 °C and 0.665 V (ff-hot-low), ss with rscale and cscale 0.85 (ss-rc-low) and ff with
rscale and cscale 1.15 (ff-rc-high). No design was changed, so no attempt is recorded yet. Each case has its own
make target (``make crossed-BLOCK-CROSSING``).

Trim steps above the budget's 1.4 Ω
   At ss-cold the step into the band (code 18 to 19, 56.49 to 54.87 Ω) is 1.61 Ω, and at ff-rc-high the step
   beside the crossing (code 16 to 17, 51.81 to 50.25 Ω) is 1.55 Ω, against the 1.4 Ω that the impedance budget
   carries (``make crossed-segment-ss-cold``, ``make crossed-segment-ff-rc-high``). Cause: the decode table is
   chosen on the tt, ss and ff sweeps only, and a crossing puts the band on other fingers (crossing at code 22.8
   and 17.2). Reach and spare codes hold (4 strong spare codes at ss-cold, the fewest).

Reference shift negative at ff-hot-low
   The reference's shift above VDD/2 at the crossing (code 8.5) is −0.87 mV, −0.33 of a 2.64 mV code, against
   0.1 to 0.9 of a code (``make crossed-refdiv-ff-hot-low``; −1.30 mV at replica code 6, +0.41 mV at code 16).
   Cause, as far as can be told: the shift is set by the ratio of resistors that scale against a replica and rail
   switches that do not; at rscale 0.85 and with the hot, low-supply ff devices the non-scaling part outweighs
   the ratio's raise. The locked ff corner already sits at only 0.26 of a code (refdiv-shift).

Detector droop above 1 mV on ff
   The held levels drooped 1.73 mV (ff-hot-low) and 1.08 mV (ff-rc-high) over a 2,048 ns step, against 1 mV
   (``python3 -m tutla.crossed ppdet --crossing ff-hot-low``, and ``--crossing ff-rc-high``). The locked ff
   corner read 1.49 mV then. The architecture sets the limit at ss and 100 °C, which reads
   0.94 mV even with cscale 0.85, but the leakage of the hold switches is largest on ff devices when hot. The two
   detectors droop alike (0.21 mV apart at ff-hot-low), so the decision moves far less than the droop. Fixed by
   the hold switches of Droop above 1 mV on hot ff devices (Detectors). Read against vcm, the same commands give
   0.48 mV at ff-hot-low and 0.32 mV at ff-rc-high (doc/records/ppdet.txt, revision 4434344), so both cases have
   left the list of misses.

Comparator trim step above two driver codes
   Referred to the pad, the StrongARM's largest trim step (code 31 to 32) is 9.88 mV at ss-rc-low and 7.69 mV at
   ff-hot-low, against two driver codes of 5.26 and 5.27 mV at the crossing (``make crossed-strongarm-ss-rc-low``,
   ``make crossed-strongarm-ff-hot-low``). Causes: the push-pull resistor trim's step grows as rscale falls
   (9.72 mV at the comparator at rscale 0.85 against 7.35 mV at the locked ss corner), and at both crossings the
   crossing falls on small driver steps (2.63 and 2.64 mV a code). The locked ss corner already misses by 0.2 mV
   (cmp-trim-step).

Comparator offset cover below 4σ at ff-rc-high
   The trim covers ±151.2 mV at ff-rc-high against the 160 mV (4σ of 40 mV) it must cover
   (``make crossed-strongarm-ff-rc-high``). Cause: the resistor trim's range falls with rscale; 196 mV at the
   locked ff corner (rscale 0.85) scaled by 0.85/1.15 is 145 mV.

Front end does not straddle at ff-hot-low
   The transistor front end agrees with the model (every decision the model's, chopped threshold 0.08 mV from
   the model's), but the logic's phase codes on the model are 4 and 8, four codes apart where three is usual, and
   their mean (code 6) already reads 0.36 mV above the reference, so the averaged code and its upper neighbour do
   not straddle the crossing (``make crossed-frontend-ff-hot-low``). Cause, as far as can be told: the phase
   thresholds (±3.9 mV, the offset null's residue of a 7.7 mV trim step) span more than a driver code (2.3 to
   2.7 mV) either side, and the reference's shift is negative here (previous entry), so whole-code rounding of
   the two phases lands on the stronger side.

refdiv bench stops with the changed segment
   The record's segment and refdiv cases ran on the segment netlisted before the pre-driver change of 13:47 UTC
   (the mux and front-end cases ran after it). Rerun on the changed netlist
   (``python3 -m tutla.crossed segment refdiv --out build/runs/X/crossed_new_segment``), the segment figures agree
   (leg at code 0 within 0.09 Ω, every other figure the same) and refdiv agrees within 0.002 of a code, but refdiv
   at ff-rc-high stops with "Timestep too small" at 10.01 ns on node main_fast, the first square-wave edge into
   the replica (``make crossed-refdiv-ff-rc-high``). The locked corners do the same: ``python3 -m tutla.spice
   benches/refdiv_tb.sp --corner ff`` and ``--corner tt`` stop there too, and ss runs. Fix: rshunt in the deck
   (see Operating points lost with the new pre-driver, under Simulation).

De-emphasis bench
-----------------

First edge lost at large k
   The near-pad edges were first found with a hysteresis of a fifth of the
   largest level, starting with no state. At k = 7 the settled lead sits at an
   eighth of the transition level, so it never passed the threshold, the first
   rising edge went uncounted and the edges no longer followed the sent bits
   (``python3 benches/driver.py deemph --corner ss --code 23 --k 7``). It passed
   only where a start-up glitch happened to set the state. Fix: the hysteresis
   starts in the state of the lead bit.

Serialiser repeated the last half word
   Once the stepped sources stop, each mux2 keeps alternating between its held
   inputs, so the line repeated the last half word (0xf0) and showed edges that
   the pattern did not hold. Fix: the pattern ends with a whole constant half
   word.

Transition level depends on the time step
   At ss and k = 0 the largest step error read −0.300, −0.323 and −0.344 dB at
   a maximum step of 1, 2 and 3 ps, because the trapezoidal rule rounds the
   edge's tail at the transition bit's centre. The bench keeps the lane's 2 ps,
   which reads about 0.02 dB pessimistic and costs half of a 1 ps run.

Logic flow
----------

Sequencer missed 1 GHz at the slow corner on regular-threshold cells
   With every cell regular-threshold (the flow's default), the routed logic
   had a worst setup slack of −335 ps at the slow corner (0.63 V, 100 °C)
   and 56 failing endpoints, all in clk_word. The path runs from CAL_CONFIG's
   half period through the subtraction for the last tick, the tick
   comparison, read_point, the sequencer's next state and code_next, and
   through the trim decode table into trim_fingers: 1,458 ps against 1,123 ps
   available after the clock tree (``flow/run.sh`` with a placeholder
   serialiser window, flow reports 4_cts_final.rpt and 6_finish.rpt). That
   run repaired without the derate after synthesis (next entry). Fix: the
   flow loads the super-low threshold libraries beside the regular ones
   (ASAP7_USE_VT = RVT SLVT), so that synthesis and timing repair can use
   the faster cells on the long paths: +52 ps setup at the slow corner and
   +16 ps hold at the fast corner, both with the 5 % derate, with 244 of
   1,873 cells super-low (``signoff sim signoff/tutla.toml flow``). Adding
   the low threshold as well gave +50 ps and cost about 2 more minutes of
   library loading. A change in the RTL would remove the path itself:
   last_tick and track_start depend only on registers, so they can be
   registered, and read_point can be taken from the tick one clock early.

Flow dropped the derate after synthesis
   The stock flow writes the SDC back after each step, and the written SDC
   has no set_timing_derate, so every repair after synthesis ran without the
   5 % derate. Fix: the derate is set again in the file that every step
   sources for the layer RC (LAYER_PARASITICS_FILE, flow/derate.tcl), and
   the timing of each corner reads the project's own SDC.

One OpenROAD session moved the placement
   To stop each step reloading both corners' Liberty (about 9 s each, 16
   times), every step from synthesis to extraction ran in one session. The
   design matched the stock flow up to pin placement and differed from global
   placement on: still legal, but +56.7 ps setup and +17.8 ps hold against
   +52.1 and +16.4. Global placement changes when the floorplan ran earlier in
   the same session, and detailed route when global route did (a few wires
   moved by 36 nm). Fix: three sessions, split after the floorplan and before
   detailed route (``flow/steps.tcl``), whose every .odb equals the stock
   flow's, one thread, and nothing after detailed route but extraction: 391
   against 650 CPU s with the same figures (``python3 benches/flow.py``).

Simulation
----------

xschem read the passive value and scale as one token
   The resistor and capacitor symbols netlisted every value as a bare ``{``,
   because xschem 3.4.7 reads ``@value*rscale`` as one attribute name. Fix: a
   space before the ``*``.

Kit cells with extracted parasitics stalled the start
   The kit's SPICE view of the driver inverters carries resistors of a few ohms
   on attofarads, and a transient started from zero stalled on their internal
   nodes. Fix: bench drivers are taken from the kit's CDL view, in the port
   order of its SPICE view.

Operating point of the whole slice
   The operating point of tutla_tx with its drivers does not converge (gmin and
   source stepping both fail). Fix: every lane and calibration run starts from
   zero (uic) with the supply ramped over 100 ps.

Time step collapses on a kicked node
   BSIM-CMG through OSDI has no voltage limiting, so a gate node held low by an
   NMOS at zero Vds and kicked below ground by a clock makes Newton diverge at
   time steps above about 3 ps ("Timestep too small"). Fix: the lane runs with
   a 2 ps maximum step, and the calibration runs, which need large steps where
   nothing moves, hold the step to 2 ps with a guide source only near edges.

Operating points lost with the new pre-driver
   With the segment's tristate select, model_dc's operating point failed at
   finger codes 30, 67 and 74 at ff (gmin stepping, source stepping and the
   transient operating point all failed, from a fresh start too), and
   benches/refdiv_tb.sp stopped with "Timestep too small" at the first edge
   into the replica at tt and ff. Starting the sweep from mid-rail, raising
   the iteration limits and source stepping from the start did not help, and
   source stepping at every point ran past 20 minutes. Fix: ``.options
   rshunt=1e9`` in both decks, which finds every point in 60 CPU s at ff
   and moves the segment's currents by 0.8 µA at most (0.05 %); refdiv's
   shift at code 16 reads 2.058 mV at tt, as before.

Transistor calibration of the whole slice is too slow
   Each calibration decision simulates one warm-up half period and one whole
   period of the 256 ns square wave (about 0.8 µs) through tutla_tx and the
   channel, with the serialiser clocks running only in a burst at each edge.
   Three attempts are recorded. With a 4 ns maximum step the run stalled at
   the first kicked node. With damping (xmu 0.3) and a tighter charge
   tolerance it ran more than 11 CPU minutes without finishing one decision.
   With a guide source that holds the step to 2 ps only near edges, one
   decision ran more than 25 CPU minutes (about 6,000 guided points at about
   80 ms each for some 1,600 BSIM-CMG devices), and the offset null, whose 64
   strobes each need a guided window, did not finish either. Cause: the cost
   of a time point of the whole slice. Fix: calibration is trained on the
   model, with the sequencer RTL deciding on the model's comparator, and the
   transistor front end is checked decision by decision where the model's
   decisions come from (``benches/frontend.py``, about 14 CPU s a decision).
   The whole-slice run stays as ``make calibration`` and has not been run to
   its end.

Operating point of the front end
   One decision of the front end (16 segments with m = 16, replica, refdiv,
   chopper, both detectors and the StrongARM) took its operating point from
   dynamic gmin stepping, about 3,000 Newton iterations, in one run, and in
   the next, with the load 2 mΩ apart, gmin stepping, source stepping and
   the transient operating point all failed. Larger iteration limits and
   more gmin or source steps did not help. Fix: every decision starts from
   zero with the supply ramped over 100 ps and reset high for 300 ns, five
   time constants of vcm; a decision then costs about 14 CPU s at tt.

refdiv bench too slow
   With four replica and divider pairs the refdiv bench's 5 ps print step,
   which ngspice also takes as the largest time step, ran more than 30 CPU
   minutes. Fix: a 0.5 ns largest step with a guide source near the edges
   and ``method=trap chgtol=1e-16``, under a minute.

Lane too slow for CI
   With junction areas, the main and post wire loads and the stop time
   extended by the line's delay, the tt lane cost about 2,270 CPU s for 456
   driven bits, so three lanes and their model runs would not fit CI's 30
   minutes. Fix: the lane's driver is written as two instances, 16 − k and k
   copies of the segment with the count on every device line, which is exact
   without mismatch (``make lane-pair`` compares it with the 16 instances on
   a short run), and 320 bits are driven.

Two threads wrote the same .spiceinit
   In a fresh clone the model bench stopped before its first deck with
   ``FileNotFoundError`` on ``build/spice/.spiceinit.PID``: the block benches
   start side by side in threads of one process, each wrote the spare file
   under the process's number, and the first rename took the other's file.
   Fix: the spare file carries the thread's number too (tutla/spice.py), with
   a test that starts eight threads at once twenty times.
