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
   of a time point of the whole slice. Not fixed: the lane in signoff loads
   the code whose DC impedance is nearest 50 Ω, and the calibration stays
   open. Next to try: one long run that keeps the line in steady state and
   takes every decision in ngspice's control loop, and fewer guided windows.

