* channel: near-end step from a 50 ohm per leg source
.param swing=0.35 start=1n rise=20p
.include header.spice
.include parts.spice

vp sp 0 pwl(0 0 {start} 0 {start+rise} {swing})
vn sn 0 pwl(0 0 {start} 0 {start+rise} {-swing})
rp sp np 50
rn sn nn 50
xchannel np nn fp fn channel

* the final level at dc
vdp dp 0 dc {swing}
vdn dn 0 dc {-swing}
rdp dp dnp 50
rdn dn dnn 50
xdc dnp dnn dfp dfn channel

.tran 1p 513n 0 5p
.control
op
let near_final = v(dnp) - v(dnn)
print near_final
run
let near = v(np) - v(nn)
wrdata channel_step.txt near
rusage
.endc
.end
