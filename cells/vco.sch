v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: NMOS-PMOS cross-coupled LC oscillator for Woolatch, 6.07-6.92 GHz at tt (0.45-0.75 V, wire loads in) with the 1 nH coil (spice/coil) outside.
Tank per side: 1/(w^2 * 0.5 nH) = 1.24 pF at 6.4 GHz; coil Q = 10 gives Rp = 400 ohm differential.
b3..b0 high = capacitor in = lower frequency; vctrl up = less varactor inversion = higher frequency.} -600 -1000 0 0 0.3 0.3 {}
C {devices/opin.sym} -600 -800 0 0 {name=p1 lab=outp}
C {devices/opin.sym} -600 -760 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -600 -720 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -600 -680 0 0 {name=p4 lab=b3}
C {devices/ipin.sym} -600 -640 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} -600 -600 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} -600 -560 0 0 {name=p7 lab=b0}
C {devices/ipin.sym} -600 -520 0 0 {name=p8 lab=ib_vco}
C {devices/ipin.sym} -600 -500 0 0 {name=p11 lab=vvar}
C {devices/iopin.sym} -600 -480 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 -440 0 0 {name=p10 lab=vss}

T {PMOS pair: with the NMOS pair, -R = -2/(gmn+gmp) across the tank; 2 um fingers, minimum L.
At 1.14 V both pairs and the tail share the headroom, so width buys the start-up current
(net gm 2.5x the tank loss at the ss DC point, 1.8x at slow-cold: under the plan's 3x, open); more width adds tank C that moves with the MOS corner} -60 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MP2 l=0.13u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}

T {NMOS pair: 0.6 of the PMOS width, about equal gm at the DC point (mobility about 2x),
so the tank common mode sits near vdd/2 (near 0.65 V at tt)} -60 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MN1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=MN2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l16 sig_type=std_logic lab=vss}

T {tail: 80 units, 20 x the 4-unit reference diode: 200 uA x 20 = 4 mA ceiling; the pair's headroom holds the
running current to about 3.2 mA at tt (3.9 mW, 3.0 at ss, 4.9 at ff), the tail in mild triode; L = 0.5 um for less flicker into the tank} 100 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=MT l=0.5u w=4u ng=2 m=80 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -230 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 130 -200 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 170 -170 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tail capacitor: shorts the 2f tail node so the tail's noise and the pair's 2f current stay out of the tank} 380 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l22 sig_type=std_logic lab=vss}

T {reference diode: takes the 200 uA ib_vco from bias; four units of the tail (0.5 um L), pin near 0.48 V. Four units, not one: the tail gate line (about 2 pF with CF) then settles with 1/gm of 0.7 kohm, about 3 ns, after the tank starts or steps (design review L3); with one unit and 20 kohm it drifted for about 30 ns} -420 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=MB l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l23 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l24 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {tail gate filter (issue 15): 125 kohm and 10 pF MIM (about 12 pF with the tail's gate), a pole near 100 kHz: the bias cell's noise on ib_vco (48 pA/rtHz into the diode at 1 MHz, tt) reaches the tail 20 dB down at 1 MHz and 40 dB at 10 MHz; with RF's own noise the gate's noise is 13 dB under the unfiltered gate's at 1 MHz and 27 dB at 10 MHz (.noise, tt); the pole is no lower because the tail must settle within the sequencer's 10.24 us bias wait (tau 1.5 us, under 1 mV of its 0.48 V left after 10 us); no DC flows (gate only)} -260 -110 0 0 0.2 0.2 {}
T {RF: 125 kohm, 0.5 um rppd in 6 bars of 40 um (b = 5); its own 4kTR (45 nV/rtHz) is filtered by the same pole, and what
is left in band is about kT/C of the 12 pF: more C, not more R, lowers it} -420 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=RF w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=5 m=1}
C {devices/lab_pin.sym} -100 -230 0 1 {name=l27 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} -100 -170 0 1 {name=l28 sig_type=std_logic lab=nbias}
T {CF: 10 pF, 4 x 40.8 um squares (6700 um2): the largest part of the area of the filter; the resistor's noise left
in band falls as 1/C} -60 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 -50 0 0 {name=CF model=cap_cmim w=40.8e-6 l=40.8e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 0 -20 0 1 {name=l30 sig_type=std_logic lab=vss}

T {varactors: inversion-mode NMOS (rfmode), gate coupled to the tank, channel on vctrl;
vctrl up lifts the channel and its threshold (body at vss), so less of each cycle is inverted:
less C, higher f. 68 um x 0.3 um (about 180 fF inverted): Kvco 170-190 MHz/V at ff, 233-276 at tt, 298-366 at ss over the bands (0.45-0.75 V)} 540 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -700 0 0 {name=MV1 l=0.3u w=68u ng=34 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l31 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l32 sig_type=std_logic lab=vg1}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l33 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -450 0 0 {name=MV2 l=0.3u w=68u ng=34 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l35 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l36 sig_type=std_logic lab=vg2}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l37 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l38 sig_type=std_logic lab=vss}

