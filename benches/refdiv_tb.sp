* refdiv: replica segment and divider under square waves of 64 ns and 256 ns half period
.include header.spice
.include cells.spice
.include parts.spice

.param half_fast=64n half_slow=256n start=10n off=850n
* finger word 40, code 17 of the decode, near the reference's crossing at tt
.param bit0=0 bit1=0 bit2=0 bit3=1 bit4=0 bit5=1 bit6=0

vdd vdd 0 {vdd}
vdivider_fast vdd_fast 0 {vdd}
vdivider_slow vdd_slow 0 {vdd}

* data through kit cells: main is high during the first half period after start
vsquare_fast square_fast 0 pulse({vdd} 0 {start} 20p 20p {half_fast-20p} {2*half_fast})
vsquare_slow square_slow 0 pulse({vdd} 0 {start} 20p 20p {half_slow-20p} {2*half_slow})
xsquare_fast 0 vdd square_fast main_fast INVx2_ASAP7_75t_R
xsquare_slow 0 vdd square_slow main_slow INVx2_ASAP7_75t_R

* static controls; en falls at off for the divider current with en=0
vpost post_source 0 {vdd}
vsel sel_source 0 {vdd}
venable enable_source 0 pwl(0 0 {off} 0 {off+20p} {vdd})
xpost 0 vdd post_source post INVx1_ASAP7_75t_R
xsel 0 vdd sel_source sel INVx1_ASAP7_75t_R
xenable 0 vdd enable_source en INVx1_ASAP7_75t_R
vtrim0 trim_source0 0 {vdd*(1-bit0)}
vtrim1 trim_source1 0 {vdd*(1-bit1)}
vtrim2 trim_source2 0 {vdd*(1-bit2)}
vtrim3 trim_source3 0 {vdd*(1-bit3)}
vtrim4 trim_source4 0 {vdd*(1-bit4)}
vtrim5 trim_source5 0 {vdd*(1-bit5)}
vtrim6 trim_source6 0 {vdd*(1-bit6)}
xtrim0 0 vdd trim_source0 trim0 INVx1_ASAP7_75t_R
xtrim1 0 vdd trim_source1 trim1 INVx1_ASAP7_75t_R
xtrim2 0 vdd trim_source2 trim2 INVx1_ASAP7_75t_R
xtrim3 0 vdd trim_source3 trim3 INVx1_ASAP7_75t_R
xtrim4 0 vdd trim_source4 trim4 INVx1_ASAP7_75t_R
xtrim5 0 vdd trim_source5 trim5 INVx1_ASAP7_75t_R
xtrim6 0 vdd trim_source6 trim6 INVx1_ASAP7_75t_R

* replica and divider, one pair a half period
xreplica_fast main_fast en trim0 trim1 trim2 trim3 trim4 trim5 trim6 rep_fast vdd 0 replica
xreplica_slow main_slow en trim0 trim1 trim2 trim3 trim4 trim5 trim6 rep_slow vdd 0 replica
xdivider_fast rep_fast en ref_fast vcm_fast vdd_fast 0 refdiv
xdivider_slow rep_slow en ref_slow vcm_slow vdd_slow 0 refdiv

* stand-ins for the next stages: chopper input on ref, and on vcm the charge of two detector
* samples (about 14 fC) pushed through 20 fF by a kit inverter at 350 ns and pulled at 600 ns
cchopper_fast ref_fast 0 50f
cchopper_slow ref_slow 0 50f
vsample sample_source 0 pulse(0 {vdd} 350n 20p 20p 250n 2u)
xsample 0 vdd sample_source sample INVx2_ASAP7_75t_R
csample_fast sample vcm_fast 20f
csample_slow sample vcm_slow 20f

