v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -870 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -840 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -810 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 -750 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 -720 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 -690 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 -660 0 0 {name=p8 lab=trim4}
C {ipin.sym} -400 -630 0 0 {name=p9 lab=trim5}
C {ipin.sym} -400 -615 0 0 {name=p13 lab=trim6}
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
T {6 fF: integration gain and the time the trim current has to act} 370 615 0 0 0.2 0.2 {}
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
T {trim: the 127 select fins share the clocked foot current, and code c steers c of them into integp and the rest into integn, so a higher code favours out = 1 and each code moves one fin} 3000 -760 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3000 -560 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -590 0 0 {name=l105 lab=trimfoot}
C {lab_pin.sym} 2980 -560 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 3020 -530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3020 -560 0 0 {name=l108 lab=vss}
T {1 fin of the tail device, clocked: the trim current is about the pair's own and stops while clk is low} 3070 -585 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3000 -400 0 0 {name=N27 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3020 -430 0 0 {name=l109 lab=trimfoot}
C {lab_pin.sym} 2980 -400 0 0 {name=l110 lab=trimfoot}
C {lab_pin.sym} 3020 -370 0 0 {name=l111 lab=trimhelp}
C {lab_pin.sym} 3020 -400 0 0 {name=l112 lab=vss}
T {sram diode, 16 fins: brings trimfoot down from its precharge level at the edge, then carries little} 3070 -425 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3000 -240 0 0 {name=N28 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3020 -270 0 0 {name=l113 lab=trimhelp}
C {lab_pin.sym} 2980 -240 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 3020 -210 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 3020 -240 0 0 {name=l116 lab=vss}
T {16 sram fins, clocked: pulls trimhelp, and through the diode trimfoot, down from vdd at the edge fast enough to keep the cover above 160 mV at ss-cold, and leaks little while clk is low} 3070 -265 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2600 -560 0 0 {name=N129 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 -590 0 0 {name=l517 lab=trimfoot}
C {lab_pin.sym} 2580 -560 0 0 {name=l518 lab=clk}
C {lab_pin.sym} 2620 -530 0 0 {name=l519 lab=vdd}
C {lab_pin.sym} 2620 -560 0 0 {name=l520 lab=vdd}
T {1 fin: precharges trimfoot like the integration nodes, so every strobe starts from vdd however long the rest; the foot is back at vdd well within the 8.5 ns that clk is low on a 10 ns strobe period} 2670 -585 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2600 -400 0 0 {name=N130 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 -430 0 0 {name=l521 lab=trimhelp}
C {lab_pin.sym} 2580 -400 0 0 {name=l522 lab=clk}
C {lab_pin.sym} 2620 -370 0 0 {name=l523 lab=vdd}
C {lab_pin.sym} 2620 -400 0 0 {name=l524 lab=vdd}
T {1 fin: holds trimhelp at vdd while clk is low; with trimfoot also at vdd the diode carries nothing} 2670 -425 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3000 -80 0 0 {name=N29 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3020 -110 0 0 {name=l117 lab=integp}
C {lab_pin.sym} 2980 -80 0 0 {name=l118 lab=therm1}
C {lab_pin.sym} 3020 -50 0 0 {name=l119 lab=trimfoot}
C {lab_pin.sym} 3020 -80 0 0 {name=l120 lab=vss}
T {sram, 16 fins: a thermometer unit is 16 of the 127 fins that share the foot current; the highest threshold keeps trimfoot low and the switches saturated} 3070 -105 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 3000 80 0 0 {name=N30 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3020 50 0 0 {name=l121 lab=integn}
C {lab_pin.sym} 2980 80 0 0 {name=l122 lab=thermb1}
C {lab_pin.sym} 3020 110 0 0 {name=l123 lab=trimfoot}
C {lab_pin.sym} 3020 80 0 0 {name=l124 lab=vss}
C {tutla/nfet.sym} 3000 240 0 0 {name=N31 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3020 210 0 0 {name=l125 lab=integp}
C {lab_pin.sym} 2980 240 0 0 {name=l126 lab=therm2}
C {lab_pin.sym} 3020 270 0 0 {name=l127 lab=trimfoot}
C {lab_pin.sym} 3020 240 0 0 {name=l128 lab=vss}
C {tutla/nfet.sym} 3000 400 0 0 {name=N32 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3020 370 0 0 {name=l129 lab=integn}
C {lab_pin.sym} 2980 400 0 0 {name=l130 lab=thermb2}
C {lab_pin.sym} 3020 430 0 0 {name=l131 lab=trimfoot}
C {lab_pin.sym} 3020 400 0 0 {name=l132 lab=vss}
C {tutla/nfet.sym} 3000 560 0 0 {name=N33 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3020 530 0 0 {name=l133 lab=integp}
C {lab_pin.sym} 2980 560 0 0 {name=l134 lab=therm3}
C {lab_pin.sym} 3020 590 0 0 {name=l135 lab=trimfoot}
C {lab_pin.sym} 3020 560 0 0 {name=l136 lab=vss}
C {tutla/nfet.sym} 3500 -560 0 0 {name=N34 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3520 -590 0 0 {name=l137 lab=integn}
C {lab_pin.sym} 3480 -560 0 0 {name=l138 lab=thermb3}
C {lab_pin.sym} 3520 -530 0 0 {name=l139 lab=trimfoot}
C {lab_pin.sym} 3520 -560 0 0 {name=l140 lab=vss}
C {tutla/nfet.sym} 3500 -400 0 0 {name=N35 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3520 -430 0 0 {name=l141 lab=integp}
C {lab_pin.sym} 3480 -400 0 0 {name=l142 lab=therm4}
C {lab_pin.sym} 3520 -370 0 0 {name=l143 lab=trimfoot}
C {lab_pin.sym} 3520 -400 0 0 {name=l144 lab=vss}
C {tutla/nfet.sym} 3500 -240 0 0 {name=N36 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3520 -270 0 0 {name=l145 lab=integn}
C {lab_pin.sym} 3480 -240 0 0 {name=l146 lab=thermb4}
C {lab_pin.sym} 3520 -210 0 0 {name=l147 lab=trimfoot}
C {lab_pin.sym} 3520 -240 0 0 {name=l148 lab=vss}
C {tutla/nfet.sym} 3500 -80 0 0 {name=N37 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3520 -110 0 0 {name=l149 lab=integp}
C {lab_pin.sym} 3480 -80 0 0 {name=l150 lab=therm5}
C {lab_pin.sym} 3520 -50 0 0 {name=l151 lab=trimfoot}
C {lab_pin.sym} 3520 -80 0 0 {name=l152 lab=vss}
C {tutla/nfet.sym} 3500 80 0 0 {name=N38 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3520 50 0 0 {name=l153 lab=integn}
C {lab_pin.sym} 3480 80 0 0 {name=l154 lab=thermb5}
C {lab_pin.sym} 3520 110 0 0 {name=l155 lab=trimfoot}
C {lab_pin.sym} 3520 80 0 0 {name=l156 lab=vss}
C {tutla/nfet.sym} 3500 240 0 0 {name=N39 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3520 210 0 0 {name=l157 lab=integp}
C {lab_pin.sym} 3480 240 0 0 {name=l158 lab=therm6}
C {lab_pin.sym} 3520 270 0 0 {name=l159 lab=trimfoot}
C {lab_pin.sym} 3520 240 0 0 {name=l160 lab=vss}
C {tutla/nfet.sym} 3500 400 0 0 {name=N40 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3520 370 0 0 {name=l161 lab=integn}
C {lab_pin.sym} 3480 400 0 0 {name=l162 lab=thermb6}
C {lab_pin.sym} 3520 430 0 0 {name=l163 lab=trimfoot}
C {lab_pin.sym} 3520 400 0 0 {name=l164 lab=vss}
C {tutla/nfet.sym} 3500 560 0 0 {name=N41 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 3520 530 0 0 {name=l165 lab=integp}
C {lab_pin.sym} 3480 560 0 0 {name=l166 lab=therm7}
C {lab_pin.sym} 3520 590 0 0 {name=l167 lab=trimfoot}
C {lab_pin.sym} 3520 560 0 0 {name=l168 lab=vss}
C {tutla/nfet.sym} 4000 -560 0 0 {name=N42 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 4020 -590 0 0 {name=l169 lab=integn}
C {lab_pin.sym} 3980 -560 0 0 {name=l170 lab=thermb7}
C {lab_pin.sym} 4020 -530 0 0 {name=l171 lab=trimfoot}
C {lab_pin.sym} 4020 -560 0 0 {name=l172 lab=vss}
C {tutla/nfet.sym} 4000 -400 0 0 {name=N43 model=nmos_sram l=20n nfin=8}
C {lab_pin.sym} 4020 -430 0 0 {name=l173 lab=integp}
C {lab_pin.sym} 3980 -400 0 0 {name=l174 lab=bin3}
C {lab_pin.sym} 4020 -370 0 0 {name=l175 lab=trimfoot}
C {lab_pin.sym} 4020 -400 0 0 {name=l176 lab=vss}
T {8, 4, 2 and 1 fins: binary fractions of a unit} 4070 -425 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 4000 -240 0 0 {name=N44 model=nmos_sram l=20n nfin=8}
C {lab_pin.sym} 4020 -270 0 0 {name=l177 lab=integn}
C {lab_pin.sym} 3980 -240 0 0 {name=l178 lab=binb3}
C {lab_pin.sym} 4020 -210 0 0 {name=l179 lab=trimfoot}
C {lab_pin.sym} 4020 -240 0 0 {name=l180 lab=vss}
C {tutla/nfet.sym} 4000 -80 0 0 {name=N45 model=nmos_sram l=20n nfin=4}
C {lab_pin.sym} 4020 -110 0 0 {name=l181 lab=integp}
C {lab_pin.sym} 3980 -80 0 0 {name=l182 lab=bin2}
C {lab_pin.sym} 4020 -50 0 0 {name=l183 lab=trimfoot}
C {lab_pin.sym} 4020 -80 0 0 {name=l184 lab=vss}
C {tutla/nfet.sym} 4000 80 0 0 {name=N46 model=nmos_sram l=20n nfin=4}
C {lab_pin.sym} 4020 50 0 0 {name=l185 lab=integn}
C {lab_pin.sym} 3980 80 0 0 {name=l186 lab=binb2}
C {lab_pin.sym} 4020 110 0 0 {name=l187 lab=trimfoot}
C {lab_pin.sym} 4020 80 0 0 {name=l188 lab=vss}
C {tutla/nfet.sym} 4000 240 0 0 {name=N47 model=nmos_sram l=20n nfin=2}
C {lab_pin.sym} 4020 210 0 0 {name=l189 lab=integp}
C {lab_pin.sym} 3980 240 0 0 {name=l190 lab=bin1}
C {lab_pin.sym} 4020 270 0 0 {name=l191 lab=trimfoot}
C {lab_pin.sym} 4020 240 0 0 {name=l192 lab=vss}
C {tutla/nfet.sym} 4000 400 0 0 {name=N48 model=nmos_sram l=20n nfin=2}
C {lab_pin.sym} 4020 370 0 0 {name=l193 lab=integn}
C {lab_pin.sym} 3980 400 0 0 {name=l194 lab=binb1}
C {lab_pin.sym} 4020 430 0 0 {name=l195 lab=trimfoot}
C {lab_pin.sym} 4020 400 0 0 {name=l196 lab=vss}
C {tutla/nfet.sym} 4000 560 0 0 {name=N49 model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 4020 530 0 0 {name=l197 lab=integp}
C {lab_pin.sym} 3980 560 0 0 {name=l198 lab=bin0}
C {lab_pin.sym} 4020 590 0 0 {name=l199 lab=trimfoot}
C {lab_pin.sym} 4020 560 0 0 {name=l200 lab=vss}
C {tutla/nfet.sym} 4500 -560 0 0 {name=N50 model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 4520 -590 0 0 {name=l201 lab=integn}
C {lab_pin.sym} 4480 -560 0 0 {name=l202 lab=binb0}
C {lab_pin.sym} 4520 -530 0 0 {name=l203 lab=trimfoot}
C {lab_pin.sym} 4520 -560 0 0 {name=l204 lab=vss}
C {tutla/pfet.sym} 4500 -400 0 0 {name=N51 model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 4520 -430 0 0 {name=l205 lab=binb0}
C {lab_pin.sym} 4480 -400 0 0 {name=l206 lab=trim0}
C {lab_pin.sym} 4520 -370 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 4520 -400 0 0 {name=l208 lab=vdd}
T {drivers as many fins as the switches they drive: the integration swing couples into each select line alike. sram, because the lines are static and lvt drivers of these sizes leak about 1 uA at ff-hot-low} 4570 -425 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 4500 -240 0 0 {name=N52 model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 4520 -270 0 0 {name=l209 lab=binb0}
C {lab_pin.sym} 4480 -240 0 0 {name=l210 lab=trim0}
C {lab_pin.sym} 4520 -210 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 4520 -240 0 0 {name=l212 lab=vss}
C {tutla/pfet.sym} 4500 -80 0 0 {name=N53 model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 4520 -110 0 0 {name=l213 lab=bin0}
C {lab_pin.sym} 4480 -80 0 0 {name=l214 lab=binb0}
C {lab_pin.sym} 4520 -50 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 4520 -80 0 0 {name=l216 lab=vdd}
C {tutla/nfet.sym} 4500 80 0 0 {name=N54 model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 4520 50 0 0 {name=l217 lab=bin0}
C {lab_pin.sym} 4480 80 0 0 {name=l218 lab=binb0}
C {lab_pin.sym} 4520 110 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 4520 80 0 0 {name=l220 lab=vss}
C {tutla/pfet.sym} 4500 240 0 0 {name=N55 model=pmos_sram l=20n nfin=2}
C {lab_pin.sym} 4520 210 0 0 {name=l221 lab=binb1}
C {lab_pin.sym} 4480 240 0 0 {name=l222 lab=trim1}
C {lab_pin.sym} 4520 270 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 4520 240 0 0 {name=l224 lab=vdd}
C {tutla/nfet.sym} 4500 400 0 0 {name=N56 model=nmos_sram l=20n nfin=2}
C {lab_pin.sym} 4520 370 0 0 {name=l225 lab=binb1}
C {lab_pin.sym} 4480 400 0 0 {name=l226 lab=trim1}
C {lab_pin.sym} 4520 430 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 4520 400 0 0 {name=l228 lab=vss}
C {tutla/pfet.sym} 4500 560 0 0 {name=N57 model=pmos_sram l=20n nfin=2}
C {lab_pin.sym} 4520 530 0 0 {name=l229 lab=bin1}
C {lab_pin.sym} 4480 560 0 0 {name=l230 lab=binb1}
C {lab_pin.sym} 4520 590 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 4520 560 0 0 {name=l232 lab=vdd}
C {tutla/nfet.sym} 5000 -560 0 0 {name=N58 model=nmos_sram l=20n nfin=2}
C {lab_pin.sym} 5020 -590 0 0 {name=l233 lab=bin1}
C {lab_pin.sym} 4980 -560 0 0 {name=l234 lab=binb1}
C {lab_pin.sym} 5020 -530 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 5020 -560 0 0 {name=l236 lab=vss}
C {tutla/pfet.sym} 5000 -400 0 0 {name=N59 model=pmos_sram l=20n nfin=4}
C {lab_pin.sym} 5020 -430 0 0 {name=l237 lab=binb2}
C {lab_pin.sym} 4980 -400 0 0 {name=l238 lab=trim2}
C {lab_pin.sym} 5020 -370 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 5020 -400 0 0 {name=l240 lab=vdd}
C {tutla/nfet.sym} 5000 -240 0 0 {name=N60 model=nmos_sram l=20n nfin=4}
C {lab_pin.sym} 5020 -270 0 0 {name=l241 lab=binb2}
C {lab_pin.sym} 4980 -240 0 0 {name=l242 lab=trim2}
C {lab_pin.sym} 5020 -210 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 5020 -240 0 0 {name=l244 lab=vss}
C {tutla/pfet.sym} 5000 -80 0 0 {name=N61 model=pmos_sram l=20n nfin=4}
C {lab_pin.sym} 5020 -110 0 0 {name=l245 lab=bin2}
C {lab_pin.sym} 4980 -80 0 0 {name=l246 lab=binb2}
C {lab_pin.sym} 5020 -50 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 5020 -80 0 0 {name=l248 lab=vdd}
C {tutla/nfet.sym} 5000 80 0 0 {name=N62 model=nmos_sram l=20n nfin=4}
C {lab_pin.sym} 5020 50 0 0 {name=l249 lab=bin2}
C {lab_pin.sym} 4980 80 0 0 {name=l250 lab=binb2}
C {lab_pin.sym} 5020 110 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 5020 80 0 0 {name=l252 lab=vss}
C {tutla/pfet.sym} 5000 240 0 0 {name=N63 model=pmos_sram l=20n nfin=8}
C {lab_pin.sym} 5020 210 0 0 {name=l253 lab=binb3}
C {lab_pin.sym} 4980 240 0 0 {name=l254 lab=trim3}
C {lab_pin.sym} 5020 270 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 5020 240 0 0 {name=l256 lab=vdd}
C {tutla/nfet.sym} 5000 400 0 0 {name=N64 model=nmos_sram l=20n nfin=8}
C {lab_pin.sym} 5020 370 0 0 {name=l257 lab=binb3}
C {lab_pin.sym} 4980 400 0 0 {name=l258 lab=trim3}
C {lab_pin.sym} 5020 430 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 5020 400 0 0 {name=l260 lab=vss}
C {tutla/pfet.sym} 5000 560 0 0 {name=N65 model=pmos_sram l=20n nfin=8}
C {lab_pin.sym} 5020 530 0 0 {name=l261 lab=bin3}
C {lab_pin.sym} 4980 560 0 0 {name=l262 lab=binb3}
C {lab_pin.sym} 5020 590 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 5020 560 0 0 {name=l264 lab=vdd}
C {tutla/nfet.sym} 5500 -560 0 0 {name=N66 model=nmos_sram l=20n nfin=8}
C {lab_pin.sym} 5520 -590 0 0 {name=l265 lab=bin3}
C {lab_pin.sym} 5480 -560 0 0 {name=l266 lab=binb3}
C {lab_pin.sym} 5520 -530 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 5520 -560 0 0 {name=l268 lab=vss}
C {tutla/pfet.sym} 5500 -400 0 0 {name=N67 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 -430 0 0 {name=l269 lab=decb1_p0}
C {lab_pin.sym} 5480 -400 0 0 {name=l270 lab=trim6}
C {lab_pin.sym} 5520 -370 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 5520 -400 0 0 {name=l272 lab=vdd}
T {thermometer decode of trim6..trim4: each gate gives the complement, two inverters the lines} 5570 -425 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 5500 -240 0 0 {name=N68 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 -270 0 0 {name=l273 lab=decb1_p1}
C {lab_pin.sym} 5480 -240 0 0 {name=l274 lab=trim5}
C {lab_pin.sym} 5520 -210 0 0 {name=l275 lab=decb1_p0}
C {lab_pin.sym} 5520 -240 0 0 {name=l276 lab=vdd}
C {tutla/pfet.sym} 5500 -80 0 0 {name=N69 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 -110 0 0 {name=l277 lab=decb1}
C {lab_pin.sym} 5480 -80 0 0 {name=l278 lab=trim4}
C {lab_pin.sym} 5520 -50 0 0 {name=l279 lab=decb1_p1}
C {lab_pin.sym} 5520 -80 0 0 {name=l280 lab=vdd}
C {tutla/nfet.sym} 5500 80 0 0 {name=N70 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 50 0 0 {name=l281 lab=decb1}
C {lab_pin.sym} 5480 80 0 0 {name=l282 lab=trim6}
C {lab_pin.sym} 5520 110 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 5520 80 0 0 {name=l284 lab=vss}
C {tutla/nfet.sym} 5500 240 0 0 {name=N71 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 210 0 0 {name=l285 lab=decb1}
C {lab_pin.sym} 5480 240 0 0 {name=l286 lab=trim5}
C {lab_pin.sym} 5520 270 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 5520 240 0 0 {name=l288 lab=vss}
C {tutla/nfet.sym} 5500 400 0 0 {name=N72 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 370 0 0 {name=l289 lab=decb1}
C {lab_pin.sym} 5480 400 0 0 {name=l290 lab=trim4}
C {lab_pin.sym} 5520 430 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 5520 400 0 0 {name=l292 lab=vss}
C {tutla/pfet.sym} 5500 560 0 0 {name=N73 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 530 0 0 {name=l293 lab=decb2_p0}
C {lab_pin.sym} 5480 560 0 0 {name=l294 lab=trim6}
C {lab_pin.sym} 5520 590 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 5520 560 0 0 {name=l296 lab=vdd}
C {tutla/pfet.sym} 6000 -560 0 0 {name=N74 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 -590 0 0 {name=l297 lab=decb2}
C {lab_pin.sym} 5980 -560 0 0 {name=l298 lab=trim5}
C {lab_pin.sym} 6020 -530 0 0 {name=l299 lab=decb2_p0}
C {lab_pin.sym} 6020 -560 0 0 {name=l300 lab=vdd}
C {tutla/nfet.sym} 6000 -400 0 0 {name=N75 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 -430 0 0 {name=l301 lab=decb2}
C {lab_pin.sym} 5980 -400 0 0 {name=l302 lab=trim6}
C {lab_pin.sym} 6020 -370 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 6020 -400 0 0 {name=l304 lab=vss}
C {tutla/nfet.sym} 6000 -240 0 0 {name=N76 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 -270 0 0 {name=l305 lab=decb2}
C {lab_pin.sym} 5980 -240 0 0 {name=l306 lab=trim5}
C {lab_pin.sym} 6020 -210 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 6020 -240 0 0 {name=l308 lab=vss}
C {tutla/pfet.sym} 6000 -80 0 0 {name=N77 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 -110 0 0 {name=l309 lab=decb3_p}
C {lab_pin.sym} 5980 -80 0 0 {name=l310 lab=trim5}
C {lab_pin.sym} 6020 -50 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 6020 -80 0 0 {name=l312 lab=vdd}
C {tutla/pfet.sym} 6000 80 0 0 {name=N78 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 50 0 0 {name=l313 lab=decb3_p}
C {lab_pin.sym} 5980 80 0 0 {name=l314 lab=trim4}
C {lab_pin.sym} 6020 110 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 6020 80 0 0 {name=l316 lab=vdd}
C {tutla/pfet.sym} 6000 240 0 0 {name=N79 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 210 0 0 {name=l317 lab=decb3}
C {lab_pin.sym} 5980 240 0 0 {name=l318 lab=trim6}
C {lab_pin.sym} 6020 270 0 0 {name=l319 lab=decb3_p}
C {lab_pin.sym} 6020 240 0 0 {name=l320 lab=vdd}
C {tutla/nfet.sym} 6000 400 0 0 {name=N80 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 370 0 0 {name=l321 lab=decb3_n}
C {lab_pin.sym} 5980 400 0 0 {name=l322 lab=trim4}
C {lab_pin.sym} 6020 430 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 6020 400 0 0 {name=l324 lab=vss}
C {tutla/nfet.sym} 6000 560 0 0 {name=N81 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6020 530 0 0 {name=l325 lab=decb3}
C {lab_pin.sym} 5980 560 0 0 {name=l326 lab=trim5}
C {lab_pin.sym} 6020 590 0 0 {name=l327 lab=decb3_n}
C {lab_pin.sym} 6020 560 0 0 {name=l328 lab=vss}
C {tutla/nfet.sym} 6500 -560 0 0 {name=N82 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6520 -590 0 0 {name=l329 lab=decb3}
C {lab_pin.sym} 6480 -560 0 0 {name=l330 lab=trim6}
C {lab_pin.sym} 6520 -530 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 6520 -560 0 0 {name=l332 lab=vss}
C {tutla/pfet.sym} 6500 -400 0 0 {name=N83 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6520 -430 0 0 {name=l333 lab=decb4}
C {lab_pin.sym} 6480 -400 0 0 {name=l334 lab=trim6}
C {lab_pin.sym} 6520 -370 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 6520 -400 0 0 {name=l336 lab=vdd}
C {tutla/nfet.sym} 6500 -240 0 0 {name=N84 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6520 -270 0 0 {name=l337 lab=decb4}
C {lab_pin.sym} 6480 -240 0 0 {name=l338 lab=trim6}
C {lab_pin.sym} 6520 -210 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 6520 -240 0 0 {name=l340 lab=vss}
C {tutla/pfet.sym} 6500 -80 0 0 {name=N85 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6520 -110 0 0 {name=l341 lab=decb5_p}
C {lab_pin.sym} 6480 -80 0 0 {name=l342 lab=trim5}
C {lab_pin.sym} 6520 -50 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 6520 -80 0 0 {name=l344 lab=vdd}
C {tutla/pfet.sym} 6500 80 0 0 {name=N86 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6520 50 0 0 {name=l345 lab=decb5}
C {lab_pin.sym} 6480 80 0 0 {name=l346 lab=trim4}
C {lab_pin.sym} 6520 110 0 0 {name=l347 lab=decb5_p}
C {lab_pin.sym} 6520 80 0 0 {name=l348 lab=vdd}
C {tutla/pfet.sym} 6500 240 0 0 {name=N87 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6520 210 0 0 {name=l349 lab=decb5}
C {lab_pin.sym} 6480 240 0 0 {name=l350 lab=trim6}
C {lab_pin.sym} 6520 270 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 6520 240 0 0 {name=l352 lab=vdd}
C {tutla/nfet.sym} 6500 400 0 0 {name=N88 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6520 370 0 0 {name=l353 lab=decb5_n}
C {lab_pin.sym} 6480 400 0 0 {name=l354 lab=trim6}
C {lab_pin.sym} 6520 430 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 6520 400 0 0 {name=l356 lab=vss}
C {tutla/nfet.sym} 6500 560 0 0 {name=N89 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6520 530 0 0 {name=l357 lab=decb5}
C {lab_pin.sym} 6480 560 0 0 {name=l358 lab=trim5}
C {lab_pin.sym} 6520 590 0 0 {name=l359 lab=decb5_n}
C {lab_pin.sym} 6520 560 0 0 {name=l360 lab=vss}
C {tutla/nfet.sym} 7000 -560 0 0 {name=N90 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7020 -590 0 0 {name=l361 lab=decb5}
C {lab_pin.sym} 6980 -560 0 0 {name=l362 lab=trim4}
C {lab_pin.sym} 7020 -530 0 0 {name=l363 lab=decb5_n}
C {lab_pin.sym} 7020 -560 0 0 {name=l364 lab=vss}
C {tutla/pfet.sym} 7000 -400 0 0 {name=N91 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7020 -430 0 0 {name=l365 lab=decb6}
C {lab_pin.sym} 6980 -400 0 0 {name=l366 lab=trim6}
C {lab_pin.sym} 7020 -370 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 7020 -400 0 0 {name=l368 lab=vdd}
C {tutla/pfet.sym} 7000 -240 0 0 {name=N92 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7020 -270 0 0 {name=l369 lab=decb6}
C {lab_pin.sym} 6980 -240 0 0 {name=l370 lab=trim5}
C {lab_pin.sym} 7020 -210 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 7020 -240 0 0 {name=l372 lab=vdd}
C {tutla/nfet.sym} 7000 -80 0 0 {name=N93 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7020 -110 0 0 {name=l373 lab=decb6_n0}
C {lab_pin.sym} 6980 -80 0 0 {name=l374 lab=trim6}
C {lab_pin.sym} 7020 -50 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 7020 -80 0 0 {name=l376 lab=vss}
C {tutla/nfet.sym} 7000 80 0 0 {name=N94 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7020 50 0 0 {name=l377 lab=decb6}
C {lab_pin.sym} 6980 80 0 0 {name=l378 lab=trim5}
C {lab_pin.sym} 7020 110 0 0 {name=l379 lab=decb6_n0}
C {lab_pin.sym} 7020 80 0 0 {name=l380 lab=vss}
C {tutla/pfet.sym} 7000 240 0 0 {name=N95 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7020 210 0 0 {name=l381 lab=decb7}
C {lab_pin.sym} 6980 240 0 0 {name=l382 lab=trim6}
C {lab_pin.sym} 7020 270 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 7020 240 0 0 {name=l384 lab=vdd}
C {tutla/pfet.sym} 7000 400 0 0 {name=N96 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7020 370 0 0 {name=l385 lab=decb7}
C {lab_pin.sym} 6980 400 0 0 {name=l386 lab=trim5}
C {lab_pin.sym} 7020 430 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 7020 400 0 0 {name=l388 lab=vdd}
C {tutla/pfet.sym} 7000 560 0 0 {name=N97 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7020 530 0 0 {name=l389 lab=decb7}
C {lab_pin.sym} 6980 560 0 0 {name=l390 lab=trim4}
C {lab_pin.sym} 7020 590 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 7020 560 0 0 {name=l392 lab=vdd}
C {tutla/nfet.sym} 7500 -560 0 0 {name=N98 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7520 -590 0 0 {name=l393 lab=decb7_n0}
C {lab_pin.sym} 7480 -560 0 0 {name=l394 lab=trim6}
C {lab_pin.sym} 7520 -530 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 7520 -560 0 0 {name=l396 lab=vss}
C {tutla/nfet.sym} 7500 -400 0 0 {name=N99 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7520 -430 0 0 {name=l397 lab=decb7_n1}
C {lab_pin.sym} 7480 -400 0 0 {name=l398 lab=trim5}
C {lab_pin.sym} 7520 -370 0 0 {name=l399 lab=decb7_n0}
C {lab_pin.sym} 7520 -400 0 0 {name=l400 lab=vss}
C {tutla/nfet.sym} 7500 -240 0 0 {name=N100 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7520 -270 0 0 {name=l401 lab=decb7}
C {lab_pin.sym} 7480 -240 0 0 {name=l402 lab=trim4}
C {lab_pin.sym} 7520 -210 0 0 {name=l403 lab=decb7_n1}
C {lab_pin.sym} 7520 -240 0 0 {name=l404 lab=vss}
C {tutla/pfet.sym} 7500 -80 0 0 {name=N101 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 7520 -110 0 0 {name=l405 lab=therm1}
C {lab_pin.sym} 7480 -80 0 0 {name=l406 lab=decb1}
C {lab_pin.sym} 7520 -50 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 7520 -80 0 0 {name=l408 lab=vdd}
T {16 fins, as the unit's switches} 7570 -105 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 7500 80 0 0 {name=N102 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 7520 50 0 0 {name=l409 lab=therm1}
C {lab_pin.sym} 7480 80 0 0 {name=l410 lab=decb1}
C {lab_pin.sym} 7520 110 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 7520 80 0 0 {name=l412 lab=vss}
C {tutla/pfet.sym} 7500 240 0 0 {name=N103 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 7520 210 0 0 {name=l413 lab=thermb1}
C {lab_pin.sym} 7480 240 0 0 {name=l414 lab=therm1}
C {lab_pin.sym} 7520 270 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 7520 240 0 0 {name=l416 lab=vdd}
C {tutla/nfet.sym} 7500 400 0 0 {name=N104 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 7520 370 0 0 {name=l417 lab=thermb1}
C {lab_pin.sym} 7480 400 0 0 {name=l418 lab=therm1}
C {lab_pin.sym} 7520 430 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 7520 400 0 0 {name=l420 lab=vss}
C {tutla/pfet.sym} 7500 560 0 0 {name=N105 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 7520 530 0 0 {name=l421 lab=therm2}
C {lab_pin.sym} 7480 560 0 0 {name=l422 lab=decb2}
C {lab_pin.sym} 7520 590 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 7520 560 0 0 {name=l424 lab=vdd}
C {tutla/nfet.sym} 8000 -560 0 0 {name=N106 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 8020 -590 0 0 {name=l425 lab=therm2}
C {lab_pin.sym} 7980 -560 0 0 {name=l426 lab=decb2}
C {lab_pin.sym} 8020 -530 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 8020 -560 0 0 {name=l428 lab=vss}
C {tutla/pfet.sym} 8000 -400 0 0 {name=N107 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 8020 -430 0 0 {name=l429 lab=thermb2}
C {lab_pin.sym} 7980 -400 0 0 {name=l430 lab=therm2}
C {lab_pin.sym} 8020 -370 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 8020 -400 0 0 {name=l432 lab=vdd}
C {tutla/nfet.sym} 8000 -240 0 0 {name=N108 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 8020 -270 0 0 {name=l433 lab=thermb2}
C {lab_pin.sym} 7980 -240 0 0 {name=l434 lab=therm2}
C {lab_pin.sym} 8020 -210 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 8020 -240 0 0 {name=l436 lab=vss}
C {tutla/pfet.sym} 8000 -80 0 0 {name=N109 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 8020 -110 0 0 {name=l437 lab=therm3}
C {lab_pin.sym} 7980 -80 0 0 {name=l438 lab=decb3}
C {lab_pin.sym} 8020 -50 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 8020 -80 0 0 {name=l440 lab=vdd}
C {tutla/nfet.sym} 8000 80 0 0 {name=N110 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 8020 50 0 0 {name=l441 lab=therm3}
C {lab_pin.sym} 7980 80 0 0 {name=l442 lab=decb3}
C {lab_pin.sym} 8020 110 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 8020 80 0 0 {name=l444 lab=vss}
C {tutla/pfet.sym} 8000 240 0 0 {name=N111 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 8020 210 0 0 {name=l445 lab=thermb3}
C {lab_pin.sym} 7980 240 0 0 {name=l446 lab=therm3}
C {lab_pin.sym} 8020 270 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 8020 240 0 0 {name=l448 lab=vdd}
C {tutla/nfet.sym} 8000 400 0 0 {name=N112 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 8020 370 0 0 {name=l449 lab=thermb3}
C {lab_pin.sym} 7980 400 0 0 {name=l450 lab=therm3}
C {lab_pin.sym} 8020 430 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 8020 400 0 0 {name=l452 lab=vss}
C {tutla/pfet.sym} 8000 560 0 0 {name=N113 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 8020 530 0 0 {name=l453 lab=therm4}
C {lab_pin.sym} 7980 560 0 0 {name=l454 lab=decb4}
C {lab_pin.sym} 8020 590 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 8020 560 0 0 {name=l456 lab=vdd}
C {tutla/nfet.sym} 8500 -560 0 0 {name=N114 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 8520 -590 0 0 {name=l457 lab=therm4}
C {lab_pin.sym} 8480 -560 0 0 {name=l458 lab=decb4}
C {lab_pin.sym} 8520 -530 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 8520 -560 0 0 {name=l460 lab=vss}
C {tutla/pfet.sym} 8500 -400 0 0 {name=N115 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 8520 -430 0 0 {name=l461 lab=thermb4}
C {lab_pin.sym} 8480 -400 0 0 {name=l462 lab=therm4}
C {lab_pin.sym} 8520 -370 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 8520 -400 0 0 {name=l464 lab=vdd}
C {tutla/nfet.sym} 8500 -240 0 0 {name=N116 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 8520 -270 0 0 {name=l465 lab=thermb4}
C {lab_pin.sym} 8480 -240 0 0 {name=l466 lab=therm4}
C {lab_pin.sym} 8520 -210 0 0 {name=l467 lab=vss}
C {lab_pin.sym} 8520 -240 0 0 {name=l468 lab=vss}
C {tutla/pfet.sym} 8500 -80 0 0 {name=N117 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 8520 -110 0 0 {name=l469 lab=therm5}
C {lab_pin.sym} 8480 -80 0 0 {name=l470 lab=decb5}
C {lab_pin.sym} 8520 -50 0 0 {name=l471 lab=vdd}
C {lab_pin.sym} 8520 -80 0 0 {name=l472 lab=vdd}
C {tutla/nfet.sym} 8500 80 0 0 {name=N118 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 8520 50 0 0 {name=l473 lab=therm5}
C {lab_pin.sym} 8480 80 0 0 {name=l474 lab=decb5}
C {lab_pin.sym} 8520 110 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 8520 80 0 0 {name=l476 lab=vss}
C {tutla/pfet.sym} 8500 240 0 0 {name=N119 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 8520 210 0 0 {name=l477 lab=thermb5}
C {lab_pin.sym} 8480 240 0 0 {name=l478 lab=therm5}
C {lab_pin.sym} 8520 270 0 0 {name=l479 lab=vdd}
C {lab_pin.sym} 8520 240 0 0 {name=l480 lab=vdd}
C {tutla/nfet.sym} 8500 400 0 0 {name=N120 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 8520 370 0 0 {name=l481 lab=thermb5}
C {lab_pin.sym} 8480 400 0 0 {name=l482 lab=therm5}
C {lab_pin.sym} 8520 430 0 0 {name=l483 lab=vss}
C {lab_pin.sym} 8520 400 0 0 {name=l484 lab=vss}
C {tutla/pfet.sym} 8500 560 0 0 {name=N121 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 8520 530 0 0 {name=l485 lab=therm6}
C {lab_pin.sym} 8480 560 0 0 {name=l486 lab=decb6}
C {lab_pin.sym} 8520 590 0 0 {name=l487 lab=vdd}
C {lab_pin.sym} 8520 560 0 0 {name=l488 lab=vdd}
C {tutla/nfet.sym} 9000 -560 0 0 {name=N122 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 9020 -590 0 0 {name=l489 lab=therm6}
C {lab_pin.sym} 8980 -560 0 0 {name=l490 lab=decb6}
C {lab_pin.sym} 9020 -530 0 0 {name=l491 lab=vss}
C {lab_pin.sym} 9020 -560 0 0 {name=l492 lab=vss}
C {tutla/pfet.sym} 9000 -400 0 0 {name=N123 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 9020 -430 0 0 {name=l493 lab=thermb6}
C {lab_pin.sym} 8980 -400 0 0 {name=l494 lab=therm6}
C {lab_pin.sym} 9020 -370 0 0 {name=l495 lab=vdd}
C {lab_pin.sym} 9020 -400 0 0 {name=l496 lab=vdd}
C {tutla/nfet.sym} 9000 -240 0 0 {name=N124 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 9020 -270 0 0 {name=l497 lab=thermb6}
C {lab_pin.sym} 8980 -240 0 0 {name=l498 lab=therm6}
C {lab_pin.sym} 9020 -210 0 0 {name=l499 lab=vss}
C {lab_pin.sym} 9020 -240 0 0 {name=l500 lab=vss}
C {tutla/pfet.sym} 9000 -80 0 0 {name=N125 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 9020 -110 0 0 {name=l501 lab=therm7}
C {lab_pin.sym} 8980 -80 0 0 {name=l502 lab=decb7}
C {lab_pin.sym} 9020 -50 0 0 {name=l503 lab=vdd}
C {lab_pin.sym} 9020 -80 0 0 {name=l504 lab=vdd}
C {tutla/nfet.sym} 9000 80 0 0 {name=N126 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 9020 50 0 0 {name=l505 lab=therm7}
C {lab_pin.sym} 8980 80 0 0 {name=l506 lab=decb7}
C {lab_pin.sym} 9020 110 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 9020 80 0 0 {name=l508 lab=vss}
C {tutla/pfet.sym} 9000 240 0 0 {name=N127 model=pmos_sram l=20n nfin=16}
C {lab_pin.sym} 9020 210 0 0 {name=l509 lab=thermb7}
C {lab_pin.sym} 8980 240 0 0 {name=l510 lab=therm7}
C {lab_pin.sym} 9020 270 0 0 {name=l511 lab=vdd}
C {lab_pin.sym} 9020 240 0 0 {name=l512 lab=vdd}
C {tutla/nfet.sym} 9000 400 0 0 {name=N128 model=nmos_sram l=20n nfin=16}
C {lab_pin.sym} 9020 370 0 0 {name=l513 lab=thermb7}
C {lab_pin.sym} 8980 400 0 0 {name=l514 lab=therm7}
C {lab_pin.sym} 9020 430 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 9020 400 0 0 {name=l516 lab=vss}
