v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vcas}
C {ipin.sym} -200 160 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 200 0 0 {name=p6 lab=inn}
C {opin.sym} -200 240 0 0 {name=p7 lab=outp}
C {opin.sym} -200 280 0 0 {name=p8 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_QAP_C lab=ap}
C {lab_pin.sym} -20 0 0 0 {name=l_QAP_B lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l_QAP_E lab=tail1}
C {lab_pin.sym} 20 0 0 0 {name=l_QAP_S lab=gnd}
T {input pair} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QAN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l_QAN_C lab=an}
C {lab_pin.sym} 280 0 0 0 {name=l_QAN_B lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l_QAN_E lab=tail1}
C {lab_pin.sym} 320 0 0 0 {name=l_QAN_S lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l_QCP_C lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l_QCP_B lab=vcas}
C {lab_pin.sym} 620 30 0 0 {name=l_QCP_E lab=ap}
C {lab_pin.sym} 620 0 0 0 {name=l_QCP_S lab=gnd}
T {cascode for vce} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l_QCN_C lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l_QCN_B lab=vcas}
C {lab_pin.sym} 920 30 0 0 {name=l_QCN_E lab=an}
C {lab_pin.sym} 920 0 0 0 {name=l_QCN_S lab=gnd}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1P w=2e-6 l=7.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l_R1P_P lab=vcc}
C {lab_pin.sym} 1200 30 0 0 {name=l_R1P_M lab=outp}
T {load 330 mV} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1N w=2e-6 l=7.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l_R1N_P lab=vcc}
C {lab_pin.sym} 1500 30 0 0 {name=l_R1N_M lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MT1 l=1u w=20u ng=4 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MT1_D lab=tail1}
C {lab_pin.sym} 1780 0 0 0 {name=l_MT1_G lab=vbn}
C {lab_pin.sym} 1820 30 0 0 {name=l_MT1_S lab=gnd}
C {lab_pin.sym} 1820 0 0 0 {name=l_MT1_B lab=gnd}
T {tail 0.3 mA} 1840 45 0 0 0.2 0.2 {}
C {capa.sym} 2100 0 0 0 {name=Cwire_outp m=1 value=8f}
C {lab_pin.sym} 2100 -30 0 0 {name=l_Cwire_outp_p lab=outp}
C {lab_pin.sym} 2100 30 0 0 {name=l_Cwire_outp_m lab=gnd}
T {route to divider} 2140 45 0 0 0.2 0.2 {}
C {capa.sym} 0 240 0 0 {name=Cwire_outn m=1 value=8f}
C {lab_pin.sym} 0 210 0 0 {name=l_Cwire_outn_p lab=outn}
C {lab_pin.sym} 0 270 0 0 {name=l_Cwire_outn_m lab=gnd}
