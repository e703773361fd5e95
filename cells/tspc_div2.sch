v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2: true single-phase clock divide-by-2 (Yuan-Svensson flip-flop, D tied to its own inverted output)} -200 -400 0 0 0.3 0.3 {}
T {Rising clk edge toggles qb; out = not qb, outb = qb delayed by one more inverter.} -200 -370 0 0 0.3 0.3 {}
T {Dynamic nodes x, y, qb hold for at most half an input period; slowest user is 180 MHz.} -200 -340 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -200 -160 0 0 {name=p2 lab=out}
C {opin.sym} -200 -120 0 0 {name=p3 lab=outb}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l_MP1_D sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -30 2 0 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {stage 1 pull-up, D=qb: 1u keeps x rising in the half period at ss} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 2 0 {name=l_MP2_D sig_type=std_logic lab=x}
C {lab_pin.sym} -20 120 0 0 {name=l_MP2_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 90 2 0 {name=l_MP2_S sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 120 2 0 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {stage 1 clocked series PMOS: x follows D only while clk is low} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 2 0 {name=l_MN1_D sig_type=std_logic lab=x}
C {lab_pin.sym} -20 240 0 0 {name=l_MN1_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 270 2 0 {name=l_MN1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 2 0 {name=l_MN1_B sig_type=std_logic lab=vss}
T {stage 1 pull-down, half of the stacked PMOS strength} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 2 0 {name=l_MP3_D sig_type=std_logic lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l_MP3_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -30 2 0 {name=l_MP3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l_MP3_B sig_type=std_logic lab=vdd}
T {precharges y while clk is low} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 2 0 {name=l_MN2_D sig_type=std_logic lab=y}
C {lab_pin.sym} 380 120 0 0 {name=l_MN2_G sig_type=std_logic lab=x}
C {lab_pin.sym} 420 150 2 0 {name=l_MN2_S sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 120 2 0 {name=l_MN2_B sig_type=std_logic lab=vss}
T {evaluates y = not x at the rising edge} 460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 2 0 {name=l_MN3_D sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 240 0 0 {name=l_MN3_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 270 2 0 {name=l_MN3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 240 2 0 {name=l_MN3_B sig_type=std_logic lab=vss}
T {clocked foot of stage 2} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 2 0 {name=l_MP4_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 780 0 0 0 {name=l_MP4_G sig_type=std_logic lab=y}
C {lab_pin.sym} 820 -30 2 0 {name=l_MP4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 2 0 {name=l_MP4_B sig_type=std_logic lab=vdd}
T {pulls qb high when y falls; widest: it drives the feedback and output inverter} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 2 0 {name=l_MN4_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 780 120 0 0 {name=l_MN4_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 150 2 0 {name=l_MN4_S sig_type=std_logic lab=s3}
C {lab_pin.sym} 820 120 2 0 {name=l_MN4_B sig_type=std_logic lab=vss}
T {clocked series NMOS: qb falls only while clk is high} 860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 2 0 {name=l_MN5_D sig_type=std_logic lab=s3}
C {lab_pin.sym} 780 240 0 0 {name=l_MN5_G sig_type=std_logic lab=y}
C {lab_pin.sym} 820 270 2 0 {name=l_MN5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 2 0 {name=l_MN5_B sig_type=std_logic lab=vss}
T {pulls qb low when y stays high} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l_MN6_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l_MN6_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 30 2 0 {name=l_MN6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l_MN6_B sig_type=std_logic lab=vss}
T {output inverter: drives the next stage clk (about 4u of gate) at 1.75 GHz} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 2 0 {name=l_MP6_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 -120 0 0 {name=l_MP6_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -150 2 0 {name=l_MP6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -120 2 0 {name=l_MP6_B sig_type=std_logic lab=vdd}
T {2:1 PMOS for a balanced edge} 1260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 2 0 {name=l_MN7_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 1180 240 0 0 {name=l_MN7_G sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 270 2 0 {name=l_MN7_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 2 0 {name=l_MN7_B sig_type=std_logic lab=vss}
T {complement for clk_dig and prescaler users; light load on out} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 150 2 0 {name=l_MP7_D sig_type=std_logic lab=outb}
C {lab_pin.sym} 1180 120 0 0 {name=l_MP7_G sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 90 2 0 {name=l_MP7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 120 2 0 {name=l_MP7_B sig_type=std_logic lab=vdd}
T {2:1 PMOS} 1260 110 0 0 0.2 0.2 {}
T {Estimated wire capacitance, one capacitor a net (lvs_ignore=open: a drawn block's LVS netlist, written with set lvs_ignore 1, has none). vss is the reference; the basis of each value beside it.} -400 520 0 0 0.25 0.25 {}
C {capa.sym} -400 600 0 0 {name=CW_clk m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 570 2 0 {name=lw_clk_p sig_type=std_logic lab=clk}
C {lab_pin.sym} -400 630 2 0 {name=lw_clk_m sig_type=std_logic lab=vss}
T {clock input inside the cell: ~8 um of metal1 to four gates} -340 580 0 0 0.15 0.15 {}
C {capa.sym} 500 600 0 0 {name=CW_out m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 570 2 0 {name=lw_out_p sig_type=std_logic lab=out}
C {lab_pin.sym} 500 630 2 0 {name=lw_out_m sig_type=std_logic lab=vss}
T {output inside the cell: ~8 um of metal1 to the pin} 560 580 0 0 0.15 0.15 {}
C {capa.sym} 1400 600 0 0 {name=CW_outb m=1 value=1f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 570 2 0 {name=lw_outb_p sig_type=std_logic lab=outb}
C {lab_pin.sym} 1400 630 2 0 {name=lw_outb_m sig_type=std_logic lab=vss}
T {output inside the cell: ~8 um of metal1 to the pin} 1460 580 0 0 0.15 0.15 {}
C {capa.sym} 2300 600 0 0 {name=CW_qb m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 570 2 0 {name=lw_qb_p sig_type=std_logic lab=qb}
C {lab_pin.sym} 2300 630 2 0 {name=lw_qb_m sig_type=std_logic lab=vss}
T {dynamic node: ~4 um of metal1 between abutted stages} 2360 580 0 0 0.15 0.15 {}
C {capa.sym} -400 720 0 0 {name=CW_s1 m=1 value=0.3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 690 2 0 {name=lw_s1_p sig_type=std_logic lab=s1}
C {lab_pin.sym} -400 750 2 0 {name=lw_s1_m sig_type=std_logic lab=vss}
T {stack joint: abutted devices, ~2 um} -340 700 0 0 0.15 0.15 {}
C {capa.sym} 500 720 0 0 {name=CW_s2 m=1 value=0.3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 690 2 0 {name=lw_s2_p sig_type=std_logic lab=s2}
C {lab_pin.sym} 500 750 2 0 {name=lw_s2_m sig_type=std_logic lab=vss}
T {stack joint: abutted devices, ~2 um} 560 700 0 0 0.15 0.15 {}
C {capa.sym} 1400 720 0 0 {name=CW_s3 m=1 value=0.3f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 690 2 0 {name=lw_s3_p sig_type=std_logic lab=s3}
C {lab_pin.sym} 1400 750 2 0 {name=lw_s3_m sig_type=std_logic lab=vss}
T {stack joint: abutted devices, ~2 um} 1460 700 0 0 0.15 0.15 {}
C {capa.sym} 2300 720 0 0 {name=CW_vdd m=1 value=4f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 690 2 0 {name=lw_vdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 750 2 0 {name=lw_vdd_m sig_type=std_logic lab=vss}
T {supply rail: ~30 um of metal1 (a decoupling load only)} 2360 700 0 0 0.15 0.15 {}
C {capa.sym} -400 840 0 0 {name=CW_x m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} -400 810 2 0 {name=lw_x_p sig_type=std_logic lab=x}
C {lab_pin.sym} -400 870 2 0 {name=lw_x_m sig_type=std_logic lab=vss}
T {dynamic node: ~4 um of metal1 between abutted stages} -340 820 0 0 0.15 0.15 {}
C {capa.sym} 500 840 0 0 {name=CW_y m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 810 2 0 {name=lw_y_p sig_type=std_logic lab=y}
C {lab_pin.sym} 500 870 2 0 {name=lw_y_m sig_type=std_logic lab=vss}
T {dynamic node: ~4 um of metal1 between abutted stages} 560 820 0 0 0.15 0.15 {}
