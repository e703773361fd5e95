v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: cascoded charge pump, Icp = 7.5 x ib_cp (375 uA at tt); current-steering switches whose idle side goes to dum,} -600 -420 0 0 0.3 0.3 {}
T {held at vctrl by a two-stage follower that sources and sinks more than Icp (L2); the up sources' gate vbp is set by a} -600 -385 0 0 0.3 0.3 {}
T {matching loop: a 1/5 replica of the up and down paths, both on, meets at vrep, and an amplifier holds vrep at vctrl,} -600 -350 0 0 0.3 0.3 {}
T {so Iup = Idn at whatever vctrl, the up side's headroom included (L2, P2). C_lf = 4 pF cap_cmim on vctrl.} -600 -315 0 0 0.3 0.3 {}
T {Measured on the pump bench (DC, switches held): Iup - Idn within 0.6 % over 0.45-0.75 V and 1.9 % over 0.35-0.85 V at every corner and 1.14 V.} -600 -280 0 0 0.3 0.3 {}
T {3:1 preset mux (vsel1:vsel0 00 lo, 01 mid, 10 hi, 11 mid); hold = 1 ties vctrl to the selected preset through a} -600 -245 0 0 0.3 0.3 {}
T {transmission gate (0.85 kOhm with the mux); the detector is cleared by the same hold (L1), so no pump current fights it.} -600 -210 0 0 0.3 0.3 {}
T {Wire loads (L3): Metal2 at 0.1 fF/um over estimated lengths; lvs_ignore=open, so an LVS netlist written with lvs_ignore has none.} -600 -175 0 0 0.3 0.3 {}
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
T {--- bias: ib_cp into a low-voltage cascode diode; cascode gates vcn, vcp; PMOS reference vbr for the amplifier tails ---} -20 -80 0 0 0.25 0.25 {}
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
T {cascode of the reference: MNR sees the same Vds as MNS} 240 40 0 0 0.15 0.15 {}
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
T {copy of the sink unit (2 units): 50 uA out of the PMOS reference} 1140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNPRC l=0.3u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=nprn}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode, as MNC} 1440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPVP l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l25 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 220 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l27 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 250 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {vcp diode, 8u/0.4u (wide swing): MPS keeps about 0.12 V across it at 1.14 V, more room above vctrl} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPVN l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 320 220 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 280 0 1 {name=l31 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 250 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {copy of MPVP: 50 uA into the vcn diode} 240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPR l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l33 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 620 220 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 280 0 1 {name=l35 sig_type=std_logic lab=npr}
C {lab_pin.sym} 620 250 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {PMOS reference: 2 units of 25 uA, as MPS; biases the amplifier tails} 540 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MPRC l=0.3u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 220 0 1 {name=l38 sig_type=std_logic lab=npr}
C {lab_pin.sym} 920 280 0 1 {name=l39 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 920 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascode of the PMOS reference (low-voltage cascode diode)} 840 290 0 0 0.15 0.15 {}
T {--- pump: cascoded source and sink, steering switches to vctrl or dum ---} -20 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPS l=0.5u w=12u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 470 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l43 sig_type=std_logic lab=ps}
C {lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {up source: 15 units of 12u x 0.5u (the first loop's were 8u: less Vdsat); gate vbp from the matching loop} -60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPC l=0.3u w=12u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l45 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 320 470 0 1 {name=l46 sig_type=std_logic lab=ps}
C {lab_pin.sym} 320 530 0 1 {name=l47 sig_type=std_logic lab=pc}
C {lab_pin.sym} 320 500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {up cascode: wide, low Vdsat for 0.85 V compliance} 240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MUP l=0.13u w=3.2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l49 sig_type=std_logic lab=upb}
C {lab_pin.sym} 620 470 0 1 {name=l50 sig_type=std_logic lab=pc}
C {lab_pin.sym} 620 530 0 1 {name=l51 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 500 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {up switch to vctrl, on when upb low; minimum L, 5 fingers of 3.2u (one finger over 16u loses drive in the model)} 540 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MUPB l=0.13u w=3.2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l53 sig_type=std_logic lab=up}
C {lab_pin.sym} 920 470 0 1 {name=l54 sig_type=std_logic lab=pc}
C {lab_pin.sym} 920 530 0 1 {name=l55 sig_type=std_logic lab=dum}
C {lab_pin.sym} 920 500 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {idle side to dum, equal to MUP} 840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MDN l=0.13u w=1.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l57 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 470 0 1 {name=l58 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 530 0 1 {name=l59 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1220 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {dn switch from vctrl, on when dn high; half the PMOS width} 1140 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MDNB l=0.13u w=1.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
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
T {dn sink: 15 units of MNR's 2 = 7.5 x ib_cp} 2040 540 0 0 0.15 0.15 {}
T {--- matching loop: replica of one up and one down path (3 units each), both switches on, meeting at vrep ---} -20 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPSR l=0.5u w=12u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 720 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l75 sig_type=std_logic lab=psr}
C {lab_pin.sym} 20 750 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {replica source: 3 of MPS's 15 units} -60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MPCR l=0.3u w=12u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l77 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 320 720 0 1 {name=l78 sig_type=std_logic lab=psr}
C {lab_pin.sym} 320 780 0 1 {name=l79 sig_type=std_logic lab=pcr}
C {lab_pin.sym} 320 750 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {replica cascode, 3 of MPC's units} 240 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MUPR l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 720 0 1 {name=l82 sig_type=std_logic lab=pcr}
C {lab_pin.sym} 620 780 0 1 {name=l83 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 620 750 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {replica up switch, always on: one of MUP's 5 fingers} 540 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MDNR l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 750 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 720 0 1 {name=l86 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 920 780 0 1 {name=l87 sig_type=std_logic lab=ncr}
C {lab_pin.sym} 920 750 0 1 {name=l88 sig_type=std_logic lab=vss}
T {replica dn switch, always on: one of MDN's 5 fingers} 840 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNCR l=0.3u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l89 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 720 0 1 {name=l90 sig_type=std_logic lab=ncr}
C {lab_pin.sym} 1220 780 0 1 {name=l91 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 1220 750 0 1 {name=l92 sig_type=std_logic lab=vss}
T {replica cascode, 3 of MNC's units} 1140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MNSR l=1u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l93 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 1520 720 0 1 {name=l94 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 1520 780 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=l96 sig_type=std_logic lab=vss}
T {replica sink, 3 of MNS's units} 1440 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 750 0 0 {name=CCM model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 720 0 1 {name=l97 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1800 780 0 1 {name=l98 sig_type=std_logic lab=vrep}
T {Miller capacitor, about 1 pF: with the amplifier's low gm the loop stays below the pole of vbp (about 1 pF of source gates); a 10 mV step settles in about 30 ns at ff} 1760 790 0 0 0.15 0.15 {}
T {--- matching amplifier: vrep (+) against vctrl (-), a PMOS-input 5T half and an NMOS-input symmetrical half summed at vbp, 25 uA tails ---} -20 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPTE l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l99 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 970 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l101 sig_type=std_logic lab=tpe}
C {lab_pin.sym} 20 1000 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {PMOS pair tail, 25 uA} -60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPE1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l103 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 320 970 0 1 {name=l104 sig_type=std_logic lab=tpe}
C {lab_pin.sym} 320 1030 0 1 {name=l105 sig_type=std_logic lab=e1}
C {lab_pin.sym} 320 1000 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {PMOS pair, + input vrep (diode side): carries the low end; small and long, low gm for a slow loop} 240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPE2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l107 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 970 0 1 {name=l108 sig_type=std_logic lab=tpe}
C {lab_pin.sym} 620 1030 0 1 {name=l109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1000 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {PMOS pair, - input vctrl} 540 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNE1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l111 sig_type=std_logic lab=e1}
C {lab_pin.sym} 920 970 0 1 {name=l112 sig_type=std_logic lab=e1}
C {lab_pin.sym} 920 1030 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l114 sig_type=std_logic lab=vss}
T {mirror load of the PMOS pair} 840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNE2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l115 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1220 970 0 1 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 1030 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l118 sig_type=std_logic lab=vss}
T {mirror output into vbp} 1140 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNTE l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l119 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 1520 970 0 1 {name=l120 sig_type=std_logic lab=tne}
C {lab_pin.sym} 1520 1030 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l122 sig_type=std_logic lab=vss}
T {NMOS pair tail, 25 uA} 1440 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNE3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l123 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1820 970 0 1 {name=l124 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1820 1030 0 1 {name=l125 sig_type=std_logic lab=tne}
C {lab_pin.sym} 1820 1000 0 1 {name=l126 sig_type=std_logic lab=vss}
T {NMOS pair, + input vrep (diode side): carries the high end} 1740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNE4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1000 0 0 {name=l127 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2120 970 0 1 {name=l128 sig_type=std_logic lab=e3}
C {lab_pin.sym} 2120 1030 0 1 {name=l129 sig_type=std_logic lab=tne}
C {lab_pin.sym} 2120 1000 0 1 {name=l130 sig_type=std_logic lab=vss}
T {NMOS pair, - input vctrl} 2040 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MPE3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1000 0 0 {name=l131 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2420 970 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1030 0 1 {name=l133 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2420 1000 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {diode load of the + side} 2340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1000 0 0 {name=MPE4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1000 0 0 {name=l135 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2720 970 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1030 0 1 {name=l137 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 1000 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {its mirror: sources into vbp} 2640 1040 0 0 0.15 0.15 {}
T {NMOS half as a symmetrical (current-mirror) OTA: its output sits on mirrors, not on the pair, so vbp (0.55-0.65 V) stays clear of the pair's tail (vctrl - 0.4 V) up to 0.85 V} -20 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1125 0 0 {name=MPE5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1125 0 0 {name=l139 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1820 1095 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1155 0 1 {name=l141 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1820 1125 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {diode load of the - side} 1740 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1125 0 0 {name=MPE6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1125 0 0 {name=l143 sig_type=std_logic lab=e3}
C {lab_pin.sym} 2120 1095 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1155 0 1 {name=l145 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2120 1125 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {its mirror, into the NMOS diode} 2040 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1125 0 0 {name=MNE5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1125 0 0 {name=l147 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2420 1095 0 1 {name=l148 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2420 1155 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1125 0 1 {name=l150 sig_type=std_logic lab=vss}
T {NMOS diode} 2340 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1125 0 0 {name=MNE6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1125 0 0 {name=l151 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2720 1095 0 1 {name=l152 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 1155 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1125 0 1 {name=l154 sig_type=std_logic lab=vss}
T {its mirror: sinks from vbp} 2640 1165 0 0 0.15 0.15 {}
T {--- replica follower: a two-stage amplifier holding dum at vctrl; its output stage sources 20 units (500 uA) and sinks more, so dum follows with one switch on (L2) ---} -20 1170 0 0 0.25 0.25 {}
T {input stage of the matching amplifier's topology, + input dum, - input vctrl, output gn; output stage: NMOS common source on gn against a PMOS current source, Miller capacitor CCF} -20 1195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPT l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=l155 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 1220 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l157 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 1250 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {PMOS pair tail, 25 uA} -60 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=MPA1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l159 sig_type=std_logic lab=dum}
C {lab_pin.sym} 320 1220 0 1 {name=l160 sig_type=std_logic lab=tp}
C {lab_pin.sym} 320 1280 0 1 {name=l161 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 1250 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {PMOS pair, + input dum (diode side): carries the low end of 0.35-0.85 V} 240 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=MPA2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1250 0 0 {name=l163 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 1220 0 1 {name=l164 sig_type=std_logic lab=tp}
C {lab_pin.sym} 620 1280 0 1 {name=l165 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 1250 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {PMOS pair, - input vctrl} 540 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=MNL1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l167 sig_type=std_logic lab=b1}
C {lab_pin.sym} 920 1220 0 1 {name=l168 sig_type=std_logic lab=b1}
C {lab_pin.sym} 920 1280 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1250 0 1 {name=l170 sig_type=std_logic lab=vss}
T {mirror load of the PMOS pair} 840 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MNL2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l171 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 1220 0 1 {name=l172 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1280 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1250 0 1 {name=l174 sig_type=std_logic lab=vss}
T {mirror output into gn} 1140 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=MNT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1250 0 0 {name=l175 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 1520 1220 0 1 {name=l176 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1520 1280 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1250 0 1 {name=l178 sig_type=std_logic lab=vss}
T {NMOS pair tail, 25 uA} 1440 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=MNA1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1250 0 0 {name=l179 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1820 1220 0 1 {name=l180 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1820 1280 0 1 {name=l181 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1820 1250 0 1 {name=l182 sig_type=std_logic lab=vss}
T {NMOS pair, + input dum: carries the high end} 1740 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1250 0 0 {name=MNA2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1250 0 0 {name=l183 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2120 1220 0 1 {name=l184 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2120 1280 0 1 {name=l185 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2120 1250 0 1 {name=l186 sig_type=std_logic lab=vss}
T {NMOS pair, - input vctrl} 2040 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1250 0 0 {name=MPL1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1250 0 0 {name=l187 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2420 1220 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1280 0 1 {name=l189 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2420 1250 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {diode load of the + side} 2340 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1250 0 0 {name=MPL2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1250 0 0 {name=l191 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2720 1220 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1280 0 1 {name=l193 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2720 1250 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {its mirror: sources into gn} 2640 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1375 0 0 {name=MPL3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1375 0 0 {name=l195 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1820 1345 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1405 0 1 {name=l197 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1820 1375 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {diode load of the - side} 1740 1415 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1375 0 0 {name=MPL4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1375 0 0 {name=l199 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2120 1345 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1405 0 1 {name=l201 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2120 1375 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {its mirror, into the NMOS diode} 2040 1415 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1375 0 0 {name=MNL3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1375 0 0 {name=l203 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2420 1345 0 1 {name=l204 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2420 1405 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1375 0 1 {name=l206 sig_type=std_logic lab=vss}
T {NMOS diode} 2340 1415 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1375 0 0 {name=MNL4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1375 0 0 {name=l207 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2720 1345 0 1 {name=l208 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2720 1405 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1375 0 1 {name=l210 sig_type=std_logic lab=vss}
T {its mirror: sinks from gn} 2640 1415 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1375 0 0 {name=MNO l=0.3u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1375 0 0 {name=l211 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 1345 0 1 {name=l212 sig_type=std_logic lab=dum}
C {lab_pin.sym} 20 1405 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1375 0 1 {name=l214 sig_type=std_logic lab=vss}
T {output stage: sinks the source's 500 uA plus Icp when only dn is on (up to about 0.9 mA)} -60 1415 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1375 0 0 {name=MPO l=0.5u w=8u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1375 0 0 {name=l215 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 320 1345 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1405 0 1 {name=l217 sig_type=std_logic lab=dum}
C {lab_pin.sym} 320 1375 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {output current source: 20 units of 25 uA = 500 uA, 1.33 Icp at every corner (both from ib_cp): sources Icp when only up is on} 240 1415 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1375 0 0 {name=CCF model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1345 0 1 {name=l219 sig_type=std_logic lab=gn}
C {lab_pin.sym} 600 1405 0 1 {name=l220 sig_type=std_logic lab=dum}
T {Miller capacitor, about 0.18 pF: compensates the follower (its second pole is the output stage on CDUM)} 560 1415 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CLF model=cap_cmim w=25.8e-6 l=25.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l221 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 1530 0 1 {name=l222 sig_type=std_logic lab=vss}
T {the one loop capacitor C_lf: 4 x 1.0 pF MIM} -40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=CDUM model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=l223 sig_type=std_logic lab=dum}
C {lab_pin.sym} 300 1530 0 1 {name=l224 sig_type=std_logic lab=vss}
T {0.5 pF on dum: holds it through the switching edges, the follower's load} 260 1540 0 0 0.15 0.15 {}
T {--- select and hold inverters ---} -20 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MIS0BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1750 0 0 {name=l225 sig_type=std_logic lab=vsel0}
C {lab_pin.sym} 20 1720 0 1 {name=l226 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 20 1780 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1750 0 1 {name=l228 sig_type=std_logic lab=vss}
T {vsel0 inverter, minimum size} -60 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=MIS0BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1750 0 0 {name=l229 sig_type=std_logic lab=vsel0}
C {lab_pin.sym} 320 1720 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1780 0 1 {name=l231 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 320 1750 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS} 240 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=MIS1BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1750 0 0 {name=l233 sig_type=std_logic lab=vsel1}
C {lab_pin.sym} 620 1720 0 1 {name=l234 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 620 1780 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1750 0 1 {name=l236 sig_type=std_logic lab=vss}
T {vsel1 inverter} 540 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1750 0 0 {name=MIS1BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1750 0 0 {name=l237 sig_type=std_logic lab=vsel1}
C {lab_pin.sym} 920 1720 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1780 0 1 {name=l239 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 920 1750 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS} 840 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=MIHOLDBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1750 0 0 {name=l241 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 1720 0 1 {name=l242 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1220 1780 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1750 0 1 {name=l244 sig_type=std_logic lab=vss}
T {hold inverter} 1140 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1750 0 0 {name=MIHOLDBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1750 0 0 {name=l245 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 1720 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1780 0 1 {name=l247 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1520 1750 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS} 1440 1790 0 0 0.15 0.15 {}
T {--- preset mux: vsel1 picks lo or hi into m1, vsel0 picks m1 or mid into psel ---} -20 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MTLN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l249 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 20 1970 0 1 {name=l250 sig_type=std_logic lab=vpre_lo}
C {lab_pin.sym} 20 2030 0 1 {name=l251 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 2000 0 1 {name=l252 sig_type=std_logic lab=vss}
T {vpre_lo gate, on when vsel1 = 0; 0.35 kOhm with its PMOS, in series with the hold gate} -60 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MTLP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2000 0 0 {name=l253 sig_type=std_logic lab=vsel1}
C {lab_pin.sym} 320 1970 0 1 {name=l254 sig_type=std_logic lab=m1}
C {lab_pin.sym} 320 2030 0 1 {name=l255 sig_type=std_logic lab=vpre_lo}
C {lab_pin.sym} 320 2000 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {its PMOS half} 240 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MTHN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l257 sig_type=std_logic lab=vsel1}
C {lab_pin.sym} 620 1970 0 1 {name=l258 sig_type=std_logic lab=vpre_hi}
C {lab_pin.sym} 620 2030 0 1 {name=l259 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 2000 0 1 {name=l260 sig_type=std_logic lab=vss}
T {vpre_hi gate, on when vsel1 = 1} 540 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=MTHP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=l261 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 920 1970 0 1 {name=l262 sig_type=std_logic lab=m1}
C {lab_pin.sym} 920 2030 0 1 {name=l263 sig_type=std_logic lab=vpre_hi}
C {lab_pin.sym} 920 2000 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {its PMOS half} 840 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MTAN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l265 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1220 1970 0 1 {name=l266 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1220 2030 0 1 {name=l267 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1220 2000 0 1 {name=l268 sig_type=std_logic lab=vss}
T {m1 gate, on when vsel0 = 0} 1140 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=MTAP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2000 0 0 {name=l269 sig_type=std_logic lab=vsel0}
C {lab_pin.sym} 1520 1970 0 1 {name=l270 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1520 2030 0 1 {name=l271 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1520 2000 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {its PMOS half} 1440 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MTMN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2000 0 0 {name=l273 sig_type=std_logic lab=vsel0}
C {lab_pin.sym} 1820 1970 0 1 {name=l274 sig_type=std_logic lab=vpre_mid}
C {lab_pin.sym} 1820 2030 0 1 {name=l275 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1820 2000 0 1 {name=l276 sig_type=std_logic lab=vss}
T {vpre_mid gate, on when vsel0 = 1 (01 and 11)} 1740 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=MTMP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2000 0 0 {name=l277 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 2120 1970 0 1 {name=l278 sig_type=std_logic lab=psel}
C {lab_pin.sym} 2120 2030 0 1 {name=l279 sig_type=std_logic lab=vpre_mid}
C {lab_pin.sym} 2120 2000 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {its PMOS half} 2040 2040 0 0 0.15 0.15 {}
T {--- hold: a transmission gate ties vctrl to the selected preset when hold = 1 ---} -20 2170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=MHN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2250 0 0 {name=l281 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 2220 0 1 {name=l282 sig_type=std_logic lab=psel}
C {lab_pin.sym} 20 2280 0 1 {name=l283 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 2250 0 1 {name=l284 sig_type=std_logic lab=vss}
T {hold gate psel-vctrl: about 0.15 kOhm with its PMOS: gates 0.85 kOhm in all, 3.4 ns on C_lf} -60 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2250 0 0 {name=MHP l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2250 0 0 {name=l285 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 320 2220 0 1 {name=l286 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 2280 0 1 {name=l287 sig_type=std_logic lab=psel}
C {lab_pin.sym} 320 2250 0 1 {name=l288 sig_type=std_logic lab=vdd}
T {its PMOS half} 240 2290 0 0 0.15 0.15 {}
T {--- estimated wire capacitance (L3): 0.1 fF/um of Metal2 over the length given; lvs_ignore=open ---} -20 2420 0 0 0.25 0.25 {}
C {capa.sym} 0 2500 0 0 {name=CW1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2470 0 1 {name=l289 sig_type=std_logic lab=up}
C {lab_pin.sym} 0 2530 0 1 {name=l290 sig_type=std_logic lab=vss}
T {20 um: pin to the switch gates} 20 2490 0 0 0.12 0.12 {}
C {capa.sym} 300 2500 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 2470 0 1 {name=l291 sig_type=std_logic lab=upb}
C {lab_pin.sym} 300 2530 0 1 {name=l292 sig_type=std_logic lab=vss}
T {20 um} 320 2490 0 0 0.12 0.12 {}
C {capa.sym} 600 2500 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 2470 0 1 {name=l293 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 2530 0 1 {name=l294 sig_type=std_logic lab=vss}
T {20 um} 620 2490 0 0 0.12 0.12 {}
C {capa.sym} 900 2500 0 0 {name=CW4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 2470 0 1 {name=l295 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 900 2530 0 1 {name=l296 sig_type=std_logic lab=vss}
T {20 um} 920 2490 0 0 0.12 0.12 {}
C {capa.sym} 1200 2500 0 0 {name=CW5 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1200 2470 0 1 {name=l297 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 1200 2530 0 1 {name=l298 sig_type=std_logic lab=vss}
T {50 um: pin across the bias row to the sink and tail gates} 1220 2490 0 0 0.12 0.12 {}
C {capa.sym} 1500 2500 0 0 {name=CW6 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1500 2470 0 1 {name=l299 sig_type=std_logic lab=vpre_lo}
C {lab_pin.sym} 1500 2530 0 1 {name=l300 sig_type=std_logic lab=vss}
T {30 um: pin to the mux} 1520 2490 0 0 0.12 0.12 {}
C {capa.sym} 1800 2500 0 0 {name=CW7 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1800 2470 0 1 {name=l301 sig_type=std_logic lab=vpre_mid}
C {lab_pin.sym} 1800 2530 0 1 {name=l302 sig_type=std_logic lab=vss}
T {30 um} 1820 2490 0 0 0.12 0.12 {}
C {capa.sym} 2100 2500 0 0 {name=CW8 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2100 2470 0 1 {name=l303 sig_type=std_logic lab=vpre_hi}
C {lab_pin.sym} 2100 2530 0 1 {name=l304 sig_type=std_logic lab=vss}
T {30 um} 2120 2490 0 0 0.12 0.12 {}
C {capa.sym} 0 2620 0 0 {name=CW9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2590 0 1 {name=l305 sig_type=std_logic lab=vsel1}
C {lab_pin.sym} 0 2650 0 1 {name=l306 sig_type=std_logic lab=vss}
T {20 um} 20 2610 0 0 0.12 0.12 {}
C {capa.sym} 300 2620 0 0 {name=CW10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 2590 0 1 {name=l307 sig_type=std_logic lab=vsel0}
C {lab_pin.sym} 300 2650 0 1 {name=l308 sig_type=std_logic lab=vss}
T {20 um} 320 2610 0 0 0.12 0.12 {}
C {capa.sym} 600 2620 0 0 {name=CW11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 2590 0 1 {name=l309 sig_type=std_logic lab=hold}
C {lab_pin.sym} 600 2650 0 1 {name=l310 sig_type=std_logic lab=vss}
T {20 um} 620 2610 0 0 0.12 0.12 {}
C {capa.sym} 900 2620 0 0 {name=CW12 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 900 2590 0 1 {name=l311 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 900 2650 0 1 {name=l312 sig_type=std_logic lab=vss}
T {80 um: switches, C_lf, amplifiers, hold gate, pin} 920 2610 0 0 0.12 0.12 {}
C {capa.sym} 1200 2620 0 0 {name=CW13 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1200 2590 0 1 {name=l313 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1200 2650 0 1 {name=l314 sig_type=std_logic lab=vss}
T {50 um: switches, follower, CDUM} 1220 2610 0 0 0.12 0.12 {}
C {capa.sym} 1500 2620 0 0 {name=CW14 m=1 value=0.2f lvs_ignore=open}
C {lab_pin.sym} 1500 2590 0 1 {name=l315 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1500 2650 0 1 {name=l316 sig_type=std_logic lab=vss}
T {2 um} 1520 2610 0 0 0.12 0.12 {}
C {capa.sym} 1800 2620 0 0 {name=CW15 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1800 2590 0 1 {name=l317 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1800 2650 0 1 {name=l318 sig_type=std_logic lab=vss}
T {40 um: cascode gates of the sink rows} 1820 2610 0 0 0.12 0.12 {}
C {capa.sym} 2100 2620 0 0 {name=CW16 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 2100 2590 0 1 {name=l319 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2100 2650 0 1 {name=l320 sig_type=std_logic lab=vss}
T {40 um: cascode gates of the source rows} 2120 2610 0 0 0.12 0.12 {}
C {capa.sym} 0 2740 0 0 {name=CW17 m=1 value=0.2f lvs_ignore=open}
C {lab_pin.sym} 0 2710 0 1 {name=l321 sig_type=std_logic lab=nprn}
C {lab_pin.sym} 0 2770 0 1 {name=l322 sig_type=std_logic lab=vss}
T {2 um} 20 2730 0 0 0.12 0.12 {}
C {capa.sym} 300 2740 0 0 {name=CW18 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 300 2710 0 1 {name=l323 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 300 2770 0 1 {name=l324 sig_type=std_logic lab=vss}
T {30 um: to the tails} 320 2730 0 0 0.12 0.12 {}
C {capa.sym} 600 2740 0 0 {name=CW19 m=1 value=0.2f lvs_ignore=open}
C {lab_pin.sym} 600 2710 0 1 {name=l325 sig_type=std_logic lab=npr}
C {lab_pin.sym} 600 2770 0 1 {name=l326 sig_type=std_logic lab=vss}
T {2 um} 620 2730 0 0 0.12 0.12 {}
C {capa.sym} 900 2740 0 0 {name=CW20 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 900 2710 0 1 {name=l327 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 2770 0 1 {name=l328 sig_type=std_logic lab=vss}
T {40 um: across the 15 + 3 source units} 920 2730 0 0 0.12 0.12 {}
C {capa.sym} 1200 2740 0 0 {name=CW21 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1200 2710 0 1 {name=l329 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1200 2770 0 1 {name=l330 sig_type=std_logic lab=vss}
T {30 um: across the source units} 1220 2730 0 0 0.12 0.12 {}
C {capa.sym} 1500 2740 0 0 {name=CW22 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 2710 0 1 {name=l331 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1500 2770 0 1 {name=l332 sig_type=std_logic lab=vss}
T {20 um: cascodes to the switches} 1520 2730 0 0 0.12 0.12 {}
C {capa.sym} 1800 2740 0 0 {name=CW23 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 2710 0 1 {name=l333 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1800 2770 0 1 {name=l334 sig_type=std_logic lab=vss}
T {20 um} 1820 2730 0 0 0.12 0.12 {}
C {capa.sym} 2100 2740 0 0 {name=CW24 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2100 2710 0 1 {name=l335 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2100 2770 0 1 {name=l336 sig_type=std_logic lab=vss}
T {30 um: across the sink units} 2120 2730 0 0 0.12 0.12 {}
C {capa.sym} 0 2860 0 0 {name=CW25 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 0 2830 0 1 {name=l337 sig_type=std_logic lab=psr}
C {lab_pin.sym} 0 2890 0 1 {name=l338 sig_type=std_logic lab=vss}
T {5 um} 20 2850 0 0 0.12 0.12 {}
C {capa.sym} 300 2860 0 0 {name=CW26 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 300 2830 0 1 {name=l339 sig_type=std_logic lab=pcr}
C {lab_pin.sym} 300 2890 0 1 {name=l340 sig_type=std_logic lab=vss}
T {5 um} 320 2850 0 0 0.12 0.12 {}
C {capa.sym} 600 2860 0 0 {name=CW27 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 600 2830 0 1 {name=l341 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 600 2890 0 1 {name=l342 sig_type=std_logic lab=vss}
T {10 um} 620 2850 0 0 0.12 0.12 {}
C {capa.sym} 900 2860 0 0 {name=CW28 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 900 2830 0 1 {name=l343 sig_type=std_logic lab=ncr}
C {lab_pin.sym} 900 2890 0 1 {name=l344 sig_type=std_logic lab=vss}
T {5 um} 920 2850 0 0 0.12 0.12 {}
C {capa.sym} 1200 2860 0 0 {name=CW29 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 1200 2830 0 1 {name=l345 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 1200 2890 0 1 {name=l346 sig_type=std_logic lab=vss}
T {5 um} 1220 2850 0 0 0.12 0.12 {}
C {capa.sym} 1500 2860 0 0 {name=CW30 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 1500 2830 0 1 {name=l347 sig_type=std_logic lab=tpe}
C {lab_pin.sym} 1500 2890 0 1 {name=l348 sig_type=std_logic lab=vss}
T {5 um} 1520 2850 0 0 0.12 0.12 {}
C {capa.sym} 1800 2860 0 0 {name=CW31 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 1800 2830 0 1 {name=l349 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1800 2890 0 1 {name=l350 sig_type=std_logic lab=vss}
T {5 um} 1820 2850 0 0 0.12 0.12 {}
C {capa.sym} 2100 2860 0 0 {name=CW32 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 2100 2830 0 1 {name=l351 sig_type=std_logic lab=tne}
C {lab_pin.sym} 2100 2890 0 1 {name=l352 sig_type=std_logic lab=vss}
T {5 um} 2120 2850 0 0 0.12 0.12 {}
C {capa.sym} 0 2980 0 0 {name=CW33 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 0 2950 0 1 {name=l353 sig_type=std_logic lab=e2}
C {lab_pin.sym} 0 3010 0 1 {name=l354 sig_type=std_logic lab=vss}
T {5 um} 20 2970 0 0 0.12 0.12 {}
C {capa.sym} 300 2980 0 0 {name=CW34 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 300 2950 0 1 {name=l355 sig_type=std_logic lab=e3}
C {lab_pin.sym} 300 3010 0 1 {name=l356 sig_type=std_logic lab=vss}
T {5 um} 320 2970 0 0 0.12 0.12 {}
C {capa.sym} 600 2980 0 0 {name=CW35 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 600 2950 0 1 {name=l357 sig_type=std_logic lab=e4}
C {lab_pin.sym} 600 3010 0 1 {name=l358 sig_type=std_logic lab=vss}
T {5 um} 620 2970 0 0 0.12 0.12 {}
C {capa.sym} 900 2980 0 0 {name=CW36 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 900 2950 0 1 {name=l359 sig_type=std_logic lab=tp}
C {lab_pin.sym} 900 3010 0 1 {name=l360 sig_type=std_logic lab=vss}
T {5 um} 920 2970 0 0 0.12 0.12 {}
C {capa.sym} 1200 2980 0 0 {name=CW37 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 1200 2950 0 1 {name=l361 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1200 3010 0 1 {name=l362 sig_type=std_logic lab=vss}
T {5 um} 1220 2970 0 0 0.12 0.12 {}
C {capa.sym} 1500 2980 0 0 {name=CW38 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 1500 2950 0 1 {name=l363 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1500 3010 0 1 {name=l364 sig_type=std_logic lab=vss}
T {5 um} 1520 2970 0 0 0.12 0.12 {}
C {capa.sym} 1800 2980 0 0 {name=CW39 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 1800 2950 0 1 {name=l365 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1800 3010 0 1 {name=l366 sig_type=std_logic lab=vss}
T {5 um} 1820 2970 0 0 0.12 0.12 {}
C {capa.sym} 2100 2980 0 0 {name=CW40 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 2100 2950 0 1 {name=l367 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2100 3010 0 1 {name=l368 sig_type=std_logic lab=vss}
T {5 um} 2120 2970 0 0 0.12 0.12 {}
C {capa.sym} 0 3100 0 0 {name=CW41 m=1 value=0.5f lvs_ignore=open}
C {lab_pin.sym} 0 3070 0 1 {name=l369 sig_type=std_logic lab=a3}
C {lab_pin.sym} 0 3130 0 1 {name=l370 sig_type=std_logic lab=vss}
T {5 um} 20 3090 0 0 0.12 0.12 {}
C {capa.sym} 300 3100 0 0 {name=CW42 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 3070 0 1 {name=l371 sig_type=std_logic lab=gn}
C {lab_pin.sym} 300 3130 0 1 {name=l372 sig_type=std_logic lab=vss}
T {20 um: to the output stage} 320 3090 0 0 0.12 0.12 {}
C {capa.sym} 600 3100 0 0 {name=CW43 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 600 3070 0 1 {name=l373 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 600 3130 0 1 {name=l374 sig_type=std_logic lab=vss}
T {10 um} 620 3090 0 0 0.12 0.12 {}
C {capa.sym} 900 3100 0 0 {name=CW44 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 900 3070 0 1 {name=l375 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 900 3130 0 1 {name=l376 sig_type=std_logic lab=vss}
T {10 um} 920 3090 0 0 0.12 0.12 {}
C {capa.sym} 1200 3100 0 0 {name=CW45 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 3070 0 1 {name=l377 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1200 3130 0 1 {name=l378 sig_type=std_logic lab=vss}
T {10 um} 1220 3090 0 0 0.12 0.12 {}
C {capa.sym} 1500 3100 0 0 {name=CW46 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1500 3070 0 1 {name=l379 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1500 3130 0 1 {name=l380 sig_type=std_logic lab=vss}
T {10 um} 1520 3090 0 0 0.12 0.12 {}
C {capa.sym} 1800 3100 0 0 {name=CW47 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1800 3070 0 1 {name=l381 sig_type=std_logic lab=psel}
C {lab_pin.sym} 1800 3130 0 1 {name=l382 sig_type=std_logic lab=vss}
T {10 um} 1820 3090 0 0 0.12 0.12 {}
