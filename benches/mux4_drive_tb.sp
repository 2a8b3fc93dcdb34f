* mux4 driving main past the 16 segments and the replica, with the post mux4 on the same clock buffers

.param arrive=250p tclk=100p
.include header.spice
.include cells.spice
.include parts.spice

.param tstop={tclk+6.45n}

vdd vdd 0 {vdd}
vseg vdd_seg 0 {vdd}

* clocks through kit inverters and the clock buffers, ck2 and ck4_0 rising together at tclk
vck2 src_ck2 0 pulse({vdd} 0 {tclk} 10p 10p 240p 500p)
vck2b src_ck2b 0 pulse(0 {vdd} {tclk} 10p 10p 240p 500p)
vck4_0 src_ck4_0 0 pulse({vdd} 0 {tclk} 10p 10p 115p 250p)
vck4_1 src_ck4_1 0 pulse({vdd} 0 {tclk+62.5p} 10p 10p 115p 250p)
vck4_2 src_ck4_2 0 pulse({vdd} 0 {tclk+125p} 10p 10p 115p 250p)
vck4_3 src_ck4_3 0 pulse({vdd} 0 {tclk+187.5p} 10p 10p 115p 250p)
xdck2 0 vdd src_ck2 ck2_in INVx2_ASAP7_75t_R
xdck2b 0 vdd src_ck2b ck2b_in INVx2_ASAP7_75t_R
xdck4_0 0 vdd src_ck4_0 ck4_in0 INVx2_ASAP7_75t_R
xdck4_1 0 vdd src_ck4_1 ck4_in1 INVx2_ASAP7_75t_R
xdck4_2 0 vdd src_ck4_2 ck4_in2 INVx2_ASAP7_75t_R
xdck4_3 0 vdd src_ck4_3 ck4_in3 INVx2_ASAP7_75t_R
xbck2 ck2_in ck2 vdd 0 clkbuf
xbck2b ck2b_in ck2b vdd 0 clkbuf
xbck4_0 ck4_in0 ck4_0 vdd 0 clkbuf
xbck4_1 ck4_in1 ck4_1 vdd 0 clkbuf
xbck4_2 ck4_in2 ck4_2 vdd 0 clkbuf
xbck4_3 ck4_in3 ck4_3 vdd 0 clkbuf

