# TUTLA

TUTLA is the transmit slice of a display-link PHY on the ASAP7 predictive FinFET kit at 0.7 V. It sends 16 Gb/s NRZ (with an 8 Gb/s mode that repeats each bit in logic) through a quarter-rate serialiser and a source-series-terminated driver of 16 segments with a one-tap post-cursor FIR, over a 2 m twinax. Before data it calibrates its own output impedance against the attached line: a slow square wave drives the pad, two matched peak-to-peak detectors read pad P and a reference taken from an unloaded replica segment, and a chopped StrongARM comparator decides which swing is larger while the logic steps a 5-bit trim common to all segments.

```
 PRBS7 -> word + post word -> 16:8 (RTL, 2 GHz) -8+8-> 4 x mux2 (2 GHz) -4+4-> mux4 (4 x 4 GHz) -> main, post
                                                                                 |
                                    16 segments (main or inverted post, trim) -> pad P/N -> twinax -> far-end pad, 50 ohm/leg
                                                                                 |
        replica segment -> refdiv (ratio to VDD/2) -> ref --+     pad P --+
                                              chopper (track window) -> ppdet A, ppdet B (p-p to vcm) -> StrongARM -> cmp_out
```

The leaf cells are xschem schematics in `cells/`. The analog top `spice/tutla_tx.sp` is hand-written SPICE above them. The channel (`channel/`) and the kit-cell drivers are bench parts. The logic is SystemVerilog in `rtl/`. The benches, measurements and the Icarus harness are Python in `benches/` and `tutla/`, and the pulse-response model is the package `tutla_model/`. The calibration is trained on the model: the sequencer RTL calibrates against the model's comparator at the corner, the transistor lane runs at the code that it finds, and the transistor front end is checked decision by decision against the model.

## Results

Each row of the specification with the figure that the project has for it. "Schematic" means transistors from the xschem netlists in ngspice (nothing analog is drawn on ASAP7); "model" means the Python model of `tutla_model/`, whose parameters come from block benches run on the same netlists at the same corner; "logic" means the sequencer RTL under Icarus with its loops closed around the model. The lane figures come from `python3 benches/lane.py lane --corner C`, the command that signoff runs as bench `lane`: the model's block benches, the RTL's calibration on the model, then PRBS7 through the transistor lane at the code that the RTL loaded and the model's best k. Only a SIGNOFF PASS from `signoff run signoff/tutla.toml` is signed off; every row that is not met stands in `signoff/pending` with its reason. Every figure in the table comes from one whole signoff run at revision 0bc0ee9 (CI's `.ci/run` on a clean clone, SIGNOFF OPEN: only rows of signoff/pending fail), recorded with every figure that each bench printed in doc/records/signoff_figures.txt by `make signoff-figures`. The commits after 0bc0ee9 change documents, records and a reader of `make ci-cost` only.

