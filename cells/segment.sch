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
T {y is the selected stream again. Each data switch has a drive stage of its own, skewed so that the switch that turns off is off before the other turns on, because with the switches on the rails the overlap current was about a third of the segment's energy (slvt throughout, so the longer path stays fast at ss)} 0 -100 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 480 -40 0 0 {name=Ndrive_p_up_p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 500 -70 0 1 {name=l601 lab=gate_p_up}
C {lab_pin.sym} 460 -40 0 0 {name=l602 lab=pre_p}
C {lab_pin.sym} 500 -10 0 1 {name=l603 lab=vdd}
C {lab_pin.sym} 500 -40 0 1 {name=l604 lab=vdd}
T {12 fins: the pad P pull-up switch turns off first} 420 0 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 -40 0 0 {name=Ndrive_p_up_n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 740 -70 0 1 {name=l605 lab=gate_p_up}
C {lab_pin.sym} 700 -40 0 0 {name=l606 lab=pre_p}
C {lab_pin.sym} 740 -10 0 1 {name=l607 lab=vss}
C {lab_pin.sym} 740 -40 0 1 {name=l608 lab=vss}
T {4 fins: slow turn-on of the pull-up, after the pull-down is off; 3 fins cost 4.7 mV of eye at ss} 660 0 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 -40 0 0 {name=Ndrive_p_down_p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 980 -70 0 1 {name=l609 lab=gate_p_down}
C {lab_pin.sym} 940 -40 0 0 {name=l610 lab=pre_p}
C {lab_pin.sym} 980 -10 0 1 {name=l611 lab=vdd}
C {lab_pin.sym} 980 -40 0 1 {name=l612 lab=vdd}
T {4 fins: slow turn-on of the pull-down, after the pull-up is off; 3 fins cost 4.7 mV of eye at ss} 900 0 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 -40 0 0 {name=Ndrive_p_down_n model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 1220 -70 0 1 {name=l613 lab=gate_p_down}
C {lab_pin.sym} 1180 -40 0 0 {name=l614 lab=pre_p}
C {lab_pin.sym} 1220 -10 0 1 {name=l615 lab=vss}
C {lab_pin.sym} 1220 -40 0 1 {name=l616 lab=vss}
T {10 fins: the pad P pull-down switch turns off first} 1140 0 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1440 -40 0 0 {name=Ndrive_n_up_p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1460 -70 0 1 {name=l617 lab=gate_n_up}
C {lab_pin.sym} 1420 -40 0 0 {name=l618 lab=pre_n}
C {lab_pin.sym} 1460 -10 0 1 {name=l619 lab=vdd}
C {lab_pin.sym} 1460 -40 0 1 {name=l620 lab=vdd}
T {12 fins: the pad N pull-up switch turns off first} 1380 0 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1680 -40 0 0 {name=Ndrive_n_up_n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1700 -70 0 1 {name=l621 lab=gate_n_up}
C {lab_pin.sym} 1660 -40 0 0 {name=l622 lab=pre_n}
C {lab_pin.sym} 1700 -10 0 1 {name=l623 lab=vss}
C {lab_pin.sym} 1700 -40 0 1 {name=l624 lab=vss}
T {4 fins: slow turn-on of the pull-up, after the pull-down is off; 3 fins cost 4.7 mV of eye at ss} 1620 0 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1920 -40 0 0 {name=Ndrive_n_down_p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1940 -70 0 1 {name=l625 lab=gate_n_down}
C {lab_pin.sym} 1900 -40 0 0 {name=l626 lab=pre_n}
C {lab_pin.sym} 1940 -10 0 1 {name=l627 lab=vdd}
C {lab_pin.sym} 1940 -40 0 1 {name=l628 lab=vdd}
T {4 fins: slow turn-on of the pull-down, after the pull-up is off; 3 fins cost 4.7 mV of eye at ss} 1860 0 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2160 -40 0 0 {name=Ndrive_n_down_n model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 2180 -70 0 1 {name=l629 lab=gate_n_down}
C {lab_pin.sym} 2140 -40 0 0 {name=l630 lab=pre_n}
C {lab_pin.sym} 2180 -10 0 1 {name=l631 lab=vss}
C {lab_pin.sym} 2180 -40 0 1 {name=l632 lab=vss}
T {10 fins: the pad N pull-down switch turns off first} 2100 0 0 0 0.2 0.2 {}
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
T {pad P: the data switches drive x_p from the rails, then the trim bank and the pad resistor, all linear, into the pad} 0 620 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 680 0 0 {name=Nup_p model=pmos_slvt l=20n nfin=128}
C {lab_pin.sym} 20 650 0 1 {name=l113 lab=x_p}
C {lab_pin.sym} -20 680 0 0 {name=l114 lab=gate_p_up}
C {lab_pin.sym} 20 710 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l116 lab=vdd}
T {128 fins: 51 ohm at tt and 74 ohm at ss, sized for the edge; the only nonlinear part of the leg} -60 720 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 680 0 0 {name=Ndown_p model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 260 650 0 1 {name=l117 lab=x_p}
C {lab_pin.sym} 220 680 0 0 {name=l118 lab=gate_p_down}
C {lab_pin.sym} 260 710 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 260 680 0 1 {name=l120 lab=vss}
T {96 fins: 51 ohm at tt, as the pull-up} 180 720 0 0 0.2 0.2 {}
C {tutla/res.sym} 480 680 0 0 {name=Rpad_p value=200}
C {lab_pin.sym} 480 650 0 1 {name=l121 lab=out_p}
C {lab_pin.sym} 480 710 0 1 {name=l122 lab=padp}
T {200 ohm: the rest of the series resistance is in the bank, where the code steps stay even} 420 720 0 0 0.2 0.2 {}
C {tutla/res.sym} 720 680 0 0 {name=Rbase_p value=848}
C {lab_pin.sym} 720 650 0 1 {name=l123 lab=x_p}
C {lab_pin.sym} 720 710 0 1 {name=l124 lab=out_p}
T {848 ohm: code 0 stays above 55 ohm at ff for three spare codes} 660 720 0 0 0.2 0.2 {}
T {trim bank of pad P: seven binary fingers, each a resistor behind a transmission gate at x, whose PMOS carries the high level and NMOS the low one} 0 920 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 980 0 0 {name=Ntrim_p_p0 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 950 0 1 {name=l125 lab=finger_p0}
C {lab_pin.sym} -20 980 0 0 {name=l126 lab=trimb0}
C {lab_pin.sym} 20 1010 0 1 {name=l127 lab=x_p}
C {lab_pin.sym} 20 980 0 1 {name=l128 lab=vdd}
T {2 fins: 6 % of its finger at tt, carrying the high level} -60 1020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 980 0 0 {name=Ntrim_n_p0 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 950 0 1 {name=l129 lab=finger_p0}
C {lab_pin.sym} 220 980 0 0 {name=l130 lab=trim0}
C {lab_pin.sym} 260 1010 0 1 {name=l131 lab=x_p}
C {lab_pin.sym} 260 980 0 1 {name=l132 lab=vss}
T {2 fins: 5 % of its finger at tt, carrying the low level} 180 1020 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 980 0 0 {name=Ntrim_p_p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 500 950 0 1 {name=l133 lab=finger_p1}
C {lab_pin.sym} 460 980 0 0 {name=l134 lab=trimb1}
C {lab_pin.sym} 500 1010 0 1 {name=l135 lab=x_p}
C {lab_pin.sym} 500 980 0 1 {name=l136 lab=vdd}
T {3 fins: 8 % of its finger at tt, carrying the high level} 420 1020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 980 0 0 {name=Ntrim_n_p1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 950 0 1 {name=l137 lab=finger_p1}
C {lab_pin.sym} 700 980 0 0 {name=l138 lab=trim1}
C {lab_pin.sym} 740 1010 0 1 {name=l139 lab=x_p}
C {lab_pin.sym} 740 980 0 1 {name=l140 lab=vss}
T {2 fins: 10 % of its finger at tt, carrying the low level} 660 1020 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 980 0 0 {name=Ntrim_p_p2 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 980 950 0 1 {name=l141 lab=finger_p2}
C {lab_pin.sym} 940 980 0 0 {name=l142 lab=trimb2}
C {lab_pin.sym} 980 1010 0 1 {name=l143 lab=x_p}
C {lab_pin.sym} 980 980 0 1 {name=l144 lab=vdd}
T {6 fins: 8 % of its finger at tt, carrying the high level} 900 1020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 980 0 0 {name=Ntrim_n_p2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 950 0 1 {name=l145 lab=finger_p2}
C {lab_pin.sym} 1180 980 0 0 {name=l146 lab=trim2}
C {lab_pin.sym} 1220 1010 0 1 {name=l147 lab=x_p}
C {lab_pin.sym} 1220 980 0 1 {name=l148 lab=vss}
T {4 fins: 10 % of its finger at tt, carrying the low level} 1140 1020 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1440 980 0 0 {name=Ntrim_p_p3 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1460 950 0 1 {name=l149 lab=finger_p3}
C {lab_pin.sym} 1420 980 0 0 {name=l150 lab=trimb3}
C {lab_pin.sym} 1460 1010 0 1 {name=l151 lab=x_p}
C {lab_pin.sym} 1460 980 0 1 {name=l152 lab=vdd}
T {12 fins: 8 % of its finger at tt, carrying the high level} 1380 1020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1680 980 0 0 {name=Ntrim_n_p3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1700 950 0 1 {name=l153 lab=finger_p3}
C {lab_pin.sym} 1660 980 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 1700 1010 0 1 {name=l155 lab=x_p}
C {lab_pin.sym} 1700 980 0 1 {name=l156 lab=vss}
T {8 fins: 10 % of its finger at tt, carrying the low level} 1620 1020 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1920 980 0 0 {name=Ntrim_p_p4 model=pmos_slvt l=20n nfin=23}
C {lab_pin.sym} 1940 950 0 1 {name=l157 lab=finger_p4}
C {lab_pin.sym} 1900 980 0 0 {name=l158 lab=trimb4}
C {lab_pin.sym} 1940 1010 0 1 {name=l159 lab=x_p}
C {lab_pin.sym} 1940 980 0 1 {name=l160 lab=vdd}
T {23 fins: 9 % of its finger at tt, carrying the high level} 1860 1020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2160 980 0 0 {name=Ntrim_n_p4 model=nmos_slvt l=20n nfin=15}
C {lab_pin.sym} 2180 950 0 1 {name=l161 lab=finger_p4}
C {lab_pin.sym} 2140 980 0 0 {name=l162 lab=trim4}
C {lab_pin.sym} 2180 1010 0 1 {name=l163 lab=x_p}
C {lab_pin.sym} 2180 980 0 1 {name=l164 lab=vss}
T {15 fins: 10 % of its finger at tt, carrying the low level} 2100 1020 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2400 980 0 0 {name=Ntrim_p_p5 model=pmos_slvt l=20n nfin=46}
C {lab_pin.sym} 2420 950 0 1 {name=l165 lab=finger_p5}
C {lab_pin.sym} 2380 980 0 0 {name=l166 lab=trimb5}
C {lab_pin.sym} 2420 1010 0 1 {name=l167 lab=x_p}
C {lab_pin.sym} 2420 980 0 1 {name=l168 lab=vdd}
T {46 fins: 9 % of its finger at tt, carrying the high level} 2340 1020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2640 980 0 0 {name=Ntrim_n_p5 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 2660 950 0 1 {name=l169 lab=finger_p5}
C {lab_pin.sym} 2620 980 0 0 {name=l170 lab=trim5}
C {lab_pin.sym} 2660 1010 0 1 {name=l171 lab=x_p}
C {lab_pin.sym} 2660 980 0 1 {name=l172 lab=vss}
T {30 fins: 10 % of its finger at tt, carrying the low level} 2580 1020 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2880 980 0 0 {name=Ntrim_p_p6 model=pmos_slvt l=20n nfin=92}
C {lab_pin.sym} 2900 950 0 1 {name=l173 lab=finger_p6}
C {lab_pin.sym} 2860 980 0 0 {name=l174 lab=trimb6}
C {lab_pin.sym} 2900 1010 0 1 {name=l175 lab=x_p}
C {lab_pin.sym} 2900 980 0 1 {name=l176 lab=vdd}
T {92 fins: 9 % of its finger at tt, carrying the high level} 2820 1020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3120 980 0 0 {name=Ntrim_n_p6 model=nmos_slvt l=20n nfin=60}
C {lab_pin.sym} 3140 950 0 1 {name=l177 lab=finger_p6}
C {lab_pin.sym} 3100 980 0 0 {name=l178 lab=trim6}
C {lab_pin.sym} 3140 1010 0 1 {name=l179 lab=x_p}
C {lab_pin.sym} 3140 980 0 1 {name=l180 lab=vss}
T {60 fins: 10 % of its finger at tt, carrying the low level} 3060 1020 0 0 0.2 0.2 {}
C {tutla/res.sym} 0 1180 0 0 {name=Rtrim_p0 value=51800}
C {lab_pin.sym} 0 1150 0 1 {name=l181 lab=finger_p0}
C {lab_pin.sym} 0 1210 0 1 {name=l182 lab=out_p}
T {51800 ohm: weight 1, the finest step at the weak end} -60 1220 0 0 0.2 0.2 {}
C {tutla/res.sym} 240 1180 0 0 {name=Rtrim_p1 value=25900}
C {lab_pin.sym} 240 1150 0 1 {name=l183 lab=finger_p1}
C {lab_pin.sym} 240 1210 0 1 {name=l184 lab=out_p}
T {25900 ohm: weight 2} 180 1220 0 0 0.2 0.2 {}
C {tutla/res.sym} 480 1180 0 0 {name=Rtrim_p2 value=12950}
C {lab_pin.sym} 480 1150 0 1 {name=l185 lab=finger_p2}
C {lab_pin.sym} 480 1210 0 1 {name=l186 lab=out_p}
T {12950 ohm: weight 4} 420 1220 0 0 0.2 0.2 {}
C {tutla/res.sym} 720 1180 0 0 {name=Rtrim_p3 value=6475}
C {lab_pin.sym} 720 1150 0 1 {name=l187 lab=finger_p3}
C {lab_pin.sym} 720 1210 0 1 {name=l188 lab=out_p}
T {6475 ohm: weight 8} 660 1220 0 0 0.2 0.2 {}
C {tutla/res.sym} 960 1180 0 0 {name=Rtrim_p4 value=3238}
C {lab_pin.sym} 960 1150 0 1 {name=l189 lab=finger_p4}
C {lab_pin.sym} 960 1210 0 1 {name=l190 lab=out_p}
T {3238 ohm: weight 16} 900 1220 0 0 0.2 0.2 {}
C {tutla/res.sym} 1200 1180 0 0 {name=Rtrim_p5 value=1619}
C {lab_pin.sym} 1200 1150 0 1 {name=l191 lab=finger_p5}
C {lab_pin.sym} 1200 1210 0 1 {name=l192 lab=out_p}
T {1619 ohm: weight 32} 1140 1220 0 0 0.2 0.2 {}
C {tutla/res.sym} 1440 1180 0 0 {name=Rtrim_p6 value=809}
C {lab_pin.sym} 1440 1150 0 1 {name=l193 lab=finger_p6}
C {lab_pin.sym} 1440 1210 0 1 {name=l194 lab=out_p}
T {809 ohm: weight 64} 1380 1220 0 0 0.2 0.2 {}
T {pad N: the data switches drive x_n from the rails, then the trim bank and the pad resistor, all linear, into the pad} 0 1520 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 1580 0 0 {name=Nup_n model=pmos_slvt l=20n nfin=128}
C {lab_pin.sym} 20 1550 0 1 {name=l195 lab=x_n}
C {lab_pin.sym} -20 1580 0 0 {name=l196 lab=gate_n_up}
C {lab_pin.sym} 20 1610 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 20 1580 0 1 {name=l198 lab=vdd}
T {128 fins: 51 ohm at tt and 74 ohm at ss, sized for the edge; the only nonlinear part of the leg} -60 1620 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 1580 0 0 {name=Ndown_n model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 260 1550 0 1 {name=l199 lab=x_n}
C {lab_pin.sym} 220 1580 0 0 {name=l200 lab=gate_n_down}
C {lab_pin.sym} 260 1610 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 260 1580 0 1 {name=l202 lab=vss}
T {96 fins: 51 ohm at tt, as the pull-up} 180 1620 0 0 0.2 0.2 {}
C {tutla/res.sym} 480 1580 0 0 {name=Rpad_n value=200}
C {lab_pin.sym} 480 1550 0 1 {name=l203 lab=out_n}
C {lab_pin.sym} 480 1610 0 1 {name=l204 lab=padn}
T {200 ohm: the rest of the series resistance is in the bank, where the code steps stay even} 420 1620 0 0 0.2 0.2 {}
C {tutla/res.sym} 720 1580 0 0 {name=Rbase_n value=848}
C {lab_pin.sym} 720 1550 0 1 {name=l205 lab=x_n}
C {lab_pin.sym} 720 1610 0 1 {name=l206 lab=out_n}
T {848 ohm: code 0 stays above 55 ohm at ff for three spare codes} 660 1620 0 0 0.2 0.2 {}
T {trim bank of pad N: seven binary fingers, each a resistor behind a transmission gate at x, whose PMOS carries the high level and NMOS the low one} 0 1820 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 1880 0 0 {name=Ntrim_p_n0 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1850 0 1 {name=l207 lab=finger_n0}
C {lab_pin.sym} -20 1880 0 0 {name=l208 lab=trimb0}
C {lab_pin.sym} 20 1910 0 1 {name=l209 lab=x_n}
C {lab_pin.sym} 20 1880 0 1 {name=l210 lab=vdd}
T {2 fins: 6 % of its finger at tt, carrying the high level} -60 1920 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 1880 0 0 {name=Ntrim_n_n0 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 1850 0 1 {name=l211 lab=finger_n0}
C {lab_pin.sym} 220 1880 0 0 {name=l212 lab=trim0}
C {lab_pin.sym} 260 1910 0 1 {name=l213 lab=x_n}
C {lab_pin.sym} 260 1880 0 1 {name=l214 lab=vss}
T {2 fins: 5 % of its finger at tt, carrying the low level} 180 1920 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 1880 0 0 {name=Ntrim_p_n1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 500 1850 0 1 {name=l215 lab=finger_n1}
C {lab_pin.sym} 460 1880 0 0 {name=l216 lab=trimb1}
C {lab_pin.sym} 500 1910 0 1 {name=l217 lab=x_n}
C {lab_pin.sym} 500 1880 0 1 {name=l218 lab=vdd}
T {3 fins: 8 % of its finger at tt, carrying the high level} 420 1920 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 1880 0 0 {name=Ntrim_n_n1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 1850 0 1 {name=l219 lab=finger_n1}
C {lab_pin.sym} 700 1880 0 0 {name=l220 lab=trim1}
C {lab_pin.sym} 740 1910 0 1 {name=l221 lab=x_n}
C {lab_pin.sym} 740 1880 0 1 {name=l222 lab=vss}
T {2 fins: 10 % of its finger at tt, carrying the low level} 660 1920 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 1880 0 0 {name=Ntrim_p_n2 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 980 1850 0 1 {name=l223 lab=finger_n2}
C {lab_pin.sym} 940 1880 0 0 {name=l224 lab=trimb2}
C {lab_pin.sym} 980 1910 0 1 {name=l225 lab=x_n}
C {lab_pin.sym} 980 1880 0 1 {name=l226 lab=vdd}
T {6 fins: 8 % of its finger at tt, carrying the high level} 900 1920 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 1880 0 0 {name=Ntrim_n_n2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 1850 0 1 {name=l227 lab=finger_n2}
C {lab_pin.sym} 1180 1880 0 0 {name=l228 lab=trim2}
C {lab_pin.sym} 1220 1910 0 1 {name=l229 lab=x_n}
C {lab_pin.sym} 1220 1880 0 1 {name=l230 lab=vss}
T {4 fins: 10 % of its finger at tt, carrying the low level} 1140 1920 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1440 1880 0 0 {name=Ntrim_p_n3 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1460 1850 0 1 {name=l231 lab=finger_n3}
C {lab_pin.sym} 1420 1880 0 0 {name=l232 lab=trimb3}
C {lab_pin.sym} 1460 1910 0 1 {name=l233 lab=x_n}
C {lab_pin.sym} 1460 1880 0 1 {name=l234 lab=vdd}
T {12 fins: 8 % of its finger at tt, carrying the high level} 1380 1920 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1680 1880 0 0 {name=Ntrim_n_n3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1700 1850 0 1 {name=l235 lab=finger_n3}
C {lab_pin.sym} 1660 1880 0 0 {name=l236 lab=trim3}
C {lab_pin.sym} 1700 1910 0 1 {name=l237 lab=x_n}
C {lab_pin.sym} 1700 1880 0 1 {name=l238 lab=vss}
T {8 fins: 10 % of its finger at tt, carrying the low level} 1620 1920 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1920 1880 0 0 {name=Ntrim_p_n4 model=pmos_slvt l=20n nfin=23}
C {lab_pin.sym} 1940 1850 0 1 {name=l239 lab=finger_n4}
C {lab_pin.sym} 1900 1880 0 0 {name=l240 lab=trimb4}
C {lab_pin.sym} 1940 1910 0 1 {name=l241 lab=x_n}
C {lab_pin.sym} 1940 1880 0 1 {name=l242 lab=vdd}
T {23 fins: 9 % of its finger at tt, carrying the high level} 1860 1920 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2160 1880 0 0 {name=Ntrim_n_n4 model=nmos_slvt l=20n nfin=15}
C {lab_pin.sym} 2180 1850 0 1 {name=l243 lab=finger_n4}
C {lab_pin.sym} 2140 1880 0 0 {name=l244 lab=trim4}
C {lab_pin.sym} 2180 1910 0 1 {name=l245 lab=x_n}
C {lab_pin.sym} 2180 1880 0 1 {name=l246 lab=vss}
T {15 fins: 10 % of its finger at tt, carrying the low level} 2100 1920 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2400 1880 0 0 {name=Ntrim_p_n5 model=pmos_slvt l=20n nfin=46}
C {lab_pin.sym} 2420 1850 0 1 {name=l247 lab=finger_n5}
C {lab_pin.sym} 2380 1880 0 0 {name=l248 lab=trimb5}
C {lab_pin.sym} 2420 1910 0 1 {name=l249 lab=x_n}
C {lab_pin.sym} 2420 1880 0 1 {name=l250 lab=vdd}
T {46 fins: 9 % of its finger at tt, carrying the high level} 2340 1920 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2640 1880 0 0 {name=Ntrim_n_n5 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 2660 1850 0 1 {name=l251 lab=finger_n5}
C {lab_pin.sym} 2620 1880 0 0 {name=l252 lab=trim5}
C {lab_pin.sym} 2660 1910 0 1 {name=l253 lab=x_n}
C {lab_pin.sym} 2660 1880 0 1 {name=l254 lab=vss}
T {30 fins: 10 % of its finger at tt, carrying the low level} 2580 1920 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2880 1880 0 0 {name=Ntrim_p_n6 model=pmos_slvt l=20n nfin=92}
C {lab_pin.sym} 2900 1850 0 1 {name=l255 lab=finger_n6}
C {lab_pin.sym} 2860 1880 0 0 {name=l256 lab=trimb6}
C {lab_pin.sym} 2900 1910 0 1 {name=l257 lab=x_n}
C {lab_pin.sym} 2900 1880 0 1 {name=l258 lab=vdd}
T {92 fins: 9 % of its finger at tt, carrying the high level} 2820 1920 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3120 1880 0 0 {name=Ntrim_n_n6 model=nmos_slvt l=20n nfin=60}
C {lab_pin.sym} 3140 1850 0 1 {name=l259 lab=finger_n6}
C {lab_pin.sym} 3100 1880 0 0 {name=l260 lab=trim6}
C {lab_pin.sym} 3140 1910 0 1 {name=l261 lab=x_n}
C {lab_pin.sym} 3140 1880 0 1 {name=l262 lab=vss}
T {60 fins: 10 % of its finger at tt, carrying the low level} 3060 1920 0 0 0.2 0.2 {}
C {tutla/res.sym} 0 2080 0 0 {name=Rtrim_n0 value=51800}
C {lab_pin.sym} 0 2050 0 1 {name=l263 lab=finger_n0}
C {lab_pin.sym} 0 2110 0 1 {name=l264 lab=out_n}
T {51800 ohm: weight 1, the finest step at the weak end} -60 2120 0 0 0.2 0.2 {}
C {tutla/res.sym} 240 2080 0 0 {name=Rtrim_n1 value=25900}
C {lab_pin.sym} 240 2050 0 1 {name=l265 lab=finger_n1}
C {lab_pin.sym} 240 2110 0 1 {name=l266 lab=out_n}
T {25900 ohm: weight 2} 180 2120 0 0 0.2 0.2 {}
C {tutla/res.sym} 480 2080 0 0 {name=Rtrim_n2 value=12950}
C {lab_pin.sym} 480 2050 0 1 {name=l267 lab=finger_n2}
C {lab_pin.sym} 480 2110 0 1 {name=l268 lab=out_n}
T {12950 ohm: weight 4} 420 2120 0 0 0.2 0.2 {}
C {tutla/res.sym} 720 2080 0 0 {name=Rtrim_n3 value=6475}
C {lab_pin.sym} 720 2050 0 1 {name=l269 lab=finger_n3}
C {lab_pin.sym} 720 2110 0 1 {name=l270 lab=out_n}
T {6475 ohm: weight 8} 660 2120 0 0 0.2 0.2 {}
C {tutla/res.sym} 960 2080 0 0 {name=Rtrim_n4 value=3238}
C {lab_pin.sym} 960 2050 0 1 {name=l271 lab=finger_n4}
C {lab_pin.sym} 960 2110 0 1 {name=l272 lab=out_n}
T {3238 ohm: weight 16} 900 2120 0 0 0.2 0.2 {}
C {tutla/res.sym} 1200 2080 0 0 {name=Rtrim_n5 value=1619}
C {lab_pin.sym} 1200 2050 0 1 {name=l273 lab=finger_n5}
C {lab_pin.sym} 1200 2110 0 1 {name=l274 lab=out_n}
T {1619 ohm: weight 32} 1140 2120 0 0 0.2 0.2 {}
C {tutla/res.sym} 1440 2080 0 0 {name=Rtrim_n6 value=809}
C {lab_pin.sym} 1440 2050 0 1 {name=l275 lab=finger_n6}
C {lab_pin.sym} 1440 2110 0 1 {name=l276 lab=out_n}
T {809 ohm: weight 64} 1380 2120 0 0 0.2 0.2 {}
T {trim inverters for the PMOS of the transmission gates, each sized with its finger so that a data edge does not bounce the gate} 0 2720 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 0 2780 0 0 {name=Ntrim_inv0_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2750 0 1 {name=l277 lab=trimb0}
C {lab_pin.sym} -20 2780 0 0 {name=l278 lab=trim0}
C {lab_pin.sym} 20 2810 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 20 2780 0 1 {name=l280 lab=vdd}
T {1 fin: holds trimb0 high, half the pull-down} -60 2820 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 2780 0 0 {name=Ntrim_inv0_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 2750 0 1 {name=l281 lab=trimb0}
C {lab_pin.sym} 220 2780 0 0 {name=l282 lab=trim0}
C {lab_pin.sym} 260 2810 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 260 2780 0 1 {name=l284 lab=vss}
T {1 fin: holds trimb0 low under the 4 fins of its on gates} 180 2820 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 2780 0 0 {name=Ntrim_inv1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 2750 0 1 {name=l285 lab=trimb1}
C {lab_pin.sym} 460 2780 0 0 {name=l286 lab=trim1}
C {lab_pin.sym} 500 2810 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 500 2780 0 1 {name=l288 lab=vdd}
T {1 fin: holds trimb1 high, half the pull-down} 420 2820 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 2780 0 0 {name=Ntrim_inv1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 2750 0 1 {name=l289 lab=trimb1}
C {lab_pin.sym} 700 2780 0 0 {name=l290 lab=trim1}
C {lab_pin.sym} 740 2810 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 740 2780 0 1 {name=l292 lab=vss}
T {2 fins: holds trimb1 low under the 6 fins of its on gates} 660 2820 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 2780 0 0 {name=Ntrim_inv2_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 2750 0 1 {name=l293 lab=trimb2}
C {lab_pin.sym} 940 2780 0 0 {name=l294 lab=trim2}
C {lab_pin.sym} 980 2810 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 980 2780 0 1 {name=l296 lab=vdd}
T {2 fins: holds trimb2 high, half the pull-down} 900 2820 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 2780 0 0 {name=Ntrim_inv2_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 2750 0 1 {name=l297 lab=trimb2}
C {lab_pin.sym} 1180 2780 0 0 {name=l298 lab=trim2}
C {lab_pin.sym} 1220 2810 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 1220 2780 0 1 {name=l300 lab=vss}
T {3 fins: holds trimb2 low under the 12 fins of its on gates} 1140 2820 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1440 2780 0 0 {name=Ntrim_inv3_p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1460 2750 0 1 {name=l301 lab=trimb3}
C {lab_pin.sym} 1420 2780 0 0 {name=l302 lab=trim3}
C {lab_pin.sym} 1460 2810 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1460 2780 0 1 {name=l304 lab=vdd}
T {3 fins: holds trimb3 high, half the pull-down} 1380 2820 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1680 2780 0 0 {name=Ntrim_inv3_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1700 2750 0 1 {name=l305 lab=trimb3}
C {lab_pin.sym} 1660 2780 0 0 {name=l306 lab=trim3}
C {lab_pin.sym} 1700 2810 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1700 2780 0 1 {name=l308 lab=vss}
T {6 fins: holds trimb3 low under the 24 fins of its on gates} 1620 2820 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 0 2980 0 0 {name=Ntrim_inv4_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2950 0 1 {name=l309 lab=trimb4}
C {lab_pin.sym} -20 2980 0 0 {name=l310 lab=trim4}
C {lab_pin.sym} 20 3010 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 20 2980 0 1 {name=l312 lab=vdd}
T {6 fins: holds trimb4 high, half the pull-down} -60 3020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 240 2980 0 0 {name=Ntrim_inv4_n model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 260 2950 0 1 {name=l313 lab=trimb4}
C {lab_pin.sym} 220 2980 0 0 {name=l314 lab=trim4}
C {lab_pin.sym} 260 3010 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 260 2980 0 1 {name=l316 lab=vss}
T {12 fins: holds trimb4 low under the 46 fins of its on gates} 180 3020 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 480 2980 0 0 {name=Ntrim_inv5_p model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 500 2950 0 1 {name=l317 lab=trimb5}
C {lab_pin.sym} 460 2980 0 0 {name=l318 lab=trim5}
C {lab_pin.sym} 500 3010 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 500 2980 0 1 {name=l320 lab=vdd}
T {12 fins: holds trimb5 high, half the pull-down} 420 3020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 720 2980 0 0 {name=Ntrim_inv5_n model=nmos_lvt l=20n nfin=23}
C {lab_pin.sym} 740 2950 0 1 {name=l321 lab=trimb5}
C {lab_pin.sym} 700 2980 0 0 {name=l322 lab=trim5}
C {lab_pin.sym} 740 3010 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 740 2980 0 1 {name=l324 lab=vss}
T {23 fins: holds trimb5 low under the 92 fins of its on gates} 660 3020 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 2980 0 0 {name=Ntrim_inv6_p model=pmos_lvt l=20n nfin=23}
C {lab_pin.sym} 980 2950 0 1 {name=l325 lab=trimb6}
C {lab_pin.sym} 940 2980 0 0 {name=l326 lab=trim6}
C {lab_pin.sym} 980 3010 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 980 2980 0 1 {name=l328 lab=vdd}
T {23 fins: holds trimb6 high, half the pull-down} 900 3020 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 2980 0 0 {name=Ntrim_inv6_n model=nmos_lvt l=20n nfin=46}
C {lab_pin.sym} 1220 2950 0 1 {name=l329 lab=trimb6}
C {lab_pin.sym} 1180 2980 0 0 {name=l330 lab=trim6}
C {lab_pin.sym} 1220 3010 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 1220 2980 0 1 {name=l332 lab=vss}
T {46 fins: holds trimb6 low under the 184 fins of its on gates} 1140 3020 0 0 0.2 0.2 {}
