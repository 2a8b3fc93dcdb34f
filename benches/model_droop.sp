* model droop: one front end of the detector bench in phase 0, pad P delta/2 above the reference, through its step
* and then held for the 2048 ns of a calibration step
* model_detector_params.spice sets the replica levels (rep_hi, rep_lo), the reference they give (ref_hi, ref_lo) and
* the step of pad swing (delta)
.include header.spice
.include cells.spice
.include parts.spice
.include model_detector_params.spice

.param half=48n window=32n late=0.3n edge=50p settle=300n
.param high_end={settle+half} low_end={settle+2*half}
.param sample_on={low_end} sample_off={low_end+8n} strobe_on={low_end+10n} strobe_off={low_end+14n}
.param held={low_end+16n} step=2048n stop={low_end+16n+2048n+1n}

* the run starts from zero with the supplies ramped, as the ppdet bench does, and holds reset high inside a high
* window while vcm settles; the detector bench's 1 Gohm shunt would leak a held level by several mV over a step
vdd vdd 0 pwl(0 0 100p {vdd})
vbench bench 0 pwl(0 0 100p {vdd})

* the replica's output and pad P (25 ohm and 200 fF), square waves a little after the high half
vrep rep_src 0 pwl(0 {rep_hi} {high_end+late} {rep_hi} {high_end+late+edge} {rep_lo})
vplus plus_src 0 pwl(0 {ref_hi+delta/2} {high_end+late} {ref_hi+delta/2} {high_end+late+edge} {ref_lo-delta/2})

* controls as in the detector bench, with the strobe ending 4 ns after it opens as in the ppdet bench
vtrack_n track_n 0 pwl(0 0 {settle} 0 {settle+10p} {vdd} {high_end-window} {vdd} {high_end-window+10p} 0
+ {high_end} 0 {high_end+10p} {vdd} {low_end-window} {vdd} {low_end-window+10p} 0 {low_end} 0 {low_end+10p} {vdd})
vhigh_n high_n 0 pwl(0 0 {high_end} 0 {high_end+10p} {vdd})
vreset_n reset_n 0 pwl(0 0 {settle} 0 {settle+10p} {vdd})
vsample_n sample_n 0 pwl(0 {vdd} {sample_on} {vdd} {sample_on+10p} 0 {sample_off} 0 {sample_off+10p} {vdd})
vstrobe_n strobe_n 0 pwl(0 {vdd} {strobe_on} {vdd} {strobe_on+10p} 0 {strobe_off} 0 {strobe_off+10p} {vdd})
xtrack 0 bench track_n track INVx2_ASAP7_75t_R
xhigh 0 bench high_n high INVx2_ASAP7_75t_R
xreset 0 bench reset_n reset INVx2_ASAP7_75t_R
xsample 0 bench sample_n sample INVx2_ASAP7_75t_R
xstrobe 0 bench strobe_n strobe INVx2_ASAP7_75t_R
xen 0 bench 0 en INVx2_ASAP7_75t_R
xlow 0 bench bench low INVx1_ASAP7_75t_R
xhigh_level 0 bench 0 high_level INVx1_ASAP7_75t_R

* the detector bench's front end: refdiv, chopper, both detectors and the comparator at cmp_trim 64
rpad plus_src pad 25
cpad pad 0 200f
xrefdiv rep_src en ref vcm vdd 0 refdiv
xchopper pad ref low low track en a b vdd 0 chopper
xdetector_a a reset track high sample vcm en out_a vdd 0 ppdet
xdetector_b b reset track high sample vcm en out_b vdd 0 ppdet
xstrongarm out_a out_b strobe low low low low low low high_level decision vdd 0 strongarm
xload 0 bench decision decision_load INVx1_ASAP7_75t_R
.ic v(xstrongarm.hold)=0 v(xstrongarm.holdb)={vdd}

* step guide near the edges only
venv env 0 pwl(0 1 0.5n 1 0.51n 0 {settle-20p} 0 {settle} 1 {settle+0.4n} 1 {settle+0.41n} 0
+ {high_end-window-20p} 0 {high_end-window} 1 {high_end-window+0.4n} 1 {high_end-window+0.41n} 0
+ {high_end-20p} 0 {high_end} 1 {high_end+late+0.4n} 1 {high_end+late+0.41n} 0
+ {low_end-window-20p} 0 {low_end-window} 1 {low_end-window+0.4n} 1 {low_end-window+0.41n} 0
+ {sample_on-20p} 0 {sample_on} 1 {sample_on+0.4n} 1 {sample_on+0.41n} 0
+ {sample_off-20p} 0 {sample_off} 1 {sample_off+0.4n} 1 {sample_off+0.41n} 0
+ {strobe_on-20p} 0 {strobe_on} 1 {strobe_on+1n} 1 {strobe_on+1.01n} 0
+ {strobe_off-20p} 0 {strobe_off} 1 {strobe_off+0.4n} 1 {strobe_off+0.41n} 0)
bguide guide 0 v={v(env)*sin(1e11*time)}
cguide guide 0 1p
rguide guide 0 1k

* a 10 ns maximum step moves the droop by under 0.03 mV against 0.5 ns, at a quarter of the cost
.options method=trap chgtol=1e-16
.tran 10p {stop} 0 10n uic

* held levels and vcm from 2 ns after the strobe ends, over one step; the droop is read on out - vcm, because
* vcm is still recovering from the track windows when the hold starts and both outputs follow it
.meas tran held_a_start find v(out_a) at={held}
.meas tran held_a_end find v(out_a) at={held+step}
.meas tran held_b_start find v(out_b) at={held}
.meas tran held_b_end find v(out_b) at={held+step}
.meas tran vcm_start find v(vcm) at={held}
.meas tran vcm_end find v(vcm) at={held+step}
.end
