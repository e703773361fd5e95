v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {c2c: CML to rail-to-rail CMOS: resistor-loaded differential pair, then an AC-coupled self-biased inverter} -200 -400 0 0 0.3 0.3 {}
T {out falls when ip rises (dn falls, dp rises, x falls, y rises).} -200 -370 0 0 0.3 0.3 {}
T {Inverters straight on the CML outputs failed at ss: they sat near threshold with no gain.} -200 -340 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=ip}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=in}
C {opin.sym} -200 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MD1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 2 0 {name=l_MD1_D sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 120 0 0 {name=l_MD1_G sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 150 2 0 {name=l_MD1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 20 120 2 0 {name=l_MD1_B sig_type=std_logic lab=vss}
T {input pair, gates DC on the divider outputs (CM about 0.9 V); 8u keeps the load on cml_div2 small} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MD2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 2 0 {name=l_MD2_D sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 120 0 0 {name=l_MD2_G sig_type=std_logic lab=in}
C {lab_pin.sym} 320 150 2 0 {name=l_MD2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 320 120 2 0 {name=l_MD2_B sig_type=std_logic lab=vss}
T {matched; dn has no inverter behind it, the pair still loads op and on equally} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 240 0 0 {name=RT w=2u l=2.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 210 2 0 {name=l_RT_P sig_type=std_logic lab=s}
C {lab_pin.sym} 150 270 2 0 {name=l_RT_M sig_type=std_logic lab=vss}
T {300 ohm tail: no bias pin, the source sits near 0.25 V, about 0.8 mA} 210 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=RL1 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -90 2 0 {name=l_RL1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -30 2 0 {name=l_RL1_M sig_type=std_logic lab=dn}
T {1 kohm: gain 2.5, 0.45-0.65 V swing at 3.5 GHz; self-inverters at ss (Vtn+|Vtp| near vdd) need it} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RL2 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 2 0 {name=l_RL2_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -30 2 0 {name=l_RL2_M sig_type=std_logic lab=dp}
T {matched load} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=CC model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -90 2 0 {name=l_CC_P sig_type=std_logic lab=dp}
C {lab_pin.sym} 600 -30 2 0 {name=l_CC_M sig_type=std_logic lab=g}
T {50 fF: the inverter rides on its own trip point whatever the pair CM} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -60 0 0 {name=RF w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -90 2 0 {name=l_RF_P sig_type=std_logic lab=g}
C {lab_pin.sym} 900 -30 2 0 {name=l_RF_M sig_type=std_logic lab=x}
T {10 kohm feedback biases the inverter at its trip point; 320 MHz corner} 960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 2 0 {name=l_MN1_D sig_type=std_logic lab=x}
C {lab_pin.sym} 580 240 0 0 {name=l_MN1_G sig_type=std_logic lab=g}
C {lab_pin.sym} 620 270 2 0 {name=l_MN1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 240 2 0 {name=l_MN1_B sig_type=std_logic lab=vss}
T {first inverter} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 2 0 {name=l_MP1_D sig_type=std_logic lab=x}
C {lab_pin.sym} 580 120 0 0 {name=l_MP1_G sig_type=std_logic lab=g}
C {lab_pin.sym} 620 90 2 0 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 120 2 0 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {2:1 PMOS for a mid-rail trip point} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 2 0 {name=l_MN2_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 240 0 0 {name=l_MN2_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 270 2 0 {name=l_MN2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 2 0 {name=l_MN2_B sig_type=std_logic lab=vss}
T {squares the edge} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 150 2 0 {name=l_MP2_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 120 0 0 {name=l_MP2_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 90 2 0 {name=l_MP2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 120 2 0 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {2:1} 1260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=MN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 210 2 0 {name=l_MN3_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 240 0 0 {name=l_MN3_G sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 270 2 0 {name=l_MN3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 240 2 0 {name=l_MN3_B sig_type=std_logic lab=vss}
T {drives the first tspc_div2 clk (about 4u of gate) at 3.5 GHz, ss} 1560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=MP3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 150 2 0 {name=l_MP3_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 120 0 0 {name=l_MP3_G sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 90 2 0 {name=l_MP3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 120 2 0 {name=l_MP3_B sig_type=std_logic lab=vdd}
T {2:1} 1560 110 0 0 0.2 0.2 {}

T {wire capacitance (design review L3): estimated, one capacitor to vss a net, lvs_ignore=open so a drawn block's LVS netlist has none; basis: 0.1 fF/um for a minimum-width Metal1-3 wire (area, fringe and a share of its neighbours), 0.15 fF/um for the 3 um TopMetal1 tank lines, times a length estimated from the block's floor plan; a route between two blocks is split half in each block; vdd and vss are the supply grid (their capacitance is decoupling, moot against the benches' ideal supplies) and carry none} -200 420 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 500 0 0 {name=CW0 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} -200 470 0 0 {name=lw0a sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} -200 530 0 0 {name=lw0b sig_type=std_logic lab=vss}
T {ip: 2 fF, half of the 40 um route from the divider} -170 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 500 0 0 {name=CW1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 500 470 0 0 {name=lw1a sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 500 530 0 0 {name=lw1b sig_type=std_logic lab=vss}
T {in: 2 fF, as ip} 530 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 500 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 470 0 0 {name=lw2a sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1200 530 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {dn: 2 fF, 20 um pair drain} 1230 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 500 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1900 470 0 0 {name=lw3a sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1900 530 0 0 {name=lw3b sig_type=std_logic lab=vss}
T {dp: 2 fF, as dn} 1930 490 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 640 0 0 {name=CW4 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} -200 610 0 0 {name=lw4a sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -200 670 0 0 {name=lw4b sig_type=std_logic lab=vss}
T {s: 1.5 fF, 15 um tail strap} -170 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 640 0 0 {name=CW5 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 500 610 0 0 {name=lw5a sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 500 670 0 0 {name=lw5b sig_type=std_logic lab=vss}
T {g: 1.5 fF, 15 um inverter gate} 530 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 640 0 0 {name=CW6 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 610 0 0 {name=lw6a sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1200 670 0 0 {name=lw6b sig_type=std_logic lab=vss}
T {x: 1.5 fF, 15 um} 1230 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 640 0 0 {name=CW7 m=1 value=1.5f lvs_ignore=open}
C {devices/lab_pin.sym} 1900 610 0 0 {name=lw7a sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1900 670 0 0 {name=lw7b sig_type=std_logic lab=vss}
T {y: 1.5 fF, 15 um} 1930 630 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 780 0 0 {name=CW8 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} -200 750 0 0 {name=lw8a sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -200 810 0 0 {name=lw8b sig_type=std_logic lab=vss}
T {out: 3 fF, half of the 60 um route to the first tspc_div2} -170 770 0 0 0.2 0.2 {}
