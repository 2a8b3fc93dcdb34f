v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -870 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -840 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -810 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -795 0 0 {name=p13 lab=trim0}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -750 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -720 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 -690 0 0 {name=p7 lab=trim4}
C {ipin.sym} -400 -660 0 0 {name=p8 lab=trim5}
C {ipin.sym} -400 -630 0 0 {name=p9 lab=trim6}
C {opin.sym} -400 -600 0 0 {name=p10 lab=out}
C {iopin.sym} -400 -570 0 1 {name=p11 lab=vdd}
C {iopin.sym} -400 -540 0 1 {name=p12 lab=vss}
C {tutla/nfet.sym} 0 480 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 450 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 480 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 510 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l4 lab=vss}
T {4 fins: common source stays low, headroom at 0.40 V input} 70 455 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 0 320 0 0 {name=N2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 290 0 0 {name=l5 lab=integp}
C {lab_pin.sym} -20 320 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 350 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l8 lab=vss}
T {1 fin: least kick-back; mismatch is per device, not per fin} 70 295 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 700 320 0 0 {name=N3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 290 0 0 {name=l9 lab=integn}
C {lab_pin.sym} 680 320 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 720 350 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 720 320 0 0 {name=l12 lab=vss}
T {slvt: overdrive at 0.40 V input} 770 295 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 0 160 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=regenp}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=regenn}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=integp}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=vss}
T {2 fins: drive the 6 fF integration nodes} 70 135 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 700 160 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 130 0 0 {name=l17 lab=regenn}
C {lab_pin.sym} 680 160 0 0 {name=l18 lab=regenp}
C {lab_pin.sym} 720 190 0 0 {name=l19 lab=integn}
C {lab_pin.sym} 720 160 0 0 {name=l20 lab=vss}
C {tutla/pfet.sym} 0 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=regenp}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=regenn}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vdd}
T {2 fins: matched to the nmos pair} 70 -25 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 700 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=regenn}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=regenp}
C {lab_pin.sym} 720 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=vdd}
C {tutla/pfet.sym} 0 -160 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -190 0 0 {name=l29 lab=regenp}
C {lab_pin.sym} -20 -160 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 -160 0 0 {name=l32 lab=vdd}
T {1 fin: precharge well under 1 ns} 70 -185 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 700 -160 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 -190 0 0 {name=l33 lab=regenn}
C {lab_pin.sym} 680 -160 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 720 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 720 -160 0 0 {name=l36 lab=vdd}
C {tutla/pfet.sym} 0 -320 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -350 0 0 {name=l37 lab=integp}
C {lab_pin.sym} -20 -320 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 20 -290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 -320 0 0 {name=l40 lab=vdd}
C {tutla/pfet.sym} 700 -320 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 -350 0 0 {name=l41 lab=integn}
C {lab_pin.sym} 680 -320 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 720 -290 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 720 -320 0 0 {name=l44 lab=vdd}
C {tutla/cap.sym} 300 640 0 0 {name=C1 value=6f format="@name @pinlist \{@value *cscale\}"}
C {lab_pin.sym} 300 610 0 0 {name=l45 lab=integp}
C {lab_pin.sym} 300 670 0 0 {name=l46 lab=vss}
T {6 fF: integration gain, weight of varactor against current trim} 370 615 0 0 0.2 0.2 {}
C {tutla/cap.sym} 700 640 0 0 {name=C2 value=6f format="@name @pinlist \{@value *cscale\}"}
C {lab_pin.sym} 700 610 0 0 {name=l47 lab=integn}
C {lab_pin.sym} 700 670 0 0 {name=l48 lab=vss}
C {tutla/pfet.sym} 1500 -320 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -350 0 0 {name=l49 lab=set}
C {lab_pin.sym} 1480 -320 0 0 {name=l50 lab=regenp}
C {lab_pin.sym} 1520 -290 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 -320 0 0 {name=l52 lab=vdd}
T {1 fin: same load after either decision, no hysteresis} 1570 -345 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1500 -160 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -190 0 0 {name=l53 lab=set}
C {lab_pin.sym} 1480 -160 0 0 {name=l54 lab=regenp}
C {lab_pin.sym} 1520 -130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 -160 0 0 {name=l56 lab=vss}
C {tutla/pfet.sym} 2200 -320 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 -350 0 0 {name=l57 lab=reset}
C {lab_pin.sym} 2180 -320 0 0 {name=l58 lab=regenn}
C {lab_pin.sym} 2220 -290 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2220 -320 0 0 {name=l60 lab=vdd}
C {tutla/nfet.sym} 2200 -160 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 -190 0 0 {name=l61 lab=reset}
C {lab_pin.sym} 2180 -160 0 0 {name=l62 lab=regenn}
C {lab_pin.sym} 2220 -130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2220 -160 0 0 {name=l64 lab=vss}
C {tutla/pfet.sym} 1500 0 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l65 lab=stackp}
C {lab_pin.sym} 1480 0 0 0 {name=l66 lab=reset}
C {lab_pin.sym} 1520 30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l68 lab=vdd}
T {minimum: holds the decision to the next strobe} 1570 -25 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1500 160 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 130 0 0 {name=l69 lab=hold}
C {lab_pin.sym} 1480 160 0 0 {name=l70 lab=holdb}
C {lab_pin.sym} 1520 190 0 0 {name=l71 lab=stackp}
C {lab_pin.sym} 1520 160 0 0 {name=l72 lab=vdd}
C {tutla/nfet.sym} 1500 320 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 290 0 0 {name=l73 lab=hold}
C {lab_pin.sym} 1480 320 0 0 {name=l74 lab=reset}
C {lab_pin.sym} 1520 350 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 320 0 0 {name=l76 lab=vss}
C {tutla/nfet.sym} 1500 480 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 450 0 0 {name=l77 lab=hold}
C {lab_pin.sym} 1480 480 0 0 {name=l78 lab=holdb}
C {lab_pin.sym} 1520 510 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 480 0 0 {name=l80 lab=vss}
C {tutla/pfet.sym} 2200 0 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l81 lab=stackn}
C {lab_pin.sym} 2180 0 0 0 {name=l82 lab=set}
C {lab_pin.sym} 2220 30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l84 lab=vdd}
C {tutla/pfet.sym} 2200 160 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 130 0 0 {name=l85 lab=holdb}
C {lab_pin.sym} 2180 160 0 0 {name=l86 lab=hold}
C {lab_pin.sym} 2220 190 0 0 {name=l87 lab=stackn}
C {lab_pin.sym} 2220 160 0 0 {name=l88 lab=vdd}
C {tutla/nfet.sym} 2200 320 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 290 0 0 {name=l89 lab=holdb}
C {lab_pin.sym} 2180 320 0 0 {name=l90 lab=set}
C {lab_pin.sym} 2220 350 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2220 320 0 0 {name=l92 lab=vss}
C {tutla/nfet.sym} 2200 480 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 450 0 0 {name=l93 lab=holdb}
C {lab_pin.sym} 2180 480 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 2220 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2220 480 0 0 {name=l96 lab=vss}
C {tutla/pfet.sym} 2600 320 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 290 0 0 {name=l97 lab=out}
C {lab_pin.sym} 2580 320 0 0 {name=l98 lab=holdb}
C {lab_pin.sym} 2620 350 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2620 320 0 0 {name=l100 lab=vdd}
T {2 fins: external load kept off the latch} 2670 295 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 2600 480 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 450 0 0 {name=l101 lab=out}
C {lab_pin.sym} 2580 480 0 0 {name=l102 lab=holdb}
C {lab_pin.sym} 2620 510 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2620 480 0 0 {name=l104 lab=vss}
C {tutla/nfet.sym} 3000 -560 0 0 {name=N26 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 -590 0 0 {name=l105 lab=trimtail}
C {lab_pin.sym} 2980 -560 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 3020 -530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3020 -560 0 0 {name=l108 lab=vss}
T {4 fins: no trim current while clk is low} 3070 -585 0 0 0.2 0.2 {}
T {trim: a set bit pulls integp down through its resistor, pushes integn up and moves its varactor load to integn, so a higher code favours out = 1} 3000 -700 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 3000 -320 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -350 0 0 {name=l109 lab=seln1}
C {lab_pin.sym} 2980 -320 0 0 {name=l110 lab=trim1}
C {lab_pin.sym} 3020 -290 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 3020 -320 0 0 {name=l112 lab=vdd}
T {fins grow with varactor load: select lines stay stiff} 3070 -345 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3000 -160 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -190 0 0 {name=l113 lab=seln1}
C {lab_pin.sym} 2980 -160 0 0 {name=l114 lab=trim1}
C {lab_pin.sym} 3020 -130 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 3020 -160 0 0 {name=l116 lab=vss}
C {tutla/pfet.sym} 3000 0 0 0 {name=N29 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l117 lab=selp1}
C {lab_pin.sym} 2980 0 0 0 {name=l118 lab=seln1}
C {lab_pin.sym} 3020 30 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l120 lab=vdd}
C {tutla/nfet.sym} 3000 160 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 130 0 0 {name=l121 lab=selp1}
C {lab_pin.sym} 2980 160 0 0 {name=l122 lab=seln1}
C {lab_pin.sym} 3020 190 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 3020 160 0 0 {name=l124 lab=vss}
C {tutla/nfet.sym} 3000 320 0 0 {name=N31 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3020 290 0 0 {name=l125 lab=selp1}
C {lab_pin.sym} 2980 320 0 0 {name=l126 lab=integp}
C {lab_pin.sym} 3020 350 0 0 {name=l127 lab=selp1}
C {lab_pin.sym} 3020 320 0 0 {name=l128 lab=vss}
T {slvt, 2^i fins: inverted over the integration swing} 3070 295 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3400 320 0 0 {name=N32 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3420 290 0 0 {name=l129 lab=seln1}
C {lab_pin.sym} 3380 320 0 0 {name=l130 lab=integn}
C {lab_pin.sym} 3420 350 0 0 {name=l131 lab=seln1}
C {lab_pin.sym} 3420 320 0 0 {name=l132 lab=vss}
C {tutla/pfet.sym} 3000 480 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 450 0 0 {name=l133 lab=pushp1}
C {lab_pin.sym} 2980 480 0 0 {name=l134 lab=selp1}
C {lab_pin.sym} 3020 510 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 3020 480 0 0 {name=l136 lab=vdd}
T {2^(i-1) fins, at least 1: switch a fixed part of each branch} 3070 455 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3000 640 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 610 0 0 {name=l137 lab=pushp1}
C {lab_pin.sym} 2980 640 0 0 {name=l138 lab=selp1}
C {lab_pin.sym} 3020 670 0 0 {name=l139 lab=trimtail}
C {lab_pin.sym} 3020 640 0 0 {name=l140 lab=vss}
C {tutla/pfet.sym} 3400 480 0 0 {name=N35 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 450 0 0 {name=l141 lab=pushn1}
C {lab_pin.sym} 3380 480 0 0 {name=l142 lab=seln1}
C {lab_pin.sym} 3420 510 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 3420 480 0 0 {name=l144 lab=vdd}
C {tutla/nfet.sym} 3400 640 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3420 610 0 0 {name=l145 lab=pushn1}
C {lab_pin.sym} 3380 640 0 0 {name=l146 lab=seln1}
C {lab_pin.sym} 3420 670 0 0 {name=l147 lab=trimtail}
C {lab_pin.sym} 3420 640 0 0 {name=l148 lab=vss}
C {tutla/res.sym} 3000 840 0 0 {name=R1 value=3200k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 3000 810 0 0 {name=l149 lab=pushp1}
C {lab_pin.sym} 3000 870 0 0 {name=l150 lab=integp}
T {R_unit/2^i, R_unit = 6.4 Mohm: the old six bits sit above a half-weight bit 0} 3070 815 0 0 0.2 0.2 {}
C {tutla/res.sym} 3400 840 0 0 {name=R2 value=3200k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 3400 810 0 0 {name=l151 lab=pushn1}
C {lab_pin.sym} 3400 870 0 0 {name=l152 lab=integn}
C {tutla/pfet.sym} 3900 -320 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3920 -350 0 0 {name=l153 lab=seln2}
C {lab_pin.sym} 3880 -320 0 0 {name=l154 lab=trim2}
C {lab_pin.sym} 3920 -290 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 3920 -320 0 0 {name=l156 lab=vdd}
T {drivers 1 fin} 3970 -345 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3900 -160 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3920 -190 0 0 {name=l157 lab=seln2}
C {lab_pin.sym} 3880 -160 0 0 {name=l158 lab=trim2}
C {lab_pin.sym} 3920 -130 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3920 -160 0 0 {name=l160 lab=vss}
C {tutla/pfet.sym} 3900 0 0 0 {name=N39 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3920 -30 0 0 {name=l161 lab=selp2}
C {lab_pin.sym} 3880 0 0 0 {name=l162 lab=seln2}
C {lab_pin.sym} 3920 30 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 3920 0 0 0 {name=l164 lab=vdd}
C {tutla/nfet.sym} 3900 160 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3920 130 0 0 {name=l165 lab=selp2}
C {lab_pin.sym} 3880 160 0 0 {name=l166 lab=seln2}
C {lab_pin.sym} 3920 190 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 3920 160 0 0 {name=l168 lab=vss}
C {tutla/nfet.sym} 3900 320 0 0 {name=N41 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3920 290 0 0 {name=l169 lab=selp2}
C {lab_pin.sym} 3880 320 0 0 {name=l170 lab=integp}
C {lab_pin.sym} 3920 350 0 0 {name=l171 lab=selp2}
C {lab_pin.sym} 3920 320 0 0 {name=l172 lab=vss}
T {varactor 2 fins} 3970 295 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 4300 320 0 0 {name=N42 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4320 290 0 0 {name=l173 lab=seln2}
C {lab_pin.sym} 4280 320 0 0 {name=l174 lab=integn}
C {lab_pin.sym} 4320 350 0 0 {name=l175 lab=seln2}
C {lab_pin.sym} 4320 320 0 0 {name=l176 lab=vss}
C {tutla/pfet.sym} 3900 480 0 0 {name=N43 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3920 450 0 0 {name=l177 lab=pushp2}
C {lab_pin.sym} 3880 480 0 0 {name=l178 lab=selp2}
C {lab_pin.sym} 3920 510 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3920 480 0 0 {name=l180 lab=vdd}
T {push-pull 1 fin} 3970 455 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3900 640 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3920 610 0 0 {name=l181 lab=pushp2}
C {lab_pin.sym} 3880 640 0 0 {name=l182 lab=selp2}
C {lab_pin.sym} 3920 670 0 0 {name=l183 lab=trimtail}
C {lab_pin.sym} 3920 640 0 0 {name=l184 lab=vss}
C {tutla/pfet.sym} 4300 480 0 0 {name=N45 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4320 450 0 0 {name=l185 lab=pushn2}
C {lab_pin.sym} 4280 480 0 0 {name=l186 lab=seln2}
C {lab_pin.sym} 4320 510 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 4320 480 0 0 {name=l188 lab=vdd}
C {tutla/nfet.sym} 4300 640 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4320 610 0 0 {name=l189 lab=pushn2}
C {lab_pin.sym} 4280 640 0 0 {name=l190 lab=seln2}
C {lab_pin.sym} 4320 670 0 0 {name=l191 lab=trimtail}
C {lab_pin.sym} 4320 640 0 0 {name=l192 lab=vss}
C {tutla/res.sym} 3900 840 0 0 {name=R3 value=1600k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 3900 810 0 0 {name=l193 lab=pushp2}
C {lab_pin.sym} 3900 870 0 0 {name=l194 lab=integp}
C {tutla/res.sym} 4300 840 0 0 {name=R4 value=1600k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 4300 810 0 0 {name=l195 lab=pushn2}
C {lab_pin.sym} 4300 870 0 0 {name=l196 lab=integn}
C {tutla/pfet.sym} 4800 -320 0 0 {name=N47 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4820 -350 0 0 {name=l197 lab=seln3}
C {lab_pin.sym} 4780 -320 0 0 {name=l198 lab=trim3}
C {lab_pin.sym} 4820 -290 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 4820 -320 0 0 {name=l200 lab=vdd}
T {drivers 1 fin} 4870 -345 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 4800 -160 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4820 -190 0 0 {name=l201 lab=seln3}
C {lab_pin.sym} 4780 -160 0 0 {name=l202 lab=trim3}
C {lab_pin.sym} 4820 -130 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 4820 -160 0 0 {name=l204 lab=vss}
C {tutla/pfet.sym} 4800 0 0 0 {name=N49 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4820 -30 0 0 {name=l205 lab=selp3}
C {lab_pin.sym} 4780 0 0 0 {name=l206 lab=seln3}
C {lab_pin.sym} 4820 30 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 4820 0 0 0 {name=l208 lab=vdd}
C {tutla/nfet.sym} 4800 160 0 0 {name=N50 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4820 130 0 0 {name=l209 lab=selp3}
C {lab_pin.sym} 4780 160 0 0 {name=l210 lab=seln3}
C {lab_pin.sym} 4820 190 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 4820 160 0 0 {name=l212 lab=vss}
C {tutla/nfet.sym} 4800 320 0 0 {name=N51 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 4820 290 0 0 {name=l213 lab=selp3}
C {lab_pin.sym} 4780 320 0 0 {name=l214 lab=integp}
C {lab_pin.sym} 4820 350 0 0 {name=l215 lab=selp3}
C {lab_pin.sym} 4820 320 0 0 {name=l216 lab=vss}
T {varactor 4 fins} 4870 295 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 5200 320 0 0 {name=N52 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 5220 290 0 0 {name=l217 lab=seln3}
C {lab_pin.sym} 5180 320 0 0 {name=l218 lab=integn}
C {lab_pin.sym} 5220 350 0 0 {name=l219 lab=seln3}
C {lab_pin.sym} 5220 320 0 0 {name=l220 lab=vss}
C {tutla/pfet.sym} 4800 480 0 0 {name=N53 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4820 450 0 0 {name=l221 lab=pushp3}
C {lab_pin.sym} 4780 480 0 0 {name=l222 lab=selp3}
C {lab_pin.sym} 4820 510 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 4820 480 0 0 {name=l224 lab=vdd}
T {push-pull 2 fins} 4870 455 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 4800 640 0 0 {name=N54 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4820 610 0 0 {name=l225 lab=pushp3}
C {lab_pin.sym} 4780 640 0 0 {name=l226 lab=selp3}
C {lab_pin.sym} 4820 670 0 0 {name=l227 lab=trimtail}
C {lab_pin.sym} 4820 640 0 0 {name=l228 lab=vss}
C {tutla/pfet.sym} 5200 480 0 0 {name=N55 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5220 450 0 0 {name=l229 lab=pushn3}
C {lab_pin.sym} 5180 480 0 0 {name=l230 lab=seln3}
C {lab_pin.sym} 5220 510 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 5220 480 0 0 {name=l232 lab=vdd}
C {tutla/nfet.sym} 5200 640 0 0 {name=N56 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5220 610 0 0 {name=l233 lab=pushn3}
C {lab_pin.sym} 5180 640 0 0 {name=l234 lab=seln3}
C {lab_pin.sym} 5220 670 0 0 {name=l235 lab=trimtail}
C {lab_pin.sym} 5220 640 0 0 {name=l236 lab=vss}
C {tutla/res.sym} 4800 840 0 0 {name=R5 value=800k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 4800 810 0 0 {name=l237 lab=pushp3}
C {lab_pin.sym} 4800 870 0 0 {name=l238 lab=integp}
C {tutla/res.sym} 5200 840 0 0 {name=R6 value=800k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 5200 810 0 0 {name=l239 lab=pushn3}
C {lab_pin.sym} 5200 870 0 0 {name=l240 lab=integn}
C {tutla/pfet.sym} 5700 -320 0 0 {name=N57 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5720 -350 0 0 {name=l241 lab=seln4}
C {lab_pin.sym} 5680 -320 0 0 {name=l242 lab=trim4}
C {lab_pin.sym} 5720 -290 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 5720 -320 0 0 {name=l244 lab=vdd}
T {drivers 2 fins} 5770 -345 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 5700 -160 0 0 {name=N58 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5720 -190 0 0 {name=l245 lab=seln4}
C {lab_pin.sym} 5680 -160 0 0 {name=l246 lab=trim4}
C {lab_pin.sym} 5720 -130 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 5720 -160 0 0 {name=l248 lab=vss}
C {tutla/pfet.sym} 5700 0 0 0 {name=N59 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5720 -30 0 0 {name=l249 lab=selp4}
C {lab_pin.sym} 5680 0 0 0 {name=l250 lab=seln4}
C {lab_pin.sym} 5720 30 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 5720 0 0 0 {name=l252 lab=vdd}
C {tutla/nfet.sym} 5700 160 0 0 {name=N60 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5720 130 0 0 {name=l253 lab=selp4}
C {lab_pin.sym} 5680 160 0 0 {name=l254 lab=seln4}
C {lab_pin.sym} 5720 190 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 5720 160 0 0 {name=l256 lab=vss}
C {tutla/nfet.sym} 5700 320 0 0 {name=N61 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5720 290 0 0 {name=l257 lab=selp4}
C {lab_pin.sym} 5680 320 0 0 {name=l258 lab=integp}
C {lab_pin.sym} 5720 350 0 0 {name=l259 lab=selp4}
C {lab_pin.sym} 5720 320 0 0 {name=l260 lab=vss}
T {varactor 8 fins} 5770 295 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 6100 320 0 0 {name=N62 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 6120 290 0 0 {name=l261 lab=seln4}
C {lab_pin.sym} 6080 320 0 0 {name=l262 lab=integn}
C {lab_pin.sym} 6120 350 0 0 {name=l263 lab=seln4}
C {lab_pin.sym} 6120 320 0 0 {name=l264 lab=vss}
C {tutla/pfet.sym} 5700 480 0 0 {name=N63 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 5720 450 0 0 {name=l265 lab=pushp4}
C {lab_pin.sym} 5680 480 0 0 {name=l266 lab=selp4}
C {lab_pin.sym} 5720 510 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 5720 480 0 0 {name=l268 lab=vdd}
T {push-pull 4 fins} 5770 455 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 5700 640 0 0 {name=N64 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 5720 610 0 0 {name=l269 lab=pushp4}
C {lab_pin.sym} 5680 640 0 0 {name=l270 lab=selp4}
C {lab_pin.sym} 5720 670 0 0 {name=l271 lab=trimtail}
C {lab_pin.sym} 5720 640 0 0 {name=l272 lab=vss}
C {tutla/pfet.sym} 6100 480 0 0 {name=N65 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 6120 450 0 0 {name=l273 lab=pushn4}
C {lab_pin.sym} 6080 480 0 0 {name=l274 lab=seln4}
C {lab_pin.sym} 6120 510 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 6120 480 0 0 {name=l276 lab=vdd}
C {tutla/nfet.sym} 6100 640 0 0 {name=N66 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 6120 610 0 0 {name=l277 lab=pushn4}
C {lab_pin.sym} 6080 640 0 0 {name=l278 lab=seln4}
C {lab_pin.sym} 6120 670 0 0 {name=l279 lab=trimtail}
C {lab_pin.sym} 6120 640 0 0 {name=l280 lab=vss}
C {tutla/res.sym} 5700 840 0 0 {name=R7 value=400k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 5700 810 0 0 {name=l281 lab=pushp4}
C {lab_pin.sym} 5700 870 0 0 {name=l282 lab=integp}
C {tutla/res.sym} 6100 840 0 0 {name=R8 value=400k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 6100 810 0 0 {name=l283 lab=pushn4}
C {lab_pin.sym} 6100 870 0 0 {name=l284 lab=integn}
C {tutla/pfet.sym} 6600 -320 0 0 {name=N67 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 6620 -350 0 0 {name=l285 lab=seln5}
C {lab_pin.sym} 6580 -320 0 0 {name=l286 lab=trim5}
C {lab_pin.sym} 6620 -290 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 6620 -320 0 0 {name=l288 lab=vdd}
T {drivers 4 fins} 6670 -345 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 6600 -160 0 0 {name=N68 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 6620 -190 0 0 {name=l289 lab=seln5}
C {lab_pin.sym} 6580 -160 0 0 {name=l290 lab=trim5}
C {lab_pin.sym} 6620 -130 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 6620 -160 0 0 {name=l292 lab=vss}
C {tutla/pfet.sym} 6600 0 0 0 {name=N69 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 6620 -30 0 0 {name=l293 lab=selp5}
C {lab_pin.sym} 6580 0 0 0 {name=l294 lab=seln5}
C {lab_pin.sym} 6620 30 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 6620 0 0 0 {name=l296 lab=vdd}
C {tutla/nfet.sym} 6600 160 0 0 {name=N70 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 6620 130 0 0 {name=l297 lab=selp5}
C {lab_pin.sym} 6580 160 0 0 {name=l298 lab=seln5}
C {lab_pin.sym} 6620 190 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 6620 160 0 0 {name=l300 lab=vss}
C {tutla/nfet.sym} 6600 320 0 0 {name=N71 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 6620 290 0 0 {name=l301 lab=selp5}
C {lab_pin.sym} 6580 320 0 0 {name=l302 lab=integp}
C {lab_pin.sym} 6620 350 0 0 {name=l303 lab=selp5}
C {lab_pin.sym} 6620 320 0 0 {name=l304 lab=vss}
T {varactor 16 fins} 6670 295 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 7000 320 0 0 {name=N72 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 7020 290 0 0 {name=l305 lab=seln5}
C {lab_pin.sym} 6980 320 0 0 {name=l306 lab=integn}
C {lab_pin.sym} 7020 350 0 0 {name=l307 lab=seln5}
C {lab_pin.sym} 7020 320 0 0 {name=l308 lab=vss}
C {tutla/pfet.sym} 6600 480 0 0 {name=N73 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 6620 450 0 0 {name=l309 lab=pushp5}
C {lab_pin.sym} 6580 480 0 0 {name=l310 lab=selp5}
C {lab_pin.sym} 6620 510 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 6620 480 0 0 {name=l312 lab=vdd}
T {push-pull 8 fins} 6670 455 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 6600 640 0 0 {name=N74 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 6620 610 0 0 {name=l313 lab=pushp5}
C {lab_pin.sym} 6580 640 0 0 {name=l314 lab=selp5}
C {lab_pin.sym} 6620 670 0 0 {name=l315 lab=trimtail}
C {lab_pin.sym} 6620 640 0 0 {name=l316 lab=vss}
C {tutla/pfet.sym} 7000 480 0 0 {name=N75 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 7020 450 0 0 {name=l317 lab=pushn5}
C {lab_pin.sym} 6980 480 0 0 {name=l318 lab=seln5}
C {lab_pin.sym} 7020 510 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 7020 480 0 0 {name=l320 lab=vdd}
C {tutla/nfet.sym} 7000 640 0 0 {name=N76 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 7020 610 0 0 {name=l321 lab=pushn5}
C {lab_pin.sym} 6980 640 0 0 {name=l322 lab=seln5}
C {lab_pin.sym} 7020 670 0 0 {name=l323 lab=trimtail}
C {lab_pin.sym} 7020 640 0 0 {name=l324 lab=vss}
C {tutla/res.sym} 6600 840 0 0 {name=R9 value=200k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 6600 810 0 0 {name=l325 lab=pushp5}
C {lab_pin.sym} 6600 870 0 0 {name=l326 lab=integp}
C {tutla/res.sym} 7000 840 0 0 {name=R10 value=200k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 7000 810 0 0 {name=l327 lab=pushn5}
C {lab_pin.sym} 7000 870 0 0 {name=l328 lab=integn}
C {tutla/pfet.sym} 7500 -320 0 0 {name=N77 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 7520 -350 0 0 {name=l329 lab=seln6}
C {lab_pin.sym} 7480 -320 0 0 {name=l330 lab=trim6}
C {lab_pin.sym} 7520 -290 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 7520 -320 0 0 {name=l332 lab=vdd}
T {drivers 8 fins} 7570 -345 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 7500 -160 0 0 {name=N78 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 7520 -190 0 0 {name=l333 lab=seln6}
C {lab_pin.sym} 7480 -160 0 0 {name=l334 lab=trim6}
C {lab_pin.sym} 7520 -130 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 7520 -160 0 0 {name=l336 lab=vss}
C {tutla/pfet.sym} 7500 0 0 0 {name=N79 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 7520 -30 0 0 {name=l337 lab=selp6}
C {lab_pin.sym} 7480 0 0 0 {name=l338 lab=seln6}
C {lab_pin.sym} 7520 30 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 7520 0 0 0 {name=l340 lab=vdd}
C {tutla/nfet.sym} 7500 160 0 0 {name=N80 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 7520 130 0 0 {name=l341 lab=selp6}
C {lab_pin.sym} 7480 160 0 0 {name=l342 lab=seln6}
C {lab_pin.sym} 7520 190 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 7520 160 0 0 {name=l344 lab=vss}
C {tutla/nfet.sym} 7500 320 0 0 {name=N81 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 7520 290 0 0 {name=l345 lab=selp6}
C {lab_pin.sym} 7480 320 0 0 {name=l346 lab=integp}
C {lab_pin.sym} 7520 350 0 0 {name=l347 lab=selp6}
C {lab_pin.sym} 7520 320 0 0 {name=l348 lab=vss}
T {varactor 32 fins} 7570 295 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 7900 320 0 0 {name=N82 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 7920 290 0 0 {name=l349 lab=seln6}
C {lab_pin.sym} 7880 320 0 0 {name=l350 lab=integn}
C {lab_pin.sym} 7920 350 0 0 {name=l351 lab=seln6}
C {lab_pin.sym} 7920 320 0 0 {name=l352 lab=vss}
C {tutla/pfet.sym} 7500 480 0 0 {name=N83 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 7520 450 0 0 {name=l353 lab=pushp6}
C {lab_pin.sym} 7480 480 0 0 {name=l354 lab=selp6}
C {lab_pin.sym} 7520 510 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 7520 480 0 0 {name=l356 lab=vdd}
T {push-pull 16 fins} 7570 455 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 7500 640 0 0 {name=N84 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 7520 610 0 0 {name=l357 lab=pushp6}
C {lab_pin.sym} 7480 640 0 0 {name=l358 lab=selp6}
C {lab_pin.sym} 7520 670 0 0 {name=l359 lab=trimtail}
C {lab_pin.sym} 7520 640 0 0 {name=l360 lab=vss}
C {tutla/pfet.sym} 7900 480 0 0 {name=N85 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 7920 450 0 0 {name=l361 lab=pushn6}
C {lab_pin.sym} 7880 480 0 0 {name=l362 lab=seln6}
C {lab_pin.sym} 7920 510 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 7920 480 0 0 {name=l364 lab=vdd}
C {tutla/nfet.sym} 7900 640 0 0 {name=N86 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 7920 610 0 0 {name=l365 lab=pushn6}
C {lab_pin.sym} 7880 640 0 0 {name=l366 lab=seln6}
C {lab_pin.sym} 7920 670 0 0 {name=l367 lab=trimtail}
C {lab_pin.sym} 7920 640 0 0 {name=l368 lab=vss}
C {tutla/res.sym} 7500 840 0 0 {name=R11 value=100k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 7500 810 0 0 {name=l369 lab=pushp6}
C {lab_pin.sym} 7500 870 0 0 {name=l370 lab=integp}
C {tutla/res.sym} 7900 840 0 0 {name=R12 value=100k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 7900 810 0 0 {name=l371 lab=pushn6}
C {lab_pin.sym} 7900 870 0 0 {name=l372 lab=integn}
C {tutla/pfet.sym} 8400 -320 0 0 {name=N87 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8420 -350 0 0 {name=l409 lab=seln0}
C {lab_pin.sym} 8380 -320 0 0 {name=l410 lab=trim0}
C {lab_pin.sym} 8420 -290 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 8420 -320 0 0 {name=l412 lab=vdd}
T {fins grow with varactor load: select lines stay stiff} 8470 -345 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 8400 -160 0 0 {name=N88 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8420 -190 0 0 {name=l413 lab=seln0}
C {lab_pin.sym} 8380 -160 0 0 {name=l414 lab=trim0}
C {lab_pin.sym} 8420 -130 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 8420 -160 0 0 {name=l416 lab=vss}
C {tutla/pfet.sym} 8400 0 0 0 {name=N89 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8420 -30 0 0 {name=l417 lab=selp0}
C {lab_pin.sym} 8380 0 0 0 {name=l418 lab=seln0}
C {lab_pin.sym} 8420 30 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 8420 0 0 0 {name=l420 lab=vdd}
C {tutla/nfet.sym} 8400 160 0 0 {name=N90 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8420 130 0 0 {name=l421 lab=selp0}
C {lab_pin.sym} 8380 160 0 0 {name=l422 lab=seln0}
C {lab_pin.sym} 8420 190 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 8420 160 0 0 {name=l424 lab=vss}
C {tutla/pfet.sym} 8400 480 0 0 {name=N93 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8420 450 0 0 {name=l433 lab=pushp0}
C {lab_pin.sym} 8380 480 0 0 {name=l434 lab=selp0}
C {lab_pin.sym} 8420 510 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 8420 480 0 0 {name=l436 lab=vdd}
T {1 fin, no varactor: half the weight of bit 1} 8470 455 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 8400 640 0 0 {name=N94 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8420 610 0 0 {name=l437 lab=pushp0}
C {lab_pin.sym} 8380 640 0 0 {name=l438 lab=selp0}
C {lab_pin.sym} 8420 670 0 0 {name=l439 lab=trimtail}
C {lab_pin.sym} 8420 640 0 0 {name=l440 lab=vss}
C {tutla/pfet.sym} 8800 480 0 0 {name=N95 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8820 450 0 0 {name=l441 lab=pushn0}
C {lab_pin.sym} 8780 480 0 0 {name=l442 lab=seln0}
C {lab_pin.sym} 8820 510 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 8820 480 0 0 {name=l444 lab=vdd}
C {tutla/nfet.sym} 8800 640 0 0 {name=N96 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8820 610 0 0 {name=l445 lab=pushn0}
C {lab_pin.sym} 8780 640 0 0 {name=l446 lab=seln0}
C {lab_pin.sym} 8820 670 0 0 {name=l447 lab=trimtail}
C {lab_pin.sym} 8820 640 0 0 {name=l448 lab=vss}
C {tutla/res.sym} 8400 840 0 0 {name=R13 value=6400k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 8400 810 0 0 {name=l449 lab=pushp0}
C {lab_pin.sym} 8400 870 0 0 {name=l450 lab=integp}
T {R_unit/2^i, R_unit = 6.4 Mohm: the old six bits sit above a half-weight bit 0} 8470 815 0 0 0.2 0.2 {}
C {tutla/res.sym} 8800 840 0 0 {name=R14 value=6400k format="@name @pinlist \{@value *rscale\}"}
C {lab_pin.sym} 8800 810 0 0 {name=l451 lab=pushn0}
C {lab_pin.sym} 8800 870 0 0 {name=l452 lab=integn}
