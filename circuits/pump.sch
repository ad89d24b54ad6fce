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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPREFX l=0.13u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=srf}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {as the up enables} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPREF l=2u w=40u ng=8 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=ipx}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=ipump}
C {lab_pin.sym} 320 -570 0 0 {name=l7 lab=srf}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vdd}
T {four units carry iref at the units' vds} 340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MPREFC l=0.5u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l9 lab=ipump}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=vcasp}
C {lab_pin.sym} 620 -570 0 0 {name=l11 lab=ipx}
C {lab_pin.sym} 620 -600 0 0 {name=l12 lab=vdd}
T {as the up cascode} 640 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -600 0 0 {name=CVBP model=cap_cmim w=26u l=26u m=4 spiceprefix=X}
C {lab_pin.sym} 900 -630 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 900 -570 0 0 {name=l14 lab=ipump}
T {keeps switching off the reference} 940 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPNB l=2u w=40u ng=8 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l15 lab=vbn0}
C {lab_pin.sym} 1180 -600 0 0 {name=l16 lab=ipump}
C {lab_pin.sym} 1220 -570 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 -600 0 0 {name=l18 lab=vdd}
T {copy for the buffer tails} 1240 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MNNB l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l19 lab=vbn0}
C {lab_pin.sym} 1480 -600 0 0 {name=l20 lab=vbn0}
C {lab_pin.sym} 1520 -570 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 1520 -600 0 0 {name=l22 lab=gnd}
T {buffer tail reference} 1540 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=RCP w=1u l=38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -630 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1800 -570 0 0 {name=l24 lab=xcp}
T {source drop, 0.1 v at 10 ua} 1840 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=MPCD l=0.5u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l25 lab=vcasp}
C {lab_pin.sym} 2080 -600 0 0 {name=l26 lab=vcasp}
C {lab_pin.sym} 2120 -570 0 0 {name=l27 lab=xcp}
C {lab_pin.sym} 2120 -600 0 0 {name=l28 lab=vdd}
T {cascode diode at unit density} 2140 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=MNCS l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l29 lab=vcasp}
C {lab_pin.sym} -20 -440 0 0 {name=l30 lab=vbn0}
C {lab_pin.sym} 20 -410 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 20 -440 0 0 {name=l32 lab=gnd}
T {10 ua} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -440 0 0 {name=CCP model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 300 -470 0 0 {name=l33 lab=vcasp}
C {lab_pin.sym} 300 -410 0 0 {name=l34 lab=gnd}
T {p cascode gate} 340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=MPCN l=2u w=40u ng=8 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l35 lab=vcasn}
C {lab_pin.sym} 580 -440 0 0 {name=l36 lab=ipump}
C {lab_pin.sym} 620 -410 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 620 -440 0 0 {name=l38 lab=vdd}
T {10 ua} 640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -440 0 0 {name=MNCD l=1u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -470 0 0 {name=l39 lab=vcasn}
C {lab_pin.sym} 880 -440 0 0 {name=l40 lab=vcasn}
C {lab_pin.sym} 920 -410 0 0 {name=l41 lab=xcn}
C {lab_pin.sym} 920 -440 0 0 {name=l42 lab=gnd}
T {cascode diode at unit density} 940 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -440 0 0 {name=RCN w=1u l=60u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -470 0 0 {name=l43 lab=xcn}
C {lab_pin.sym} 1200 -410 0 0 {name=l44 lab=gnd}
T {sink drop, 0.15 v at 10 ua} 1240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -440 0 0 {name=CCN model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 1500 -470 0 0 {name=l45 lab=vcasn}
C {lab_pin.sym} 1500 -410 0 0 {name=l46 lab=gnd}
T {n cascode gate} 1540 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -440 0 0 {name=MPRX l=0.13u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 0 {name=l47 lab=srp}
C {lab_pin.sym} 1780 -440 0 0 {name=l48 lab=gnd}
C {lab_pin.sym} 1820 -410 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1820 -440 0 0 {name=l50 lab=vdd}
T {as the up enables} 1840 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -440 0 0 {name=MPR l=2u w=40u ng=8 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 0 {name=l51 lab=rp}
C {lab_pin.sym} 2080 -440 0 0 {name=l52 lab=ipump}
C {lab_pin.sym} 2120 -410 0 0 {name=l53 lab=srp}
C {lab_pin.sym} 2120 -440 0 0 {name=l54 lab=vdd}
T {as four up units} 2140 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MPRS l=0.5u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} -20 -280 0 0 {name=l56 lab=vcasp}
C {lab_pin.sym} 20 -250 0 0 {name=l57 lab=rp}
C {lab_pin.sym} 20 -280 0 0 {name=l58 lab=vdd}
T {as the up cascode} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -280 0 0 {name=MNRS l=1u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 280 -280 0 0 {name=l60 lab=vcasn}
C {lab_pin.sym} 320 -250 0 0 {name=l61 lab=rn}
C {lab_pin.sym} 320 -280 0 0 {name=l62 lab=gnd}
T {as the dn cascode} 340 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -280 0 0 {name=MNR l=2u w=16u ng=4 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l63 lab=rn}
C {lab_pin.sym} 580 -280 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 620 -250 0 0 {name=l65 lab=srn}
C {lab_pin.sym} 620 -280 0 0 {name=l66 lab=gnd}
T {as four dn units} 640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MNRX l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 0 {name=l67 lab=srn}
C {lab_pin.sym} 880 -280 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 920 -250 0 0 {name=l69 lab=gnd}
C {lab_pin.sym} 920 -280 0 0 {name=l70 lab=gnd}
T {as the dn enables} 940 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -280 0 0 {name=CVBN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -310 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 1200 -250 0 0 {name=l72 lab=gnd}
T {keeps switching off vbn} 1240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -280 0 0 {name=MPIS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -310 0 0 {name=l73 lab=sb0}
C {lab_pin.sym} 1480 -280 0 0 {name=l74 lab=s0}
C {lab_pin.sym} 1520 -250 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 -280 0 0 {name=l76 lab=vdd}
T {bit inverter} 1540 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -280 0 0 {name=MNIS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 0 {name=l77 lab=sb0}
C {lab_pin.sym} 1780 -280 0 0 {name=l78 lab=s0}
C {lab_pin.sym} 1820 -250 0 0 {name=l79 lab=gnd}
C {lab_pin.sym} 1820 -280 0 0 {name=l80 lab=gnd}
T {bit inverter} 1840 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -280 0 0 {name=MPG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -310 0 0 {name=l81 lab=gp0}
C {lab_pin.sym} 2080 -280 0 0 {name=l82 lab=sb0}
C {lab_pin.sym} 2120 -250 0 0 {name=l83 lab=ipump}
C {lab_pin.sym} 2120 -280 0 0 {name=l84 lab=vdd}
T {static pass} 2140 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPX0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l85 lab=gp0}
C {lab_pin.sym} -20 -120 0 0 {name=l86 lab=s0}
C {lab_pin.sym} 20 -90 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l88 lab=vdd}
T {off when disabled} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MPS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l89 lab=sp0}
C {lab_pin.sym} 280 -120 0 0 {name=l90 lab=sb0}
C {lab_pin.sym} 320 -90 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l92 lab=vdd}
T {cuts hot leakage when off} 340 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MPU0 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l93 lab=pu0}
C {lab_pin.sym} 580 -120 0 0 {name=l94 lab=gp0}
C {lab_pin.sym} 620 -90 0 0 {name=l95 lab=sp0}
C {lab_pin.sym} 620 -120 0 0 {name=l96 lab=vdd}
T {1 up units, w/l 20 for low vdsat} 640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=MNG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 880 -120 0 0 {name=l98 lab=s0}
C {lab_pin.sym} 920 -90 0 0 {name=l99 lab=gn0}
C {lab_pin.sym} 920 -120 0 0 {name=l100 lab=gnd}
T {static pass} 940 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MNX0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 0 {name=l101 lab=gn0}
C {lab_pin.sym} 1180 -120 0 0 {name=l102 lab=sb0}
C {lab_pin.sym} 1220 -90 0 0 {name=l103 lab=gnd}
C {lab_pin.sym} 1220 -120 0 0 {name=l104 lab=gnd}
T {off when disabled} 1240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -120 0 0 {name=MND0 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -150 0 0 {name=l105 lab=pn0}
C {lab_pin.sym} 1480 -120 0 0 {name=l106 lab=gn0}
C {lab_pin.sym} 1520 -90 0 0 {name=l107 lab=sn0}
C {lab_pin.sym} 1520 -120 0 0 {name=l108 lab=gnd}
T {1 dn units, hv for output resistance} 1540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -120 0 0 {name=MNS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 0 {name=l109 lab=sn0}
C {lab_pin.sym} 1780 -120 0 0 {name=l110 lab=s0}
C {lab_pin.sym} 1820 -90 0 0 {name=l111 lab=gnd}
C {lab_pin.sym} 1820 -120 0 0 {name=l112 lab=gnd}
T {cuts hot leakage when off} 1840 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -120 0 0 {name=MPC0 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 0 {name=l113 lab=pu}
C {lab_pin.sym} 2080 -120 0 0 {name=l114 lab=vcasp}
C {lab_pin.sym} 2120 -90 0 0 {name=l115 lab=pu0}
C {lab_pin.sym} 2120 -120 0 0 {name=l116 lab=vdd}
T {hv cascode, wide for headroom at 0.9 v} 2140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MNC0 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l117 lab=pn}
C {lab_pin.sym} -20 40 0 0 {name=l118 lab=vcasn}
C {lab_pin.sym} 20 70 0 0 {name=l119 lab=pn0}
C {lab_pin.sym} 20 40 0 0 {name=l120 lab=gnd}
T {hv cascode, wide for headroom at 0.9 v} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=MPIS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l121 lab=sb1}
C {lab_pin.sym} 280 40 0 0 {name=l122 lab=s1}
C {lab_pin.sym} 320 70 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 320 40 0 0 {name=l124 lab=vdd}
T {bit inverter} 340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MNIS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l125 lab=sb1}
C {lab_pin.sym} 580 40 0 0 {name=l126 lab=s1}
C {lab_pin.sym} 620 70 0 0 {name=l127 lab=gnd}
C {lab_pin.sym} 620 40 0 0 {name=l128 lab=gnd}
T {bit inverter} 640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 40 0 0 {name=MPG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 0 {name=l129 lab=gp1}
C {lab_pin.sym} 880 40 0 0 {name=l130 lab=sb1}
C {lab_pin.sym} 920 70 0 0 {name=l131 lab=ipump}
C {lab_pin.sym} 920 40 0 0 {name=l132 lab=vdd}
T {static pass} 940 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=MPX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 0 {name=l133 lab=gp1}
C {lab_pin.sym} 1180 40 0 0 {name=l134 lab=s1}
C {lab_pin.sym} 1220 70 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 40 0 0 {name=l136 lab=vdd}
T {off when disabled} 1240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 40 0 0 {name=MPS1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l137 lab=sp1}
C {lab_pin.sym} 1480 40 0 0 {name=l138 lab=sb1}
C {lab_pin.sym} 1520 70 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1520 40 0 0 {name=l140 lab=vdd}
T {cuts hot leakage when off} 1540 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 40 0 0 {name=MPU1 l=2u w=40u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 10 0 0 {name=l141 lab=pu1}
C {lab_pin.sym} 1780 40 0 0 {name=l142 lab=gp1}
C {lab_pin.sym} 1820 70 0 0 {name=l143 lab=sp1}
C {lab_pin.sym} 1820 40 0 0 {name=l144 lab=vdd}
T {2 up units, w/l 20 for low vdsat} 1840 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=MNG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 10 0 0 {name=l145 lab=vbn}
C {lab_pin.sym} 2080 40 0 0 {name=l146 lab=s1}
C {lab_pin.sym} 2120 70 0 0 {name=l147 lab=gn1}
C {lab_pin.sym} 2120 40 0 0 {name=l148 lab=gnd}
T {static pass} 2140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l149 lab=gn1}
C {lab_pin.sym} -20 200 0 0 {name=l150 lab=sb1}
C {lab_pin.sym} 20 230 0 0 {name=l151 lab=gnd}
C {lab_pin.sym} 20 200 0 0 {name=l152 lab=gnd}
T {off when disabled} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MND1 l=2u w=16u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l153 lab=pn1}
C {lab_pin.sym} 280 200 0 0 {name=l154 lab=gn1}
C {lab_pin.sym} 320 230 0 0 {name=l155 lab=sn1}
C {lab_pin.sym} 320 200 0 0 {name=l156 lab=gnd}
T {2 dn units, hv for output resistance} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l157 lab=sn1}
C {lab_pin.sym} 580 200 0 0 {name=l158 lab=s1}
C {lab_pin.sym} 620 230 0 0 {name=l159 lab=gnd}
C {lab_pin.sym} 620 200 0 0 {name=l160 lab=gnd}
T {cuts hot leakage when off} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPC1 l=0.5u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l161 lab=pu}
C {lab_pin.sym} 880 200 0 0 {name=l162 lab=vcasp}
C {lab_pin.sym} 920 230 0 0 {name=l163 lab=pu1}
C {lab_pin.sym} 920 200 0 0 {name=l164 lab=vdd}
T {hv cascode, wide for headroom at 0.9 v} 940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNC1 l=1u w=8u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l165 lab=pn}
C {lab_pin.sym} 1180 200 0 0 {name=l166 lab=vcasn}
C {lab_pin.sym} 1220 230 0 0 {name=l167 lab=pn1}
C {lab_pin.sym} 1220 200 0 0 {name=l168 lab=gnd}
T {hv cascode, wide for headroom at 0.9 v} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPIS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l169 lab=sb2}
C {lab_pin.sym} 1480 200 0 0 {name=l170 lab=s2}
C {lab_pin.sym} 1520 230 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l172 lab=vdd}
T {bit inverter} 1540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNIS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l173 lab=sb2}
C {lab_pin.sym} 1780 200 0 0 {name=l174 lab=s2}
C {lab_pin.sym} 1820 230 0 0 {name=l175 lab=gnd}
C {lab_pin.sym} 1820 200 0 0 {name=l176 lab=gnd}
T {bit inverter} 1840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l177 lab=gp2}
C {lab_pin.sym} 2080 200 0 0 {name=l178 lab=sb2}
C {lab_pin.sym} 2120 230 0 0 {name=l179 lab=ipump}
C {lab_pin.sym} 2120 200 0 0 {name=l180 lab=vdd}
T {static pass} 2140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l181 lab=gp2}
C {lab_pin.sym} -20 360 0 0 {name=l182 lab=s2}
C {lab_pin.sym} 20 390 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 20 360 0 0 {name=l184 lab=vdd}
T {off when disabled} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=MPS2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l185 lab=sp2}
C {lab_pin.sym} 280 360 0 0 {name=l186 lab=sb2}
C {lab_pin.sym} 320 390 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 320 360 0 0 {name=l188 lab=vdd}
T {cuts hot leakage when off} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=MPU2 l=2u w=40u ng=8 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l189 lab=pu2}
C {lab_pin.sym} 580 360 0 0 {name=l190 lab=gp2}
C {lab_pin.sym} 620 390 0 0 {name=l191 lab=sp2}
C {lab_pin.sym} 620 360 0 0 {name=l192 lab=vdd}
T {4 up units, w/l 20 for low vdsat} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MNG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l193 lab=vbn}
C {lab_pin.sym} 880 360 0 0 {name=l194 lab=s2}
C {lab_pin.sym} 920 390 0 0 {name=l195 lab=gn2}
C {lab_pin.sym} 920 360 0 0 {name=l196 lab=gnd}
T {static pass} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MNX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l197 lab=gn2}
C {lab_pin.sym} 1180 360 0 0 {name=l198 lab=sb2}
C {lab_pin.sym} 1220 390 0 0 {name=l199 lab=gnd}
C {lab_pin.sym} 1220 360 0 0 {name=l200 lab=gnd}
T {off when disabled} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 360 0 0 {name=MND2 l=2u w=16u ng=4 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l201 lab=pn2}
C {lab_pin.sym} 1480 360 0 0 {name=l202 lab=gn2}
C {lab_pin.sym} 1520 390 0 0 {name=l203 lab=sn2}
C {lab_pin.sym} 1520 360 0 0 {name=l204 lab=gnd}
T {4 dn units, hv for output resistance} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l205 lab=sn2}
C {lab_pin.sym} 1780 360 0 0 {name=l206 lab=s2}
C {lab_pin.sym} 1820 390 0 0 {name=l207 lab=gnd}
C {lab_pin.sym} 1820 360 0 0 {name=l208 lab=gnd}
T {cuts hot leakage when off} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 360 0 0 {name=MPC2 l=0.5u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l209 lab=pu}
C {lab_pin.sym} 2080 360 0 0 {name=l210 lab=vcasp}
C {lab_pin.sym} 2120 390 0 0 {name=l211 lab=pu2}
C {lab_pin.sym} 2120 360 0 0 {name=l212 lab=vdd}
T {hv cascode, wide for headroom at 0.9 v} 2140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MNC2 l=1u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l213 lab=pn}
C {lab_pin.sym} -20 520 0 0 {name=l214 lab=vcasn}
C {lab_pin.sym} 20 550 0 0 {name=l215 lab=pn2}
C {lab_pin.sym} 20 520 0 0 {name=l216 lab=gnd}
T {hv cascode, wide for headroom at 0.9 v} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MPIS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l217 lab=sb3}
C {lab_pin.sym} 280 520 0 0 {name=l218 lab=s3}
C {lab_pin.sym} 320 550 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 320 520 0 0 {name=l220 lab=vdd}
T {bit inverter} 340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MNIS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l221 lab=sb3}
C {lab_pin.sym} 580 520 0 0 {name=l222 lab=s3}
C {lab_pin.sym} 620 550 0 0 {name=l223 lab=gnd}
C {lab_pin.sym} 620 520 0 0 {name=l224 lab=gnd}
T {bit inverter} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l225 lab=gp3}
C {lab_pin.sym} 880 520 0 0 {name=l226 lab=sb3}
C {lab_pin.sym} 920 550 0 0 {name=l227 lab=ipump}
C {lab_pin.sym} 920 520 0 0 {name=l228 lab=vdd}
T {static pass} 940 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MPX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l229 lab=gp3}
C {lab_pin.sym} 1180 520 0 0 {name=l230 lab=s3}
C {lab_pin.sym} 1220 550 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1220 520 0 0 {name=l232 lab=vdd}
T {off when disabled} 1240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MPS3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l233 lab=sp3}
C {lab_pin.sym} 1480 520 0 0 {name=l234 lab=sb3}
C {lab_pin.sym} 1520 550 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1520 520 0 0 {name=l236 lab=vdd}
T {cuts hot leakage when off} 1540 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPU3 l=2u w=40u ng=8 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l237 lab=pu3}
C {lab_pin.sym} 1780 520 0 0 {name=l238 lab=gp3}
C {lab_pin.sym} 1820 550 0 0 {name=l239 lab=sp3}
C {lab_pin.sym} 1820 520 0 0 {name=l240 lab=vdd}
T {8 up units, w/l 20 for low vdsat} 1840 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l241 lab=vbn}
C {lab_pin.sym} 2080 520 0 0 {name=l242 lab=s3}
C {lab_pin.sym} 2120 550 0 0 {name=l243 lab=gn3}
C {lab_pin.sym} 2120 520 0 0 {name=l244 lab=gnd}
T {static pass} 2140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MNX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l245 lab=gn3}
C {lab_pin.sym} -20 680 0 0 {name=l246 lab=sb3}
C {lab_pin.sym} 20 710 0 0 {name=l247 lab=gnd}
C {lab_pin.sym} 20 680 0 0 {name=l248 lab=gnd}
T {off when disabled} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 680 0 0 {name=MND3 l=2u w=16u ng=4 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 650 0 0 {name=l249 lab=pn3}
C {lab_pin.sym} 280 680 0 0 {name=l250 lab=gn3}
C {lab_pin.sym} 320 710 0 0 {name=l251 lab=sn3}
C {lab_pin.sym} 320 680 0 0 {name=l252 lab=gnd}
T {8 dn units, hv for output resistance} 340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=MNS3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 0 {name=l253 lab=sn3}
C {lab_pin.sym} 580 680 0 0 {name=l254 lab=s3}
C {lab_pin.sym} 620 710 0 0 {name=l255 lab=gnd}
C {lab_pin.sym} 620 680 0 0 {name=l256 lab=gnd}
T {cuts hot leakage when off} 640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 680 0 0 {name=MPC3 l=0.5u w=8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 0 {name=l257 lab=pu}
C {lab_pin.sym} 880 680 0 0 {name=l258 lab=vcasp}
C {lab_pin.sym} 920 710 0 0 {name=l259 lab=pu3}
C {lab_pin.sym} 920 680 0 0 {name=l260 lab=vdd}
T {hv cascode, wide for headroom at 0.9 v} 940 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 680 0 0 {name=MNC3 l=1u w=8u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 650 0 0 {name=l261 lab=pn}
C {lab_pin.sym} 1180 680 0 0 {name=l262 lab=vcasn}
C {lab_pin.sym} 1220 710 0 0 {name=l263 lab=pn3}
C {lab_pin.sym} 1220 680 0 0 {name=l264 lab=gnd}
T {hv cascode, wide for headroom at 0.9 v} 1240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 680 0 0 {name=MPIS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 650 0 0 {name=l265 lab=sb4}
C {lab_pin.sym} 1480 680 0 0 {name=l266 lab=s4}
C {lab_pin.sym} 1520 710 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1520 680 0 0 {name=l268 lab=vdd}
T {bit inverter} 1540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 680 0 0 {name=MNIS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 650 0 0 {name=l269 lab=sb4}
C {lab_pin.sym} 1780 680 0 0 {name=l270 lab=s4}
C {lab_pin.sym} 1820 710 0 0 {name=l271 lab=gnd}
C {lab_pin.sym} 1820 680 0 0 {name=l272 lab=gnd}
T {bit inverter} 1840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 680 0 0 {name=MPG4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 650 0 0 {name=l273 lab=gp4}
C {lab_pin.sym} 2080 680 0 0 {name=l274 lab=sb4}
C {lab_pin.sym} 2120 710 0 0 {name=l275 lab=ipump}
C {lab_pin.sym} 2120 680 0 0 {name=l276 lab=vdd}
T {static pass} 2140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l277 lab=gp4}
C {lab_pin.sym} -20 840 0 0 {name=l278 lab=s4}
C {lab_pin.sym} 20 870 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 20 840 0 0 {name=l280 lab=vdd}
T {off when disabled} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 840 0 0 {name=MPS4 l=0.13u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 0 {name=l281 lab=sp4}
C {lab_pin.sym} 280 840 0 0 {name=l282 lab=sb4}
C {lab_pin.sym} 320 870 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 320 840 0 0 {name=l284 lab=vdd}
T {cuts hot leakage when off} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 840 0 0 {name=MPU4 l=2u w=40u ng=8 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 810 0 0 {name=l285 lab=pu4}
C {lab_pin.sym} 580 840 0 0 {name=l286 lab=gp4}
C {lab_pin.sym} 620 870 0 0 {name=l287 lab=sp4}
C {lab_pin.sym} 620 840 0 0 {name=l288 lab=vdd}
T {16 up units, w/l 20 for low vdsat} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 840 0 0 {name=MNG4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l289 lab=vbn}
C {lab_pin.sym} 880 840 0 0 {name=l290 lab=s4}
C {lab_pin.sym} 920 870 0 0 {name=l291 lab=gn4}
C {lab_pin.sym} 920 840 0 0 {name=l292 lab=gnd}
T {static pass} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MNX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l293 lab=gn4}
C {lab_pin.sym} 1180 840 0 0 {name=l294 lab=sb4}
C {lab_pin.sym} 1220 870 0 0 {name=l295 lab=gnd}
C {lab_pin.sym} 1220 840 0 0 {name=l296 lab=gnd}
T {off when disabled} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 840 0 0 {name=MND4 l=2u w=16u ng=4 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 0 {name=l297 lab=pn4}
C {lab_pin.sym} 1480 840 0 0 {name=l298 lab=gn4}
C {lab_pin.sym} 1520 870 0 0 {name=l299 lab=sn4}
C {lab_pin.sym} 1520 840 0 0 {name=l300 lab=gnd}
T {16 dn units, hv for output resistance} 1540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 840 0 0 {name=MNS4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l301 lab=sn4}
C {lab_pin.sym} 1780 840 0 0 {name=l302 lab=s4}
C {lab_pin.sym} 1820 870 0 0 {name=l303 lab=gnd}
C {lab_pin.sym} 1820 840 0 0 {name=l304 lab=gnd}
T {cuts hot leakage when off} 1840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 840 0 0 {name=MPC4 l=0.5u w=8u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l305 lab=pu}
C {lab_pin.sym} 2080 840 0 0 {name=l306 lab=vcasp}
C {lab_pin.sym} 2120 870 0 0 {name=l307 lab=pu4}
C {lab_pin.sym} 2120 840 0 0 {name=l308 lab=vdd}
T {hv cascode, wide for headroom at 0.9 v} 2140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNC4 l=1u w=8u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l309 lab=pn}
C {lab_pin.sym} -20 1000 0 0 {name=l310 lab=vcasn}
C {lab_pin.sym} 20 1030 0 0 {name=l311 lab=pn4}
C {lab_pin.sym} 20 1000 0 0 {name=l312 lab=gnd}
T {hv cascode, wide for headroom at 0.9 v} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPIH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l313 lab=holdb}
C {lab_pin.sym} 280 1000 0 0 {name=l314 lab=hold}
C {lab_pin.sym} 320 1030 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l316 lab=vdd}
T {hold inverter} 340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNIH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l317 lab=holdb}
C {lab_pin.sym} 580 1000 0 0 {name=l318 lab=hold}
C {lab_pin.sym} 620 1030 0 0 {name=l319 lab=gnd}
C {lab_pin.sym} 620 1000 0 0 {name=l320 lab=gnd}
T {hold inverter} 640 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPNup1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l321 lab=upn}
C {lab_pin.sym} 880 1000 0 0 {name=l322 lab=up}
C {lab_pin.sym} 920 1030 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l324 lab=vdd}
T {nand} 940 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPNup2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l325 lab=upn}
C {lab_pin.sym} 1180 1000 0 0 {name=l326 lab=holdb}
C {lab_pin.sym} 1220 1030 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l328 lab=vdd}
T {nand} 1240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNNup1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l329 lab=upn}
C {lab_pin.sym} 1480 1000 0 0 {name=l330 lab=up}
C {lab_pin.sym} 1520 1030 0 0 {name=l331 lab=xup}
C {lab_pin.sym} 1520 1000 0 0 {name=l332 lab=gnd}
T {nand} 1540 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNNup2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l333 lab=xup}
C {lab_pin.sym} 1780 1000 0 0 {name=l334 lab=holdb}
C {lab_pin.sym} 1820 1030 0 0 {name=l335 lab=gnd}
C {lab_pin.sym} 1820 1000 0 0 {name=l336 lab=gnd}
T {nand} 1840 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPAup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l337 lab=upa}
C {lab_pin.sym} 2080 1000 0 0 {name=l338 lab=upn}
C {lab_pin.sym} 2120 1030 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 2120 1000 0 0 {name=l340 lab=vdd}
T {active high} 2140 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MNAup l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l341 lab=upa}
C {lab_pin.sym} -20 1160 0 0 {name=l342 lab=upn}
C {lab_pin.sym} 20 1190 0 0 {name=l343 lab=gnd}
C {lab_pin.sym} 20 1160 0 0 {name=l344 lab=gnd}
T {active high} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1160 0 0 {name=MNTup l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 0 {name=l345 lab=upn}
C {lab_pin.sym} 280 1160 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 320 1190 0 0 {name=l347 lab=upb}
C {lab_pin.sym} 320 1160 0 0 {name=l348 lab=gnd}
T {matches the inverter} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1160 0 0 {name=MPTup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l349 lab=upb}
C {lab_pin.sym} 580 1160 0 0 {name=l350 lab=gnd}
C {lab_pin.sym} 620 1190 0 0 {name=l351 lab=upn}
C {lab_pin.sym} 620 1160 0 0 {name=l352 lab=vdd}
T {matches the inverter} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1160 0 0 {name=MPNdn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 0 {name=l353 lab=dnn}
C {lab_pin.sym} 880 1160 0 0 {name=l354 lab=dn}
C {lab_pin.sym} 920 1190 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 920 1160 0 0 {name=l356 lab=vdd}
T {nand} 940 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1160 0 0 {name=MPNdn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 0 {name=l357 lab=dnn}
C {lab_pin.sym} 1180 1160 0 0 {name=l358 lab=holdb}
C {lab_pin.sym} 1220 1190 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 1220 1160 0 0 {name=l360 lab=vdd}
T {nand} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1160 0 0 {name=MNNdn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 0 {name=l361 lab=dnn}
C {lab_pin.sym} 1480 1160 0 0 {name=l362 lab=dn}
C {lab_pin.sym} 1520 1190 0 0 {name=l363 lab=xdn}
C {lab_pin.sym} 1520 1160 0 0 {name=l364 lab=gnd}
T {nand} 1540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1160 0 0 {name=MNNdn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l365 lab=xdn}
C {lab_pin.sym} 1780 1160 0 0 {name=l366 lab=holdb}
C {lab_pin.sym} 1820 1190 0 0 {name=l367 lab=gnd}
C {lab_pin.sym} 1820 1160 0 0 {name=l368 lab=gnd}
T {nand} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1160 0 0 {name=MPAdn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 0 {name=l369 lab=dna}
C {lab_pin.sym} 2080 1160 0 0 {name=l370 lab=dnn}
C {lab_pin.sym} 2120 1190 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 2120 1160 0 0 {name=l372 lab=vdd}
T {active high} 2140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNAdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l373 lab=dna}
C {lab_pin.sym} -20 1320 0 0 {name=l374 lab=dnn}
C {lab_pin.sym} 20 1350 0 0 {name=l375 lab=gnd}
C {lab_pin.sym} 20 1320 0 0 {name=l376 lab=gnd}
T {active high} 40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MNTdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 0 {name=l377 lab=dnn}
C {lab_pin.sym} 280 1320 0 0 {name=l378 lab=vdd}
C {lab_pin.sym} 320 1350 0 0 {name=l379 lab=dnb}
C {lab_pin.sym} 320 1320 0 0 {name=l380 lab=gnd}
T {matches the inverter} 340 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MPTdn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 0 {name=l381 lab=dnb}
C {lab_pin.sym} 580 1320 0 0 {name=l382 lab=gnd}
C {lab_pin.sym} 620 1350 0 0 {name=l383 lab=dnn}
C {lab_pin.sym} 620 1320 0 0 {name=l384 lab=vdd}
T {matches the inverter} 640 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1320 0 0 {name=MPSO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {name=l385 lab=out}
C {lab_pin.sym} 880 1320 0 0 {name=l386 lab=upb}
C {lab_pin.sym} 920 1350 0 0 {name=l387 lab=pu}
C {lab_pin.sym} 920 1320 0 0 {name=l388 lab=vdd}
T {full-swing gate, after the cascode} 940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=MNSO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 0 {name=l389 lab=out}
C {lab_pin.sym} 1180 1320 0 0 {name=l390 lab=upa}
C {lab_pin.sym} 1220 1350 0 0 {name=l391 lab=pu}
C {lab_pin.sym} 1220 1320 0 0 {name=l392 lab=gnd}
T {full-swing gate, after the cascode} 1240 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1320 0 0 {name=MPSD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l393 lab=dummy}
C {lab_pin.sym} 1480 1320 0 0 {name=l394 lab=upa}
C {lab_pin.sym} 1520 1350 0 0 {name=l395 lab=pu}
C {lab_pin.sym} 1520 1320 0 0 {name=l396 lab=vdd}
T {full-swing gate, after the cascode} 1540 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MNSD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l397 lab=dummy}
C {lab_pin.sym} 1780 1320 0 0 {name=l398 lab=upb}
C {lab_pin.sym} 1820 1350 0 0 {name=l399 lab=pu}
C {lab_pin.sym} 1820 1320 0 0 {name=l400 lab=gnd}
T {full-swing gate, after the cascode} 1840 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1320 0 0 {name=MPDO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 0 {name=l401 lab=out}
C {lab_pin.sym} 2080 1320 0 0 {name=l402 lab=dnb}
C {lab_pin.sym} 2120 1350 0 0 {name=l403 lab=pn}
C {lab_pin.sym} 2120 1320 0 0 {name=l404 lab=vdd}
T {full-swing gate, after the cascode} 2140 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=MNDO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l405 lab=out}
C {lab_pin.sym} -20 1480 0 0 {name=l406 lab=dna}
C {lab_pin.sym} 20 1510 0 0 {name=l407 lab=pn}
C {lab_pin.sym} 20 1480 0 0 {name=l408 lab=gnd}
T {full-swing gate, after the cascode} 40 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1480 0 0 {name=MPDD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1450 0 0 {name=l409 lab=dummy}
C {lab_pin.sym} 280 1480 0 0 {name=l410 lab=dna}
C {lab_pin.sym} 320 1510 0 0 {name=l411 lab=pn}
C {lab_pin.sym} 320 1480 0 0 {name=l412 lab=vdd}
T {full-swing gate, after the cascode} 340 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1480 0 0 {name=MNDD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1450 0 0 {name=l413 lab=dummy}
C {lab_pin.sym} 580 1480 0 0 {name=l414 lab=dnb}
C {lab_pin.sym} 620 1510 0 0 {name=l415 lab=pn}
C {lab_pin.sym} 620 1480 0 0 {name=l416 lab=gnd}
T {full-swing gate, after the cascode} 640 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1480 0 0 {name=MNA1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1450 0 0 {name=l417 lab=na1}
C {lab_pin.sym} 880 1480 0 0 {name=l418 lab=out}
C {lab_pin.sym} 920 1510 0 0 {name=l419 lab=nta}
C {lab_pin.sym} 920 1480 0 0 {name=l420 lab=gnd}
T {follower pair, 0.6 to 0.9 v} 940 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1480 0 0 {name=MNA2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1450 0 0 {name=l421 lab=dummy}
C {lab_pin.sym} 1180 1480 0 0 {name=l422 lab=fb}
C {lab_pin.sym} 1220 1510 0 0 {name=l423 lab=nta}
C {lab_pin.sym} 1220 1480 0 0 {name=l424 lab=gnd}
T {follower pair, 0.6 to 0.9 v} 1240 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1480 0 0 {name=MNAT l=2u w=2u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1450 0 0 {name=l425 lab=nta}
C {lab_pin.sym} 1480 1480 0 0 {name=l426 lab=vbn0}
C {lab_pin.sym} 1520 1510 0 0 {name=l427 lab=gnd}
C {lab_pin.sym} 1520 1480 0 0 {name=l428 lab=gnd}
T {60 ua tail} 1540 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1480 0 0 {name=MPA3 l=1u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1450 0 0 {name=l429 lab=na1}
C {lab_pin.sym} 1780 1480 0 0 {name=l430 lab=na1}
C {lab_pin.sym} 1820 1510 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 1820 1480 0 0 {name=l432 lab=vdd}
T {mirror} 1840 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1480 0 0 {name=MPA4 l=1u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1450 0 0 {name=l433 lab=dummy}
C {lab_pin.sym} 2080 1480 0 0 {name=l434 lab=na1}
C {lab_pin.sym} 2120 1510 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 2120 1480 0 0 {name=l436 lab=vdd}
T {mirror} 2140 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1640 0 0 {name=MPA1 l=0.5u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l437 lab=pa1}
C {lab_pin.sym} -20 1640 0 0 {name=l438 lab=out}
C {lab_pin.sym} 20 1670 0 0 {name=l439 lab=pta}
C {lab_pin.sym} 20 1640 0 0 {name=l440 lab=vdd}
T {follower pair, 0.3 to 0.6 v} 40 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1640 0 0 {name=MPA2 l=0.5u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1610 0 0 {name=l441 lab=dummy}
C {lab_pin.sym} 280 1640 0 0 {name=l442 lab=fb}
C {lab_pin.sym} 320 1670 0 0 {name=l443 lab=pta}
C {lab_pin.sym} 320 1640 0 0 {name=l444 lab=vdd}
T {follower pair, 0.3 to 0.6 v} 340 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1640 0 0 {name=MPAT l=1u w=10u ng=2 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1610 0 0 {name=l445 lab=pta}
C {lab_pin.sym} 580 1640 0 0 {name=l446 lab=ipump}
C {lab_pin.sym} 620 1670 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 620 1640 0 0 {name=l448 lab=vdd}
T {60 ua tail} 640 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1640 0 0 {name=MNA3 l=1u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1610 0 0 {name=l449 lab=pa1}
C {lab_pin.sym} 880 1640 0 0 {name=l450 lab=pa1}
C {lab_pin.sym} 920 1670 0 0 {name=l451 lab=gnd}
C {lab_pin.sym} 920 1640 0 0 {name=l452 lab=gnd}
T {mirror} 940 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1640 0 0 {name=MNA4 l=1u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1610 0 0 {name=l453 lab=dummy}
C {lab_pin.sym} 1180 1640 0 0 {name=l454 lab=pa1}
C {lab_pin.sym} 1220 1670 0 0 {name=l455 lab=gnd}
C {lab_pin.sym} 1220 1640 0 0 {name=l456 lab=gnd}
T {mirror} 1240 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1640 0 0 {name=CDUM model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 1500 1610 0 0 {name=l457 lab=dummy}
C {lab_pin.sym} 1500 1670 0 0 {name=l458 lab=gnd}
T {carries single-sided pulses} 1540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1640 0 0 {name=RFA w=1u l=16u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1610 0 0 {name=l459 lab=dummy}
C {lab_pin.sym} 1800 1670 0 0 {name=l460 lab=fb}
T {tap cancels the follower gain error} 1840 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1640 0 0 {name=RFB w=1u l=195u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1610 0 0 {name=l461 lab=fb}
C {lab_pin.sym} 2100 1670 0 0 {name=l462 lab=vm}
T {tap cancels the follower gain error} 2140 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RM1 w=1u l=78u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 0 1830 0 0 {name=l464 lab=vm}
T {pivot of the gain correction} 40 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1800 0 0 {name=RM2 w=1u l=78u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1770 0 0 {name=l465 lab=vm}
C {lab_pin.sym} 300 1830 0 0 {name=l466 lab=gnd}
T {pivot of the gain correction} 340 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=CVM model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l467 lab=vm}
C {lab_pin.sym} 600 1830 0 0 {name=l468 lab=gnd}
T {mid rail decoupling} 640 1780 0 0 0.2 0.2 {}
