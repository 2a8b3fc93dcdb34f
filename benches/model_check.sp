* model check: a de-emphasised state and the other aligned data state of the whole driver, directly, into 50 ohm a leg
* model_segments.spice holds the segment as 16 - k, k and 16 copies (segment_main, segment_post, segment_all);
* model_check_params.spice sets the finger bits (f0 .. f6)
.include header.spice
.include cells.spice
.include parts.spice
.include model_segments.spice
.include model_check_params.spice

vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*f0}
vtrim1 trim1 0 {vdd*f1}
vtrim2 trim2 0 {vdd*f2}
vtrim3 trim3 0 {vdd*f3}
vtrim4 trim4 0 {vdd*f4}
vtrim5 trim5 0 {vdd*f5}
vtrim6 trim6 0 {vdd*f6}
vone one 0 {vdd}

* main = 1 and post = 1: 16 - k segments pull pad P up, the k on the inverted post pull it down
xmain one one 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 fight_p fight_n vdd 0 segment_main
xpost one one one trim0 trim1 trim2 trim3 trim4 trim5 trim6 fight_p fight_n vdd 0 segment_post
rfight_p fight_p fight_tap 50
rfight_n fight_n fight_tap 50

* main = 0 with every segment on main: pad P pulls down, pad N up
xall 0 0 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 low_p low_n vdd 0 segment_all
rlow_p low_p low_tap 50
rlow_n low_n low_tap 50

.control
op
let fight = v(fight_p) - v(fight_n)
let low_padp = v(low_p)
let low_padn = v(low_n)
print fight low_padp low_padn
.endc
.end
