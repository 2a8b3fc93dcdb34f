* ppdet: two detectors behind the chopper (phase 0) into the StrongARM, through one warm-up period, a sample, a
* reset and the two periods of a step
.include header.spice
.include cells.spice
.include parts.spice

.param lo={vdd/4} hi={3*vdd/4} half=5m shift=10m edge=50p
.param settle=300n late=2n
.param b0={settle+30n} b1={b0+256n} b2={b1+256n} b3={b2+256n} b4={b3+256n} b5={b4+256n}

* the run starts from zero with the supplies ramped and reset high inside a high window, so that vcm (60 ns) settles;
* an operating point of these front ends converged in one run and failed in the next
vdd vdd 0 pwl(0 0 100p {vdd})
vbench bench 0 pwl(0 0 100p {vdd})

* pad P (25 ohm and 200 fF) and the reference (12.5 kohm), square waves a few ns after each half-period boundary;
* pad swing 10 mV above the reference, 10 mV below, a step from below to above in the last period, and the same
* swing 10 mV lower in common mode
vref ref_src 0 pwl(0 {hi} {b0+late} {hi} {b0+late+edge} {lo} {b1+late} {lo} {b1+late+edge} {hi} {b2+late} {hi}
+ {b2+late+edge} {lo} {b3+late} {lo} {b3+late+edge} {hi} {b4+late} {hi} {b4+late+edge} {lo} {b5+late} {lo} {b5+late+edge} {hi})
vplus plus_src 0 pwl(0 {hi+half} {b0+late} {hi+half} {b0+late+edge} {lo-half} {b1+late} {lo-half} {b1+late+edge} {hi+half}
+ {b2+late} {hi+half} {b2+late+edge} {lo-half} {b3+late} {lo-half} {b3+late+edge} {hi+half} {b4+late} {hi+half}
+ {b4+late+edge} {lo-half} {b5+late} {lo-half} {b5+late+edge} {hi+half})
vminus minus_src 0 pwl(0 {hi-half} {b0+late} {hi-half} {b0+late+edge} {lo+half} {b1+late} {lo+half} {b1+late+edge} {hi-half}
+ {b2+late} {hi-half} {b2+late+edge} {lo+half} {b3+late} {lo+half} {b3+late+edge} {hi-half} {b4+late} {hi-half}
+ {b4+late+edge} {lo+half} {b5+late} {lo+half} {b5+late+edge} {hi-half})
vstep step_src 0 pwl(0 {hi-half} {b0+late} {hi-half} {b0+late+edge} {lo+half} {b1+late} {lo+half} {b1+late+edge} {hi-half}
+ {b2+late} {hi-half} {b2+late+edge} {lo+half} {b3+late} {lo+half} {b3+late+edge} {hi+half} {b4+late} {hi+half}
+ {b4+late+edge} {lo-half} {b5+late} {lo-half} {b5+late+edge} {hi+half})
vcm cm_src 0 pwl(0 {hi-shift} {b0+late} {hi-shift} {b0+late+edge} {lo-shift} {b1+late} {lo-shift} {b1+late+edge} {hi-shift}
+ {b2+late} {hi-shift} {b2+late+edge} {lo-shift} {b3+late} {lo-shift} {b3+late+edge} {hi-shift} {b4+late} {hi-shift}
+ {b4+late+edge} {lo-shift} {b5+late} {lo-shift} {b5+late+edge} {hi-shift})

* controls, each the complement of its source through a kit inverter; windows end at the half-period boundaries
vtrack_n track_n 0 pwl(0 0 {b0} 0 {b0+10p} {vdd} {b1-32n} {vdd} {b1-32n+10p} 0 {b1} 0 {b1+10p} {vdd} {b2-32n} {vdd}
+ {b2-32n+10p} 0 {b2} 0 {b2+10p} {vdd} {b3-32n} {vdd} {b3-32n+10p} 0 {b3} 0 {b3+10p} {vdd} {b4-32n} {vdd} {b4-32n+10p} 0
+ {b4} 0 {b4+10p} {vdd} {b5-32n} {vdd} {b5-32n+10p} 0 {b5} 0 {b5+10p} {vdd})
vhigh_n high_n 0 pwl(0 0 {b0} 0 {b0+10p} {vdd} {b1} {vdd} {b1+10p} 0 {b2} 0 {b2+10p} {vdd} {b3} {vdd} {b3+10p} 0
+ {b4} 0 {b4+10p} {vdd} {b5} {vdd} {b5+10p} 0)
vreset_n reset_n 0 pwl(0 0 {settle} 0 {settle+10p} {vdd} {b1+20n} {vdd} {b1+20n+10p} 0 {b1+28n} 0 {b1+28n+10p} {vdd})
vsample_n sample_n 0 pwl(0 {vdd} {b1} {vdd} {b1+10p} 0 {b1+8n} 0 {b1+8n+10p} {vdd} {b5} {vdd} {b5+10p} 0 {b5+8n} 0
+ {b5+8n+10p} {vdd})
vstrobe_n strobe_n 0 pwl(0 {vdd} {b1+10n} {vdd} {b1+10n+10p} 0 {b1+14n} 0 {b1+14n+10p} {vdd} {b5+10n} {vdd}
+ {b5+10n+10p} 0 {b5+14n} 0 {b5+14n+10p} {vdd})
xtrack 0 bench track_n track INVx2_ASAP7_75t_R
xhigh 0 bench high_n high INVx2_ASAP7_75t_R
xreset 0 bench reset_n reset INVx2_ASAP7_75t_R
xsample 0 bench sample_n sample INVx2_ASAP7_75t_R
xstrobe 0 bench strobe_n strobe INVx2_ASAP7_75t_R
xen 0 bench 0 en INVx2_ASAP7_75t_R
xchop 0 bench bench chop INVx2_ASAP7_75t_R
xtrim_high 0 bench 0 trim_high INVx1_ASAP7_75t_R
xtrim_low 0 bench bench trim_low INVx1_ASAP7_75t_R

