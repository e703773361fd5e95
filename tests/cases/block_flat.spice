* A flat netlist in the form of Magic's extraction of pfd_cp_vcdl, written by hand for tests/test_block_parts.py:
* a line stage, the detector's input buffer on fbd, the pump's up switch on vctrl, C_lf and C_sw, coupling capacitors.
.subckt pfd_cp_vcdl ref fbin fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0 t3 t2 t1 t0 ring vdd vss
X0 xvcdl_a fbin vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u
X1 vdd fbin xvcdl_a vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u
X2 xvcdl_a fbin vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u
X3 fbd xvcdl_a vss vss sg13_lv_nmos ad=0.3p pd=1u as=0.2p ps=1u w=1u l=0.13u
X4 fbd xvcdl_a vss vss sg13_lv_nmos ad=0.3p pd=1u as=0.2p ps=1u w=1u l=0.13u
X5 xpfd_q fbd vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X6 vctrl up xcp_s vdd sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=1u w=2u l=0.13u
X7 vctrl vss cap_cmim l=6.66u w=6.66u
X8 csw vss cap_cmim l=6.66u w=6.66u
Cc1 vctrl vss 2f
Cc2 csw vctrl 3f
Cc3 xvcdl_a xcp_s 1f
Cc4 xcp_s up 1f
Cc5 vdd vss 10f
Rfloat0 net_1 0 1e15
.ends pfd_cp_vcdl
