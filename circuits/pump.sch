v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=gnd}
C {iopin.sym} -800 -560 0 0 {name=p3 lab=ipump}
C {ipin.sym} -800 -540 0 0 {name=p4 lab=up}
C {ipin.sym} -800 -520 0 0 {name=p5 lab=dn}
C {ipin.sym} -800 -500 0 0 {name=p6 lab=s0}
C {ipin.sym} -800 -480 0 0 {name=p7 lab=s1}
C {ipin.sym} -800 -460 0 0 {name=p8 lab=s2}
C {ipin.sym} -800 -440 0 0 {name=p9 lab=s3}
C {ipin.sym} -800 -420 0 0 {name=p10 lab=s4}
C {ipin.sym} -800 -400 0 0 {name=p11 lab=hold}
C {iopin.sym} -800 -380 0 0 {name=p12 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPREF l=2u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ipump}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=ipump}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {four units carry 10 ua} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPNB l=2u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=ipump}
C {lab_pin.sym} 320 -570 0 0 {name=l7 lab=vbn0}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vdd}
T {four units, copy} 360 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MNNB l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l9 lab=vbn0}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=vbn0}
C {lab_pin.sym} 620 -570 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 620 -600 0 0 {name=l12 lab=gnd}
T {four nmos units} 660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MPU0 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -440 0 0 {name=l14 lab=gp0}
C {lab_pin.sym} 20 -410 0 0 {name=l15 lab=pu}
C {lab_pin.sym} 20 -440 0 0 {name=l16 lab=vdd}
T {1 x 2.5 ua, long} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MPG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l17 lab=ipump}
C {lab_pin.sym} -20 -280 0 0 {name=l18 lab=sb0}
C {lab_pin.sym} 20 -250 0 0 {name=l19 lab=gp0}
C {lab_pin.sym} 20 -280 0 0 {name=l20 lab=vdd}
T {minimum, no dc current} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPX0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l22 lab=s0}
C {lab_pin.sym} 20 -90 0 0 {name=l23 lab=gp0}
C {lab_pin.sym} 20 -120 0 0 {name=l24 lab=vdd}
T {minimum pull-up} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MND0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l25 lab=pn}
C {lab_pin.sym} -20 40 0 0 {name=l26 lab=gn0}
C {lab_pin.sym} 20 70 0 0 {name=l27 lab=sn0}
C {lab_pin.sym} 20 40 0 0 {name=l28 lab=gnd}
T {1 x 2.5 ua} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 40 0 0 {name=MNS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 10 0 0 {name=l29 lab=sn0}
C {lab_pin.sym} 130 40 0 0 {name=l30 lab=s0}
C {lab_pin.sym} 170 70 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 170 40 0 0 {name=l32 lab=gnd}
T {stack cuts hot leakage} 210 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=s0}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=gn0}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=gnd}
T {minimum, no dc current} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNX0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l37 lab=gn0}
C {lab_pin.sym} -20 360 0 0 {name=l38 lab=sb0}
C {lab_pin.sym} 20 390 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 20 360 0 0 {name=l40 lab=gnd}
T {minimum pull-down} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPIS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=s0}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=sb0}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vdd}
T {minimum inverter} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MNIS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l45 lab=sb0}
C {lab_pin.sym} -20 680 0 0 {name=l46 lab=s0}
C {lab_pin.sym} 20 710 0 0 {name=l47 lab=gnd}
C {lab_pin.sym} 20 680 0 0 {name=l48 lab=gnd}
T {minimum inverter} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=MPU1 l=2u w=20u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 280 -440 0 0 {name=l50 lab=gp1}
C {lab_pin.sym} 320 -410 0 0 {name=l51 lab=pu}
C {lab_pin.sym} 320 -440 0 0 {name=l52 lab=vdd}
T {2 x 2.5 ua, long} 360 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=MPG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l53 lab=ipump}
C {lab_pin.sym} 280 -280 0 0 {name=l54 lab=sb1}
C {lab_pin.sym} 320 -250 0 0 {name=l55 lab=gp1}
C {lab_pin.sym} 320 -280 0 0 {name=l56 lab=vdd}
T {minimum, no dc current} 360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MPX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 280 -120 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 320 -90 0 0 {name=l59 lab=gp1}
C {lab_pin.sym} 320 -120 0 0 {name=l60 lab=vdd}
T {minimum pull-up} 360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MND1 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l61 lab=pn}
C {lab_pin.sym} 280 40 0 0 {name=l62 lab=gn1}
C {lab_pin.sym} 320 70 0 0 {name=l63 lab=sn1}
C {lab_pin.sym} 320 40 0 0 {name=l64 lab=gnd}
T {2 x 2.5 ua} 360 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 40 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 10 0 0 {name=l65 lab=sn1}
C {lab_pin.sym} 430 40 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 470 70 0 0 {name=l67 lab=gnd}
C {lab_pin.sym} 470 40 0 0 {name=l68 lab=gnd}
T {stack cuts hot leakage} 510 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 280 200 0 0 {name=l70 lab=s1}
C {lab_pin.sym} 320 230 0 0 {name=l71 lab=gn1}
C {lab_pin.sym} 320 200 0 0 {name=l72 lab=gnd}
T {minimum, no dc current} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MNX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l73 lab=gn1}
C {lab_pin.sym} 280 360 0 0 {name=l74 lab=sb1}
C {lab_pin.sym} 320 390 0 0 {name=l75 lab=gnd}
C {lab_pin.sym} 320 360 0 0 {name=l76 lab=gnd}
T {minimum pull-down} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MPIS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l78 lab=s1}
C {lab_pin.sym} 320 550 0 0 {name=l79 lab=sb1}
C {lab_pin.sym} 320 520 0 0 {name=l80 lab=vdd}
T {minimum inverter} 360 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=MNIS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 650 0 0 {name=l81 lab=sb1}
C {lab_pin.sym} 280 680 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 320 710 0 0 {name=l83 lab=gnd}
C {lab_pin.sym} 320 680 0 0 {name=l84 lab=gnd}
T {minimum inverter} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=MPU2 l=2u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 580 -440 0 0 {name=l86 lab=gp2}
C {lab_pin.sym} 620 -410 0 0 {name=l87 lab=pu}
C {lab_pin.sym} 620 -440 0 0 {name=l88 lab=vdd}
T {4 x 2.5 ua, long} 660 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 0 {name=MPG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l89 lab=ipump}
C {lab_pin.sym} 580 -280 0 0 {name=l90 lab=sb2}
C {lab_pin.sym} 620 -250 0 0 {name=l91 lab=gp2}
C {lab_pin.sym} 620 -280 0 0 {name=l92 lab=vdd}
T {minimum, no dc current} 660 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MPX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 580 -120 0 0 {name=l94 lab=s2}
C {lab_pin.sym} 620 -90 0 0 {name=l95 lab=gp2}
C {lab_pin.sym} 620 -120 0 0 {name=l96 lab=vdd}
T {minimum pull-up} 660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MND2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l97 lab=pn}
C {lab_pin.sym} 580 40 0 0 {name=l98 lab=gn2}
C {lab_pin.sym} 620 70 0 0 {name=l99 lab=sn2}
C {lab_pin.sym} 620 40 0 0 {name=l100 lab=gnd}
T {4 x 2.5 ua} 660 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 40 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 10 0 0 {name=l101 lab=sn2}
C {lab_pin.sym} 730 40 0 0 {name=l102 lab=s2}
C {lab_pin.sym} 770 70 0 0 {name=l103 lab=gnd}
C {lab_pin.sym} 770 40 0 0 {name=l104 lab=gnd}
T {stack cuts hot leakage} 810 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 580 200 0 0 {name=l106 lab=s2}
C {lab_pin.sym} 620 230 0 0 {name=l107 lab=gn2}
C {lab_pin.sym} 620 200 0 0 {name=l108 lab=gnd}
T {minimum, no dc current} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MNX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l109 lab=gn2}
C {lab_pin.sym} 580 360 0 0 {name=l110 lab=sb2}
C {lab_pin.sym} 620 390 0 0 {name=l111 lab=gnd}
C {lab_pin.sym} 620 360 0 0 {name=l112 lab=gnd}
T {minimum pull-down} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPIS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l114 lab=s2}
C {lab_pin.sym} 620 550 0 0 {name=l115 lab=sb2}
C {lab_pin.sym} 620 520 0 0 {name=l116 lab=vdd}
T {minimum inverter} 660 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=MNIS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 0 {name=l117 lab=sb2}
C {lab_pin.sym} 580 680 0 0 {name=l118 lab=s2}
C {lab_pin.sym} 620 710 0 0 {name=l119 lab=gnd}
C {lab_pin.sym} 620 680 0 0 {name=l120 lab=gnd}
T {minimum inverter} 660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -440 0 0 {name=MPU3 l=2u w=20u ng=4 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 880 -440 0 0 {name=l122 lab=gp3}
C {lab_pin.sym} 920 -410 0 0 {name=l123 lab=pu}
C {lab_pin.sym} 920 -440 0 0 {name=l124 lab=vdd}
T {8 x 2.5 ua, long} 960 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -280 0 0 {name=MPG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 0 {name=l125 lab=ipump}
C {lab_pin.sym} 880 -280 0 0 {name=l126 lab=sb3}
C {lab_pin.sym} 920 -250 0 0 {name=l127 lab=gp3}
C {lab_pin.sym} 920 -280 0 0 {name=l128 lab=vdd}
T {minimum, no dc current} 960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MPX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 880 -120 0 0 {name=l130 lab=s3}
C {lab_pin.sym} 920 -90 0 0 {name=l131 lab=gp3}
C {lab_pin.sym} 920 -120 0 0 {name=l132 lab=vdd}
T {minimum pull-up} 960 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MND3 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 0 {name=l133 lab=pn}
C {lab_pin.sym} 880 40 0 0 {name=l134 lab=gn3}
C {lab_pin.sym} 920 70 0 0 {name=l135 lab=sn3}
C {lab_pin.sym} 920 40 0 0 {name=l136 lab=gnd}
T {8 x 2.5 ua} 960 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 40 0 0 {name=MNS3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 10 0 0 {name=l137 lab=sn3}
C {lab_pin.sym} 1030 40 0 0 {name=l138 lab=s3}
C {lab_pin.sym} 1070 70 0 0 {name=l139 lab=gnd}
C {lab_pin.sym} 1070 40 0 0 {name=l140 lab=gnd}
T {stack cuts hot leakage} 1110 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l141 lab=vbn}
C {lab_pin.sym} 880 200 0 0 {name=l142 lab=s3}
C {lab_pin.sym} 920 230 0 0 {name=l143 lab=gn3}
C {lab_pin.sym} 920 200 0 0 {name=l144 lab=gnd}
T {minimum, no dc current} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MNX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l145 lab=gn3}
C {lab_pin.sym} 880 360 0 0 {name=l146 lab=sb3}
C {lab_pin.sym} 920 390 0 0 {name=l147 lab=gnd}
C {lab_pin.sym} 920 360 0 0 {name=l148 lab=gnd}
T {minimum pull-down} 960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPIS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 880 520 0 0 {name=l150 lab=s3}
C {lab_pin.sym} 920 550 0 0 {name=l151 lab=sb3}
C {lab_pin.sym} 920 520 0 0 {name=l152 lab=vdd}
T {minimum inverter} 960 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 680 0 0 {name=MNIS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 0 {name=l153 lab=sb3}
C {lab_pin.sym} 880 680 0 0 {name=l154 lab=s3}
C {lab_pin.sym} 920 710 0 0 {name=l155 lab=gnd}
C {lab_pin.sym} 920 680 0 0 {name=l156 lab=gnd}
T {minimum inverter} 960 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 0 {name=MPU4 l=2u w=20u ng=4 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1180 -440 0 0 {name=l158 lab=gp4}
C {lab_pin.sym} 1220 -410 0 0 {name=l159 lab=pu}
C {lab_pin.sym} 1220 -440 0 0 {name=l160 lab=vdd}
T {16 x 2.5 ua, long} 1260 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -280 0 0 {name=MPG4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 0 {name=l161 lab=ipump}
C {lab_pin.sym} 1180 -280 0 0 {name=l162 lab=sb4}
C {lab_pin.sym} 1220 -250 0 0 {name=l163 lab=gp4}
C {lab_pin.sym} 1220 -280 0 0 {name=l164 lab=vdd}
T {minimum, no dc current} 1260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=MPX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1180 -120 0 0 {name=l166 lab=s4}
C {lab_pin.sym} 1220 -90 0 0 {name=l167 lab=gp4}
C {lab_pin.sym} 1220 -120 0 0 {name=l168 lab=vdd}
T {minimum pull-up} 1260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MND4 l=2u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 0 {name=l169 lab=pn}
C {lab_pin.sym} 1180 40 0 0 {name=l170 lab=gn4}
C {lab_pin.sym} 1220 70 0 0 {name=l171 lab=sn4}
C {lab_pin.sym} 1220 40 0 0 {name=l172 lab=gnd}
T {16 x 2.5 ua} 1260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 40 0 0 {name=MNS4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 10 0 0 {name=l173 lab=sn4}
C {lab_pin.sym} 1330 40 0 0 {name=l174 lab=s4}
C {lab_pin.sym} 1370 70 0 0 {name=l175 lab=gnd}
C {lab_pin.sym} 1370 40 0 0 {name=l176 lab=gnd}
T {stack cuts hot leakage} 1410 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNG4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l177 lab=vbn}
C {lab_pin.sym} 1180 200 0 0 {name=l178 lab=s4}
C {lab_pin.sym} 1220 230 0 0 {name=l179 lab=gn4}
C {lab_pin.sym} 1220 200 0 0 {name=l180 lab=gnd}
T {minimum, no dc current} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MNX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l181 lab=gn4}
C {lab_pin.sym} 1180 360 0 0 {name=l182 lab=sb4}
C {lab_pin.sym} 1220 390 0 0 {name=l183 lab=gnd}
C {lab_pin.sym} 1220 360 0 0 {name=l184 lab=gnd}
T {minimum pull-down} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MPIS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l186 lab=s4}
C {lab_pin.sym} 1220 550 0 0 {name=l187 lab=sb4}
C {lab_pin.sym} 1220 520 0 0 {name=l188 lab=vdd}
T {minimum inverter} 1260 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 680 0 0 {name=MNIS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 650 0 0 {name=l189 lab=sb4}
C {lab_pin.sym} 1180 680 0 0 {name=l190 lab=s4}
C {lab_pin.sym} 1220 710 0 0 {name=l191 lab=gnd}
C {lab_pin.sym} 1220 680 0 0 {name=l192 lab=gnd}
T {minimum inverter} 1260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPSO l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l193 lab=pu}
C {lab_pin.sym} -20 840 0 0 {name=l194 lab=gupo}
C {lab_pin.sym} 20 870 0 0 {name=l195 lab=out}
C {lab_pin.sym} 20 840 0 0 {name=l196 lab=vdd}
T {pmos half, high out} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNSOU l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l197 lab=pu}
C {lab_pin.sym} -20 1000 0 0 {name=l198 lab=gupd}
C {lab_pin.sym} 20 1030 0 0 {name=l199 lab=out}
C {lab_pin.sym} 20 1000 0 0 {name=l200 lab=gnd}
T {nmos half, low out} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 840 0 0 {name=MPSD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 0 {name=l201 lab=pu}
C {lab_pin.sym} 280 840 0 0 {name=l202 lab=gupd}
C {lab_pin.sym} 320 870 0 0 {name=l203 lab=dummy}
C {lab_pin.sym} 320 840 0 0 {name=l204 lab=vdd}
T {same as out switch} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNSDU l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l205 lab=pu}
C {lab_pin.sym} 280 1000 0 0 {name=l206 lab=gupo}
C {lab_pin.sym} 320 1030 0 0 {name=l207 lab=dummy}
C {lab_pin.sym} 320 1000 0 0 {name=l208 lab=gnd}
T {same as out switch} 360 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 840 0 0 {name=MNSO l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 810 0 0 {name=l209 lab=out}
C {lab_pin.sym} 580 840 0 0 {name=l210 lab=gdno}
C {lab_pin.sym} 620 870 0 0 {name=l211 lab=pn}
C {lab_pin.sym} 620 840 0 0 {name=l212 lab=gnd}
T {nmos half, low out} 660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPSOD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l213 lab=out}
C {lab_pin.sym} 580 1000 0 0 {name=l214 lab=gdnd}
C {lab_pin.sym} 620 1030 0 0 {name=l215 lab=pn}
C {lab_pin.sym} 620 1000 0 0 {name=l216 lab=vdd}
T {pmos half, high out} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 840 0 0 {name=MNSD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l217 lab=dummy}
C {lab_pin.sym} 880 840 0 0 {name=l218 lab=gdnd}
C {lab_pin.sym} 920 870 0 0 {name=l219 lab=pn}
C {lab_pin.sym} 920 840 0 0 {name=l220 lab=gnd}
T {same as out switch} 960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPSDD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l221 lab=dummy}
C {lab_pin.sym} 880 1000 0 0 {name=l222 lab=gdno}
C {lab_pin.sym} 920 1030 0 0 {name=l223 lab=pn}
C {lab_pin.sym} 920 1000 0 0 {name=l224 lab=vdd}
T {same as out switch} 960 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 840 0 0 {name=CDUM model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 1200 810 0 0 {name=l225 lab=dummy}
C {lab_pin.sym} 1200 870 0 0 {name=l226 lab=gnd}
T {1.2 pf reservoir} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MPIH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} -20 1160 0 0 {name=l228 lab=hold}
C {lab_pin.sym} 20 1190 0 0 {name=l229 lab=holdb}
C {lab_pin.sym} 20 1160 0 0 {name=l230 lab=vdd}
T {minimum inverter} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNIH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l231 lab=holdb}
C {lab_pin.sym} -20 1320 0 0 {name=l232 lab=hold}
C {lab_pin.sym} 20 1350 0 0 {name=l233 lab=gnd}
C {lab_pin.sym} 20 1320 0 0 {name=l234 lab=gnd}
T {minimum inverter} 60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1160 0 0 {name=MPNup1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 280 1160 0 0 {name=l236 lab=up}
C {lab_pin.sym} 320 1190 0 0 {name=l237 lab=upn}
C {lab_pin.sym} 320 1160 0 0 {name=l238 lab=vdd}
T {drives inverter and gate} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1160 0 0 {name=MPNup2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 580 1160 0 0 {name=l240 lab=holdb}
C {lab_pin.sym} 620 1190 0 0 {name=l241 lab=upn}
C {lab_pin.sym} 620 1160 0 0 {name=l242 lab=vdd}
T {drives inverter and gate} 660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MNNup1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 0 {name=l243 lab=upn}
C {lab_pin.sym} 280 1320 0 0 {name=l244 lab=up}
C {lab_pin.sym} 320 1350 0 0 {name=l245 lab=xu}
C {lab_pin.sym} 320 1320 0 0 {name=l246 lab=gnd}
T {drives inverter and gate} 360 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MNNup2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 0 {name=l247 lab=xu}
C {lab_pin.sym} 580 1320 0 0 {name=l248 lab=holdb}
C {lab_pin.sym} 620 1350 0 0 {name=l249 lab=gnd}
C {lab_pin.sym} 620 1320 0 0 {name=l250 lab=gnd}
T {drives inverter and gate} 660 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1160 0 0 {name=MPIup l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 880 1160 0 0 {name=l252 lab=upn}
C {lab_pin.sym} 920 1190 0 0 {name=l253 lab=gupd}
C {lab_pin.sym} 920 1160 0 0 {name=l254 lab=vdd}
T {drives 11 um of gate} 960 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=MNIup l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {name=l255 lab=gupd}
C {lab_pin.sym} 880 1320 0 0 {name=l256 lab=upn}
C {lab_pin.sym} 920 1350 0 0 {name=l257 lab=gnd}
C {lab_pin.sym} 920 1320 0 0 {name=l258 lab=gnd}
T {drives 11 um of gate} 960 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=MNTup l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 0 {name=l259 lab=upn}
C {lab_pin.sym} 1180 1160 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 1220 1190 0 0 {name=l261 lab=gupo}
C {lab_pin.sym} 1220 1160 0 0 {name=l262 lab=gnd}
T {matches inverter delay} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=MPTup l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 0 {name=l263 lab=upn}
C {lab_pin.sym} 1180 1320 0 0 {name=l264 lab=gnd}
C {lab_pin.sym} 1220 1350 0 0 {name=l265 lab=gupo}
C {lab_pin.sym} 1220 1320 0 0 {name=l266 lab=vdd}
T {matches inverter delay} 1260 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1160 0 0 {name=MPNdn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1480 1160 0 0 {name=l268 lab=dn}
C {lab_pin.sym} 1520 1190 0 0 {name=l269 lab=dnn}
C {lab_pin.sym} 1520 1160 0 0 {name=l270 lab=vdd}
T {drives inverter and gate} 1560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1160 0 0 {name=MPNdn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1780 1160 0 0 {name=l272 lab=holdb}
C {lab_pin.sym} 1820 1190 0 0 {name=l273 lab=dnn}
C {lab_pin.sym} 1820 1160 0 0 {name=l274 lab=vdd}
T {drives inverter and gate} 1860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1320 0 0 {name=MNNdn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l275 lab=dnn}
C {lab_pin.sym} 1480 1320 0 0 {name=l276 lab=dn}
C {lab_pin.sym} 1520 1350 0 0 {name=l277 lab=xd}
C {lab_pin.sym} 1520 1320 0 0 {name=l278 lab=gnd}
T {drives inverter and gate} 1560 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MNNdn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l279 lab=xd}
C {lab_pin.sym} 1780 1320 0 0 {name=l280 lab=holdb}
C {lab_pin.sym} 1820 1350 0 0 {name=l281 lab=gnd}
C {lab_pin.sym} 1820 1320 0 0 {name=l282 lab=gnd}
T {drives inverter and gate} 1860 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1160 0 0 {name=MPIdn l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 2080 1160 0 0 {name=l284 lab=dnn}
C {lab_pin.sym} 2120 1190 0 0 {name=l285 lab=gdno}
C {lab_pin.sym} 2120 1160 0 0 {name=l286 lab=vdd}
T {drives 11 um of gate} 2160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1320 0 0 {name=MNIdn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 0 {name=l287 lab=gdno}
C {lab_pin.sym} 2080 1320 0 0 {name=l288 lab=dnn}
C {lab_pin.sym} 2120 1350 0 0 {name=l289 lab=gnd}
C {lab_pin.sym} 2120 1320 0 0 {name=l290 lab=gnd}
T {drives 11 um of gate} 2160 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1160 0 0 {name=MNTdn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1130 0 0 {name=l291 lab=dnn}
C {lab_pin.sym} 2380 1160 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 2420 1190 0 0 {name=l293 lab=gdnd}
C {lab_pin.sym} 2420 1160 0 0 {name=l294 lab=gnd}
T {matches inverter delay} 2460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1320 0 0 {name=MPTdn l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 0 {name=l295 lab=dnn}
C {lab_pin.sym} 2380 1320 0 0 {name=l296 lab=gnd}
C {lab_pin.sym} 2420 1350 0 0 {name=l297 lab=gdnd}
C {lab_pin.sym} 2420 1320 0 0 {name=l298 lab=vdd}
T {matches inverter delay} 2460 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=MPR l=2u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} -20 1480 0 0 {name=l300 lab=ipump}
C {lab_pin.sym} 20 1510 0 0 {name=l301 lab=rp}
C {lab_pin.sym} 20 1480 0 0 {name=l302 lab=vdd}
T {four units, as up} 60 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1480 0 0 {name=MPRSU l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1450 0 0 {name=l303 lab=rp}
C {lab_pin.sym} 280 1480 0 0 {name=l304 lab=gnd}
C {lab_pin.sym} 320 1510 0 0 {name=l305 lab=rep}
C {lab_pin.sym} 320 1480 0 0 {name=l306 lab=vdd}
T {scaled to s = 12} 360 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1640 0 0 {name=MNRSU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1610 0 0 {name=l307 lab=rp}
C {lab_pin.sym} 280 1640 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} 320 1670 0 0 {name=l309 lab=rep}
C {lab_pin.sym} 320 1640 0 0 {name=l310 lab=gnd}
T {scaled to s = 12} 360 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1480 0 0 {name=MNRSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1450 0 0 {name=l311 lab=rep}
C {lab_pin.sym} 580 1480 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 620 1510 0 0 {name=l313 lab=rn}
C {lab_pin.sym} 620 1480 0 0 {name=l314 lab=gnd}
T {scaled to s = 12} 660 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1640 0 0 {name=MPRSD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1610 0 0 {name=l315 lab=rep}
C {lab_pin.sym} 580 1640 0 0 {name=l316 lab=gnd}
C {lab_pin.sym} 620 1670 0 0 {name=l317 lab=rn}
C {lab_pin.sym} 620 1640 0 0 {name=l318 lab=vdd}
T {scaled to s = 12} 660 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1480 0 0 {name=MNR l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1450 0 0 {name=l319 lab=rn}
C {lab_pin.sym} 880 1480 0 0 {name=l320 lab=vbn}
C {lab_pin.sym} 920 1510 0 0 {name=l321 lab=srn}
C {lab_pin.sym} 920 1480 0 0 {name=l322 lab=gnd}
T {four nmos units} 960 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1640 0 0 {name=MNRS l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1610 0 0 {name=l323 lab=srn}
C {lab_pin.sym} 880 1640 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} 920 1670 0 0 {name=l325 lab=gnd}
C {lab_pin.sym} 920 1640 0 0 {name=l326 lab=gnd}
T {as unit stack} 960 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1480 0 0 {name=CREP model=cap_cmim w=26u l=26u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 1450 0 0 {name=l327 lab=rep}
C {lab_pin.sym} 1200 1510 0 0 {name=l328 lab=gnd}
T {4 pf dominant pole} 1240 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1480 0 0 {name=MPVB l=2u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1450 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1480 1480 0 0 {name=l330 lab=ipump}
C {lab_pin.sym} 1520 1510 0 0 {name=l331 lab=vbn}
C {lab_pin.sym} 1520 1480 0 0 {name=l332 lab=vdd}
T {four units, 10 ua} 1560 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1480 0 0 {name=MNVB l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1450 0 0 {name=l333 lab=vbn}
C {lab_pin.sym} 1780 1480 0 0 {name=l334 lab=vbn}
C {lab_pin.sym} 1820 1510 0 0 {name=l335 lab=gnd}
C {lab_pin.sym} 1820 1480 0 0 {name=l336 lab=gnd}
T {four nmos units} 1860 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1480 0 0 {name=CVBN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1450 0 0 {name=l337 lab=vbn}
C {lab_pin.sym} 2100 1510 0 0 {name=l338 lab=gnd}
T {1 pf on vbn} 2140 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1480 0 0 {name=CVBP model=cap_cmim w=26u l=26u m=4 spiceprefix=X}
C {lab_pin.sym} 2400 1450 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 2400 1510 0 0 {name=l340 lab=ipump}
T {4 pf on ipump} 2440 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNA1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l341 lab=na1}
C {lab_pin.sym} -20 1800 0 0 {name=l342 lab=out}
C {lab_pin.sym} 20 1830 0 0 {name=l343 lab=nta}
C {lab_pin.sym} 20 1800 0 0 {name=l344 lab=gnd}
T {weak inversion pair} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MNA2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l345 lab=dummy}
C {lab_pin.sym} 280 1800 0 0 {name=l346 lab=dummy}
C {lab_pin.sym} 320 1830 0 0 {name=l347 lab=nta}
C {lab_pin.sym} 320 1800 0 0 {name=l348 lab=gnd}
T {weak inversion pair} 360 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNAT l=2u w=2u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l349 lab=nta}
C {lab_pin.sym} 580 1800 0 0 {name=l350 lab=vbn0}
C {lab_pin.sym} 620 1830 0 0 {name=l351 lab=gnd}
C {lab_pin.sym} 620 1800 0 0 {name=l352 lab=gnd}
T {sources and sinks icp} 660 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MPA3 l=1u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l354 lab=na1}
C {lab_pin.sym} 920 1830 0 0 {name=l355 lab=na1}
C {lab_pin.sym} 920 1800 0 0 {name=l356 lab=vdd}
T {wide, low vsg} 960 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPA4 l=1u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l358 lab=na1}
C {lab_pin.sym} 1220 1830 0 0 {name=l359 lab=dummy}
C {lab_pin.sym} 1220 1800 0 0 {name=l360 lab=vdd}
T {wide, low vsg} 1260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1960 0 0 {name=MPA1 l=0.5u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l361 lab=pta}
C {lab_pin.sym} -20 1960 0 0 {name=l362 lab=out}
C {lab_pin.sym} 20 1990 0 0 {name=l363 lab=pa1}
C {lab_pin.sym} 20 1960 0 0 {name=l364 lab=vdd}
T {weak inversion pair} 60 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1960 0 0 {name=MPA2 l=0.5u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1930 0 0 {name=l365 lab=pta}
C {lab_pin.sym} 280 1960 0 0 {name=l366 lab=dummy}
C {lab_pin.sym} 320 1990 0 0 {name=l367 lab=dummy}
C {lab_pin.sym} 320 1960 0 0 {name=l368 lab=vdd}
T {weak inversion pair} 360 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1960 0 0 {name=MPAT l=1u w=10u ng=2 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1930 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 580 1960 0 0 {name=l370 lab=ipump}
C {lab_pin.sym} 620 1990 0 0 {name=l371 lab=pta}
C {lab_pin.sym} 620 1960 0 0 {name=l372 lab=vdd}
T {short units, 55 ua} 660 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1960 0 0 {name=MNA3 l=1u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1930 0 0 {name=l373 lab=pa1}
C {lab_pin.sym} 880 1960 0 0 {name=l374 lab=pa1}
C {lab_pin.sym} 920 1990 0 0 {name=l375 lab=gnd}
C {lab_pin.sym} 920 1960 0 0 {name=l376 lab=gnd}
T {wide, low vgs} 960 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1960 0 0 {name=MNA4 l=1u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1930 0 0 {name=l377 lab=dummy}
C {lab_pin.sym} 1180 1960 0 0 {name=l378 lab=pa1}
C {lab_pin.sym} 1220 1990 0 0 {name=l379 lab=gnd}
C {lab_pin.sym} 1220 1960 0 0 {name=l380 lab=gnd}
T {wide, low vgs} 1260 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MNF l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 0 {name=l381 lab=out}
C {lab_pin.sym} -20 2120 0 0 {name=l382 lab=vdd}
C {lab_pin.sym} 20 2150 0 0 {name=l383 lab=outf}
C {lab_pin.sym} 20 2120 0 0 {name=l384 lab=gnd}
T {long, about 100 kohm} 60 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2120 0 0 {name=MPF l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2090 0 0 {name=l385 lab=out}
C {lab_pin.sym} 280 2120 0 0 {name=l386 lab=gnd}
C {lab_pin.sym} 320 2150 0 0 {name=l387 lab=outf}
C {lab_pin.sym} 320 2120 0 0 {name=l388 lab=vdd}
T {wider, weaker pmos} 360 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2120 0 0 {name=CF model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2090 0 0 {name=l389 lab=outf}
C {lab_pin.sym} 600 2150 0 0 {name=l390 lab=gnd}
T {0.5 pf, tens of ns} 640 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MNB1 l=1u w=32u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l391 lab=nb1}
C {lab_pin.sym} -20 2280 0 0 {name=l392 lab=rep}
C {lab_pin.sym} 20 2310 0 0 {name=l393 lab=ntb}
C {lab_pin.sym} 20 2280 0 0 {name=l394 lab=gnd}
T {weak inversion pair} 60 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2280 0 0 {name=MNB2 l=1u w=32u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2250 0 0 {name=l395 lab=nb2}
C {lab_pin.sym} 280 2280 0 0 {name=l396 lab=outf}
C {lab_pin.sym} 320 2310 0 0 {name=l397 lab=ntb}
C {lab_pin.sym} 320 2280 0 0 {name=l398 lab=gnd}
T {weak inversion pair} 360 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2280 0 0 {name=MNBT l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2250 0 0 {name=l399 lab=ntb}
C {lab_pin.sym} 580 2280 0 0 {name=l400 lab=vbn0}
C {lab_pin.sym} 620 2310 0 0 {name=l401 lab=gnd}
C {lab_pin.sym} 620 2280 0 0 {name=l402 lab=gnd}
T {nmos pair tail} 660 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2280 0 0 {name=MPB3 l=1u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2250 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 880 2280 0 0 {name=l404 lab=nb1}
C {lab_pin.sym} 920 2310 0 0 {name=l405 lab=nb1}
C {lab_pin.sym} 920 2280 0 0 {name=l406 lab=vdd}
T {unity mirror} 960 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2280 0 0 {name=MPB4 l=1u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2250 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1180 2280 0 0 {name=l408 lab=nb1}
C {lab_pin.sym} 1220 2310 0 0 {name=l409 lab=vbn}
C {lab_pin.sym} 1220 2280 0 0 {name=l410 lab=vdd}
T {unity mirror} 1260 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2280 0 0 {name=MPB5 l=1u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2250 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 1480 2280 0 0 {name=l412 lab=nb2}
C {lab_pin.sym} 1520 2310 0 0 {name=l413 lab=nb2}
C {lab_pin.sym} 1520 2280 0 0 {name=l414 lab=vdd}
T {unity mirror} 1560 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2280 0 0 {name=MPB6 l=1u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2250 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 1780 2280 0 0 {name=l416 lab=nb2}
C {lab_pin.sym} 1820 2310 0 0 {name=l417 lab=nb3}
C {lab_pin.sym} 1820 2280 0 0 {name=l418 lab=vdd}
T {unity mirror} 1860 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2280 0 0 {name=MNB7 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2250 0 0 {name=l419 lab=nb3}
C {lab_pin.sym} 2080 2280 0 0 {name=l420 lab=nb3}
C {lab_pin.sym} 2120 2310 0 0 {name=l421 lab=gnd}
C {lab_pin.sym} 2120 2280 0 0 {name=l422 lab=gnd}
T {unity mirror} 2160 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2280 0 0 {name=MNB8 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2250 0 0 {name=l423 lab=vbn}
C {lab_pin.sym} 2380 2280 0 0 {name=l424 lab=nb3}
C {lab_pin.sym} 2420 2310 0 0 {name=l425 lab=gnd}
C {lab_pin.sym} 2420 2280 0 0 {name=l426 lab=gnd}
T {unity mirror} 2460 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2440 0 0 {name=MPB1 l=1u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 0 {name=l427 lab=ptb}
C {lab_pin.sym} -20 2440 0 0 {name=l428 lab=rep}
C {lab_pin.sym} 20 2470 0 0 {name=l429 lab=pb1}
C {lab_pin.sym} 20 2440 0 0 {name=l430 lab=vdd}
T {weak inversion pair} 60 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2440 0 0 {name=MPB2 l=1u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2410 0 0 {name=l431 lab=ptb}
C {lab_pin.sym} 280 2440 0 0 {name=l432 lab=outf}
C {lab_pin.sym} 320 2470 0 0 {name=l433 lab=pb2}
C {lab_pin.sym} 320 2440 0 0 {name=l434 lab=vdd}
T {weak inversion pair} 360 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2440 0 0 {name=MPBT l=1u w=10u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2410 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 580 2440 0 0 {name=l436 lab=ipump}
C {lab_pin.sym} 620 2470 0 0 {name=l437 lab=ptb}
C {lab_pin.sym} 620 2440 0 0 {name=l438 lab=vdd}
T {short units, 10 ua} 660 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2440 0 0 {name=MNB3 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2410 0 0 {name=l439 lab=pb1}
C {lab_pin.sym} 880 2440 0 0 {name=l440 lab=pb1}
C {lab_pin.sym} 920 2470 0 0 {name=l441 lab=gnd}
C {lab_pin.sym} 920 2440 0 0 {name=l442 lab=gnd}
T {unity mirror} 960 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2440 0 0 {name=MNB4 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2410 0 0 {name=l443 lab=vbn}
C {lab_pin.sym} 1180 2440 0 0 {name=l444 lab=pb1}
C {lab_pin.sym} 1220 2470 0 0 {name=l445 lab=gnd}
C {lab_pin.sym} 1220 2440 0 0 {name=l446 lab=gnd}
T {unity mirror} 1260 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2440 0 0 {name=MNB5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2410 0 0 {name=l447 lab=pb2}
C {lab_pin.sym} 1480 2440 0 0 {name=l448 lab=pb2}
C {lab_pin.sym} 1520 2470 0 0 {name=l449 lab=gnd}
C {lab_pin.sym} 1520 2440 0 0 {name=l450 lab=gnd}
T {unity mirror} 1560 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2440 0 0 {name=MNB6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2410 0 0 {name=l451 lab=pb3}
C {lab_pin.sym} 1780 2440 0 0 {name=l452 lab=pb2}
C {lab_pin.sym} 1820 2470 0 0 {name=l453 lab=gnd}
C {lab_pin.sym} 1820 2440 0 0 {name=l454 lab=gnd}
T {unity mirror} 1860 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2440 0 0 {name=MPB7 l=1u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2410 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 2080 2440 0 0 {name=l456 lab=pb3}
C {lab_pin.sym} 2120 2470 0 0 {name=l457 lab=pb3}
C {lab_pin.sym} 2120 2440 0 0 {name=l458 lab=vdd}
T {unity mirror} 2160 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2440 0 0 {name=MPB8 l=1u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2410 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 2380 2440 0 0 {name=l460 lab=pb3}
C {lab_pin.sym} 2420 2470 0 0 {name=l461 lab=vbn}
C {lab_pin.sym} 2420 2440 0 0 {name=l462 lab=vdd}
T {unity mirror} 2460 2420 0 0 0.2 0.2 {}