* half words, complemented because the kit inverters invert; half word n reaches the mux2 inputs at
* tclk+arrive+n*500p and leaves main in the windows of ck4 edges 2n+3 and 2n+4 after tclk
* main line: 10101010 00000000 10000100 00100001 00001111 11110111 10111101 11111110 11110000 10101010 01010101,
* post the same line one bit later
vsrc_main0 src_main0 0 pwl(0 0 500p 0 510p {vdd} 1000p {vdd} 1010p 0 1500p 0 1510p {vdd} 2500p {vdd} 2510p 0
+ 5000p 0 5010p {vdd}) td={tclk+arrive}
vsrc_main1 src_main1 0 pwl(0 {vdd} 2500p {vdd} 2510p 0 3000p 0 3010p {vdd} 3500p {vdd} 3510p 0
+ 4500p 0 4510p {vdd} 5000p {vdd} 5010p 0) td={tclk+arrive}
vsrc_main2 src_main2 0 pwl(0 0 500p 0 510p {vdd} 1500p {vdd} 1510p 0 2000p 0 2010p {vdd} 2500p {vdd} 2510p 0
+ 5000p 0 5010p {vdd}) td={tclk+arrive}
vsrc_main3 src_main3 0 pwl(0 {vdd} 2500p {vdd} 2510p 0 4500p 0 4510p {vdd} 5000p {vdd} 5010p 0) td={tclk+arrive}
vsrc_main4 src_main4 0 pwl(0 0 500p 0 510p {vdd} 2000p {vdd} 2010p 0 2500p 0 2510p {vdd} 3000p {vdd} 3010p 0
+ 4000p 0 4010p {vdd} 4500p {vdd} 4510p 0 5000p 0 5010p {vdd}) td={tclk+arrive}
vsrc_main5 src_main5 0 pwl(0 {vdd} 1000p {vdd} 1010p 0 1500p 0 1510p {vdd} 2000p {vdd} 2010p 0
+ 4000p 0 4010p {vdd} 5000p {vdd} 5010p 0) td={tclk+arrive}
vsrc_main6 src_main6 0 pwl(0 0 500p 0 510p {vdd} 2000p {vdd} 2010p 0 3000p 0 3010p {vdd} 3500p {vdd} 3510p 0
+ 4000p 0 4010p {vdd} 4500p {vdd} 4510p 0 5000p 0 5010p {vdd}) td={tclk+arrive}
vsrc_main7 src_main7 0 pwl(0 {vdd} 1500p {vdd} 1510p 0 3500p 0 3510p {vdd} 5000p {vdd} 5010p 0) td={tclk+arrive}
vsrc_post0 src_post0 0 pwl(0 {vdd} 2000p {vdd} 2010p 0 4000p 0 4010p {vdd}) td={tclk+arrive}
vsrc_post1 src_post1 0 pwl(0 0 500p 0 510p {vdd} 1000p {vdd} 1010p 0 1500p 0 1510p {vdd} 2500p {vdd} 2510p 0
+ 5000p 0 5010p {vdd}) td={tclk+arrive}
vsrc_post2 src_post2 0 pwl(0 {vdd} 2500p {vdd} 2510p 0 3000p 0 3010p {vdd} 3500p {vdd} 3510p 0
+ 4500p 0 4510p {vdd} 5000p {vdd} 5010p 0) td={tclk+arrive}
vsrc_post3 src_post3 0 pwl(0 0 500p 0 510p {vdd} 1500p {vdd} 1510p 0 2000p 0 2010p {vdd} 2500p {vdd} 2510p 0
+ 5000p 0 5010p {vdd}) td={tclk+arrive}
vsrc_post4 src_post4 0 pwl(0 {vdd} 2500p {vdd} 2510p 0 4500p 0 4510p {vdd} 5000p {vdd} 5010p 0) td={tclk+arrive}
vsrc_post5 src_post5 0 pwl(0 0 500p 0 510p {vdd} 2000p {vdd} 2010p 0 2500p 0 2510p {vdd} 3000p {vdd} 3010p 0
+ 4000p 0 4010p {vdd} 4500p {vdd} 4510p 0 5000p 0 5010p {vdd}) td={tclk+arrive}
vsrc_post6 src_post6 0 pwl(0 {vdd} 1000p {vdd} 1010p 0 1500p 0 1510p {vdd} 2000p {vdd} 2010p 0
+ 4000p 0 4010p {vdd} 5000p {vdd} 5010p 0) td={tclk+arrive}
vsrc_post7 src_post7 0 pwl(0 0 500p 0 510p {vdd} 2000p {vdd} 2010p 0 3000p 0 3010p {vdd} 3500p {vdd} 3510p 0
+ 4000p 0 4010p {vdd} 4500p {vdd} 4510p 0 5000p 0 5010p {vdd}) td={tclk+arrive}
xdm0 0 vdd src_main0 ser_main0 INVx2_ASAP7_75t_R
xdm1 0 vdd src_main1 ser_main1 INVx2_ASAP7_75t_R
xdm2 0 vdd src_main2 ser_main2 INVx2_ASAP7_75t_R
xdm3 0 vdd src_main3 ser_main3 INVx2_ASAP7_75t_R
xdm4 0 vdd src_main4 ser_main4 INVx2_ASAP7_75t_R
xdm5 0 vdd src_main5 ser_main5 INVx2_ASAP7_75t_R
xdm6 0 vdd src_main6 ser_main6 INVx2_ASAP7_75t_R
xdm7 0 vdd src_main7 ser_main7 INVx2_ASAP7_75t_R
xdp0 0 vdd src_post0 ser_post0 INVx2_ASAP7_75t_R
xdp1 0 vdd src_post1 ser_post1 INVx2_ASAP7_75t_R
xdp2 0 vdd src_post2 ser_post2 INVx2_ASAP7_75t_R
xdp3 0 vdd src_post3 ser_post3 INVx2_ASAP7_75t_R
xdp4 0 vdd src_post4 ser_post4 INVx2_ASAP7_75t_R
xdp5 0 vdd src_post5 ser_post5 INVx2_ASAP7_75t_R
xdp6 0 vdd src_post6 ser_post6 INVx2_ASAP7_75t_R
xdp7 0 vdd src_post7 ser_post7 INVx2_ASAP7_75t_R

* serialiser, both paths as in tutla_tx
xm2_0 ser_main0 ser_main4 ck2 ck2b q_main0 vdd 0 mux2
xm2_1 ser_main1 ser_main5 ck2 ck2b q_main1 vdd 0 mux2
xm2_2 ser_main2 ser_main6 ck2 ck2b q_main2 vdd 0 mux2
xm2_3 ser_main3 ser_main7 ck2 ck2b q_main3 vdd 0 mux2
xm4 q_main0 q_main1 q_main2 q_main3 ck4_0 ck4_1 ck4_2 ck4_3 main vdd 0 mux4
xp2_0 ser_post0 ser_post4 ck2 ck2b q_post0 vdd 0 mux2
xp2_1 ser_post1 ser_post5 ck2 ck2b q_post1 vdd 0 mux2
xp2_2 ser_post2 ser_post6 ck2 ck2b q_post2 vdd 0 mux2
xp2_3 ser_post3 ser_post7 ck2 ck2b q_post3 vdd 0 mux2
xp4 q_post0 q_post1 q_post2 q_post3 ck4_0 ck4_1 ck4_2 ck4_3 post vdd 0 mux4

