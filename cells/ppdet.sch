v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=reset}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=sample}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=en}
C {opin.sym} -400 0 0 0 {name=p6 lab=out}
C {iopin.sym} -400 40 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 1 {name=p8 lab=vss}
C {tutla/nfet.sym} 0 0 0 0 {name=Nfollow_max model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=follow_max}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {one fin: subthreshold follower, its Vgs sets the offset} 40 45 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 320 0 0 0 {name=Nfollow_min model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=follow_min}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {mirror of Nfollow_max} 360 45 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 640 0 0 0 {name=Nfreeze_max_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=follow_max}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=gather}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vmax}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {open at sample so the peaks stop creeping, and during reset so nothing fights the clear} 680 45 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 0 0 0 {name=Nfreeze_max_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=follow_max}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=gather_b}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vmax}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
C {tutla/nfet.sym} 1280 0 0 0 {name=Nfreeze_min_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=follow_min}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=gather}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=vmin}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
C {tutla/pfet.sym} 1600 0 0 0 {name=Nfreeze_min_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=follow_min}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=gather_b}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vmin}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
C {tutla/nfet.sym} 1920 0 0 0 {name=Nclear_max model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=vmax}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=clear}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {high threshold for low leakage in hold} 1960 45 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 2240 0 0 0 {name=Nclear_min model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=vmin}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=clear_b}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
C {tutla/cap.sym} 0 220 0 0 {name=Cmax value=400f}
C {lab_pin.sym} 0 190 0 1 {name=l33 lab=vmax}
C {lab_pin.sym} 0 250 0 1 {name=l34 lab=vss}
T {large against Cflip, so the flip barely moves the peak} 40 265 0 0 0.2 0.2 {}
C {tutla/cap.sym} 320 220 0 0 {name=Cmin value=400f}
C {lab_pin.sym} 320 190 0 1 {name=l35 lab=vmin}
C {lab_pin.sym} 320 250 0 1 {name=l36 lab=vss}
T {same as Cmax} 360 265 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 640 220 0 0 {name=Nflip_min_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 190 0 1 {name=l37 lab=flip}
C {lab_pin.sym} 620 220 0 0 {name=l38 lab=acquire}
C {lab_pin.sym} 660 250 0 1 {name=l39 lab=vmin}
C {lab_pin.sym} 660 220 0 1 {name=l40 lab=vss}
T {full gates: the peaks reach both rails during reset} 680 265 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 960 220 0 0 {name=Nflip_min_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 190 0 1 {name=l41 lab=flip}
C {lab_pin.sym} 940 220 0 0 {name=l42 lab=acquire_b}
C {lab_pin.sym} 980 250 0 1 {name=l43 lab=vmin}
C {lab_pin.sym} 980 220 0 1 {name=l44 lab=vdd}
C {tutla/nfet.sym} 1280 220 0 0 {name=Nflip_max_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 190 0 1 {name=l45 lab=flip}
C {lab_pin.sym} 1260 220 0 0 {name=l46 lab=frozen}
C {lab_pin.sym} 1300 250 0 1 {name=l47 lab=vmax}
C {lab_pin.sym} 1300 220 0 1 {name=l48 lab=vss}
C {tutla/pfet.sym} 1600 220 0 0 {name=Nflip_max_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 190 0 1 {name=l49 lab=flip}
C {lab_pin.sym} 1580 220 0 0 {name=l50 lab=frozen_b}
C {lab_pin.sym} 1620 250 0 1 {name=l51 lab=vmax}
C {lab_pin.sym} 1620 220 0 1 {name=l52 lab=vdd}
C {tutla/nfet.sym} 1920 220 0 0 {name=Nrefer model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 1940 190 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1900 220 0 0 {name=l54 lab=acquire}
C {lab_pin.sym} 1940 250 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 1940 220 0 1 {name=l56 lab=vss}
T {high threshold: leaks little from the held output} 1960 265 0 0 0.2 0.2 {}
C {tutla/cap.sym} 2240 220 0 0 {name=Cflip value=60f}
C {lab_pin.sym} 2240 190 0 1 {name=l57 lab=flip}
C {lab_pin.sym} 2240 250 0 1 {name=l58 lab=out}
T {gain near 0.6 with Cshift; also holds the output during the strobe} 2280 265 0 0 0.2 0.2 {}
C {tutla/cap.sym} 0 440 0 0 {name=Cshift value=27f}
C {lab_pin.sym} 0 410 0 1 {name=l59 lab=frozen}
C {lab_pin.sym} 0 470 0 1 {name=l60 lab=out}
T {adds about VDD/3 so the output sits mid-range for the comparator} 40 485 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 320 440 0 0 {name=Nenable_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 410 0 1 {name=l61 lab=en_b}
C {lab_pin.sym} 300 440 0 0 {name=l62 lab=en}
C {lab_pin.sym} 340 470 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 340 440 0 1 {name=l64 lab=vdd}
T {control logic, minimum size} 360 485 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 640 440 0 0 {name=Nenable_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 410 0 1 {name=l65 lab=en_b}
C {lab_pin.sym} 620 440 0 0 {name=l66 lab=en}
C {lab_pin.sym} 660 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 660 440 0 1 {name=l68 lab=vss}
C {tutla/pfet.sym} 960 440 0 0 {name=Nclear_pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 410 0 1 {name=l69 lab=clear_b}
C {lab_pin.sym} 940 440 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 980 470 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 980 440 0 1 {name=l72 lab=vdd}
C {tutla/pfet.sym} 1280 440 0 0 {name=Nclear_pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 410 0 1 {name=l73 lab=clear_b}
C {lab_pin.sym} 1260 440 0 0 {name=l74 lab=en}
C {lab_pin.sym} 1300 470 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1300 440 0 1 {name=l76 lab=vdd}
C {tutla/nfet.sym} 1600 440 0 0 {name=Nclear_na model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 410 0 1 {name=l77 lab=clear_b}
C {lab_pin.sym} 1580 440 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 1620 470 0 1 {name=l79 lab=clear_stack}
C {lab_pin.sym} 1620 440 0 1 {name=l80 lab=vss}
C {tutla/nfet.sym} 1920 440 0 0 {name=Nclear_nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 410 0 1 {name=l81 lab=clear_stack}
C {lab_pin.sym} 1900 440 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1940 470 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1940 440 0 1 {name=l84 lab=vss}
C {tutla/pfet.sym} 2240 440 0 0 {name=Nclear_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 410 0 1 {name=l85 lab=clear}
C {lab_pin.sym} 2220 440 0 0 {name=l86 lab=clear_b}
C {lab_pin.sym} 2260 470 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2260 440 0 1 {name=l88 lab=vdd}
C {tutla/nfet.sym} 0 660 0 0 {name=Nclear_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l89 lab=clear}
C {lab_pin.sym} -20 660 0 0 {name=l90 lab=clear_b}
C {lab_pin.sym} 20 690 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l92 lab=vss}
C {tutla/pfet.sym} 320 660 0 0 {name=Nfrozen_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 630 0 1 {name=l93 lab=frozen_stack0}
C {lab_pin.sym} 300 660 0 0 {name=l94 lab=reset}
C {lab_pin.sym} 340 690 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 340 660 0 1 {name=l96 lab=vdd}
T {latch: set by sample, cleared by reset} 360 705 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 640 660 0 0 {name=Nfrozen_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 630 0 1 {name=l97 lab=frozen_stack1}
C {lab_pin.sym} 620 660 0 0 {name=l98 lab=en_b}
C {lab_pin.sym} 660 690 0 1 {name=l99 lab=frozen_stack0}
C {lab_pin.sym} 660 660 0 1 {name=l100 lab=vdd}
C {tutla/pfet.sym} 960 660 0 0 {name=Nfrozen_p2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 630 0 1 {name=l101 lab=frozen_q}
C {lab_pin.sym} 940 660 0 0 {name=l102 lab=acquire}
C {lab_pin.sym} 980 690 0 1 {name=l103 lab=frozen_stack1}
C {lab_pin.sym} 980 660 0 1 {name=l104 lab=vdd}
C {tutla/nfet.sym} 1280 660 0 0 {name=Nfrozen_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 630 0 1 {name=l105 lab=frozen_q}
C {lab_pin.sym} 1260 660 0 0 {name=l106 lab=reset}
C {lab_pin.sym} 1300 690 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1300 660 0 1 {name=l108 lab=vss}
C {tutla/nfet.sym} 1600 660 0 0 {name=Nfrozen_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 630 0 1 {name=l109 lab=frozen_q}
C {lab_pin.sym} 1580 660 0 0 {name=l110 lab=en_b}
C {lab_pin.sym} 1620 690 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1620 660 0 1 {name=l112 lab=vss}
C {tutla/nfet.sym} 1920 660 0 0 {name=Nfrozen_n2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 630 0 1 {name=l113 lab=frozen_q}
C {lab_pin.sym} 1900 660 0 0 {name=l114 lab=acquire}
C {lab_pin.sym} 1940 690 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1940 660 0 1 {name=l116 lab=vss}
C {tutla/pfet.sym} 2240 660 0 0 {name=Nacquire_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 630 0 1 {name=l117 lab=acquire_stack0}
C {lab_pin.sym} 2220 660 0 0 {name=l118 lab=sample}
C {lab_pin.sym} 2260 690 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2260 660 0 1 {name=l120 lab=vdd}
C {tutla/pfet.sym} 0 880 0 0 {name=Nacquire_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 850 0 1 {name=l121 lab=acquire_q}
C {lab_pin.sym} -20 880 0 0 {name=l122 lab=frozen}
C {lab_pin.sym} 20 910 0 1 {name=l123 lab=acquire_stack0}
C {lab_pin.sym} 20 880 0 1 {name=l124 lab=vdd}
C {tutla/nfet.sym} 320 880 0 0 {name=Nacquire_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 850 0 1 {name=l125 lab=acquire_q}
C {lab_pin.sym} 300 880 0 0 {name=l126 lab=sample}
C {lab_pin.sym} 340 910 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 340 880 0 1 {name=l128 lab=vss}
C {tutla/nfet.sym} 640 880 0 0 {name=Nacquire_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 850 0 1 {name=l129 lab=acquire_q}
C {lab_pin.sym} 620 880 0 0 {name=l130 lab=frozen}
C {lab_pin.sym} 660 910 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 660 880 0 1 {name=l132 lab=vss}
C {tutla/pfet.sym} 960 880 0 0 {name=Nacquire_b_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 850 0 1 {name=l133 lab=acquire_b}
C {lab_pin.sym} 940 880 0 0 {name=l134 lab=acquire_q}
C {lab_pin.sym} 980 910 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 980 880 0 1 {name=l136 lab=vdd}
T {inverter pairs give break-before-make} 1000 925 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1280 880 0 0 {name=Nacquire_b_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 850 0 1 {name=l137 lab=acquire_b}
C {lab_pin.sym} 1260 880 0 0 {name=l138 lab=acquire_q}
C {lab_pin.sym} 1300 910 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1300 880 0 1 {name=l140 lab=vss}
C {tutla/pfet.sym} 1600 880 0 0 {name=Ngather_b_p0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 850 0 1 {name=l141 lab=gather_b_stack0}
C {lab_pin.sym} 1580 880 0 0 {name=l142 lab=acquire_b}
C {lab_pin.sym} 1620 910 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1620 880 0 1 {name=l144 lab=vdd}
T {followers reach the peaks only between reset and sample} 1640 925 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1920 880 0 0 {name=Ngather_b_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 850 0 1 {name=l145 lab=gather}
C {lab_pin.sym} 1900 880 0 0 {name=l146 lab=clear}
C {lab_pin.sym} 1940 910 0 1 {name=l147 lab=gather_b_stack0}
C {lab_pin.sym} 1940 880 0 1 {name=l148 lab=vdd}
C {tutla/nfet.sym} 2240 880 0 0 {name=Ngather_b_n0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 850 0 1 {name=l149 lab=gather}
C {lab_pin.sym} 2220 880 0 0 {name=l150 lab=acquire_b}
C {lab_pin.sym} 2260 910 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2260 880 0 1 {name=l152 lab=vss}
C {tutla/nfet.sym} 0 1100 0 0 {name=Ngather_b_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1070 0 1 {name=l153 lab=gather}
C {lab_pin.sym} -20 1100 0 0 {name=l154 lab=clear}
C {lab_pin.sym} 20 1130 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l156 lab=vss}
C {tutla/pfet.sym} 320 1100 0 0 {name=Ngather_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1070 0 1 {name=l157 lab=gather_b}
C {lab_pin.sym} 300 1100 0 0 {name=l158 lab=gather}
C {lab_pin.sym} 340 1130 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 340 1100 0 1 {name=l160 lab=vdd}
C {tutla/nfet.sym} 640 1100 0 0 {name=Ngather_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1070 0 1 {name=l161 lab=gather_b}
C {lab_pin.sym} 620 1100 0 0 {name=l162 lab=gather}
C {lab_pin.sym} 660 1130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 660 1100 0 1 {name=l164 lab=vss}
C {tutla/pfet.sym} 960 1100 0 0 {name=Nacquire_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 980 1070 0 1 {name=l165 lab=acquire}
C {lab_pin.sym} 940 1100 0 0 {name=l166 lab=acquire_b}
C {lab_pin.sym} 980 1130 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 980 1100 0 1 {name=l168 lab=vdd}
C {tutla/nfet.sym} 1280 1100 0 0 {name=Nacquire_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1070 0 1 {name=l169 lab=acquire}
C {lab_pin.sym} 1260 1100 0 0 {name=l170 lab=acquire_b}
C {lab_pin.sym} 1300 1130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1300 1100 0 1 {name=l172 lab=vss}
C {tutla/pfet.sym} 1600 1100 0 0 {name=Nfrozen_b_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 1070 0 1 {name=l173 lab=frozen_b}
C {lab_pin.sym} 1580 1100 0 0 {name=l174 lab=frozen_q}
C {lab_pin.sym} 1620 1130 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1620 1100 0 1 {name=l176 lab=vdd}
C {tutla/nfet.sym} 1920 1100 0 0 {name=Nfrozen_b_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1940 1070 0 1 {name=l177 lab=frozen_b}
C {lab_pin.sym} 1900 1100 0 0 {name=l178 lab=frozen_q}
C {lab_pin.sym} 1940 1130 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1940 1100 0 1 {name=l180 lab=vss}
C {tutla/pfet.sym} 2240 1100 0 0 {name=Nfrozen_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2260 1070 0 1 {name=l181 lab=frozen}
C {lab_pin.sym} 2220 1100 0 0 {name=l182 lab=frozen_b}
C {lab_pin.sym} 2260 1130 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2260 1100 0 1 {name=l184 lab=vdd}
C {tutla/nfet.sym} 0 1320 0 0 {name=Nfrozen_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1290 0 1 {name=l185 lab=frozen}
C {lab_pin.sym} -20 1320 0 0 {name=l186 lab=frozen_b}
C {lab_pin.sym} 20 1350 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l188 lab=vss}
