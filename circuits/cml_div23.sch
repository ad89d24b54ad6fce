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
C {ipin.sym} -400 160 0 0 {name=p5 lab=clkp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=clkn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=modinp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=modinn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=p}
C {ipin.sym} -400 360 0 0 {name=p10 lab=force2}
C {opin.sym} -400 400 0 0 {name=p11 lab=outp}
C {opin.sym} -400 440 0 0 {name=p12 lab=outn}
C {opin.sym} -400 480 0 0 {name=p13 lab=modoutp}
C {opin.sym} -400 520 0 0 {name=p14 lab=modoutn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=shiftp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {clock follower} 30 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=clkn}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=shiftn}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=gnd}
T {clock follower} 390 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M1 l=1u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=shiftp}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=gnd}
T {follower 200 uA} 750 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M2 l=1u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=shiftn}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=gnd}
T {follower 200 uA} 1110 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=nextp}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=next_data}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=gnd}
T {nor input} 30 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 230 0 0 {name=l21 lab=nextp}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=swallowp}
C {lab_pin.sym} 380 290 0 0 {name=l23 lab=next_data}
C {lab_pin.sym} 380 260 0 0 {name=l24 lab=gnd}
T {nor input} 390 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=nextn}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 740 290 0 0 {name=l27 lab=next_data}
C {lab_pin.sym} 740 260 0 0 {name=l28 lab=gnd}
T {nor reference} 750 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 260 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 230 0 0 {name=l29 lab=nextn}
C {lab_pin.sym} 1060 260 0 0 {name=l30 lab=nextp}
C {lab_pin.sym} 1100 290 0 0 {name=l31 lab=next_hold}
C {lab_pin.sym} 1100 260 0 0 {name=l32 lab=gnd}
T {hold pair} 1110 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 230 0 0 {name=l33 lab=nextp}
C {lab_pin.sym} 1420 260 0 0 {name=l34 lab=nextn}
C {lab_pin.sym} 1460 290 0 0 {name=l35 lab=next_hold}
C {lab_pin.sym} 1460 260 0 0 {name=l36 lab=gnd}
T {hold pair} 1470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 260 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 230 0 0 {name=l37 lab=next_data}
C {lab_pin.sym} 1780 260 0 0 {name=l38 lab=shiftn}
C {lab_pin.sym} 1820 290 0 0 {name=l39 lab=next_tail}
C {lab_pin.sym} 1820 260 0 0 {name=l40 lab=gnd}
T {clock pair} 1830 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=next_hold}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=shiftp}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=next_tail}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=gnd}
T {clock pair} 30 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 520 0 0 {name=M10 l=1u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l45 lab=next_tail}
C {lab_pin.sym} 340 520 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 380 550 0 0 {name=l47 lab=gnd}
C {lab_pin.sym} 380 520 0 0 {name=l48 lab=gnd}
T {tail 200 uA} 390 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=R11 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 490 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 720 550 0 0 {name=l50 lab=nextp}
T {load 300 mV} 750 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 520 0 0 {name=R12 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 490 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} 1080 550 0 0 {name=l52 lab=nextn}
T {load 300 mV} 1110 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 750 0 0 {name=l53 lab=outn}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=nextp}
C {lab_pin.sym} 20 810 0 0 {name=l55 lab=out_data}
C {lab_pin.sym} 20 780 0 0 {name=l56 lab=gnd}
T {data pair} 30 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 780 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 750 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 340 780 0 0 {name=l58 lab=nextn}
C {lab_pin.sym} 380 810 0 0 {name=l59 lab=out_data}
C {lab_pin.sym} 380 780 0 0 {name=l60 lab=gnd}
T {data pair} 390 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 780 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 750 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 700 780 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 740 810 0 0 {name=l63 lab=out_hold}
C {lab_pin.sym} 740 780 0 0 {name=l64 lab=gnd}
T {hold pair} 750 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 780 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 750 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1060 780 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 1100 810 0 0 {name=l67 lab=out_hold}
C {lab_pin.sym} 1100 780 0 0 {name=l68 lab=gnd}
T {hold pair} 1110 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 780 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 750 0 0 {name=l69 lab=out_data}
C {lab_pin.sym} 1420 780 0 0 {name=l70 lab=shiftp}
C {lab_pin.sym} 1460 810 0 0 {name=l71 lab=out_tail}
C {lab_pin.sym} 1460 780 0 0 {name=l72 lab=gnd}
T {clock pair} 1470 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 780 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 750 0 0 {name=l73 lab=out_hold}
C {lab_pin.sym} 1780 780 0 0 {name=l74 lab=shiftn}
C {lab_pin.sym} 1820 810 0 0 {name=l75 lab=out_tail}
C {lab_pin.sym} 1820 780 0 0 {name=l76 lab=gnd}
T {clock pair} 1830 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M19 l=1u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l77 lab=out_tail}
C {lab_pin.sym} -20 1040 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 20 1070 0 0 {name=l79 lab=gnd}
C {lab_pin.sym} 20 1040 0 0 {name=l80 lab=gnd}
T {tail 200 uA} 30 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1040 0 0 {name=R20 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1010 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 360 1070 0 0 {name=l82 lab=outp}
T {load 300 mV} 390 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1040 0 0 {name=R21 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1010 0 0 {name=l83 lab=vcc}
C {lab_pin.sym} 720 1070 0 0 {name=l84 lab=outn}
T {load 300 mV} 750 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1270 0 0 {name=l85 lab=modoutp}
C {lab_pin.sym} -20 1300 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 20 1330 0 0 {name=l87 lab=modout_data}
C {lab_pin.sym} 20 1300 0 0 {name=l88 lab=gnd}
T {nor input} 30 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1300 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1270 0 0 {name=l89 lab=modoutp}
C {lab_pin.sym} 340 1300 0 0 {name=l90 lab=modinn}
C {lab_pin.sym} 380 1330 0 0 {name=l91 lab=modout_data}
C {lab_pin.sym} 380 1300 0 0 {name=l92 lab=gnd}
T {nor input} 390 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1300 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1270 0 0 {name=l93 lab=modoutn}
C {lab_pin.sym} 700 1300 0 0 {name=l94 lab=ref}
C {lab_pin.sym} 740 1330 0 0 {name=l95 lab=modout_data}
C {lab_pin.sym} 740 1300 0 0 {name=l96 lab=gnd}
T {nor reference} 750 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1300 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 1270 0 0 {name=l97 lab=modoutn}
C {lab_pin.sym} 1060 1300 0 0 {name=l98 lab=modoutp}
C {lab_pin.sym} 1100 1330 0 0 {name=l99 lab=modout_hold}
C {lab_pin.sym} 1100 1300 0 0 {name=l100 lab=gnd}
T {hold pair} 1110 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1300 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1270 0 0 {name=l101 lab=modoutp}
C {lab_pin.sym} 1420 1300 0 0 {name=l102 lab=modoutn}
C {lab_pin.sym} 1460 1330 0 0 {name=l103 lab=modout_hold}
C {lab_pin.sym} 1460 1300 0 0 {name=l104 lab=gnd}
T {hold pair} 1470 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1300 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1270 0 0 {name=l105 lab=modout_data}
C {lab_pin.sym} 1780 1300 0 0 {name=l106 lab=shiftn}
C {lab_pin.sym} 1820 1330 0 0 {name=l107 lab=modout_tail}
C {lab_pin.sym} 1820 1300 0 0 {name=l108 lab=gnd}
T {clock pair} 1830 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1530 0 0 {name=l109 lab=modout_hold}
C {lab_pin.sym} -20 1560 0 0 {name=l110 lab=shiftp}
C {lab_pin.sym} 20 1590 0 0 {name=l111 lab=modout_tail}
C {lab_pin.sym} 20 1560 0 0 {name=l112 lab=gnd}
T {clock pair} 30 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1560 0 0 {name=M29 l=1u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 0 {name=l113 lab=modout_tail}
C {lab_pin.sym} 340 1560 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 380 1590 0 0 {name=l115 lab=gnd}
C {lab_pin.sym} 380 1560 0 0 {name=l116 lab=gnd}
T {tail 200 uA} 390 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1560 0 0 {name=R30 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1530 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 720 1590 0 0 {name=l118 lab=modoutp}
T {load 300 mV} 750 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1560 0 0 {name=R31 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1530 0 0 {name=l119 lab=vcc}
C {lab_pin.sym} 1080 1590 0 0 {name=l120 lab=modoutn}
T {load 300 mV} 1110 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1790 0 0 {name=l121 lab=swallowp}
C {lab_pin.sym} -20 1820 0 0 {name=l122 lab=modoutn}
C {lab_pin.sym} 20 1850 0 0 {name=l123 lab=swallow_data}
C {lab_pin.sym} 20 1820 0 0 {name=l124 lab=gnd}
T {nor input} 30 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1820 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1790 0 0 {name=l125 lab=swallowp}
C {lab_pin.sym} 340 1820 0 0 {name=l126 lab=enable_n}
C {lab_pin.sym} 380 1850 0 0 {name=l127 lab=swallow_data}
C {lab_pin.sym} 380 1820 0 0 {name=l128 lab=gnd}
T {nor input} 390 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1820 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1790 0 0 {name=l129 lab=swallown}
C {lab_pin.sym} 700 1820 0 0 {name=l130 lab=ref}
C {lab_pin.sym} 740 1850 0 0 {name=l131 lab=swallow_data}
C {lab_pin.sym} 740 1820 0 0 {name=l132 lab=gnd}
T {nor reference} 750 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1820 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 1790 0 0 {name=l133 lab=swallown}
C {lab_pin.sym} 1060 1820 0 0 {name=l134 lab=swallowp}
C {lab_pin.sym} 1100 1850 0 0 {name=l135 lab=swallow_hold}
C {lab_pin.sym} 1100 1820 0 0 {name=l136 lab=gnd}
T {hold pair} 1110 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1820 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1790 0 0 {name=l137 lab=swallowp}
C {lab_pin.sym} 1420 1820 0 0 {name=l138 lab=swallown}
C {lab_pin.sym} 1460 1850 0 0 {name=l139 lab=swallow_hold}
C {lab_pin.sym} 1460 1820 0 0 {name=l140 lab=gnd}
T {hold pair} 1470 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1820 0 0 {name=Q37 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1790 0 0 {name=l141 lab=swallow_data}
C {lab_pin.sym} 1780 1820 0 0 {name=l142 lab=shiftp}
C {lab_pin.sym} 1820 1850 0 0 {name=l143 lab=swallow_tail}
C {lab_pin.sym} 1820 1820 0 0 {name=l144 lab=gnd}
T {clock pair} 1830 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2080 0 0 {name=Q38 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2050 0 0 {name=l145 lab=swallow_hold}
C {lab_pin.sym} -20 2080 0 0 {name=l146 lab=shiftn}
C {lab_pin.sym} 20 2110 0 0 {name=l147 lab=swallow_tail}
C {lab_pin.sym} 20 2080 0 0 {name=l148 lab=gnd}
T {clock pair} 30 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2080 0 0 {name=M39 l=1u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l149 lab=swallow_tail}
C {lab_pin.sym} 340 2080 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 380 2110 0 0 {name=l151 lab=gnd}
C {lab_pin.sym} 380 2080 0 0 {name=l152 lab=gnd}
T {tail 200 uA} 390 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2080 0 0 {name=R40 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2050 0 0 {name=l153 lab=vcc}
C {lab_pin.sym} 720 2110 0 0 {name=l154 lab=swallowp}
T {load 300 mV} 750 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2080 0 0 {name=R41 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2050 0 0 {name=l155 lab=vcc}
C {lab_pin.sym} 1080 2110 0 0 {name=l156 lab=swallown}
T {load 300 mV} 1110 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=R42 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l157 lab=vcc}
C {lab_pin.sym} 0 2370 0 0 {name=l158 lab=ref}
T {half swing} 30 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2340 0 0 {name=M43 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2310 0 0 {name=l159 lab=ref}
C {lab_pin.sym} 340 2340 0 0 {name=l160 lab=vbn}
C {lab_pin.sym} 380 2370 0 0 {name=l161 lab=gnd}
C {lab_pin.sym} 380 2340 0 0 {name=l162 lab=gnd}
T {reference 100 uA} 390 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 2340 0 0 {name=C44 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 720 2310 0 0 {name=l163 lab=vcc}
C {lab_pin.sym} 720 2370 0 0 {name=l164 lab=ref}
T {reference decoupling} 750 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1080 2340 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1020 2320 0 0 {name=l165 lab=force2}
C {lab_pin.sym} 1020 2360 0 0 {name=l166 lab=p}
C {lab_pin.sym} 1140 2340 0 0 {name=l167 lab=enable}
T {p and not force2} 1110 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 2340 0 0 {name=R45 w=1u l=13u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2310 0 0 {name=l168 lab=vcc}
C {lab_pin.sym} 1440 2370 0 0 {name=l169 lab=enable_n}
T {enable low 350 mV} 1470 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2340 0 0 {name=M46 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 0 {name=l170 lab=enable_n}
C {lab_pin.sym} 1780 2340 0 0 {name=l171 lab=vbn}
C {lab_pin.sym} 1820 2370 0 0 {name=l172 lab=enable_source}
C {lab_pin.sym} 1820 2340 0 0 {name=l173 lab=gnd}
T {enable 100 uA} 1830 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l174 lab=enable_source}
C {lab_pin.sym} -20 2600 0 0 {name=l175 lab=enable}
C {lab_pin.sym} 20 2630 0 0 {name=l176 lab=gnd}
C {lab_pin.sym} 20 2600 0 0 {name=l177 lab=gnd}
T {unit source switch} 30 2650 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=Cwire_shiftp m=1 value=4f}
C {lab_pin.sym} 0 2830 0 0 {name=l178 lab=shiftp}
C {lab_pin.sym} 0 2890 0 0 {name=l179 lab=gnd}
T {floorplan estimate} 30 2910 0 0 0.2 0.2 {}
C {capa.sym} 360 2860 0 0 {name=Cwire_shiftn m=1 value=4f}
C {lab_pin.sym} 360 2830 0 0 {name=l180 lab=shiftn}
C {lab_pin.sym} 360 2890 0 0 {name=l181 lab=gnd}
T {floorplan estimate} 390 2910 0 0 0.2 0.2 {}
C {capa.sym} 720 2860 0 0 {name=Cwire_outp m=1 value=5f}
C {lab_pin.sym} 720 2830 0 0 {name=l182 lab=outp}
C {lab_pin.sym} 720 2890 0 0 {name=l183 lab=gnd}
T {floorplan estimate} 750 2910 0 0 0.2 0.2 {}
C {capa.sym} 1080 2860 0 0 {name=Cwire_outn m=1 value=5f}
C {lab_pin.sym} 1080 2830 0 0 {name=l184 lab=outn}
C {lab_pin.sym} 1080 2890 0 0 {name=l185 lab=gnd}
T {floorplan estimate} 1110 2910 0 0 0.2 0.2 {}
C {capa.sym} 1440 2860 0 0 {name=Cwire_modoutp m=1 value=3f}
C {lab_pin.sym} 1440 2830 0 0 {name=l186 lab=modoutp}
C {lab_pin.sym} 1440 2890 0 0 {name=l187 lab=gnd}
T {floorplan estimate} 1470 2910 0 0 0.2 0.2 {}
C {capa.sym} 1800 2860 0 0 {name=Cwire_modoutn m=1 value=3f}
C {lab_pin.sym} 1800 2830 0 0 {name=l188 lab=modoutn}
C {lab_pin.sym} 1800 2890 0 0 {name=l189 lab=gnd}
T {floorplan estimate} 1830 2910 0 0 0.2 0.2 {}