.save v(ref_fast) v(ref_slow) v(vcm_fast) v(vcm_slow) v(rep_fast) v(rep_slow) i(vdivider_fast) i(vdivider_slow)
* step guide: a source that rings only near the edges of the square waves, the sample and en holds the time step
* down there and lets it grow elsewhere (it touches no net of the blocks)
venv_square env_square 0 pulse(0 1 {start-20p} 1p 1p 0.5n {half_fast})
venv_other env_other 0 pwl(0 1 0.5n 1 0.51n 0 349.98n 0 350n 1 350.5n 1 350.51n 0 599.98n 0 600n 1 600.5n 1 600.51n 0
+ {off-20p} 0 {off} 1 {off+0.5n} 1 {off+0.51n} 0)
bguide guide 0 v={(v(env_square)+v(env_other))*sin(1e11*time)}
cguide guide 0 1p
rguide guide 0 1k
* 1 Gohm at every node: without it the first edge into the replica's pre-driver stopped the run at tt and ff;
* with the linear legs it stopped there again at ff and ff-rc-high until reltol was tightened to 1e-4
.options method=trap chgtol=1e-16 rshunt=1e9 reltol=1e-4
.tran 5p 1000n 0 0.5n

* detectors track in the last eighth of each half period: sixth fast period, second slow period; ref_settling
* is the change of ref across the fast high window
.meas tran ref_high_fast avg v(ref_fast) from={start+11*half_fast-half_fast/8} to={start+11*half_fast}
.meas tran ref_low_fast avg v(ref_fast) from={start+12*half_fast-half_fast/8} to={start+12*half_fast}
.meas tran ref_high_slow avg v(ref_slow) from={start+3*half_slow-half_slow/8} to={start+3*half_slow}
.meas tran ref_low_slow avg v(ref_slow) from={start+2*half_slow-half_slow/8} to={start+2*half_slow}
.meas tran ref_end_fast find v(ref_fast) at={start+11*half_fast}
.meas tran ref_window_start_fast find v(ref_fast) at={start+11*half_fast-half_fast/8}
.meas tran ref_high_error_mv_fast param='(ref_high_fast-0.75*vdd)*1000'
.meas tran ref_low_error_mv_fast param='(ref_low_fast-0.25*vdd)*1000'
.meas tran ref_high_error_mv_slow param='(ref_high_slow-0.75*vdd)*1000'
.meas tran ref_low_error_mv_slow param='(ref_low_slow-0.25*vdd)*1000'
.meas tran ref_swing_pct_fast param='100*(ref_high_fast-ref_low_fast)/(vdd/2)'
.meas tran ref_swing_pct_slow param='100*(ref_high_slow-ref_low_slow)/(vdd/2)'
.meas tran ref_settling_mv_fast param='(ref_end_fast-ref_window_start_fast)*1000'
.meas tran vcm_mean_fast avg v(vcm_fast) from=250n to=850n
.meas tran vcm_mean_slow avg v(vcm_slow) from=250n to=850n
.meas tran vcm_error_mv_fast param='(vcm_mean_fast-0.25*vdd)*1000'
.meas tran vcm_error_mv_slow param='(vcm_mean_slow-0.25*vdd)*1000'
.meas tran vcm_peak_fast pp v(vcm_fast) from=250n to=850n
.meas tran vcm_ripple_mv_fast param='vcm_peak_fast*1000'
.meas tran vcm_peak_slow pp v(vcm_slow) from=250n to=850n
.meas tran vcm_ripple_mv_slow param='vcm_peak_slow*1000'
.meas tran divider_on_fast avg i(vdivider_fast) from=250n to=850n
.meas tran divider_current_ua_fast param='-divider_on_fast*1e6'
.meas tran divider_on_slow avg i(vdivider_slow) from=250n to=850n
.meas tran divider_current_ua_slow param='-divider_on_slow*1e6'
.meas tran divider_off_fast avg i(vdivider_fast) from=950n to=1000n
.meas tran divider_off_current_na_fast param='-divider_off_fast*1e9'
.meas tran divider_off_slow avg i(vdivider_slow) from=950n to=1000n
.meas tran divider_off_current_na_slow param='-divider_off_slow*1e9'
.end
