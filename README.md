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

The leaf cells are xschem schematics in `cells/`. The analog top `spice/tutla_tx.sp` is hand-written SPICE above them. The channel (`channel/`) and the kit-cell drivers are bench parts. The lane logic is SystemVerilog in `rtl/`, and the benches, measurements and calibration stepping are Python in `benches/` and `tutla/`.

## Results

Each row of the specification with the figure that the project has for it. "Schematic" means transistors from the xschem netlists in ngspice; nothing analog is drawn on ASAP7. The lane figures come from `python3 benches/lane.py --corner C`, the command that signoff runs as bench `lane`, with the trim code whose DC impedance is nearest 50 Ω at that corner and de-emphasis k = 5. Only a SIGNOFF PASS from `signoff run signoff/tutla.toml` is signed off; every row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Status | Source |
|---|---|---|---|---|
| prbs_typical, prbs_typical_bits | 0 errors in at least 254 bits at tt | 0 errors in 315 bits | met | schematic |
| prbs, prbs_bits | 0 errors in at least 254 bits, every corner | 0 in 315 (tt), 0 in 314 (ss), 0 in 315 (ff) | met | schematic |
| eye_height | at least 40 mV at ss | 114.4 mV (tt 128.9, ff 136.1) | met | schematic |
| eye_width | at least 0.45 UI at ss | 0.832 UI (tt 0.850, ff 0.853) | met | schematic |
| model_agreement | within 20 % | no model yet | pending | |
| zout_low, zout_high, zout_seeds | 45 to 55 Ω after calibration, 16 seeds | no zcal bench yet | pending | |
| deemphasis_range, deemphasis_error | 8.5 dB, ±0.5 dB at ss | no bench yet | pending | |
| launch_swing | 0.38 Vppd at ss | no bench yet | pending | |
| energy | at most 0.6 pJ/bit at tt | no bench yet | pending | |
| model_eye_height, model_eye_width | 40 mV, 0.45 UI | no model yet | pending | |
| peak_distortion_voltage, peak_distortion_timing, error_rate_estimate | printed (stretch, gates nothing) | no model yet | not built | |
| logic_failures, open_line_timeout, reset_unknowns | logic bench | no sequencer yet | pending | |
| wake_full_rate, wake_half_rate | 64 word clocks | no sequencer yet | pending | |
| flow_setup_slack, flow_hold_slack, flow_violations | OpenROAD flow | no flow yet | pending | |

The bits are counted after 16 bits of warm-up, of the 456 bits simulated in each run; the 144 bits in flight on the cable are not counted. No transient noise is simulated, so these runs show no error rate. Each lane run costs about 17 CPU minutes (1020 s at tt). The trim codes were 16 at tt, 25 at ss and 7 at ff, and the DC leg impedance at those codes (one segment's dV/dI divided by 16) was 50.2 to 51.0 Ω at tt, 49.2 to 50.8 Ω at ss and 49.9 to 50.1 Ω at ff. De-emphasis k = 5 was kept after a scan with the ideal 50 Ω driver stand-in over the same channel at tt (`python3 benches/lane.py --behavioural --k K`): 85, 114, 142, 119 and 71 mV for k = 3 to 7.

![far-end eye at tt](doc/plots/eye_tt.png)

![far-end eye at ss](doc/plots/eye_ss.png)

The channel (`make channel`, the netlist in ngspice against the telegrapher's equations in Python) loses 14.04 dB differentially at 8 GHz for the cable alone and 14.40 dB with the pads, against a target of 14.0 ± 0.2 dB.

![channel loss](doc/plots/channel_loss.png)

The impedance calibration on the transistor detectors, chopper and comparator inside the lane (`make calibration`: offset null, then both chopped phases about the DC code, one run of the whole slice a decision) has not finished yet. One decision of the whole slice ran for more than 25 CPU minutes; `doc/failures.rst` records the attempts. Until it runs, the lane loads the code whose DC impedance is nearest 50 Ω at its corner.

The front-end check of DR1 (`python3 benches/calibration.py --front-end`: replica, refdiv, chopper, both ppdet and the StrongARM, with pad P from a stepped source 5 mV of swing above and below the reference in both chopper phases) is not finished either; its offset null alone, 64 strobes in one run, ran more than 38 CPU minutes without finishing. The StrongARM on its own (`python3 -m tutla.strongarm_sweep --corner C --vcm 0.5`, schematic) resolves ±1 mV at tt, ss and ff, with an offset trim of 5.6 to 7.1 mV a step over at least ±184 mV.

## Set-up and use

The project needs Python 3.11 with the packages in `requirements.txt`, ngspice 45 with OSDI, xschem, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. On a fresh machine two commands do everything:

```
make lane    # netlists the schematics and runs the typical-corner lane, writes doc/plots/eye_tt.png
make test    # unit tests, the RTL bit-order test, and signoff run signoff/tutla.toml, whole
```

`.ci/run` installs the Python packages, checks that every tool is present and runs `make test`. Other targets: `make netlist`, `make channel` (channel bench and doc/plots/channel_loss.png), `make trim-table` (segment DC sweep at tt, ss and ff and the generated decode), `make calibration` (the transistor calibration of the whole slice), `make calibration-checks` (front-end resolution, and an open far end on the whole slice), `make bench-NAME CORNER=ss` for a deck in `benches/`.

## Documents

- `doc/design_review.rst`: the review of the plan, with the run that covers each finding.
- `doc/failures.rst`: design failures and their fixes.
- `doc/trim_table.csv`: the trim decode and its impedance steps per corner (generated by `tutla/trimtable.py`).
