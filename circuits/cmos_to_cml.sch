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
C {ipin.sym} -400 160 0 0 {name=p5 lab=in}
C {opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=in_n}
T {complement} 30 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R1 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=outp}
T {load 300 mV} 390 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R2 w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=outn}
T {load 300 mV} 750 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M1 l=1u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=sourcep}
C {lab_pin.sym} 20 260 0 0 {name=l10 lab=gnd}
T {pulls outp low} 30 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l11 lab=sourcep}
C {lab_pin.sym} 340 260 0 0 {name=l12 lab=in_n}
C {lab_pin.sym} 380 290 0 0 {name=l13 lab=gnd}
C {lab_pin.sym} 380 260 0 0 {name=l14 lab=gnd}
T {unit source switch} 390 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=M3 l=1u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 700 260 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 740 290 0 0 {name=l17 lab=sourcen}
C {lab_pin.sym} 740 260 0 0 {name=l18 lab=gnd}
T {pulls outn low} 750 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=M4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l19 lab=sourcen}
C {lab_pin.sym} 1060 260 0 0 {name=l20 lab=in}
C {lab_pin.sym} 1100 290 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 1100 260 0 0 {name=l22 lab=gnd}
T {unit source switch} 1110 310 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=Cwire_outp m=1 value=5f}
C {lab_pin.sym} 0 490 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 0 550 0 0 {name=l24 lab=gnd}
T {floorplan estimate} 30 570 0 0 0.2 0.2 {}
C {capa.sym} 360 520 0 0 {name=Cwire_outn m=1 value=5f}
C {lab_pin.sym} 360 490 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 360 550 0 0 {name=l26 lab=gnd}
T {floorplan estimate} 390 570 0 0 0.2 0.2 {}
