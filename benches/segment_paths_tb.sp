* segment paths: one edge through the main path of some segments and the inverted post path of others

.include header.spice
.include cells.spice
.include parts.spice

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* one source edge, split after a shared kit inverter into the main and the post net; each net has its own
* inverters of 48 fins in all, about as strong as the mux4 output stage
vsrc src 0 pwl(0 {vdd} 300p {vdd} 310p 0 800p 0 810p {vdd})
xsplit 0 vdd src split INVx2_ASAP7_75t_R
xmain_pre 0 vdd split main_pre INVx4_ASAP7_75t_R
xmain_out0 0 vdd main_pre main INVx4_ASAP7_75t_R
xmain_out1 0 vdd main_pre main INVx4_ASAP7_75t_R
xmain_out2 0 vdd main_pre main INVx4_ASAP7_75t_R
xmain_out3 0 vdd main_pre main INVx4_ASAP7_75t_R
xpost_pre 0 vdd split post_pre INVx4_ASAP7_75t_R
xpost_out0 0 vdd post_pre post INVx4_ASAP7_75t_R
xpost_out1 0 vdd post_pre post INVx4_ASAP7_75t_R
xpost_out2 0 vdd post_pre post INVx4_ASAP7_75t_R
xpost_out3 0 vdd post_pre post INVx4_ASAP7_75t_R

* wire load of the main and post run past the 17 segments, as in tutla_tx
cw_main main 0 {96*cwire*cscale}
cw_post post 0 {96*cwire*cscale}

* static pins through tie resistances, a select pin a segment as in tutla_tx
vhigh high 0 {vdd}
rcal_en 0 cal_en 2k

* fingers 15 and 64 (the 50 ohm points at ff and ss) on the segments under test, 37 (tt) on the others
rweak0 high weak0 2k
rweak1 high weak1 2k
rweak2 high weak2 2k
rweak3 high weak3 2k
rweak4 0 weak4 2k
rweak5 0 weak5 2k
rweak6 0 weak6 2k
rstrong0 0 strong0 2k
rstrong1 0 strong1 2k
rstrong2 0 strong2 2k
rstrong3 0 strong3 2k
rstrong4 0 strong4 2k
rstrong5 0 strong5 2k
rstrong6 high strong6 2k
rrest0 high rest0 2k
rrest1 0 rest1 2k
rrest2 high rest2 2k
rrest3 0 rest3 2k
rrest4 0 rest4 2k
rrest5 high rest5 2k
rrest6 0 rest6 2k

* segments under test, on main and on post at each code, each leg into a 16th of the pad load
rsel_main_weak 0 sel_main_weak 2k
xmain_weak main post sel_main_weak weak0 weak1 weak2 weak3 weak4 weak5 weak6 main_weak_p main_weak_n vdd 0 segment
rmain_weak_p main_weak_p mid 800
cmain_weak_p main_weak_p 0 12.5f
rmain_weak_n main_weak_n mid 800
cmain_weak_n main_weak_n 0 12.5f
rsel_post_weak high sel_post_weak 2k
xpost_weak main post sel_post_weak weak0 weak1 weak2 weak3 weak4 weak5 weak6 post_weak_p post_weak_n vdd 0 segment
rpost_weak_p post_weak_p mid 800
cpost_weak_p post_weak_p 0 12.5f
rpost_weak_n post_weak_n mid 800
cpost_weak_n post_weak_n 0 12.5f
rsel_main_strong 0 sel_main_strong 2k
xmain_strong main post sel_main_strong strong0 strong1 strong2 strong3 strong4 strong5 strong6 main_strong_p main_strong_n vdd 0 segment
rmain_strong_p main_strong_p mid 800
cmain_strong_p main_strong_p 0 12.5f
rmain_strong_n main_strong_n mid 800
cmain_strong_n main_strong_n 0 12.5f
rsel_post_strong high sel_post_strong 2k
xpost_strong main post sel_post_strong strong0 strong1 strong2 strong3 strong4 strong5 strong6 post_strong_p post_strong_n vdd 0 segment
rpost_strong_p post_strong_p mid 800
cpost_strong_p post_strong_p 0 12.5f
rpost_strong_n post_strong_n mid 800
cpost_strong_n post_strong_n 0 12.5f

