* supply_net: the path of vdd from the board to the die, as the spur bench feeds it to the drawn block pfd_cp_vcdl
* (the detector, the pump and the delay line share it as drawn) and to the bias cell and the dividers beside it
* (design review D6). The datasheet states this network as the supply the reference spur was judged on.
* Ports: board (the board's regulated vdd behind its decoupling capacitor, an ideal source in the bench) and
* vdd_chip (the die's vdd rail). The die's vss is the deck's ground: the vss return's lead and bond wire are lumped
* into this branch (the circuits see vdd - vss), and the mutual inductance of the adjacent vdd and vss wires, which
* lowers the loop's inductance, is left out (the larger inductance is the harder case for the spur).
* Values and reasons (the package is the product's assumption: a QFN with the die bonded by 25 um gold wire):
* the whole series branch is 3.4 nH and 0.19 ohm; with the on-chip decoupling below its impedance seen from the die
* peaks at about 8 ohm near 116 MHz and is 2.5 ohm at 200 MHz, 1.2 ohm at 400 MHz (ideal-element estimate, hand
* arithmetic of issue 23).
.subckt supply_net board vdd_chip
* board decoupling: a 100 nF 0402 capacitor beside the package; at 200 MHz its ESL (about 0.4 nH with its vias)
* and ESR (about 30 mohm) are what the die sees through it
lbrd board n1 0.4n
rbrd n1 n2 30m
* package: a QFN lead with its land, about 0.5 nH and 20 mohm, for vdd and again for the vss return
lpkg n2 n3 1.0n
rpkg n3 n4 40m
* bond wires: 1 mm of 25 um gold each, about 1 nH/mm; 0.05 ohm/mm at DC, about 60 mohm at 200 MHz (skin depth
* 5.6 um in gold against a 12.5 um radius); vdd's and vss's in series
lbw n4 n5 2.0n
rbw n5 vdd_chip 120m
* on-chip decoupling as thin-oxide MOS capacitance (sg13_lv_nmos, gate on vdd, channel and bulk on vss): a
* w = 10 u, l = 5 u unit is 0.635 pF at 1.2 V (12.7 fF/um2, four times cap_cmim's 1.5) with 0.42 ohm of series
* resistance at 200 MHz (hand AC run of issue 23, tt). 600 pF in all, 0.047 mm2 of gate: 300 pF straight on the
* rail, and 300 pF through 2.5 ohm of rsil (w = 10 u, l = 2.2 u; 10 u x 2 u measured 2.30 ohm at tt) that damps
* the rail's resonance with the 3.4 nH (the sqrt(L/C) of the pair is 2.4 ohm: undamped, the 300 pF alone would
* resonate at 158 MHz with a Q near 18, and 400 pF alone peaks at 45 ohm at 137 MHz)
XMD1 0 vdd_chip 0 0 sg13_lv_nmos w=10u l=5u ng=1 m=472
XMD2 0 vdd_damp 0 0 sg13_lv_nmos w=10u l=5u ng=1 m=472
XRD vdd_chip vdd_damp 0 rsil w=10e-6 l=2.2e-6 m=1 b=0
.ends supply_net
