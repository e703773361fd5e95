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
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=Rmn w=1u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -150 2 0 {name=l_Rmn_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -90 2 0 {name=l_Rmn_M sig_type=std_logic lab=mn}
T {matched load: the start-up aid the first cut had here (one load 1.5 % short) is the benches' own now, a small capacitor on mn} 560 -130 0 0 0.2 0.2 {}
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

T {wire capacitance (design review L3): estimated, one capacitor to vss a net, lvs_ignore=open so a drawn block's LVS netlist has none; basis: 0.1 fF/um for a minimum-width Metal1-3 wire (area, fringe and a share of its neighbours), 0.15 fF/um for the 3 um TopMetal1 tank lines, times a length estimated from the block's floor plan; a route between two blocks is split half in each block; vdd and vss are the supply grid (their capacitance is decoupling, moot against the benches' ideal supplies) and carry none} -1000 520 0 0 0.25 0.25 {}
C {devices/capa.sym} -1000 600 0 0 {name=CW0 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -1000 570 0 0 {name=lw0a sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -1000 630 0 0 {name=lw0b sig_type=std_logic lab=vss}
T {inp: 4 fF, half of a 50 um upper-metal route from the tank, 0.15 fF/um} -970 590 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 600 0 0 {name=CW1 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -300 570 0 0 {name=lw1a sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -300 630 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {inn: 4 fF, as inp} -270 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 600 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 400 570 0 0 {name=lw2a sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 400 630 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {cp: 2 fF, 20 um to both clock gates} 430 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 600 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1100 570 0 0 {name=lw3a sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1100 630 0 0 {name=lw3b sig_type=std_logic lab=vss}
T {cn: 2 fF, as cp} 1130 590 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 740 0 0 {name=CW4 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} -1000 710 0 0 {name=lw4a sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -1000 770 0 0 {name=lw4b sig_type=std_logic lab=vss}
T {vcm: 3 fF, 30 um bias tap} -970 730 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 740 0 0 {name=CW5 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -300 710 0 0 {name=lw5a sig_type=std_logic lab=ib_div}
C {devices/lab_pin.sym} -300 770 0 0 {name=lw5b sig_type=std_logic lab=vss}
T {ib_div: 5 fF, half of a 100 um route from bias} -270 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 740 0 0 {name=CW6 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 400 710 0 0 {name=lw6a sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 400 770 0 0 {name=lw6b sig_type=std_logic lab=vss}
T {mp: 3 fF, latch output and cross-coupling, 30 um} 430 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 740 0 0 {name=CW7 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 1100 710 0 0 {name=lw7a sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1100 770 0 0 {name=lw7b sig_type=std_logic lab=vss}
T {mn: 3 fF, as mp} 1130 730 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 880 0 0 {name=CW8 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -1000 850 0 0 {name=lw8a sig_type=std_logic lab=op}
C {devices/lab_pin.sym} -1000 910 0 0 {name=lw8b sig_type=std_logic lab=vss}
T {op: 4 fF, latch output, cross-coupling and half of the route to c2c, 40 um} -970 870 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 880 0 0 {name=CW9 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -300 850 0 0 {name=lw9a sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -300 910 0 0 {name=lw9b sig_type=std_logic lab=vss}
T {on: 4 fF, as op} -270 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 880 0 0 {name=CW10 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 400 850 0 0 {name=lw10a sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 400 910 0 0 {name=lw10b sig_type=std_logic lab=vss}
T {am: 1.5 fF, 15 um source strap} 430 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 880 0 0 {name=CW11 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 1100 850 0 0 {name=lw11a sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 1100 910 0 0 {name=lw11b sig_type=std_logic lab=vss}
T {bm: 1.5 fF, as am} 1130 870 0 0 0.2 0.2 {}
C {devices/capa.sym} -1000 1020 0 0 {name=CW12 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} -1000 990 0 0 {name=lw12a sig_type=std_logic lab=as}
C {devices/lab_pin.sym} -1000 1050 0 0 {name=lw12b sig_type=std_logic lab=vss}
T {as: 1.5 fF, as am} -970 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 1020 0 0 {name=CW13 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} -300 990 0 0 {name=lw13a sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} -300 1050 0 0 {name=lw13b sig_type=std_logic lab=vss}
T {bs: 1.5 fF, as am} -270 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1020 0 0 {name=CW14 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 400 990 0 0 {name=lw14a sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 400 1050 0 0 {name=lw14b sig_type=std_logic lab=vss}
T {tm: 1.5 fF, 15 um tail strap} 430 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1020 0 0 {name=CW15 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 1100 990 0 0 {name=lw15a sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 1100 1050 0 0 {name=lw15b sig_type=std_logic lab=vss}
T {ts: 1.5 fF, as tm} 1130 1010 0 0 0.2 0.2 {}
