v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cp: cascoded charge pump, Icp = 7.5 x ib_cp = 375 uA; current-steering switches whose idle side
goes to dum, held at vctrl by a complementary-input 5T follower; C_lf = 4 pF cap_cmim on vctrl;
3:1 preset mux (vsel1:vsel0 00 lo, 01 mid, 10 hi, 11 mid); hold = 1 ties vctrl to the selected preset
through a transmission gate (exact; settling set by the gates, 0.85 kOhm, plus the preset source impedance)} -600 -300 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {ipin.sym} -600 30 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 60 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 90 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 120 0 0 {name=p5 lab=ib_cp}
C {ipin.sym} -600 150 0 0 {name=p6 lab=vpre_lo}
C {ipin.sym} -600 180 0 0 {name=p7 lab=vpre_mid}
C {ipin.sym} -600 210 0 0 {name=p8 lab=vpre_hi}
C {ipin.sym} -600 240 0 0 {name=p9 lab=vsel1}
C {ipin.sym} -600 270 0 0 {name=p10 lab=vsel0}
C {ipin.sym} -600 300 0 0 {name=p11 lab=hold}
C {iopin.sym} -600 330 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -600 360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 390 0 0 {name=p14 lab=vss}

T {--- bias: ib_cp into a low-voltage cascode diode; cascode gates vcn, vcp; PMOS reference vbp ---} -20 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNR l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference: 2 units of 25 uA; L = 1u for matching and low CLM} -60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNRC l=0.3u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cascode of the reference: MNR sees the same Vds as MNS (low-voltage cascode diode)} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNVP l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {50 uA into the vcp diode; not cascoded, so the bias starts from ib_cp alone} 540 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNVN l=0.8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 920 -30 0 1 {name=l14 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {vcn diode: narrow and long, Vgs = Vgs(MNC) + about 0.2 V for MNS} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNPR l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 sig_type=std_logic lab=nprn}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {copy of the sink unit (2 units): sets the PMOS reference, so Iup tracks Idn} 1140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNPRC l=0.3u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=nprn}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode, as MNC} 1440 40 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPVP l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l25 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 220 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l27 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 250 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {vcp diode: narrow, Vsg = Vsg(MPC) + about 0.2 V for MPS} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPVN l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 320 220 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 280 0 1 {name=l31 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 250 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {copy of MPVP: 50 uA into the vcn diode} 240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPR l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 220 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 280 0 1 {name=l35 sig_type=std_logic lab=npr}
C {lab_pin.sym} 620 250 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {PMOS reference: 2 units of 25 uA, as MPS} 540 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MPRC l=0.3u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 220 0 1 {name=l38 sig_type=std_logic lab=npr}
C {lab_pin.sym} 920 280 0 1 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascode of the PMOS reference (low-voltage cascode diode)} 840 290 0 0 0.15 0.15 {}

