v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p3 lab=gnd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=inn}
C {opin.sym} -400 240 0 0 {name=p7 lab=out}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate}
T {ac coupling} 30 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R1 w=0.5u l=75u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=trip}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=gate}
T {time constant 10 ns} 390 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M1 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l5 lab=trip}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=trip}
C {lab_pin.sym} 740 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vdd}
T {trip point replica} 750 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l9 lab=trip}
C {lab_pin.sym} 1060 0 0 0 {name=l10 lab=trip}
C {lab_pin.sym} 1100 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 1100 0 0 0 {name=l12 lab=gnd}
T {trip point replica} 1110 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l13 lab=trip}
C {lab_pin.sym} 1440 30 0 0 {name=l14 lab=gnd}
T {replica decoupling} 1470 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=gate}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=trip}
C {lab_pin.sym} 20 260 0 0 {name=l18 lab=gnd}
T {clamps start-up kick} 30 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l19 lab=trip}
C {lab_pin.sym} 340 260 0 0 {name=l20 lab=trip}
C {lab_pin.sym} 380 290 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=gnd}
T {clamps start-up kick} 390 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M5 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l23 lab=first}
C {lab_pin.sym} -20 520 0 0 {name=l24 lab=gate}
C {lab_pin.sym} 20 490 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l26 lab=vdd}
T {gain stage} 30 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l27 lab=first}
C {lab_pin.sym} 340 520 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 380 550 0 0 {name=l29 lab=gnd}
C {lab_pin.sym} 380 520 0 0 {name=l30 lab=gnd}
T {gain stage} 390 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 720 520 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 680 520 0 0 {name=l31 lab=first}
C {lab_pin.sym} 760 520 0 0 {name=l32 lab=out}
T {drives f8 load} 750 570 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=Cwire_inp m=1 value=3f}
C {lab_pin.sym} 0 750 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 0 810 0 0 {name=l34 lab=gnd}
T {floorplan estimate} 30 830 0 0 0.2 0.2 {}
C {capa.sym} 360 780 0 0 {name=Cwire_inn m=1 value=3f}
C {lab_pin.sym} 360 750 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 360 810 0 0 {name=l36 lab=gnd}
T {floorplan estimate} 390 830 0 0 0.2 0.2 {}
C {capa.sym} 720 780 0 0 {name=Cwire_out m=1 value=20f}
C {lab_pin.sym} 720 750 0 0 {name=l37 lab=out}
C {lab_pin.sym} 720 810 0 0 {name=l38 lab=gnd}
T {floorplan estimate} 750 830 0 0 0.2 0.2 {}