* every segment on main (k = 0, the heaviest load of main) at a mid-range trim, pads into 50 ohm and 200 fF each;
* the replica holds main with its driver off, as in data mode
vtrim_high trim_high 0 {vdd}
rtrim0 trim_high trim0 2k
rtrim1 0 trim1 2k
rtrim2 trim_high trim2 2k
rtrim3 0 trim3 2k
rtrim4 trim_high trim4 2k
rtrim5 0 trim5 2k
rtrim6 0 trim6 2k
xseg0 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg1 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg2 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg3 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg4 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg5 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg6 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg7 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg8 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg9 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg10 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg11 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg12 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg13 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg14 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xseg15 main post 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
xreplica main 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 rep vdd_seg 0 replica
vmid mid 0 {vdd/2}
rpadp padp mid 50
cpadp padp 0 200f
rpadn padn mid 50
cpadn padn 0 200f

* wire load of the nets between blocks, as in tutla_tx
cw_ck2 ck2 0 {cwire*cscale}
cw_ck2b ck2b 0 {cwire*cscale}
cw_ck4_0 ck4_0 0 {cwire*cscale}
cw_ck4_1 ck4_1 0 {cwire*cscale}
cw_ck4_2 ck4_2 0 {cwire*cscale}
cw_ck4_3 ck4_3 0 {cwire*cscale}
cw_qm0 q_main0 0 {cwire*cscale}
cw_qm1 q_main1 0 {cwire*cscale}
cw_qm2 q_main2 0 {cwire*cscale}
cw_qm3 q_main3 0 {cwire*cscale}
cw_qp0 q_post0 0 {cwire*cscale}
cw_qp1 q_post1 0 {cwire*cscale}
cw_qp2 q_post2 0 {cwire*cscale}
cw_qp3 q_post3 0 {cwire*cscale}
cw_main main 0 {96*cwire*cscale}
cw_post post 0 {96*cwire*cscale}
cw_rep rep 0 {cwire*cscale}

* every node starts at 0 V with the supplies on, as in the serialiser bench (the latches' operating point needs
* source stepping)
.tran 1p {tstop} 0 1p uic

* the edge times below are the ck4 source edges (tclk = 100 ps); a measure that finds no crossing fails the run
.control
set num_threads=1
run
wrdata mux4_drive_waves.txt v(main) v(post) v(ck4_0) v(ck4_1) v(ck4_2) v(ck4_3)
let half = v(vdd)[0]/2
let low = 0.4*half
let high = 1.6*half

* 20-80 % edges out of long runs
meas tran rise_start when v(main)=$&low rise=1 td=3.1n
meas tran rise_end when v(main)=$&high rise=1 td=3.1n
meas tran fall_start when v(main)=$&high fall=1 td=5.1n
meas tran fall_end when v(main)=$&low fall=1 td=5.1n

* isolated ones, each rising edge launched by its own window
meas tran ck_one0 when v(ck4_0)=$&half rise=1 td=1.85n
meas tran up_one0 when v(main)=$&half rise=1 td=1.85n
meas tran down_one0 when v(main)=$&half fall=1 td=1.85n
meas tran high_one0 max v(main) from=$&up_one0 to=$&down_one0
meas tran ck_one1 when v(ck4_1)=$&half rise=1 td=2.1625n
meas tran up_one1 when v(main)=$&half rise=1 td=2.1625n
meas tran down_one1 when v(main)=$&half fall=1 td=2.1625n
meas tran high_one1 max v(main) from=$&up_one1 to=$&down_one1
meas tran ck_one2 when v(ck4_2)=$&half rise=1 td=2.475n
meas tran up_one2 when v(main)=$&half rise=1 td=2.475n
meas tran down_one2 when v(main)=$&half fall=1 td=2.475n
meas tran high_one2 max v(main) from=$&up_one2 to=$&down_one2
meas tran ck_one3 when v(ck4_3)=$&half rise=1 td=2.7875n
meas tran up_one3 when v(main)=$&half rise=1 td=2.7875n
meas tran down_one3 when v(main)=$&half fall=1 td=2.7875n
meas tran high_one3 max v(main) from=$&up_one3 to=$&down_one3