* a front end: chopper in phase 0, both detectors, the comparator at cmp_trim 64, and refdiv for vcm (its replica
* input held low)
.subckt pair pad_src ref_src track high reset sample strobe en chop trim_high trim_low vdd bench out_a out_b decision
rpad pad_src pad 25
cpad pad 0 200f
rref ref_src ref 12.5k
xrefdiv trim_low en ref_spare vcm vdd 0 refdiv
xchopper pad ref chop chop track en a b vdd 0 chopper
xdetector_a a reset track high sample vcm en out_a vdd 0 ppdet
xdetector_b b reset track high sample vcm en out_b vdd 0 ppdet
xstrongarm out_a out_b strobe trim_low trim_low trim_low trim_low trim_low trim_low trim_high decision vdd 0 strongarm
xload 0 bench decision decision_load INVx1_ASAP7_75t_R
.ends pair
xplus plus_src ref_src track high reset sample strobe en chop trim_high trim_low vdd bench plus_a plus_b plus_decision pair
xminus minus_src ref_src track high reset sample strobe en chop trim_high trim_low vdd bench minus_a minus_b minus_decision pair
xstep step_src ref_src track high reset sample strobe en chop trim_high trim_low vdd bench step_a step_b step_decision pair
xcm cm_src ref_src track high reset sample strobe en chop trim_high trim_low vdd bench cm_a cm_b cm_decision pair
.ic v(xplus.xstrongarm.hold)=0 v(xplus.xstrongarm.holdb)={vdd} v(xminus.xstrongarm.hold)=0 v(xminus.xstrongarm.holdb)={vdd}
+ v(xstep.xstrongarm.hold)=0 v(xstep.xstrongarm.holdb)={vdd} v(xcm.xstrongarm.hold)=0 v(xcm.xstrongarm.holdb)={vdd}

* step guide: a source that rings only near edges holds the time step down there (it touches no net of the IP)
venv env 0 pwl(0 1 1n 1 1.01n 0 {settle-20p} 0 {settle} 1 {settle+0.7n} 1 {settle+0.71n} 0
+ {b0-20p} 0 {b0} 1 {b0+0.7n} 1 {b0+0.71n} 0 {b0+late-20p} 0 {b0+late} 1 {b0+late+0.15n} 1 {b0+late+0.16n} 0
+ {b1-32n-20p} 0 {b1-32n} 1 {b1-31.3n} 1 {b1-31.29n} 0 {b1-20p} 0 {b1} 1 {b1+0.7n} 1 {b1+0.71n} 0
+ {b1+late-20p} 0 {b1+late} 1 {b1+late+0.15n} 1 {b1+late+0.16n} 0
+ {b1+8n-20p} 0 {b1+8n} 1 {b1+8.7n} 1 {b1+8.71n} 0
+ {b1+20n-20p} 0 {b1+20n} 1 {b1+20.7n} 1 {b1+20.71n} 0 {b1+28n-20p} 0 {b1+28n} 1 {b1+28.7n} 1 {b1+28.71n} 0
+ {b2-32n-20p} 0 {b2-32n} 1 {b2-31.3n} 1 {b2-31.29n} 0 {b2-20p} 0 {b2} 1 {b2+0.7n} 1 {b2+0.71n} 0
+ {b2+late-20p} 0 {b2+late} 1 {b2+late+0.15n} 1 {b2+late+0.16n} 0
+ {b3-32n-20p} 0 {b3-32n} 1 {b3-31.3n} 1 {b3-31.29n} 0 {b3-20p} 0 {b3} 1 {b3+0.7n} 1 {b3+0.71n} 0
+ {b3+late-20p} 0 {b3+late} 1 {b3+late+0.15n} 1 {b3+late+0.16n} 0
+ {b4-32n-20p} 0 {b4-32n} 1 {b4-31.3n} 1 {b4-31.29n} 0 {b4-20p} 0 {b4} 1 {b4+0.7n} 1 {b4+0.71n} 0
+ {b4+late-20p} 0 {b4+late} 1 {b4+late+0.15n} 1 {b4+late+0.16n} 0
+ {b5-32n-20p} 0 {b5-32n} 1 {b5-31.3n} 1 {b5-31.29n} 0 {b5-20p} 0 {b5} 1 {b5+0.7n} 1 {b5+0.71n} 0
+ {b5+late-20p} 0 {b5+late} 1 {b5+late+0.15n} 1 {b5+late+0.16n} 0
+ {b5+8n-20p} 0 {b5+8n} 1 {b5+8.7n} 1 {b5+8.71n} 0)
* both strobe edges ring twice as fast: at 1e11 runs with the 7-bit comparator died at a strobe edge at tt, ff and
* ff-hot-low
venv_strobe env_strobe 0 pwl(0 0 {b1+10n-20p} 0 {b1+10n} 1 {b1+11n} 1 {b1+11.01n} 0 {b1+14n-20p} 0 {b1+14n} 1
+ {b1+14.7n} 1 {b1+14.71n} 0 {b5+10n-20p} 0 {b5+10n} 1 {b5+11n} 1 {b5+11.01n} 0 {b5+14n-20p} 0 {b5+14n} 1
+ {b5+14.7n} 1 {b5+14.71n} 0)
bguide guide 0 v={v(env)*sin(1e11*time)+v(env_strobe)*sin(2e11*time)}
cguide guide 0 1p
rguide guide 0 1k

