* serialiser main and post paths with their six clock buffers

* arrive delays the half words after the rising edge of ck2, both at their sources
* k segments take the post stream
* these stand before the header, so that a run can override them with its own .param
.param arrive=250p tstep=1p k=0

.include header.spice
.include cells.spice
.include parts.spice

.param tclk=100p tstop={tclk+9.5n}
.param tenergy={tclk+2n} tspan=6n

vdd vdd 0 {vdd}
vmux vdd_mux 0 {vdd}
vclk vdd_clk 0 {vdd}

* clock sources
* the kit drivers invert, so ck2 and ck4_0 rise together at tclk
vck2 src_ck2 0 pulse({vdd} 0 {tclk} 10p 10p 240p 500p)
vck2b src_ck2b 0 pulse(0 {vdd} {tclk} 10p 10p 240p 500p)
vck4_0 src_ck4_0 0 pulse({vdd} 0 {tclk} 10p 10p 115p 250p)
vck4_1 src_ck4_1 0 pulse({vdd} 0 {tclk+62.5p} 10p 10p 115p 250p)
vck4_2 src_ck4_2 0 pulse({vdd} 0 {tclk+125p} 10p 10p 115p 250p)
vck4_3 src_ck4_3 0 pulse({vdd} 0 {tclk+187.5p} 10p 10p 115p 250p)
xdck2 0 vdd src_ck2 ck2_in INVx2_ASAP7_75t_R
xdck2b 0 vdd src_ck2b ck2b_in INVx2_ASAP7_75t_R
xdck4_0 0 vdd src_ck4_0 ck4_in_0 INVx2_ASAP7_75t_R
xdck4_1 0 vdd src_ck4_1 ck4_in_1 INVx2_ASAP7_75t_R
xdck4_2 0 vdd src_ck4_2 ck4_in_2 INVx2_ASAP7_75t_R
xdck4_3 0 vdd src_ck4_3 ck4_in_3 INVx2_ASAP7_75t_R

* clock buffers
xbck2 ck2_in ck2 vdd_clk 0 clkbuf
xbck2b ck2b_in ck2b vdd_clk 0 clkbuf
xbck4_0 ck4_in_0 ck4_0 vdd_clk 0 clkbuf
xbck4_1 ck4_in_1 ck4_1 vdd_clk 0 clkbuf
xbck4_2 ck4_in_2 ck4_2 vdd_clk 0 clkbuf
xbck4_3 ck4_in_3 ck4_3 vdd_clk 0 clkbuf

