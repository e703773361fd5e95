* Woolatch top level: the whole 6.4 GHz integer-N loop, wiring the leaf cells of cells/ (netlisted into
* build/netlist/ by `make netlist`, handed to the benches by signoff) and the drawn block pfd_cp_vcdl (its layout's
* C-only extraction, which signoff hands over with the leaves; its schematic level is spice/pfd_cp_vcdl.spice) with
* the coil of spice/coil.spice.
* Ports (Woolatch architecture, Blocks table, pll): ref outp outn fb_cnt clk_dig near b[3:0] t[3:0] vsel[1:0]
* hold ring pd vdd_vco vdd vss. The serializer's clock input (spice/ser_load.spice) is the bench's load on outp/outn.
* Signs: vctrl up raises fout and shortens the delay line; both advance the feedback edge.
* Wiring as read at design review R7: vsel drives the pump's preset mux; pd (active high) goes to bias alone;
* one bias output per block; the one loop capacitor C_lf lives inside cp (in the drawn block) and nowhere else.
* vdd_vco is the oscillator's own supply pin, apart from every switching block (design review K5, Q4): its tail runs
* in triode and the supply sets its current (pushing about -0.7 GHz/V), so its noise and ripple go straight to the
* output; the README states the density and ripple it tolerates. A regulator for it comes after the specification.
.subckt pll ref outp outn fb_cnt clk_dig near b3 b2 b1 b0 t3 t2 t1 t0 vsel1 vsel0 hold ring pd vdd_vco vdd vss
* bias: bandgap currents (50 uA each, ib_vco 200 uA), the three preset voltages and the varactor bias vvar; ib_cp
* from a switched-capacitor reference clocked by ref (design review K6; its state in benches: benches/bias_sc.py)
* its switched-capacitor reference for ib_cp is clocked by ref through a kit buffer, whose input alone loads the
* detector's reference (pump bench runs at tt: zero-charge offset +7.2 ps with bias's gates on ref itself, +3.7 ps
* through the buffer, -0.1 ps with the bandgap's ib_cp before)
xbsc ref_sc ref vdd vss sg13g2_buf_1
xbias ref_sc pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar csw vdd vss bias
* the drawn block (spice/pfd_cp_vcdl.spice): detector with its two input buffers, pump with C_lf and the bias cell's
* C_sw, and the delay line from the divider (fbdiv) to the feedback edge fbd; csw is C_sw's switched plate
xblk ref fbdiv fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0 t3 t2 t1 t0 ring vdd vss
+ pfd_cp_vcdl
* oscillator and its coil (a pi model kept outside any drawn cell)
xvco tankp tankn vctrl b3 b2 b1 b0 ib_vco vvar vdd_vco vss vco
xcoil tankp tankn vss coil
* feedback divider, N = 32: CML divide-by-2, CML-to-CMOS, four TSPC divide-by-2 to 200 MHz
xdiv tankp tankn d2p d2n ib_div vdd vss cml_div2
xc2c d2p d2n d2 vdd vss c2c
xfd1 d2 d4 d4b vdd vss tspc_div2
xfd2 d4 d8 d8b vdd vss tspc_div2
xfd3 d8 d16 d16b vdd vss tspc_div2
xfd4 d16 fbdiv fbdivb vdd vss tspc_div2
* proportional path: the delay line between the divider and the detector is inside xblk (ring = 1 closes it for trim)
* ring prescaler, divide by 16, for the logic's counts: fb_cnt. A kit buffer isolates fbd from the first tspc_div2,
* whose input load depends on its state and would alternate the detector's feedback edge from cycle to cycle
xbps fbd_ps fbd vdd vss sg13g2_buf_1
xps1 fbd_ps p2 p2b vdd vss tspc_div2
xps2 p2 p4 p4b vdd vss tspc_div2
xps3 p4 p8 p8b vdd vss tspc_div2
xps4 p8 fb_cnt fb_cntb vdd vss tspc_div2
* the logic's clock: ref / 2 = 100 MHz, through a kit buffer for the same reason (the detector's reference edge)
xbck ref_ck ref vdd vss sg13g2_buf_1
xck ref_ck clk_dig clk_digb vdd vss tspc_div2
* output buffer into the serializer's clock input
xbuf tankp tankn outp outn ib_buf vdd vss cml_buf
.ends pll
