v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p3 lab=gnd}
C {ipin.sym} -200 120 0 0 {name=p4 lab=en}
C {opin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {opin.sym} -200 200 0 0 {name=p6 lab=vcas}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ipump}
C {opin.sym} -200 280 0 0 {name=p8 lab=vbt}
C {iopin.sym} -200 320 0 0 {name=p9 lab=ihold}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MENP_D lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l_MENP_G lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l_MENP_S lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_MENP_B lab=vdd}
T {enable inverter} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_MENN_D lab=en_b}
C {lab_pin.sym} 280 0 0 0 {name=l_MENN_G lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l_MENN_S lab=gnd}
C {lab_pin.sym} 320 0 0 0 {name=l_MENN_B lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MLN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MLN1_D lab=off_hv}
C {lab_pin.sym} 580 0 0 0 {name=l_MLN1_G lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l_MLN1_S lab=gnd}
C {lab_pin.sym} 620 0 0 0 {name=l_MLN1_B lab=gnd}
T {level shift pull-down} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MLN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_MLN2_D lab=on_hv}
C {lab_pin.sym} 880 0 0 0 {name=l_MLN2_G lab=en_b}
C {lab_pin.sym} 920 30 0 0 {name=l_MLN2_S lab=gnd}
C {lab_pin.sym} 920 0 0 0 {name=l_MLN2_B lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MLP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_MLP1_D lab=off_hv}
C {lab_pin.sym} 1180 0 0 0 {name=l_MLP1_G lab=on_hv}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MLP1_S lab=vcc}
C {lab_pin.sym} 1220 0 0 0 {name=l_MLP1_B lab=vcc}
T {weak cross-coupled load} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MLP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l_MLP2_D lab=on_hv}
C {lab_pin.sym} 1480 0 0 0 {name=l_MLP2_G lab=off_hv}
C {lab_pin.sym} 1520 -30 0 0 {name=l_MLP2_S lab=vcc}
C {lab_pin.sym} 1520 0 0 0 {name=l_MLP2_B lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MDP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l_MDP1_D lab=pg1}
C {lab_pin.sym} 1780 0 0 0 {name=l_MDP1_G lab=on_hv}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MDP1_S lab=vcc}
C {lab_pin.sym} 1820 0 0 0 {name=l_MDP1_B lab=vcc}
T {pulls mirrors off} 1840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MDP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l_MDP2_D lab=pg2}
C {lab_pin.sym} 2080 0 0 0 {name=l_MDP2_G lab=on_hv}
C {lab_pin.sym} 2120 -30 0 0 {name=l_MDP2_S lab=vcc}
C {lab_pin.sym} 2120 0 0 0 {name=l_MDP2_B lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MDN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_MDN1_D lab=vbn}
C {lab_pin.sym} -20 240 0 0 {name=l_MDN1_G lab=off_hv}
C {lab_pin.sym} 20 270 0 0 {name=l_MDN1_S lab=gnd}
C {lab_pin.sym} 20 240 0 0 {name=l_MDN1_B lab=gnd}
T {pulls tails off} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l_MDN2_D lab=ncas}
C {lab_pin.sym} 280 240 0 0 {name=l_MDN2_G lab=en_b}
C {lab_pin.sym} 320 270 0 0 {name=l_MDN2_S lab=gnd}
C {lab_pin.sym} 320 240 0 0 {name=l_MDN2_B lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 240 0 0 {name=MSS l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l_MSS_D lab=sense}
C {lab_pin.sym} 580 240 0 0 {name=l_MSS_G lab=pg1}
C {lab_pin.sym} 620 210 0 0 {name=l_MSS_S lab=vcc}
C {lab_pin.sym} 620 240 0 0 {name=l_MSS_B lab=vcc}
T {senses core current} 640 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=MSW l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l_MSW_D lab=sense}
C {lab_pin.sym} 880 240 0 0 {name=l_MSW_G lab=vdd}
C {lab_pin.sym} 920 270 0 0 {name=l_MSW_S lab=gnd}
C {lab_pin.sym} 920 240 0 0 {name=l_MSW_B lab=gnd}
T {weak pull-down} 940 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 240 0 0 {name=MSP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l_MSP1_D lab=startp}
C {lab_pin.sym} 1180 240 0 0 {name=l_MSP1_G lab=off_hv}
C {lab_pin.sym} 1220 210 0 0 {name=l_MSP1_S lab=vcc}
C {lab_pin.sym} 1220 240 0 0 {name=l_MSP1_B lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 240 0 0 {name=MSP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l_MSP2_D lab=start}
C {lab_pin.sym} 1480 240 0 0 {name=l_MSP2_G lab=sense}
C {lab_pin.sym} 1520 210 0 0 {name=l_MSP2_S lab=startp}
C {lab_pin.sym} 1520 240 0 0 {name=l_MSP2_B lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 240 0 0 {name=MSN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l_MSN1_D lab=start}
C {lab_pin.sym} 1780 240 0 0 {name=l_MSN1_G lab=sense}
C {lab_pin.sym} 1820 270 0 0 {name=l_MSN1_S lab=gnd}
C {lab_pin.sym} 1820 240 0 0 {name=l_MSN1_B lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 240 0 0 {name=MSN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 0 {name=l_MSN2_D lab=start}
C {lab_pin.sym} 2080 240 0 0 {name=l_MSN2_G lab=off_hv}
C {lab_pin.sym} 2120 270 0 0 {name=l_MSN2_S lab=gnd}
C {lab_pin.sym} 2120 240 0 0 {name=l_MSN2_B lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_MS1_D lab=pg1}
C {lab_pin.sym} -20 480 0 0 {name=l_MS1_G lab=start}
C {lab_pin.sym} 20 510 0 0 {name=l_MS1_S lab=gnd}
C {lab_pin.sym} 20 480 0 0 {name=l_MS1_B lab=gnd}
T {start-up kick} 40 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 480 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l_MS2_D lab=pg2}
C {lab_pin.sym} 280 480 0 0 {name=l_MS2_G lab=start}
C {lab_pin.sym} 320 510 0 0 {name=l_MS2_S lab=gnd}
C {lab_pin.sym} 320 480 0 0 {name=l_MS2_B lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 480 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l_MP1_D lab=pg1}
C {lab_pin.sym} 580 480 0 0 {name=l_MP1_G lab=pg1}
C {lab_pin.sym} 620 450 0 0 {name=l_MP1_S lab=vcc}
C {lab_pin.sym} 620 480 0 0 {name=l_MP1_B lab=vcc}
T {core unit} 640 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l_MP2_D lab=nb}
C {lab_pin.sym} 880 480 0 0 {name=l_MP2_G lab=pg1}
C {lab_pin.sym} 920 450 0 0 {name=l_MP2_S lab=vcc}
C {lab_pin.sym} 920 480 0 0 {name=l_MP2_B lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MEN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l_MEN2_D lab=pg1}
C {lab_pin.sym} 1180 480 0 0 {name=l_MEN2_G lab=on_hv}
C {lab_pin.sym} 1220 510 0 0 {name=l_MEN2_S lab=c2t}
C {lab_pin.sym} 1220 480 0 0 {name=l_MEN2_B lab=gnd}
T {opens stack when off} 1240 525 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 480 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1520 450 0 0 {name=l_Q2C_C lab=c2t}
C {lab_pin.sym} 1480 480 0 0 {name=l_Q2C_B lab=vdd}
C {lab_pin.sym} 1520 510 0 0 {name=l_Q2C_E lab=c2}
C {lab_pin.sym} 1520 480 0 0 {name=l_Q2C_S lab=gnd}
T {cascode for vce} 1540 525 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 480 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1820 450 0 0 {name=l_Q2_C lab=c2}
C {lab_pin.sym} 1780 480 0 0 {name=l_Q2_B lab=nb}
C {lab_pin.sym} 1820 510 0 0 {name=l_Q2_E lab=e2}
C {lab_pin.sym} 1820 480 0 0 {name=l_Q2_S lab=gnd}
T {8x ratio} 1840 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 480 0 0 {name=R2 w=1e-6 l=27.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 450 0 0 {name=l_R2_P lab=e2}
C {lab_pin.sym} 2100 510 0 0 {name=l_R2_M lab=gnd}
T {ptat resistor} 2140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 720 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 690 0 0 {name=l_Q1_C lab=nb}
C {lab_pin.sym} -20 720 0 0 {name=l_Q1_B lab=nb}
C {lab_pin.sym} 20 750 0 0 {name=l_Q1_E lab=gnd}
C {lab_pin.sym} 20 720 0 0 {name=l_Q1_S lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 720 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l_MP3_D lab=y}
C {lab_pin.sym} 280 720 0 0 {name=l_MP3_G lab=pg1}
C {lab_pin.sym} 320 690 0 0 {name=l_MP3_S lab=vcc}
C {lab_pin.sym} 320 720 0 0 {name=l_MP3_B lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 720 0 0 {name=MEN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l_MEN3_D lab=y}
C {lab_pin.sym} 580 720 0 0 {name=l_MEN3_G lab=on_hv}
C {lab_pin.sym} 620 750 0 0 {name=l_MEN3_S lab=c3t}
C {lab_pin.sym} 620 720 0 0 {name=l_MEN3_B lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 720 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 690 0 0 {name=l_Q3C_C lab=c3t}
C {lab_pin.sym} 880 720 0 0 {name=l_Q3C_B lab=vdd}
C {lab_pin.sym} 920 750 0 0 {name=l_Q3C_E lab=c3}
C {lab_pin.sym} 920 720 0 0 {name=l_Q3C_S lab=gnd}
T {cascode for vce} 940 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 720 0 0 {name=MDN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l_MDN3_D lab=y}
C {lab_pin.sym} 1180 720 0 0 {name=l_MDN3_G lab=off_hv}
C {lab_pin.sym} 1220 750 0 0 {name=l_MDN3_S lab=gnd}
C {lab_pin.sym} 1220 720 0 0 {name=l_MDN3_B lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 720 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 690 0 0 {name=l_Q3_C lab=c3}
C {lab_pin.sym} 1480 720 0 0 {name=l_Q3_B lab=x}
C {lab_pin.sym} 1520 750 0 0 {name=l_Q3_E lab=gnd}
C {lab_pin.sym} 1520 720 0 0 {name=l_Q3_S lab=gnd}
C {sg13g2_pr/rppd.sym} 1800 720 0 0 {name=RC w=1e-6 l=119e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 690 0 0 {name=l_RC_P lab=x}
C {lab_pin.sym} 1800 750 0 0 {name=l_RC_M lab=gnd}
T {vbe resistor} 1840 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 720 0 0 {name=MN4 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l_MN4_D lab=pg2}
C {lab_pin.sym} 2080 720 0 0 {name=l_MN4_G lab=y}
C {lab_pin.sym} 2120 750 0 0 {name=l_MN4_S lab=x}
C {lab_pin.sym} 2120 720 0 0 {name=l_MN4_B lab=gnd}
T {wide for low gate} 2140 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MP5 l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l_MP5_D lab=pg2}
C {lab_pin.sym} -20 960 0 0 {name=l_MP5_G lab=pg2}
C {lab_pin.sym} 20 930 0 0 {name=l_MP5_S lab=vcc}
C {lab_pin.sym} 20 960 0 0 {name=l_MP5_B lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 300 960 0 0 {name=CY model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 930 0 0 {name=l_CY_c0 lab=y}
C {lab_pin.sym} 300 990 0 0 {name=l_CY_c1 lab=gnd}
T {loop compensation} 340 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 960 0 0 {name=MPVC l=1u w=4u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 0 {name=l_MPVC_D lab=vbn}
C {lab_pin.sym} 580 960 0 0 {name=l_MPVC_G lab=pg2}
C {lab_pin.sym} 620 930 0 0 {name=l_MPVC_S lab=vcc}
C {lab_pin.sym} 620 960 0 0 {name=l_MPVC_B lab=vcc}
T {ctat share 6 units} 640 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 960 0 0 {name=MPVP l=1u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 0 {name=l_MPVP_D lab=vbn}
C {lab_pin.sym} 880 960 0 0 {name=l_MPVP_G lab=pg1}
C {lab_pin.sym} 920 930 0 0 {name=l_MPVP_S lab=vcc}
C {lab_pin.sym} 920 960 0 0 {name=l_MPVP_B lab=vcc}
T {ptat share 4 units} 940 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=MNV l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l_MNV_D lab=vbn}
C {lab_pin.sym} 1180 960 0 0 {name=l_MNV_G lab=vbn}
C {lab_pin.sym} 1220 990 0 0 {name=l_MNV_S lab=gnd}
C {lab_pin.sym} 1220 960 0 0 {name=l_MNV_B lab=gnd}
T {exact tail unit} 1240 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 960 0 0 {name=CVBN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 930 0 0 {name=l_CVBN_c0 lab=vbn}
C {lab_pin.sym} 1500 990 0 0 {name=l_CVBN_c1 lab=gnd}
T {vbn decoupling} 1540 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 960 0 0 {name=MPIC l=1u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 0 {name=l_MPIC_D lab=ncas}
C {lab_pin.sym} 1780 960 0 0 {name=l_MPIC_G lab=pg2}
C {lab_pin.sym} 1820 930 0 0 {name=l_MPIC_S lab=vcc}
C {lab_pin.sym} 1820 960 0 0 {name=l_MPIC_B lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 960 0 0 {name=MPIP l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 990 0 0 {name=l_MPIP_D lab=ncas}
C {lab_pin.sym} 2080 960 0 0 {name=l_MPIP_G lab=pg1}
C {lab_pin.sym} 2120 930 0 0 {name=l_MPIP_S lab=vcc}
C {lab_pin.sym} 2120 960 0 0 {name=l_MPIP_B lab=vcc}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RLIFT w=1e-6 l=15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l_RLIFT_P lab=ncas}
C {lab_pin.sym} 0 1230 0 0 {name=l_RLIFT_M lab=npump}
T {cascode lift 0.2 V} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNCD l=1u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l_MNCD_D lab=npump}
C {lab_pin.sym} 280 1200 0 0 {name=l_MNCD_G lab=ncas}
C {lab_pin.sym} 320 1230 0 0 {name=l_MNCD_S lab=nfoot}
C {lab_pin.sym} 320 1200 0 0 {name=l_MNCD_B lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNID l=4u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l_MNID_D lab=nfoot}
C {lab_pin.sym} 580 1200 0 0 {name=l_MNID_G lab=npump}
C {lab_pin.sym} 620 1230 0 0 {name=l_MNID_S lab=gnd}
C {lab_pin.sym} 620 1200 0 0 {name=l_MNID_B lab=gnd}
T {50 uA reference} 640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MNCO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l_MNCO_D lab=ipump}
C {lab_pin.sym} 880 1200 0 0 {name=l_MNCO_G lab=ncas}
C {lab_pin.sym} 920 1230 0 0 {name=l_MNCO_S lab=nout}
C {lab_pin.sym} 920 1200 0 0 {name=l_MNCO_B lab=gnd}
T {output cascode} 940 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNIO l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l_MNIO_D lab=nout}
C {lab_pin.sym} 1180 1200 0 0 {name=l_MNIO_G lab=npump}
C {lab_pin.sym} 1220 1230 0 0 {name=l_MNIO_S lab=gnd}
C {lab_pin.sym} 1220 1200 0 0 {name=l_MNIO_B lab=gnd}
T {10 uA sink} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RCAS w=2e-6 l=7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l_RCAS_P lab=vcc}
C {lab_pin.sym} 1500 1230 0 0 {name=l_RCAS_M lab=vcas}
T {0.2 V drop} 1540 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MNC l=1u w=20u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l_MNC_D lab=vcas}
C {lab_pin.sym} 1780 1200 0 0 {name=l_MNC_G lab=vbn}
C {lab_pin.sym} 1820 1230 0 0 {name=l_MNC_S lab=gnd}
C {lab_pin.sym} 1820 1200 0 0 {name=l_MNC_B lab=gnd}
T {sinks 200 uA} 1840 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=CCAS model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l_CCAS_c0 lab=vcas}
C {lab_pin.sym} 2100 1230 0 0 {name=l_CCAS_c1 lab=vcc}
T {holds vcas to vcc} 2140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MPVT l=1u w=4u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l_MPVT_D lab=vbt}
C {lab_pin.sym} -20 1440 0 0 {name=l_MPVT_G lab=pg1}
C {lab_pin.sym} 20 1410 0 0 {name=l_MPVT_S lab=vcc}
C {lab_pin.sym} 20 1440 0 0 {name=l_MPVT_B lab=vcc}
T {ptat only, 12 units} 40 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1440 0 0 {name=MNVT l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 0 {name=l_MNVT_D lab=vbt}
C {lab_pin.sym} 280 1440 0 0 {name=l_MNVT_G lab=vbt}
C {lab_pin.sym} 320 1470 0 0 {name=l_MNVT_S lab=gnd}
C {lab_pin.sym} 320 1440 0 0 {name=l_MNVT_B lab=gnd}
T {ring tail unit} 340 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1440 0 0 {name=CVBT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1410 0 0 {name=l_CVBT_c0 lab=vbt}
C {lab_pin.sym} 600 1470 0 0 {name=l_CVBT_c1 lab=gnd}
T {vbt decoupling} 640 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1440 0 0 {name=MDNT l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1410 0 0 {name=l_MDNT_D lab=vbt}
C {lab_pin.sym} 880 1440 0 0 {name=l_MDNT_G lab=off_hv}
C {lab_pin.sym} 920 1470 0 0 {name=l_MDNT_S lab=gnd}
C {lab_pin.sym} 920 1440 0 0 {name=l_MDNT_B lab=gnd}
T {pulls ring tails off} 940 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1440 0 0 {name=MPHC l=1u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l_MPHC_D lab=ihold}
C {lab_pin.sym} 1180 1440 0 0 {name=l_MPHC_G lab=pg2}
C {lab_pin.sym} 1220 1410 0 0 {name=l_MPHC_S lab=vcc}
C {lab_pin.sym} 1220 1440 0 0 {name=l_MPHC_B lab=vcc}
T {hold ladder, vbe share} 1240 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1440 0 0 {name=MPHP l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l_MPHP_D lab=ihold}
C {lab_pin.sym} 1480 1440 0 0 {name=l_MPHP_G lab=pg1}
C {lab_pin.sym} 1520 1410 0 0 {name=l_MPHP_S lab=vcc}
C {lab_pin.sym} 1520 1440 0 0 {name=l_MPHP_B lab=vcc}
T {hold ladder, ptat share} 1540 1485 0 0 0.2 0.2 {}