.options method=trap chgtol=1e-16
.tran 10p {b5+2100n} 0 2n uic

* levels just before the last strobe, the reset level at the end of the reset, and the hold after the last strobe;
* a hold is read on out - vcm, since vcm recovers from each track window for tens of ns and the outputs follow it
.meas tran plus_a find v(plus_a) at={b5+9n}
.meas tran plus_b find v(plus_b) at={b5+9n}
.meas tran minus_a find v(minus_a) at={b5+9n}
.meas tran minus_b find v(minus_b) at={b5+9n}
.meas tran step_a find v(step_a) at={b5+9n}
.meas tran step_b find v(step_b) at={b5+9n}
.meas tran cm_a find v(cm_a) at={b5+9n}
.meas tran cm_b find v(cm_b) at={b5+9n}
.meas tran vcm_level find v(xplus.vcm) at={b5+9n}
.meas tran gain param='((plus_a-plus_b)-(minus_a-minus_b))/(4*half)'
.meas tran detector_gain param='(plus_a-vcm_level)/(hi-lo+2*half)'
.meas tran settling_pct param='100*(step_a-minus_a)/(plus_a-minus_a)'
.meas tran offset_mv param='1000*((plus_a-plus_b)+(minus_a-minus_b))/2/gain'
.meas tran cm_error_mv param='1000*abs((cm_a-cm_b)-((plus_a-plus_b)+(minus_a-minus_b))/2)/gain*2.5m/shift'
.meas tran reset_out find v(plus_a) at={b1+28n}
.meas tran reset_low find v(xplus.xdetector_a.low) at={b1+28n}
.meas tran reset_vcm find v(xplus.vcm) at={b1+28n}
.meas tran reset_high_mv param='1000*(reset_out-reset_vcm)'
.meas tran reset_low_mv param='1000*(reset_low-reset_vcm)'
.meas tran reset_swing_mv param='1000*(reset_out-reset_low)'
.meas tran held_high_start find v(plus_a) at={b4+1n}
.meas tran held_high_end find v(plus_a) at={b5-1n}
.meas tran vcm_high_start find v(xplus.vcm) at={b4+1n}
.meas tran vcm_high_end find v(xplus.vcm) at={b5-1n}
.meas tran high_droop_mv param='1000*((held_high_end-vcm_high_end)-(held_high_start-vcm_high_start))'
.meas tran held_a_start find v(plus_a) at={b5+16n}
.meas tran held_a_end find v(plus_a) at={b5+2064n}
.meas tran held_b_start find v(plus_b) at={b5+16n}
.meas tran held_b_end find v(plus_b) at={b5+2064n}
.meas tran vcm_start find v(xplus.vcm) at={b5+16n}
.meas tran vcm_end find v(xplus.vcm) at={b5+2064n}
.meas tran droop_a_mv param='1000*((held_a_end-vcm_end)-(held_a_start-vcm_start))'
.meas tran droop_b_mv param='1000*((held_b_end-vcm_end)-(held_b_start-vcm_start))'
.meas tran plus_decision find v(plus_decision) at={b5+16n}
.meas tran minus_decision find v(minus_decision) at={b5+16n}
.end
