v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=reset}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=track}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=high}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=sample}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vcm}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=en}
C {opin.sym} -400 -120 0 0 {name=p8 lab=out}
C {iopin.sym} -400 -80 0 1 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 1 {name=p10 lab=vss}
C {tutla/cap.sym} 0 0 0 0 {name=Chigh value=50f}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=bottom}
T {high level; 50 fF, and 33 fF in series with Clow once held, for the droop at 100 C} 40 45 0 0 0.2 0.2 {}
C {tutla/cap.sym} 320 0 0 0 {name=Clow value=100f}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=low}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=bottom}
T {twice Chigh, so the series pair holds more and the gain stays near one} 360 45 0 0 0.2 0.2 {}
T {pmos only: the high level lies above VDD/2, and an nmos drain on out leaks about 3 pA at 100 C} 680 45 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 0 0 0 {name=Nhigh_switch_p model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=in}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=on_high_b}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vdd}
C {tutla/nfet.sym} 1280 0 0 0 {name=Nlow_switch_n model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 lab=in}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=on_low}
C {lab_pin.sym} 1300 30 0 1 {name=l15 lab=low}
C {lab_pin.sym} 1300 0 0 1 {name=l16 lab=vss}
C {tutla/pfet.sym} 1600 0 0 0 {name=Nlow_switch_p model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=in}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=on_low_b}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=low}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
C {tutla/nfet.sym} 1920 0 0 0 {name=Nbottom_switch_n model=nmos_sram l=20n nfin=4}
C {lab_pin.sym} 1940 -30 0 1 {name=l21 lab=bottom}
C {lab_pin.sym} 1900 0 0 0 {name=l22 lab=hold_b}
C {lab_pin.sym} 1940 30 0 1 {name=l23 lab=vcm}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=vss}
T {bottom plates at vcm until the transfer; nmos only, 4 fins, since both plates clear through it} 1960 45 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 0 220 0 0 {name=Nrefer_switch_n model=nmos_sram l=20n nfin=4}
C {lab_pin.sym} 20 190 0 1 {name=l29 lab=low}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=on_refer}
C {lab_pin.sym} 20 250 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 20 220 0 1 {name=l32 lab=vss}
T {low plate to vcm: out = vcm + high - low; nmos only near VDD/4, 4 fins so Clow clears in the reset} 40 265 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 640 220 0 0 {name=Nclear_switch_n model=nmos_sram l=20n nfin=2}
C {lab_pin.sym} 660 190 0 1 {name=l37 lab=out}
C {lab_pin.sym} 620 220 0 0 {name=l38 lab=clear}
C {lab_pin.sym} 660 250 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 660 220 0 1 {name=l40 lab=vss}
T {reset or en low: all three plates to vcm; nmos only, since vcm is VDD/4, 2 fins for the reset} 680 265 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1280 220 0 0 {name=Nenable_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 190 0 1 {name=l45 lab=en_b}
C {lab_pin.sym} 1260 220 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1300 250 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1300 220 0 1 {name=l48 lab=vdd}
T {control logic, minimum size} 1320 265 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1600 220 0 0 {name=Nenable_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 190 0 1 {name=l49 lab=en_b}
C {lab_pin.sym} 1580 220 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1620 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 220 0 1 {name=l52 lab=vss}
C {tutla/pfet.sym} 1920 220 0 0 {name=Nclear_nor_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 190 0 1 {name=l53 lab=clear_nor_stack0}
C {lab_pin.sym} 1900 220 0 0 {name=l54 lab=reset}
C {lab_pin.sym} 1940 250 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1940 220 0 1 {name=l56 lab=vdd}
C {tutla/pfet.sym} 2240 220 0 0 {name=Nclear_nor_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 190 0 1 {name=l57 lab=clear_b}
C {lab_pin.sym} 2220 220 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 2260 250 0 1 {name=l59 lab=clear_nor_stack0}
C {lab_pin.sym} 2260 220 0 1 {name=l60 lab=vdd}
C {tutla/nfet.sym} 0 440 0 0 {name=Nclear_nor_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 410 0 1 {name=l61 lab=clear_b}
C {lab_pin.sym} -20 440 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 20 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l64 lab=vss}
C {tutla/nfet.sym} 320 440 0 0 {name=Nclear_nor_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 410 0 1 {name=l65 lab=clear_b}
C {lab_pin.sym} 300 440 0 0 {name=l66 lab=en_b}
C {lab_pin.sym} 340 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 340 440 0 1 {name=l68 lab=vss}
C {tutla/pfet.sym} 640 440 0 0 {name=Nclear_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 410 0 1 {name=l69 lab=clear}
C {lab_pin.sym} 620 440 0 0 {name=l70 lab=clear_b}
C {lab_pin.sym} 660 470 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 660 440 0 1 {name=l72 lab=vdd}
C {tutla/nfet.sym} 960 440 0 0 {name=Nclear_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 410 0 1 {name=l73 lab=clear}
C {lab_pin.sym} 940 440 0 0 {name=l74 lab=clear_b}
C {lab_pin.sym} 980 470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 980 440 0 1 {name=l76 lab=vss}
C {tutla/pfet.sym} 1280 440 0 0 {name=Ntrack_nand_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 410 0 1 {name=l77 lab=track_on_b}
C {lab_pin.sym} 1260 440 0 0 {name=l78 lab=track}
C {lab_pin.sym} 1300 470 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1300 440 0 1 {name=l80 lab=vdd}
T {reset holds the windows off, so a clear never fights the input} 1320 485 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1600 440 0 0 {name=Ntrack_nand_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 410 0 1 {name=l81 lab=track_on_b}
C {lab_pin.sym} 1580 440 0 0 {name=l82 lab=clear_b}
C {lab_pin.sym} 1620 470 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 440 0 1 {name=l84 lab=vdd}
C {tutla/nfet.sym} 1920 440 0 0 {name=Ntrack_nand_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 410 0 1 {name=l85 lab=track_on_b}
C {lab_pin.sym} 1900 440 0 0 {name=l86 lab=track}
C {lab_pin.sym} 1940 470 0 1 {name=l87 lab=track_nand_stack0}
C {lab_pin.sym} 1940 440 0 1 {name=l88 lab=vss}
C {tutla/nfet.sym} 2240 440 0 0 {name=Ntrack_nand_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 410 0 1 {name=l89 lab=track_nand_stack0}
C {lab_pin.sym} 2220 440 0 0 {name=l90 lab=clear_b}
C {lab_pin.sym} 2260 470 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2260 440 0 1 {name=l92 lab=vss}
C {tutla/pfet.sym} 0 660 0 0 {name=Ntrack_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l93 lab=track_on}
C {lab_pin.sym} -20 660 0 0 {name=l94 lab=track_on_b}
C {lab_pin.sym} 20 690 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l96 lab=vdd}
C {tutla/nfet.sym} 320 660 0 0 {name=Ntrack_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 630 0 1 {name=l97 lab=track_on}
C {lab_pin.sym} 300 660 0 0 {name=l98 lab=track_on_b}
C {lab_pin.sym} 340 690 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 340 660 0 1 {name=l100 lab=vss}
C {tutla/pfet.sym} 640 660 0 0 {name=Nhigh_early_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 630 0 1 {name=l101 lab=high_n}
C {lab_pin.sym} 620 660 0 0 {name=l102 lab=high}
C {lab_pin.sym} 660 690 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 660 660 0 1 {name=l104 lab=vdd}
C {tutla/nfet.sym} 960 660 0 0 {name=Nhigh_early_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 630 0 1 {name=l105 lab=high_n}
C {lab_pin.sym} 940 660 0 0 {name=l106 lab=high}
C {lab_pin.sym} 980 690 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 980 660 0 1 {name=l108 lab=vss}
C {tutla/res.sym} 1280 660 0 0 {name=Rhigh_delay value=30k}
C {lab_pin.sym} 1280 630 0 1 {name=l109 lab=high_n}
C {lab_pin.sym} 1280 690 0 1 {name=l110 lab=high_rc}
T {with Chigh_delay about 0.3 ns, longer than the skew of det_track and det_high} 1320 705 0 0 0.2 0.2 {}
C {tutla/cap.sym} 1600 660 0 0 {name=Chigh_delay value=10f}
C {lab_pin.sym} 1600 630 0 1 {name=l111 lab=high_rc}
C {lab_pin.sym} 1600 690 0 1 {name=l112 lab=vss}
C {tutla/pfet.sym} 1920 660 0 0 {name=Nhigh_late_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 630 0 1 {name=l113 lab=high_late}
C {lab_pin.sym} 1900 660 0 0 {name=l114 lab=high_rc}
C {lab_pin.sym} 1940 690 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1940 660 0 1 {name=l116 lab=vdd}
C {tutla/nfet.sym} 2240 660 0 0 {name=Nhigh_late_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 630 0 1 {name=l117 lab=high_late}
C {lab_pin.sym} 2220 660 0 0 {name=l118 lab=high_rc}
C {lab_pin.sym} 2260 690 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2260 660 0 1 {name=l120 lab=vss}
C {tutla/pfet.sym} 0 880 0 0 {name=Non_high_nand_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 850 0 1 {name=l121 lab=on_high_b}
C {lab_pin.sym} -20 880 0 0 {name=l122 lab=track_on}
C {lab_pin.sym} 20 910 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l124 lab=vdd}
T {high window: high and its delayed copy agree} 40 925 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 320 880 0 0 {name=Non_high_nand_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 850 0 1 {name=l125 lab=on_high_b}
C {lab_pin.sym} 300 880 0 0 {name=l126 lab=high}
C {lab_pin.sym} 340 910 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 340 880 0 1 {name=l128 lab=vdd}
C {tutla/pfet.sym} 640 880 0 0 {name=Non_high_nand_p2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 850 0 1 {name=l129 lab=on_high_b}
C {lab_pin.sym} 620 880 0 0 {name=l130 lab=high_late}
C {lab_pin.sym} 660 910 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 660 880 0 1 {name=l132 lab=vdd}
C {tutla/nfet.sym} 960 880 0 0 {name=Non_high_nand_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 850 0 1 {name=l133 lab=on_high_b}
C {lab_pin.sym} 940 880 0 0 {name=l134 lab=track_on}
C {lab_pin.sym} 980 910 0 1 {name=l135 lab=on_high_nand_stack0}
C {lab_pin.sym} 980 880 0 1 {name=l136 lab=vss}
C {tutla/nfet.sym} 1280 880 0 0 {name=Non_high_nand_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 850 0 1 {name=l137 lab=on_high_nand_stack0}
C {lab_pin.sym} 1260 880 0 0 {name=l138 lab=high}
C {lab_pin.sym} 1300 910 0 1 {name=l139 lab=on_high_nand_stack1}
C {lab_pin.sym} 1300 880 0 1 {name=l140 lab=vss}
C {tutla/nfet.sym} 1600 880 0 0 {name=Non_high_nand_n2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 850 0 1 {name=l141 lab=on_high_nand_stack1}
C {lab_pin.sym} 1580 880 0 0 {name=l142 lab=high_late}
C {lab_pin.sym} 1620 910 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1620 880 0 1 {name=l144 lab=vss}
C {tutla/pfet.sym} 0 1100 0 0 {name=Non_low_nor_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1070 0 1 {name=l153 lab=on_low_nor_stack0}
C {lab_pin.sym} -20 1100 0 0 {name=l154 lab=track_on_b}
C {lab_pin.sym} 20 1130 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l156 lab=vdd}
T {low window, likewise} 40 1145 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 320 1100 0 0 {name=Non_low_nor_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1070 0 1 {name=l157 lab=on_low_nor_stack1}
C {lab_pin.sym} 300 1100 0 0 {name=l158 lab=high}
C {lab_pin.sym} 340 1130 0 1 {name=l159 lab=on_low_nor_stack0}
C {lab_pin.sym} 340 1100 0 1 {name=l160 lab=vdd}
C {tutla/pfet.sym} 640 1100 0 0 {name=Non_low_nor_p2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1070 0 1 {name=l161 lab=on_low}
C {lab_pin.sym} 620 1100 0 0 {name=l162 lab=high_late}
C {lab_pin.sym} 660 1130 0 1 {name=l163 lab=on_low_nor_stack1}
C {lab_pin.sym} 660 1100 0 1 {name=l164 lab=vdd}
C {tutla/nfet.sym} 960 1100 0 0 {name=Non_low_nor_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1070 0 1 {name=l165 lab=on_low}
C {lab_pin.sym} 940 1100 0 0 {name=l166 lab=track_on_b}
C {lab_pin.sym} 980 1130 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 980 1100 0 1 {name=l168 lab=vss}
C {tutla/nfet.sym} 1280 1100 0 0 {name=Non_low_nor_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1070 0 1 {name=l169 lab=on_low}
C {lab_pin.sym} 1260 1100 0 0 {name=l170 lab=high}
C {lab_pin.sym} 1300 1130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1300 1100 0 1 {name=l172 lab=vss}
C {tutla/nfet.sym} 1600 1100 0 0 {name=Non_low_nor_n2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 1070 0 1 {name=l173 lab=on_low}
C {lab_pin.sym} 1580 1100 0 0 {name=l174 lab=high_late}
C {lab_pin.sym} 1620 1130 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l176 lab=vss}
C {tutla/pfet.sym} 1920 1100 0 0 {name=Non_low_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 1070 0 1 {name=l177 lab=on_low_b}
C {lab_pin.sym} 1900 1100 0 0 {name=l178 lab=on_low}
C {lab_pin.sym} 1940 1130 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1940 1100 0 1 {name=l180 lab=vdd}
C {tutla/nfet.sym} 2240 1100 0 0 {name=Non_low_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 1070 0 1 {name=l181 lab=on_low_b}
C {lab_pin.sym} 2220 1100 0 0 {name=l182 lab=on_low}
C {lab_pin.sym} 2260 1130 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2260 1100 0 1 {name=l184 lab=vss}
C {tutla/pfet.sym} 0 1320 0 0 {name=Nhold_nor_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1290 0 1 {name=l185 lab=hold_nor_stack0}
C {lab_pin.sym} -20 1320 0 0 {name=l186 lab=clear}
C {lab_pin.sym} 20 1350 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l188 lab=vdd}
T {latch: set by sample, cleared by reset} 40 1365 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 320 1320 0 0 {name=Nhold_nor_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1290 0 1 {name=l189 lab=hold}
C {lab_pin.sym} 300 1320 0 0 {name=l190 lab=hold_b}
C {lab_pin.sym} 340 1350 0 1 {name=l191 lab=hold_nor_stack0}
C {lab_pin.sym} 340 1320 0 1 {name=l192 lab=vdd}
C {tutla/nfet.sym} 640 1320 0 0 {name=Nhold_nor_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1290 0 1 {name=l193 lab=hold}
C {lab_pin.sym} 620 1320 0 0 {name=l194 lab=clear}
C {lab_pin.sym} 660 1350 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 660 1320 0 1 {name=l196 lab=vss}
C {tutla/nfet.sym} 960 1320 0 0 {name=Nhold_nor_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1290 0 1 {name=l197 lab=hold}
C {lab_pin.sym} 940 1320 0 0 {name=l198 lab=hold_b}
C {lab_pin.sym} 980 1350 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 980 1320 0 1 {name=l200 lab=vss}
C {tutla/pfet.sym} 1280 1320 0 0 {name=Nhold_b_nor_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1290 0 1 {name=l201 lab=hold_b_nor_stack0}
C {lab_pin.sym} 1260 1320 0 0 {name=l202 lab=sample}
C {lab_pin.sym} 1300 1350 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1300 1320 0 1 {name=l204 lab=vdd}
C {tutla/pfet.sym} 1600 1320 0 0 {name=Nhold_b_nor_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 1290 0 1 {name=l205 lab=hold_b}
C {lab_pin.sym} 1580 1320 0 0 {name=l206 lab=hold}
C {lab_pin.sym} 1620 1350 0 1 {name=l207 lab=hold_b_nor_stack0}
C {lab_pin.sym} 1620 1320 0 1 {name=l208 lab=vdd}
C {tutla/nfet.sym} 1920 1320 0 0 {name=Nhold_b_nor_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 1290 0 1 {name=l209 lab=hold_b}
C {lab_pin.sym} 1900 1320 0 0 {name=l210 lab=sample}
C {lab_pin.sym} 1940 1350 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1940 1320 0 1 {name=l212 lab=vss}
C {tutla/nfet.sym} 2240 1320 0 0 {name=Nhold_b_nor_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 1290 0 1 {name=l213 lab=hold_b}
C {lab_pin.sym} 2220 1320 0 0 {name=l214 lab=hold}
C {lab_pin.sym} 2260 1350 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2260 1320 0 1 {name=l216 lab=vss}
C {tutla/pfet.sym} 0 1540 0 0 {name=Nhold_early_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1510 0 1 {name=l217 lab=hold_n}
C {lab_pin.sym} -20 1540 0 0 {name=l218 lab=hold}
C {lab_pin.sym} 20 1570 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l220 lab=vdd}
C {tutla/nfet.sym} 320 1540 0 0 {name=Nhold_early_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1510 0 1 {name=l221 lab=hold_n}
C {lab_pin.sym} 300 1540 0 0 {name=l222 lab=hold}
C {lab_pin.sym} 340 1570 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 340 1540 0 1 {name=l224 lab=vss}
C {tutla/res.sym} 640 1540 0 0 {name=Rhold_delay value=30k}
C {lab_pin.sym} 640 1510 0 1 {name=l225 lab=hold_n}
C {lab_pin.sym} 640 1570 0 1 {name=l226 lab=hold_rc}
T {the low plate moves only after the bottom plates float} 680 1585 0 0 0.2 0.2 {}
C {tutla/cap.sym} 960 1540 0 0 {name=Chold_delay value=10f}
C {lab_pin.sym} 960 1510 0 1 {name=l227 lab=hold_rc}
C {lab_pin.sym} 960 1570 0 1 {name=l228 lab=vss}
C {tutla/pfet.sym} 1280 1540 0 0 {name=Nhold_late_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1510 0 1 {name=l229 lab=hold_late}
C {lab_pin.sym} 1260 1540 0 0 {name=l230 lab=hold_rc}
C {lab_pin.sym} 1300 1570 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1300 1540 0 1 {name=l232 lab=vdd}
C {tutla/nfet.sym} 1600 1540 0 0 {name=Nhold_late_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 1510 0 1 {name=l233 lab=hold_late}
C {lab_pin.sym} 1580 1540 0 0 {name=l234 lab=hold_rc}
C {lab_pin.sym} 1620 1570 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1620 1540 0 1 {name=l236 lab=vss}
C {tutla/pfet.sym} 1920 1540 0 0 {name=Nrefer_nor_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 1510 0 1 {name=l237 lab=refer_nor_stack0}
C {lab_pin.sym} 1900 1540 0 0 {name=l238 lab=hold_late}
C {lab_pin.sym} 1940 1570 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1940 1540 0 1 {name=l240 lab=vdd}
C {tutla/pfet.sym} 2240 1540 0 0 {name=Nrefer_nor_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 1510 0 1 {name=l241 lab=on_refer_b}
C {lab_pin.sym} 2220 1540 0 0 {name=l242 lab=clear}
C {lab_pin.sym} 2260 1570 0 1 {name=l243 lab=refer_nor_stack0}
C {lab_pin.sym} 2260 1540 0 1 {name=l244 lab=vdd}
C {tutla/nfet.sym} 0 1760 0 0 {name=Nrefer_nor_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1730 0 1 {name=l245 lab=on_refer_b}
C {lab_pin.sym} -20 1760 0 0 {name=l246 lab=hold_late}
C {lab_pin.sym} 20 1790 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l248 lab=vss}
C {tutla/nfet.sym} 320 1760 0 0 {name=Nrefer_nor_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1730 0 1 {name=l249 lab=on_refer_b}
C {lab_pin.sym} 300 1760 0 0 {name=l250 lab=clear}
C {lab_pin.sym} 340 1790 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 340 1760 0 1 {name=l252 lab=vss}
C {tutla/pfet.sym} 640 1760 0 0 {name=Nrefer_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1730 0 1 {name=l253 lab=on_refer}
C {lab_pin.sym} 620 1760 0 0 {name=l254 lab=on_refer_b}
C {lab_pin.sym} 660 1790 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 660 1760 0 1 {name=l256 lab=vdd}
C {tutla/nfet.sym} 960 1760 0 0 {name=Nrefer_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1730 0 1 {name=l257 lab=on_refer}
C {lab_pin.sym} 940 1760 0 0 {name=l258 lab=on_refer_b}
C {lab_pin.sym} 980 1790 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 980 1760 0 1 {name=l260 lab=vss}
