v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=modin}
C {ipin.sym} -400 160 0 0 {name=p5 lab=p}
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
C {opin.sym} -400 240 0 0 {name=p7 lab=modout}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=next}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=out}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=out_n}
T {prescaler flop} 30 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 420 0 0 0 {name=x2 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 340 -40 0 0 {name=l6 lab=swallow}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=p}
C {lab_pin.sym} 340 40 0 0 {name=l8 lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=next}
T {prescaler next state} 450 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 840 0 0 0 {name=x3 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 750 0 0 0 {name=l10 lab=out}
C {lab_pin.sym} 750 -20 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 750 20 0 0 {name=l12 lab=modin}
C {lab_pin.sym} 930 -20 0 0 {name=l13 lab=modout}
T {modout latch} 870 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1260 0 0 0 {name=x4 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1170 20 0 0 {name=l14 lab=modout}
C {lab_pin.sym} 1170 -20 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 1350 -20 0 0 {name=l16 lab=swallow}
T {swallow latch} 1290 50 0 0 0.2 0.2 {}
C {capa.sym} 0 260 0 0 {name=Cwire_out m=1 value=10f}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=out}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=gnd}
T {floorplan estimate} 30 310 0 0 0.2 0.2 {}
C {capa.sym} 420 260 0 0 {name=Cwire_modout m=1 value=5f}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=modout}
C {lab_pin.sym} 420 290 0 0 {name=l20 lab=gnd}
T {floorplan estimate} 450 310 0 0 0.2 0.2 {}
