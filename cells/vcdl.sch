v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vcdl: current-starved CMOS delay line, the loop's proportional path (vctrl up shortens the line)} -400 -900 0 0 0.35 0.35 {}
T {I_vi = I0 + I_A(vctrl) + I_B(vctrl): 25 uA from bias plus two rppd-degenerated NMOS on vctrl (gates only); B turns on mid-window so that 1/I_vi, and the delay, fall linearly with vctrl.} -400 -860 0 0 0.25 0.25 {}
T {Trim: I_starve = I_vi*(10 + 2*!t0 + 4*!t1 + 8*!t2 + 16*!t3)/13 (MPD has 13 units), so Kd rises with the code, 4:1 in current over 16 codes.} -400 -830 0 0 0.25 0.25 {}
T {ring=1: the input is held low until a timer (> longest line delay) has run, then the line closes through NAND(outb,en): one edge.} -400 -800 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=in}
C {opin.sym} -400 -660 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=t3}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=t2}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=t1}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=t0}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=ring}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=ib_vcdl}
C {iopin.sym} -400 -340 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vss}
T {V-to-I and trim mirror} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MNR l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 2 0 {name=l23 sig_type=std_logic lab=ib_vcdl}
C {lab_pin.sym} 20 -670 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -700 0 0 {name=l25 sig_type=std_logic lab=ib_vcdl}
C {lab_pin.sym} 20 -700 2 0 {name=l26 sig_type=std_logic lab=vss}
T {ib_vcdl diode: 50 uA from bias ends here; L=1u for matching with MN0} 60 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -580 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -610 2 0 {name=l1001 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 20 -550 2 0 {name=l1002 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -580 0 0 {name=l1003 sig_type=std_logic lab=ib_vcdl}
C {lab_pin.sym} 20 -580 2 0 {name=l1004 sig_type=std_logic lab=vss}
T {I0 = 50 uA * 2u/4u = 25 uA from bias: three quarters of I_vi at 0.60 V (the square-law fit of 1/I linear in vctrl)} 60 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -460 0 0 {name=MVA l=1u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -490 2 0 {name=l1005 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 20 -430 2 0 {name=l1006 sig_type=std_logic lab=nsa}
C {lab_pin.sym} -20 -460 0 0 {name=l1007 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 -460 2 0 {name=l1008 sig_type=std_logic lab=vss}
T {V-to-I branch A: on over the whole window, a gate only on vctrl; narrow so that RA sets its slope} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=RA w=0.5u l=70u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -370 2 0 {name=l1009 sig_type=std_logic lab=nsa}
C {lab_pin.sym} 0 -310 2 0 {name=l1010 sig_type=std_logic lab=vss}
T {rppd ~36 kOhm: branch A slope ~ 1/RA; RA and the bias's rppd move together, so (1/RA)/I0 holds over corners} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -700 0 0 {name=MVB l=1u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -730 2 0 {name=l1011 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 370 -670 2 0 {name=l1012 sig_type=std_logic lab=nsb}
C {lab_pin.sym} 330 -700 0 0 {name=l1013 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 370 -700 2 0 {name=l1014 sig_type=std_logic lab=vss}
T {V-to-I branch B: turns on near 0.55 V and adds slope above it, so I_vi bends up as 1/(B - vctrl) and Kd stays flat} 410 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 -580 0 0 {name=RB w=0.5u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -610 2 0 {name=l1015 sig_type=std_logic lab=nsb}
C {lab_pin.sym} 350 -550 2 0 {name=l1016 sig_type=std_logic lab=vss}
T {rppd ~19 kOhm: branch B slope; its source sits at I_off*RB ~ 0.15 V, which lifts B's knee} 390 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -460 0 0 {name=MNX l=1u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -490 2 0 {name=l1017 sig_type=std_logic lab=pof}
C {lab_pin.sym} 370 -430 2 0 {name=l1018 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 -460 0 0 {name=l1019 sig_type=std_logic lab=ib_vcdl}
C {lab_pin.sym} 370 -460 2 0 {name=l1020 sig_type=std_logic lab=vss}
T {I_off = 50 uA * 0.65u/4u ~ 8 uA from bias} 410 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -340 0 0 {name=MPX l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -310 2 0 {name=l1021 sig_type=std_logic lab=pof}
C {lab_pin.sym} 370 -370 2 0 {name=l1022 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -340 0 0 {name=l1023 sig_type=std_logic lab=pof}
C {lab_pin.sym} 370 -340 2 0 {name=l1024 sig_type=std_logic lab=vdd}
T {PMOS diode of I_off} 410 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -220 0 0 {name=MPY l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -190 2 0 {name=l1025 sig_type=std_logic lab=nsb}
C {lab_pin.sym} 370 -250 2 0 {name=l1026 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -220 0 0 {name=l1027 sig_type=std_logic lab=pof}
C {lab_pin.sym} 370 -220 2 0 {name=l1028 sig_type=std_logic lab=vdd}
T {I_off into RB: B's knee offset I_off*RB tracks the bandgap, not the rppd corner} 410 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPD l=1u w=1u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 2 0 {name=l45 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 20 -250 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -220 0 0 {name=l47 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 20 -220 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {diode carrying I_vi; 13 units, so each trim unit carries I_vi/13 (sets the top code's delay, 4.6 ns at ss)} 60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -220 0 0 {name=CPV model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -250 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -190 2 0 {name=l52 sig_type=std_logic lab=vpvi}
T {decouples vpvi from stage kicks} -160 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=MPB5 l=1u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 2 0 {name=l55 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -730 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -700 0 0 {name=l57 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 720 -700 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {base leg, 10 units, always on: sets the slowest code; the legs add 30 units, a 4:1 current span} 760 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -580 0 0 {name=MSW0 l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -550 2 0 {name=l61 sig_type=std_logic lab=y0}
C {lab_pin.sym} 720 -610 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -580 0 0 {name=l63 sig_type=std_logic lab=t0}
C {lab_pin.sym} 720 -580 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {source switch of leg 0: on when t0=0, wide so its drop is a few mV} 760 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=MPT0 l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 2 0 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -490 2 0 {name=l68 sig_type=std_logic lab=y0}
C {lab_pin.sym} 680 -460 0 0 {name=l69 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 720 -460 2 0 {name=l70 sig_type=std_logic lab=vdd}
T {trim leg 0: 2 units of I_vi/13} 760 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=MSW1 l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -310 2 0 {name=l73 sig_type=std_logic lab=y1}
C {lab_pin.sym} 720 -370 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -340 0 0 {name=l75 sig_type=std_logic lab=t1}
C {lab_pin.sym} 720 -340 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {source switch of leg 1: on when t1=0, wide so its drop is a few mV} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 0 {name=MPT1 l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 2 0 {name=l79 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -250 2 0 {name=l80 sig_type=std_logic lab=y1}
C {lab_pin.sym} 680 -220 0 0 {name=l81 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 720 -220 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {trim leg 1: 4 units of I_vi/13} 760 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MSW2 l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 2 0 {name=l85 sig_type=std_logic lab=y2}
C {lab_pin.sym} 720 -130 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l87 sig_type=std_logic lab=t2}
C {lab_pin.sym} 720 -100 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {source switch of leg 2: on when t2=0, wide so its drop is a few mV} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 20 0 0 {name=MPT2 l=1u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 50 2 0 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -10 2 0 {name=l92 sig_type=std_logic lab=y2}
C {lab_pin.sym} 680 20 0 0 {name=l93 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 720 20 2 0 {name=l94 sig_type=std_logic lab=vdd}
T {trim leg 2: 8 units of I_vi/13} 760 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 140 0 0 {name=MSW3 l=0.13u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 2 0 {name=l97 sig_type=std_logic lab=y3}
C {lab_pin.sym} 720 110 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 140 0 0 {name=l99 sig_type=std_logic lab=t3}
C {lab_pin.sym} 720 140 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {source switch of leg 3: on when t3=0, wide so its drop is a few mV} 760 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MPT3 l=1u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 290 2 0 {name=l103 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 230 2 0 {name=l104 sig_type=std_logic lab=y3}
C {lab_pin.sym} 680 260 0 0 {name=l105 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 720 260 2 0 {name=l106 sig_type=std_logic lab=vdd}
T {trim leg 3: 16 units of I_vi/13} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=MNB l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -730 2 0 {name=l109 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 -670 2 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -700 0 0 {name=l111 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 -700 2 0 {name=l112 sig_type=std_logic lab=vss}
T {starve diode, 2 stage units: each stage's NMOS carries I_trim/2; 4u wide so that a stage's starve device saturates with little headroom at code 0 (2u lost Kd at 0.75 V there)} 1460 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -580 0 0 {name=MNM l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -610 2 0 {name=l115 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -550 2 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -580 0 0 {name=l117 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 -580 2 0 {name=l118 sig_type=std_logic lab=vss}
T {copies one stage unit into the PMOS starve diode} 1460 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -460 0 0 {name=MPB l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 2 0 {name=l121 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -490 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -460 0 0 {name=l123 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -460 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {PMOS starve diode, one stage unit: rising and falling edges starve alike} 1460 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -640 0 0 {name=CBN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -670 2 0 {name=l127 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1200 -610 2 0 {name=l128 sig_type=std_logic lab=vss}
T {decouples vbn} 1240 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=CBP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -370 2 0 {name=l132 sig_type=std_logic lab=vbp}
T {decouples vbp} 1240 -410 0 0 0.2 0.2 {}
T {input mux, ring closure, timer} 2100 -760 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 -700 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2060 -700 0 0 {name=l136 sig_type=std_logic lab=ring}
C {lab_pin.sym} 2140 -700 2 0 {name=l137 sig_type=std_logic lab=ringb}
T {ringb} 2060 -670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2100 -600 0 0 {name=XG1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 -620 0 0 {name=l140 sig_type=std_logic lab=in}
C {lab_pin.sym} 2040 -580 0 0 {name=l141 sig_type=std_logic lab=ringb}
C {lab_pin.sym} 2160 -600 2 0 {name=l142 sig_type=std_logic lab=na}
T {passes in while ring=0} 2040 -560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2100 -500 0 0 {name=XG2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 -520 0 0 {name=l145 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2040 -480 0 0 {name=l146 sig_type=std_logic lab=en}
C {lab_pin.sym} 2160 -500 2 0 {name=l147 sig_type=std_logic lab=nb}
T {ring feedback, inverting over the line} 2040 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2100 -400 0 0 {name=XG3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 -420 0 0 {name=l150 sig_type=std_logic lab=na}
C {lab_pin.sym} 2040 -380 0 0 {name=l151 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2160 -400 2 0 {name=l152 sig_type=std_logic lab=lin}
T {line input: in, or not(out) once en=1} 2040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -240 0 0 {name=MPTM l=1u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -210 2 0 {name=l155 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2120 -270 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -240 0 0 {name=l157 sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 2120 -240 2 0 {name=l158 sig_type=std_logic lab=vdd}
T {timer charge current, a fraction of a uA from vpvi (0.75u: I_vi per unit is below the first cut's)} 2160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -240 0 0 {name=CT model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -270 2 0 {name=l161 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1900 -210 2 0 {name=l162 sig_type=std_logic lab=vss}
T {timer cap: en rises about 20-25 ns after ring, beyond the longest line delay (about 6 ns)} 1940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -120 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -150 2 0 {name=l165 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2120 -90 2 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -120 0 0 {name=l167 sig_type=std_logic lab=ringb}
C {lab_pin.sym} 2120 -120 2 0 {name=l168 sig_type=std_logic lab=vss}
T {holds vt at 0 while ring=0} 2160 -130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 0 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2060 0 0 0 {name=l171 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2140 0 2 0 {name=l172 sig_type=std_logic lab=vtb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 100 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2060 100 0 0 {name=l174 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 2140 100 2 0 {name=l175 sig_type=std_logic lab=en}
T {en: the line is empty, close the ring} 2060 130 0 0 0.2 0.2 {}
T {8 starved inverters at L=2x minimum} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSP1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l179 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -30 2 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l181 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 0 2 0 {name=l182 sig_type=std_logic lab=vdd}
T {starves the rise; 8u/0.5u: low Vdsat at code 0's current} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 2 0 {name=l185 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 90 2 0 {name=l186 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 120 0 0 {name=l187 sig_type=std_logic lab=lin}
C {lab_pin.sym} 20 120 2 0 {name=l188 sig_type=std_logic lab=vdd}
T {inverter, 2x min L} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 2 0 {name=l191 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 270 2 0 {name=l192 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 240 0 0 {name=l193 sig_type=std_logic lab=lin}
C {lab_pin.sym} 20 240 2 0 {name=l194 sig_type=std_logic lab=vss}
T {inverter, 2x min L} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MSN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 2 0 {name=l197 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 390 2 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l199 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 360 2 0 {name=l200 sig_type=std_logic lab=vss}
T {starves the fall; 4u/0.5u: low Vdsat at code 0's current} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 0 0 0 {name=MSP2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 30 2 0 {name=l203 sig_type=std_logic lab=p2}
C {lab_pin.sym} 370 -30 2 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 0 0 0 {name=l205 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 370 0 2 0 {name=l206 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 120 0 0 {name=MP2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 150 2 0 {name=l208 sig_type=std_logic lab=s2}
C {lab_pin.sym} 370 90 2 0 {name=l209 sig_type=std_logic lab=p2}
C {lab_pin.sym} 330 120 0 0 {name=l210 sig_type=std_logic lab=s1}
C {lab_pin.sym} 370 120 2 0 {name=l211 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 240 0 0 {name=MN2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 210 2 0 {name=l213 sig_type=std_logic lab=s2}
C {lab_pin.sym} 370 270 2 0 {name=l214 sig_type=std_logic lab=n2}
C {lab_pin.sym} 330 240 0 0 {name=l215 sig_type=std_logic lab=s1}
C {lab_pin.sym} 370 240 2 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 360 0 0 {name=MSN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 330 2 0 {name=l218 sig_type=std_logic lab=n2}
C {lab_pin.sym} 370 390 2 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 360 0 0 {name=l220 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 370 360 2 0 {name=l221 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MSP3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 2 0 {name=l223 sig_type=std_logic lab=p3}
C {lab_pin.sym} 720 -30 2 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l225 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 0 2 0 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MP3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 2 0 {name=l228 sig_type=std_logic lab=s3}
C {lab_pin.sym} 720 90 2 0 {name=l229 sig_type=std_logic lab=p3}
C {lab_pin.sym} 680 120 0 0 {name=l230 sig_type=std_logic lab=s2}
C {lab_pin.sym} 720 120 2 0 {name=l231 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MN3 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 2 0 {name=l233 sig_type=std_logic lab=s3}
C {lab_pin.sym} 720 270 2 0 {name=l234 sig_type=std_logic lab=n3}
C {lab_pin.sym} 680 240 0 0 {name=l235 sig_type=std_logic lab=s2}
C {lab_pin.sym} 720 240 2 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MSN3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 330 2 0 {name=l238 sig_type=std_logic lab=n3}
C {lab_pin.sym} 720 390 2 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 360 0 0 {name=l240 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 360 2 0 {name=l241 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=MSP4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 30 2 0 {name=l243 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1070 -30 2 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 0 0 0 {name=l245 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1070 0 2 0 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 120 0 0 {name=MP4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 150 2 0 {name=l248 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1070 90 2 0 {name=l249 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1030 120 0 0 {name=l250 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1070 120 2 0 {name=l251 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 240 0 0 {name=MN4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 210 2 0 {name=l253 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1070 270 2 0 {name=l254 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1030 240 0 0 {name=l255 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1070 240 2 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 360 0 0 {name=MSN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 330 2 0 {name=l258 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1070 390 2 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 360 0 0 {name=l260 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1070 360 2 0 {name=l261 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MSP5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 2 0 {name=l263 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1420 -30 2 0 {name=l264 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l265 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 0 2 0 {name=l266 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=MP5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 150 2 0 {name=l268 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1420 90 2 0 {name=l269 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1380 120 0 0 {name=l270 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1420 120 2 0 {name=l271 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MN5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 210 2 0 {name=l273 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1420 270 2 0 {name=l274 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1380 240 0 0 {name=l275 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1420 240 2 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MSN5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 330 2 0 {name=l278 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1420 390 2 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 360 0 0 {name=l280 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 360 2 0 {name=l281 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MSP6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 30 2 0 {name=l283 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1770 -30 2 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1730 0 0 0 {name=l285 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1770 0 2 0 {name=l286 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 120 0 0 {name=MP6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 150 2 0 {name=l288 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1770 90 2 0 {name=l289 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1730 120 0 0 {name=l290 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1770 120 2 0 {name=l291 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 240 0 0 {name=MN6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 210 2 0 {name=l293 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1770 270 2 0 {name=l294 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1730 240 0 0 {name=l295 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1770 240 2 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 360 0 0 {name=MSN6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 330 2 0 {name=l298 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1770 390 2 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 360 0 0 {name=l300 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1770 360 2 0 {name=l301 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MSP7 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 2 0 {name=l303 sig_type=std_logic lab=p7}
C {lab_pin.sym} 2120 -30 2 0 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l305 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 0 2 0 {name=l306 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=MP7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 150 2 0 {name=l308 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2120 90 2 0 {name=l309 sig_type=std_logic lab=p7}
C {lab_pin.sym} 2080 120 0 0 {name=l310 sig_type=std_logic lab=s6}
C {lab_pin.sym} 2120 120 2 0 {name=l311 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MN7 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 210 2 0 {name=l313 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2120 270 2 0 {name=l314 sig_type=std_logic lab=n7}
C {lab_pin.sym} 2080 240 0 0 {name=l315 sig_type=std_logic lab=s6}
C {lab_pin.sym} 2120 240 2 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MSN7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 2 0 {name=l318 sig_type=std_logic lab=n7}
C {lab_pin.sym} 2120 390 2 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 360 0 0 {name=l320 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 360 2 0 {name=l321 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 0 0 0 {name=MSP8 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 30 2 0 {name=l323 sig_type=std_logic lab=p8}
C {lab_pin.sym} 2470 -30 2 0 {name=l324 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2430 0 0 0 {name=l325 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2470 0 2 0 {name=l326 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 120 0 0 {name=MP8 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 150 2 0 {name=l328 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2470 90 2 0 {name=l329 sig_type=std_logic lab=p8}
C {lab_pin.sym} 2430 120 0 0 {name=l330 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2470 120 2 0 {name=l331 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 240 0 0 {name=MN8 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 210 2 0 {name=l333 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2470 270 2 0 {name=l334 sig_type=std_logic lab=n8}
C {lab_pin.sym} 2430 240 0 0 {name=l335 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2470 240 2 0 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 360 0 0 {name=MSN8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 330 2 0 {name=l338 sig_type=std_logic lab=n8}
C {lab_pin.sym} 2470 390 2 0 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2430 360 0 0 {name=l340 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2470 360 2 0 {name=l341 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 120 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 150 2 0 {name=l343 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2820 90 2 0 {name=l344 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 120 0 0 {name=l345 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2820 120 2 0 {name=l346 sig_type=std_logic lab=vdd}
T {output inverter: squares the starved edge} 2860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 210 2 0 {name=l349 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2820 270 2 0 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 240 0 0 {name=l351 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2820 240 2 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 120 0 0 {name=MPO2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 150 2 0 {name=l354 sig_type=std_logic lab=out}
C {lab_pin.sym} 3170 90 2 0 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3130 120 0 0 {name=l356 sig_type=std_logic lab=outb}
C {lab_pin.sym} 3170 120 2 0 {name=l357 sig_type=std_logic lab=vdd}
T {drives the flip-flop clock and the prescaler rail to rail} 3210 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 240 0 0 {name=MNO2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 210 2 0 {name=l360 sig_type=std_logic lab=out}
C {lab_pin.sym} 3170 270 2 0 {name=l361 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3130 240 0 0 {name=l362 sig_type=std_logic lab=outb}
C {lab_pin.sym} 3170 240 2 0 {name=l363 sig_type=std_logic lab=vss}
T {Estimated wire capacitance, one capacitor a net (lvs_ignore=open: a drawn block's LVS netlist, written with set lvs_ignore 1, has none). vss is the reference; the basis of each value beside it.} -400 720 0 0 0.25 0.25 {}
C {capa.sym} -400 800 0 0 {name=CW_en m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 770 2 0 {name=lw_en_p sig_type=std_logic lab=en}
C {lab_pin.sym} -400 830 2 0 {name=lw_en_m sig_type=std_logic lab=vss}
T {gate-to-gate net: ~6 um of metal1} -340 780 0 0 0.15 0.15 {}
C {capa.sym} 500 800 0 0 {name=CW_ib_vcdl m=1 value=1.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 770 2 0 {name=lw_ib_vcdl_p sig_type=std_logic lab=ib_vcdl}
C {lab_pin.sym} 500 830 2 0 {name=lw_ib_vcdl_m sig_type=std_logic lab=vss}
T {bias input inside the cell: ~12 um from the pin to the two mirror gates} 560 780 0 0 0.15 0.15 {}
C {capa.sym} 1400 800 0 0 {name=CW_in m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 770 2 0 {name=lw_in_p sig_type=std_logic lab=in}
C {lab_pin.sym} 1400 830 2 0 {name=lw_in_m sig_type=std_logic lab=vss}
T {line input: ~15 um of metal2 from the pin to the NAND} 1460 780 0 0 0.15 0.15 {}
C {capa.sym} 2300 800 0 0 {name=CW_lin m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 770 2 0 {name=lw_lin_p sig_type=std_logic lab=lin}
C {lab_pin.sym} 2300 830 2 0 {name=lw_lin_m sig_type=std_logic lab=vss}
T {gate-to-gate net: ~6 um of metal1} 2360 780 0 0 0.15 0.15 {}
C {capa.sym} -400 920 0 0 {name=CW_n1 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 890 2 0 {name=lw_n1_p sig_type=std_logic lab=n1}
C {lab_pin.sym} -400 950 2 0 {name=lw_n1_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} -340 900 0 0 0.15 0.15 {}
C {capa.sym} 500 920 0 0 {name=CW_n2 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 890 2 0 {name=lw_n2_p sig_type=std_logic lab=n2}
C {lab_pin.sym} 500 950 2 0 {name=lw_n2_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 560 900 0 0 0.15 0.15 {}
C {capa.sym} 1400 920 0 0 {name=CW_n3 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 890 2 0 {name=lw_n3_p sig_type=std_logic lab=n3}
C {lab_pin.sym} 1400 950 2 0 {name=lw_n3_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 1460 900 0 0 0.15 0.15 {}
C {capa.sym} 2300 920 0 0 {name=CW_n4 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 890 2 0 {name=lw_n4_p sig_type=std_logic lab=n4}
C {lab_pin.sym} 2300 950 2 0 {name=lw_n4_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 2360 900 0 0 0.15 0.15 {}
C {capa.sym} -400 1040 0 0 {name=CW_n5 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 1010 2 0 {name=lw_n5_p sig_type=std_logic lab=n5}
C {lab_pin.sym} -400 1070 2 0 {name=lw_n5_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} -340 1020 0 0 0.15 0.15 {}
C {capa.sym} 500 1040 0 0 {name=CW_n6 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1010 2 0 {name=lw_n6_p sig_type=std_logic lab=n6}
C {lab_pin.sym} 500 1070 2 0 {name=lw_n6_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 560 1020 0 0 0.15 0.15 {}
C {capa.sym} 1400 1040 0 0 {name=CW_n7 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1010 2 0 {name=lw_n7_p sig_type=std_logic lab=n7}
C {lab_pin.sym} 1400 1070 2 0 {name=lw_n7_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 1460 1020 0 0 0.15 0.15 {}
C {capa.sym} 2300 1040 0 0 {name=CW_n8 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1010 2 0 {name=lw_n8_p sig_type=std_logic lab=n8}
C {lab_pin.sym} 2300 1070 2 0 {name=lw_n8_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 2360 1020 0 0 0.15 0.15 {}
C {capa.sym} -400 1160 0 0 {name=CW_na m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 1130 2 0 {name=lw_na_p sig_type=std_logic lab=na}
C {lab_pin.sym} -400 1190 2 0 {name=lw_na_m sig_type=std_logic lab=vss}
T {gate-to-gate net: ~6 um of metal1} -340 1140 0 0 0.15 0.15 {}
C {capa.sym} 500 1160 0 0 {name=CW_nb m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1130 2 0 {name=lw_nb_p sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 1190 2 0 {name=lw_nb_m sig_type=std_logic lab=vss}
T {gate-to-gate net: ~6 um of metal1} 560 1140 0 0 0.15 0.15 {}
C {capa.sym} 1400 1160 0 0 {name=CW_nsa m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1130 2 0 {name=lw_nsa_p sig_type=std_logic lab=nsa}
C {lab_pin.sym} 1400 1190 2 0 {name=lw_nsa_m sig_type=std_logic lab=vss}
T {V-to-I source and offset nets: ~8 um of metal1} 1460 1140 0 0 0.15 0.15 {}
C {capa.sym} 2300 1160 0 0 {name=CW_nsb m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1130 2 0 {name=lw_nsb_p sig_type=std_logic lab=nsb}
C {lab_pin.sym} 2300 1190 2 0 {name=lw_nsb_m sig_type=std_logic lab=vss}
T {V-to-I source and offset nets: ~8 um of metal1} 2360 1140 0 0 0.15 0.15 {}
C {capa.sym} -400 1280 0 0 {name=CW_out m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 1250 2 0 {name=lw_out_p sig_type=std_logic lab=out}
C {lab_pin.sym} -400 1310 2 0 {name=lw_out_m sig_type=std_logic lab=vss}
T {line output inside the cell: ~25 um of metal2 to the pin} -340 1260 0 0 0.15 0.15 {}
C {capa.sym} 500 1280 0 0 {name=CW_outb m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1250 2 0 {name=lw_outb_p sig_type=std_logic lab=outb}
C {lab_pin.sym} 500 1310 2 0 {name=lw_outb_m sig_type=std_logic lab=vss}
T {gate-to-gate net: ~6 um of metal1} 560 1260 0 0 0.15 0.15 {}
C {capa.sym} 1400 1280 0 0 {name=CW_p1 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1250 2 0 {name=lw_p1_p sig_type=std_logic lab=p1}
C {lab_pin.sym} 1400 1310 2 0 {name=lw_p1_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 1460 1260 0 0 0.15 0.15 {}
C {capa.sym} 2300 1280 0 0 {name=CW_p2 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1250 2 0 {name=lw_p2_p sig_type=std_logic lab=p2}
C {lab_pin.sym} 2300 1310 2 0 {name=lw_p2_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 2360 1260 0 0 0.15 0.15 {}
C {capa.sym} -400 1400 0 0 {name=CW_p3 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 1370 2 0 {name=lw_p3_p sig_type=std_logic lab=p3}
C {lab_pin.sym} -400 1430 2 0 {name=lw_p3_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} -340 1380 0 0 0.15 0.15 {}
C {capa.sym} 500 1400 0 0 {name=CW_p4 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1370 2 0 {name=lw_p4_p sig_type=std_logic lab=p4}
C {lab_pin.sym} 500 1430 2 0 {name=lw_p4_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 560 1380 0 0 0.15 0.15 {}
C {capa.sym} 1400 1400 0 0 {name=CW_p5 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1370 2 0 {name=lw_p5_p sig_type=std_logic lab=p5}
C {lab_pin.sym} 1400 1430 2 0 {name=lw_p5_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 1460 1380 0 0 0.15 0.15 {}
C {capa.sym} 2300 1400 0 0 {name=CW_p6 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1370 2 0 {name=lw_p6_p sig_type=std_logic lab=p6}
C {lab_pin.sym} 2300 1430 2 0 {name=lw_p6_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 2360 1380 0 0 0.15 0.15 {}
C {capa.sym} -400 1520 0 0 {name=CW_p7 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 1490 2 0 {name=lw_p7_p sig_type=std_logic lab=p7}
C {lab_pin.sym} -400 1550 2 0 {name=lw_p7_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} -340 1500 0 0 0.15 0.15 {}
C {capa.sym} 500 1520 0 0 {name=CW_p8 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1490 2 0 {name=lw_p8_p sig_type=std_logic lab=p8}
C {lab_pin.sym} 500 1550 2 0 {name=lw_p8_m sig_type=std_logic lab=vss}
T {starve-to-switch drain joint: abutted devices, ~2 um of metal1} 560 1500 0 0 0.15 0.15 {}
C {capa.sym} 1400 1520 0 0 {name=CW_pof m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1490 2 0 {name=lw_pof_p sig_type=std_logic lab=pof}
C {lab_pin.sym} 1400 1550 2 0 {name=lw_pof_m sig_type=std_logic lab=vss}
T {V-to-I source and offset nets: ~8 um of metal1} 1460 1500 0 0 0.15 0.15 {}
C {capa.sym} 2300 1520 0 0 {name=CW_ring m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1490 2 0 {name=lw_ring_p sig_type=std_logic lab=ring}
C {lab_pin.sym} 2300 1550 2 0 {name=lw_ring_m sig_type=std_logic lab=vss}
T {logic input: ~15 um of metal2 from the pin} 2360 1500 0 0 0.15 0.15 {}
C {capa.sym} -400 1640 0 0 {name=CW_ringb m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 1610 2 0 {name=lw_ringb_p sig_type=std_logic lab=ringb}
C {lab_pin.sym} -400 1670 2 0 {name=lw_ringb_m sig_type=std_logic lab=vss}
T {gate-to-gate net: ~6 um of metal1} -340 1620 0 0 0.15 0.15 {}
C {capa.sym} 500 1640 0 0 {name=CW_s1 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1610 2 0 {name=lw_s1_p sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 1670 2 0 {name=lw_s1_m sig_type=std_logic lab=vss}
T {stage output: ~6 um of metal1 to the next stage's two gates, ~0.7 fF, plus vias} 560 1620 0 0 0.15 0.15 {}
C {capa.sym} 1400 1640 0 0 {name=CW_s2 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1610 2 0 {name=lw_s2_p sig_type=std_logic lab=s2}
C {lab_pin.sym} 1400 1670 2 0 {name=lw_s2_m sig_type=std_logic lab=vss}
T {stage output: ~6 um of metal1 to the next stage's two gates, ~0.7 fF, plus vias} 1460 1620 0 0 0.15 0.15 {}
C {capa.sym} 2300 1640 0 0 {name=CW_s3 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1610 2 0 {name=lw_s3_p sig_type=std_logic lab=s3}
C {lab_pin.sym} 2300 1670 2 0 {name=lw_s3_m sig_type=std_logic lab=vss}
T {stage output: ~6 um of metal1 to the next stage's two gates, ~0.7 fF, plus vias} 2360 1620 0 0 0.15 0.15 {}
C {capa.sym} -400 1760 0 0 {name=CW_s4 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 1730 2 0 {name=lw_s4_p sig_type=std_logic lab=s4}
C {lab_pin.sym} -400 1790 2 0 {name=lw_s4_m sig_type=std_logic lab=vss}
T {stage output: ~6 um of metal1 to the next stage's two gates, ~0.7 fF, plus vias} -340 1740 0 0 0.15 0.15 {}
C {capa.sym} 500 1760 0 0 {name=CW_s5 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1730 2 0 {name=lw_s5_p sig_type=std_logic lab=s5}
C {lab_pin.sym} 500 1790 2 0 {name=lw_s5_m sig_type=std_logic lab=vss}
T {stage output: ~6 um of metal1 to the next stage's two gates, ~0.7 fF, plus vias} 560 1740 0 0 0.15 0.15 {}
C {capa.sym} 1400 1760 0 0 {name=CW_s6 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1730 2 0 {name=lw_s6_p sig_type=std_logic lab=s6}
C {lab_pin.sym} 1400 1790 2 0 {name=lw_s6_m sig_type=std_logic lab=vss}
T {stage output: ~6 um of metal1 to the next stage's two gates, ~0.7 fF, plus vias} 1460 1740 0 0 0.15 0.15 {}
C {capa.sym} 2300 1760 0 0 {name=CW_s7 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1730 2 0 {name=lw_s7_p sig_type=std_logic lab=s7}
C {lab_pin.sym} 2300 1790 2 0 {name=lw_s7_m sig_type=std_logic lab=vss}
T {stage output: ~6 um of metal1 to the next stage's two gates, ~0.7 fF, plus vias} 2360 1740 0 0 0.15 0.15 {}
C {capa.sym} -400 1880 0 0 {name=CW_s8 m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 1850 2 0 {name=lw_s8_p sig_type=std_logic lab=s8}
C {lab_pin.sym} -400 1910 2 0 {name=lw_s8_m sig_type=std_logic lab=vss}
T {stage output: ~6 um of metal1 to the next stage's two gates, ~0.7 fF, plus vias} -340 1860 0 0 0.15 0.15 {}
C {capa.sym} 500 1880 0 0 {name=CW_t0 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1850 2 0 {name=lw_t0_p sig_type=std_logic lab=t0}
C {lab_pin.sym} 500 1910 2 0 {name=lw_t0_m sig_type=std_logic lab=vss}
T {logic input: ~15 um of metal2 from the pin} 560 1860 0 0 0.15 0.15 {}
C {capa.sym} 1400 1880 0 0 {name=CW_t1 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1850 2 0 {name=lw_t1_p sig_type=std_logic lab=t1}
C {lab_pin.sym} 1400 1910 2 0 {name=lw_t1_m sig_type=std_logic lab=vss}
T {logic input: ~15 um of metal2 from the pin} 1460 1860 0 0 0.15 0.15 {}
C {capa.sym} 2300 1880 0 0 {name=CW_t2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1850 2 0 {name=lw_t2_p sig_type=std_logic lab=t2}
C {lab_pin.sym} 2300 1910 2 0 {name=lw_t2_m sig_type=std_logic lab=vss}
T {logic input: ~15 um of metal2 from the pin} 2360 1860 0 0 0.15 0.15 {}
C {capa.sym} -400 2000 0 0 {name=CW_t3 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 1970 2 0 {name=lw_t3_p sig_type=std_logic lab=t3}
C {lab_pin.sym} -400 2030 2 0 {name=lw_t3_m sig_type=std_logic lab=vss}
T {logic input: ~15 um of metal2 from the pin} -340 1980 0 0 0.15 0.15 {}
C {capa.sym} 500 2000 0 0 {name=CW_vbn m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1970 2 0 {name=lw_vbn_p sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 2030 2 0 {name=lw_vbn_m sig_type=std_logic lab=vss}
T {starve bias rail along 8 stages: ~45 um of metal2} 560 1980 0 0 0.15 0.15 {}
C {capa.sym} 1400 2000 0 0 {name=CW_vbp m=1 value=6f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1970 2 0 {name=lw_vbp_p sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 2030 2 0 {name=lw_vbp_m sig_type=std_logic lab=vss}
T {starve bias rail along 8 stages: ~45 um of metal2} 1460 1980 0 0 0.15 0.15 {}
C {capa.sym} 2300 2000 0 0 {name=CW_vctrl m=1 value=3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1970 2 0 {name=lw_vctrl_p sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2300 2030 2 0 {name=lw_vctrl_m sig_type=std_logic lab=vss}
T {control input inside the cell: ~25 um from the pin to the two V-to-I gates} 2360 1980 0 0 0.15 0.15 {}
C {capa.sym} -400 2120 0 0 {name=CW_vdd m=1 value=20f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 2090 2 0 {name=lw_vdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 2150 2 0 {name=lw_vdd_m sig_type=std_logic lab=vss}
T {supply rail: ~150 um of metal1 and metal2 (a decoupling load only)} -340 2100 0 0 0.15 0.15 {}
C {capa.sym} 500 2120 0 0 {name=CW_vpvi m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 2090 2 0 {name=lw_vpvi_p sig_type=std_logic lab=vpvi}
C {lab_pin.sym} 500 2150 2 0 {name=lw_vpvi_m sig_type=std_logic lab=vss}
T {trim mirror gate line: ~30 um of metal2 across the V-to-I and 5 legs} 560 2100 0 0 0.15 0.15 {}
C {capa.sym} 1400 2120 0 0 {name=CW_vt m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 2090 2 0 {name=lw_vt_p sig_type=std_logic lab=vt}
C {lab_pin.sym} 1400 2150 2 0 {name=lw_vt_m sig_type=std_logic lab=vss}
T {timer node: ~6 um of metal1 (the 36 fF MIM dominates)} 1460 2100 0 0 0.15 0.15 {}
C {capa.sym} 2300 2120 0 0 {name=CW_vtb m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 2090 2 0 {name=lw_vtb_p sig_type=std_logic lab=vtb}
C {lab_pin.sym} 2300 2150 2 0 {name=lw_vtb_m sig_type=std_logic lab=vss}
T {gate-to-gate net: ~6 um of metal1} 2360 2100 0 0 0.15 0.15 {}
C {capa.sym} -400 2240 0 0 {name=CW_y0 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 2210 2 0 {name=lw_y0_p sig_type=std_logic lab=y0}
C {lab_pin.sym} -400 2270 2 0 {name=lw_y0_m sig_type=std_logic lab=vss}
T {switch-to-leg joint: abutted devices} -340 2220 0 0 0.15 0.15 {}
C {capa.sym} 500 2240 0 0 {name=CW_y1 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 2210 2 0 {name=lw_y1_p sig_type=std_logic lab=y1}
C {lab_pin.sym} 500 2270 2 0 {name=lw_y1_m sig_type=std_logic lab=vss}
T {switch-to-leg joint: abutted devices} 560 2220 0 0 0.15 0.15 {}
C {capa.sym} 1400 2240 0 0 {name=CW_y2 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 2210 2 0 {name=lw_y2_p sig_type=std_logic lab=y2}
C {lab_pin.sym} 1400 2270 2 0 {name=lw_y2_m sig_type=std_logic lab=vss}
T {switch-to-leg joint: abutted devices} 1460 2220 0 0 0.15 0.15 {}
C {capa.sym} 2300 2240 0 0 {name=CW_y3 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 2210 2 0 {name=lw_y3_p sig_type=std_logic lab=y3}
C {lab_pin.sym} 2300 2270 2 0 {name=lw_y3_m sig_type=std_logic lab=vss}
T {switch-to-leg joint: abutted devices} 2360 2220 0 0 0.15 0.15 {}
