v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector, two true-single-phase edge flip-flops with a fast reset, and the lock window detector near} -300 -900 0 0 0.35 0.35 {}
T {ref ahead of fbd: up pulses for the lead plus the reset width; both pulse one reset width when aligned (the longer of up and dn at zero offset on the drawn block's extraction: 155 ps at tt, 219 ps at ss; schematic at ff: up 112 ps, dn 137 ps; hand runs of issue 22; the drivers skewed).} -300 -860 0 0 0.25 0.25 {}
T {Flip-flop (D = 1): x precharges high while its clock is low; the clock's rising edge pulls qun low through MN5, MN6 (up on).} -300 -830 0 0 0.25 0.25 {}
T {Reset: rst = not((qun or qdn) and not hold) (R1, L1). rst high pulls x low, x low pulls qun high: three gates from qun falling} -300 -800 0 0 0.25 0.25 {}
T {to qun rising (rst, x, qun), against the kit flop's 215 ps RESET_B->Q alone (P2). rb (not hold) low clears both (the loop's .ic).} -300 -770 0 0 0.25 0.25 {}
T {hold = 1 holds rst high: both flip-flops cleared, no pump current fights the preset switch (L1).} -300 -740 0 0 0.25 0.25 {}
T {near: fbd sampled at ref + Tw, ref sampled at fbd + Tw, with Tw = delay - setup: 1 when neither rising edge led by Tw (R2).} -300 -710 0 0 0.25 0.25 {}
T {The clocks are sampled, not up and dn: the edges are up's and dn's less one fixed delay, and a pulse as short as P2 asks ends before Tw + setup.} -300 -680 0 0 0.25 0.25 {}
T {Wire loads: each net's capacitance in the drawn part (layout/detector.py), to ground and to other nets, lumped to vss; lvs_ignore=open, so an LVS netlist written with lvs_ignore has none.} -300 -650 0 0 0.25 0.25 {}
C {ipin.sym} -300 -560 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -520 0 0 {name=p2 lab=fbd}
C {ipin.sym} -300 -480 0 0 {name=p3 lab=hold}
C {opin.sym} -300 -440 0 0 {name=p4 lab=up}
C {opin.sym} -300 -400 0 0 {name=p5 lab=upb}
C {opin.sym} -300 -360 0 0 {name=p6 lab=dn}
C {opin.sym} -300 -320 0 0 {name=p7 lab=dnb}
C {opin.sym} -300 -280 0 0 {name=p8 lab=near}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p10 lab=vss}
T {--- up (ref) flip-flop ---} 200 -630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -560 0 0 {name=l1 sig_type=std_logic lab=refi}
C {lab_pin.sym} 220 -590 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -530 0 1 {name=l3 sig_type=std_logic lab=xu1}
C {lab_pin.sym} 220 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {precharge of x while the clock is low} 140 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=MU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -560 0 0 {name=l5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 520 -590 0 1 {name=l6 sig_type=std_logic lab=xu1}
C {lab_pin.sym} 520 -530 0 1 {name=l7 sig_type=std_logic lab=xu}
C {lab_pin.sym} 520 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {opens the precharge while reset} 440 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=MU3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -560 0 0 {name=l9 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 -590 0 1 {name=l10 sig_type=std_logic lab=xu}
C {lab_pin.sym} 820 -530 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -560 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reset pulls x low: 4u, in the reset loop} 740 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -560 0 0 {name=MU4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -560 0 0 {name=l13 sig_type=std_logic lab=xu}
C {lab_pin.sym} 1120 -590 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -530 0 1 {name=l15 sig_type=std_logic lab=qun}
C {lab_pin.sym} 1120 -560 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {x low lifts qun: the end of the reset loop; 8u as two 4u fingers, whose shared drain halves qun's junction} 1040 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -560 0 0 {name=MU5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -560 0 0 {name=l17 sig_type=std_logic lab=refi}
C {lab_pin.sym} 1420 -590 0 1 {name=l18 sig_type=std_logic lab=qun}
C {lab_pin.sym} 1420 -530 0 1 {name=l19 sig_type=std_logic lab=yu1}
C {lab_pin.sym} 1420 -560 0 1 {name=l20 sig_type=std_logic lab=vss}
T {clock edge: qun low when x is high} 1340 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -560 0 0 {name=MU6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -560 0 0 {name=l21 sig_type=std_logic lab=xu}
C {lab_pin.sym} 1720 -590 0 1 {name=l22 sig_type=std_logic lab=yu1}
C {lab_pin.sym} 1720 -530 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -560 0 1 {name=l24 sig_type=std_logic lab=vss}
T {series with MN5; off once x is reset} 1640 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -560 0 0 {name=MU7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -560 0 0 {name=l25 sig_type=std_logic lab=qun}
C {lab_pin.sym} 2020 -590 0 1 {name=l26 sig_type=std_logic lab=qu}
C {lab_pin.sym} 2020 -530 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -560 0 1 {name=l28 sig_type=std_logic lab=vss}
T {q = not qun, into the b driver; 6u as two 3u fingers (the dn side's MD7 2u): q falls sooner at the reset, so upb's on-time ends sooner and the up side's charge meets the dn side's (2 -> 4u moved the zero-charge offset -44 -> -12 ps at ss on the extraction; 4 -> 6u, with MODN at 3u, -26 -> -9 ps at ss on the schematic; hand runs of issue 22)} 1940 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=MU8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -560 0 0 {name=l29 sig_type=std_logic lab=qun}
C {lab_pin.sym} 2320 -590 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -530 0 1 {name=l31 sig_type=std_logic lab=qu}
C {lab_pin.sym} 2320 -560 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {its PMOS, three times the NMOS, as two 3u fingers (shared drain)} 2240 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -410 0 0 {name=MTUN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -410 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -440 0 1 {name=l34 sig_type=std_logic lab=qunt}
C {lab_pin.sym} 220 -380 0 1 {name=l35 sig_type=std_logic lab=qun}
C {lab_pin.sym} 220 -410 0 1 {name=l36 sig_type=std_logic lab=vss}
T {always-on pass gate: stands for q's inverter, so the two drivers switch together; 3u: at 1u with the extracted loads it took 84 ps at ss and up never reached vdd/2 (doc/failures.md)} 140 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -410 0 0 {name=MTUP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -410 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -440 0 1 {name=l38 sig_type=std_logic lab=qun}
C {lab_pin.sym} 520 -380 0 1 {name=l39 sig_type=std_logic lab=qunt}
C {lab_pin.sym} 520 -410 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {its PMOS: 4u with the 3u NMOS} 440 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -410 0 0 {name=MOUN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -410 0 0 {name=l41 sig_type=std_logic lab=qunt}
C {lab_pin.sym} 1120 -440 0 1 {name=l42 sig_type=std_logic lab=up}
C {lab_pin.sym} 1120 -380 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -410 0 1 {name=l44 sig_type=std_logic lab=vss}
T {up driver, PMOS switches: strong NMOS, weak PMOS; falls fast, rises slowly, so MUP and MUPB overlap on} 1040 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -410 0 0 {name=MOUP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -410 0 0 {name=l45 sig_type=std_logic lab=qunt}
C {lab_pin.sym} 1420 -440 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -380 0 1 {name=l47 sig_type=std_logic lab=up}
C {lab_pin.sym} 1420 -410 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {PMOS as wide as the NMOS: rises more slowly than it falls} 1340 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -410 0 0 {name=MOUBN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -410 0 0 {name=l49 sig_type=std_logic lab=qu}
C {lab_pin.sym} 1720 -440 0 1 {name=l50 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1720 -380 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -410 0 1 {name=l52 sig_type=std_logic lab=vss}
T {upb driver, as up's} 1640 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -410 0 0 {name=MOUBP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -410 0 0 {name=l53 sig_type=std_logic lab=qu}
C {lab_pin.sym} 2020 -440 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -380 0 1 {name=l55 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2020 -410 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {--- dn (fbd), the mirror of the up side flip-flop ---} 200 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l57 sig_type=std_logic lab=fbdi}
C {lab_pin.sym} 220 -190 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -130 0 1 {name=l59 sig_type=std_logic lab=xd1}
C {lab_pin.sym} 220 -160 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {precharge of x while the clock is low} 140 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -160 0 0 {name=l61 sig_type=std_logic lab=rst}
C {lab_pin.sym} 520 -190 0 1 {name=l62 sig_type=std_logic lab=xd1}
C {lab_pin.sym} 520 -130 0 1 {name=l63 sig_type=std_logic lab=xd}
C {lab_pin.sym} 520 -160 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {opens the precharge while reset} 440 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -160 0 0 {name=l65 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 -190 0 1 {name=l66 sig_type=std_logic lab=xd}
C {lab_pin.sym} 820 -130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -160 0 1 {name=l68 sig_type=std_logic lab=vss}
T {reset pulls x low: 4u, in the reset loop} 740 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=MD4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -160 0 0 {name=l69 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1120 -190 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -130 0 1 {name=l71 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 1120 -160 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {x low lifts qdn, as MU4} 1040 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=MD5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -160 0 0 {name=l73 sig_type=std_logic lab=fbdi}
C {lab_pin.sym} 1420 -190 0 1 {name=l74 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 1420 -130 0 1 {name=l75 sig_type=std_logic lab=yd1}
C {lab_pin.sym} 1420 -160 0 1 {name=l76 sig_type=std_logic lab=vss}
T {clock edge: qun low when x is high} 1340 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -160 0 0 {name=MD6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -160 0 0 {name=l77 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1720 -190 0 1 {name=l78 sig_type=std_logic lab=yd1}
C {lab_pin.sym} 1720 -130 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -160 0 1 {name=l80 sig_type=std_logic lab=vss}
T {series with MN5; off once x is reset} 1640 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -160 0 0 {name=MD7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -160 0 0 {name=l81 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 2020 -190 0 1 {name=l82 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2020 -130 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -160 0 1 {name=l84 sig_type=std_logic lab=vss}
T {q = not qun, into the b driver} 1940 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -160 0 0 {name=MD8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -160 0 0 {name=l85 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 2320 -190 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -130 0 1 {name=l87 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2320 -160 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {its PMOS, as MU8} 2240 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -10 0 0 {name=MTDN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -10 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -40 0 1 {name=l90 sig_type=std_logic lab=qdnt}
C {lab_pin.sym} 220 20 0 1 {name=l91 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 220 -10 0 1 {name=l92 sig_type=std_logic lab=vss}
T {always-on pass gate: stands for q's inverter, so the two drivers switch together; 3u as MTUN} 140 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -10 0 0 {name=MTDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -10 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -40 0 1 {name=l94 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 520 20 0 1 {name=l95 sig_type=std_logic lab=qdnt}
C {lab_pin.sym} 520 -10 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {its PMOS: 4u, as MTUP} 440 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -10 0 0 {name=MODN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -10 0 0 {name=l97 sig_type=std_logic lab=qdnt}
C {lab_pin.sym} 1120 -40 0 1 {name=l98 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1120 20 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -10 0 1 {name=l100 sig_type=std_logic lab=vss}
T {dn driver, NMOS switches: strong PMOS, weak NMOS; rises fast, falls slowly, so MDN and MDNB overlap on} 1040 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -10 0 0 {name=MODP l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -10 0 0 {name=l101 sig_type=std_logic lab=qdnt}
C {lab_pin.sym} 1420 -40 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 20 0 1 {name=l103 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1420 -10 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {PMOS 2.3 times the NMOS (3u, was 1.5u: dn 243 -> 216 ps at ss on the extraction at 2u, and the schematic's longest pulse at ss 255 -> 231 ps at 3u, D3): falls more slowly than it rises; two 3.5u fingers (shared drain)} 1340 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -10 0 0 {name=MODBN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -10 0 0 {name=l105 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1720 -40 0 1 {name=l106 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1720 20 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -10 0 1 {name=l108 sig_type=std_logic lab=vss}
T {dnb driver, as dn's} 1640 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -10 0 0 {name=MODBP l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -10 0 0 {name=l109 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2020 -40 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 20 0 1 {name=l111 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2020 -10 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {--- reset: one OAI21 from qun, qdn and rb (rb = not hold, active low) straight to rst (active high) ---} 200 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MRN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 260 0 0 {name=l113 sig_type=std_logic lab=qun}
C {lab_pin.sym} 220 230 0 1 {name=l114 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 290 0 1 {name=l115 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 220 260 0 1 {name=l116 sig_type=std_logic lab=vss}
T {either flip-flop clear (qun high) releases rst} 140 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MRN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 260 0 0 {name=l117 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 520 230 0 1 {name=l118 sig_type=std_logic lab=rst}
C {lab_pin.sym} 520 290 0 1 {name=l119 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 520 260 0 1 {name=l120 sig_type=std_logic lab=vss}
T {the dn side's twin of MRN1 (from qdn): equal 2u keeps the reset's release the same for up and dn} 440 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MRN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 260 0 0 {name=l121 sig_type=std_logic lab=rb}
C {lab_pin.sym} 820 230 0 1 {name=l122 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 820 290 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l124 sig_type=std_logic lab=vss}
T {in series: rb low (hold) keeps rst high} 740 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MRP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 260 0 0 {name=l125 sig_type=std_logic lab=qun}
C {lab_pin.sym} 1120 230 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 290 0 1 {name=l127 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1120 260 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {both qun and qdn low lift rst: the reset loop's gate} 1040 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MRP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 260 0 0 {name=l129 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 1420 230 0 1 {name=l130 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1420 290 0 1 {name=l131 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1420 260 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {in series with MRP1; 8u each (was 6u) as two 4u fingers: rst rises faster (D3); 10u shortened up to 55 ps at ss and raised spe to 10.8 ps (pump bench, hand run of issue 22 at ss)} 1340 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=MRP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 260 0 0 {name=l133 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1720 230 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 290 0 1 {name=l135 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 260 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {rb low lifts rst: hold clears both (L1); the loop's .ic on rb does too} 1640 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MHIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 260 0 0 {name=l137 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 230 0 1 {name=l138 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2020 290 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=l140 sig_type=std_logic lab=vss}
T {rb = not hold} 1940 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=MHIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 260 0 0 {name=l141 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2320 230 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 290 0 1 {name=l143 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2320 260 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {its PMOS} 2240 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MLD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l145 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 370 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 430 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l148 sig_type=std_logic lab=vss}
T {dummy gate on dn: the pump switches up with 16u PMOS and dn with 8u NMOS; 4u here evens the loads} 140 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MLDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l149 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 520 370 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 430 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l152 sig_type=std_logic lab=vss}
T {dummy gate on dnb, as MLD} 440 440 0 0 0.15 0.15 {}
T {--- near: lock window; Tw = dlygate delay + trim load - sampler setup ---} 200 490 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 200 560 0 0 {name=XWU VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 560 0 0 {name=l153 sig_type=std_logic lab=refi}
C {lab_pin.sym} 240 560 0 1 {name=l154 sig_type=std_logic lab=cu}
T {Tw delay of ref: about 135 ps, minus the sampler setup (about 100 ps)} 330 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MCU l=0.6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 660 0 0 {name=l155 sig_type=std_logic lab=cu}
C {lab_pin.sym} 220 630 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 690 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 660 0 1 {name=l158 sig_type=std_logic lab=vss}
T {trim load on cu: a 1u x 0.6u gate; Tw 73 ps at tt, 101 at ss with the extracted wire loads (pump bench, hand runs of issue 22 at tt and ss); ff not run} 140 700 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 800 560 0 0 {name=XWD VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 560 0 0 {name=l159 sig_type=std_logic lab=fbdi}
C {lab_pin.sym} 840 560 0 1 {name=l160 sig_type=std_logic lab=cd}
T {Tw delay of fbd, as XWU} 930 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MCD l=0.6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 660 0 0 {name=l161 sig_type=std_logic lab=cd}
C {lab_pin.sym} 820 630 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 690 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l164 sig_type=std_logic lab=vss}
T {trim load on cd, as MCU} 740 700 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 820 0 0 {name=XSA VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 110 800 0 0 {name=l165 sig_type=std_logic lab=cu}
C {lab_pin.sym} 110 820 0 0 {name=l166 sig_type=std_logic lab=fbdi}
C {lab_pin.sym} 110 840 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 290 800 0 1 {name=l168 sig_type=std_logic lab=sa}
C {lab_pin.sym} 290 820 0 1 {name=l169 sig_type=std_logic lab=san}
T {fbd sampled at ref + Tw: 1 unless ref led fbd (up led dn) by more than Tw} 330 810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 820 0 0 {name=XSB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 800 0 0 {name=l170 sig_type=std_logic lab=cd}
C {lab_pin.sym} 710 820 0 0 {name=l171 sig_type=std_logic lab=refi}
C {lab_pin.sym} 710 840 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 890 800 0 1 {name=l173 sig_type=std_logic lab=sb}
C {lab_pin.sym} 890 820 0 1 {name=l174 sig_type=std_logic lab=sbn}
T {ref sampled at fbd + Tw: 1 unless dn led up by more than Tw} 930 810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1500 820 0 0 {name=XNR VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1440 800 0 0 {name=l175 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1440 840 0 0 {name=l176 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1560 820 0 1 {name=l177 sig_type=std_logic lab=near}
T {near = both samples high; refreshed every reference cycle, the logic synchronises it} 1630 810 0 0 0.2 0.2 {}
T {--- wire capacitance from the drawn part: signoff pex (C only) of layout/detector.py alone, hand run of issue 22; lvs_ignore=open ---} 200 930 0 0 0.25 0.25 {}
C {capa.sym} 200 1000 0 0 {name=CW1 m=1 value=1.77f lvs_ignore=open}
C {lab_pin.sym} 200 970 0 1 {name=l178 sig_type=std_logic lab=ref}
C {lab_pin.sym} 200 1030 0 1 {name=l179 sig_type=std_logic lab=vss}
T {ref: 1.77 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 220 990 0 0 0.12 0.12 {}
C {capa.sym} 600 1000 0 0 {name=CW2 m=1 value=1.63f lvs_ignore=open}
C {lab_pin.sym} 600 970 0 1 {name=l180 sig_type=std_logic lab=fbd}
C {lab_pin.sym} 600 1030 0 1 {name=l181 sig_type=std_logic lab=vss}
T {fbd: 1.63 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 620 990 0 0 0.12 0.12 {}
C {capa.sym} 1000 1000 0 0 {name=CW3 m=1 value=19.63f lvs_ignore=open}
C {lab_pin.sym} 1000 970 0 1 {name=l182 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1000 1030 0 1 {name=l183 sig_type=std_logic lab=vss}
T {hold: 19.63 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1020 990 0 0 0.12 0.12 {}
C {capa.sym} 1400 1000 0 0 {name=CW4 m=1 value=5.15f lvs_ignore=open}
C {lab_pin.sym} 1400 970 0 1 {name=l184 sig_type=std_logic lab=up}
C {lab_pin.sym} 1400 1030 0 1 {name=l185 sig_type=std_logic lab=vss}
T {up: 5.15 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1420 990 0 0 0.12 0.12 {}
C {capa.sym} 1800 1000 0 0 {name=CW5 m=1 value=4.80f lvs_ignore=open}
C {lab_pin.sym} 1800 970 0 1 {name=l186 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1800 1030 0 1 {name=l187 sig_type=std_logic lab=vss}
T {upb: 4.80 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1820 990 0 0 0.12 0.12 {}
C {capa.sym} 2200 1000 0 0 {name=CW6 m=1 value=5.03f lvs_ignore=open}
C {lab_pin.sym} 2200 970 0 1 {name=l188 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2200 1030 0 1 {name=l189 sig_type=std_logic lab=vss}
T {dn: 5.03 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 2220 990 0 0 0.12 0.12 {}
C {capa.sym} 200 1120 0 0 {name=CW7 m=1 value=5.00f lvs_ignore=open}
C {lab_pin.sym} 200 1090 0 1 {name=l190 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 200 1150 0 1 {name=l191 sig_type=std_logic lab=vss}
T {dnb: 5.00 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 220 1110 0 0 0.12 0.12 {}
C {capa.sym} 600 1120 0 0 {name=CW8 m=1 value=1.67f lvs_ignore=open}
C {lab_pin.sym} 600 1090 0 1 {name=l192 sig_type=std_logic lab=near}
C {lab_pin.sym} 600 1150 0 1 {name=l193 sig_type=std_logic lab=vss}
T {near: 1.67 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 620 1110 0 0 0.12 0.12 {}
C {capa.sym} 1000 1120 0 0 {name=CW9 m=1 value=4.16f lvs_ignore=open}
C {lab_pin.sym} 1000 1090 0 1 {name=l194 sig_type=std_logic lab=xu}
C {lab_pin.sym} 1000 1150 0 1 {name=l195 sig_type=std_logic lab=vss}
T {xu: 4.16 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1020 1110 0 0 0.12 0.12 {}
C {capa.sym} 1400 1120 0 0 {name=CW10 m=1 value=3.88f lvs_ignore=open}
C {lab_pin.sym} 1400 1090 0 1 {name=l196 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1400 1150 0 1 {name=l197 sig_type=std_logic lab=vss}
T {xd: 3.88 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1420 1110 0 0 0.12 0.12 {}
C {capa.sym} 1800 1120 0 0 {name=CW11 m=1 value=2.10f lvs_ignore=open}
C {lab_pin.sym} 1800 1090 0 1 {name=l198 sig_type=std_logic lab=xu1}
C {lab_pin.sym} 1800 1150 0 1 {name=l199 sig_type=std_logic lab=vss}
T {xu1: 2.10 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1820 1110 0 0 0.12 0.12 {}
C {capa.sym} 2200 1120 0 0 {name=CW12 m=1 value=2.24f lvs_ignore=open}
C {lab_pin.sym} 2200 1090 0 1 {name=l200 sig_type=std_logic lab=xd1}
C {lab_pin.sym} 2200 1150 0 1 {name=l201 sig_type=std_logic lab=vss}
T {xd1: 2.24 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 2220 1110 0 0 0.12 0.12 {}
C {capa.sym} 200 1240 0 0 {name=CW13 m=1 value=1.87f lvs_ignore=open}
C {lab_pin.sym} 200 1210 0 1 {name=l202 sig_type=std_logic lab=yu1}
C {lab_pin.sym} 200 1270 0 1 {name=l203 sig_type=std_logic lab=vss}
T {yu1: 1.87 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 220 1230 0 0 0.12 0.12 {}
C {capa.sym} 600 1240 0 0 {name=CW14 m=1 value=1.86f lvs_ignore=open}
C {lab_pin.sym} 600 1210 0 1 {name=l204 sig_type=std_logic lab=yd1}
C {lab_pin.sym} 600 1270 0 1 {name=l205 sig_type=std_logic lab=vss}
T {yd1: 1.86 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 620 1230 0 0 0.12 0.12 {}
C {capa.sym} 1000 1240 0 0 {name=CW15 m=1 value=7.55f lvs_ignore=open}
C {lab_pin.sym} 1000 1210 0 1 {name=l206 sig_type=std_logic lab=qun}
C {lab_pin.sym} 1000 1270 0 1 {name=l207 sig_type=std_logic lab=vss}
T {qun: 7.55 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1020 1230 0 0 0.12 0.12 {}
C {capa.sym} 1400 1240 0 0 {name=CW16 m=1 value=7.69f lvs_ignore=open}
C {lab_pin.sym} 1400 1210 0 1 {name=l208 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 1400 1270 0 1 {name=l209 sig_type=std_logic lab=vss}
T {qdn: 7.69 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1420 1230 0 0 0.12 0.12 {}
C {capa.sym} 1800 1240 0 0 {name=CW17 m=1 value=8.62f lvs_ignore=open}
C {lab_pin.sym} 1800 1210 0 1 {name=l210 sig_type=std_logic lab=qu}
C {lab_pin.sym} 1800 1270 0 1 {name=l211 sig_type=std_logic lab=vss}
T {qu: 8.62 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1820 1230 0 0 0.12 0.12 {}
C {capa.sym} 2200 1240 0 0 {name=CW18 m=1 value=8.82f lvs_ignore=open}
C {lab_pin.sym} 2200 1210 0 1 {name=l212 sig_type=std_logic lab=qd}
C {lab_pin.sym} 2200 1270 0 1 {name=l213 sig_type=std_logic lab=vss}
T {qd: 8.82 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 2220 1230 0 0 0.12 0.12 {}
C {capa.sym} 200 1360 0 0 {name=CW19 m=1 value=8.11f lvs_ignore=open}
C {lab_pin.sym} 200 1330 0 1 {name=l214 sig_type=std_logic lab=qunt}
C {lab_pin.sym} 200 1390 0 1 {name=l215 sig_type=std_logic lab=vss}
T {qunt: 8.11 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 220 1350 0 0 0.12 0.12 {}
C {capa.sym} 600 1360 0 0 {name=CW20 m=1 value=8.08f lvs_ignore=open}
C {lab_pin.sym} 600 1330 0 1 {name=l216 sig_type=std_logic lab=qdnt}
C {lab_pin.sym} 600 1390 0 1 {name=l217 sig_type=std_logic lab=vss}
T {qdnt: 8.08 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 620 1350 0 0 0.12 0.12 {}
C {capa.sym} 1000 1360 0 0 {name=CW21 m=1 value=3.75f lvs_ignore=open}
C {lab_pin.sym} 1000 1330 0 1 {name=l218 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1000 1390 0 1 {name=l219 sig_type=std_logic lab=vss}
T {rb: 3.75 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1020 1350 0 0 0.12 0.12 {}
C {capa.sym} 1400 1360 0 0 {name=CW22 m=1 value=8.13f lvs_ignore=open}
C {lab_pin.sym} 1400 1330 0 1 {name=l220 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1400 1390 0 1 {name=l221 sig_type=std_logic lab=vss}
T {rst: 8.13 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1420 1350 0 0 0.12 0.12 {}
C {capa.sym} 1800 1360 0 0 {name=CW23 m=1 value=3.60f lvs_ignore=open}
C {lab_pin.sym} 1800 1330 0 1 {name=l222 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1800 1390 0 1 {name=l223 sig_type=std_logic lab=vss}
T {rn1: 3.60 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1820 1350 0 0 0.12 0.12 {}
C {capa.sym} 2200 1360 0 0 {name=CW24 m=1 value=4.74f lvs_ignore=open}
C {lab_pin.sym} 2200 1330 0 1 {name=l224 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2200 1390 0 1 {name=l225 sig_type=std_logic lab=vss}
T {rp1: 4.74 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 2220 1350 0 0 0.12 0.12 {}
C {capa.sym} 200 1480 0 0 {name=CW25 m=1 value=5.04f lvs_ignore=open}
C {lab_pin.sym} 200 1450 0 1 {name=l226 sig_type=std_logic lab=cu}
C {lab_pin.sym} 200 1510 0 1 {name=l227 sig_type=std_logic lab=vss}
T {cu: 5.04 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 220 1470 0 0 0.12 0.12 {}
C {capa.sym} 600 1480 0 0 {name=CW26 m=1 value=4.46f lvs_ignore=open}
C {lab_pin.sym} 600 1450 0 1 {name=l228 sig_type=std_logic lab=cd}
C {lab_pin.sym} 600 1510 0 1 {name=l229 sig_type=std_logic lab=vss}
T {cd: 4.46 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 620 1470 0 0 0.12 0.12 {}
C {capa.sym} 1000 1480 0 0 {name=CW27 m=1 value=20.41f lvs_ignore=open}
C {lab_pin.sym} 1000 1450 0 1 {name=l230 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1000 1510 0 1 {name=l231 sig_type=std_logic lab=vss}
T {sa: 20.41 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1020 1470 0 0 0.12 0.12 {}
C {capa.sym} 1400 1480 0 0 {name=CW28 m=1 value=4.02f lvs_ignore=open}
C {lab_pin.sym} 1400 1450 0 1 {name=l232 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1400 1510 0 1 {name=l233 sig_type=std_logic lab=vss}
T {sb: 4.02 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1420 1470 0 0 0.12 0.12 {}
C {capa.sym} 1800 1480 0 0 {name=CW29 m=1 value=0.61f lvs_ignore=open}
C {lab_pin.sym} 1800 1450 0 1 {name=l234 sig_type=std_logic lab=san}
C {lab_pin.sym} 1800 1510 0 1 {name=l235 sig_type=std_logic lab=vss}
T {san: 0.61 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1820 1470 0 0 0.12 0.12 {}
C {capa.sym} 2200 1480 0 0 {name=CW30 m=1 value=0.61f lvs_ignore=open}
C {lab_pin.sym} 2200 1450 0 1 {name=l236 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 2200 1510 0 1 {name=l237 sig_type=std_logic lab=vss}
T {sbn: 0.61 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 2220 1470 0 0 0.12 0.12 {}
T {--- input buffers (D2): one identical kit buffer on each input, so that the detector's inner nodes see the same driver and loads on both sides ---} 200 1580 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 240 1660 0 0 {name=XBR VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 200 1660 0 0 {name=l238 sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 1660 0 1 {name=l239 sig_type=std_logic lab=refi}
T {buf_2: 1.6 um of input gate (small on the driver), the same cell that drove the pins in the pump bench, so the flip-flops see the same edges} 340 1650 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 240 1740 0 0 {name=XBF VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 200 1740 0 0 {name=l240 sig_type=std_logic lab=fbd}
C {lab_pin.sym} 280 1740 0 1 {name=l241 sig_type=std_logic lab=fbdi}
T {the twin of XBR on fbd} 340 1730 0 0 0.15 0.15 {}
C {capa.sym} 1400 1700 0 0 {name=CW31 m=1 value=16.32f lvs_ignore=open}
C {lab_pin.sym} 1400 1670 0 1 {name=l242 sig_type=std_logic lab=refi}
C {lab_pin.sym} 1400 1730 0 1 {name=l243 sig_type=std_logic lab=vss}
T {refi: 16.32 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1420 1690 0 0 0.12 0.12 {}
C {capa.sym} 1800 1700 0 0 {name=CW32 m=1 value=16.15f lvs_ignore=open}
C {lab_pin.sym} 1800 1670 0 1 {name=l244 sig_type=std_logic lab=fbdi}
C {lab_pin.sym} 1800 1730 0 1 {name=l245 sig_type=std_logic lab=vss}
T {fbdi: 16.15 fF extracted (signoff pex of layout/detector.py alone, C only, hand run of issue 22)} 1820 1690 0 0 0.12 0.12 {}
