v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector of kit flip-flops, with the lock window detector near} -300 -700 0 0 0.35 0.35 {}
T {ref ahead of fbd: up pulses for the lead plus the reset width; both pulse one reset width when aligned.} -300 -660 0 0 0.25 0.25 {}
T {Reset: RESET_B = nand(up, dn) straight into both flops, a delay chain of zero stages (R1): the kit flop alone} -300 -630 0 0 0.25 0.25 {}
T {takes about 215 ps from RESET_B to Q_N at tt: pulses of 355 ps at tt, 260 at ff, 485 at ss, none shorter possible.} -300 -605 0 0 0.25 0.25 {}
T {near: dn sampled at up + Tw, up sampled at dn + Tw; 1 when neither input led by Tw (R2). Tw = delay - setup.} -300 -575 0 0 0.25 0.25 {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -460 0 0 {name=p2 lab=fbd}
C {opin.sym} -300 -420 0 0 {name=p3 lab=up}
C {opin.sym} -300 -380 0 0 {name=p4 lab=upb}
C {opin.sym} -300 -340 0 0 {name=p5 lab=dn}
C {opin.sym} -300 -300 0 0 {name=p6 lab=dnb}
C {opin.sym} -300 -260 0 0 {name=p7 lab=near}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 -400 0 0 {name=XFU VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 -420 0 0 {name=l21 sig_type=std_logic lab=ref}
C {lab_pin.sym} 10 -400 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10 -380 0 0 {name=l23 sig_type=std_logic lab=rb}
C {lab_pin.sym} 190 -420 2 0 {name=l24 sig_type=std_logic lab=qu}
C {lab_pin.sym} 190 -400 2 0 {name=l25 sig_type=std_logic lab=qun}
T {up flip-flop: D tied high, set by ref, cleared by rb} 230 -410 0 0 0.2 0.2 {}
T {Q drives the reset and upb, Q_N (one stage earlier) drives up} 230 -392 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 -200 0 0 {name=XFD VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 -220 0 0 {name=l29 sig_type=std_logic lab=fbd}
C {lab_pin.sym} 10 -200 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10 -180 0 0 {name=l31 sig_type=std_logic lab=rb}
C {lab_pin.sym} 190 -220 2 0 {name=l32 sig_type=std_logic lab=qd}
C {lab_pin.sym} 190 -200 2 0 {name=l33 sig_type=std_logic lab=qdn}
T {dn flip-flop, the mirror of XFU: loads on qd, qdn equal those on qu, qun} 230 -210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 100 0 0 0 {name=XRN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 -20 0 0 {name=l36 sig_type=std_logic lab=qu}
C {lab_pin.sym} 40 20 0 0 {name=l37 sig_type=std_logic lab=qd}
C {lab_pin.sym} 160 0 2 0 {name=l38 sig_type=std_logic lab=rb}
T {reset: low only while both Q are high (R1: an AND would hold both cleared);} 230 -10 0 0 0.2 0.2 {}
T {x2 drive for the 12 reset gates of two flops: 28 ps shorter pulse than x1} 230 8 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -440 0 0 {name=MTUN l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -470 2 0 {name=l42 sig_type=std_logic lab=qun}
C {lab_pin.sym} 780 -440 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -410 2 0 {name=l44 sig_type=std_logic lab=qunt}
C {lab_pin.sym} 820 -440 2 0 {name=l45 sig_type=std_logic lab=vss}
T {pass gate, always on: stands for the inverter Q has after Q_N, so up and upb cross within 7 ps;} 860 -450 0 0 0.2 0.2 {}
T {weak by length, not by a minimum width: 0.3u x 0.4u halves its mismatch against 0.15u x 0.13u} 860 -432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MTUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -350 2 0 {name=l49 sig_type=std_logic lab=qun}
C {lab_pin.sym} 780 -320 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -290 2 0 {name=l51 sig_type=std_logic lab=qunt}
C {lab_pin.sym} 820 -320 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {pass gate PMOS: 0.5u sets the falling up edge onto upb's rising edge (2 ps)} 860 -330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 -200 0 0 {name=XOU VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 800 -200 0 0 {name=l55 sig_type=std_logic lab=qunt}
C {lab_pin.sym} 880 -200 2 0 {name=l56 sig_type=std_logic lab=up}
T {up driver: x2 for the pump switch gate (about 15 fF)} 970 -210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 -120 0 0 {name=XOUB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 800 -120 0 0 {name=l59 sig_type=std_logic lab=qu}
C {lab_pin.sym} 880 -120 2 0 {name=l60 sig_type=std_logic lab=upb}
T {upb driver: the same x2 cell as up} 970 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MTDN l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -50 2 0 {name=l63 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 780 -20 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 10 2 0 {name=l65 sig_type=std_logic lab=qdnt}
C {lab_pin.sym} 820 -20 2 0 {name=l66 sig_type=std_logic lab=vss}
T {pass gate of the dn side, sized as MTUN} 860 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MTDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 2 0 {name=l69 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 780 100 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 130 2 0 {name=l71 sig_type=std_logic lab=qdnt}
C {lab_pin.sym} 820 100 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {pass gate PMOS of the dn side, sized as MTUP} 860 90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 220 0 0 {name=XOD VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 800 220 0 0 {name=l75 sig_type=std_logic lab=qdnt}
C {lab_pin.sym} 880 220 2 0 {name=l76 sig_type=std_logic lab=dn}
T {dn driver, as XOU} 970 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 300 0 0 {name=XODB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 800 300 0 0 {name=l79 sig_type=std_logic lab=qd}
C {lab_pin.sym} 880 300 2 0 {name=l80 sig_type=std_logic lab=dnb}
T {dnb driver, as XOUB} 970 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=MLD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 220 0 0 {name=l84 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 250 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 220 2 0 {name=l86 sig_type=std_logic lab=vss}
T {dummy gate on dn: the pump switches up with 8u PMOS and dn with 4u NMOS;} 1560 210 0 0 0.2 0.2 {}
T {this 4u x 0.13u evens the loads, so up and dn rise within 3 ps (14 ps without)} 1560 228 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=MLDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 310 2 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 340 0 0 {name=l91 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1520 370 2 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 340 2 0 {name=l93 sig_type=std_logic lab=vss}
T {dummy gate on dnb, as MLD} 1560 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 100 200 0 0 {name=XWU VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 200 0 0 {name=l96 sig_type=std_logic lab=qu}
C {lab_pin.sym} 140 200 2 0 {name=l97 sig_type=std_logic lab=cu}
T {Tw delay of up: about 135 ps; minus the sampler setup (about 100 ps) leaves a 35 ps window} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MCU l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 2 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=l101 sig_type=std_logic lab=cu}
C {lab_pin.sym} 120 330 2 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 300 2 0 {name=l103 sig_type=std_logic lab=vss}
T {trim load on cu: 1u x 1u gate adds about 30 ps: Tw = 71 ps at tt, 51 at ff (>= 45), 93 at ss} 160 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 100 400 0 0 {name=XWD VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 400 0 0 {name=l106 sig_type=std_logic lab=qd}
C {lab_pin.sym} 140 400 2 0 {name=l107 sig_type=std_logic lab=cd}
T {Tw delay of dn, as XWU} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MCD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 2 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 500 0 0 {name=l111 sig_type=std_logic lab=cd}
C {lab_pin.sym} 120 530 2 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 500 2 0 {name=l113 sig_type=std_logic lab=vss}
T {trim load on cd, as MCU} 160 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 640 0 0 {name=XSA VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 620 0 0 {name=l116 sig_type=std_logic lab=cu}
C {lab_pin.sym} 10 640 0 0 {name=l117 sig_type=std_logic lab=qd}
C {lab_pin.sym} 10 660 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 620 2 0 {name=l119 sig_type=std_logic lab=sa}
C {lab_pin.sym} 190 640 2 0 {name=l120 sig_type=std_logic lab=san}
T {samples dn at up + Tw: 1 unless up led dn by more than Tw} 230 630 0 0 0.2 0.2 {}
T {reset released: the reset pulse (>= 250 ps) outlasts Tw + setup} 230 648 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 800 0 0 {name=XSB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 780 0 0 {name=l124 sig_type=std_logic lab=cd}
C {lab_pin.sym} 10 800 0 0 {name=l125 sig_type=std_logic lab=qu}
C {lab_pin.sym} 10 820 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 780 2 0 {name=l127 sig_type=std_logic lab=sb}
C {lab_pin.sym} 190 800 2 0 {name=l128 sig_type=std_logic lab=sbn}
T {samples up at dn + Tw: 1 unless dn led up by more than Tw} 230 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 720 0 0 {name=XNR VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 700 0 0 {name=l131 sig_type=std_logic lab=sa}
C {lab_pin.sym} 740 740 0 0 {name=l132 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 720 2 0 {name=l133 sig_type=std_logic lab=near}
T {near = both samples high; refreshed every reference cycle, the logic synchronises it} 930 710 0 0 0.2 0.2 {}
