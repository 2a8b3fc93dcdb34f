v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=padp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=chop0}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=chop1}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=track}
C {ipin.sym} -400 0 0 0 {name=p6 lab=en}
C {opin.sym} -400 40 0 0 {name=p7 lab=a}
C {opin.sym} -400 80 0 0 {name=p8 lab=b}
C {iopin.sym} -400 120 0 1 {name=p9 lab=vdd}
C {iopin.sym} -400 160 0 1 {name=p10 lab=vss}
C {tutla/res.sym} 0 0 0 0 {name=Rpad value=12.5k}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=padp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=pad_side}
T {the Thevenin resistance of ref (replica branch beside two rail branches, 12.5 kohm), so both switch sides see the same source} 40 45 0 0 0.2 0.2 {}
C {tutla/cap.sym} 320 0 0 0 {name=Cpad value=20f}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=pad_side}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=vss}
T {matches Cref so injection splits alike} 360 45 0 0 0.2 0.2 {}
C {tutla/cap.sym} 640 0 0 0 {name=Cref value=20f}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=ref}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=vss}
T {same as Cpad} 680 45 0 0 0.2 0.2 {}
C {tutla/cap.sym} 960 0 0 0 {name=Ca value=40f}
C {lab_pin.sym} 960 -30 0 1 {name=l7 lab=a}
C {lab_pin.sym} 960 30 0 1 {name=l8 lab=vss}
T {with the detector, about 1 ns settling through 12.5k} 1000 45 0 0 0.2 0.2 {}
C {tutla/cap.sym} 1280 0 0 0 {name=Cb value=40f}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 lab=b}
C {lab_pin.sym} 1280 30 0 1 {name=l10 lab=vss}
T {same as Ca} 1320 45 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1600 0 0 0 {name=Nchop0_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 lab=chop0_b}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=chop0}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l14 lab=vdd}
T {static decode, minimum size} 1640 45 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1920 0 0 0 {name=Nchop0_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 -30 0 1 {name=l15 lab=chop0_b}
C {lab_pin.sym} 1900 0 0 0 {name=l16 lab=chop0}
C {lab_pin.sym} 1940 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l18 lab=vss}
C {tutla/pfet.sym} 2240 0 0 0 {name=Nchop1_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 -30 0 1 {name=l19 lab=chop1_b}
C {lab_pin.sym} 2220 0 0 0 {name=l20 lab=chop1}
C {lab_pin.sym} 2260 30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2260 0 0 1 {name=l22 lab=vdd}
C {tutla/nfet.sym} 0 220 0 0 {name=Nchop1_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=chop1_b}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=chop1}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=vss}
C {tutla/pfet.sym} 320 220 0 0 {name=Nsel_a_pad_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 190 0 1 {name=l27 lab=sel_a_pad_stack0}
C {lab_pin.sym} 300 220 0 0 {name=l28 lab=chop1}
C {lab_pin.sym} 340 250 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 340 220 0 1 {name=l30 lab=vdd}
C {tutla/pfet.sym} 640 220 0 0 {name=Nsel_a_pad_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 190 0 1 {name=l31 lab=sel_a_pad}
C {lab_pin.sym} 620 220 0 0 {name=l32 lab=chop0}
C {lab_pin.sym} 660 250 0 1 {name=l33 lab=sel_a_pad_stack0}
C {lab_pin.sym} 660 220 0 1 {name=l34 lab=vdd}
C {tutla/nfet.sym} 960 220 0 0 {name=Nsel_a_pad_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 190 0 1 {name=l35 lab=sel_a_pad}
C {lab_pin.sym} 940 220 0 0 {name=l36 lab=chop1}
C {lab_pin.sym} 980 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 980 220 0 1 {name=l38 lab=vss}
C {tutla/nfet.sym} 1280 220 0 0 {name=Nsel_a_pad_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 190 0 1 {name=l39 lab=sel_a_pad}
C {lab_pin.sym} 1260 220 0 0 {name=l40 lab=chop0}
C {lab_pin.sym} 1300 250 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1300 220 0 1 {name=l42 lab=vss}
C {tutla/pfet.sym} 1600 220 0 0 {name=Nsel_a_ref_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 190 0 1 {name=l43 lab=sel_a_ref}
C {lab_pin.sym} 1580 220 0 0 {name=l44 lab=chop1_b}
C {lab_pin.sym} 1620 250 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1620 220 0 1 {name=l46 lab=vdd}
C {tutla/pfet.sym} 1920 220 0 0 {name=Nsel_a_ref_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 190 0 1 {name=l47 lab=sel_a_ref}
C {lab_pin.sym} 1900 220 0 0 {name=l48 lab=chop0_b}
C {lab_pin.sym} 1940 250 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1940 220 0 1 {name=l50 lab=vdd}
C {tutla/nfet.sym} 2240 220 0 0 {name=Nsel_a_ref_na model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 190 0 1 {name=l51 lab=sel_a_ref}
C {lab_pin.sym} 2220 220 0 0 {name=l52 lab=chop1_b}
C {lab_pin.sym} 2260 250 0 1 {name=l53 lab=sel_a_ref_stack}
C {lab_pin.sym} 2260 220 0 1 {name=l54 lab=vss}
C {tutla/nfet.sym} 0 440 0 0 {name=Nsel_a_ref_nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 410 0 1 {name=l55 lab=sel_a_ref_stack}
C {lab_pin.sym} -20 440 0 0 {name=l56 lab=chop0_b}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l58 lab=vss}
C {tutla/pfet.sym} 320 440 0 0 {name=Nsel_b_pad_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 410 0 1 {name=l59 lab=sel_b_pad_stack0}
C {lab_pin.sym} 300 440 0 0 {name=l60 lab=chop1}
C {lab_pin.sym} 340 470 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 340 440 0 1 {name=l62 lab=vdd}
C {tutla/pfet.sym} 640 440 0 0 {name=Nsel_b_pad_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 410 0 1 {name=l63 lab=sel_b_pad}
C {lab_pin.sym} 620 440 0 0 {name=l64 lab=chop0_b}
C {lab_pin.sym} 660 470 0 1 {name=l65 lab=sel_b_pad_stack0}
C {lab_pin.sym} 660 440 0 1 {name=l66 lab=vdd}
C {tutla/nfet.sym} 960 440 0 0 {name=Nsel_b_pad_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 410 0 1 {name=l67 lab=sel_b_pad}
C {lab_pin.sym} 940 440 0 0 {name=l68 lab=chop1}
C {lab_pin.sym} 980 470 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 980 440 0 1 {name=l70 lab=vss}
C {tutla/nfet.sym} 1280 440 0 0 {name=Nsel_b_pad_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 410 0 1 {name=l71 lab=sel_b_pad}
C {lab_pin.sym} 1260 440 0 0 {name=l72 lab=chop0_b}
C {lab_pin.sym} 1300 470 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1300 440 0 1 {name=l74 lab=vss}
C {tutla/pfet.sym} 1600 440 0 0 {name=Nsel_b_ref_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 410 0 1 {name=l75 lab=sel_b_ref}
C {lab_pin.sym} 1580 440 0 0 {name=l76 lab=chop1_b}
C {lab_pin.sym} 1620 470 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1620 440 0 1 {name=l78 lab=vdd}
C {tutla/pfet.sym} 1920 440 0 0 {name=Nsel_b_ref_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 410 0 1 {name=l79 lab=sel_b_ref}
C {lab_pin.sym} 1900 440 0 0 {name=l80 lab=chop0}
C {lab_pin.sym} 1940 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1940 440 0 1 {name=l82 lab=vdd}
C {tutla/nfet.sym} 2240 440 0 0 {name=Nsel_b_ref_na model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 410 0 1 {name=l83 lab=sel_b_ref}
C {lab_pin.sym} 2220 440 0 0 {name=l84 lab=chop1_b}
C {lab_pin.sym} 2260 470 0 1 {name=l85 lab=sel_b_ref_stack}
C {lab_pin.sym} 2260 440 0 1 {name=l86 lab=vss}
C {tutla/nfet.sym} 0 660 0 0 {name=Nsel_b_ref_nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l87 lab=sel_b_ref_stack}
C {lab_pin.sym} -20 660 0 0 {name=l88 lab=chop0}
C {lab_pin.sym} 20 690 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l90 lab=vss}
C {tutla/pfet.sym} 320 660 0 0 {name=Ngate_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 630 0 1 {name=l91 lab=gate_b}
C {lab_pin.sym} 300 660 0 0 {name=l92 lab=track}
C {lab_pin.sym} 340 690 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 340 660 0 1 {name=l94 lab=vdd}
T {one track gate shared by all four switches} 360 705 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 640 660 0 0 {name=Ngate_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 630 0 1 {name=l95 lab=gate_b}
C {lab_pin.sym} 620 660 0 0 {name=l96 lab=en}
C {lab_pin.sym} 660 690 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 660 660 0 1 {name=l98 lab=vdd}
C {tutla/nfet.sym} 960 660 0 0 {name=Ngate_na model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 630 0 1 {name=l99 lab=gate_b}
C {lab_pin.sym} 940 660 0 0 {name=l100 lab=track}
C {lab_pin.sym} 980 690 0 1 {name=l101 lab=gate_stack}
C {lab_pin.sym} 980 660 0 1 {name=l102 lab=vss}
C {tutla/nfet.sym} 1280 660 0 0 {name=Ngate_nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 630 0 1 {name=l103 lab=gate_stack}
C {lab_pin.sym} 1260 660 0 0 {name=l104 lab=en}
C {lab_pin.sym} 1300 690 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1300 660 0 1 {name=l106 lab=vss}
C {tutla/pfet.sym} 1600 660 0 0 {name=Ngate_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 630 0 1 {name=l107 lab=gate_on}
C {lab_pin.sym} 1580 660 0 0 {name=l108 lab=gate_b}
C {lab_pin.sym} 1620 690 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1620 660 0 1 {name=l110 lab=vdd}
C {tutla/nfet.sym} 1920 660 0 0 {name=Ngate_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 630 0 1 {name=l111 lab=gate_on}
C {lab_pin.sym} 1900 660 0 0 {name=l112 lab=gate_b}
C {lab_pin.sym} 1940 690 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1940 660 0 1 {name=l114 lab=vss}
C {tutla/pfet.sym} 2240 660 0 0 {name=Non_a_pad_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 630 0 1 {name=l115 lab=on_a_pad_b}
C {lab_pin.sym} 2220 660 0 0 {name=l116 lab=gate_on}
C {lab_pin.sym} 2260 690 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2260 660 0 1 {name=l118 lab=vdd}
T {same gate depth on every switch, so all release together} 2280 705 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 0 880 0 0 {name=Non_a_pad_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 850 0 1 {name=l119 lab=on_a_pad_b}
C {lab_pin.sym} -20 880 0 0 {name=l120 lab=sel_a_pad}
C {lab_pin.sym} 20 910 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l122 lab=vdd}
C {tutla/nfet.sym} 320 880 0 0 {name=Non_a_pad_na model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 850 0 1 {name=l123 lab=on_a_pad_b}
C {lab_pin.sym} 300 880 0 0 {name=l124 lab=gate_on}
C {lab_pin.sym} 340 910 0 1 {name=l125 lab=on_a_pad_stack}
C {lab_pin.sym} 340 880 0 1 {name=l126 lab=vss}
C {tutla/nfet.sym} 640 880 0 0 {name=Non_a_pad_nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 850 0 1 {name=l127 lab=on_a_pad_stack}
C {lab_pin.sym} 620 880 0 0 {name=l128 lab=sel_a_pad}
C {lab_pin.sym} 660 910 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 660 880 0 1 {name=l130 lab=vss}
C {tutla/pfet.sym} 960 880 0 0 {name=Non_a_pad_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 850 0 1 {name=l131 lab=on_a_pad}
C {lab_pin.sym} 940 880 0 0 {name=l132 lab=on_a_pad_b}
C {lab_pin.sym} 980 910 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 980 880 0 1 {name=l134 lab=vdd}
C {tutla/nfet.sym} 1280 880 0 0 {name=Non_a_pad_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 850 0 1 {name=l135 lab=on_a_pad}
C {lab_pin.sym} 1260 880 0 0 {name=l136 lab=on_a_pad_b}
C {lab_pin.sym} 1300 910 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1300 880 0 1 {name=l138 lab=vss}
C {tutla/nfet.sym} 1600 880 0 0 {name=Nsw_a_pad_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 850 0 1 {name=l139 lab=a}
C {lab_pin.sym} 1580 880 0 0 {name=l140 lab=on_a_pad}
C {lab_pin.sym} 1620 910 0 1 {name=l141 lab=pad_side}
C {lab_pin.sym} 1620 880 0 1 {name=l142 lab=vss}
T {one fin: small channel charge against the hold capacitor} 1640 925 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1920 880 0 0 {name=Nsw_a_pad_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 850 0 1 {name=l143 lab=a}
C {lab_pin.sym} 1900 880 0 0 {name=l144 lab=on_a_pad_b}
C {lab_pin.sym} 1940 910 0 1 {name=l145 lab=pad_side}
C {lab_pin.sym} 1940 880 0 1 {name=l146 lab=vdd}
C {tutla/pfet.sym} 2240 880 0 0 {name=Non_a_ref_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 850 0 1 {name=l147 lab=on_a_ref_b}
C {lab_pin.sym} 2220 880 0 0 {name=l148 lab=gate_on}
C {lab_pin.sym} 2260 910 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2260 880 0 1 {name=l150 lab=vdd}
T {same gate depth on every switch, so all release together} 2280 925 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 0 1100 0 0 {name=Non_a_ref_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1070 0 1 {name=l151 lab=on_a_ref_b}
C {lab_pin.sym} -20 1100 0 0 {name=l152 lab=sel_a_ref}
C {lab_pin.sym} 20 1130 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l154 lab=vdd}
C {tutla/nfet.sym} 320 1100 0 0 {name=Non_a_ref_na model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1070 0 1 {name=l155 lab=on_a_ref_b}
C {lab_pin.sym} 300 1100 0 0 {name=l156 lab=gate_on}
C {lab_pin.sym} 340 1130 0 1 {name=l157 lab=on_a_ref_stack}
C {lab_pin.sym} 340 1100 0 1 {name=l158 lab=vss}
C {tutla/nfet.sym} 640 1100 0 0 {name=Non_a_ref_nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1070 0 1 {name=l159 lab=on_a_ref_stack}
C {lab_pin.sym} 620 1100 0 0 {name=l160 lab=sel_a_ref}
C {lab_pin.sym} 660 1130 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 660 1100 0 1 {name=l162 lab=vss}
C {tutla/pfet.sym} 960 1100 0 0 {name=Non_a_ref_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1070 0 1 {name=l163 lab=on_a_ref}
C {lab_pin.sym} 940 1100 0 0 {name=l164 lab=on_a_ref_b}
C {lab_pin.sym} 980 1130 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 980 1100 0 1 {name=l166 lab=vdd}
C {tutla/nfet.sym} 1280 1100 0 0 {name=Non_a_ref_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1070 0 1 {name=l167 lab=on_a_ref}
C {lab_pin.sym} 1260 1100 0 0 {name=l168 lab=on_a_ref_b}
C {lab_pin.sym} 1300 1130 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1300 1100 0 1 {name=l170 lab=vss}
C {tutla/nfet.sym} 1600 1100 0 0 {name=Nsw_a_ref_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1070 0 1 {name=l171 lab=a}
C {lab_pin.sym} 1580 1100 0 0 {name=l172 lab=on_a_ref}
C {lab_pin.sym} 1620 1130 0 1 {name=l173 lab=ref}
C {lab_pin.sym} 1620 1100 0 1 {name=l174 lab=vss}
T {one fin: small channel charge against the hold capacitor} 1640 1145 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1920 1100 0 0 {name=Nsw_a_ref_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 1070 0 1 {name=l175 lab=a}
C {lab_pin.sym} 1900 1100 0 0 {name=l176 lab=on_a_ref_b}
C {lab_pin.sym} 1940 1130 0 1 {name=l177 lab=ref}
C {lab_pin.sym} 1940 1100 0 1 {name=l178 lab=vdd}
C {tutla/pfet.sym} 2240 1100 0 0 {name=Non_b_pad_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 1070 0 1 {name=l179 lab=on_b_pad_b}
C {lab_pin.sym} 2220 1100 0 0 {name=l180 lab=gate_on}
C {lab_pin.sym} 2260 1130 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2260 1100 0 1 {name=l182 lab=vdd}
T {same gate depth on every switch, so all release together} 2280 1145 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 0 1320 0 0 {name=Non_b_pad_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1290 0 1 {name=l183 lab=on_b_pad_b}
C {lab_pin.sym} -20 1320 0 0 {name=l184 lab=sel_b_pad}
C {lab_pin.sym} 20 1350 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l186 lab=vdd}
C {tutla/nfet.sym} 320 1320 0 0 {name=Non_b_pad_na model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1290 0 1 {name=l187 lab=on_b_pad_b}
C {lab_pin.sym} 300 1320 0 0 {name=l188 lab=gate_on}
C {lab_pin.sym} 340 1350 0 1 {name=l189 lab=on_b_pad_stack}
C {lab_pin.sym} 340 1320 0 1 {name=l190 lab=vss}
C {tutla/nfet.sym} 640 1320 0 0 {name=Non_b_pad_nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1290 0 1 {name=l191 lab=on_b_pad_stack}
C {lab_pin.sym} 620 1320 0 0 {name=l192 lab=sel_b_pad}
C {lab_pin.sym} 660 1350 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 660 1320 0 1 {name=l194 lab=vss}
C {tutla/pfet.sym} 960 1320 0 0 {name=Non_b_pad_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1290 0 1 {name=l195 lab=on_b_pad}
C {lab_pin.sym} 940 1320 0 0 {name=l196 lab=on_b_pad_b}
C {lab_pin.sym} 980 1350 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 980 1320 0 1 {name=l198 lab=vdd}
C {tutla/nfet.sym} 1280 1320 0 0 {name=Non_b_pad_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1290 0 1 {name=l199 lab=on_b_pad}
C {lab_pin.sym} 1260 1320 0 0 {name=l200 lab=on_b_pad_b}
C {lab_pin.sym} 1300 1350 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1300 1320 0 1 {name=l202 lab=vss}
C {tutla/nfet.sym} 1600 1320 0 0 {name=Nsw_b_pad_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1290 0 1 {name=l203 lab=b}
C {lab_pin.sym} 1580 1320 0 0 {name=l204 lab=on_b_pad}
C {lab_pin.sym} 1620 1350 0 1 {name=l205 lab=pad_side}
C {lab_pin.sym} 1620 1320 0 1 {name=l206 lab=vss}
T {one fin: small channel charge against the hold capacitor} 1640 1365 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1920 1320 0 0 {name=Nsw_b_pad_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 1290 0 1 {name=l207 lab=b}
C {lab_pin.sym} 1900 1320 0 0 {name=l208 lab=on_b_pad_b}
C {lab_pin.sym} 1940 1350 0 1 {name=l209 lab=pad_side}
C {lab_pin.sym} 1940 1320 0 1 {name=l210 lab=vdd}
C {tutla/pfet.sym} 2240 1320 0 0 {name=Non_b_ref_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 1290 0 1 {name=l211 lab=on_b_ref_b}
C {lab_pin.sym} 2220 1320 0 0 {name=l212 lab=gate_on}
C {lab_pin.sym} 2260 1350 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 2260 1320 0 1 {name=l214 lab=vdd}
T {same gate depth on every switch, so all release together} 2280 1365 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 0 1540 0 0 {name=Non_b_ref_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1510 0 1 {name=l215 lab=on_b_ref_b}
C {lab_pin.sym} -20 1540 0 0 {name=l216 lab=sel_b_ref}
C {lab_pin.sym} 20 1570 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l218 lab=vdd}
C {tutla/nfet.sym} 320 1540 0 0 {name=Non_b_ref_na model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1510 0 1 {name=l219 lab=on_b_ref_b}
C {lab_pin.sym} 300 1540 0 0 {name=l220 lab=gate_on}
C {lab_pin.sym} 340 1570 0 1 {name=l221 lab=on_b_ref_stack}
C {lab_pin.sym} 340 1540 0 1 {name=l222 lab=vss}
C {tutla/nfet.sym} 640 1540 0 0 {name=Non_b_ref_nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1510 0 1 {name=l223 lab=on_b_ref_stack}
C {lab_pin.sym} 620 1540 0 0 {name=l224 lab=sel_b_ref}
C {lab_pin.sym} 660 1570 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 660 1540 0 1 {name=l226 lab=vss}
C {tutla/pfet.sym} 960 1540 0 0 {name=Non_b_ref_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1510 0 1 {name=l227 lab=on_b_ref}
C {lab_pin.sym} 940 1540 0 0 {name=l228 lab=on_b_ref_b}
C {lab_pin.sym} 980 1570 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 980 1540 0 1 {name=l230 lab=vdd}
C {tutla/nfet.sym} 1280 1540 0 0 {name=Non_b_ref_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1510 0 1 {name=l231 lab=on_b_ref}
C {lab_pin.sym} 1260 1540 0 0 {name=l232 lab=on_b_ref_b}
C {lab_pin.sym} 1300 1570 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1300 1540 0 1 {name=l234 lab=vss}
C {tutla/nfet.sym} 1600 1540 0 0 {name=Nsw_b_ref_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1510 0 1 {name=l235 lab=b}
C {lab_pin.sym} 1580 1540 0 0 {name=l236 lab=on_b_ref}
C {lab_pin.sym} 1620 1570 0 1 {name=l237 lab=ref}
C {lab_pin.sym} 1620 1540 0 1 {name=l238 lab=vss}
T {one fin: small channel charge against the hold capacitor} 1640 1585 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1920 1540 0 0 {name=Nsw_b_ref_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 1510 0 1 {name=l239 lab=b}
C {lab_pin.sym} 1900 1540 0 0 {name=l240 lab=on_b_ref_b}
C {lab_pin.sym} 1940 1570 0 1 {name=l241 lab=ref}
C {lab_pin.sym} 1940 1540 0 1 {name=l242 lab=vdd}