* half words
* PRBS7 on the main path, and the same line one bit later on the post path
vsrc_main_0 src_main_0 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*1} 3500p {vdd*1} 3510p {vdd*1} 4000p {vdd*1} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*0} 6000p {vdd*0} 6010p {vdd*0} 6500p {vdd*0} 6510p {vdd*1} 7000p {vdd*1} 7010p {vdd*1} 7500p {vdd*1} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}
vsrc_main_1 src_main_1 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*1} 4000p {vdd*1} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*0} 6000p {vdd*0} 6010p {vdd*1} 6500p {vdd*1} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*1} 7500p {vdd*1} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}
vsrc_main_2 src_main_2 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*0} 1500p {vdd*0} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*0} 2500p {vdd*0} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*1} 4000p {vdd*1} 4010p {vdd*0} 4500p {vdd*0} 4510p {vdd*1} 5000p {vdd*1} 5010p {vdd*1} 5500p {vdd*1} 5510p {vdd*1} 6000p {vdd*1} 6010p {vdd*1} 6500p {vdd*1} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*0} 7500p {vdd*0} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}
vsrc_main_3 src_main_3 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*1} 3000p {vdd*1} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*1} 4000p {vdd*1} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*1} 6000p {vdd*1} 6010p {vdd*0} 6500p {vdd*0} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*1} 7500p {vdd*1} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*0}) td={tclk+arrive}
vsrc_main_4 src_main_4 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*0} 1000p {vdd*0} 1010p {vdd*0} 1500p {vdd*0} 1510p {vdd*1} 2000p {vdd*1} 2010p {vdd*0} 2500p {vdd*0} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*0} 4000p {vdd*0} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*1} 6000p {vdd*1} 6010p {vdd*1} 6500p {vdd*1} 6510p {vdd*1} 7000p {vdd*1} 7010p {vdd*0} 7500p {vdd*0} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*0}) td={tclk+arrive}
vsrc_main_5 src_main_5 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*0} 1000p {vdd*0} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*1} 2000p {vdd*1} 2010p {vdd*0} 2500p {vdd*0} 2510p {vdd*1} 3000p {vdd*1} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*0} 4000p {vdd*0} 4010p {vdd*0} 4500p {vdd*0} 4510p {vdd*1} 5000p {vdd*1} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*0} 6000p {vdd*0} 6010p {vdd*0} 6500p {vdd*0} 6510p {vdd*1} 7000p {vdd*1} 7010p {vdd*1} 7500p {vdd*1} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*0} 8500p {vdd*0} 8510p {vdd*1}) td={tclk+arrive}
vsrc_main_6 src_main_6 0 pwl(0 {vdd*0} 500p {vdd*0} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*1} 3500p {vdd*1} 3510p {vdd*0} 4000p {vdd*0} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*0} 6000p {vdd*0} 6010p {vdd*0} 6500p {vdd*0} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*0} 7500p {vdd*0} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}
vsrc_main_7 src_main_7 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*1} 2000p {vdd*1} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*1} 3000p {vdd*1} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*1} 4000p {vdd*1} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*1} 5000p {vdd*1} 5010p {vdd*1} 5500p {vdd*1} 5510p {vdd*1} 6000p {vdd*1} 6010p {vdd*0} 6500p {vdd*0} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*1} 7500p {vdd*1} 7510p {vdd*1} 8000p {vdd*1} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}
vsrc_post_0 src_post_0 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*1} 2000p {vdd*1} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*1} 3000p {vdd*1} 3010p {vdd*1} 3500p {vdd*1} 3510p {vdd*0} 4000p {vdd*0} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*1} 5000p {vdd*1} 5010p {vdd*1} 5500p {vdd*1} 5510p {vdd*1} 6000p {vdd*1} 6010p {vdd*1} 6500p {vdd*1} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*0} 7500p {vdd*0} 7510p {vdd*1} 8000p {vdd*1} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}
vsrc_post_1 src_post_1 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*1} 3500p {vdd*1} 3510p {vdd*1} 4000p {vdd*1} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*0} 6000p {vdd*0} 6010p {vdd*0} 6500p {vdd*0} 6510p {vdd*1} 7000p {vdd*1} 7010p {vdd*1} 7500p {vdd*1} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}
vsrc_post_2 src_post_2 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*1} 4000p {vdd*1} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*0} 6000p {vdd*0} 6010p {vdd*1} 6500p {vdd*1} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*1} 7500p {vdd*1} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}
vsrc_post_3 src_post_3 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*0} 1500p {vdd*0} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*0} 2500p {vdd*0} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*1} 4000p {vdd*1} 4010p {vdd*0} 4500p {vdd*0} 4510p {vdd*1} 5000p {vdd*1} 5010p {vdd*1} 5500p {vdd*1} 5510p {vdd*1} 6000p {vdd*1} 6010p {vdd*1} 6500p {vdd*1} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*0} 7500p {vdd*0} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}
vsrc_post_4 src_post_4 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*1} 3000p {vdd*1} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*1} 4000p {vdd*1} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*1} 6000p {vdd*1} 6010p {vdd*0} 6500p {vdd*0} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*1} 7500p {vdd*1} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*0}) td={tclk+arrive}
vsrc_post_5 src_post_5 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*0} 1000p {vdd*0} 1010p {vdd*0} 1500p {vdd*0} 1510p {vdd*1} 2000p {vdd*1} 2010p {vdd*0} 2500p {vdd*0} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*0} 4000p {vdd*0} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*1} 6000p {vdd*1} 6010p {vdd*1} 6500p {vdd*1} 6510p {vdd*1} 7000p {vdd*1} 7010p {vdd*0} 7500p {vdd*0} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*0}) td={tclk+arrive}
vsrc_post_6 src_post_6 0 pwl(0 {vdd*1} 500p {vdd*1} 510p {vdd*0} 1000p {vdd*0} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*1} 2000p {vdd*1} 2010p {vdd*0} 2500p {vdd*0} 2510p {vdd*1} 3000p {vdd*1} 3010p {vdd*0} 3500p {vdd*0} 3510p {vdd*0} 4000p {vdd*0} 4010p {vdd*0} 4500p {vdd*0} 4510p {vdd*1} 5000p {vdd*1} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*0} 6000p {vdd*0} 6010p {vdd*0} 6500p {vdd*0} 6510p {vdd*1} 7000p {vdd*1} 7010p {vdd*1} 7500p {vdd*1} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*0} 8500p {vdd*0} 8510p {vdd*1}) td={tclk+arrive}
vsrc_post_7 src_post_7 0 pwl(0 {vdd*0} 500p {vdd*0} 510p {vdd*1} 1000p {vdd*1} 1010p {vdd*1} 1500p {vdd*1} 1510p {vdd*0} 2000p {vdd*0} 2010p {vdd*1} 2500p {vdd*1} 2510p {vdd*0} 3000p {vdd*0} 3010p {vdd*1} 3500p {vdd*1} 3510p {vdd*0} 4000p {vdd*0} 4010p {vdd*1} 4500p {vdd*1} 4510p {vdd*0} 5000p {vdd*0} 5010p {vdd*0} 5500p {vdd*0} 5510p {vdd*0} 6000p {vdd*0} 6010p {vdd*0} 6500p {vdd*0} 6510p {vdd*0} 7000p {vdd*0} 7010p {vdd*0} 7500p {vdd*0} 7510p {vdd*0} 8000p {vdd*0} 8010p {vdd*1} 8500p {vdd*1} 8510p {vdd*1}) td={tclk+arrive}

