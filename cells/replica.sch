v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=main}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=trim4}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=trim5}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=trim6}
C {opin.sym} -400 -300 0 0 {name=p10 lab=rep}
C {iopin.sym} -400 -270 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p12 lab=vss}
T {enable inverter} 0 -660 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 -600 0 0 {name=Nenable_inv_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {1 fin: static, minimum} -60 -560 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 -600 0 0 {name=Nenable_inv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 -630 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 220 -600 0 0 {name=l6 lab=en}
C {lab_pin.sym} 260 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 -600 0 1 {name=l8 lab=vss}
T {1 fin: static, minimum} 180 -560 0 0 0.2 0.2 {}
T {x is main inverted while en is high and the grounded input inverted otherwise, through the segment's own tristate inverters, so main sees a segment's load} 0 -300 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 -240 0 0 {name=Nmain_invert_pd model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=main_up}
C {lab_pin.sym} -20 -240 0 0 {name=l10 lab=main}
C {lab_pin.sym} 20 -210 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l12 lab=vdd}
T {3 fins: main and post see the same gate load whatever sel} -60 -200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 240 -240 0 0 {name=Nmain_invert_pe model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 260 -270 0 1 {name=l13 lab=x}
C {lab_pin.sym} 220 -240 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 260 -210 0 1 {name=l15 lab=main_up}
C {lab_pin.sym} 260 -240 0 1 {name=l16 lab=vdd}
T {3 fins: main and post see the same gate load whatever sel} 180 -200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 480 -240 0 0 {name=Nmain_invert_ne model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 500 -270 0 1 {name=l17 lab=x}
C {lab_pin.sym} 460 -240 0 0 {name=l18 lab=en}
C {lab_pin.sym} 500 -210 0 1 {name=l19 lab=main_down}
C {lab_pin.sym} 500 -240 0 1 {name=l20 lab=vss}
T {3 fins: main and post see the same gate load whatever sel} 420 -200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 -240 0 0 {name=Nmain_invert_nd model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 740 -270 0 1 {name=l21 lab=main_down}
C {lab_pin.sym} 700 -240 0 0 {name=l22 lab=main}
C {lab_pin.sym} 740 -210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 740 -240 0 1 {name=l24 lab=vss}
T {3 fins: main and post see the same gate load whatever sel} 660 -200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 -240 0 0 {name=Npost_invert_pd model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 980 -270 0 1 {name=l25 lab=post_up}
C {lab_pin.sym} 940 -240 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 980 -210 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 980 -240 0 1 {name=l28 lab=vdd}
T {3 fins: main and post see the same gate load whatever sel} 900 -200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1200 -240 0 0 {name=Npost_invert_pe model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1220 -270 0 1 {name=l29 lab=x}
C {lab_pin.sym} 1180 -240 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1220 -210 0 1 {name=l31 lab=post_up}
C {lab_pin.sym} 1220 -240 0 1 {name=l32 lab=vdd}
T {3 fins: main and post see the same gate load whatever sel} 1140 -200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1440 -240 0 0 {name=Npost_invert_ne model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1460 -270 0 1 {name=l33 lab=x}
C {lab_pin.sym} 1420 -240 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 1460 -210 0 1 {name=l35 lab=post_down}
C {lab_pin.sym} 1460 -240 0 1 {name=l36 lab=vss}
T {3 fins: main and post see the same gate load whatever sel} 1380 -200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1680 -240 0 0 {name=Npost_invert_nd model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1700 -270 0 1 {name=l37 lab=post_down}
C {lab_pin.sym} 1660 -240 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1700 -210 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1700 -240 0 1 {name=l40 lab=vss}
T {3 fins: main and post see the same gate load whatever sel} 1620 -200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 0 -40 0 0 {name=Nbuffer_p model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 -70 0 1 {name=l41 lab=y}
C {lab_pin.sym} -20 -40 0 0 {name=l42 lab=x}
C {lab_pin.sym} 20 -10 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 -40 0 1 {name=l44 lab=vdd}
T {6 fins: drives both branches below} -60 0 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 -40 0 0 {name=Nbuffer_n model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 260 -70 0 1 {name=l45 lab=y}
C {lab_pin.sym} 220 -40 0 0 {name=l46 lab=x}
C {lab_pin.sym} 260 -10 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 260 -40 0 1 {name=l48 lab=vss}
T {6 fins: drives both branches below} 180 0 0 0 0.2 0.2 {}
T {y is the selected stream again; pad P's pass gate and stacked inverter as in a segment with sel low, then its drive stage} 0 -100 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 480 -40 0 0 {name=Ndrive_p_p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 500 -70 0 1 {name=l49 lab=gate_p}
C {lab_pin.sym} 460 -40 0 0 {name=l50 lab=pre_p}
C {lab_pin.sym} 500 -10 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 500 -40 0 1 {name=l52 lab=vdd}
T {12 fins: fan-out about 10 into the pad P switches} 420 0 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 -40 0 0 {name=Ndrive_p_n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 740 -70 0 1 {name=l53 lab=gate_p}
C {lab_pin.sym} 700 -40 0 0 {name=l54 lab=pre_p}
C {lab_pin.sym} 740 -10 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 740 -40 0 1 {name=l56 lab=vss}
T {8 fins: the pull-up switch turns on at the pull-down's pace} 660 0 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 0 160 0 0 {name=Npass_p_n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 130 0 1 {name=l57 lab=pre_p}
C {lab_pin.sym} -20 160 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l59 lab=y}
C {lab_pin.sym} 20 160 0 1 {name=l60 lab=vss}
T {2 fins: light load on y} -60 200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 240 160 0 0 {name=Npass_p_p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 130 0 1 {name=l61 lab=pre_p}
C {lab_pin.sym} 220 160 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 260 190 0 1 {name=l63 lab=y}
C {lab_pin.sym} 260 160 0 1 {name=l64 lab=vdd}
T {2 fins: light load on y} 180 200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 160 0 0 {name=Ninvert_p_pd model=pmos_slvt l=20n nfin=11}
C {lab_pin.sym} 500 130 0 1 {name=l65 lab=invert_p_up}
C {lab_pin.sym} 460 160 0 0 {name=l66 lab=y}
C {lab_pin.sym} 500 190 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 500 160 0 1 {name=l68 lab=vdd}
T {11 fins: the stacked pull-up keeps pace with the pass gate's fall} 420 200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 720 160 0 0 {name=Ninvert_p_pe model=pmos_slvt l=20n nfin=11}
C {lab_pin.sym} 740 130 0 1 {name=l69 lab=pre_p}
C {lab_pin.sym} 700 160 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 740 190 0 1 {name=l71 lab=invert_p_up}
C {lab_pin.sym} 740 160 0 1 {name=l72 lab=vdd}
T {11 fins: the stacked pull-up keeps pace with the pass gate's fall} 660 200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 960 160 0 0 {name=Ninvert_p_ne model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 980 130 0 1 {name=l73 lab=pre_p}
C {lab_pin.sym} 940 160 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 980 190 0 1 {name=l75 lab=invert_p_down}
C {lab_pin.sym} 980 160 0 1 {name=l76 lab=vss}
T {6 fins: the stacked pull-down keeps pace with the pass gate's rise} 900 200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 160 0 0 {name=Ninvert_p_nd model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1220 130 0 1 {name=l77 lab=invert_p_down}
C {lab_pin.sym} 1180 160 0 0 {name=l78 lab=y}
C {lab_pin.sym} 1220 190 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 160 0 1 {name=l80 lab=vss}
T {6 fins: the stacked pull-down keeps pace with the pass gate's rise} 1140 200 0 0 0.2 0.2 {}
T {one data switch per pad and direction, in series with the shared trim bank and the pad resistor} 0 620 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 680 0 0 {name=Nup_p model=pmos_slvt l=20n nfin=144}
C {lab_pin.sym} 20 650 0 1 {name=l81 lab=out_p}
C {lab_pin.sym} -20 680 0 0 {name=l82 lab=gate_p}
C {lab_pin.sym} 20 710 0 1 {name=l83 lab=up_rail}
C {lab_pin.sym} 20 680 0 1 {name=l84 lab=vdd}
T {144 fins: 45 ohm at tt and 66 ohm at ss, sized for the edge; the only large nonlinear part of the leg} -60 720 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 680 0 0 {name=Ndown_p model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 260 650 0 1 {name=l85 lab=out_p}
C {lab_pin.sym} 220 680 0 0 {name=l86 lab=gate_p}
C {lab_pin.sym} 260 710 0 1 {name=l87 lab=down_rail}
C {lab_pin.sym} 260 680 0 1 {name=l88 lab=vss}
T {96 fins: 51 ohm at tt and 68 ohm at ss; pull-up and pull-down legs agree within 0.4 ohm at the pad at every PVT point} 180 720 0 0 0.2 0.2 {}
C {tutla/res.sym} 480 680 0 0 {name=Rpad_p value=200}
C {lab_pin.sym} 480 650 0 1 {name=l89 lab=out_p}
C {lab_pin.sym} 480 710 0 1 {name=l90 lab=rep}
T {200 ohm: the rest of the series resistance is in the trim bank, where the code steps stay even} 420 720 0 0 0.2 0.2 {}
T {pull-up trim bank: a resistor base and seven binary fingers, each a resistor behind a small static switch} 0 980 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 1040 0 0 {name=Ntrim_up0 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1010 0 1 {name=l91 lab=up_finger0}
C {lab_pin.sym} -20 1040 0 0 {name=l92 lab=trimb0}
C {lab_pin.sym} 20 1070 0 1 {name=l93 lab=up_supply}
C {lab_pin.sym} 20 1040 0 1 {name=l94 lab=vdd}
T {2 fins: 6 % of its finger at tt, under 13 % at ss} -60 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 240 1040 0 0 {name=Ntrim_up1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 260 1010 0 1 {name=l95 lab=up_finger1}
C {lab_pin.sym} 220 1040 0 0 {name=l96 lab=trimb1}
C {lab_pin.sym} 260 1070 0 1 {name=l97 lab=up_supply}
C {lab_pin.sym} 260 1040 0 1 {name=l98 lab=vdd}
T {3 fins: 8 % of its finger at tt, under 13 % at ss} 180 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 1040 0 0 {name=Ntrim_up2 model=pmos_slvt l=20n nfin=7}
C {lab_pin.sym} 500 1010 0 1 {name=l99 lab=up_finger2}
C {lab_pin.sym} 460 1040 0 0 {name=l100 lab=trimb2}
C {lab_pin.sym} 500 1070 0 1 {name=l101 lab=up_supply}
C {lab_pin.sym} 500 1040 0 1 {name=l102 lab=vdd}
T {7 fins: 7 % of its finger at tt, under 13 % at ss} 420 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 720 1040 0 0 {name=Ntrim_up3 model=pmos_slvt l=20n nfin=14}
C {lab_pin.sym} 740 1010 0 1 {name=l103 lab=up_finger3}
C {lab_pin.sym} 700 1040 0 0 {name=l104 lab=trimb3}
C {lab_pin.sym} 740 1070 0 1 {name=l105 lab=up_supply}
C {lab_pin.sym} 740 1040 0 1 {name=l106 lab=vdd}
T {14 fins: 7 % of its finger at tt, under 13 % at ss} 660 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 1040 0 0 {name=Ntrim_up4 model=pmos_slvt l=20n nfin=27}
C {lab_pin.sym} 980 1010 0 1 {name=l107 lab=up_finger4}
C {lab_pin.sym} 940 1040 0 0 {name=l108 lab=trimb4}
C {lab_pin.sym} 980 1070 0 1 {name=l109 lab=up_supply}
C {lab_pin.sym} 980 1040 0 1 {name=l110 lab=vdd}
T {27 fins: 7 % of its finger at tt, under 13 % at ss} 900 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1200 1040 0 0 {name=Ntrim_up5 model=pmos_slvt l=20n nfin=54}
C {lab_pin.sym} 1220 1010 0 1 {name=l111 lab=up_finger5}
C {lab_pin.sym} 1180 1040 0 0 {name=l112 lab=trimb5}
C {lab_pin.sym} 1220 1070 0 1 {name=l113 lab=up_supply}
C {lab_pin.sym} 1220 1040 0 1 {name=l114 lab=vdd}
T {54 fins: 7 % of its finger at tt, under 13 % at ss} 1140 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1440 1040 0 0 {name=Ntrim_up6 model=pmos_slvt l=20n nfin=108}
C {lab_pin.sym} 1460 1010 0 1 {name=l115 lab=up_finger6}
C {lab_pin.sym} 1420 1040 0 0 {name=l116 lab=trimb6}
C {lab_pin.sym} 1460 1070 0 1 {name=l117 lab=up_supply}
C {lab_pin.sym} 1460 1040 0 1 {name=l118 lab=vdd}
T {108 fins: 7 % of its finger at tt, under 13 % at ss} 1380 1080 0 0 0.2 0.2 {}
C {tutla/res.sym} 0 1240 0 0 {name=Rtrim_up0 value=51800}
C {lab_pin.sym} 0 1210 0 1 {name=l119 lab=up_finger0}
C {lab_pin.sym} 0 1270 0 1 {name=l120 lab=up_rail}
T {51800 ohm: weight 1, the finest step at the weak end} -60 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 240 1240 0 0 {name=Rtrim_up1 value=25900}
C {lab_pin.sym} 240 1210 0 1 {name=l121 lab=up_finger1}
C {lab_pin.sym} 240 1270 0 1 {name=l122 lab=up_rail}
T {25900 ohm: weight 2} 180 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 480 1240 0 0 {name=Rtrim_up2 value=12950}
C {lab_pin.sym} 480 1210 0 1 {name=l123 lab=up_finger2}
C {lab_pin.sym} 480 1270 0 1 {name=l124 lab=up_rail}
T {12950 ohm: weight 4} 420 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 720 1240 0 0 {name=Rtrim_up3 value=6475}
C {lab_pin.sym} 720 1210 0 1 {name=l125 lab=up_finger3}
C {lab_pin.sym} 720 1270 0 1 {name=l126 lab=up_rail}
T {6475 ohm: weight 8} 660 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 960 1240 0 0 {name=Rtrim_up4 value=3238}
C {lab_pin.sym} 960 1210 0 1 {name=l127 lab=up_finger4}
C {lab_pin.sym} 960 1270 0 1 {name=l128 lab=up_rail}
T {3238 ohm: weight 16} 900 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 1200 1240 0 0 {name=Rtrim_up5 value=1619}
C {lab_pin.sym} 1200 1210 0 1 {name=l129 lab=up_finger5}
C {lab_pin.sym} 1200 1270 0 1 {name=l130 lab=up_rail}
T {1619 ohm: weight 32} 1140 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 1440 1240 0 0 {name=Rtrim_up6 value=809}
C {lab_pin.sym} 1440 1210 0 1 {name=l131 lab=up_finger6}
C {lab_pin.sym} 1440 1270 0 1 {name=l132 lab=up_rail}
T {809 ohm: weight 64} 1380 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 1680 1240 0 0 {name=Rbase_up value=848}
C {lab_pin.sym} 1680 1210 0 1 {name=l133 lab=up_supply}
C {lab_pin.sym} 1680 1270 0 1 {name=l134 lab=up_rail}
T {848 ohm: code 0 stays above 55 ohm at ff for three spare codes} 1620 1280 0 0 0.2 0.2 {}
T {pull-down trim bank: a resistor base and seven binary fingers, each a resistor behind a small static switch} 0 1540 0 0 0.3 0.3 {}
C {tutla/nfet.sym} 0 1600 0 0 {name=Ntrim_down0 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l135 lab=down_finger0}
C {lab_pin.sym} -20 1600 0 0 {name=l136 lab=trim0}
C {lab_pin.sym} 20 1630 0 1 {name=l137 lab=down_supply}
C {lab_pin.sym} 20 1600 0 1 {name=l138 lab=vss}
T {2 fins: 5 % of its finger at tt, under 13 % at ss} -60 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 1600 0 0 {name=Ntrim_down1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 1570 0 1 {name=l139 lab=down_finger1}
C {lab_pin.sym} 220 1600 0 0 {name=l140 lab=trim1}
C {lab_pin.sym} 260 1630 0 1 {name=l141 lab=down_supply}
C {lab_pin.sym} 260 1600 0 1 {name=l142 lab=vss}
T {2 fins: 10 % of its finger at tt, under 13 % at ss} 180 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 480 1600 0 0 {name=Ntrim_down2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 500 1570 0 1 {name=l143 lab=down_finger2}
C {lab_pin.sym} 460 1600 0 0 {name=l144 lab=trim2}
C {lab_pin.sym} 500 1630 0 1 {name=l145 lab=down_supply}
C {lab_pin.sym} 500 1600 0 1 {name=l146 lab=vss}
T {4 fins: 10 % of its finger at tt, under 13 % at ss} 420 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 1600 0 0 {name=Ntrim_down3 model=nmos_slvt l=20n nfin=9}
C {lab_pin.sym} 740 1570 0 1 {name=l147 lab=down_finger3}
C {lab_pin.sym} 700 1600 0 0 {name=l148 lab=trim3}
C {lab_pin.sym} 740 1630 0 1 {name=l149 lab=down_supply}
C {lab_pin.sym} 740 1600 0 1 {name=l150 lab=vss}
T {9 fins: 8 % of its finger at tt, under 13 % at ss} 660 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 960 1600 0 0 {name=Ntrim_down4 model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 980 1570 0 1 {name=l151 lab=down_finger4}
C {lab_pin.sym} 940 1600 0 0 {name=l152 lab=trim4}
C {lab_pin.sym} 980 1630 0 1 {name=l153 lab=down_supply}
C {lab_pin.sym} 980 1600 0 1 {name=l154 lab=vss}
T {18 fins: 8 % of its finger at tt, under 13 % at ss} 900 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 1600 0 0 {name=Ntrim_down5 model=nmos_slvt l=20n nfin=36}
C {lab_pin.sym} 1220 1570 0 1 {name=l155 lab=down_finger5}
C {lab_pin.sym} 1180 1600 0 0 {name=l156 lab=trim5}
C {lab_pin.sym} 1220 1630 0 1 {name=l157 lab=down_supply}
C {lab_pin.sym} 1220 1600 0 1 {name=l158 lab=vss}
T {36 fins: 8 % of its finger at tt, under 13 % at ss} 1140 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1440 1600 0 0 {name=Ntrim_down6 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 1460 1570 0 1 {name=l159 lab=down_finger6}
C {lab_pin.sym} 1420 1600 0 0 {name=l160 lab=trim6}
C {lab_pin.sym} 1460 1630 0 1 {name=l161 lab=down_supply}
C {lab_pin.sym} 1460 1600 0 1 {name=l162 lab=vss}
T {72 fins: 8 % of its finger at tt, under 13 % at ss} 1380 1640 0 0 0.2 0.2 {}
C {tutla/res.sym} 0 1800 0 0 {name=Rtrim_down0 value=51800}
C {lab_pin.sym} 0 1770 0 1 {name=l163 lab=down_finger0}
C {lab_pin.sym} 0 1830 0 1 {name=l164 lab=down_rail}
T {51800 ohm: weight 1, the finest step at the weak end} -60 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 240 1800 0 0 {name=Rtrim_down1 value=25900}
C {lab_pin.sym} 240 1770 0 1 {name=l165 lab=down_finger1}
C {lab_pin.sym} 240 1830 0 1 {name=l166 lab=down_rail}
T {25900 ohm: weight 2} 180 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 480 1800 0 0 {name=Rtrim_down2 value=12950}
C {lab_pin.sym} 480 1770 0 1 {name=l167 lab=down_finger2}
C {lab_pin.sym} 480 1830 0 1 {name=l168 lab=down_rail}
T {12950 ohm: weight 4} 420 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 720 1800 0 0 {name=Rtrim_down3 value=6475}
C {lab_pin.sym} 720 1770 0 1 {name=l169 lab=down_finger3}
C {lab_pin.sym} 720 1830 0 1 {name=l170 lab=down_rail}
T {6475 ohm: weight 8} 660 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 960 1800 0 0 {name=Rtrim_down4 value=3238}
C {lab_pin.sym} 960 1770 0 1 {name=l171 lab=down_finger4}
C {lab_pin.sym} 960 1830 0 1 {name=l172 lab=down_rail}
T {3238 ohm: weight 16} 900 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 1200 1800 0 0 {name=Rtrim_down5 value=1619}
C {lab_pin.sym} 1200 1770 0 1 {name=l173 lab=down_finger5}
C {lab_pin.sym} 1200 1830 0 1 {name=l174 lab=down_rail}
T {1619 ohm: weight 32} 1140 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 1440 1800 0 0 {name=Rtrim_down6 value=809}
C {lab_pin.sym} 1440 1770 0 1 {name=l175 lab=down_finger6}
C {lab_pin.sym} 1440 1830 0 1 {name=l176 lab=down_rail}
T {809 ohm: weight 64} 1380 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 1680 1800 0 0 {name=Rbase_down value=848}
C {lab_pin.sym} 1680 1770 0 1 {name=l177 lab=down_supply}
C {lab_pin.sym} 1680 1830 0 1 {name=l178 lab=down_rail}
T {848 ohm: code 0 stays above 55 ohm at ff for three spare codes} 1620 1840 0 0 0.2 0.2 {}
T {power-down devices: en low opens both banks, so rep floats on refdiv and nothing toggles in data mode} 0 1940 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 2000 0 0 {name=Nenable_up model=pmos_rvt l=20n nfin=768}
C {lab_pin.sym} 20 1970 0 1 {name=l179 lab=up_supply}
C {lab_pin.sym} -20 2000 0 0 {name=l180 lab=enb}
C {lab_pin.sym} 20 2030 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l182 lab=vdd}
T {768 fins: 11 ohm at tt beside the 800 ohm leg, so refdiv's current drops 0.2 mV on it; rvt for low leakage with en low} -60 2040 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 2000 0 0 {name=Nenable_down model=nmos_rvt l=20n nfin=384}
C {lab_pin.sym} 260 1970 0 1 {name=l183 lab=down_supply}
C {lab_pin.sym} 220 2000 0 0 {name=l184 lab=en}
C {lab_pin.sym} 260 2030 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 260 2000 0 1 {name=l186 lab=vss}
T {384 fins: 15 ohm at tt, as the pull-up device} 180 2040 0 0 0.2 0.2 {}
T {trim inverters for the pull-up bank} 0 2340 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 2400 0 0 {name=Ntrim_inv0_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 1 {name=l187 lab=trimb0}
C {lab_pin.sym} -20 2400 0 0 {name=l188 lab=trim0}
C {lab_pin.sym} 20 2430 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l190 lab=vdd}
T {1 fin: static, minimum} -60 2440 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 2400 0 0 {name=Ntrim_inv0_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 2370 0 1 {name=l191 lab=trimb0}
C {lab_pin.sym} 220 2400 0 0 {name=l192 lab=trim0}
C {lab_pin.sym} 260 2430 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 260 2400 0 1 {name=l194 lab=vss}
T {1 fin: static, minimum} 180 2440 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 2400 0 0 {name=Ntrim_inv1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 2370 0 1 {name=l195 lab=trimb1}
C {lab_pin.sym} 460 2400 0 0 {name=l196 lab=trim1}
C {lab_pin.sym} 500 2430 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 500 2400 0 1 {name=l198 lab=vdd}
T {1 fin: static, minimum} 420 2440 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 2400 0 0 {name=Ntrim_inv1_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2370 0 1 {name=l199 lab=trimb1}
C {lab_pin.sym} 700 2400 0 0 {name=l200 lab=trim1}
C {lab_pin.sym} 740 2430 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 740 2400 0 1 {name=l202 lab=vss}
T {1 fin: static, minimum} 660 2440 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 2400 0 0 {name=Ntrim_inv2_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 2370 0 1 {name=l203 lab=trimb2}
C {lab_pin.sym} 940 2400 0 0 {name=l204 lab=trim2}
C {lab_pin.sym} 980 2430 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 980 2400 0 1 {name=l206 lab=vdd}
T {1 fin: static, minimum} 900 2440 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 2400 0 0 {name=Ntrim_inv2_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2370 0 1 {name=l207 lab=trimb2}
C {lab_pin.sym} 1180 2400 0 0 {name=l208 lab=trim2}
C {lab_pin.sym} 1220 2430 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l210 lab=vss}
T {1 fin: static, minimum} 1140 2440 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1440 2400 0 0 {name=Ntrim_inv3_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 2370 0 1 {name=l211 lab=trimb3}
C {lab_pin.sym} 1420 2400 0 0 {name=l212 lab=trim3}
C {lab_pin.sym} 1460 2430 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1460 2400 0 1 {name=l214 lab=vdd}
T {1 fin: static, minimum} 1380 2440 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1680 2400 0 0 {name=Ntrim_inv3_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 2370 0 1 {name=l215 lab=trimb3}
C {lab_pin.sym} 1660 2400 0 0 {name=l216 lab=trim3}
C {lab_pin.sym} 1700 2430 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1700 2400 0 1 {name=l218 lab=vss}
T {1 fin: static, minimum} 1620 2440 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 0 2600 0 0 {name=Ntrim_inv4_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2570 0 1 {name=l219 lab=trimb4}
C {lab_pin.sym} -20 2600 0 0 {name=l220 lab=trim4}
C {lab_pin.sym} 20 2630 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l222 lab=vdd}
T {1 fin: static, minimum} -60 2640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 2600 0 0 {name=Ntrim_inv4_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 2570 0 1 {name=l223 lab=trimb4}
C {lab_pin.sym} 220 2600 0 0 {name=l224 lab=trim4}
C {lab_pin.sym} 260 2630 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 260 2600 0 1 {name=l226 lab=vss}
T {1 fin: static, minimum} 180 2640 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 2600 0 0 {name=Ntrim_inv5_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 2570 0 1 {name=l227 lab=trimb5}
C {lab_pin.sym} 460 2600 0 0 {name=l228 lab=trim5}
C {lab_pin.sym} 500 2630 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 500 2600 0 1 {name=l230 lab=vdd}
T {1 fin: static, minimum} 420 2640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 2600 0 0 {name=Ntrim_inv5_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2570 0 1 {name=l231 lab=trimb5}
C {lab_pin.sym} 700 2600 0 0 {name=l232 lab=trim5}
C {lab_pin.sym} 740 2630 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 740 2600 0 1 {name=l234 lab=vss}
T {1 fin: static, minimum} 660 2640 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 2600 0 0 {name=Ntrim_inv6_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 2570 0 1 {name=l235 lab=trimb6}
C {lab_pin.sym} 940 2600 0 0 {name=l236 lab=trim6}
C {lab_pin.sym} 980 2630 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 980 2600 0 1 {name=l238 lab=vdd}
T {1 fin: static, minimum} 900 2640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 2600 0 0 {name=Ntrim_inv6_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2570 0 1 {name=l239 lab=trimb6}
C {lab_pin.sym} 1180 2600 0 0 {name=l240 lab=trim6}
C {lab_pin.sym} 1220 2630 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1220 2600 0 1 {name=l242 lab=vss}
T {1 fin: static, minimum} 1140 2640 0 0 0.2 0.2 {}