* the rest of the lane at k = 5: nine more segments on main and three on post, each group into its share,
* and the replica, whose driver is off in data mode
rsel_rest_main0 0 sel_rest_main0 2k
xrest_main0 main post sel_rest_main0 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_main_p rest_main_n vdd 0 segment
rsel_rest_main1 0 sel_rest_main1 2k
xrest_main1 main post sel_rest_main1 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_main_p rest_main_n vdd 0 segment
rsel_rest_main2 0 sel_rest_main2 2k
xrest_main2 main post sel_rest_main2 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_main_p rest_main_n vdd 0 segment
rsel_rest_main3 0 sel_rest_main3 2k
xrest_main3 main post sel_rest_main3 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_main_p rest_main_n vdd 0 segment
rsel_rest_main4 0 sel_rest_main4 2k
xrest_main4 main post sel_rest_main4 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_main_p rest_main_n vdd 0 segment
rsel_rest_main5 0 sel_rest_main5 2k
xrest_main5 main post sel_rest_main5 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_main_p rest_main_n vdd 0 segment
rsel_rest_main6 0 sel_rest_main6 2k
xrest_main6 main post sel_rest_main6 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_main_p rest_main_n vdd 0 segment
rsel_rest_main7 0 sel_rest_main7 2k
xrest_main7 main post sel_rest_main7 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_main_p rest_main_n vdd 0 segment
rsel_rest_main8 0 sel_rest_main8 2k
xrest_main8 main post sel_rest_main8 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_main_p rest_main_n vdd 0 segment
rrest_main_p rest_main_p mid {800/9}
crest_main_p rest_main_p 0 {9*12.5f}
rrest_main_n rest_main_n mid {800/9}
crest_main_n rest_main_n 0 {9*12.5f}
rsel_rest_post0 high sel_rest_post0 2k
xrest_post0 main post sel_rest_post0 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_post_p rest_post_n vdd 0 segment
rsel_rest_post1 high sel_rest_post1 2k
xrest_post1 main post sel_rest_post1 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_post_p rest_post_n vdd 0 segment
rsel_rest_post2 high sel_rest_post2 2k
xrest_post2 main post sel_rest_post2 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest_post_p rest_post_n vdd 0 segment
rrest_post_p rest_post_p mid {800/3}
crest_post_p rest_post_p 0 {3*12.5f}
rrest_post_n rest_post_n mid {800/3}
crest_post_n rest_post_n 0 {3*12.5f}
xreplica main cal_en rest0 rest1 rest2 rest3 rest4 rest5 rest6 rep vdd 0 replica
cw_rep rep 0 {cwire*cscale}

.tran 0.1p 1.3n 0 0.5p