xdm0 0 vdd src_main_0 ser_main_0 INVx2_ASAP7_75t_R
xdm1 0 vdd src_main_1 ser_main_1 INVx2_ASAP7_75t_R
xdm2 0 vdd src_main_2 ser_main_2 INVx2_ASAP7_75t_R
xdm3 0 vdd src_main_3 ser_main_3 INVx2_ASAP7_75t_R
xdm4 0 vdd src_main_4 ser_main_4 INVx2_ASAP7_75t_R
xdm5 0 vdd src_main_5 ser_main_5 INVx2_ASAP7_75t_R
xdm6 0 vdd src_main_6 ser_main_6 INVx2_ASAP7_75t_R
xdm7 0 vdd src_main_7 ser_main_7 INVx2_ASAP7_75t_R
xdp0 0 vdd src_post_0 ser_post_0 INVx2_ASAP7_75t_R
xdp1 0 vdd src_post_1 ser_post_1 INVx2_ASAP7_75t_R
xdp2 0 vdd src_post_2 ser_post_2 INVx2_ASAP7_75t_R
xdp3 0 vdd src_post_3 ser_post_3 INVx2_ASAP7_75t_R
xdp4 0 vdd src_post_4 ser_post_4 INVx2_ASAP7_75t_R
xdp5 0 vdd src_post_5 ser_post_5 INVx2_ASAP7_75t_R
xdp6 0 vdd src_post_6 ser_post_6 INVx2_ASAP7_75t_R
xdp7 0 vdd src_post_7 ser_post_7 INVx2_ASAP7_75t_R

