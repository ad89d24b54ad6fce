v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=load}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=gate}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=preset0}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=preset1}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=preset2}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=preset3}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=preset4}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=preset5}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=preset6}
C {opin.sym} -450 -160 0 0 {name=p13 lab=q0}
C {opin.sym} -450 -140 0 0 {name=p14 lab=q1}
C {opin.sym} -450 -120 0 0 {name=p15 lab=q2}
C {opin.sym} -450 -100 0 0 {name=p16 lab=q3}
C {opin.sym} -450 -80 0 0 {name=p17 lab=q4}
C {opin.sym} -450 -60 0 0 {name=p18 lab=q5}
C {opin.sym} -450 -40 0 0 {name=p19 lab=q6}
C {opin.sym} -450 -20 0 0 {name=p20 lab=q7}
C {opin.sym} -450 0 0 0 {name=p21 lab=borrow}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -200 0 0 0 {name=xclear VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -240 0 0 0 {name=l1 lab=load}
C {lab_pin.sym} -160 0 0 0 {name=l2 lab=clear_n}
T {fans out to 11 flops} -240 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xsync1 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l4 lab=gate}
C {lab_pin.sym} -90 20 0 0 {name=l5 lab=clear_n}
C {lab_pin.sym} 90 -20 0 0 {name=l6 lab=gate_meta}
C {lab_pin.sym} 90 0 0 0 {name=l7 lab=gate_meta_n}
T {first retiming stage} -70 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xsync2 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 210 -20 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 210 0 0 0 {name=l9 lab=gate_meta}
C {lab_pin.sym} 210 20 0 0 {name=l10 lab=clear_n}
C {lab_pin.sym} 390 -20 0 0 {name=l11 lab=gate_sync}
C {lab_pin.sym} 390 0 0 0 {name=l12 lab=gate_sync_n}
T {second retiming stage} 230 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 0 0 0 {name=xenable VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 540 -20 0 0 {name=l13 lab=state0}
C {lab_pin.sym} 540 20 0 0 {name=l14 lab=gate_sync}
C {lab_pin.sym} 660 0 0 0 {name=l15 lab=next0}
T {hold or toggle} 540 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 0 0 0 {name=xbit0 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 810 -20 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 810 0 0 0 {name=l17 lab=next0}
C {lab_pin.sym} 810 20 0 0 {name=l18 lab=clear_n}
C {lab_pin.sym} 990 -20 0 0 {name=l19 lab=state0}
C {lab_pin.sym} 990 0 0 0 {name=l20 lab=state0_n}
T {x1 meets 620 MHz} 830 40 0 0 0.2 0.2 {}
T {flops hold q xor preset, so load is a plain asynchronous clear} 0 120 0 0 0.2 0.2 {}
T {preset must stay steady while load is low, or the ripple takes false edges} 0 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 350 0 0 {name=xout0 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -60 330 0 0 {name=l21 lab=state0}
C {lab_pin.sym} -60 370 0 0 {name=l22 lab=preset0}
C {lab_pin.sym} 60 350 0 0 {name=l23 lab=q0}
T {adds preset bit} -60 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 200 0 0 {name=xbit1 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 210 180 0 0 {name=l24 lab=q0}
C {lab_pin.sym} 210 200 0 0 {name=l25 lab=state1_n}
C {lab_pin.sym} 210 220 0 0 {name=l26 lab=clear_n}
C {lab_pin.sym} 390 180 0 0 {name=l27 lab=state1}
C {lab_pin.sym} 390 200 0 0 {name=l28 lab=state1_n}
T {x1, ripple clocked} 230 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 300 350 0 0 {name=xout1 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 240 330 0 0 {name=l29 lab=state1}
C {lab_pin.sym} 240 370 0 0 {name=l30 lab=preset1}
C {lab_pin.sym} 360 350 0 0 {name=l31 lab=q1}
T {adds preset bit} 240 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 200 0 0 {name=xbit2 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 510 180 0 0 {name=l32 lab=q1}
C {lab_pin.sym} 510 200 0 0 {name=l33 lab=state2_n}
C {lab_pin.sym} 510 220 0 0 {name=l34 lab=clear_n}
C {lab_pin.sym} 690 180 0 0 {name=l35 lab=state2}
C {lab_pin.sym} 690 200 0 0 {name=l36 lab=state2_n}
T {x1, ripple clocked} 530 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 350 0 0 {name=xout2 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 540 330 0 0 {name=l37 lab=state2}
C {lab_pin.sym} 540 370 0 0 {name=l38 lab=preset2}
C {lab_pin.sym} 660 350 0 0 {name=l39 lab=q2}
T {adds preset bit} 540 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 200 0 0 {name=xbit3 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 810 180 0 0 {name=l40 lab=q2}
C {lab_pin.sym} 810 200 0 0 {name=l41 lab=state3_n}
C {lab_pin.sym} 810 220 0 0 {name=l42 lab=clear_n}
C {lab_pin.sym} 990 180 0 0 {name=l43 lab=state3}
C {lab_pin.sym} 990 200 0 0 {name=l44 lab=state3_n}
T {x1, ripple clocked} 830 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 900 350 0 0 {name=xout3 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 840 330 0 0 {name=l45 lab=state3}
C {lab_pin.sym} 840 370 0 0 {name=l46 lab=preset3}
C {lab_pin.sym} 960 350 0 0 {name=l47 lab=q3}
T {adds preset bit} 840 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 200 0 0 {name=xbit4 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1110 180 0 0 {name=l48 lab=q3}
C {lab_pin.sym} 1110 200 0 0 {name=l49 lab=state4_n}
C {lab_pin.sym} 1110 220 0 0 {name=l50 lab=clear_n}
C {lab_pin.sym} 1290 180 0 0 {name=l51 lab=state4}
C {lab_pin.sym} 1290 200 0 0 {name=l52 lab=state4_n}
T {x1, ripple clocked} 1130 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1200 350 0 0 {name=xout4 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1140 330 0 0 {name=l53 lab=state4}
C {lab_pin.sym} 1140 370 0 0 {name=l54 lab=preset4}
C {lab_pin.sym} 1260 350 0 0 {name=l55 lab=q4}
T {adds preset bit} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 200 0 0 {name=xbit5 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1410 180 0 0 {name=l56 lab=q4}
C {lab_pin.sym} 1410 200 0 0 {name=l57 lab=state5_n}
C {lab_pin.sym} 1410 220 0 0 {name=l58 lab=clear_n}
C {lab_pin.sym} 1590 180 0 0 {name=l59 lab=state5}
C {lab_pin.sym} 1590 200 0 0 {name=l60 lab=state5_n}
T {x1, ripple clocked} 1430 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1500 350 0 0 {name=xout5 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1440 330 0 0 {name=l61 lab=state5}
C {lab_pin.sym} 1440 370 0 0 {name=l62 lab=preset5}
C {lab_pin.sym} 1560 350 0 0 {name=l63 lab=q5}
T {adds preset bit} 1440 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 200 0 0 {name=xbit6 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1710 180 0 0 {name=l64 lab=q5}
C {lab_pin.sym} 1710 200 0 0 {name=l65 lab=state6_n}
C {lab_pin.sym} 1710 220 0 0 {name=l66 lab=clear_n}
C {lab_pin.sym} 1890 180 0 0 {name=l67 lab=state6}
C {lab_pin.sym} 1890 200 0 0 {name=l68 lab=state6_n}
T {x1, ripple clocked} 1730 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1800 350 0 0 {name=xout6 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1740 330 0 0 {name=l69 lab=state6}
C {lab_pin.sym} 1740 370 0 0 {name=l70 lab=preset6}
C {lab_pin.sym} 1860 350 0 0 {name=l71 lab=q6}
T {adds preset bit} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 200 0 0 {name=xbit7 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2010 180 0 0 {name=l72 lab=q6}
C {lab_pin.sym} 2010 200 0 0 {name=l73 lab=state7_n}
C {lab_pin.sym} 2010 220 0 0 {name=l74 lab=clear_n}
C {lab_pin.sym} 2190 180 0 0 {name=l75 lab=q7}
C {lab_pin.sym} 2190 200 0 0 {name=l76 lab=state7_n}
T {x1, ripple clocked} 2030 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2400 200 0 0 {name=xborrow VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2310 180 0 0 {name=l77 lab=q7}
C {lab_pin.sym} 2310 200 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 2310 220 0 0 {name=l79 lab=clear_n}
C {lab_pin.sym} 2490 180 0 0 {name=l80 lab=borrow}
C {lab_pin.sym} 2490 200 0 0 {name=l81 lab=borrow_n}
T {sets on wrap only} 2330 240 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cwire_clk m=1 value=4f}
C {lab_pin.sym} 0 570 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 0 630 0 0 {name=l83 lab=gnd}
C {capa.sym} 100 600 0 0 {name=Cwire_clear m=1 value=6f}
C {lab_pin.sym} 100 570 0 0 {name=l84 lab=clear_n}
C {lab_pin.sym} 100 630 0 0 {name=l85 lab=gnd}
C {capa.sym} 200 600 0 0 {name=Cwire_gate_sync m=1 value=2f}
C {lab_pin.sym} 200 570 0 0 {name=l86 lab=gate_sync}
C {lab_pin.sym} 200 630 0 0 {name=l87 lab=gnd}
C {capa.sym} 300 600 0 0 {name=Cwire_q0 m=1 value=2f}
C {lab_pin.sym} 300 570 0 0 {name=l88 lab=q0}
C {lab_pin.sym} 300 630 0 0 {name=l89 lab=gnd}
C {capa.sym} 400 600 0 0 {name=Cwire_q1 m=1 value=2f}
C {lab_pin.sym} 400 570 0 0 {name=l90 lab=q1}
C {lab_pin.sym} 400 630 0 0 {name=l91 lab=gnd}
C {capa.sym} 500 600 0 0 {name=Cwire_q2 m=1 value=2f}
C {lab_pin.sym} 500 570 0 0 {name=l92 lab=q2}
C {lab_pin.sym} 500 630 0 0 {name=l93 lab=gnd}
C {capa.sym} 600 600 0 0 {name=Cwire_q3 m=1 value=2f}
C {lab_pin.sym} 600 570 0 0 {name=l94 lab=q3}
C {lab_pin.sym} 600 630 0 0 {name=l95 lab=gnd}
C {capa.sym} 700 600 0 0 {name=Cwire_q4 m=1 value=2f}
C {lab_pin.sym} 700 570 0 0 {name=l96 lab=q4}
C {lab_pin.sym} 700 630 0 0 {name=l97 lab=gnd}
C {capa.sym} 800 600 0 0 {name=Cwire_q5 m=1 value=2f}
C {lab_pin.sym} 800 570 0 0 {name=l98 lab=q5}
C {lab_pin.sym} 800 630 0 0 {name=l99 lab=gnd}
C {capa.sym} 900 600 0 0 {name=Cwire_q6 m=1 value=2f}
C {lab_pin.sym} 900 570 0 0 {name=l100 lab=q6}
C {lab_pin.sym} 900 630 0 0 {name=l101 lab=gnd}
C {capa.sym} 1000 600 0 0 {name=Cwire_q7 m=1 value=2f}
C {lab_pin.sym} 1000 570 0 0 {name=l102 lab=q7}
C {lab_pin.sym} 1000 630 0 0 {name=l103 lab=gnd}
C {capa.sym} 1100 600 0 0 {name=Cwire_borrow m=1 value=2f}
C {lab_pin.sym} 1100 570 0 0 {name=l104 lab=borrow}
C {lab_pin.sym} 1100 630 0 0 {name=l105 lab=gnd}
T {floorplan wire estimates} 0 660 0 0 0.2 0.2 {}
