* model detector pair: chopper, two ppdet and the StrongARM through one calibration step, compressed to one reset,
* one high and one low track window, the sample and the strobe; five front ends side by side
* model_detector_params.spice sets the replica levels (rep_hi, rep_lo), the reference they give (ref_hi, ref_lo),
* the step of pad swing (delta) and of common mode (shift)
.include header.spice
.include cells.spice
.include parts.spice
.include model_detector_params.spice

.param half=48n window=32n late=0.3n edge=50p settle=2n
.param sample_on={2*half} sample_off={2*half+8n} strobe_on={2*half+10n} read={2*half+9.9n} stop={2*half+11n}

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* the replica's output and each front end's pad P (25 ohm and 200 fF), square waves a little after each half
vrep rep_src 0 pwl(0 {rep_hi} {half+late} {rep_hi} {half+late+edge} {rep_lo})
vzero zero_src 0 pwl(0 {ref_hi} {half+late} {ref_hi} {half+late+edge} {ref_lo})
vplus plus_src 0 pwl(0 {ref_hi+delta/2} {half+late} {ref_hi+delta/2} {half+late+edge} {ref_lo-delta/2})
vminus minus_src 0 pwl(0 {ref_hi-delta/2} {half+late} {ref_hi-delta/2} {half+late+edge} {ref_lo+delta/2})
vshift shift_src 0 pwl(0 {ref_hi+shift} {half+late} {ref_hi+shift} {half+late+edge} {ref_lo+shift})

* controls, each the complement of its source through a kit inverter; the step opens inside a high track window
* with reset high, so no node floats at the operating point
vtrack_n track_n 0 pwl(0 0 {settle} 0 {settle+10p} {vdd} {half-window} {vdd} {half-window+10p} 0 {half} 0
+ {half+10p} {vdd} {2*half-window} {vdd} {2*half-window+10p} 0 {2*half} 0 {2*half+10p} {vdd})
vhigh_n high_n 0 pwl(0 0 {half} 0 {half+10p} {vdd})
vreset_n reset_n 0 pwl(0 0 {settle} 0 {settle+10p} {vdd})
vsample_n sample_n 0 pwl(0 {vdd} {sample_on} {vdd} {sample_on+10p} 0 {sample_off} 0 {sample_off+10p} {vdd})
vstrobe_n strobe_n 0 pwl(0 {vdd} {strobe_on} {vdd} {strobe_on+10p} 0)
xtrack 0 bench track_n track INVx2_ASAP7_75t_R
xhigh 0 bench high_n high INVx2_ASAP7_75t_R
xreset 0 bench reset_n reset INVx2_ASAP7_75t_R
xsample 0 bench sample_n sample INVx2_ASAP7_75t_R
xstrobe 0 bench strobe_n strobe INVx2_ASAP7_75t_R
xen 0 bench 0 en INVx2_ASAP7_75t_R
xlow 0 bench bench low INVx1_ASAP7_75t_R
xhigh_level 0 bench 0 high_level INVx1_ASAP7_75t_R

* one front end: refdiv from the replica's level, chopper, both detectors and the comparator at cmp_trim 64
.subckt front pad_src rep_src chop0 chop1 track high reset sample strobe en low high_level vdd bench out_a out_b decision
rpad pad_src pad 25
cpad pad 0 200f
xrefdiv rep_src en ref vcm vdd 0 refdiv
xchopper pad ref chop0 chop1 track en a b vdd 0 chopper
xdetector_a a reset track high sample vcm en out_a vdd 0 ppdet
xdetector_b b reset track high sample vcm en out_b vdd 0 ppdet
xstrongarm out_a out_b strobe low low low low low low high_level decision vdd 0 strongarm
xload 0 bench decision decision_load INVx1_ASAP7_75t_R
.ends front

* zero state, phase 0 at +-delta and shifted in common mode, phase 1 at +delta
xzero zero_src rep_src low high_level track high reset sample strobe en low high_level vdd bench zero_a zero_b zero_out front
xplus0 plus_src rep_src low low track high reset sample strobe en low high_level vdd bench plus0_a plus0_b plus0_out front
xminus0 minus_src rep_src low low track high reset sample strobe en low high_level vdd bench minus0_a minus0_b minus0_out front
xshift0 shift_src rep_src low low track high reset sample strobe en low high_level vdd bench shift0_a shift0_b shift0_out front
xplus1 plus_src rep_src high_level low track high reset sample strobe en low high_level vdd bench plus1_a plus1_b plus1_out front
.ic v(xzero.xstrongarm.hold)=0 v(xzero.xstrongarm.holdb)={vdd} v(xplus0.xstrongarm.hold)=0 v(xplus0.xstrongarm.holdb)={vdd}
+ v(xminus0.xstrongarm.hold)=0 v(xminus0.xstrongarm.holdb)={vdd} v(xshift0.xstrongarm.hold)=0
+ v(xshift0.xstrongarm.holdb)={vdd} v(xplus1.xstrongarm.hold)=0 v(xplus1.xstrongarm.holdb)={vdd}