* main path
xm2_0 ser_main_0 ser_main_4 ck2 ck2b mq0 vdd_mux 0 mux2
xm2_1 ser_main_1 ser_main_5 ck2 ck2b mq1 vdd_mux 0 mux2
xm2_2 ser_main_2 ser_main_6 ck2 ck2b mq2 vdd_mux 0 mux2
xm2_3 ser_main_3 ser_main_7 ck2 ck2b mq3 vdd_mux 0 mux2
xm4 mq0 mq1 mq2 mq3 ck4_0 ck4_1 ck4_2 ck4_3 main vdd_mux 0 mux4

* post path, the second load of every clock buffer
xp2_0 ser_post_0 ser_post_4 ck2 ck2b pq0 vdd_mux 0 mux2
xp2_1 ser_post_1 ser_post_5 ck2 ck2b pq1 vdd_mux 0 mux2
xp2_2 ser_post_2 ser_post_6 ck2 ck2b pq2 vdd_mux 0 mux2
xp2_3 ser_post_3 ser_post_7 ck2 ck2b pq3 vdd_mux 0 mux2
xp4 pq0 pq1 pq2 pq3 ck4_0 ck4_1 ck4_2 ck4_3 post vdd_mux 0 mux4

* driver segments and replica, the load of main and post in tutla_tx
* they run from a supply of their own, so the energy figures stay the serialiser's
vseg vdd_seg 0 {vdd}
vtrim0 trim0_src 0 {vdd}
rtrim0 trim0_src trim0 2k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 2k
vtrim2 trim2_src 0 {vdd}
rtrim2 trim2_src trim2 2k
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 2k
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 2k
vtrim5 trim5_src 0 0
rtrim5 trim5_src trim5 2k
vtrim6 trim6_src 0 0
rtrim6 trim6_src trim6 2k
vsel0 sel0_src 0 {k > 0 ? vdd : 0}
rsel0 sel0_src sel0 2k
xseg0 main post sel0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel1 sel1_src 0 {k > 1 ? vdd : 0}
rsel1 sel1_src sel1 2k
xseg1 main post sel1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel2 sel2_src 0 {k > 2 ? vdd : 0}
rsel2 sel2_src sel2 2k
xseg2 main post sel2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel3 sel3_src 0 {k > 3 ? vdd : 0}
rsel3 sel3_src sel3 2k
xseg3 main post sel3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel4 sel4_src 0 {k > 4 ? vdd : 0}
rsel4 sel4_src sel4 2k
xseg4 main post sel4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel5 sel5_src 0 {k > 5 ? vdd : 0}
rsel5 sel5_src sel5 2k
xseg5 main post sel5 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel6 sel6_src 0 {k > 6 ? vdd : 0}
rsel6 sel6_src sel6 2k
xseg6 main post sel6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel7 sel7_src 0 {k > 7 ? vdd : 0}
rsel7 sel7_src sel7 2k
xseg7 main post sel7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel8 sel8_src 0 {k > 8 ? vdd : 0}
rsel8 sel8_src sel8 2k
xseg8 main post sel8 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel9 sel9_src 0 {k > 9 ? vdd : 0}
rsel9 sel9_src sel9 2k
xseg9 main post sel9 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel10 sel10_src 0 {k > 10 ? vdd : 0}
rsel10 sel10_src sel10 2k
xseg10 main post sel10 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel11 sel11_src 0 {k > 11 ? vdd : 0}
rsel11 sel11_src sel11 2k
xseg11 main post sel11 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel12 sel12_src 0 {k > 12 ? vdd : 0}
rsel12 sel12_src sel12 2k
xseg12 main post sel12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel13 sel13_src 0 {k > 13 ? vdd : 0}
rsel13 sel13_src sel13 2k
xseg13 main post sel13 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel14 sel14_src 0 {k > 14 ? vdd : 0}
rsel14 sel14_src sel14 2k
xseg14 main post sel14 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vsel15 sel15_src 0 {k > 15 ? vdd : 0}
rsel15 sel15_src sel15 2k
xseg15 main post sel15 trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd_seg 0 segment
vcal cal_src 0 0
rcal cal_src cal_en 2k
xreplica main cal_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 rep vdd_seg 0 replica
xline padp padn farp farn channel

