v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=hold}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=out}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=136u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
T {136 squares, 35 kohm} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C1 model=cap_cmim w=31.6u l=31.6u m=4 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 0 190 0 0 {name=l4 lab=gnd}
T {four plates, 6 pf} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=3.6u l=3.6u m=6 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=gnd}
T {six 20 ff units} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MPIH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 580 -160 0 0 {name=l8 lab=hold}
C {lab_pin.sym} 620 -130 0 0 {name=l9 lab=holdb}
C {lab_pin.sym} 620 -160 0 0 {name=l10 lab=vdd}
T {minimum inverter} 660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNIH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=holdb}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=hold}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=gnd}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=gnd}
T {minimum inverter} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MPE l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 880 -160 0 0 {name=l16 lab=holdb}
C {lab_pin.sym} 920 -130 0 0 {name=l17 lab=top}
C {lab_pin.sym} 920 -160 0 0 {name=l18 lab=vdd}
T {low drop enable} 960 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -40 0 0 {name=RT w=1u l=11.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -70 0 0 {name=l19 lab=top}
C {lab_pin.sym} 900 -10 0 0 {name=l20 lab=mid}
T {3 kohm, stiff mid} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 60 0 0 {name=RB w=1u l=11.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 30 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 900 90 0 0 {name=l22 lab=bottom}
T {3 kohm, stiff mid} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MNE l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 0 {name=l23 lab=bottom}
C {lab_pin.sym} 880 180 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 920 210 0 0 {name=l25 lab=gnd}
C {lab_pin.sym} 920 180 0 0 {name=l26 lab=gnd}
T {low drop enable} 960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=MNSO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=l27 lab=mid}
C {lab_pin.sym} 1180 -160 0 0 {name=l28 lab=hold}
C {lab_pin.sym} 1220 -130 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1220 -160 0 0 {name=l30 lab=gnd}
T {small, little injection} 1260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPSO l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=mid}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=holdb}
C {lab_pin.sym} 1220 30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1220 0 0 0 {name=l34 lab=vdd}
T {small, little injection} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=MNSZ l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -190 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 1480 -160 0 0 {name=l36 lab=hold}
C {lab_pin.sym} 1520 -130 0 0 {name=l37 lab=zero}
C {lab_pin.sym} 1520 -160 0 0 {name=l38 lab=gnd}
T {settles c1 quickly} 1560 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPSZ l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l39 lab=mid}
C {lab_pin.sym} 1480 0 0 0 {name=l40 lab=holdb}
C {lab_pin.sym} 1520 30 0 0 {name=l41 lab=zero}
C {lab_pin.sym} 1520 0 0 0 {name=l42 lab=vdd}
T {settles c1 quickly} 1560 -20 0 0 0.2 0.2 {}