* main and post rise after 300 ps and fall after 800 ps, and the pads settle within 200 ps; each leg is timed
* at the middle of its own two levels, each pair where its legs cross
.control
run
let half = v(vdd)[0]/2
meas tran main_rise when v(main)=$&half rise=1 td=250p
meas tran main_fall when v(main)=$&half fall=1 td=750p
meas tran post_rise when v(post)=$&half rise=1 td=250p
meas tran post_fall when v(post)=$&half fall=1 td=750p
meas tran main_weak_p_first find v(main_weak_p) at=250p
meas tran main_weak_p_second find v(main_weak_p) at=750p
let main_weak_p_middle = (main_weak_p_first + main_weak_p_second)/2
meas tran main_weak_p_rise when v(main_weak_p)=$&main_weak_p_middle cross=1 td=250p
meas tran main_weak_p_fall when v(main_weak_p)=$&main_weak_p_middle cross=1 td=750p
meas tran main_weak_n_first find v(main_weak_n) at=250p
meas tran main_weak_n_second find v(main_weak_n) at=750p
let main_weak_n_middle = (main_weak_n_first + main_weak_n_second)/2
meas tran main_weak_n_rise when v(main_weak_n)=$&main_weak_n_middle cross=1 td=250p
meas tran main_weak_n_fall when v(main_weak_n)=$&main_weak_n_middle cross=1 td=750p
meas tran main_weak_pair_rise when v(main_weak_p)=v(main_weak_n) cross=1 td=250p
meas tran main_weak_pair_fall when v(main_weak_p)=v(main_weak_n) cross=1 td=750p
meas tran post_weak_p_first find v(post_weak_p) at=250p
meas tran post_weak_p_second find v(post_weak_p) at=750p
let post_weak_p_middle = (post_weak_p_first + post_weak_p_second)/2
meas tran post_weak_p_rise when v(post_weak_p)=$&post_weak_p_middle cross=1 td=250p
meas tran post_weak_p_fall when v(post_weak_p)=$&post_weak_p_middle cross=1 td=750p
meas tran post_weak_n_first find v(post_weak_n) at=250p
meas tran post_weak_n_second find v(post_weak_n) at=750p
let post_weak_n_middle = (post_weak_n_first + post_weak_n_second)/2
meas tran post_weak_n_rise when v(post_weak_n)=$&post_weak_n_middle cross=1 td=250p
meas tran post_weak_n_fall when v(post_weak_n)=$&post_weak_n_middle cross=1 td=750p
meas tran post_weak_pair_rise when v(post_weak_p)=v(post_weak_n) cross=1 td=250p
meas tran post_weak_pair_fall when v(post_weak_p)=v(post_weak_n) cross=1 td=750p
meas tran main_strong_p_first find v(main_strong_p) at=250p
meas tran main_strong_p_second find v(main_strong_p) at=750p
let main_strong_p_middle = (main_strong_p_first + main_strong_p_second)/2
meas tran main_strong_p_rise when v(main_strong_p)=$&main_strong_p_middle cross=1 td=250p
meas tran main_strong_p_fall when v(main_strong_p)=$&main_strong_p_middle cross=1 td=750p
meas tran main_strong_n_first find v(main_strong_n) at=250p
meas tran main_strong_n_second find v(main_strong_n) at=750p
let main_strong_n_middle = (main_strong_n_first + main_strong_n_second)/2
meas tran main_strong_n_rise when v(main_strong_n)=$&main_strong_n_middle cross=1 td=250p
meas tran main_strong_n_fall when v(main_strong_n)=$&main_strong_n_middle cross=1 td=750p
meas tran main_strong_pair_rise when v(main_strong_p)=v(main_strong_n) cross=1 td=250p
meas tran main_strong_pair_fall when v(main_strong_p)=v(main_strong_n) cross=1 td=750p
meas tran post_strong_p_first find v(post_strong_p) at=250p
meas tran post_strong_p_second find v(post_strong_p) at=750p
let post_strong_p_middle = (post_strong_p_first + post_strong_p_second)/2
meas tran post_strong_p_rise when v(post_strong_p)=$&post_strong_p_middle cross=1 td=250p
meas tran post_strong_p_fall when v(post_strong_p)=$&post_strong_p_middle cross=1 td=750p
meas tran post_strong_n_first find v(post_strong_n) at=250p
meas tran post_strong_n_second find v(post_strong_n) at=750p
let post_strong_n_middle = (post_strong_n_first + post_strong_n_second)/2
meas tran post_strong_n_rise when v(post_strong_n)=$&post_strong_n_middle cross=1 td=250p
meas tran post_strong_n_fall when v(post_strong_n)=$&post_strong_n_middle cross=1 td=750p
meas tran post_strong_pair_rise when v(post_strong_p)=v(post_strong_n) cross=1 td=250p
meas tran post_strong_pair_fall when v(post_strong_p)=v(post_strong_n) cross=1 td=750p
rusage time
quit
.endc

.end
