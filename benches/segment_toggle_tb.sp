* segment toggle: one segment at 16 Gb/s into a 16th of the near-end load, energy and gate bounce

.include header.spice
.include cells.spice
.include parts.spice

vdd vdd 0 {vdd}
vsegment segment_vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 1010 from 200 ps for 24 bits, then high; main through kit inverters as in the segment paths bench
vsrc src 0 pwl(0 {vdd} 200p {vdd} 205p 0 262.5p 0 267.5p {vdd} 325p {vdd} 330p 0 387.5p 0 392.5p {vdd} 450p {vdd} 455p 0 512.5p 0 517.5p {vdd} 575p {vdd} 580p 0 637.5p 0 642.5p {vdd} 700p {vdd} 705p 0 762.5p 0 767.5p {vdd} 825p {vdd} 830p 0 887.5p 0 892.5p {vdd} 950p {vdd} 955p 0 1012.5p 0 1017.5p {vdd} 1075p {vdd} 1080p 0 1137.5p 0 1142.5p {vdd} 1200p {vdd} 1205p 0 1262.5p 0 1267.5p {vdd} 1325p {vdd} 1330p 0 1387.5p 0 1392.5p {vdd} 1450p {vdd} 1455p 0 1512.5p 0 1517.5p {vdd} 1575p {vdd} 1580p 0 1637.5p 0 1642.5p {vdd})
xsplit 0 vdd src split INVx2_ASAP7_75t_R
xmain_pre 0 vdd split main_pre INVx4_ASAP7_75t_R
xmain_out0 0 vdd main_pre main INVx4_ASAP7_75t_R
xmain_out1 0 vdd main_pre main INVx4_ASAP7_75t_R
xmain_out2 0 vdd main_pre main INVx4_ASAP7_75t_R
xmain_out3 0 vdd main_pre main INVx4_ASAP7_75t_R
cw_main main 0 {96*cwire*cscale}

* finger code 37 (code 16, loaded at tt) through tie resistances
vhigh high 0 {vdd}
rsel 0 sel 2k
rtrim0 high trim0 2k
rtrim1 0 trim1 2k
rtrim2 high trim2 2k
rtrim3 0 trim3 2k
rtrim4 0 trim4 2k
rtrim5 high trim5 2k
rtrim6 0 trim6 2k

xsegment main 0 sel trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn segment_vdd 0 segment
rload_p padp mid 800
cload_p padp 0 12.5f
rload_n padn mid 800
cload_n padn 0 12.5f

.tran 0.1p 2.2n 0 0.5p

* eight whole periods from 450 ps, and the static draw with main high from 1.9 ns
.control
run
let power = -v(segment_vdd)*i(vsegment)
meas tran toggling_energy integ power from=450p to=1450p
meas tran static_energy integ power from=1900p to=2150p
let static_per_bit_fj = static_energy/4*1e15
let transition_fj = (toggling_energy/16 - static_energy/4)*1e15
print transition_fj static_per_bit_fj

meas tran padp_high max v(padp) from=450p to=1450p
meas tran padp_low min v(padp) from=450p to=1450p
let half = v(vdd)[0]/2
let middle = (padp_high + padp_low)/2
let low20 = padp_low + 0.2*(padp_high - padp_low)
let high80 = padp_low + 0.8*(padp_high - padp_low)
meas tran main_rise when v(main)=$&half rise=1 td=1050p
meas tran main_fall when v(main)=$&half fall=1 td=1100p
meas tran padp_rise when v(padp)=$&middle rise=1 td=1050p
meas tran padp_fall when v(padp)=$&middle fall=1 td=1100p
meas tran padn_fall when v(padn)=$&middle fall=1 td=1050p
meas tran padn_rise when v(padn)=$&middle rise=1 td=1100p
meas tran rise_low when v(padp)=$&low20 rise=1 td=1050p
meas tran rise_high when v(padp)=$&high80 rise=1 td=1050p
meas tran fall_high when v(padp)=$&high80 fall=1 td=1100p
meas tran fall_low when v(padp)=$&low20 fall=1 td=1100p
let delay_rise_ps = (padp_rise - main_rise)*1e12
let delay_fall_ps = (padp_fall - main_fall)*1e12
let p_minus_n_rise_ps = (padp_rise - padn_fall)*1e12
let p_minus_n_fall_ps = (padp_fall - padn_rise)*1e12
let padp_rise_ps = (rise_high - rise_low)*1e12
let padp_fall_ps = (fall_low - fall_high)*1e12
print delay_rise_ps delay_fall_ps p_minus_n_rise_ps p_minus_n_fall_ps padp_rise_ps padp_fall_ps

* finger 5 is on, so trimb5 holds the 46-fin gates of both pads low; read 50 ps after the pad P edge
meas tran trimb5_pp pp v(xsegment.trimb5) from=1000p to=1450p
let settle = padp_rise + 50p
meas tran trimb5_after_50ps find v(xsegment.trimb5) at=$&settle
rusage time
quit
.endc

.end