| Row | Limit | Figure | Status | Source |
|---|---|---|---|---|
| prbs_typical, prbs_typical_bits | 0 errors in at least 254 bits at tt | 0 errors in 272 bits | met | schematic |
| prbs, prbs_bits | 0 errors in at least 254 bits, every corner | 0 in 272 at tt, ss and ff | met | schematic |
| eye_height | at least 40 mV at ss | 120.17 mV (tt 133.74, ff 141.74) | met | schematic |
| eye_width | at least 0.45 UI at ss | 0.859 UI (tt 0.854, ff 0.853) | met | schematic |
| model_agreement | within 20 % | 1.88 % (tt), 0.27 % (ss), 2.38 % (ff) | met | model against schematic |
| model_eye_height | at least 40 mV | 136.3 mV (tt), 120.5 mV (ss), 145.1 mV (ff), at the logic's codes 16, 25 and 7 | met | model |
| model_eye_width | at least 0.45 UI | 0.860 UI (tt), 0.845 UI (ss), 0.858 UI (ff) | met | model |
| peak_distortion_voltage, peak_distortion_timing | printed (stretch) | 71.3 mV, 0.576 UI (tt); 57.7 mV, 0.549 UI (ss); 77.4 mV, 0.575 UI (ff) | printed | model |
| error_rate_estimate | at most 1e-12 (stretch) | 10^-387 (tt), 10^-341 (ss), 10^-362 (ff), an estimate with 1 mV rms noise and 1 ps rms random jitter | printed | model |
| logic_failures | 0 | 0 | met | logic |
| open_line_timeout | at least 1 | 1 | met | logic |
| reset_unknowns | 0 | 0 output bits unknown in 14,161 samples | met | logic |
| wake_full_rate, wake_half_rate | at most 64 word clocks | 14 and 14 | met | logic |
| zout_low, zout_high, zout_seeds | 45 to 55 Ω after calibration, 16 seeds | 49.76 to 49.97 Ω (tt), 49.01 to 49.55 Ω (ss), 49.75 to 50.02 Ω (ff), 16 seeds each; 49.33 to 50.62 Ω at the four crossings (doc/records/zcal_crossed.txt) | met | schematic, with mismatch |
| deemphasis_range, deemphasis_error | 8.5 dB, ±0.5 dB at ss | 17.89 dB at k = 7, worst error 0.271 dB (k = 0) | met | schematic |
| launch_swing | 0.38 Vppd at ss | 0.671 Vppd | met | schematic |
| energy | at most 0.6 pJ/bit at tt | 0.388 pJ/bit (driver 0.373, serialiser 0.012, clock buffers 0.003, idle replica 0.000) over 127 bits in 8 windows | met | schematic |
| flow_setup_slack, flow_hold_slack, flow_violations | no negative slack at the slow and fast corners with a 5% derate, no route violation | +38.0 ps setup (slow), +15.6 ps hold (fast), 0 violations | met | routed logic, OpenROAD |

The lane drives 288 bits a run. The first 16 are warm-up and are not counted, and the stop time carries every driven bit across the line, so 272 bits are compared at the far-end pad; over 304 bits the eye at ss was the same as over 272 on the segment before the linear legs. No transient noise is simulated, so these runs show no error rate. The lane's driver is written as two segment instances of 16 − k and k copies (exact without mismatch; `make lane-pair` compares it with the 16 instances), and a lane bench costs 985 to 1,020 CPU s a corner, of which the model's block benches take about 170 s (doc/records/ci_cost.txt). The error rate of the model is an estimate over the 508-bit PRBS7 period at its best phase, and shows only that the eye is wide against 1 mV of noise and 1 ps of jitter.

### Calibration at each corner

