v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: bandgap-referenced bias. A PTAT core (op-amp OTA1 holds va = vb, I_ptat = dVbe/R0 = 5 uA) and a CTAT V-to-I (OTA2 copies Vbe of Q1 onto R1, I_ctat = Vbe/R1 = 7.6 uA).} -400 -500 0 0 0.3 0.3 {}
T {Every output sums one PTAT and one CTAT copy; R1/R0 is set so that the sum times an rppd resistance is flat over temperature (ladder: 0.45 / 0.60 / 0.75 V).} -400 -470 0 0 0.3 0.3 {}
T {ib_*: 50 uA each (ib_vco 200 uA), sourced into a diode-connected NMOS inside the user block. pd = 1 pulls vg and vgc to vdd: every current is zero. Start-up pulls vg and vgc down until the PTAT copy in MP11 beats MN11.} -400 -440 0 0 0.3 0.3 {}
T {No cascodes: at 1.14 V and a 0.8 V pin only 0.34 V is left; L = 2u PMOS keep each copy within 2 % over a 0.4-0.8 V pin.} -400 -410 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_cp}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_vco}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_div}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_buf}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_vcdl}
C {opin.sym} -400 240 0 0 {name=p7 lab=vpre_lo}
C {opin.sym} -400 280 0 0 {name=p8 lab=vpre_mid}
C {opin.sym} -400 320 0 0 {name=p9 lab=vpre_hi}
C {opin.sym} -400 340 0 0 {name=p12 lab=vvar}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}

