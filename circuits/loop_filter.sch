v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=gnd}
C {iopin.sym} -800 -560 0 0 {name=p3 lab=ihold}
C {ipin.sym} -800 -540 0 0 {name=p4 lab=hold}
C {ipin.sym} -800 -520 0 0 {name=p5 lab=edge}
C {ipin.sym} -800 -500 0 0 {name=p6 lab=high}
C {iopin.sym} -800 -480 0 0 {name=p7 lab=out}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R1 w=1u l=55u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=out}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=zero}
T {14 kohm, zero near 0.45 mhz with c1} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=C1 model=cap_cmim w=32.4u l=32.4u m=16 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 300 -570 0 0 {name=l4 lab=gnd}
T {25 pf, about 24 times the ring's 0.9 to 1 pf on out} 340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=C2 model=cap_cmim w=3.6u l=3.6u m=5 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l5 lab=out}
C {lab_pin.sym} 600 -570 0 0 {name=l6 lab=gnd}
T {100 ff, the ring adds 0.8 to 1 pf} 640 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -600 0 0 {name=RL3 w=1u l=23.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -630 0 0 {name=l7 lab=ihold}
C {lab_pin.sym} 900 -570 0 0 {name=l8 lab=tap6}
T {6 kohm, 0.3 v at 50 ua} 940 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=RL2 w=1u l=23.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -630 0 0 {name=l9 lab=tap6}
C {lab_pin.sym} 1200 -570 0 0 {name=l10 lab=tap3}
T {6 kohm, 0.3 v at 50 ua} 1240 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -600 0 0 {name=RL1 w=1u l=23.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -630 0 0 {name=l11 lab=tap3}
C {lab_pin.sym} 1500 -570 0 0 {name=l12 lab=gnd}
T {6 kohm, 0.3 v at 50 ua} 1540 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MPIHOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 0 {name=l13 lab=holdb}
C {lab_pin.sym} 1780 -600 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 1820 -570 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1820 -600 0 0 {name=l16 lab=vdd}
T {minimum inverter} 1840 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MNIHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l17 lab=holdb}
C {lab_pin.sym} 2080 -600 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 2120 -570 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 2120 -600 0 0 {name=l20 lab=gnd}
T {minimum inverter} 2140 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MPIEDGE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l21 lab=edgeb}
C {lab_pin.sym} -20 -440 0 0 {name=l22 lab=edge}
C {lab_pin.sym} 20 -410 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -440 0 0 {name=l24 lab=vdd}
T {minimum inverter} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -440 0 0 {name=MNIEDGE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l25 lab=edgeb}
C {lab_pin.sym} 280 -440 0 0 {name=l26 lab=edge}
C {lab_pin.sym} 320 -410 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 320 -440 0 0 {name=l28 lab=gnd}
T {minimum inverter} 340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=MPIHIGH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l29 lab=highb}
C {lab_pin.sym} 580 -440 0 0 {name=l30 lab=high}
C {lab_pin.sym} 620 -410 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 -440 0 0 {name=l32 lab=vdd}
T {minimum inverter} 640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -440 0 0 {name=MNIHIGH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -470 0 0 {name=l33 lab=highb}
C {lab_pin.sym} 880 -440 0 0 {name=l34 lab=high}
C {lab_pin.sym} 920 -410 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 920 -440 0 0 {name=l36 lab=gnd}
T {minimum inverter} 940 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=MNSH9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 0 {name=l37 lab=ihold}
C {lab_pin.sym} 1180 -440 0 0 {name=l38 lab=high}
C {lab_pin.sym} 1220 -410 0 0 {name=l39 lab=upper}
C {lab_pin.sym} 1220 -440 0 0 {name=l40 lab=gnd}
T {gate load only} 1240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -440 0 0 {name=MPSH9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 0 {name=l41 lab=ihold}
C {lab_pin.sym} 1480 -440 0 0 {name=l42 lab=highb}
C {lab_pin.sym} 1520 -410 0 0 {name=l43 lab=upper}
C {lab_pin.sym} 1520 -440 0 0 {name=l44 lab=vdd}
T {gate load only} 1540 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -440 0 0 {name=MNSH3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 0 {name=l45 lab=tap3}
C {lab_pin.sym} 1780 -440 0 0 {name=l46 lab=highb}
C {lab_pin.sym} 1820 -410 0 0 {name=l47 lab=upper}
C {lab_pin.sym} 1820 -440 0 0 {name=l48 lab=gnd}
T {gate load only} 1840 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -440 0 0 {name=MPSH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 0 {name=l49 lab=tap3}
C {lab_pin.sym} 2080 -440 0 0 {name=l50 lab=high}
C {lab_pin.sym} 2120 -410 0 0 {name=l51 lab=upper}
C {lab_pin.sym} 2120 -440 0 0 {name=l52 lab=vdd}
T {gate load only} 2140 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MNSEH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l53 lab=upper}
C {lab_pin.sym} -20 -280 0 0 {name=l54 lab=edge}
C {lab_pin.sym} 20 -250 0 0 {name=l55 lab=level}
C {lab_pin.sym} 20 -280 0 0 {name=l56 lab=gnd}
T {gate load only} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=MPSEH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l57 lab=upper}
C {lab_pin.sym} 280 -280 0 0 {name=l58 lab=edgeb}
C {lab_pin.sym} 320 -250 0 0 {name=l59 lab=level}
C {lab_pin.sym} 320 -280 0 0 {name=l60 lab=vdd}
T {gate load only} 340 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=MNSE6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l61 lab=tap6}
C {lab_pin.sym} 580 -280 0 0 {name=l62 lab=edgeb}
C {lab_pin.sym} 620 -250 0 0 {name=l63 lab=level}
C {lab_pin.sym} 620 -280 0 0 {name=l64 lab=gnd}
T {gate load only} 640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -280 0 0 {name=MPSE6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 0 {name=l65 lab=tap6}
C {lab_pin.sym} 880 -280 0 0 {name=l66 lab=edge}
C {lab_pin.sym} 920 -250 0 0 {name=l67 lab=level}
C {lab_pin.sym} 920 -280 0 0 {name=l68 lab=vdd}
T {gate load only} 940 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -280 0 0 {name=MPBE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 0 {name=l69 lab=rb}
C {lab_pin.sym} 1180 -280 0 0 {name=l70 lab=holdb}
C {lab_pin.sym} 1220 -250 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 -280 0 0 {name=l72 lab=vdd}
T {enable} 1240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -280 0 0 {name=RB w=1u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -310 0 0 {name=l73 lab=rb}
C {lab_pin.sym} 1500 -250 0 0 {name=l74 lab=nb}
T {about 60 ua at typical} 1540 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -280 0 0 {name=MNBD l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 0 {name=l75 lab=nb}
C {lab_pin.sym} 1780 -280 0 0 {name=l76 lab=nb}
C {lab_pin.sym} 1820 -250 0 0 {name=l77 lab=gnd}
C {lab_pin.sym} 1820 -280 0 0 {name=l78 lab=gnd}
T {tail reference} 1840 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -280 0 0 {name=MNBO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -310 0 0 {name=l79 lab=nb}
C {lab_pin.sym} 2080 -280 0 0 {name=l80 lab=holdb}
C {lab_pin.sym} 2120 -250 0 0 {name=l81 lab=gnd}
C {lab_pin.sym} 2120 -280 0 0 {name=l82 lab=gnd}
T {tails off when released} 2140 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNBP l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l83 lab=pb}
C {lab_pin.sym} -20 -120 0 0 {name=l84 lab=nb}
C {lab_pin.sym} 20 -90 0 0 {name=l85 lab=gnd}
C {lab_pin.sym} 20 -120 0 0 {name=l86 lab=gnd}
T {copy for the p tail} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MPBD l=1u w=8u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l87 lab=pb}
C {lab_pin.sym} 280 -120 0 0 {name=l88 lab=pb}
C {lab_pin.sym} 320 -90 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l90 lab=vdd}
T {p tail reference} 340 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MPBO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l91 lab=pb}
C {lab_pin.sym} 580 -120 0 0 {name=l92 lab=hold}
C {lab_pin.sym} 620 -90 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 620 -120 0 0 {name=l94 lab=vdd}
T {tails off when released} 640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=MNA1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l95 lab=na}
C {lab_pin.sym} 880 -120 0 0 {name=l96 lab=level}
C {lab_pin.sym} 920 -90 0 0 {name=l97 lab=ntail}
C {lab_pin.sym} 920 -120 0 0 {name=l98 lab=gnd}
T {n pair, works at 0.6 and 0.9 v} 940 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MNA2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 0 {name=l99 lab=bus}
C {lab_pin.sym} 1180 -120 0 0 {name=l100 lab=bus}
C {lab_pin.sym} 1220 -90 0 0 {name=l101 lab=ntail}
C {lab_pin.sym} 1220 -120 0 0 {name=l102 lab=gnd}
T {n pair, follower input} 1240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -120 0 0 {name=MNAT l=1u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -150 0 0 {name=l103 lab=ntail}
C {lab_pin.sym} 1480 -120 0 0 {name=l104 lab=nb}
C {lab_pin.sym} 1520 -90 0 0 {name=l105 lab=gnd}
C {lab_pin.sym} 1520 -120 0 0 {name=l106 lab=gnd}
T {slew current for 25 pf of c1} 1540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -120 0 0 {name=MPA3 l=0.5u w=20u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 0 {name=l107 lab=na}
C {lab_pin.sym} 1780 -120 0 0 {name=l108 lab=na}
C {lab_pin.sym} 1820 -90 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1820 -120 0 0 {name=l110 lab=vdd}
T {mirror} 1840 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -120 0 0 {name=MPA4 l=0.5u w=20u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 0 {name=l111 lab=bus}
C {lab_pin.sym} 2080 -120 0 0 {name=l112 lab=na}
C {lab_pin.sym} 2120 -90 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2120 -120 0 0 {name=l114 lab=vdd}
T {mirror} 2140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MPA1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l115 lab=pa}
C {lab_pin.sym} -20 40 0 0 {name=l116 lab=level}
C {lab_pin.sym} 20 70 0 0 {name=l117 lab=ptail}
C {lab_pin.sym} 20 40 0 0 {name=l118 lab=vdd}
T {p pair, works at 0.3 and 0.6 v} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=MPA2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l119 lab=bus}
C {lab_pin.sym} 280 40 0 0 {name=l120 lab=bus}
C {lab_pin.sym} 320 70 0 0 {name=l121 lab=ptail}
C {lab_pin.sym} 320 40 0 0 {name=l122 lab=vdd}
T {p pair, follower input} 340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=MPAT l=1u w=8u ng=2 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l123 lab=ptail}
C {lab_pin.sym} 580 40 0 0 {name=l124 lab=pb}
C {lab_pin.sym} 620 70 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 620 40 0 0 {name=l126 lab=vdd}
T {slew current for 25 pf of c1} 640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MNA3 l=0.5u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 0 {name=l127 lab=pa}
C {lab_pin.sym} 880 40 0 0 {name=l128 lab=pa}
C {lab_pin.sym} 920 70 0 0 {name=l129 lab=gnd}
C {lab_pin.sym} 920 40 0 0 {name=l130 lab=gnd}
T {mirror} 940 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MNA4 l=0.5u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 0 {name=l131 lab=bus}
C {lab_pin.sym} 1180 40 0 0 {name=l132 lab=pa}
C {lab_pin.sym} 1220 70 0 0 {name=l133 lab=gnd}
C {lab_pin.sym} 1220 40 0 0 {name=l134 lab=gnd}
T {mirror} 1240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MNSO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l135 lab=bus}
C {lab_pin.sym} 1480 40 0 0 {name=l136 lab=hold}
C {lab_pin.sym} 1520 70 0 0 {name=l137 lab=out}
C {lab_pin.sym} 1520 40 0 0 {name=l138 lab=gnd}
T {small, lands on c2} 1540 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 40 0 0 {name=MPSO l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 10 0 0 {name=l139 lab=bus}
C {lab_pin.sym} 1780 40 0 0 {name=l140 lab=holdb}
C {lab_pin.sym} 1820 70 0 0 {name=l141 lab=out}
C {lab_pin.sym} 1820 40 0 0 {name=l142 lab=vdd}
T {small, lands on c2} 1840 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=MNSZ l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 10 0 0 {name=l143 lab=bus}
C {lab_pin.sym} 2080 40 0 0 {name=l144 lab=hold}
C {lab_pin.sym} 2120 70 0 0 {name=l145 lab=zero}
C {lab_pin.sym} 2120 40 0 0 {name=l146 lab=gnd}
T {c1 without r1} 2140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPSZ l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l147 lab=bus}
C {lab_pin.sym} -20 200 0 0 {name=l148 lab=holdb}
C {lab_pin.sym} 20 230 0 0 {name=l149 lab=zero}
C {lab_pin.sym} 20 200 0 0 {name=l150 lab=vdd}
T {c1 without r1} 40 180 0 0 0.2 0.2 {}