T {--- pump: cascoded source and sink, steering switches to vctrl or dum ---} -20 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPS l=0.5u w=8u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 470 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l43 sig_type=std_logic lab=ps}
C {lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {up source: 15 units = 7.5 x 50 uA = 375 uA} -60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPC l=0.3u w=8u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l45 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 320 470 0 1 {name=l46 sig_type=std_logic lab=ps}
C {lab_pin.sym} 320 530 0 1 {name=l47 sig_type=std_logic lab=pc}
C {lab_pin.sym} 320 500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {up cascode: wide, low Vdsat for 0.85 V compliance} 240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MUP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l49 sig_type=std_logic lab=upb}
C {lab_pin.sym} 620 470 0 1 {name=l50 sig_type=std_logic lab=pc}
C {lab_pin.sym} 620 530 0 1 {name=l51 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 500 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {up switch to vctrl, on when upb low; minimum L, wide for small drop} 540 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MUPB l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l53 sig_type=std_logic lab=up}
C {lab_pin.sym} 920 470 0 1 {name=l54 sig_type=std_logic lab=pc}
C {lab_pin.sym} 920 530 0 1 {name=l55 sig_type=std_logic lab=dum}
C {lab_pin.sym} 920 500 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {idle side to dum, equal to MUP} 840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MDN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l57 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 470 0 1 {name=l58 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 530 0 1 {name=l59 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1220 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {dn switch from vctrl, on when dn high; half the PMOS width} 1140 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MDNB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l61 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1520 470 0 1 {name=l62 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1520 530 0 1 {name=l63 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1520 500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {idle side from dum, equal to MDN} 1440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MNC l=0.3u w=4u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l65 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1820 470 0 1 {name=l66 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1820 530 0 1 {name=l67 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1820 500 0 1 {name=l68 sig_type=std_logic lab=vss}
T {dn cascode: low Vdsat for 0.35 V compliance} 1740 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MNS l=1u w=4u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=l69 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 2120 470 0 1 {name=l70 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2120 530 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {dn sink: 15 units of MNR's 2 = 375 uA} 2040 540 0 0 0.15 0.15 {}

T {--- replica follower: NMOS and PMOS input 5T halves summed at dum, so it follows over 0.35-0.85 V ---} -20 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPT l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 720 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l75 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 750 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {PMOS pair tail, 50 uA} -60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MPA1 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l77 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 720 0 1 {name=l78 sig_type=std_logic lab=tp}
C {lab_pin.sym} 320 780 0 1 {name=l79 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 750 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {PMOS pair, + input vctrl: carries the low end of 0.35-0.85 V} 240 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MPA2 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l81 sig_type=std_logic lab=dum}
C {lab_pin.sym} 620 720 0 1 {name=l82 sig_type=std_logic lab=tp}
C {lab_pin.sym} 620 780 0 1 {name=l83 sig_type=std_logic lab=dum}
C {lab_pin.sym} 620 750 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {PMOS pair, - input tied to the output (follower)} 540 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MNL1 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 750 0 0 {name=l85 sig_type=std_logic lab=b1}
C {lab_pin.sym} 920 720 0 1 {name=l86 sig_type=std_logic lab=b1}
C {lab_pin.sym} 920 780 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 750 0 1 {name=l88 sig_type=std_logic lab=vss}
T {mirror load of the PMOS pair} 840 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNL2 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l89 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 720 0 1 {name=l90 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1220 780 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l92 sig_type=std_logic lab=vss}
T {mirror output into dum} 1140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MNT l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l93 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 1520 720 0 1 {name=l94 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1520 780 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=l96 sig_type=std_logic lab=vss}
T {NMOS pair tail, 50 uA} 1440 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=MNA1 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l97 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1820 720 0 1 {name=l98 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1820 780 0 1 {name=l99 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1820 750 0 1 {name=l100 sig_type=std_logic lab=vss}
T {NMOS pair, + input vctrl: carries the high end} 1740 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=MNA2 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 750 0 0 {name=l101 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2120 720 0 1 {name=l102 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2120 780 0 1 {name=l103 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2120 750 0 1 {name=l104 sig_type=std_logic lab=vss}
T {NMOS pair, - input tied to the output} 2040 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPL1 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l105 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 970 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l107 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 1000 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {mirror load of the NMOS pair} -60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPL2 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l109 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 970 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l111 sig_type=std_logic lab=dum}
C {lab_pin.sym} 320 1000 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {mirror output into dum} 240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CLF model=cap_cmim w=25.8e-6 l=25.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l113 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 1030 0 1 {name=l114 sig_type=std_logic lab=vss}
T {the one loop capacitor C_lf: 4 x 1.0 pF MIM} 560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CDUM model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l115 sig_type=std_logic lab=dum}
C {lab_pin.sym} 900 1030 0 1 {name=l116 sig_type=std_logic lab=vss}
T {0.5 pF on dum: absorbs up/dn skew, dominant pole of the follower} 860 1040 0 0 0.15 0.15 {}

T {--- select and hold inverters ---} -20 1170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MIS0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=l117 sig_type=std_logic lab=vsel0}
C {lab_pin.sym} 20 1220 0 1 {name=l118 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 20 1280 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l120 sig_type=std_logic lab=vss}
T {vsel0 inverter, minimum size} -60 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=MIS0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l121 sig_type=std_logic lab=vsel0}
C {lab_pin.sym} 320 1220 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1280 0 1 {name=l123 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 320 1250 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS} 240 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MIS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1250 0 0 {name=l125 sig_type=std_logic lab=vsel1}
C {lab_pin.sym} 620 1220 0 1 {name=l126 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 620 1280 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1250 0 1 {name=l128 sig_type=std_logic lab=vss}
T {vsel1 inverter} 540 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=MIS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l129 sig_type=std_logic lab=vsel1}
C {lab_pin.sym} 920 1220 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1280 0 1 {name=l131 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 920 1250 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS} 840 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MIHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l133 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 1220 0 1 {name=l134 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1220 1280 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1250 0 1 {name=l136 sig_type=std_logic lab=vss}
T {hold inverter} 1140 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=MIHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1250 0 0 {name=l137 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 1220 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1280 0 1 {name=l139 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1520 1250 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS} 1440 1290 0 0 0.15 0.15 {}

T {--- preset mux: vsel1 picks lo or hi into m1, vsel0 picks m1 or mid into psel ---} -20 1420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MTLN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l141 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 20 1470 0 1 {name=l142 sig_type=std_logic lab=vpre_lo}
C {lab_pin.sym} 20 1530 0 1 {name=l143 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 1500 0 1 {name=l144 sig_type=std_logic lab=vss}
T {vpre_lo gate, on when vsel1 = 0; 0.35 kOhm with its PMOS, in series with the hold gate} -60 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MTLP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1500 0 0 {name=l145 sig_type=std_logic lab=vsel1}
C {lab_pin.sym} 320 1470 0 1 {name=l146 sig_type=std_logic lab=vpre_lo}
C {lab_pin.sym} 320 1530 0 1 {name=l147 sig_type=std_logic lab=m1}
C {lab_pin.sym} 320 1500 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {its PMOS half} 240 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MTHN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l149 sig_type=std_logic lab=vsel1}
C {lab_pin.sym} 620 1470 0 1 {name=l150 sig_type=std_logic lab=vpre_hi}
C {lab_pin.sym} 620 1530 0 1 {name=l151 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 1500 0 1 {name=l152 sig_type=std_logic lab=vss}
T {vpre_hi gate, on when vsel1 = 1} 540 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MTHP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1500 0 0 {name=l153 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 920 1470 0 1 {name=l154 sig_type=std_logic lab=vpre_hi}
C {lab_pin.sym} 920 1530 0 1 {name=l155 sig_type=std_logic lab=m1}
C {lab_pin.sym} 920 1500 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {its PMOS half} 840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MTAN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l157 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1220 1470 0 1 {name=l158 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1220 1530 0 1 {name=l159 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1220 1500 0 1 {name=l160 sig_type=std_logic lab=vss}
T {m1 gate, on when vsel0 = 0} 1140 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MTAP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l161 sig_type=std_logic lab=vsel0}
C {lab_pin.sym} 1520 1470 0 1 {name=l162 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1520 1530 0 1 {name=l163 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1520 1500 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {its PMOS half} 1440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MTMN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=l165 sig_type=std_logic lab=vsel0}
C {lab_pin.sym} 1820 1470 0 1 {name=l166 sig_type=std_logic lab=vpre_mid}
C {lab_pin.sym} 1820 1530 0 1 {name=l167 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1820 1500 0 1 {name=l168 sig_type=std_logic lab=vss}
T {vpre_mid gate, on when vsel0 = 1 (01 and 11)} 1740 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MTMP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1500 0 0 {name=l169 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 2120 1470 0 1 {name=l170 sig_type=std_logic lab=vpre_mid}
C {lab_pin.sym} 2120 1530 0 1 {name=l171 sig_type=std_logic lab=psel}
C {lab_pin.sym} 2120 1500 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {its PMOS half} 2040 1540 0 0 0.15 0.15 {}

T {--- hold: a transmission gate ties vctrl to the selected preset when hold = 1 ---} -20 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=MHN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1750 0 0 {name=l189 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 1720 0 1 {name=l190 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1220 1780 0 1 {name=l191 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 1750 0 1 {name=l192 sig_type=std_logic lab=vss}
T {hold gate psel-vctrl: about 0.15 kOhm with its PMOS: gates 0.85 kOhm in all, 3.4 ns on C_lf} 1140 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1750 0 0 {name=MHP l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1750 0 0 {name=l193 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1520 1720 0 1 {name=l194 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1520 1780 0 1 {name=l195 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1520 1750 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {its PMOS half} 1440 1790 0 0 0.15 0.15 {}
