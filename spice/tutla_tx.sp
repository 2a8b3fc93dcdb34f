* tutla_tx analog top

.subckt tutla_tx
+ ser_main0 ser_main1 ser_main2 ser_main3 ser_main4 ser_main5 ser_main6 ser_main7
+ ser_post0 ser_post1 ser_post2 ser_post3 ser_post4 ser_post5 ser_post6 ser_post7
+ ck2 ck2b ck4_0 ck4_1 ck4_2 ck4_3
+ post_sel0 post_sel1 post_sel2 post_sel3 post_sel4 post_sel5 post_sel6 post_sel7
+ post_sel8 post_sel9 post_sel10 post_sel11 post_sel12 post_sel13 post_sel14 post_sel15
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ cal_en chop0 chop1 det_track det_high det_reset det_sample cmp_clk
+ cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6
+ padp padn cmp_out vdd vss

* clock buffers, one per phase, each driving both paths
xck2 ck2 ck2_buf vdd vss clkbuf
xck2b ck2b ck2b_buf vdd vss clkbuf
xck4_0 ck4_0 ck4_buf0 vdd vss clkbuf
xck4_1 ck4_1 ck4_buf1 vdd vss clkbuf
xck4_2 ck4_2 ck4_buf2 vdd vss clkbuf
xck4_3 ck4_3 ck4_buf3 vdd vss clkbuf

* main path
xmux2_main0 ser_main0 ser_main4 ck2_buf ck2b_buf q_main0 vdd vss mux2
xmux2_main1 ser_main1 ser_main5 ck2_buf ck2b_buf q_main1 vdd vss mux2
xmux2_main2 ser_main2 ser_main6 ck2_buf ck2b_buf q_main2 vdd vss mux2
xmux2_main3 ser_main3 ser_main7 ck2_buf ck2b_buf q_main3 vdd vss mux2
xmux4_main q_main0 q_main1 q_main2 q_main3 ck4_buf0 ck4_buf1 ck4_buf2 ck4_buf3 main vdd vss mux4

* post path
xmux2_post0 ser_post0 ser_post4 ck2_buf ck2b_buf q_post0 vdd vss mux2
xmux2_post1 ser_post1 ser_post5 ck2_buf ck2b_buf q_post1 vdd vss mux2
xmux2_post2 ser_post2 ser_post6 ck2_buf ck2b_buf q_post2 vdd vss mux2
xmux2_post3 ser_post3 ser_post7 ck2_buf ck2b_buf q_post3 vdd vss mux2
xmux4_post q_post0 q_post1 q_post2 q_post3 ck4_buf0 ck4_buf1 ck4_buf2 ck4_buf3 post vdd vss mux4

* driver segments, always enabled
xseg0 main post post_sel0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg1 main post post_sel1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg2 main post post_sel2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg3 main post post_sel3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg4 main post post_sel4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg5 main post post_sel5 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg6 main post post_sel6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg7 main post post_sel7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg8 main post post_sel8 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg9 main post post_sel9 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg10 main post post_sel10 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg11 main post post_sel11 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg12 main post post_sel12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg13 main post post_sel13 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg14 main post post_sel14 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment
xseg15 main post post_sel15 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss segment

* replica and reference
xreplica main cal_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 rep vdd vss replica
xrefdiv rep cal_en ref vcm vdd vss refdiv

* detectors and comparator
xchopper padp ref chop0 chop1 det_track cal_en det_a det_b vdd vss chopper
xppdet_a det_a det_reset det_track det_high det_sample vcm cal_en swing_a vdd vss ppdet
xppdet_b det_b det_reset det_track det_high det_sample vcm cal_en swing_b vdd vss ppdet
xstrongarm swing_a swing_b cmp_clk cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6 cmp_out vdd vss strongarm

* wire load on the nets of this level
cwire_ck2 ck2_buf 0 {cwire*cscale}
cwire_ck2b ck2b_buf 0 {cwire*cscale}
cwire_ck4_0 ck4_buf0 0 {cwire*cscale}
cwire_ck4_1 ck4_buf1 0 {cwire*cscale}
cwire_ck4_2 ck4_buf2 0 {cwire*cscale}
cwire_ck4_3 ck4_buf3 0 {cwire*cscale}
cwire_qm0 q_main0 0 {cwire*cscale}
cwire_qm1 q_main1 0 {cwire*cscale}
cwire_qm2 q_main2 0 {cwire*cscale}
cwire_qm3 q_main3 0 {cwire*cscale}
cwire_qp0 q_post0 0 {cwire*cscale}
cwire_qp1 q_post1 0 {cwire*cscale}
cwire_qp2 q_post2 0 {cwire*cscale}
cwire_qp3 q_post3 0 {cwire*cscale}
* main and post run past all 17 segments. A segment holds 1,902 fins (2.8 um2 of active at the 27 nm fin and
* 54 nm gate pitch), about 12 um2 drawn, so a 3.5 um pitch; with a 20 um feed from mux4 that is 80 um of M4 at
* 0.18 fF/um (the kit's flow sets M2 to M5 at 0.15 to 0.19 fF/um), 14.4 fF or 96 local wire loads
cwire_main main 0 {96*cwire*cscale}
cwire_post post 0 {96*cwire*cscale}
cwire_rep rep 0 {cwire*cscale}
cwire_ref ref 0 {cwire*cscale}
cwire_vcm vcm 0 {cwire*cscale}
cwire_det_a det_a 0 {cwire*cscale}
cwire_det_b det_b 0 {cwire*cscale}
cwire_swing_a swing_a 0 {cwire*cscale}
cwire_swing_b swing_b 0 {cwire*cscale}
.ends tutla_tx
