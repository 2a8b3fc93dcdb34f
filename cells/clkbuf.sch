v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -560 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
T {input stage} 660 -720 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 700 -600 0 0 {name=Na_p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 680 -600 0 0 {name=l1 lab=in}
C {lab_pin.sym} 720 -630 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 720 -600 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 720 -570 0 1 {name=l4 lab=vdd}
T {3 fins: light load on the kit driver, fan-out of about 3} 840 -610 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 700 -440 0 0 {name=Na_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 680 -440 0 0 {name=l5 lab=in}
C {lab_pin.sym} 720 -470 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 720 -440 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 -410 0 1 {name=l8 lab=vss}
T {3 fins: as its pull-up} 840 -450 0 0 0.2 0.2 {}
T {output stage} 1360 -720 0 0 0.3 0.3 {}
C {tutla/pfet.sym} 1400 -600 0 0 {name=Nb_p model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1380 -600 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 1420 -630 0 1 {name=l10 lab=out}
C {lab_pin.sym} 1420 -600 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1420 -570 0 1 {name=l12 lab=vdd}
T {10 fins: ck2 drives 8 mux2 (about 5 fF) with 7 ps edges at tt} 1540 -610 0 0 0.2 0.2 {}
C {tutla/nfet.sym} 1400 -440 0 0 {name=Nb_n model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1380 -440 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 1420 -470 0 1 {name=l14 lab=out}
C {lab_pin.sym} 1420 -440 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 -410 0 1 {name=l16 lab=vss}
T {10 fins: as its pull-up} 1540 -450 0 0 0.2 0.2 {}