T {power-down inverter} -20 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l_MPI_D sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l_MPI_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -30 2 0 {name=l_MPI_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l_MPI_B sig_type=std_logic lab=vdd}
T {pdb = not pd; logic speed only, minimum size} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 2 0 {name=l_MNI_D sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 120 0 0 {name=l_MNI_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 150 2 0 {name=l_MNI_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 2 0 {name=l_MNI_B sig_type=std_logic lab=vss}
T {pull-down of pdb, minimum size} 60 110 0 0 0.2 0.2 {}

T {start-up: vsu high once the core runs; vst = nor(vsu, pd) pulls vg and vgc down while it is low} -20 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP11 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 2 0 {name=l_MP11_D sig_type=std_logic lab=vsu}
C {lab_pin.sym} -20 300 0 0 {name=l_MP11_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 270 2 0 {name=l_MP11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 2 0 {name=l_MP11_B sig_type=std_logic lab=vdd}
T {PTAT copy, 5 uA when running: lifts vsu over the MN11 sink} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MN11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 2 0 {name=l_MN11_D sig_type=std_logic lab=vsu}
C {lab_pin.sym} -20 420 0 0 {name=l_MN11_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 450 2 0 {name=l_MN11_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 2 0 {name=l_MN11_B sig_type=std_logic lab=vss}
T {weak sink, about 1.5 uA (W/L = 1/67): vsu stays low until the core carries a third of its current} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l_MP12_D sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 540 0 0 {name=l_MP12_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 510 2 0 {name=l_MP12_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 540 2 0 {name=l_MP12_B sig_type=std_logic lab=vdd}
T {nor pull-up, pd input} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 2 0 {name=l_MP13_D sig_type=std_logic lab=vst}
C {lab_pin.sym} -20 660 0 0 {name=l_MP13_G sig_type=std_logic lab=vsu}
C {lab_pin.sym} 20 630 2 0 {name=l_MP13_S sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 660 2 0 {name=l_MP13_B sig_type=std_logic lab=vdd}
T {nor pull-up, vsu input} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l_MN12_D sig_type=std_logic lab=vst}
C {lab_pin.sym} -20 780 0 0 {name=l_MN12_G sig_type=std_logic lab=vsu}
C {lab_pin.sym} 20 810 2 0 {name=l_MN12_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 2 0 {name=l_MN12_B sig_type=std_logic lab=vss}
T {nor pull-down, vsu input} 60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l_MN13_D sig_type=std_logic lab=vst}
C {lab_pin.sym} -20 900 0 0 {name=l_MN13_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 930 2 0 {name=l_MN13_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 2 0 {name=l_MN13_B sig_type=std_logic lab=vss}
T {nor pull-down, pd input: no start-up kick while powered down} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MN14 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 2 0 {name=l_MN14_D sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 1020 0 0 {name=l_MN14_G sig_type=std_logic lab=vst}
C {lab_pin.sym} 20 1050 2 0 {name=l_MN14_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1020 2 0 {name=l_MN14_B sig_type=std_logic lab=vss}
T {kick on vg: tens of uA, L = 1u so it never overrides OTA1 for long} 60 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MN15 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 2 0 {name=l_MN15_D sig_type=std_logic lab=vgc}
C {lab_pin.sym} -20 1140 0 0 {name=l_MN15_G sig_type=std_logic lab=vst}
C {lab_pin.sym} 20 1170 2 0 {name=l_MN15_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1140 2 0 {name=l_MN15_B sig_type=std_logic lab=vss}
T {kick on vgc: spares OTA2 a slew from vdd} 60 1130 0 0 0.2 0.2 {}

T {PTAT core and OTA1} 680 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 2 0 {name=l_MP1_D sig_type=std_logic lab=va}
C {lab_pin.sym} 680 0 0 0 {name=l_MP1_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 720 -30 2 0 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 2 0 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {PTAT unit, 5 uA at Vsg 0.51 V; L = 2u: copies agree within 1 % over 0.3-0.9 V drain} 760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 2 0 {name=l_MP2_D sig_type=std_logic lab=vb}
C {lab_pin.sym} 680 120 0 0 {name=l_MP2_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 720 90 2 0 {name=l_MP2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 120 2 0 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {equal to MP1: both PNPs carry the same current} 760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 700 240 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 720 210 2 0 {name=l_Q1_E sig_type=std_logic lab=va}
C {lab_pin.sym} 680 240 0 0 {name=l_Q1_B sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 270 2 0 {name=l_Q1_C sig_type=std_logic lab=vss}
T {1x substrate PNP as a diode: Vbe 0.86 / 0.76 / 0.61 V at -40 / 27 / 125 C, leaves 0.28 V for MP1 at 1.14 V} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 360 0 0 {name=R0 model=rppd spiceprefix=X w=0.5e-6 l=22.3e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 700 330 2 0 {name=l_R0_P sig_type=std_logic lab=vb}
C {lab_pin.sym} 700 390 2 0 {name=l_R0_M sig_type=std_logic lab=vq2}
T {11.6 k: I_ptat = dVbe/R0 = 55 mV / 11.6 k = 4.7 uA at 27 C} 760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 700 480 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=8}
C {lab_pin.sym} 720 450 2 0 {name=l_Q2_E sig_type=std_logic lab=vq2}
C {lab_pin.sym} 680 480 0 0 {name=l_Q2_B sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 510 2 0 {name=l_Q2_C sig_type=std_logic lab=vss}
T {8x: dVbe = VT ln 8, 55 mV at 27 C, a common-centroid 3x3 with Q1} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 2 0 {name=l_MN1_D sig_type=std_logic lab=x1}
C {lab_pin.sym} 680 600 0 0 {name=l_MN1_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 720 630 2 0 {name=l_MN1_S sig_type=std_logic lab=t1}
C {lab_pin.sym} 720 600 2 0 {name=l_MN1_B sig_type=std_logic lab=vss}
T {OTA1 input, vb on the mirror side: vb up raises vg, lowering the current (negative feedback); NMOS pair for a 0.6-0.86 V input} 760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MN2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 690 2 0 {name=l_MN2_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 680 720 0 0 {name=l_MN2_G sig_type=std_logic lab=va}
C {lab_pin.sym} 720 750 2 0 {name=l_MN2_S sig_type=std_logic lab=t1}
C {lab_pin.sym} 720 720 2 0 {name=l_MN2_B sig_type=std_logic lab=vss}
T {OTA1 input, va on the output side; 8u x 2u: 1.4 mV sigma pair offset, which is 2.5 % of the 55 mV dVbe} 760 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 840 0 0 {name=MP3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 870 2 0 {name=l_MP3_D sig_type=std_logic lab=x1}
C {lab_pin.sym} 680 840 0 0 {name=l_MP3_G sig_type=std_logic lab=x1}
C {lab_pin.sym} 720 810 2 0 {name=l_MP3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 840 2 0 {name=l_MP3_B sig_type=std_logic lab=vdd}
T {OTA1 load, 5 uA like MP1: x1 sits at vg, so no systematic offset} 760 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=MP4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 990 2 0 {name=l_MP4_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 680 960 0 0 {name=l_MP4_G sig_type=std_logic lab=x1}
C {lab_pin.sym} 720 930 2 0 {name=l_MP4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 960 2 0 {name=l_MP4_B sig_type=std_logic lab=vdd}
T {OTA1 load, output side; vg carries about 3 pF of gates: the dominant pole} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1080 0 0 {name=MN3 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1050 2 0 {name=l_MN3_D sig_type=std_logic lab=t1}
C {lab_pin.sym} 680 1080 0 0 {name=l_MN3_G sig_type=std_logic lab=vnb}
C {lab_pin.sym} 720 1110 2 0 {name=l_MN3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1080 2 0 {name=l_MN3_B sig_type=std_logic lab=vss}
T {OTA1 tail, 10 uA self-biased from the core: gm for a 100 ns settling} 760 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MP5 l=2u w=8u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1230 2 0 {name=l_MP5_D sig_type=std_logic lab=vnb}
C {lab_pin.sym} 680 1200 0 0 {name=l_MP5_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 720 1170 2 0 {name=l_MP5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1200 2 0 {name=l_MP5_B sig_type=std_logic lab=vdd}
T {two PTAT units, 10 uA into the tail reference} 760 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1320 0 0 {name=MN5 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1290 2 0 {name=l_MN5_D sig_type=std_logic lab=vnb}
C {lab_pin.sym} 680 1320 0 0 {name=l_MN5_G sig_type=std_logic lab=vnb}
C {lab_pin.sym} 720 1350 2 0 {name=l_MN5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1320 2 0 {name=l_MN5_B sig_type=std_logic lab=vss}
T {tail reference diode, same size as MN3 and MN9} 760 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1440 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1410 2 0 {name=l_MN6_D sig_type=std_logic lab=vnb}
C {lab_pin.sym} 680 1440 0 0 {name=l_MN6_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 1470 2 0 {name=l_MN6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1440 2 0 {name=l_MN6_B sig_type=std_logic lab=vss}
T {pd: tails off} 760 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1560 0 0 {name=MP9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1590 2 0 {name=l_MP9_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 680 1560 0 0 {name=l_MP9_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 720 1530 2 0 {name=l_MP9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1560 2 0 {name=l_MP9_B sig_type=std_logic lab=vdd}
T {pd: vg to vdd, every PTAT copy off} 760 1550 0 0 0.2 0.2 {}

T {CTAT V-to-I and OTA2} 1380 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP6 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 2 0 {name=l_MP6_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 1380 0 0 0 {name=l_MP6_G sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1420 -30 2 0 {name=l_MP6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 2 0 {name=l_MP6_B sig_type=std_logic lab=vdd}
T {CTAT unit, 7.6 uA; W scaled 1.5x from MP1 for the same Vsg} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=R1 model=rppd spiceprefix=X w=0.5e-6 l=195e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1400 90 2 0 {name=l_R1_P sig_type=std_logic lab=vc}
C {lab_pin.sym} 1400 150 2 0 {name=l_R1_M sig_type=std_logic lab=vss}
T {100 k: R1/R0 = 8.6 cancels the -1.55 mV/K of Vbe against 0.18 mV/K of dVbe (tuned: vpre within 1 mV over -40..125 C)} 1460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MN7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 210 2 0 {name=l_MN7_D sig_type=std_logic lab=x2}
C {lab_pin.sym} 1380 240 0 0 {name=l_MN7_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 1420 270 2 0 {name=l_MN7_S sig_type=std_logic lab=t2}
C {lab_pin.sym} 1420 240 2 0 {name=l_MN7_B sig_type=std_logic lab=vss}
T {OTA2 input, vc on the mirror side: vc up raises vgc (negative feedback)} 1460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MN8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 330 2 0 {name=l_MN8_D sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1380 360 0 0 {name=l_MN8_G sig_type=std_logic lab=va}
C {lab_pin.sym} 1420 390 2 0 {name=l_MN8_S sig_type=std_logic lab=t2}
C {lab_pin.sym} 1420 360 2 0 {name=l_MN8_B sig_type=std_logic lab=vss}
T {OTA2 input, Vbe of Q1 on the output side (a gate: Q1 is not loaded)} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MP7 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 2 0 {name=l_MP7_D sig_type=std_logic lab=x2}
C {lab_pin.sym} 1380 480 0 0 {name=l_MP7_G sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 450 2 0 {name=l_MP7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 480 2 0 {name=l_MP7_B sig_type=std_logic lab=vdd}
T {OTA2 load, 5 uA} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MP8 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 2 0 {name=l_MP8_D sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1380 600 0 0 {name=l_MP8_G sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 570 2 0 {name=l_MP8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 600 2 0 {name=l_MP8_B sig_type=std_logic lab=vdd}
T {OTA2 load, output side; vgc carries about 4 pF of gates} 1460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MN9 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 2 0 {name=l_MN9_D sig_type=std_logic lab=t2}
C {lab_pin.sym} 1380 720 0 0 {name=l_MN9_G sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1420 750 2 0 {name=l_MN9_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 720 2 0 {name=l_MN9_B sig_type=std_logic lab=vss}
T {OTA2 tail, 10 uA} 1460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 840 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 2 0 {name=l_MP10_D sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1380 840 0 0 {name=l_MP10_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1420 810 2 0 {name=l_MP10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 840 2 0 {name=l_MP10_B sig_type=std_logic lab=vdd}
T {pd: vgc to vdd, every CTAT copy off} 1460 830 0 0 0.2 0.2 {}

T {preset ladder: 50 uA into 15 k of rppd (four parallel bars of the 60 k string: same geometry as R0 and R1, so vpre = I R is flat); 4 pF settles with tau of about 50 ns} 2080 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP14 l=2u w=8u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 2 0 {name=l_MP14_D sig_type=std_logic lab=vpre_hi}
C {lab_pin.sym} 2080 0 0 0 {name=l_MP14_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 2120 -30 2 0 {name=l_MP14_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 2 0 {name=l_MP14_B sig_type=std_logic lab=vdd}
T {4 PTAT units; drain at 0.75 V, near the core's Vbe, so the copy is exact} 2160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=MP15 l=2u w=12u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 150 2 0 {name=l_MP15_D sig_type=std_logic lab=vpre_hi}
C {lab_pin.sym} 2080 120 0 0 {name=l_MP15_G sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2120 90 2 0 {name=l_MP15_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 120 2 0 {name=l_MP15_B sig_type=std_logic lab=vdd}
T {4 CTAT units} 2160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 240 0 0 {name=RL1 model=rppd spiceprefix=X w=0.5e-6 l=23.4e-6 m=4 b=0 body=vss}
C {lab_pin.sym} 2100 210 2 0 {name=l_RL1_P sig_type=std_logic lab=vpre_hi}
C {lab_pin.sym} 2100 270 2 0 {name=l_RL1_M sig_type=std_logic lab=vpre_mid}
T {4 x 12.2 k in parallel: 0.15 V step} 2160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 360 0 0 {name=RL2 model=rppd spiceprefix=X w=0.5e-6 l=23.4e-6 m=4 b=0 body=vss}
C {lab_pin.sym} 2100 330 2 0 {name=l_RL2_P sig_type=std_logic lab=vpre_mid}
C {lab_pin.sym} 2100 390 2 0 {name=l_RL2_M sig_type=std_logic lab=vpre_lo}
T {4 x 12.2 k in parallel: 0.15 V step} 2160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 480 0 0 {name=RL3 model=rppd spiceprefix=X w=0.5e-6 l=70.7e-6 m=4 b=0 body=vss}
C {lab_pin.sym} 2100 450 2 0 {name=l_RL3_P sig_type=std_logic lab=vpre_lo}
C {lab_pin.sym} 2100 510 2 0 {name=l_RL3_M sig_type=std_logic lab=vss}
T {4 x 36.5 k in parallel: 0.45 V} 2160 470 0 0 0.2 0.2 {}

T {outputs: 4 PTAT + 4 CTAT units each, 50 uA into the block's diode} 2780 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MO1 l=2u w=8u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 2 0 {name=l_MO1_D sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 2780 0 0 0 {name=l_MO1_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 2820 -30 2 0 {name=l_MO1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 0 2 0 {name=l_MO1_B sig_type=std_logic lab=vdd}
T {ib_cp, PTAT part: 4 x MP1} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 120 0 0 {name=MO2 l=2u w=12u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 150 2 0 {name=l_MO2_D sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 2780 120 0 0 {name=l_MO2_G sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2820 90 2 0 {name=l_MO2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 120 2 0 {name=l_MO2_B sig_type=std_logic lab=vdd}
T {ib_cp, CTAT part: 4 x MP6} 2860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 240 0 0 {name=MO3 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 2 0 {name=l_MO3_D sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 2780 240 0 0 {name=l_MO3_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 2820 210 2 0 {name=l_MO3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 240 2 0 {name=l_MO3_B sig_type=std_logic lab=vdd}
T {ib_vco, PTAT part: 16 units, 4 x the others (200 uA): the vco's four-unit diode settles its tail gate fast} 2860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 360 0 0 {name=MO4 l=2u w=12u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 390 2 0 {name=l_MO4_D sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 2780 360 0 0 {name=l_MO4_G sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2820 330 2 0 {name=l_MO4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 360 2 0 {name=l_MO4_B sig_type=std_logic lab=vdd}
T {ib_vco, CTAT part: 16 units} 2860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 480 0 0 {name=MO5 l=2u w=8u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 510 2 0 {name=l_MO5_D sig_type=std_logic lab=ib_div}
C {lab_pin.sym} 2780 480 0 0 {name=l_MO5_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 2820 450 2 0 {name=l_MO5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 480 2 0 {name=l_MO5_B sig_type=std_logic lab=vdd}
T {ib_div, PTAT part} 2860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MO6 l=2u w=12u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 2 0 {name=l_MO6_D sig_type=std_logic lab=ib_div}
C {lab_pin.sym} 2780 600 0 0 {name=l_MO6_G sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2820 570 2 0 {name=l_MO6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 600 2 0 {name=l_MO6_B sig_type=std_logic lab=vdd}
T {ib_div, CTAT part} 2860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=MO7 l=2u w=8u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 750 2 0 {name=l_MO7_D sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 2780 720 0 0 {name=l_MO7_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 2820 690 2 0 {name=l_MO7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 720 2 0 {name=l_MO7_B sig_type=std_logic lab=vdd}
T {ib_buf, PTAT part} 2860 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 840 0 0 {name=MO8 l=2u w=12u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 2 0 {name=l_MO8_D sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 2780 840 0 0 {name=l_MO8_G sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2820 810 2 0 {name=l_MO8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 840 2 0 {name=l_MO8_B sig_type=std_logic lab=vdd}
T {ib_buf, CTAT part} 2860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=MO9 l=2u w=8u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 990 2 0 {name=l_MO9_D sig_type=std_logic lab=ib_vcdl}
C {lab_pin.sym} 2780 960 0 0 {name=l_MO9_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 2820 930 2 0 {name=l_MO9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 960 2 0 {name=l_MO9_B sig_type=std_logic lab=vdd}
T {ib_vcdl, PTAT part} 2860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1080 0 0 {name=MO10 l=2u w=12u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1110 2 0 {name=l_MO10_D sig_type=std_logic lab=ib_vcdl}
C {lab_pin.sym} 2780 1080 0 0 {name=l_MO10_G sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2820 1050 2 0 {name=l_MO10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1080 2 0 {name=l_MO10_B sig_type=std_logic lab=vdd}
T {ib_vcdl, CTAT part} 2860 1070 0 0 0.2 0.2 {}

T {vvar: the varactor gate bias of vco (design review L5): a bandgap current (PTAT + CTAT, flat over temperature) into rppd, so vvar is flat in vdd and temperature, not a divider of vdd} 3480 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MV1 l=2u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 2 0 {name=l_MV1_D sig_type=std_logic lab=vvar}
C {lab_pin.sym} 3480 0 0 0 {name=l_MV1_G sig_type=std_logic lab=vg}
C {lab_pin.sym} 3520 -30 2 0 {name=l_MV1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 0 2 0 {name=l_MV1_B sig_type=std_logic lab=vdd}
T {vvar, PTAT part: 16 x MP1, 80 uA} 3560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 120 0 0 {name=MV2 l=2u w=12u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 150 2 0 {name=l_MV2_D sig_type=std_logic lab=vvar}
C {lab_pin.sym} 3480 120 0 0 {name=l_MV2_G sig_type=std_logic lab=vgc}
C {lab_pin.sym} 3520 90 2 0 {name=l_MV2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 120 2 0 {name=l_MV2_B sig_type=std_logic lab=vdd}
T {vvar, CTAT part: 16 x MP6, 120 uA} 3560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 240 0 0 {name=RV model=rppd spiceprefix=X w=0.5e-6 l=9.5e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 3500 210 2 0 {name=l_RV_P sig_type=std_logic lab=vvar}
C {lab_pin.sym} 3500 270 2 0 {name=l_RV_M sig_type=std_logic lab=vss}
T {4.7 k: 200 uA gives about 0.95 V, the varactor gate level that centres Kvco on 0.60 V; 0.944-0.978 V over ss, ff, -40 to 125 C and 1.14-1.26 V, 0.13-0.27 V per V of supply there (the copies have 0.18 V of drain at 1.14 V), against 0.83 V per V from the old divider; a low resistance, so the charge the varactor gates return when the tank starts or steps drains in about 8 ns} 3560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 360 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 330 2 0 {name=l_CV_P sig_type=std_logic lab=vvar}
C {lab_pin.sym} 3500 390 2 0 {name=l_CV_M sig_type=std_logic lab=vss}
T {about 0.6 pF: with RV a 55 MHz pole on the bandgap's and RV's noise} 3560 350 0 0 0.2 0.2 {}

T {wire capacitance (design review L3): estimated, one capacitor to vss a net, lvs_ignore=open so a drawn block's LVS netlist has none; basis: 0.1 fF/um for a minimum-width Metal1-3 wire (area, fringe and a share of its neighbours), 0.15 fF/um for the 3 um TopMetal1 tank lines, times a length estimated from the block's floor plan; a route between two blocks is split half in each block; vdd and vss are the supply grid (their capacitance is decoupling, moot against the benches' ideal supplies) and carry none} -400 1620 0 0 0.25 0.25 {}
C {devices/capa.sym} -400 1700 0 0 {name=CW0 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -400 1670 0 0 {name=lw0a sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -400 1730 0 0 {name=lw0b sig_type=std_logic lab=vss}
T {pd: 5 fF, 50 um from the logic} -370 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1700 0 0 {name=CW1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 300 1670 0 0 {name=lw1a sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 300 1730 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {pdb: 2 fF, 20 um} 330 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1700 0 0 {name=CW2 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=lw2a sig_type=std_logic lab=vsu}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {vsu: 1 fF, 10 um} 1030 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1700 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=lw3a sig_type=std_logic lab=vst}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=lw3b sig_type=std_logic lab=vss}
T {vst: 2 fF, 20 um} 1730 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 1840 0 0 {name=CW4 m=1 value=0.5f lvs_ignore=open}
C {devices/lab_pin.sym} -400 1810 0 0 {name=lw4a sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -400 1870 0 0 {name=lw4b sig_type=std_logic lab=vss}
T {n1: 0.5 fF, 5 um} -370 1830 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1840 0 0 {name=CW5 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 300 1810 0 0 {name=lw5a sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 300 1870 0 0 {name=lw5b sig_type=std_logic lab=vss}
T {vg: 15 fF, PTAT gate line along about 150 um of output mirrors} 330 1830 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1840 0 0 {name=CW6 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1810 0 0 {name=lw6a sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=lw6b sig_type=std_logic lab=vss}
T {vgc: 15 fF, CTAT gate line, as vg} 1030 1830 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1840 0 0 {name=CW7 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1700 1810 0 0 {name=lw7a sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 1700 1870 0 0 {name=lw7b sig_type=std_logic lab=vss}
T {va: 2 fF, 20 um} 1730 1830 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 1980 0 0 {name=CW8 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} -400 1950 0 0 {name=lw8a sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -400 2010 0 0 {name=lw8b sig_type=std_logic lab=vss}
T {vb: 2 fF, 20 um} -370 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1980 0 0 {name=CW9 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 300 1950 0 0 {name=lw9a sig_type=std_logic lab=vq2}
C {devices/lab_pin.sym} 300 2010 0 0 {name=lw9b sig_type=std_logic lab=vss}
T {vq2: 1 fF, 10 um} 330 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1980 0 0 {name=CW10 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1950 0 0 {name=lw10a sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1000 2010 0 0 {name=lw10b sig_type=std_logic lab=vss}
T {x1: 1.5 fF, 15 um} 1030 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1980 0 0 {name=CW11 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 1700 1950 0 0 {name=lw11a sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1700 2010 0 0 {name=lw11b sig_type=std_logic lab=vss}
T {t1: 1 fF, 10 um} 1730 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 2120 0 0 {name=CW12 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} -400 2090 0 0 {name=lw12a sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} -400 2150 0 0 {name=lw12b sig_type=std_logic lab=vss}
T {vnb: 3 fF, 30 um} -370 2110 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2120 0 0 {name=CW13 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 300 2090 0 0 {name=lw13a sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 300 2150 0 0 {name=lw13b sig_type=std_logic lab=vss}
T {vc: 2 fF, 20 um} 330 2110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2120 0 0 {name=CW14 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2090 0 0 {name=lw14a sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1000 2150 0 0 {name=lw14b sig_type=std_logic lab=vss}
T {x2: 1.5 fF, 15 um} 1030 2110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 2120 0 0 {name=CW15 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 1700 2090 0 0 {name=lw15a sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1700 2150 0 0 {name=lw15b sig_type=std_logic lab=vss}
T {t2: 1 fF, 10 um} 1730 2110 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 2260 0 0 {name=CW16 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -400 2230 0 0 {name=lw16a sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} -400 2290 0 0 {name=lw16b sig_type=std_logic lab=vss}
T {ib_cp: 5 fF, half of a 100 um route to the pump} -370 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2260 0 0 {name=CW17 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 300 2230 0 0 {name=lw17a sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 300 2290 0 0 {name=lw17b sig_type=std_logic lab=vss}
T {ib_vco: 5 fF, half of a 100 um route to the vco} 330 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2260 0 0 {name=CW18 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2230 0 0 {name=lw18a sig_type=std_logic lab=ib_div}
C {devices/lab_pin.sym} 1000 2290 0 0 {name=lw18b sig_type=std_logic lab=vss}
T {ib_div: 5 fF, half of a 100 um route to the divider} 1030 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 2260 0 0 {name=CW19 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1700 2230 0 0 {name=lw19a sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 1700 2290 0 0 {name=lw19b sig_type=std_logic lab=vss}
T {ib_buf: 5 fF, half of a 100 um route to the buffer} 1730 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 2400 0 0 {name=CW20 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -400 2370 0 0 {name=lw20a sig_type=std_logic lab=ib_vcdl}
C {devices/lab_pin.sym} -400 2430 0 0 {name=lw20b sig_type=std_logic lab=vss}
T {ib_vcdl: 5 fF, half of a 100 um route to the delay line} -370 2390 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2400 0 0 {name=CW21 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 300 2370 0 0 {name=lw21a sig_type=std_logic lab=vpre_lo}
C {devices/lab_pin.sym} 300 2430 0 0 {name=lw21b sig_type=std_logic lab=vss}
T {vpre_lo: 5 fF, half of a 100 um route to the pump} 330 2390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2400 0 0 {name=CW22 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=lw22a sig_type=std_logic lab=vpre_mid}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=lw22b sig_type=std_logic lab=vss}
T {vpre_mid: 5 fF, as vpre_lo} 1030 2390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 2400 0 0 {name=CW23 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1700 2370 0 0 {name=lw23a sig_type=std_logic lab=vpre_hi}
C {devices/lab_pin.sym} 1700 2430 0 0 {name=lw23b sig_type=std_logic lab=vss}
T {vpre_hi: 5 fF, as vpre_lo} 1730 2390 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 2540 0 0 {name=CW24 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -400 2510 0 0 {name=lw24a sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} -400 2570 0 0 {name=lw24b sig_type=std_logic lab=vss}
T {vvar: 5 fF, half of a 100 um route to the vco} -370 2530 0 0 0.2 0.2 {}