* step guide: rings only near edges, so the time step stays small there (it touches no net of the front ends)
venv env 0 pwl(0 1 0.5n 1 0.51n 0 {settle-20p} 0 {settle} 1 {settle+0.4n} 1 {settle+0.41n} 0
+ {half-window-20p} 0 {half-window} 1 {half-window+0.4n} 1 {half-window+0.41n} 0
+ {half-20p} 0 {half} 1 {half+late+0.4n} 1 {half+late+0.41n} 0
+ {2*half-window-20p} 0 {2*half-window} 1 {2*half-window+0.4n} 1 {2*half-window+0.41n} 0
+ {sample_on-20p} 0 {sample_on} 1 {sample_on+0.4n} 1 {sample_on+0.41n} 0
+ {sample_off-20p} 0 {sample_off} 1 {sample_off+0.4n} 1 {sample_off+0.41n} 0)
* the strobe rings twice as fast: at 1e11 the 7-bit comparator's strobe stopped the run at ff
venv_strobe env_strobe 0 pwl(0 0 {strobe_on-20p} 0 {strobe_on} 1 {stop} 1)
bguide guide 0 v={v(env)*sin(1e11*time)+v(env_strobe)*sin(2e11*time)}
cguide guide 0 1p
rguide guide 0 1k

* 1 Gohm from every node to ground lets the operating point converge; without it the point found lay far from the
* circuit's steady state (vcm 0.29 V against 0.17 V) and vcm had not recovered by the read. Its current moves a held
* detector output by about 0.2 mV over the 48 ns it holds, alike for both detectors.
.options method=trap chgtol=1e-16 rshunt=1e9
.tran 10p {stop} 0 0.5n

.meas tran zero_a find v(zero_a) at={read}
.meas tran zero_b find v(zero_b) at={read}
.meas tran plus0_a find v(plus0_a) at={read}
.meas tran plus0_b find v(plus0_b) at={read}
.meas tran minus0_a find v(minus0_a) at={read}
.meas tran minus0_b find v(minus0_b) at={read}
.meas tran shift0_a find v(shift0_a) at={read}
.meas tran shift0_b find v(shift0_b) at={read}
.meas tran plus1_a find v(plus1_a) at={read}
.meas tran plus1_b find v(plus1_b) at={read}
.meas tran vcm_level find v(xzero.vcm) at={read}
.meas tran zero_pad_high find v(xzero.pad) at={half-0.1n}
.meas tran zero_pad_low find v(xzero.pad) at={2*half-0.1n}
.meas tran zero_ref_high find v(xzero.ref) at={half-0.1n}
.meas tran zero_ref_low find v(xzero.ref) at={2*half-0.1n}
.meas tran plus0_pad_high find v(xplus0.pad) at={half-0.1n}
.meas tran plus0_pad_low find v(xplus0.pad) at={2*half-0.1n}
.meas tran plus0_ref_high find v(xplus0.ref) at={half-0.1n}
.meas tran plus0_ref_low find v(xplus0.ref) at={2*half-0.1n}
.meas tran minus0_pad_high find v(xminus0.pad) at={half-0.1n}
.meas tran minus0_pad_low find v(xminus0.pad) at={2*half-0.1n}
.meas tran minus0_ref_high find v(xminus0.ref) at={half-0.1n}
.meas tran minus0_ref_low find v(xminus0.ref) at={2*half-0.1n}
.meas tran shift0_pad_high find v(xshift0.pad) at={half-0.1n}
.meas tran shift0_pad_low find v(xshift0.pad) at={2*half-0.1n}
.meas tran shift0_ref_high find v(xshift0.ref) at={half-0.1n}
.meas tran shift0_ref_low find v(xshift0.ref) at={2*half-0.1n}
.meas tran plus1_pad_high find v(xplus1.pad) at={half-0.1n}
.meas tran plus1_pad_low find v(xplus1.pad) at={2*half-0.1n}
.meas tran plus1_ref_high find v(xplus1.ref) at={half-0.1n}
.meas tran plus1_ref_low find v(xplus1.ref) at={2*half-0.1n}
.meas tran zero_out find v(zero_out) at={stop}
.meas tran plus0_out find v(plus0_out) at={stop}
.meas tran minus0_out find v(minus0_out) at={stop}
.meas tran shift0_out find v(shift0_out) at={stop}
.meas tran plus1_out find v(plus1_out) at={stop}
.end
