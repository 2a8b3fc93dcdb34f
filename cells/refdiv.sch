v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=rep}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=en}
C {opin.sym} -400 -240 0 0 {name=p3 lab=ref}
C {opin.sym} -400 -210 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
C {tutla/pfet.sym} 0 -300 0 0 {name=Nenable_p model=pmos_sram l=20n nfin=1}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=enb}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=en}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l10 lab=vdd}
T {1 fin: static, sram for low leakage} -60 -260 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 0 -180 0 0 {name=Nenable_n model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 20 -210 0 1 {name=l11 lab=enb}
C {lab_pin.sym} -20 -180 0 0 {name=l12 lab=en}
C {lab_pin.sym} 20 -150 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l14 lab=vss}
T {1 fin: static, sram for low leakage} -60 -140 0 0 0.2 0.2 {}
T {ref swings 0.521 of the replica's swing about VDD/2 by ratio, not the 0.5 of (rep + VDD/2)/2: the rest carries the replica's loading error, half a driver code because the mean of the phase codes is rounded down, and the part of the code offset common to the seven PVT points (cable and creep, slope over ratio, half the state gap), about 1.9 ohm or 6.4 mV of pad swing (make offset-table, model)} 300 -420 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 400 -300 0 0 {name=Nref_top model=pmos_sram l=20n nfin=40}
C {lab_pin.sym} 420 -330 0 1 {name=l15 lab=ref_top}
C {lab_pin.sym} 380 -300 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 420 -270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l18 lab=vdd}
T {40 fins: about 250 ohm beside 50 kohm; sram for low leakage with en=0} 340 -260 0 0 0.2 0.2 {}
C {tutla/res.sym} 420 -170 0 0 {name=Rref_top value=49750}
C {lab_pin.sym} 420 -200 0 1 {name=l19 lab=ref_top}
C {lab_pin.sym} 420 -140 0 1 {name=l20 lab=ref}
T {rail branch less the switch} 360 -130 0 0 0.2 0.2 {}
C {tutla/res.sym} 700 -170 0 0 {name=Rref_replica value=23030}
C {lab_pin.sym} 700 -200 0 1 {name=l21 lab=rep}
C {lab_pin.sym} 700 -140 0 1 {name=l22 lab=ref}
T {29 times the segment: the replica's loading error (1.6 % at tt) is carried in the ratio, and with the rail branches this sets ref's Thevenin resistance (12.4 kohm), which the chopper's pad-side resistor matches, so a larger divider needs a larger resistor there too; the off devices' leakage lowers pad P alike and sets nothing here. 1 / (1 + 2 x 23030 / 50000) = 0.521 against the rail branches with their switches} 640 -130 0 0 0.2 0.2 {}
C {tutla/res.sym} 420 60 0 0 {name=Rref_bottom value=49750}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=ref}
C {lab_pin.sym} 420 90 0 1 {name=l24 lab=ref_bottom}
T {rail branch less the switch} 360 100 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 400 190 0 0 {name=Nref_bottom model=nmos_sram l=20n nfin=28}
C {lab_pin.sym} 420 160 0 1 {name=l25 lab=ref_bottom}
C {lab_pin.sym} 380 190 0 0 {name=l26 lab=en}
C {lab_pin.sym} 420 220 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 190 0 1 {name=l28 lab=vss}
T {28 fins: about 250 ohm, as the top switch} 340 230 0 0 0.2 0.2 {}
C {tutla/pfet.sym} 1200 -300 0 0 {name=Nvcm_top model=pmos_sram l=20n nfin=40}
C {lab_pin.sym} 1220 -330 0 1 {name=l29 lab=vcm_top}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 1220 -270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l32 lab=vdd}
T {40 fins: as the ref switches} 1140 -260 0 0 0.2 0.2 {}
C {tutla/res.sym} 1220 -170 0 0 {name=Rvcm_top value=59750}
C {lab_pin.sym} 1220 -200 0 1 {name=l33 lab=vcm_top}
C {lab_pin.sym} 1220 -140 0 1 {name=l34 lab=vcm}
T {three times the bottom branch, less the switch} 1160 -130 0 0 0.2 0.2 {}
C {tutla/res.sym} 1220 60 0 0 {name=Rvcm_bottom value=19750}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=vcm}
C {lab_pin.sym} 1220 90 0 1 {name=l36 lab=vcm_bottom}
T {15 kohm seen from vcm} 1160 100 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1200 190 0 0 {name=Nvcm_bottom model=nmos_sram l=20n nfin=28}
C {lab_pin.sym} 1220 160 0 1 {name=l37 lab=vcm_bottom}
C {lab_pin.sym} 1180 190 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1220 220 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 190 0 1 {name=l40 lab=vss}
T {28 fins: as the ref switches} 1140 230 0 0 0.2 0.2 {}
C {tutla/cap.sym} 1500 60 0 0 {name=Cvcm value=4e-12}
C {lab_pin.sym} 1500 30 0 1 {name=l41 lab=vcm}
C {lab_pin.sym} 1500 90 0 1 {name=l42 lab=vss}
T {holds vcm while the detectors sample; 60 ns time constant} 1440 100 0 0 0.2 0.2 {}
