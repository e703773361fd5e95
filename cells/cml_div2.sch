v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_div2: divide-by-2 of two CML latches in a ring, master on inp, slave on inn} -200 -400 0 0 0.3 0.3 {}
T {Gates AC-coupled from the tank (common mode 0.6 V is too low for tail plus clock pair at Vt 0.5 V).} -200 -370 0 0 0.3 0.3 {}
T {Master input crossed (dp=on, dn=op): the ring inverts once, so it divides by 2.} -200 -340 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p3 lab=op}
C {opin.sym} -200 -80 0 0 {name=p4 lab=on}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=ib_div}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 360 0 0 {name=MB l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 330 2 0 {name=l_MB_D sig_type=std_logic lab=ib_div}
C {lab_pin.sym} -120 360 0 0 {name=l_MB_G sig_type=std_logic lab=ib_div}
C {lab_pin.sym} -80 390 2 0 {name=l_MB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 360 2 0 {name=l_MB_B sig_type=std_logic lab=vss}
T {bias diode, 50 uA from bias; L 0.26u for mirror accuracy} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -120 0 0 {name=CCp model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -150 2 0 {name=l_CCp_P sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -90 2 0 {name=l_CCp_M sig_type=std_logic lab=cp}
T {65 fF: 4x the clock gates; keeps 80 % of the tank swing} -340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 120 0 0 {name=CCn model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} -400 90 2 0 {name=l_CCn_P sig_type=std_logic lab=inn}
C {lab_pin.sym} -400 150 2 0 {name=l_CCn_M sig_type=std_logic lab=cn}
T {matched coupling on inn} -340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -120 0 0 {name=RBp w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -150 2 0 {name=l_RBp_P sig_type=std_logic lab=cp}
C {lab_pin.sym} -700 -90 2 0 {name=l_RBp_M sig_type=std_logic lab=vcm}
T {20 kohm to the bias tap: 120 MHz corner, no loss at 6 GHz} -640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 120 0 0 {name=RBn w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 90 2 0 {name=l_RBn_P sig_type=std_logic lab=cn}
C {lab_pin.sym} -700 150 2 0 {name=l_RBn_M sig_type=std_logic lab=vcm}
T {matched} -640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 -120 0 0 {name=RT w=0.5u l=11.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -150 2 0 {name=l_RT_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1000 -90 2 0 {name=l_RT_M sig_type=std_logic lab=vcm}
T {6.0 over 18.0 kohm: clock gates at 0.75 vdd (0.9 V), room for tail and clock pair} -940 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 120 0 0 {name=RD w=0.5u l=34.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 90 2 0 {name=l_RD_P sig_type=std_logic lab=vcm}
C {lab_pin.sym} -1000 150 2 0 {name=l_RD_M sig_type=std_logic lab=vss}
T {18.0 kohm; the divider draws 50 uA} -940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=Rmp w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -150 2 0 {name=l_Rmp_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -90 2 0 {name=l_Rmp_M sig_type=std_logic lab=mp}
T {715 ohm: gm R of 2.5 so the ring starts from balance at ss; 0.4-0.5 V swing} 260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=Rmn w=1u l=2.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -150 2 0 {name=l_Rmn_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -90 2 0 {name=l_Rmn_M sig_type=std_logic lab=mn}
T {2.46u, 1.5 % low on purpose: the simulator keeps a symmetric ring balanced forever; this starts it from the DC point} 560 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mmd1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l_Mmd1_D sig_type=std_logic lab=mn}
C {lab_pin.sym} 180 0 0 0 {name=l_Mmd1_G sig_type=std_logic lab=on}
C {lab_pin.sym} 220 30 2 0 {name=l_Mmd1_S sig_type=std_logic lab=am}
C {lab_pin.sym} 220 0 2 0 {name=l_Mmd1_B sig_type=std_logic lab=vss}
T {track pair: 10u, Vt 0.5 V plus body effect needs the width to steer 0.8 mA} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mmd2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 2 0 {name=l_Mmd2_D sig_type=std_logic lab=mp}
C {lab_pin.sym} 480 0 0 0 {name=l_Mmd2_G sig_type=std_logic lab=op}
C {lab_pin.sym} 520 30 2 0 {name=l_Mmd2_S sig_type=std_logic lab=am}
C {lab_pin.sym} 520 0 2 0 {name=l_Mmd2_B sig_type=std_logic lab=vss}
T {track pair} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=Mml1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 2 0 {name=l_Mml1_D sig_type=std_logic lab=mn}
C {lab_pin.sym} 180 120 0 0 {name=l_Mml1_G sig_type=std_logic lab=mp}
C {lab_pin.sym} 220 150 2 0 {name=l_Mml1_S sig_type=std_logic lab=bm}
C {lab_pin.sym} 220 120 2 0 {name=l_Mml1_B sig_type=std_logic lab=vss}
T {hold pair: 8u, gm R about 2 to regenerate within a half cycle at ss} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=Mml2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 2 0 {name=l_Mml2_D sig_type=std_logic lab=mp}
C {lab_pin.sym} 480 120 0 0 {name=l_Mml2_G sig_type=std_logic lab=mn}
C {lab_pin.sym} 520 150 2 0 {name=l_Mml2_S sig_type=std_logic lab=bm}
C {lab_pin.sym} 520 120 2 0 {name=l_Mml2_B sig_type=std_logic lab=vss}
T {hold pair} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=Mmc1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 2 0 {name=l_Mmc1_D sig_type=std_logic lab=am}
C {lab_pin.sym} 180 240 0 0 {name=l_Mmc1_G sig_type=std_logic lab=cp}
C {lab_pin.sym} 220 270 2 0 {name=l_Mmc1_S sig_type=std_logic lab=tm}
C {lab_pin.sym} 220 240 2 0 {name=l_Mmc1_B sig_type=std_logic lab=vss}
T {clock to track; 5u: two per side keep the input near 15 fF} 260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=Mmc2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 210 2 0 {name=l_Mmc2_D sig_type=std_logic lab=bm}
C {lab_pin.sym} 480 240 0 0 {name=l_Mmc2_G sig_type=std_logic lab=cn}
C {lab_pin.sym} 520 270 2 0 {name=l_Mmc2_S sig_type=std_logic lab=tm}
C {lab_pin.sym} 520 240 2 0 {name=l_Mmc2_B sig_type=std_logic lab=vss}
T {clock to hold} 560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 360 0 0 {name=Mmt l=0.26u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 330 2 0 {name=l_Mmt_D sig_type=std_logic lab=tm}
C {lab_pin.sym} 330 360 0 0 {name=l_Mmt_G sig_type=std_logic lab=ib_div}
C {lab_pin.sym} 370 390 2 0 {name=l_Mmt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 360 2 0 {name=l_Mmt_B sig_type=std_logic lab=vss}
T {20 x the bias diode: 1 mA tail at 0.2 V drain} 410 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -120 0 0 {name=Rsp w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -150 2 0 {name=l_Rsp_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -90 2 0 {name=l_Rsp_M sig_type=std_logic lab=op}
T {715 ohm: gm R of 2.5 so the ring starts from balance at ss; 0.4-0.5 V swing} 860 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -120 0 0 {name=Rsn w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -150 2 0 {name=l_Rsn_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -90 2 0 {name=l_Rsn_M sig_type=std_logic lab=on}
T {matched load} 1160 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Msd1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l_Msd1_D sig_type=std_logic lab=on}
C {lab_pin.sym} 780 0 0 0 {name=l_Msd1_G sig_type=std_logic lab=mp}
C {lab_pin.sym} 820 30 2 0 {name=l_Msd1_S sig_type=std_logic lab=as}
C {lab_pin.sym} 820 0 2 0 {name=l_Msd1_B sig_type=std_logic lab=vss}
T {track pair: 10u, Vt 0.5 V plus body effect needs the width to steer 0.8 mA} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=Msd2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 2 0 {name=l_Msd2_D sig_type=std_logic lab=op}
C {lab_pin.sym} 1080 0 0 0 {name=l_Msd2_G sig_type=std_logic lab=mn}
C {lab_pin.sym} 1120 30 2 0 {name=l_Msd2_S sig_type=std_logic lab=as}
C {lab_pin.sym} 1120 0 2 0 {name=l_Msd2_B sig_type=std_logic lab=vss}
T {track pair} 1160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=Msl1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 2 0 {name=l_Msl1_D sig_type=std_logic lab=on}
C {lab_pin.sym} 780 120 0 0 {name=l_Msl1_G sig_type=std_logic lab=op}
C {lab_pin.sym} 820 150 2 0 {name=l_Msl1_S sig_type=std_logic lab=bs}
C {lab_pin.sym} 820 120 2 0 {name=l_Msl1_B sig_type=std_logic lab=vss}
T {hold pair: 8u, gm R about 2 to regenerate within a half cycle at ss} 860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=Msl2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 90 2 0 {name=l_Msl2_D sig_type=std_logic lab=op}
C {lab_pin.sym} 1080 120 0 0 {name=l_Msl2_G sig_type=std_logic lab=on}
C {lab_pin.sym} 1120 150 2 0 {name=l_Msl2_S sig_type=std_logic lab=bs}
C {lab_pin.sym} 1120 120 2 0 {name=l_Msl2_B sig_type=std_logic lab=vss}
T {hold pair} 1160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=Msc1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 2 0 {name=l_Msc1_D sig_type=std_logic lab=as}
C {lab_pin.sym} 780 240 0 0 {name=l_Msc1_G sig_type=std_logic lab=cn}
C {lab_pin.sym} 820 270 2 0 {name=l_Msc1_S sig_type=std_logic lab=ts}
C {lab_pin.sym} 820 240 2 0 {name=l_Msc1_B sig_type=std_logic lab=vss}
T {clock to track; 5u: two per side keep the input near 15 fF} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=Msc2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 210 2 0 {name=l_Msc2_D sig_type=std_logic lab=bs}
C {lab_pin.sym} 1080 240 0 0 {name=l_Msc2_G sig_type=std_logic lab=cp}
C {lab_pin.sym} 1120 270 2 0 {name=l_Msc2_S sig_type=std_logic lab=ts}
C {lab_pin.sym} 1120 240 2 0 {name=l_Msc2_B sig_type=std_logic lab=vss}
T {clock to hold} 1160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 360 0 0 {name=Mst l=0.26u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 330 2 0 {name=l_Mst_D sig_type=std_logic lab=ts}
C {lab_pin.sym} 930 360 0 0 {name=l_Mst_G sig_type=std_logic lab=ib_div}
C {lab_pin.sym} 970 390 2 0 {name=l_Mst_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 360 2 0 {name=l_Mst_B sig_type=std_logic lab=vss}
T {20 x the bias diode: 1 mA tail at 0.2 V drain} 1010 350 0 0 0.2 0.2 {}
