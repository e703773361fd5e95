* pfd_cp_vcdl: the drawn block (Woolatch architecture, Blocks table): the detector with its two input buffers, the
* charge pump with the loop capacitor C_lf and the switched-capacitor reference's C_sw beside it (two units of
* C_lf's MIM: design review D5), and the delay line in the feedback path. Its layout is layout/pfd_cp_vcdl.py.
* Ports:
*   ref       the reference, into the detector's own buffer only (the bias cell's switched-capacitor clock and the
*             logic's clock divider take ref beside the block, through their own kit buffers: design review D2)
*   fbin      the divided oscillator edge, into the delay line
*   fbd       the delay line's output: the feedback edge, into the detector's own buffer and, beside it, the ring
*             prescaler's kit buffer (outside the block)
*   hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0 t3 t2 t1 t0 ring vdd vss: as the leaves'
* The wire-load estimates live in the leaves (lvs_ignore=open); the LVS netlist (make lvs-netlist) is this file with
* the leaves written without them.
.subckt pfd_cp_vcdl ref fbin fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0 t3 t2 t1 t0
+ ring vdd vss
xpfd ref fbd hold up upb dn dnb near vdd vss pfd
xcp up upb dn dnb ib_cp vpre_lo vpre_mid vpre_hi vsel1 vsel0 hold vctrl csw vdd vss cp
xvcdl fbin fbd vctrl t3 t2 t1 t0 ring ib_vcdl vdd vss vcdl
.ends pfd_cp_vcdl
