* model dc: one segment's pad currents over the whole pad range at every finger code, and refdiv against its input
.include header.spice
.include cells.spice
.include parts.spice

vdd vdd 0 {vdd}

* static inputs as levels, as in the segment dc bench: a dc point has no edge for a kit driver to shape
vfinger0 finger0 0 0
btrim0 trim0 0 v={vdd}*v(finger0)
vfinger1 finger1 0 0
btrim1 trim1 0 v={vdd}*v(finger1)
vfinger2 finger2 0 0
btrim2 trim2 0 v={vdd}*v(finger2)
vfinger3 finger3 0 0
btrim3 trim3 0 v={vdd}*v(finger3)
vfinger4 finger4 0 0
btrim4 trim4 0 v={vdd}*v(finger4)
vfinger5 finger5 0 0
btrim5 trim5 0 v={vdd}*v(finger5)
vfinger6 finger6 0 0
btrim6 trim6 0 v={vdd}*v(finger6)
vmain_high main_high 0 {vdd}
vpost post 0 0
vsel sel 0 0
ven en 0 {vdd}

* main=1: padp pulls up and padn pulls down. The two legs are mirror images (one trim bank each way, shared by both
* pads), so this one state holds both directions; the model's check deck takes the other state directly.
xhigh main_high post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp_high padn_low vdd 0 segment

* pad p swept over the whole range, pad n mirrored about mid-rail; each leg's current depends on its own pad only
vfraction fraction 0 0
bsweep level_p 0 v={vdd}*v(fraction)
bmirror level_n 0 v={vdd}*(1-v(fraction))
vpadp_high padp_high level_p 0
vpadn_low padn_low level_n 0

* refdiv alone with its replica input swept; the replica's level is solved from the segment currents above
vrep_fraction rep_fraction 0 0
brep rep_level 0 v={vdd}*v(rep_fraction)
vrep rep rep_level 0
xrefdiv rep en ref vcm vdd 0 refdiv

* 1 Gohm to ground at every node: without it the operating point failed at three finger codes at ff, likely on the
* nodes between two off devices in the segment's stacked tristates; the currents move by 0.05 % or less
.options rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
set appendwrite
let count = 0
while count < 128
  let bit0 = (count - 2*floor(count/2))
  let bit1 = (floor(count/2) - 2*floor(count/4))
  let bit2 = (floor(count/4) - 2*floor(count/8))
  let bit3 = (floor(count/8) - 2*floor(count/16))
  let bit4 = (floor(count/16) - 2*floor(count/32))
  let bit5 = (floor(count/32) - 2*floor(count/64))
  let bit6 = (floor(count/64) - 2*floor(count/128))
  alter vfinger0 dc = $&bit0
  alter vfinger1 dc = $&bit1
  alter vfinger2 dc = $&bit2
  alter vfinger3 dc = $&bit3
  alter vfinger4 dc = $&bit4
  alter vfinger5 dc = $&bit5
  alter vfinger6 dc = $&bit6
  dc vfraction 0 1 0.025
  let code = v(fraction)*0 + count
  let padp_high = i(vpadp_high)
  let padn_low = i(vpadn_low)
  let supply = v(vdd)
  wrdata model_dc.txt code padp_high padn_low supply
  unset wr_vecnames
  setplot const
  destroy all
  let count = count + 1
end
set wr_vecnames
dc vrep_fraction 0 1 0.025
let rep_current = -i(vrep)
wrdata model_refdiv.txt v(rep) rep_current v(ref) v(vcm)
rusage
.endc
.end
