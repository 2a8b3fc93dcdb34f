v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=main}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=post}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=trim4}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=trim5}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=trim6}
C {opin.sym} -400 -300 0 0 {name=p11 lab=padp}
C {opin.sym} -400 -270 0 0 {name=p12 lab=padn}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p14 lab=vss}
T {select inverter} 0 -660 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 -600 0 0 {name=Nselect_p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=selb}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {3 fins: holds selb still under the gates it kicks} -60 -560 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 -600 0 0 {name=Nselect_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 260 -630 0 1 {name=l5 lab=selb}
C {lab_pin.sym} 220 -600 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 260 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 -600 0 1 {name=l8 lab=vss}
T {3 fins: holds selb still under the gates it kicks} 180 -560 0 0 0.2 0.2 {}
T {x is the selected stream inverted; like tristate inverters on main and post keep both nets' load independent of k} 0 -300 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 -240 0 0 {name=Nmain_invert_pd model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=main_up}
C {lab_pin.sym} -20 -240 0 0 {name=l10 lab=main}
C {lab_pin.sym} 20 -210 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l12 lab=vdd}
T {3 fins: main and post see the same gate load whatever sel} -60 -200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 240 -240 0 0 {name=Nmain_invert_pe model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 260 -270 0 1 {name=l13 lab=x}
C {lab_pin.sym} 220 -240 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 260 -210 0 1 {name=l15 lab=main_up}
C {lab_pin.sym} 260 -240 0 1 {name=l16 lab=vdd}
T {3 fins: main and post see the same gate load whatever sel} 180 -200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 480 -240 0 0 {name=Nmain_invert_ne model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 500 -270 0 1 {name=l17 lab=x}
C {lab_pin.sym} 460 -240 0 0 {name=l18 lab=selb}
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
C {lab_pin.sym} 940 -240 0 0 {name=l26 lab=post}
C {lab_pin.sym} 980 -210 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 980 -240 0 1 {name=l28 lab=vdd}
T {3 fins: main and post see the same gate load whatever sel} 900 -200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1200 -240 0 0 {name=Npost_invert_pe model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1220 -270 0 1 {name=l29 lab=x}
C {lab_pin.sym} 1180 -240 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 1220 -210 0 1 {name=l31 lab=post_up}
C {lab_pin.sym} 1220 -240 0 1 {name=l32 lab=vdd}
T {3 fins: main and post see the same gate load whatever sel} 1140 -200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1440 -240 0 0 {name=Npost_invert_ne model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1460 -270 0 1 {name=l33 lab=x}
C {lab_pin.sym} 1420 -240 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 1460 -210 0 1 {name=l35 lab=post_down}
C {lab_pin.sym} 1460 -240 0 1 {name=l36 lab=vss}
T {3 fins: main and post see the same gate load whatever sel} 1380 -200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1680 -240 0 0 {name=Npost_invert_nd model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1700 -270 0 1 {name=l37 lab=post_down}
C {lab_pin.sym} 1660 -240 0 0 {name=l38 lab=post}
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
T {y is the selected stream again, and the drive stages turn pre_p and pre_n onto the switch gates (slvt throughout, so the longer path stays fast at ss)} 0 -100 0 0 0.3 0.3 {}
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
C {tutla/pfet.sym} 960 -40 0 0 {name=Ndrive_n_p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 980 -70 0 1 {name=l57 lab=gate_n}
C {lab_pin.sym} 940 -40 0 0 {name=l58 lab=pre_n}
C {lab_pin.sym} 980 -10 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 980 -40 0 1 {name=l60 lab=vdd}
T {12 fins: fan-out about 10 into the pad N switches} 900 0 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 -40 0 0 {name=Ndrive_n_n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1220 -70 0 1 {name=l61 lab=gate_n}
C {lab_pin.sym} 1180 -40 0 0 {name=l62 lab=pre_n}
C {lab_pin.sym} 1220 -10 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 -40 0 1 {name=l64 lab=vss}
T {8 fins: the pull-up switch turns on at the pull-down's pace} 1140 0 0 0 0.2 0.2 {}
T {sel=0: pad P takes y through the pass gate and pad N takes it inverted; sel=1 swaps the two, which inverts post with no stage of its own} 0 100 0 0 0.3 0.3 {}
C {tutla/nfet.sym} 0 160 0 0 {name=Npass_p_n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 130 0 1 {name=l65 lab=pre_p}
C {lab_pin.sym} -20 160 0 0 {name=l66 lab=selb}
C {lab_pin.sym} 20 190 0 1 {name=l67 lab=y}
C {lab_pin.sym} 20 160 0 1 {name=l68 lab=vss}
T {2 fins: light load on y} -60 200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 240 160 0 0 {name=Npass_p_p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 130 0 1 {name=l69 lab=pre_p}
C {lab_pin.sym} 220 160 0 0 {name=l70 lab=sel}
C {lab_pin.sym} 260 190 0 1 {name=l71 lab=y}
C {lab_pin.sym} 260 160 0 1 {name=l72 lab=vdd}
T {2 fins: light load on y} 180 200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 160 0 0 {name=Ninvert_p_pd model=pmos_slvt l=20n nfin=11}
C {lab_pin.sym} 500 130 0 1 {name=l73 lab=invert_p_up}
C {lab_pin.sym} 460 160 0 0 {name=l74 lab=y}
C {lab_pin.sym} 500 190 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 500 160 0 1 {name=l76 lab=vdd}
T {11 fins: the stacked pull-up keeps pace with the pass gate's fall} 420 200 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 720 160 0 0 {name=Ninvert_p_pe model=pmos_slvt l=20n nfin=11}
C {lab_pin.sym} 740 130 0 1 {name=l77 lab=pre_p}
C {lab_pin.sym} 700 160 0 0 {name=l78 lab=selb}
C {lab_pin.sym} 740 190 0 1 {name=l79 lab=invert_p_up}
C {lab_pin.sym} 740 160 0 1 {name=l80 lab=vdd}
T {11 fins: the stacked pull-up keeps pace with the pass gate's fall} 660 200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 960 160 0 0 {name=Ninvert_p_ne model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 980 130 0 1 {name=l81 lab=pre_p}
C {lab_pin.sym} 940 160 0 0 {name=l82 lab=sel}
C {lab_pin.sym} 980 190 0 1 {name=l83 lab=invert_p_down}
C {lab_pin.sym} 980 160 0 1 {name=l84 lab=vss}
T {6 fins: the stacked pull-down keeps pace with the pass gate's rise} 900 200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 160 0 0 {name=Ninvert_p_nd model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1220 130 0 1 {name=l85 lab=invert_p_down}
C {lab_pin.sym} 1180 160 0 0 {name=l86 lab=y}
C {lab_pin.sym} 1220 190 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 160 0 1 {name=l88 lab=vss}
T {6 fins: the stacked pull-down keeps pace with the pass gate's rise} 1140 200 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 0 380 0 0 {name=Npass_n_n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 350 0 1 {name=l89 lab=pre_n}
C {lab_pin.sym} -20 380 0 0 {name=l90 lab=sel}
C {lab_pin.sym} 20 410 0 1 {name=l91 lab=y}
C {lab_pin.sym} 20 380 0 1 {name=l92 lab=vss}
T {2 fins: light load on y} -60 420 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 240 380 0 0 {name=Npass_n_p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 350 0 1 {name=l93 lab=pre_n}
C {lab_pin.sym} 220 380 0 0 {name=l94 lab=selb}
C {lab_pin.sym} 260 410 0 1 {name=l95 lab=y}
C {lab_pin.sym} 260 380 0 1 {name=l96 lab=vdd}
T {2 fins: light load on y} 180 420 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 380 0 0 {name=Ninvert_n_pd model=pmos_slvt l=20n nfin=11}
C {lab_pin.sym} 500 350 0 1 {name=l97 lab=invert_n_up}
C {lab_pin.sym} 460 380 0 0 {name=l98 lab=y}
C {lab_pin.sym} 500 410 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 500 380 0 1 {name=l100 lab=vdd}
T {11 fins: the stacked pull-up keeps pace with the pass gate's fall} 420 420 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 720 380 0 0 {name=Ninvert_n_pe model=pmos_slvt l=20n nfin=11}
C {lab_pin.sym} 740 350 0 1 {name=l101 lab=pre_n}
C {lab_pin.sym} 700 380 0 0 {name=l102 lab=sel}
C {lab_pin.sym} 740 410 0 1 {name=l103 lab=invert_n_up}
C {lab_pin.sym} 740 380 0 1 {name=l104 lab=vdd}
T {11 fins: the stacked pull-up keeps pace with the pass gate's fall} 660 420 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 960 380 0 0 {name=Ninvert_n_ne model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 980 350 0 1 {name=l105 lab=pre_n}
C {lab_pin.sym} 940 380 0 0 {name=l106 lab=selb}
C {lab_pin.sym} 980 410 0 1 {name=l107 lab=invert_n_down}
C {lab_pin.sym} 980 380 0 1 {name=l108 lab=vss}
T {6 fins: the stacked pull-down keeps pace with the pass gate's rise} 900 420 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 380 0 0 {name=Ninvert_n_nd model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1220 350 0 1 {name=l109 lab=invert_n_down}
C {lab_pin.sym} 1180 380 0 0 {name=l110 lab=y}
C {lab_pin.sym} 1220 410 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 380 0 1 {name=l112 lab=vss}
T {6 fins: the stacked pull-down keeps pace with the pass gate's rise} 1140 420 0 0 0.2 0.2 {}
T {one data switch per pad and direction, in series with the shared trim bank and the pad resistor} 0 620 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 680 0 0 {name=Nup_p model=pmos_slvt l=20n nfin=144}
C {lab_pin.sym} 20 650 0 1 {name=l113 lab=out_p}
C {lab_pin.sym} -20 680 0 0 {name=l114 lab=gate_p}
C {lab_pin.sym} 20 710 0 1 {name=l115 lab=up_rail}
C {lab_pin.sym} 20 680 0 1 {name=l116 lab=vdd}
T {144 fins: 45 ohm at tt and 66 ohm at ss, sized for the edge; the only large nonlinear part of the leg} -60 720 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 680 0 0 {name=Ndown_p model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 260 650 0 1 {name=l117 lab=out_p}
C {lab_pin.sym} 220 680 0 0 {name=l118 lab=gate_p}
C {lab_pin.sym} 260 710 0 1 {name=l119 lab=down_rail}
C {lab_pin.sym} 260 680 0 1 {name=l120 lab=vss}
T {96 fins: 51 ohm at tt and 68 ohm at ss; pull-up and pull-down legs agree within 0.4 ohm at the pad at every PVT point} 180 720 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 680 0 0 {name=Nup_n model=pmos_slvt l=20n nfin=144}
C {lab_pin.sym} 500 650 0 1 {name=l121 lab=out_n}
C {lab_pin.sym} 460 680 0 0 {name=l122 lab=gate_n}
C {lab_pin.sym} 500 710 0 1 {name=l123 lab=up_rail}
C {lab_pin.sym} 500 680 0 1 {name=l124 lab=vdd}
T {144 fins: 45 ohm at tt and 66 ohm at ss, sized for the edge; the only large nonlinear part of the leg} 420 720 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 680 0 0 {name=Ndown_n model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 740 650 0 1 {name=l125 lab=out_n}
C {lab_pin.sym} 700 680 0 0 {name=l126 lab=gate_n}
C {lab_pin.sym} 740 710 0 1 {name=l127 lab=down_rail}
C {lab_pin.sym} 740 680 0 1 {name=l128 lab=vss}
T {96 fins: 51 ohm at tt and 68 ohm at ss; pull-up and pull-down legs agree within 0.4 ohm at the pad at every PVT point} 660 720 0 0 0.2 0.2 {}
C {tutla/res.sym} 960 680 0 0 {name=Rpad_p value=200}
C {lab_pin.sym} 960 650 0 1 {name=l129 lab=out_p}
C {lab_pin.sym} 960 710 0 1 {name=l130 lab=padp}
T {200 ohm: the rest of the series resistance is in the trim bank, where the code steps stay even} 900 720 0 0 0.2 0.2 {}
C {tutla/res.sym} 1200 680 0 0 {name=Rpad_n value=200}
C {lab_pin.sym} 1200 650 0 1 {name=l131 lab=out_n}
C {lab_pin.sym} 1200 710 0 1 {name=l132 lab=padn}
T {200 ohm: the rest of the series resistance is in the trim bank, where the code steps stay even} 1140 720 0 0 0.2 0.2 {}
T {pull-up trim bank, shared by both pads: a resistor base and seven binary fingers, each a resistor behind a small static switch} 0 980 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 1040 0 0 {name=Ntrim_up0 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1010 0 1 {name=l133 lab=up_finger0}
C {lab_pin.sym} -20 1040 0 0 {name=l134 lab=trimb0}
C {lab_pin.sym} 20 1070 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l136 lab=vdd}
T {2 fins: 6 % of its finger at tt, under 13 % at ss} -60 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 240 1040 0 0 {name=Ntrim_up1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 260 1010 0 1 {name=l137 lab=up_finger1}
C {lab_pin.sym} 220 1040 0 0 {name=l138 lab=trimb1}
C {lab_pin.sym} 260 1070 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 260 1040 0 1 {name=l140 lab=vdd}
T {3 fins: 8 % of its finger at tt, under 13 % at ss} 180 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 1040 0 0 {name=Ntrim_up2 model=pmos_slvt l=20n nfin=7}
C {lab_pin.sym} 500 1010 0 1 {name=l141 lab=up_finger2}
C {lab_pin.sym} 460 1040 0 0 {name=l142 lab=trimb2}
C {lab_pin.sym} 500 1070 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 500 1040 0 1 {name=l144 lab=vdd}
T {7 fins: 7 % of its finger at tt, under 13 % at ss} 420 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 720 1040 0 0 {name=Ntrim_up3 model=pmos_slvt l=20n nfin=14}
C {lab_pin.sym} 740 1010 0 1 {name=l145 lab=up_finger3}
C {lab_pin.sym} 700 1040 0 0 {name=l146 lab=trimb3}
C {lab_pin.sym} 740 1070 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 740 1040 0 1 {name=l148 lab=vdd}
T {14 fins: 7 % of its finger at tt, under 13 % at ss} 660 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 1040 0 0 {name=Ntrim_up4 model=pmos_slvt l=20n nfin=27}
C {lab_pin.sym} 980 1010 0 1 {name=l149 lab=up_finger4}
C {lab_pin.sym} 940 1040 0 0 {name=l150 lab=trimb4}
C {lab_pin.sym} 980 1070 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 980 1040 0 1 {name=l152 lab=vdd}
T {27 fins: 7 % of its finger at tt, under 13 % at ss} 900 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1200 1040 0 0 {name=Ntrim_up5 model=pmos_slvt l=20n nfin=54}
C {lab_pin.sym} 1220 1010 0 1 {name=l153 lab=up_finger5}
C {lab_pin.sym} 1180 1040 0 0 {name=l154 lab=trimb5}
C {lab_pin.sym} 1220 1070 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 1040 0 1 {name=l156 lab=vdd}
T {54 fins: 7 % of its finger at tt, under 13 % at ss} 1140 1080 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1440 1040 0 0 {name=Ntrim_up6 model=pmos_slvt l=20n nfin=108}
C {lab_pin.sym} 1460 1010 0 1 {name=l157 lab=up_finger6}
C {lab_pin.sym} 1420 1040 0 0 {name=l158 lab=trimb6}
C {lab_pin.sym} 1460 1070 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1460 1040 0 1 {name=l160 lab=vdd}
T {108 fins: 7 % of its finger at tt, under 13 % at ss} 1380 1080 0 0 0.2 0.2 {}
C {tutla/res.sym} 0 1240 0 0 {name=Rtrim_up0 value=51800}
C {lab_pin.sym} 0 1210 0 1 {name=l161 lab=up_finger0}
C {lab_pin.sym} 0 1270 0 1 {name=l162 lab=up_rail}
T {51800 ohm: weight 1, the finest step at the weak end} -60 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 240 1240 0 0 {name=Rtrim_up1 value=25900}
C {lab_pin.sym} 240 1210 0 1 {name=l163 lab=up_finger1}
C {lab_pin.sym} 240 1270 0 1 {name=l164 lab=up_rail}
T {25900 ohm: weight 2} 180 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 480 1240 0 0 {name=Rtrim_up2 value=12950}
C {lab_pin.sym} 480 1210 0 1 {name=l165 lab=up_finger2}
C {lab_pin.sym} 480 1270 0 1 {name=l166 lab=up_rail}
T {12950 ohm: weight 4} 420 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 720 1240 0 0 {name=Rtrim_up3 value=6475}
C {lab_pin.sym} 720 1210 0 1 {name=l167 lab=up_finger3}
C {lab_pin.sym} 720 1270 0 1 {name=l168 lab=up_rail}
T {6475 ohm: weight 8} 660 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 960 1240 0 0 {name=Rtrim_up4 value=3238}
C {lab_pin.sym} 960 1210 0 1 {name=l169 lab=up_finger4}
C {lab_pin.sym} 960 1270 0 1 {name=l170 lab=up_rail}
T {3238 ohm: weight 16} 900 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 1200 1240 0 0 {name=Rtrim_up5 value=1619}
C {lab_pin.sym} 1200 1210 0 1 {name=l171 lab=up_finger5}
C {lab_pin.sym} 1200 1270 0 1 {name=l172 lab=up_rail}
T {1619 ohm: weight 32} 1140 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 1440 1240 0 0 {name=Rtrim_up6 value=809}
C {lab_pin.sym} 1440 1210 0 1 {name=l173 lab=up_finger6}
C {lab_pin.sym} 1440 1270 0 1 {name=l174 lab=up_rail}
T {809 ohm: weight 64} 1380 1280 0 0 0.2 0.2 {}
C {tutla/res.sym} 1680 1240 0 0 {name=Rbase_up value=848}
C {lab_pin.sym} 1680 1210 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1680 1270 0 1 {name=l176 lab=up_rail}
T {848 ohm: code 0 stays above 55 ohm at ff for three spare codes} 1620 1280 0 0 0.2 0.2 {}
T {pull-down trim bank, shared by both pads: a resistor base and seven binary fingers, each a resistor behind a small static switch} 0 1540 0 0 0.3 0.3 {}
C {tutla/nfet.sym} 0 1600 0 0 {name=Ntrim_down0 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l177 lab=down_finger0}
C {lab_pin.sym} -20 1600 0 0 {name=l178 lab=trim0}
C {lab_pin.sym} 20 1630 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l180 lab=vss}
T {2 fins: 5 % of its finger at tt, under 13 % at ss} -60 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 1600 0 0 {name=Ntrim_down1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 1570 0 1 {name=l181 lab=down_finger1}
C {lab_pin.sym} 220 1600 0 0 {name=l182 lab=trim1}
C {lab_pin.sym} 260 1630 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 260 1600 0 1 {name=l184 lab=vss}
T {2 fins: 10 % of its finger at tt, under 13 % at ss} 180 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 480 1600 0 0 {name=Ntrim_down2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 500 1570 0 1 {name=l185 lab=down_finger2}
C {lab_pin.sym} 460 1600 0 0 {name=l186 lab=trim2}
C {lab_pin.sym} 500 1630 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 500 1600 0 1 {name=l188 lab=vss}
T {4 fins: 10 % of its finger at tt, under 13 % at ss} 420 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 1600 0 0 {name=Ntrim_down3 model=nmos_slvt l=20n nfin=9}
C {lab_pin.sym} 740 1570 0 1 {name=l189 lab=down_finger3}
C {lab_pin.sym} 700 1600 0 0 {name=l190 lab=trim3}
C {lab_pin.sym} 740 1630 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 740 1600 0 1 {name=l192 lab=vss}
T {9 fins: 8 % of its finger at tt, under 13 % at ss} 660 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 960 1600 0 0 {name=Ntrim_down4 model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 980 1570 0 1 {name=l193 lab=down_finger4}
C {lab_pin.sym} 940 1600 0 0 {name=l194 lab=trim4}
C {lab_pin.sym} 980 1630 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 980 1600 0 1 {name=l196 lab=vss}
T {18 fins: 8 % of its finger at tt, under 13 % at ss} 900 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 1600 0 0 {name=Ntrim_down5 model=nmos_slvt l=20n nfin=36}
C {lab_pin.sym} 1220 1570 0 1 {name=l197 lab=down_finger5}
C {lab_pin.sym} 1180 1600 0 0 {name=l198 lab=trim5}
C {lab_pin.sym} 1220 1630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l200 lab=vss}
T {36 fins: 8 % of its finger at tt, under 13 % at ss} 1140 1640 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1440 1600 0 0 {name=Ntrim_down6 model=nmos_slvt l=20n nfin=72}
C {lab_pin.sym} 1460 1570 0 1 {name=l201 lab=down_finger6}
C {lab_pin.sym} 1420 1600 0 0 {name=l202 lab=trim6}
C {lab_pin.sym} 1460 1630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1460 1600 0 1 {name=l204 lab=vss}
T {72 fins: 8 % of its finger at tt, under 13 % at ss} 1380 1640 0 0 0.2 0.2 {}
C {tutla/res.sym} 0 1800 0 0 {name=Rtrim_down0 value=51800}
C {lab_pin.sym} 0 1770 0 1 {name=l205 lab=down_finger0}
C {lab_pin.sym} 0 1830 0 1 {name=l206 lab=down_rail}
T {51800 ohm: weight 1, the finest step at the weak end} -60 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 240 1800 0 0 {name=Rtrim_down1 value=25900}
C {lab_pin.sym} 240 1770 0 1 {name=l207 lab=down_finger1}
C {lab_pin.sym} 240 1830 0 1 {name=l208 lab=down_rail}
T {25900 ohm: weight 2} 180 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 480 1800 0 0 {name=Rtrim_down2 value=12950}
C {lab_pin.sym} 480 1770 0 1 {name=l209 lab=down_finger2}
C {lab_pin.sym} 480 1830 0 1 {name=l210 lab=down_rail}
T {12950 ohm: weight 4} 420 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 720 1800 0 0 {name=Rtrim_down3 value=6475}
C {lab_pin.sym} 720 1770 0 1 {name=l211 lab=down_finger3}
C {lab_pin.sym} 720 1830 0 1 {name=l212 lab=down_rail}
T {6475 ohm: weight 8} 660 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 960 1800 0 0 {name=Rtrim_down4 value=3238}
C {lab_pin.sym} 960 1770 0 1 {name=l213 lab=down_finger4}
C {lab_pin.sym} 960 1830 0 1 {name=l214 lab=down_rail}
T {3238 ohm: weight 16} 900 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 1200 1800 0 0 {name=Rtrim_down5 value=1619}
C {lab_pin.sym} 1200 1770 0 1 {name=l215 lab=down_finger5}
C {lab_pin.sym} 1200 1830 0 1 {name=l216 lab=down_rail}
T {1619 ohm: weight 32} 1140 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 1440 1800 0 0 {name=Rtrim_down6 value=809}
C {lab_pin.sym} 1440 1770 0 1 {name=l217 lab=down_finger6}
C {lab_pin.sym} 1440 1830 0 1 {name=l218 lab=down_rail}
T {809 ohm: weight 64} 1380 1840 0 0 0.2 0.2 {}
C {tutla/res.sym} 1680 1800 0 0 {name=Rbase_down value=848}
C {lab_pin.sym} 1680 1770 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1680 1830 0 1 {name=l220 lab=down_rail}
T {848 ohm: code 0 stays above 55 ohm at ff for three spare codes} 1620 1840 0 0 0.2 0.2 {}
T {trim inverters for the pull-up bank} 0 2040 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 2100 0 0 {name=Ntrim_inv0_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2070 0 1 {name=l221 lab=trimb0}
C {lab_pin.sym} -20 2100 0 0 {name=l222 lab=trim0}
C {lab_pin.sym} 20 2130 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l224 lab=vdd}
T {1 fin: static, minimum} -60 2140 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 2100 0 0 {name=Ntrim_inv0_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 2070 0 1 {name=l225 lab=trimb0}
C {lab_pin.sym} 220 2100 0 0 {name=l226 lab=trim0}
C {lab_pin.sym} 260 2130 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 260 2100 0 1 {name=l228 lab=vss}
T {1 fin: static, minimum} 180 2140 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 2100 0 0 {name=Ntrim_inv1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 2070 0 1 {name=l229 lab=trimb1}
C {lab_pin.sym} 460 2100 0 0 {name=l230 lab=trim1}
C {lab_pin.sym} 500 2130 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 500 2100 0 1 {name=l232 lab=vdd}
T {1 fin: static, minimum} 420 2140 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 2100 0 0 {name=Ntrim_inv1_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2070 0 1 {name=l233 lab=trimb1}
C {lab_pin.sym} 700 2100 0 0 {name=l234 lab=trim1}
C {lab_pin.sym} 740 2130 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 740 2100 0 1 {name=l236 lab=vss}
T {1 fin: static, minimum} 660 2140 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 2100 0 0 {name=Ntrim_inv2_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 2070 0 1 {name=l237 lab=trimb2}
C {lab_pin.sym} 940 2100 0 0 {name=l238 lab=trim2}
C {lab_pin.sym} 980 2130 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 980 2100 0 1 {name=l240 lab=vdd}
T {1 fin: static, minimum} 900 2140 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 2100 0 0 {name=Ntrim_inv2_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2070 0 1 {name=l241 lab=trimb2}
C {lab_pin.sym} 1180 2100 0 0 {name=l242 lab=trim2}
C {lab_pin.sym} 1220 2130 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l244 lab=vss}
T {1 fin: static, minimum} 1140 2140 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1440 2100 0 0 {name=Ntrim_inv3_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 2070 0 1 {name=l245 lab=trimb3}
C {lab_pin.sym} 1420 2100 0 0 {name=l246 lab=trim3}
C {lab_pin.sym} 1460 2130 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1460 2100 0 1 {name=l248 lab=vdd}
T {1 fin: static, minimum} 1380 2140 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1680 2100 0 0 {name=Ntrim_inv3_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 2070 0 1 {name=l249 lab=trimb3}
C {lab_pin.sym} 1660 2100 0 0 {name=l250 lab=trim3}
C {lab_pin.sym} 1700 2130 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1700 2100 0 1 {name=l252 lab=vss}
T {1 fin: static, minimum} 1620 2140 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 0 2300 0 0 {name=Ntrim_inv4_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2270 0 1 {name=l253 lab=trimb4}
C {lab_pin.sym} -20 2300 0 0 {name=l254 lab=trim4}
C {lab_pin.sym} 20 2330 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 20 2300 0 1 {name=l256 lab=vdd}
T {1 fin: static, minimum} -60 2340 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 2300 0 0 {name=Ntrim_inv4_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 2270 0 1 {name=l257 lab=trimb4}
C {lab_pin.sym} 220 2300 0 0 {name=l258 lab=trim4}
C {lab_pin.sym} 260 2330 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 260 2300 0 1 {name=l260 lab=vss}
T {1 fin: static, minimum} 180 2340 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 2300 0 0 {name=Ntrim_inv5_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 2270 0 1 {name=l261 lab=trimb5}
C {lab_pin.sym} 460 2300 0 0 {name=l262 lab=trim5}
C {lab_pin.sym} 500 2330 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 500 2300 0 1 {name=l264 lab=vdd}
T {1 fin: static, minimum} 420 2340 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 2300 0 0 {name=Ntrim_inv5_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2270 0 1 {name=l265 lab=trimb5}
C {lab_pin.sym} 700 2300 0 0 {name=l266 lab=trim5}
C {lab_pin.sym} 740 2330 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 740 2300 0 1 {name=l268 lab=vss}
T {1 fin: static, minimum} 660 2340 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 2300 0 0 {name=Ntrim_inv6_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 2270 0 1 {name=l269 lab=trimb6}
C {lab_pin.sym} 940 2300 0 0 {name=l270 lab=trim6}
C {lab_pin.sym} 980 2330 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 980 2300 0 1 {name=l272 lab=vdd}
T {1 fin: static, minimum} 900 2340 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 2300 0 0 {name=Ntrim_inv6_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 2270 0 1 {name=l273 lab=trimb6}
C {lab_pin.sym} 1180 2300 0 0 {name=l274 lab=trim6}
C {lab_pin.sym} 1220 2330 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1220 2300 0 1 {name=l276 lab=vss}
T {1 fin: static, minimum} 1140 2340 0 0 0.2 0.2 {}
