* coil: the Woolatch tank inductor, a one-turn differential spiral of about 1 nH
* modelled as a pi (the kit has no inductor model), outside any drawn cell.
* Q = wL/Rs = 2*pi*6.4 GHz * 1 nH / 4.02 ohm = 10 at 6.4 GHz; Rs is held fixed
* (no skin effect), so Q scales with f over 5.9-7.0 GHz (9.2 to 10.9).
.subckt coil outp outn vss
* series branch: 1 nH differential, split in halves so the pi is symmetric
Ls1 outp mid 0.5n
* Rs = wL/Q at 6.4 GHz for the whole coil: 2*pi*6.4e9*1e-9/10 = 4.02 ohm
Rs1 mid mid2 4.02
Ls2 mid2 outn 0.5n
* oxide capacitance of the top-metal spiral to the substrate, half on each side:
* about 150 um outer diameter, 10 um track, 0.04 fF/um2 -> 50 fF, 25 fF a side
Coxp outp subp 25f
Coxn outn subn 25f
* a patterned ground shield (poly strips to the ground ring) under the spiral ends the
* oxide C on about 20 ohm of strip resistance: substrate loss 2*(w*Cox)^2*Rsh = 37 uS,
* under 2 % of the coil's own 1/(Q*w*L) = 2.5 mS, so Q stays the series branch's 10
Rshp subp vss 20
Rshn subn vss 20
.ends coil