T {fixed tank capacitor, differential: 25 fF across = 50 fF a side (37 fF in the first cut): the trim that puts band 0 at 6.64 GHz at ff (0.75 V) and band 15 at 6.18 GHz at slow-cold (0.45 V) with the wire loads of vco, cml_div2 and cml_buf in (20 fF a side): at least 50 MHz outside 6.24-6.56 GHz at each} 760 -700 0 0 0.2 0.2 {}
T {varactor gate coupling: 411 fF MIM, about twice the inverted varactor, so the varactor keeps 2/3 of the swing} 680 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=CC1 model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l201 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l202 sig_type=std_logic lab=vg1}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=CC2 model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -280 0 1 {name=l203 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l204 sig_type=std_logic lab=vg2}
T {varactor gate bias: 5 kohm from vvf (vvar after its filter) (bias: a bandgap voltage, about 0.95 V, design review L5), a pole near 50 MHz with the coupling and the varactor, far below 6 GHz; small so that the gate's mean settles in about 3 ns after the tank starts or vctrl steps; each adds under 2.5 % to the tank's loss} 680 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RG1 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l205 sig_type=std_logic lab=vg1}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l206 sig_type=std_logic lab=vvf}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=RG2 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l207 sig_type=std_logic lab=vg2}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l208 sig_type=std_logic lab=vvf}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=CFX model=cap_cmim w=4.02e-6 l=4.02e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l40 sig_type=std_logic lab=outn}

