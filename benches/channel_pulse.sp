* channel: one 62.5 ps pulse from a 50 ohm per leg source to the far pads
.param swing=0.35 start=1n rise=10p width=52.5p
.include header.spice
.include parts.spice

vp sp 0 pulse(0 {swing} {start} {rise} {rise} {width} 1)
vn sn 0 pulse(0 {-swing} {start} {rise} {rise} {width} 1)
rp sp np 50
rn sn nn 50
xchannel np nn fp fn channel

.tran 1p 64n 0 1p
.control
run
let far = v(fp) - v(fn)
wrdata channel_pulse.txt far
rusage
.endc
.end
