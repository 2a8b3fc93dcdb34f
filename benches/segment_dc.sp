* segment dc: leg impedance of one segment against finger code, both pads, both states
.include header.spice
.include cells.spice
.include parts.spice

vdd vdd 0 {vdd}

* static inputs are applied as levels: the kit cells' parasitic netlists make every dc point fall back to
* source stepping, and a dc bench has no edge or source impedance for them to set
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
vmain_low main_low 0 0
vpost post 0 0
vsel sel 0 0
ven en 0 {vdd}

* one copy a state: main=1 drives padp high and padn low, main=0 the reverse
xhigh main_high post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp_high padn_low vdd 0 segment
xlow main_low post sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp_low padn_high vdd 0 segment

* pads held at the settled levels of a matched line, then moved 10 mV for the slope
vstep step 0 0
bhigh level_high 0 v=0.75*{vdd}+v(step)
blow level_low 0 v=0.25*{vdd}+v(step)
vpadp_high padp_high level_high 0
vpadn_low padn_low level_low 0
vpadp_low padp_low level_low 0
vpadn_high padn_high level_high 0

.control
let codes = 128
let column_code = vector(2*codes)
let column_level_high = vector(2*codes)
let column_level_low = vector(2*codes)
let column_padp_high = vector(2*codes)
let column_padn_low = vector(2*codes)
let column_padp_low = vector(2*codes)
let column_padn_high = vector(2*codes)
let column_supply = vector(2*codes)
let count = 0
while count < codes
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
  dc vstep -0.005 0.005 0.01
  let row = 2*count
  let column_code[row] = count
  let column_code[row+1] = count
  let column_level_high[row] = v(level_high)[0]
  let column_level_high[row+1] = v(level_high)[1]
  let column_level_low[row] = v(level_low)[0]
  let column_level_low[row+1] = v(level_low)[1]
  let column_padp_high[row] = i(vpadp_high)[0]
  let column_padp_high[row+1] = i(vpadp_high)[1]
  let column_padn_low[row] = i(vpadn_low)[0]
  let column_padn_low[row+1] = i(vpadn_low)[1]
  let column_padp_low[row] = i(vpadp_low)[0]
  let column_padp_low[row+1] = i(vpadp_low)[1]
  let column_padn_high[row] = i(vpadn_high)[0]
  let column_padn_high[row+1] = i(vpadn_high)[1]
  let column_supply[row] = v(vdd)[0]
  let column_supply[row+1] = v(vdd)[1]
  setplot const
  destroy all
  let count = count + 1
end
setplot new
set wr_singlescale
set wr_vecnames
let code = const.column_code
let level_high = const.column_level_high
let level_low = const.column_level_low
let padp_high = const.column_padp_high
let padn_low = const.column_padn_low
let padp_low = const.column_padp_low
let padn_high = const.column_padn_high
let supply = const.column_supply
wrdata segment_dc.txt code level_high level_low padp_high padn_low padp_low padn_high supply

* leg slope impedance at finger code 64; source current falls as the pad rises in either state
let up_p = 0.01/(padp_high[128]-padp_high[129])/16
let down_p = 0.01/(padp_low[128]-padp_low[129])/16
let up_n = 0.01/(padn_high[128]-padn_high[129])/16
let down_n = 0.01/(padn_low[128]-padn_low[129])/16
echo leg_ohm_code64_padp_high = $&up_p
echo leg_ohm_code64_padp_low = $&down_p
echo leg_ohm_code64_padn_high = $&up_n
echo leg_ohm_code64_padn_low = $&down_n
.endc
.end