The sequencer nulls the comparator's offset in the chopper's zero state, steps each chopper phase down from code 31, and loads the mean of the two phase codes rounded down plus the offset of CAL_CONFIG's table for that mean's quarter of the range. Calibration matches the large-signal ratio V/I in the track window, while the data-mode impedance is the slope dV/dI into the line's dc load, the mean of the aligned and the de-emphasised (k = 5) states. `make offset-table` finds that correction on the model at the seven PVT points (doc/records/offset_table.txt, revision 2fda2b8): +1.76 to +2.09 Ω. Its common part, +1.92 Ω or 6.40 mV of pad swing, is carried by refdiv's ratio (ref swings 0.521 of the replica's swing about VDD/2), which acts in ohms at every point, and what is left differs between the points by at most 0.28 Ω, a third of a code, so the table is zero (reset value 0x0000). These are the codes that the RTL found on the model in the lane bench, with the leg impedance at that code from the model's DC sweep of one segment (slope, aligned state, schematic), from the signoff run of doc/records/signoff_figures.txt. The model's own calibration loads the same code, and the model and lane benches fail where the two differ. The last column is the code at which pad P's swing on the matched line is half its open-circuit swing. refdiv's ratio puts the reference half a code and the common offset above that, so the comparator balances about two codes higher and the loaded code follows it.

| Corner | code0 | code1 | cmp_trim | Loaded code | zout P high | zout N low | Half-swing code on the matched line |
|---|---|---|---|---|---|---|---|
| tt | 15 | 18 | 64 | 16 | 49.79 Ω | 49.93 Ω | 14.15 |
| ss | 24 | 26 | 64 | 25 | 49.43 Ω | 49.05 Ω | 22.50 |
| ff | 6 | 9 | 64 | 7 | 49.77 Ω | 50.01 Ω | 5.04 |

The impedance rows come from the zcal bench (`python3 benches/zcal.py --corner C`, schematic): 16 fixed seeds (1 to 16) of delvtrand with σ = 15 mV on every device of the 16 segments, the replica, refdiv, chopper, both detectors and the StrongARM; each seed's block benches give its model, the RTL calibrates on it, and dV/dI of both legs at both levels in the aligned and the de-emphasised state at the best k is measured on that seed's transistors at the loaded code. Every seed ended with cal_done at every corner, on code 16 at tt, 25 at ss and 7 at ff. With linear legs the de-emphasised state reads −0.06 to +0.32 Ω from the aligned one, and at one code the seeds span at most 0.51 Ω with both states and legs; a seed that loads the next code moves by one step. A seed simulates its driver only at the codes where its decisions turn, and its operating points are found in a bounded order with a retry only of the points that failed (tutla_model/README.md, Mismatch seeds); the bench costs 1,575 to 1,955 CPU s a corner with three seeds side by side (doc/records/ci_cost.txt).

The frontend bench (`python3 benches/frontend.py --corner C`, schematic against the model) confirms the decisions on transistors: ±5 mV of pad swing about the reference flips the comparator in both chopper phases, the chopped mean of the bisected thresholds lies within ±1.7 mV of the model's, the decisions at the averaged code and its upper neighbour straddle the crossing as the model says, and an open line reads above at code 0.

The front end's own limits at the seven PVT points are in the datasheet (Calibration front end at the seven PVT points). Read on each held swing against vcm, the detectors droop 0.11 to 0.48 mV over a step and settle 97.7 to 98.6 % in a track window (`make ppdet-record`, doc/records/ppdet.txt, schematic), and the crossed bench's droop deck reads 0.11 to 0.49 mV at the four crossings on the model. Judged against pad P at the loaded code with the 16 segments into the line's dc load (`make refdiv-record`, doc/records/refdiv.txt, schematic), the reference lies −0.30 to +0.30 of a code from the design's, outside a quarter code at ff-hot-low and ff-rc-high. The StrongARM's 7-bit trim in use is resistor-fed, and its step at the pad exceeds two driver codes at ff-hot-low and ss-rc-low on the model. The tail-fraction trim of the architecture, now with clk-low resets of its shared foot and helper node and sram select drivers, runs through its strobe in the trapezoidal benches and met the step and the 160 mV cover at the four crossings in the crossed bench, but it is symmetric about codes 63 and 64, so the null leaves half a trim step of residue even without mismatch, and installed it failed three nearest-code cases of the logic bench and the front end's straddle at tt. It is kept aside as cells/strongarm_tail.sch (doc/failures.rst, Comparator). `make frontend-crossed` runs the straddle check on transistors at ff-hot-low and ss-rc-low (doc/records/frontend_crossed.txt, revision 8ee0505): it holds at ff-hot-low and fails at ss-rc-low, where the averaged code reads 0.38 mV above the reference. What is missed stands in signoff/pending.

### Driver

Each pad of a segment has a 128-fin PMOS and a 96-fin NMOS data switch that drive one node from the rails, then a linear trim bank (an 848 Ω base and seven binary fingers of 51.8 kΩ down to 809 Ω, each behind a transmission gate at 5 to 10 % of its finger) and a 200 Ω resistor to the pad, so the trim moves resistance alone and the leg's only nonlinear part is its data switch at its rail. The data segments carry no power-down device, and the replica is a cell of its own with power-down devices at its rails and an input that is grounded while cal_en is low (cells/replica.sch). Each data switch has a drive stage of its own, skewed so that the switch turns off fast (12 fins on the PMOS gate, 10 on the NMOS gate) and on slowly (4 fins), so the pull-up is off before the pull-down turns on and the other way round. The trim inverters are sized with their fingers. The segment has 78 devices and 1,377 fins. One segment toggling at 16 Gb/s takes 19.4 fJ a transition against 28.3 fJ with one shared stage (`make bench-segment_toggle`, schematic, tt), and trimb5 moves 35 mV peak to peak under its 46-fin gate against 131 mV. Two earlier layouts of the bank and a first break-before-make sizing that slowed the edge failed (doc/failures.rst, Driver), and the datasheet gives the structure and the impedance budget term by term.

`make return-loss` runs an AC deck of the 16 segments at tt's loaded code in the aligned state with the pads' 200 fF (doc/records/return_loss.txt, doc/plots/return_loss.png, schematic). The differential return loss is 10.82 dB at 8 GHz against 12.26 dB for an ideal 50 Ω with 200 fF a leg, and 5.99 dB at 16 GHz.

![return loss](doc/plots/return_loss.png)

The de-emphasis and swing benches (`python3 benches/driver.py deemph|swing --corner ss`) drive the serialiser and the driver into 200 fF and 50 Ω a leg to a decoupled centre tap and read the transition bit and the settled last bit of runs of four and five at their centres (datasheet, De-emphasis, which also says why an average over every de-emphasised bit fails at k = 7). The error at every k (−0.17 to −0.27 dB) is the transition bit reaching about 97 % of its level at its centre; the break-before-make drive stages slow the edge a little (0.199 dB at k = 0 before them). The energy bench (`python3 benches/energy.py --corner tt`) runs PRBS7 at k = 5 into the near-end load of the matched line with the detectors off, each group on its own supply. All three run at the code that the logic loads after calibrating on the model, as the lane does (25 at ss, 16 at tt), deemph and swing from the calibration-only block set and energy from the whole set, which it needs for the best k; the figures here come from the signoff run of doc/records/signoff_figures.txt. The segment_paths bench (`python3 benches/segment_paths.py --corner C`) crosses one edge through a main and a post segment: post lands within 0.32 ps of main and pad P within 2.26 ps of pad N at tt, ss and ff (the project's rows segment_post_skew_* and segment_leg_skew_*, limit ±3 ps). On transistors at ss (`make best-k-ss`, on the segment before the linear legs and before the offset table, code 23) the eye is 115.1 mV and 0.857 UI at the model's best k = 5, against 86.4 mV and 0.705 UI at k = 4 and 108.1 mV and 0.822 UI at k = 6 (doc/records/best_k_ss.txt).

### The seven PVT points

The specification's ranges (0.7 V ±5 %, 0 to 100 °C, passives ±15 % independent of the transistors) hold four points that the locked corners do not: ss at 0 °C (ss-cold), ff at 100 °C and 0.665 V (ff-hot-low), and ss and ff with the passives at the other end of their spread (ss-rc-low, ff-rc-high), defined in tutla/crossed.py. The trim decode (`make trim-table`) and the code offset (`make offset-table`) are derived over all seven. The impedance after calibration over the 16 seeds at the crossings comes from `make zcal-crossed`, which runs the zcal bench with each crossing's own header (doc/records/zcal_crossed.txt, schematic with mismatch, revision 5e241cf with only documents and signoff/pending changed), and at the locked corners from the signoff run:

| Point | zout min | zout max | Loaded code | Run |
|---|---|---|---|---|
| tt | 49.76 Ω | 49.97 Ω | 16 on every seed | signoff run, bench zcal |
| ss | 49.01 Ω | 49.52 Ω | 25 on every seed | signoff run, bench zcal |
| ff | 49.75 Ω | 50.02 Ω | 7 on every seed | signoff run, bench zcal |
| ss-cold | 49.43 Ω | 49.63 Ω | 24 on every seed | make zcal-crossed |
| ff-hot-low | 49.61 Ω | 50.62 Ω | 7 on 10 seeds, 8 on 6 | make zcal-crossed |
| ss-rc-low | 49.33 Ω | 49.85 Ω | 10 on every seed | make zcal-crossed |
| ff-rc-high | 49.49 Ω | 49.87 Ω | 22 on every seed | make zcal-crossed |

Every seed ended with cal_done at every point, and the limit is 45 to 55 Ω. In CI the crossed bench (`python3 benches/crossed.py`, about 415 CPU s) holds the four crossings on the nominal model: it measures the calibration-only blocks at each crossing, has the RTL calibrate on them with no residue and with one comparator trim step of residue planted in each sense, and takes dV/dI of the legs at both levels, aligned and at k = 5. The project's rows crossed_*_zout_low and _high hold 47 to 53 Ω, the budget's share for the systematic terms, and it reads 49.36 to 50.61 Ω. The budget's terms against their figures are in the datasheet (Impedance budget).

`make crossed-corners` runs each block's shortest bench once at the four crossings (doc/records/crossed_corners.txt, schematic, revision abd153f, before the linear legs, so its segment and refdiv rows no longer describe the design). Its detector droop at ff (up to 1.73 mV) was read against ground and counts vcm's recovery; read against vcm it is under 0.5 mV. The StrongARM's trim step and cover, and the front end's straddle at ff-hot-low, miss the design's own limits there and are listed in signoff/pending.

### Wire loads doubled

On ASAP7 nothing analog is drawn, so doubling the wire load stands in for layout. `make wire-loads` runs the lane at ss, zcal at tt, ss and ff over the same 16 seeds, and the energy bench at tt, each at the corners' own 0.15 fF a local net and again with cwire = 0.3 fF (the benches' `--set cwire=0.3e-15`), everything else as signed off; the channel takes no cwire. All figures are schematic, each pair from one run of the target (doc/records/wire_loads_lane.txt and wire_loads_zcal.txt at revision 5ec3db1, wire_loads_energy.txt at ee530a1, which runs the energy bench at the logic's code). These runs predate the linear legs and have not been repeated on them; neither have `make bathtub-ss` and `make phase-margin-ss` below.

| Figure | 0.15 fF | 0.3 fF | Change | Limit |
|---|---|---|---|---|
| eye height at ss | 121.32 mV | 118.43 mV | −2.89 mV (−2.4 %) | at least 40 mV |
| eye width at ss | 0.857 UI | 0.855 UI | −0.002 UI | at least 0.45 UI |
| errors at ss | 0 in 304 bits | 0 in 304 bits | | 0 |
| latency at ss (ser_* change to far-end eye centre of bit 0) | 9.964 ns | 9.983 ns | +18.5 ps | |
| zout_min, zout_max at tt | 47.57, 51.26 Ω | 47.57, 51.26 Ω | 0 | 45 to 55 Ω |
| zout_min, zout_max at ss | 47.94, 51.38 Ω | 47.94, 51.38 Ω | 0 | 45 to 55 Ω |
| zout_min, zout_max at ff | 48.21, 51.76 Ω | 48.20, 51.76 Ω | −0.01, 0 Ω | 45 to 55 Ω |
| energy at tt | 0.3376 pJ/bit | 0.3461 pJ/bit | +0.0085 (+2.5 %) | at most 0.6 pJ/bit |
| of which serialiser | 0.0122 | 0.0172 | +0.0050 | |
| of which driver | 0.3198 | 0.3230 | +0.0032 | |

No row of the specification fails with the loads doubled. The eye loses height through timing, not level: the model's block benches in the same runs put the launch 21 ps later, rising and falling edges 1.39 ps apart instead of 0.66, a single bit up to 4.9 ps early instead of 2.5, and the four mux4 windows 2.01 ps apart instead of 1.43. The loads that move them are those of the mux4's 83 local nets and of main and post, which run to 17 segments with 96 wire loads each (14.4 fF, then 28.8 fF). The calibration codes do not move at tt and ss (22, 25 and 26 at ss in the lane, 18 and 26 on every seed in zcal), and the impedance is a DC slope that no capacitance changes. At ff three seeds that sit at a decision edge move by one code (seeds 1 and 2 from 8 to 9, seed 3 from 9 to 8), because the detectors' common-mode sensitivity rises from 0.024 to 0.029 (nominal model at ff) with the extra load on their nets; the range stays 48.2 to 51.8 Ω. The energy rises most in the serialiser (+41 %), whose supply charges the mux2 and mux4 nets and, through the mux4's outputs, main and post with their 96 wire loads; in the driver the segments' own 31 local nets each add 1 %.

### Margin at ss

`make bathtub-ss` runs the lane at ss and draws the model's estimated error rate against sampling phase, with the 1 mV rms noise and 1 ps rms random jitter that the model assumes, beside the transistor eye's opening against phase over the 304 compared bits (doc/records/bathtub_ss.txt). The model's bathtub is 0.635 UI wide at 1e-12 at the logic's code 26 and k = 5 (an estimate: no transient noise is simulated, and the 1 ps of jitter is the specification's assumption, not a measured figure). The transistor eye opens over 0.857 UI and the model's superposition eye follows it within about 4.5 mV at the centre.

![bathtub at ss](doc/plots/bathtub_ss.png)

The eye at ss comes from the same run of `make bathtub-ss`, and the eye at tt from `make lane` (tt, code 18, 0 errors in 304 bits, 134.54 mV and 0.852 UI), both on revision 2e7ebe6.

![far-end eye at tt](doc/plots/eye_tt.png)

![far-end eye at ss](doc/plots/eye_ss.png)

### Quarter-rate clock margin

A mux4 window opens on its 4 GHz phase's rising edge and closes on the previous phase's falling edge, so the model takes each window's opening and closing from the launch bench and lets a gap between windows dip a run of ones. `make phase-margin-ss` measures the blocks at ss once and sweeps on the model the skew of ck4[1] and the duty error of all four phases, at the logic's code and k = 5 (doc/records/phase_margin_ss.txt, revision 6cd72a6, model, on the break-before-make segment; the comparator installed at that revision changes no figure of this bench but the code, which is 25 at ss with either trim). The eye keeps 40 mV and 0.45 UI for ck4[1] from −20.89 to +16.66 ps (the width sets both ends) and for a duty error from −17.54 to +15.18 % of the 250 ps period (−44 to +38 ps of high time, the height sets both ends).

The same target runs the transistor lane at ss with ck4[1] 10 ps late. The launch transitions at the mux4 output move within 0.27 ps of the model's window edges, and the eye is 75.16 mV and 0.633 UI over 272 bits without error against the model's 81.66 mV and 0.633 UI, 8.66 % apart against the 10 % that the check allows. On the segment before the break-before-make stages the same check read 16.9 % (revision 45d9383), and three attempts at a width-dependent edge shift in the model are in doc/failures.rst (Serialiser).

![phase margin at ss](doc/plots/phase_margin_ss.png)

The channel (`make channel`, the netlist in ngspice against the telegrapher's equations in Python) loses 14.04 dB differentially at 8 GHz for the cable alone and 14.40 dB with the pads, against a target of 14.0 ± 0.2 dB.

![channel loss](doc/plots/channel_loss.png)

The training trace (`python3 benches/logic.py --plots`, logic on the model at tt) shows the offset null and both chopper phases.

![training trace](doc/plots/training_trace.png)

## Logic

`tutla_logic` holds the register block, the sequencer, the PRBS7 generator, the 16:8 stage and the trim decode. Registers are written on the rising edge of clk_word while `reg_write` is high; `reg_read_data` is registered, one word clock after the address.

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0 | CTRL | 0 cal_start (write 1, reads 0), 1 idle, 2 half_rate, 3 trim_override | idle 1, others 0 |
| 1 | FFE | [2:0] k | 0 |
| 2 | TRIM | [4:0] override code | 16 |
| 3 | CAL_CONFIG | [11:0] half period in word clocks (a multiple of 8, at least 64), [15:12] settle periods (at least 1), [31:16] offset table, region r = averaged code / 8 in [4r+3:4r], signed | 256, 4, 0x0000 |
| 4 | CAL_TIMEOUT | [19:0] time-out in word clocks | 0xFFFFF |
| 5 | STATUS | 0 cal_busy, 1 cal_done, 2 cal_timeout, 3 cal_range, 4 idle, [9:5] code0, [14:10] code1, [19:15] trim, [25:20] cmp_trim | |

A calibration step lasts 2·H·P word clocks for a half period H and P settle periods. det_sample and the strobe take the previous step's held swings in its first 14 word clocks, the next code, chopper state and cmp_trim are applied at word clock 16, the detectors are reset from 20 to 28, and they track in the last eighth of every half period (det_track, with det_high in the high half). The offset null takes seven decisions in the zero state, from the most significant bit of cmp_trim, and ends on the lowest code at which cmp_out reads 1; an offset beyond the trim range leaves it at 0 or 127 without a flag, and its residue then shows in the chopper phases. If the first decision of a phase is not above, the sequencer raises cal_range; a phase that reaches code 0 or the time-out raises cal_timeout; either keeps the previous trim. Electrical idle drives eight segments on each stream with constant data and keeps every code.

The flow bench (`python3 benches/flow.py`, `make flow`) takes tutla_logic through the kit's stock OpenROAD step scripts for ASAP7, from synthesis to detailed route (`flow/run.sh`, `flow/config.mk`, `flow/constraint.sdc`): clk_word at 1 GHz and ck2 at 2 GHz from one source, synthesis on the slow Liberty, repair at the slow and fast corners, and each corner then timed on its own Liberty with the 5 % derate (`flow/timing.tcl`). The steps run on one thread and several share an OpenROAD session (`flow/steps.tcl`), so the Liberty of both corners is read three times instead of sixteen, and the routed design is the one that the stock `make finish` gives, database for database. Nothing after detailed route runs (fill cells, metal fill, final report, GDS), and the routed design's parasitics are extracted with the kit's OpenRCX rules (`flow/extract.tcl`). The ser_* output delays come from the serialiser window at ss (−1 to 489 ps after the ck2 edge, so 11 ps max and 1 ps min), which stands in for the fast corner too until its window is measured. On the routed layout with the extracted parasitics: +38.0 ps setup at the slow corner, +15.6 ps hold at the fast, 0 route violations, and ser_* arriving 188 to 228 ps (slow) and 93 to 109 ps (fast) after ck2, in 1,289 CPU s, from the signoff run of doc/records/signoff_figures.txt. The 1 GHz paths needed the super-low threshold cells beside the regular ones (244 of 1,873 cells at revision 8d18cf6, before the seven-step null; doc/failures.rst, Logic flow).

The logic bench (`python3 benches/logic.py`) measures the model's blocks at tt (the whole set, since the wake cases need the launch and the far channel) and at ss and ff (the calibration-only set) and runs the RTL in Icarus, with the test bench answering each strobe from the model's decision table: matched lines whose target code, the comparator's balance on the model less the half code that refdiv's ratio adds, lies at x.1 and x.9 of a code at each corner (with and without an offset table), an open line, a shorted line and 25 Ω, ±130 mV of comparator offset, idle and wake at both rates, and the reset test. Wake is counted from the write that clears idle to the end of the first 16-bit word at the model's far-end pad after which every compared bit is right (2,048 line bits at each rate), the cable's 9 ns included.

## Faults

Each [[fault]] in signoff/tutla.toml is a patch in tests/faults/ that signoff applies to a copy of the project; its first lines say that it is a deliberate test bug. Each was run once on a patched copy before it went in; signoff runs it at every corner of its row. The figures below are those of the patched copies in the signoff run of doc/records/signoff_figures.txt (build/signoff/tutla/faults/NAME/run), where every fault was caught.

| Fault | Slip | Row that must fail | Figure on the patched copy |
|---|---|---|---|
| post_gate_on_main | the gates of the segment's post tristate wired to main, so the post tap sends main inverted | model_eye_height (model) | model eye −0.94, −9.73 and −2.80 mV at tt, ss and ff (best k 0, 7 and 0), post skew −62.5 ps |
| post_tristate_one_fin | the post tristate drawn at 1 fin a device instead of 3 | segment_post_skew_rise | post − main 15.4, 20.6 and 12.3 ps rising at tt, ss and ff (26.1 ps falling at ss) |
| chopper_sense_not_inverted | the sequencer reads the comparator in chopper phase 1 with phase 0's sense | logic_failures | failures = 46: every matched-line case ends with cal_range and the previous code 9, and both wake cases miss their calibration. The logic bench is the shortest that counts it: frontend, deemph, swing and the lane get no code from the logic and stop, which is no catch |
| output_delay_latest | the ser_* max output delay set to the window's latest arrival (489 ps) instead of the ck2 period less it (11 ps) | flow_setup_slack | setup slack −147.5 ps, hold +15.0 ps, 0 violations |

## Set-up and use

The project needs Python 3.11 with the packages in `requirements.txt`, ngspice 45 with OSDI, xschem, Icarus Verilog, Yosys, OpenROAD with the kit's ORFS flow under /opt/orfs/flow, KLayout, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. On a fresh machine two commands do everything:

```
make lane    # installs the Python packages, netlists the schematics, runs the typical-corner lane bench, writes doc/plots/eye_tt.png
make test    # installs the Python packages, unit tests, the RTL bit-order and reset tests, synthesis, and signoff run signoff/tutla.toml, whole
```

`.ci/run` installs the Python packages, checks that every tool is present and runs `make test`, and prints its own wall and CPU time as it ends. On a clean clone of revision 0bc0ee9 on 8 cores with nothing else running, the whole `.ci/run` took 52.9 minutes of wall time and 304.8 CPU minutes, and the signoff run's 29 bench runs 298.9 CPU minutes (the spec stage 258.7, the faults 40.2; zcal 88.2, the lanes 60.0, the front end 24.7, de-emphasis 14.9, the flow 14.6, the model 14.2, the crossed bench 13.8), against a budget of 240 CPU minutes for the whole run (doc/records/ci_cost.txt, `make ci-cost CI_LOG=...`; ci-cpu in signoff/pending). A profile of zcal at tt found that its seeds already decide in two stages (the 16 segments run only in the driver's operating points and the impedance decks), so a first stage of their own could save at most 14 % of zcal. The specification's aim of 30 minutes of wall time is not met. Each command bench prints its own cpu_seconds (its process and every child it waited for) and wall_seconds as its last lines, which is what `make ci-cost` reads.

| Target | What it runs |
|---|---|
| `make netlist` | the leaf schematics through xschem, with junction areas and wire loads |
| `make model CORNER=C` | the model bench: block benches and the model's eye, error-rate estimate and best k |
| `make logic` | the logic bench, and doc/plots/training_trace.png |
| `make frontend CORNER=C` | the transistor front end against the model |
| `make synth` | tutla_logic through Yosys |
| `make flow` | tutla_logic through the kit's OpenROAD flow, timed at the slow and fast corners |
| `make channel` | the channel bench and doc/plots/channel_loss.png |
| `make trim-table` | the segment DC sweep at the seven PVT points and the generated decode |
| `make bench-NAME CORNER=C` | a deck `benches/NAME_tb.sp` (ppdet, refdiv, mux4_drive, serialiser and others) |
| `make zcal CORNER=C` | impedance after calibration over 16 mismatch seeds |
| `make deemph CORNER=ss`, `make swing CORNER=ss` | de-emphasis at every k, launch swing |
| `make energy CORNER=tt` | energy per bit and its split |
| `make segment-paths` | the segment's main and post paths at tt, ss and ff |
| `make return-loss` | the pads' differential return loss at tt's loaded code from 100 MHz to 16 GHz, beside an ideal 50 Ω with 200 fF, and doc/plots/return_loss.png |
| `make offset-table` | the code offset from the model's driver V–I at the seven PVT points, its common part for refdiv's ratio and the CAL_CONFIG table |
| `make zcal-crossed` | zcal over the 16 seeds at each of the four crossings, recorded in doc/records/zcal_crossed.txt |
| `make lane-ss` | the transistor lane at ss once, recorded in doc/records/lane_ss.txt |
| `make calibration` | the whole-slice transistor calibration (one decision costs more than 25 CPU minutes; not run to its end) |
| `make ci-cost`, `make signoff-figures` | doc/records/ci_cost.txt and doc/records/signoff_figures.txt from the folder of a whole signoff run (SIGNOFF_RUN, default build/signoff/tutla), with nothing rerun |
| `make phase-margin-ss` | the model's eye at ss against the skew of one 4 GHz phase and the duty error of all four, and the transistor lane with ck4[1] 10 ps late |

Figures that come from longer runs are kept in `doc/records/`, each written by its make target with the commands that made it: `make strongarm-record`, `make serialiser-window`, `make k-scan`, `make ppdet-record`, `make refdiv-record`, `make frontend-record`, `make frontend-crossed`, `make lane-pair`, `make best-k-ss`, `make offset-table`, `make crossed-corners`, `make zcal-crossed`, `make lane-ss`, `make return-loss`, `make wire-loads` (`wire-loads-lane`, `wire-loads-zcal`, `wire-loads-energy` and `bathtub-ss`), `make phase-margin-ss`. `make serialiser-window` has not been run to a record yet.

## Documents

- `doc/datasheet.rst`: the datasheet: ports, registers, modes and characteristics at each corner, with the run behind each figure.
- `doc/design_review.rst`: the reviews of the plan and of the first lane, with the run that covers each finding.
- `doc/failures.rst`: design failures and their fixes.
- `doc/trim_table.csv`: the trim decode and its impedance steps at the seven PVT points (generated by `tutla/trimtable.py`).
- `doc/records/`: recorded results of the longer make targets.
- `tutla_model/README.md`: the model's equations and block benches.
