* channel: cable and whole channel in ac, resistances at dc
.include header.spice
.include parts.spice

* cable alone between 50 ohm per leg
vcp cp 0 dc 0 ac 0.5
vcn cn 0 dc 0 ac 0.5 180
rcp cp cnp 50
rcn cn cnn 50
xcable cnp cnn cfp cfn channel_cable
rcfp cfp 0 50
rcfn cfn 0 50

* whole channel from a 50 ohm per leg source
vwp wp 0 dc 0.5 ac 0.5
vwn wn 0 dc -0.5 ac 0.5 180
rwp wp wnp 50
rwn wn wnn 50
xwhole wnp wnn wfp wfn channel

* 1 mA through the far pads, then through the near pads
ifar 0 dfp dc 1m
vfar dfn 0 dc 0
xfar dnp dnn dfp dfn channel
inear 0 enp dc 1m
vnear enn 0 dc 0
xnear enp enn efp efn channel

.control
set wr_singlescale
op
let far_p_ohm = (v(dfp) - v(xfar.tap)) / 1m
let far_n_ohm = v(xfar.tap) / 1m
let far_pads_ohm = v(dfp) / 2m
let near_pads_ohm = v(enp) / 2m
let whole_dc = v(wfp) - v(wfn)
print far_p_ohm far_n_ohm far_pads_ohm near_pads_ohm whole_dc
ac lin 8192 7.8125e6 64e9
let cable = v(cfp) - v(cfn)
let whole = v(wfp) - v(wfn)
wrdata channel_ac.txt cable whole
rusage
.endc
.end
