v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_buf: CML output buffer, 6.24-6.56 GHz tank outputs into the serializer clock input (ser_load, 50 fF a side)} -200 -560 0 0 0.3 0.3 {}
T {AC-coupled small pre-stage (keeps the tank load near 14 fF a side, frees the gate bias from the tank common mode),} -200 -530 0 0 0.3 0.3 {}
T {then the main CML stage; both tails mirrored from the 50 uA ib_buf. About 5 mA, 6 mW at tt.} -200 -500 0 0 0.3 0.3 {}
T {The gate bias settles with 21k x 168 fF, about 3.5 ns, if a run starts without an operating point.} -200 -470 0 0 0.3 0.3 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=ib_buf}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=RB1 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 2 0 {name=l_RB1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -370 2 0 {name=l_RB1_M sig_type=std_logic lab=vb}
T {6.4k: divider top; vb = 0.83 vdd, about 1.0 V at tt, 30 uA} 210 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RB2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 2 0 {name=l_RB2_P sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 -270 2 0 {name=l_RB2_M sig_type=std_logic lab=vss}
T {31k: divider bottom; vb leaves the pre-stage tail 0.2 V at ss} 210 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -400 0 0 {name=CCP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -430 2 0 {name=l_CCP_c0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 700 -370 2 0 {name=l_CCP_c1 sig_type=std_logic lab=gp}
T {153 fF coupling: 10x the gate, passes 0.9 of the tank swing; the tank sees about 14 fF} 810 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=CCN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 2 0 {name=l_CCN_c0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 -270 2 0 {name=l_CCN_c1 sig_type=std_logic lab=gn}
T {matched coupling cap for inn} 810 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -400 0 0 {name=RGP w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -430 2 0 {name=l_RGP_P sig_type=std_logic lab=vb}
C {lab_pin.sym} 1300 -370 2 0 {name=l_RGP_M sig_type=std_logic lab=gp}
T {21k gate bias: high-pass corner 45 MHz, about 11k of loss a side on the tank} 1410 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=RGN w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -330 2 0 {name=l_RGN_P sig_type=std_logic lab=vb}
C {lab_pin.sym} 1300 -270 2 0 {name=l_RGN_M sig_type=std_logic lab=gn}
T {matched gate bias for inn} 1410 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=M0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 2 0 {name=l_M0_D sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 80 -150 0 0 {name=l_M0_G sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 120 -120 2 0 {name=l_M0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -150 2 0 {name=l_M0_B sig_type=std_logic lab=vss}
T {bias diode, 50 uA in from bias, pin near 0.47 V; L 0.5u for mirror accuracy} 210 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=MT1 l=0.5u w=4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 2 0 {name=l_MT1_D sig_type=std_logic lab=t1}
C {lab_pin.sym} 80 -50 0 0 {name=l_MT1_G sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 120 -20 2 0 {name=l_MT1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -50 2 0 {name=l_MT1_B sig_type=std_logic lab=vss}
T {pre-stage tail, x32 = 1.4 mA at its 0.2 V drain} 210 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MT2 l=0.5u w=4u ng=1 m=76 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 2 0 {name=l_MT2_D sig_type=std_logic lab=t2}
C {lab_pin.sym} 80 50 0 0 {name=l_MT2_G sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 120 80 2 0 {name=l_MT2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 50 2 0 {name=l_MT2_B sig_type=std_logic lab=vss}
T {main tail, x76 = 3.4 mA at its 0.23 V drain} 210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -150 0 0 {name=R1P w=2u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -180 2 0 {name=l_R1P_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -120 2 0 {name=l_R1P_M sig_type=std_logic lab=ap}
T {425 ohm: 1.4 mA gives 0.6 V single-ended, enough to steer the main pair; pole with its gates near 9 GHz} 810 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -50 0 0 {name=R1N w=2u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -80 2 0 {name=l_R1N_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -20 2 0 {name=l_R1N_M sig_type=std_logic lab=an}
T {matched pre-stage load} 810 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 2 0 {name=l_M1P_D sig_type=std_logic lab=an}
C {lab_pin.sym} 680 100 0 0 {name=l_M1P_G sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 130 2 0 {name=l_M1P_S sig_type=std_logic lab=t1}
C {lab_pin.sym} 720 100 2 0 {name=l_M1P_B sig_type=std_logic lab=vss}
T {pre-stage pair: 8u steers 1.4 mA on the 0.4 V tank swing; wider adds input capacitance (10u: 17 fF)} 810 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M1N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 2 0 {name=l_M1N_D sig_type=std_logic lab=ap}
C {lab_pin.sym} 680 200 0 0 {name=l_M1N_G sig_type=std_logic lab=gn}
C {lab_pin.sym} 720 230 2 0 {name=l_M1N_S sig_type=std_logic lab=t1}
C {lab_pin.sym} 720 200 2 0 {name=l_M1N_B sig_type=std_logic lab=vss}
T {matched pre-stage device} 810 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -150 0 0 {name=R2P w=2u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -180 2 0 {name=l_R2P_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -120 2 0 {name=l_R2P_M sig_type=std_logic lab=outp}
T {190 ohm: 3.4 mA gives 0.65 V diff peak; pole with 50 fF load and 25 fF of drains near 11 GHz} 1410 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -50 0 0 {name=R2N w=2u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -80 2 0 {name=l_R2N_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -20 2 0 {name=l_R2N_M sig_type=std_logic lab=outn}
T {matched main load} 1410 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M2P l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 2 0 {name=l_M2P_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 100 0 0 {name=l_M2P_G sig_type=std_logic lab=ap}
C {lab_pin.sym} 1320 130 2 0 {name=l_M2P_S sig_type=std_logic lab=t2}
C {lab_pin.sym} 1320 100 2 0 {name=l_M2P_B sig_type=std_logic lab=vss}
T {main pair: 30u steers 3.4 mA on 0.5 V from the pre-stage} 1410 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M2N l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 2 0 {name=l_M2N_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 200 0 0 {name=l_M2N_G sig_type=std_logic lab=an}
C {lab_pin.sym} 1320 230 2 0 {name=l_M2N_S sig_type=std_logic lab=t2}
C {lab_pin.sym} 1320 200 2 0 {name=l_M2N_B sig_type=std_logic lab=vss}
T {matched main device} 1410 190 0 0 0.2 0.2 {}

T {wire capacitance (design review L3): estimated, one capacitor to vss a net, lvs_ignore=open so a drawn block's LVS netlist has none; basis: 0.1 fF/um for a minimum-width Metal1-3 wire (area, fringe and a share of its neighbours), 0.15 fF/um for the 3 um TopMetal1 tank lines, times a length estimated from the block's floor plan; a route between two blocks is split half in each block; vdd and vss are the supply grid (their capacitance is decoupling, moot against the benches' ideal supplies) and carry none} -200 420 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 500 0 0 {name=CW0 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} -200 470 0 0 {name=lw0a sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -200 530 0 0 {name=lw0b sig_type=std_logic lab=vss}
T {inp: 4 fF, half of a 50 um upper-metal route from the tank, 0.15 fF/um} -170 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 500 0 0 {name=CW1 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 500 470 0 0 {name=lw1a sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 500 530 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {inn: 4 fF, as inp} 530 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 500 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 470 0 0 {name=lw2a sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1200 530 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {gp: 2 fF, 20 um gate line} 1230 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 500 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1900 470 0 0 {name=lw3a sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1900 530 0 0 {name=lw3b sig_type=std_logic lab=vss}
T {gn: 2 fF, as gp} 1930 490 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 640 0 0 {name=CW4 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} -200 610 0 0 {name=lw4a sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -200 670 0 0 {name=lw4b sig_type=std_logic lab=vss}
T {vb: 3 fF, 30 um bias tap} -170 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 640 0 0 {name=CW5 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 500 610 0 0 {name=lw5a sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 500 670 0 0 {name=lw5b sig_type=std_logic lab=vss}
T {ib_buf: 5 fF, half of a 100 um route from bias} 530 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 640 0 0 {name=CW6 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 610 0 0 {name=lw6a sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=lw6b sig_type=std_logic lab=vss}
T {t1: 2 fF, 20 um tail strap} 1230 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 640 0 0 {name=CW7 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 1900 610 0 0 {name=lw7a sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1900 670 0 0 {name=lw7b sig_type=std_logic lab=vss}
T {t2: 3 fF, 30 um tail strap of the main pair} 1930 630 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 780 0 0 {name=CW8 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} -200 750 0 0 {name=lw8a sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -200 810 0 0 {name=lw8b sig_type=std_logic lab=vss}
T {ap: 3 fF, 30 um pre-stage output} -170 770 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 780 0 0 {name=CW9 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 500 750 0 0 {name=lw9a sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 500 810 0 0 {name=lw9b sig_type=std_logic lab=vss}
T {an: 3 fF, as ap} 530 770 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 780 0 0 {name=CW10 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 750 0 0 {name=lw10a sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1200 810 0 0 {name=lw10b sig_type=std_logic lab=vss}
T {outp: 3 fF, 30 um inside the block; the route to the serializer is in ser_load's 50 fF} 1230 770 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 780 0 0 {name=CW11 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 1900 750 0 0 {name=lw11a sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1900 810 0 0 {name=lw11b sig_type=std_logic lab=vss}
T {outn: 3 fF, as outp} 1930 770 0 0 0.2 0.2 {}
