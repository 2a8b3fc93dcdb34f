v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ck2}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ck2b}
C {opin.sym} -400 -440 0 0 {name=p5 lab=q}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {d0 and d1 are captured at the rising edge of ck2. d0 is sent while ck2 is high, and d1 passes a second latch and is sent while ck2 is low.} -400 -800 0 0 0.3 0.3 {}
T {latch a: d0, open while ck2 low} 660 -720 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 700 -600 0 0 {name=Na_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 -600 0 0 {name=l1 lab=d0}
C {lab_pin.sym} 720 -630 0 1 {name=l2 lab=a_pi}
C {lab_pin.sym} 720 -600 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 720 -570 0 1 {name=l4 lab=vdd}
T {2 fins: clock to output about 13 ps at tt} 840 -610 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 700 -440 0 0 {name=Na_2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 -440 0 0 {name=l5 lab=ck2}
C {lab_pin.sym} 720 -470 0 1 {name=l6 lab=a_x}
C {lab_pin.sym} 720 -440 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 720 -410 0 1 {name=l8 lab=a_pi}
T {2 fins: as the data device of the stack} 840 -450 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 700 -280 0 0 {name=Na_3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 -280 0 0 {name=l9 lab=ck2b}
C {lab_pin.sym} 720 -310 0 1 {name=l10 lab=a_x}
C {lab_pin.sym} 720 -280 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 -250 0 1 {name=l12 lab=a_ni}
T {2 fins: as the pull-up stack} 840 -290 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 700 -120 0 0 {name=Na_4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 -120 0 0 {name=l13 lab=d0}
C {lab_pin.sym} 720 -150 0 1 {name=l14 lab=a_ni}
C {lab_pin.sym} 720 -120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -90 0 1 {name=l16 lab=vss}
T {2 fins: as the pull-up stack} 840 -130 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 700 40 0 0 {name=Na_5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 40 0 0 {name=l17 lab=a_x}
C {lab_pin.sym} 720 10 0 1 {name=l18 lab=a0}
C {lab_pin.sym} 720 40 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 720 70 0 1 {name=l20 lab=vdd}
T {2 fins: drives one gate pair and the keeper} 840 30 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 700 200 0 0 {name=Na_6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 200 0 0 {name=l21 lab=a_x}
C {lab_pin.sym} 720 170 0 1 {name=l22 lab=a0}
C {lab_pin.sym} 720 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 230 0 1 {name=l24 lab=vss}
T {2 fins: as its pull-up} 840 190 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 700 360 0 0 {name=Na_7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 360 0 0 {name=l25 lab=a0}
C {lab_pin.sym} 720 330 0 1 {name=l26 lab=a_pk}
C {lab_pin.sym} 720 360 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 390 0 1 {name=l28 lab=vdd}
T {1 fin: keeper, holds x with the clocks stopped} 840 350 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 700 520 0 0 {name=Na_8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 520 0 0 {name=l29 lab=ck2b}
C {lab_pin.sym} 720 490 0 1 {name=l30 lab=a_x}
C {lab_pin.sym} 720 520 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 720 550 0 1 {name=l32 lab=a_pk}
T {1 fin: keeper, clocked off while the latch is open} 840 510 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 700 680 0 0 {name=Na_9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 680 0 0 {name=l33 lab=ck2}
C {lab_pin.sym} 720 650 0 1 {name=l34 lab=a_x}
C {lab_pin.sym} 720 680 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 710 0 1 {name=l36 lab=a_nk}
T {1 fin: keeper, clocked off while the latch is open} 840 670 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 700 840 0 0 {name=Na_10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 840 0 0 {name=l37 lab=a0}
C {lab_pin.sym} 720 810 0 1 {name=l38 lab=a_nk}
C {lab_pin.sym} 720 840 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 870 0 1 {name=l40 lab=vss}
T {1 fin: keeper, holds x with the clocks stopped} 840 830 0 0 0.2 0.2 {}
T {latch b: d1, open while ck2 low} 1360 -720 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 1400 -600 0 0 {name=Nb_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 -600 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 1420 -630 0 1 {name=l42 lab=b_pi}
C {lab_pin.sym} 1420 -600 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 -570 0 1 {name=l44 lab=vdd}
T {2 fins: clock to output about 13 ps at tt} 1540 -610 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1400 -440 0 0 {name=Nb_2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 -440 0 0 {name=l45 lab=ck2}
C {lab_pin.sym} 1420 -470 0 1 {name=l46 lab=b_x}
C {lab_pin.sym} 1420 -440 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1420 -410 0 1 {name=l48 lab=b_pi}
T {2 fins: as the data device of the stack} 1540 -450 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1400 -280 0 0 {name=Nb_3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 -280 0 0 {name=l49 lab=ck2b}
C {lab_pin.sym} 1420 -310 0 1 {name=l50 lab=b_x}
C {lab_pin.sym} 1420 -280 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 -250 0 1 {name=l52 lab=b_ni}
T {2 fins: as the pull-up stack} 1540 -290 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1400 -120 0 0 {name=Nb_4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 -120 0 0 {name=l53 lab=d1}
C {lab_pin.sym} 1420 -150 0 1 {name=l54 lab=b_ni}
C {lab_pin.sym} 1420 -120 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 -90 0 1 {name=l56 lab=vss}
T {2 fins: as the pull-up stack} 1540 -130 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1400 40 0 0 {name=Nb_5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 40 0 0 {name=l57 lab=b_x}
C {lab_pin.sym} 1420 10 0 1 {name=l58 lab=b1}
C {lab_pin.sym} 1420 40 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 70 0 1 {name=l60 lab=vdd}
T {2 fins: drives one gate pair and the keeper} 1540 30 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1400 200 0 0 {name=Nb_6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 200 0 0 {name=l61 lab=b_x}
C {lab_pin.sym} 1420 170 0 1 {name=l62 lab=b1}
C {lab_pin.sym} 1420 200 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 230 0 1 {name=l64 lab=vss}
T {2 fins: as its pull-up} 1540 190 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1400 360 0 0 {name=Nb_7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 360 0 0 {name=l65 lab=b1}
C {lab_pin.sym} 1420 330 0 1 {name=l66 lab=b_pk}
C {lab_pin.sym} 1420 360 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 390 0 1 {name=l68 lab=vdd}
T {1 fin: keeper, holds x with the clocks stopped} 1540 350 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1400 520 0 0 {name=Nb_8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 520 0 0 {name=l69 lab=ck2b}
C {lab_pin.sym} 1420 490 0 1 {name=l70 lab=b_x}
C {lab_pin.sym} 1420 520 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1420 550 0 1 {name=l72 lab=b_pk}
T {1 fin: keeper, clocked off while the latch is open} 1540 510 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1400 680 0 0 {name=Nb_9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 680 0 0 {name=l73 lab=ck2}
C {lab_pin.sym} 1420 650 0 1 {name=l74 lab=b_x}
C {lab_pin.sym} 1420 680 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1420 710 0 1 {name=l76 lab=b_nk}
T {1 fin: keeper, clocked off while the latch is open} 1540 670 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1400 840 0 0 {name=Nb_10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 840 0 0 {name=l77 lab=b1}
C {lab_pin.sym} 1420 810 0 1 {name=l78 lab=b_nk}
C {lab_pin.sym} 1420 840 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 870 0 1 {name=l80 lab=vss}
T {1 fin: keeper, holds x with the clocks stopped} 1540 830 0 0 0.2 0.2 {}
T {latch c: d1, open while ck2 high} 2060 -720 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 2100 -600 0 0 {name=Nc_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 -600 0 0 {name=l81 lab=b1}
C {lab_pin.sym} 2120 -630 0 1 {name=l82 lab=c_pi}
C {lab_pin.sym} 2120 -600 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2120 -570 0 1 {name=l84 lab=vdd}
T {2 fins: clock to output about 13 ps at tt} 2240 -610 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2100 -440 0 0 {name=Nc_2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 -440 0 0 {name=l85 lab=ck2b}
C {lab_pin.sym} 2120 -470 0 1 {name=l86 lab=c_x}
C {lab_pin.sym} 2120 -440 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2120 -410 0 1 {name=l88 lab=c_pi}
T {2 fins: as the data device of the stack} 2240 -450 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2100 -280 0 0 {name=Nc_3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 -280 0 0 {name=l89 lab=ck2}
C {lab_pin.sym} 2120 -310 0 1 {name=l90 lab=c_x}
C {lab_pin.sym} 2120 -280 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2120 -250 0 1 {name=l92 lab=c_ni}
T {2 fins: as the pull-up stack} 2240 -290 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2100 -120 0 0 {name=Nc_4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 -120 0 0 {name=l93 lab=b1}
C {lab_pin.sym} 2120 -150 0 1 {name=l94 lab=c_ni}
C {lab_pin.sym} 2120 -120 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 -90 0 1 {name=l96 lab=vss}
T {2 fins: as the pull-up stack} 2240 -130 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2100 40 0 0 {name=Nc_5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 40 0 0 {name=l97 lab=c_x}
C {lab_pin.sym} 2120 10 0 1 {name=l98 lab=c1}
C {lab_pin.sym} 2120 40 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2120 70 0 1 {name=l100 lab=vdd}
T {2 fins: drives one gate pair and the keeper} 2240 30 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2100 200 0 0 {name=Nc_6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 200 0 0 {name=l101 lab=c_x}
C {lab_pin.sym} 2120 170 0 1 {name=l102 lab=c1}
C {lab_pin.sym} 2120 200 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2120 230 0 1 {name=l104 lab=vss}
T {2 fins: as its pull-up} 2240 190 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2100 360 0 0 {name=Nc_7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2080 360 0 0 {name=l105 lab=c1}
C {lab_pin.sym} 2120 330 0 1 {name=l106 lab=c_pk}
C {lab_pin.sym} 2120 360 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2120 390 0 1 {name=l108 lab=vdd}
T {1 fin: keeper, holds x with the clocks stopped} 2240 350 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2100 520 0 0 {name=Nc_8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2080 520 0 0 {name=l109 lab=ck2}
C {lab_pin.sym} 2120 490 0 1 {name=l110 lab=c_x}
C {lab_pin.sym} 2120 520 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2120 550 0 1 {name=l112 lab=c_pk}
T {1 fin: keeper, clocked off while the latch is open} 2240 510 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2100 680 0 0 {name=Nc_9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2080 680 0 0 {name=l113 lab=ck2b}
C {lab_pin.sym} 2120 650 0 1 {name=l114 lab=c_x}
C {lab_pin.sym} 2120 680 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2120 710 0 1 {name=l116 lab=c_nk}
T {1 fin: keeper, clocked off while the latch is open} 2240 670 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2100 840 0 0 {name=Nc_10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2080 840 0 0 {name=l117 lab=c1}
C {lab_pin.sym} 2120 810 0 1 {name=l118 lab=c_nk}
C {lab_pin.sym} 2120 840 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 870 0 1 {name=l120 lab=vss}
T {1 fin: keeper, holds x with the clocks stopped} 2240 830 0 0 0.2 0.2 {}
T {select d0 while ck2 high} 2760 -720 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 2800 -600 0 0 {name=Ns0_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 -600 0 0 {name=l121 lab=ck2}
C {lab_pin.sym} 2820 -630 0 1 {name=l122 lab=s0}
C {lab_pin.sym} 2820 -600 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2820 -570 0 1 {name=l124 lab=vdd}
T {2 fins: as strong as the two-stack pull-down} 2940 -610 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2800 -440 0 0 {name=Ns0_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 -440 0 0 {name=l125 lab=a0}
C {lab_pin.sym} 2820 -470 0 1 {name=l126 lab=s0}
C {lab_pin.sym} 2820 -440 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2820 -410 0 1 {name=l128 lab=vdd}
T {2 fins: as strong as the two-stack pull-down} 2940 -450 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2800 -280 0 0 {name=Ns0_n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 -280 0 0 {name=l129 lab=ck2}
C {lab_pin.sym} 2820 -310 0 1 {name=l130 lab=s0}
C {lab_pin.sym} 2820 -280 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2820 -250 0 1 {name=l132 lab=s0_s1}
T {2 fins: drives one gate of the output or} 2940 -290 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2800 -120 0 0 {name=Ns0_n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 -120 0 0 {name=l133 lab=a0}
C {lab_pin.sym} 2820 -150 0 1 {name=l134 lab=s0_s1}
C {lab_pin.sym} 2820 -120 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2820 -90 0 1 {name=l136 lab=vss}
T {2 fins: drives one gate of the output or} 2940 -130 0 0 0.2 0.2 {}
T {select d1 while ck2 low} 3460 -720 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 3500 -600 0 0 {name=Ns1_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3480 -600 0 0 {name=l137 lab=ck2b}
C {lab_pin.sym} 3520 -630 0 1 {name=l138 lab=s1}
C {lab_pin.sym} 3520 -600 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3520 -570 0 1 {name=l140 lab=vdd}
T {2 fins: as strong as the two-stack pull-down} 3640 -610 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 3500 -440 0 0 {name=Ns1_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3480 -440 0 0 {name=l141 lab=c1}
C {lab_pin.sym} 3520 -470 0 1 {name=l142 lab=s1}
C {lab_pin.sym} 3520 -440 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 3520 -410 0 1 {name=l144 lab=vdd}
T {2 fins: as strong as the two-stack pull-down} 3640 -450 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3500 -280 0 0 {name=Ns1_n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3480 -280 0 0 {name=l145 lab=ck2b}
C {lab_pin.sym} 3520 -310 0 1 {name=l146 lab=s1}
C {lab_pin.sym} 3520 -280 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3520 -250 0 1 {name=l148 lab=s1_s1}
T {2 fins: drives one gate of the output or} 3640 -290 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3500 -120 0 0 {name=Ns1_n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3480 -120 0 0 {name=l149 lab=c1}
C {lab_pin.sym} 3520 -150 0 1 {name=l150 lab=s1_s1}
C {lab_pin.sym} 3520 -120 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3520 -90 0 1 {name=l152 lab=vss}
T {2 fins: drives one gate of the output or} 3640 -130 0 0 0.2 0.2 {}
T {output or} 4160 -720 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 4200 -600 0 0 {name=No_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4180 -600 0 0 {name=l153 lab=s0}
C {lab_pin.sym} 4220 -630 0 1 {name=l154 lab=q}
C {lab_pin.sym} 4220 -600 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 4220 -570 0 1 {name=l156 lab=vdd}
T {2 fins: q drives one or two mux4 latch inputs, 11 ps from ck2 at tt} 4340 -610 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 4200 -440 0 0 {name=No_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4180 -440 0 0 {name=l157 lab=s1}
C {lab_pin.sym} 4220 -470 0 1 {name=l158 lab=q}
C {lab_pin.sym} 4220 -440 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 4220 -410 0 1 {name=l160 lab=vdd}
T {2 fins: q drives one or two mux4 latch inputs, 11 ps from ck2 at tt} 4340 -450 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 4200 -280 0 0 {name=No_n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4180 -280 0 0 {name=l161 lab=s0}
C {lab_pin.sym} 4220 -310 0 1 {name=l162 lab=q}
C {lab_pin.sym} 4220 -280 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 4220 -250 0 1 {name=l164 lab=o_s1}
T {2 fins: as strong as the pull-up} 4340 -290 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 4200 -120 0 0 {name=No_n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4180 -120 0 0 {name=l165 lab=s1}
C {lab_pin.sym} 4220 -150 0 1 {name=l166 lab=o_s1}
C {lab_pin.sym} 4220 -120 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 4220 -90 0 1 {name=l168 lab=vss}
T {2 fins: as strong as the pull-up} 4340 -130 0 0 0.2 0.2 {}