* isolated zeros, each falling edge launched by its own window
meas tran ck_zero0 when v(ck4_0)=$&half rise=1 td=3.6n
meas tran down_zero0 when v(main)=$&half fall=1 td=3.6n
meas tran up_zero0 when v(main)=$&half rise=1 td=3.6n
meas tran low_zero0 min v(main) from=$&down_zero0 to=$&up_zero0
meas tran ck_zero1 when v(ck4_1)=$&half rise=1 td=3.9125n
meas tran down_zero1 when v(main)=$&half fall=1 td=3.9125n
meas tran up_zero1 when v(main)=$&half rise=1 td=3.9125n
meas tran low_zero1 min v(main) from=$&down_zero1 to=$&up_zero1
meas tran ck_zero2 when v(ck4_2)=$&half rise=1 td=4.225n
meas tran down_zero2 when v(main)=$&half fall=1 td=4.225n
meas tran up_zero2 when v(main)=$&half rise=1 td=4.225n
meas tran low_zero2 min v(main) from=$&down_zero2 to=$&up_zero2
meas tran ck_zero3 when v(ck4_3)=$&half rise=1 td=4.7875n
meas tran down_zero3 when v(main)=$&half fall=1 td=4.7875n
meas tran up_zero3 when v(main)=$&half rise=1 td=4.7875n
meas tran low_zero3 min v(main) from=$&down_zero3 to=$&up_zero3

* alternating bits: the extreme level within a bit and a half from where the isolated bit of the same window
* crossed, so that an edge moved by the pattern cannot shift the search onto another bit
let from_time = 5.6n + up_one0 - 1.85n
let to_time = from_time + 93.75p
meas tran high_alt0 max v(main) from=$&from_time to=$&to_time
let from_time = 6.1625n + up_one1 - 2.1625n
let to_time = from_time + 93.75p
meas tran high_alt1 max v(main) from=$&from_time to=$&to_time
let from_time = 5.725n + up_one2 - 2.475n
let to_time = from_time + 93.75p
meas tran high_alt2 max v(main) from=$&from_time to=$&to_time
let from_time = 6.2875n + up_one3 - 2.7875n
let to_time = from_time + 93.75p
meas tran high_alt3 max v(main) from=$&from_time to=$&to_time
let from_time = 6.1n + down_zero0 - 3.6n
let to_time = from_time + 93.75p
meas tran low_alt0 min v(main) from=$&from_time to=$&to_time
let from_time = 5.6625n + down_zero1 - 3.9125n
let to_time = from_time + 93.75p
meas tran low_alt1 min v(main) from=$&from_time to=$&to_time
let from_time = 6.225n + down_zero2 - 4.225n
let to_time = from_time + 93.75p
meas tran low_alt2 min v(main) from=$&from_time to=$&to_time
let from_time = 5.5375n + down_zero3 - 4.7875n
let to_time = from_time + 93.75p
meas tran low_alt3 min v(main) from=$&from_time to=$&to_time

* figures
let rise_ps = (rise_end - rise_start)*1e12
let fall_ps = (fall_end - fall_start)*1e12
let rising = vector(4)
let falling = vector(4)
let rising[0] = up_one0 - ck_one0
let rising[1] = up_one1 - ck_one1
let rising[2] = up_one2 - ck_one2
let rising[3] = up_one3 - ck_one3
let falling[0] = down_zero0 - ck_zero0
let falling[1] = down_zero1 - ck_zero1
let falling[2] = down_zero2 - ck_zero2
let falling[3] = down_zero3 - ck_zero3
let window_rise0_ps = rising[0]*1e12
let window_rise1_ps = rising[1]*1e12
let window_rise2_ps = rising[2]*1e12
let window_rise3_ps = rising[3]*1e12
let window_fall0_ps = falling[0]*1e12
let window_fall1_ps = falling[1]*1e12
let window_fall2_ps = falling[2]*1e12
let window_fall3_ps = falling[3]*1e12
let spread_rise_ps = (vecmax(rising) - vecmin(rising))*1e12
let spread_fall_ps = (vecmax(falling) - vecmin(falling))*1e12
let rise_minus_fall_ps = (mean(rising) - mean(falling))*1e12
let highs = vector(8)
let lows = vector(8)
let highs[0] = high_one0
let highs[4] = high_alt0
let highs[1] = high_one1
let highs[5] = high_alt1
let highs[2] = high_one2
let highs[6] = high_alt2
let highs[3] = high_one3
let highs[7] = high_alt3
let lows[0] = low_zero0
let lows[4] = low_alt0
let lows[1] = low_zero1
let lows[5] = low_alt1
let lows[2] = low_zero2
let lows[6] = low_alt2
let lows[3] = low_zero3
let lows[7] = low_alt3
let min_high = vecmin(highs)
let max_low = vecmax(lows)
let vdd_set = 2*half
print rise_ps fall_ps
print window_rise0_ps window_rise1_ps window_rise2_ps window_rise3_ps spread_rise_ps
print window_fall0_ps window_fall1_ps window_fall2_ps window_fall3_ps spread_fall_ps
print rise_minus_fall_ps min_high max_low vdd_set
rusage time
quit
.endc

.end
