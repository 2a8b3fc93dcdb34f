* model channel: far-end and near-end response from a source behind 50 ohm a leg, 2 V open-circuit differential
* frequencies are the lines of a 2032-bit period at 16 Gb/s (127 ns), so PRBS7 in all four mux4 windows repeats on them
.param bits=2032 ui=62.5e-12 points=4064
.include header.spice
.include parts.spice

vp sp 0 dc 1 ac 1
vn sn 0 dc -1 ac 1 180
rp sp np 50
rn sn nn 50
xchannel np nn fp fn channel

.ac lin {points} {1/(bits*ui)} {points/(bits*ui)}
.control
op
let far_dc = v(fp) - v(fn)
let near_dc = v(np) - v(nn)
print far_dc near_dc
run
set wr_singlescale
let far = v(fp) - v(fn)
let near = v(np) - v(nn)
wrdata model_channel_far.txt far near
rusage
.endc
.end
