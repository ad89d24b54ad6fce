v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fb}
C {opin.sym} -400 160 0 0 {name=p5 lab=up}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=window}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=up}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=up_n}
T {ref edge sets up} -40 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=xdown VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -90 180 0 0 {name=l6 lab=fb}
C {lab_pin.sym} -90 200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 90 180 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 90 200 0 0 {name=l10 lab=dn_n}
T {fb edge sets dn} -40 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 100 0 0 {name=xboth VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 340 80 0 0 {name=l11 lab=up}
C {lab_pin.sym} 340 120 0 0 {name=l12 lab=dn}
C {lab_pin.sym} 460 100 0 0 {name=l13 lab=both_n}
T {both high} 360 145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 700 100 0 0 {name=xreset VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 660 100 0 0 {name=l14 lab=both_n}
C {lab_pin.sym} 740 100 0 0 {name=l15 lab=rstb}
T {reset delay sets overlap} 660 145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=xdummy VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -40 400 0 0 {name=l16 lab=fb}
C {lab_pin.sym} 40 400 0 0 {name=l17 lab=fb_dummy}
T {matches ref clock load} -40 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 400 400 0 0 {name=xbusy VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 340 380 0 0 {name=l18 lab=up}
C {lab_pin.sym} 340 420 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 460 400 0 0 {name=l20 lab=busy}
T {first edge of comparison} 360 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 700 400 0 0 {name=xdelay1 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 660 400 0 0 {name=l21 lab=busy}
C {lab_pin.sym} 740 400 0 0 {name=l22 lab=busy_mid}
T {window threshold delay} 660 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 900 400 0 0 {name=xdelay2 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 860 400 0 0 {name=l23 lab=busy_mid}
C {lab_pin.sym} 940 400 0 0 {name=l24 lab=busy_late}
T {window threshold delay} 860 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 400 0 0 {name=xseen VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1110 380 0 0 {name=l25 lab=busy_late}
C {lab_pin.sym} 1110 400 0 0 {name=l26 lab=both_n}
C {lab_pin.sym} 1110 420 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1290 380 0 0 {name=l28 lab=seen}
C {lab_pin.sym} 1290 400 0 0 {name=l29 lab=seen_n}
T {second edge still missing} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 400 0 0 {name=xheld VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1510 380 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 1510 400 0 0 {name=l31 lab=seen}
C {lab_pin.sym} 1510 420 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1690 380 0 0 {name=l33 lab=held}
C {lab_pin.sym} 1690 400 0 0 {name=l34 lab=held_n}
T {captured at reset end} 1560 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1900 400 0 0 {name=xstale VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1840 380 0 0 {name=l35 lab=held}
C {lab_pin.sym} 1840 420 0 0 {name=l36 lab=up}
C {lab_pin.sym} 1960 400 0 0 {name=l37 lab=stale}
T {or up still high} 1860 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2200 400 0 0 {name=xwindow VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2110 380 0 0 {name=l38 lab=ref}
C {lab_pin.sym} 2110 400 0 0 {name=l39 lab=stale}
C {lab_pin.sym} 2110 420 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2290 380 0 0 {name=l41 lab=window}
C {lab_pin.sym} 2290 400 0 0 {name=l42 lab=window_n}
T {retimed to ref} 2160 445 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=Cwire_up m=1 value=2f}
C {lab_pin.sym} 0 670 0 0 {name=l43 lab=up}
C {lab_pin.sym} 0 730 0 0 {name=l44 lab=gnd}
C {capa.sym} 200 700 0 0 {name=Cwire_dn m=1 value=2f}
C {lab_pin.sym} 200 670 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 200 730 0 0 {name=l46 lab=gnd}
C {capa.sym} 400 700 0 0 {name=Cwire_rstb m=1 value=2f}
C {lab_pin.sym} 400 670 0 0 {name=l47 lab=rstb}
C {lab_pin.sym} 400 730 0 0 {name=l48 lab=gnd}
T {fan-out wiring} -40 760 0 0 0.2 0.2 {}
