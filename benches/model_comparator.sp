* model comparator: the StrongARM at three trim codes, one strobe each, inputs held about the detectors' output level
* model_comparator_params.spice sets the inputs' common level (level) and each instance's differential (diff0, diff1,
* diff2), inp minus inn
.include header.spice
.include cells.spice
.include parts.spice
.include model_comparator_params.spice

* the decision is read 500 ps after the strobe opens, against 320 ps at 1 mV of overdrive at ss; an input close enough
* to the trip point to decide later moves the trip found by microvolts only. The strobe does not close within the run.
.param hold=25f source=50k strobe_on=0.5n read=1.0n stop=1.05n

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* strobe through a kit inverter, trim levels through the tie resistance of a register bit
vstrobe_n strobe_n 0 pwl(0 {vdd} {strobe_on} {vdd} {strobe_on+10p} 0)
xstrobe 0 bench strobe_n strobe INVx2_ASAP7_75t_R
vone one_src 0 {vdd}
rone one_src one 2k
rzero zero 0 2k

* each detector output is a held capacitor: the source reaches it through 50 kohm, as in the StrongARM bench
.subckt held inp inn level=0 diff=0
vp sp 0 {level+diff/2}
vn sn 0 {level-diff/2}
rp sp inp {source}
rn sn inn {source}
cp inp 0 {hold}
cn inn 0 {hold}
.ends held

* cmp_trim 0, 64 and 127 (trim6 most significant); the model runs one instance at a time with its ties set to the
* code it measures, so each instance and its latch's .ic keep lines of their own
xheld0 inp0 inn0 held level={level} diff={diff0}
xcmp0 inp0 inn0 strobe zero zero zero zero zero zero zero out0 vdd 0 strongarm
xload0 0 bench out0 load0 INVx1_ASAP7_75t_R
xheld1 inp1 inn1 held level={level} diff={diff1}
xcmp1 inp1 inn1 strobe zero zero zero zero zero zero one out1 vdd 0 strongarm
xload1 0 bench out1 load1 INVx1_ASAP7_75t_R
xheld2 inp2 inn2 held level={level} diff={diff2}
xcmp2 inp2 inn2 strobe one one one one one one one out2 vdd 0 strongarm
xload2 0 bench out2 load2 INVx1_ASAP7_75t_R
.ic v(xcmp0.hold)=0 v(xcmp0.holdb)={vdd}
.ic v(xcmp1.hold)=0 v(xcmp1.holdb)={vdd}
.ic v(xcmp2.hold)=0 v(xcmp2.holdb)={vdd}

venv env 0 pwl(0 1 0.3n 1 0.31n 0 {strobe_on-20p} 0 {strobe_on} 1 {stop} 1)
bguide guide 0 v={v(env)*sin(2e11*time)}
cguide guide 0 1p
rguide guide 0 1k

* 1 Gohm from every node to ground lets the operating point of the latches converge without gmin stepping; it moves a
* trip point by the 25 uV that the shunt current drops across the 50 kohm sources, alike on both sides
.options method=trap chgtol=1e-16 rshunt=1e9
.tran 2p {stop} 0 0.1n

.meas tran decision0 find v(out0) at={read}
.meas tran decision1 find v(out1) at={read}
.meas tran decision2 find v(out2) at={read}
.end
