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
C {opin.sym} -400 280 0 0 {name=p8 lab=slip}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1000 0 0 {name=xdummy_slip VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} -40 1000 0 0 {name=l49 lab=fb}
C {lab_pin.sym} 40 1000 0 0 {name=l50 lab=fb_dummy_slip}
T {matches slip clock load on ref} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 1000 0 0 {name=xactive VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 340 980 0 0 {name=l51 lab=up_n}
C {lab_pin.sym} 340 1020 0 0 {name=l52 lab=dn_n}
C {lab_pin.sym} 460 1000 0 0 {name=l53 lab=active}
T {busy from q_n, up and dn unloaded} 360 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 700 1000 0 0 {name=xapart VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 640 980 0 0 {name=l54 lab=up_n}
C {lab_pin.sym} 640 1020 0 0 {name=l55 lab=dn_n}
C {lab_pin.sym} 760 1000 0 0 {name=l56 lab=apart}
T {exactly one high, low after reset} 660 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 1000 0 0 {name=xdummy_dn VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 960 1000 0 0 {name=l57 lab=dn_n}
C {lab_pin.sym} 1040 1000 0 0 {name=l58 lab=dn_n_dummy}
T {matches slip_stale load on up_n} 960 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 700 1300 0 0 {name=xslip_delay1 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 660 1300 0 0 {name=l59 lab=apart}
C {lab_pin.sym} 740 1300 0 0 {name=l60 lab=slip_delay1}
T {from apart: quiet in lock, sd2 spreads less than sd3} 660 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 900 1300 0 0 {name=xslip_delay2 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 860 1300 0 0 {name=l61 lab=slip_delay1}
C {lab_pin.sym} 940 1300 0 0 {name=l62 lab=slip_delay2}
T {slip threshold delay} 860 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1100 1300 0 0 {name=xslip_delay3 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1060 1300 0 0 {name=l63 lab=slip_delay2}
C {lab_pin.sym} 1140 1300 0 0 {name=l64 lab=slip_delay3}
T {slip threshold delay} 1060 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1300 1300 0 0 {name=xslip_delay4 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1260 1300 0 0 {name=l65 lab=slip_delay3}
C {lab_pin.sym} 1340 1300 0 0 {name=l66 lab=slip_delay4}
T {slip threshold delay} 1260 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1500 1300 0 0 {name=xslip_delay5 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1460 1300 0 0 {name=l67 lab=slip_delay4}
C {lab_pin.sym} 1540 1300 0 0 {name=l68 lab=slip_delay5}
T {slip threshold delay} 1460 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1700 1300 0 0 {name=xslip_delay6 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1660 1300 0 0 {name=l69 lab=slip_delay5}
C {lab_pin.sym} 1740 1300 0 0 {name=l70 lab=slip_delay6}
T {slip threshold delay} 1660 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1900 1300 0 0 {name=xslip_delay7 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1860 1300 0 0 {name=l71 lab=slip_delay6}
C {lab_pin.sym} 1940 1300 0 0 {name=l72 lab=slip_delay7}
T {slip threshold delay} 1860 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2100 1300 0 0 {name=xslip_delay8 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2060 1300 0 0 {name=l73 lab=slip_delay7}
C {lab_pin.sym} 2140 1300 0 0 {name=l74 lab=slip_delay8}
T {slip threshold delay} 2060 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2300 1300 0 0 {name=xslip_delay9 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2260 1300 0 0 {name=l75 lab=slip_delay8}
C {lab_pin.sym} 2340 1300 0 0 {name=l76 lab=slip_delay9}
T {slip threshold delay} 2260 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2500 1300 0 0 {name=xslip_delay10 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2460 1300 0 0 {name=l77 lab=slip_delay9}
C {lab_pin.sym} 2540 1300 0 0 {name=l78 lab=slip_delay10}
T {slip threshold delay} 2460 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2700 1300 0 0 {name=xslip_delay11 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2660 1300 0 0 {name=l79 lab=slip_delay10}
C {lab_pin.sym} 2740 1300 0 0 {name=l80 lab=slip_delay11}
T {slip threshold delay} 2660 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2900 1300 0 0 {name=xslip_delay12 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 2860 1300 0 0 {name=l81 lab=slip_delay11}
C {lab_pin.sym} 2940 1300 0 0 {name=l82 lab=slip_delay12}
T {slip threshold delay} 2860 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3100 1300 0 0 {name=xslip_delay13 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 3060 1300 0 0 {name=l83 lab=slip_delay12}
C {lab_pin.sym} 3140 1300 0 0 {name=l84 lab=slip_delay13}
T {slip threshold delay} 3060 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3300 1300 0 0 {name=xslip_delay14 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 3260 1300 0 0 {name=l85 lab=slip_delay13}
C {lab_pin.sym} 3340 1300 0 0 {name=l86 lab=slip_delay14}
T {slip threshold delay} 3260 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3500 1300 0 0 {name=xslip_trim VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 3460 1300 0 0 {name=l87 lab=slip_delay14}
C {lab_pin.sym} 3540 1300 0 0 {name=l88 lab=active_late}
T {sd1 centres threshold over corners} 3460 1345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 400 1600 0 0 {name=xclear VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 340 1580 0 0 {name=l89 lab=active_clear}
C {lab_pin.sym} 340 1620 0 0 {name=l90 lab=active}
C {lab_pin.sym} 460 1600 0 0 {name=l91 lab=clear_n}
T {clear at comparison start, no stale value} 360 1645 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 100 1600 0 0 {name=xslip_clear_delay VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 1600 0 0 {name=l110 lab=active}
C {lab_pin.sym} 140 1600 0 0 {name=l111 lab=active_clear}
T {one chain stage of clear} 60 1645 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 1600 0 0 {name=xslip_seen VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 710 1580 0 0 {name=l92 lab=active_late}
C {lab_pin.sym} 710 1600 0 0 {name=l93 lab=apart}
C {lab_pin.sym} 710 1620 0 0 {name=l94 lab=clear_n}
C {lab_pin.sym} 890 1580 0 0 {name=l95 lab=slip_seen}
C {lab_pin.sym} 890 1600 0 0 {name=l96 lab=slip_seen_n}
T {second edge missing at coarse delay} 760 1645 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1600 0 0 {name=xslip_held VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1110 1580 0 0 {name=l97 lab=rstb}
C {lab_pin.sym} 1110 1600 0 0 {name=l98 lab=slip_seen}
C {lab_pin.sym} 1110 1620 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1290 1580 0 0 {name=l100 lab=slip_held}
C {lab_pin.sym} 1290 1600 0 0 {name=l101 lab=slip_held_n}
T {captured at reset end} 1160 1645 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 1600 0 0 {name=xslip_stale VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1440 1580 0 0 {name=l102 lab=slip_held_n}
C {lab_pin.sym} 1440 1620 0 0 {name=l103 lab=up_n}
C {lab_pin.sym} 1560 1600 0 0 {name=l104 lab=slip_stale}
T {held or up, from q_n} 1460 1645 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 1600 0 0 {name=xslip VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 1710 1580 0 0 {name=l105 lab=ref}
C {lab_pin.sym} 1710 1600 0 0 {name=l106 lab=slip_stale}
C {lab_pin.sym} 1710 1620 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1890 1580 0 0 {name=l108 lab=slip}
C {lab_pin.sym} 1890 1600 0 0 {name=l109 lab=slip_n}
T {retimed to ref} 1760 1645 0 0 0.2 0.2 {}