* wire load of the nets between blocks
cw_ck2 ck2 0 {cwire*cscale}
cw_ck2b ck2b 0 {cwire*cscale}
cw_ck4_0 ck4_0 0 {cwire*cscale}
cw_ck4_1 ck4_1 0 {cwire*cscale}
cw_ck4_2 ck4_2 0 {cwire*cscale}
cw_ck4_3 ck4_3 0 {cwire*cscale}
cw_ser_main_0 ser_main_0 0 {cwire*cscale}
cw_ser_main_1 ser_main_1 0 {cwire*cscale}
cw_ser_main_2 ser_main_2 0 {cwire*cscale}
cw_ser_main_3 ser_main_3 0 {cwire*cscale}
cw_ser_main_4 ser_main_4 0 {cwire*cscale}
cw_ser_main_5 ser_main_5 0 {cwire*cscale}
cw_ser_main_6 ser_main_6 0 {cwire*cscale}
cw_ser_main_7 ser_main_7 0 {cwire*cscale}
cw_ser_post_0 ser_post_0 0 {cwire*cscale}
cw_ser_post_1 ser_post_1 0 {cwire*cscale}
cw_ser_post_2 ser_post_2 0 {cwire*cscale}
cw_ser_post_3 ser_post_3 0 {cwire*cscale}
cw_ser_post_4 ser_post_4 0 {cwire*cscale}
cw_ser_post_5 ser_post_5 0 {cwire*cscale}
cw_ser_post_6 ser_post_6 0 {cwire*cscale}
cw_ser_post_7 ser_post_7 0 {cwire*cscale}
cw_mq0 mq0 0 {cwire*cscale}
cw_mq1 mq1 0 {cwire*cscale}
cw_mq2 mq2 0 {cwire*cscale}
cw_mq3 mq3 0 {cwire*cscale}
cw_pq0 pq0 0 {cwire*cscale}
cw_pq1 pq1 0 {cwire*cscale}
cw_pq2 pq2 0 {cwire*cscale}
cw_pq3 pq3 0 {cwire*cscale}
* main and post run past all 17 segments, with the wire load that tutla_tx gives them
cw_main main 0 {96*cwire*cscale}
cw_post post 0 {96*cwire*cscale}
cw_rep rep 0 {cwire*cscale}

* every node starts at 0 V with the supplies on, because the DC solution of the 44 latches
* needed source stepping and failed after small edits of the deck
.tran {tstep} {tstop} uic

* energy over 12 periods of ck2, both paths and the clock buffers, per bit of the 16 Gb/s line
.meas tran vdd_set param='vdd'
.meas tran arrive_set param='arrive'
.meas tran i_mux avg i(vmux) from={tenergy} to={tenergy+tspan}
.meas tran i_clk avg i(vclk) from={tenergy} to={tenergy+tspan}
.meas tran serialiser_pj_per_bit param='-(i_mux+i_clk)*vdd*62.5p*1e12'
.meas tran clkbuf_pj_per_bit param='-i_clk*vdd*62.5p*1e12'

.control
run
wrdata serialiser_waves.txt v(ck2_in) v(ser_main_0) v(ser_main_1) v(ser_main_2) v(ser_main_3) v(ser_main_4) v(ser_main_5) v(ser_main_6) v(ser_main_7) v(main) v(post)
wrdata serialiser_clocks.txt v(ck2) v(ck2b) v(ck4_0) v(ck4_1) v(ck4_2) v(ck4_3) v(mq0) v(mq1) v(mq2) v(mq3)
rusage time
quit
.endc

.end