T {band bit k (k = 0..3, weight 2^k by m): MIM 24.6 fF from each side to the switch, switch between the two,
so the switch sees only the differential swing; 2 x 20 kohm rppd hold both switch nodes at the inverse bit:
0 V when on (Vgs = 1.2 V, Ron about 50 ohm at 8 um, Q of the LSB about 40),
vdd when off (junctions reverse biased, Coff small, the switch cannot turn on at the swing's trough)} 1000 -860 0 0 0.2 0.2 {}
T {bit 0: 1 x (24.6 fF MIM + 8 um switch); 4.0 um MIM, 3 % over the first cut to widen the range for the corners and crossings} 1000 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=CA0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l42 sig_type=std_logic lab=na0}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=CB0 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l44 sig_type=std_logic lab=nb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MS0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l45 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l46 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l47 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RA0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l49 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l50 sig_type=std_logic lab=bb0}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RB0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l51 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l52 sig_type=std_logic lab=bb0}
T {inverter for the switch-node bias: minimum, it only charges the rppd nodes} 1000 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l54 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l55 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l57 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l58 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l60 sig_type=std_logic lab=vss}
T {bit 1: 2 x (24.6 fF MIM + 8 um switch); 4.0 um MIM, 3 % over the first cut to widen the range for the corners and crossings} 1600 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -600 0 0 {name=CA1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l61 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l62 sig_type=std_logic lab=na1}
C {sg13g2_pr/cap_cmim.sym} 1800 -600 0 0 {name=CB1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -630 0 1 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1800 -570 0 1 {name=l64 sig_type=std_logic lab=nb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=MS1 l=0.13u w=8u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l65 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l66 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l67 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=RA1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l69 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l70 sig_type=std_logic lab=bb1}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RB1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l71 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l72 sig_type=std_logic lab=bb1}
T {inverter for the switch-node bias: minimum, it only charges the rppd nodes} 1600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l74 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l75 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l77 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l78 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l80 sig_type=std_logic lab=vss}
T {bit 2: 4 x (24.6 fF MIM + 8 um switch); 4.0 um MIM, 3 % over the first cut to widen the range for the corners and crossings} 2200 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -600 0 0 {name=CA2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -630 0 1 {name=l81 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2200 -570 0 1 {name=l82 sig_type=std_logic lab=na2}
C {sg13g2_pr/cap_cmim.sym} 2400 -600 0 0 {name=CB2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -630 0 1 {name=l83 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2400 -570 0 1 {name=l84 sig_type=std_logic lab=nb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -400 0 0 {name=MS2 l=0.13u w=8u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l85 sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l86 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l87 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2200 -200 0 0 {name=RA2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -230 0 1 {name=l89 sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 2200 -170 0 1 {name=l90 sig_type=std_logic lab=bb2}
C {sg13g2_pr/rppd.sym} 2400 -200 0 0 {name=RB2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -230 0 1 {name=l91 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l92 sig_type=std_logic lab=bb2}
T {inverter for the switch-node bias: minimum, it only charges the rppd nodes} 2200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l94 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l95 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l97 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l98 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l100 sig_type=std_logic lab=vss}
T {bit 3: 8 x (24.6 fF MIM + 8 um switch); 4.0 um MIM, 3 % over the first cut to widen the range for the corners and crossings} 2800 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -600 0 0 {name=CA3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -630 0 1 {name=l101 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2800 -570 0 1 {name=l102 sig_type=std_logic lab=na3}
C {sg13g2_pr/cap_cmim.sym} 3000 -600 0 0 {name=CB3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -630 0 1 {name=l103 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3000 -570 0 1 {name=l104 sig_type=std_logic lab=nb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -400 0 0 {name=MS3 l=0.13u w=8u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l105 sig_type=std_logic lab=na3}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l106 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l107 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -200 0 0 {name=RA3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l109 sig_type=std_logic lab=na3}
C {devices/lab_pin.sym} 2800 -170 0 1 {name=l110 sig_type=std_logic lab=bb3}
C {sg13g2_pr/rppd.sym} 3000 -200 0 0 {name=RB3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -230 0 1 {name=l111 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 3000 -170 0 1 {name=l112 sig_type=std_logic lab=bb3}
T {inverter for the switch-node bias: minimum, it only charges the rppd nodes} 2800 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l114 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l115 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 150 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 120 0 1 {name=l117 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l118 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2920 180 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 150 0 1 {name=l120 sig_type=std_logic lab=vss}

T {wire capacitance (design review L3): estimated, one capacitor to vss a net, lvs_ignore=open so a drawn block's LVS netlist has none; basis: 0.1 fF/um for a minimum-width Metal1-3 wire (area, fringe and a share of its neighbours), 0.15 fF/um for the 3 um TopMetal1 tank lines, times a length estimated from the block's floor plan; a route between two blocks is split half in each block; vdd and vss are the supply grid (their capacitance is decoupling, moot against the benches' ideal supplies) and carry none} -600 320 0 0 0.25 0.25 {}
C {devices/capa.sym} -600 400 0 0 {name=CW0 m=1 value=12f lvs_ignore=open}
C {devices/lab_pin.sym} -600 370 0 0 {name=lw0a sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -600 430 0 0 {name=lw0b sig_type=std_logic lab=vss}
T {outp: 12 fF, tank line, about 80 um of 3 um TopMetal1 from the cross pair to the coil ports, bank and varactors} -570 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 400 0 0 {name=CW1 m=1 value=12f lvs_ignore=open}
C {devices/lab_pin.sym} 100 370 0 0 {name=lw1a sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 100 430 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {outn: 12 fF, tank line, about 80 um of 3 um TopMetal1 from the cross pair to the coil ports, bank and varactors} 130 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 800 370 0 0 {name=lw2a sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 800 430 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {vctrl: 5 fF, half of a 100 um route from the pump, plus the varactor channels' 30 um strap} 830 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 400 0 0 {name=CW3 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 370 0 0 {name=lw3a sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 1500 430 0 0 {name=lw3b sig_type=std_logic lab=vss}
T {vvar: 5 fF, half of a 100 um route from bias} 1530 390 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 540 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -600 510 0 0 {name=lw4a sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} -600 570 0 0 {name=lw4b sig_type=std_logic lab=vss}
T {ib_vco: 5 fF, half of a 100 um route from bias} -570 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 540 0 0 {name=CW5 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 100 510 0 0 {name=lw5a sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 100 570 0 0 {name=lw5b sig_type=std_logic lab=vss}
T {b3: 5 fF, 50 um from the logic's driver} 130 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 540 0 0 {name=CW6 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 800 510 0 0 {name=lw6a sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 800 570 0 0 {name=lw6b sig_type=std_logic lab=vss}
T {b2: 5 fF, 50 um from the logic's driver} 830 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 540 0 0 {name=CW7 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 510 0 0 {name=lw7a sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=lw7b sig_type=std_logic lab=vss}
T {b1: 5 fF, 50 um from the logic's driver} 1530 530 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 680 0 0 {name=CW8 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -600 650 0 0 {name=lw8a sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -600 710 0 0 {name=lw8b sig_type=std_logic lab=vss}
T {b0: 5 fF, 50 um from the logic's driver} -570 670 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 680 0 0 {name=CW9 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 100 650 0 0 {name=lw9a sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 100 710 0 0 {name=lw9b sig_type=std_logic lab=vss}
T {nbias: 4 fF, the tail's gate line over its 80 units, 40 um} 130 670 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 680 0 0 {name=CW10 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 800 650 0 0 {name=lw10a sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 710 0 0 {name=lw10b sig_type=std_logic lab=vss}
T {tail: 3 fF, 30 um strap of the pair's sources} 830 670 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 680 0 0 {name=CW11 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 650 0 0 {name=lw11a sig_type=std_logic lab=vg1}
C {devices/lab_pin.sym} 1500 710 0 0 {name=lw11b sig_type=std_logic lab=vss}
T {vg1: 2 fF, 20 um from the coupling capacitor to the varactor gate} 1530 670 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 820 0 0 {name=CW12 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} -600 790 0 0 {name=lw12a sig_type=std_logic lab=vg2}
C {devices/lab_pin.sym} -600 850 0 0 {name=lw12b sig_type=std_logic lab=vss}
T {vg2: 2 fF, 20 um, as vg1} -570 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 820 0 0 {name=CW13 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 100 790 0 0 {name=lw13a sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 100 850 0 0 {name=lw13b sig_type=std_logic lab=vss}
T {na0: 1 fF, 10 um, bit 0 switch node} 130 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 820 0 0 {name=CW14 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 800 790 0 0 {name=lw14a sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 800 850 0 0 {name=lw14b sig_type=std_logic lab=vss}
T {nb0: 1 fF, 10 um, bit 0 switch node} 830 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 820 0 0 {name=CW15 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 790 0 0 {name=lw15a sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1500 850 0 0 {name=lw15b sig_type=std_logic lab=vss}
T {na1: 1.5 fF, 15 um, bit 1 switch node} 1530 810 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 960 0 0 {name=CW16 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} -600 930 0 0 {name=lw16a sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} -600 990 0 0 {name=lw16b sig_type=std_logic lab=vss}
T {nb1: 1.5 fF, 15 um, bit 1 switch node} -570 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 960 0 0 {name=CW17 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 100 930 0 0 {name=lw17a sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 100 990 0 0 {name=lw17b sig_type=std_logic lab=vss}
T {na2: 2 fF, 20 um, bit 2 switch node} 130 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 960 0 0 {name=CW18 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 800 930 0 0 {name=lw18a sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 800 990 0 0 {name=lw18b sig_type=std_logic lab=vss}
T {nb2: 2 fF, 20 um, bit 2 switch node} 830 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 960 0 0 {name=CW19 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 930 0 0 {name=lw19a sig_type=std_logic lab=na3}
C {devices/lab_pin.sym} 1500 990 0 0 {name=lw19b sig_type=std_logic lab=vss}
T {na3: 3 fF, 30 um, bit 3 switch node} 1530 950 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 1100 0 0 {name=CW20 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} -600 1070 0 0 {name=lw20a sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} -600 1130 0 0 {name=lw20b sig_type=std_logic lab=vss}
T {nb3: 3 fF, 30 um, bit 3 switch node} -570 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1100 0 0 {name=CW21 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 100 1070 0 0 {name=lw21a sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} 100 1130 0 0 {name=lw21b sig_type=std_logic lab=vss}
T {bb0: 2 fF, 20 um from the inverter to both bias resistors} 130 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1100 0 0 {name=CW22 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 800 1070 0 0 {name=lw22a sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 800 1130 0 0 {name=lw22b sig_type=std_logic lab=vss}
T {bb1: 2 fF, 20 um, as bb0} 830 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1100 0 0 {name=CW23 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=lw23a sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=lw23b sig_type=std_logic lab=vss}
T {bb2: 2 fF, 20 um, as bb0} 1530 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 1240 0 0 {name=CW24 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} -600 1210 0 0 {name=lw24a sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} -600 1270 0 0 {name=lw24b sig_type=std_logic lab=vss}
T {bb3: 2 fF, 20 um, as bb0} -570 1230 0 0 0.2 0.2 {}
T {vvar filter (issue 15): 500 kohm and 4 pF MIM, a pole near 80 kHz: the bias cell's noise on vvar (190 nV/rtHz at 1 MHz, tt) reaches the varactor gates 22 dB down at 1 MHz and at 10 MHz (there the 5 kohm gate resistors' own noise is the floor; .noise, tt); tau 2 us, about 6 mV of the 0.95 V left after the 10.24 us bias wait (1.4 MHz at 230 MHz/V, before the delay-line trim that comes ahead of the band search); no DC flows (gates only); the 5 kohm gate resistors after it keep the tank's side as before} 680 40 0 0 0.2 0.2 {}
T {RVF: 500 kohm, 0.5 um rppd in 20 bars of 48 um (b = 19); its 4kTR (91 nV/rtHz) is filtered by the same pole: in band about kT/C of the 4 pF, at 200 MHz/V a tenth of the tail gate's share} 680 110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RVF w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {devices/lab_pin.sym} 700 170 0 1 {name=l209 sig_type=std_logic lab=vvar}
C {devices/lab_pin.sym} 700 230 0 1 {name=l210 sig_type=std_logic lab=vvf}
T {CVF: 4 pF, one 51.6 um square (2700 um2)} 780 130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CVF model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l211 sig_type=std_logic lab=vvf}
C {devices/lab_pin.sym} 800 230 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1240 0 0 {name=CW25 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 800 1210 0 0 {name=lw25a sig_type=std_logic lab=vvf}
C {devices/lab_pin.sym} 800 1270 0 0 {name=lw25b sig_type=std_logic lab=vss}
T {vvf: 3 fF, 30 um from the filter to both gate resistors} 830 1230 0 0 0.2 0.2 {}
