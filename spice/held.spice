* The drawn block pfd_cp_vcdl (spice/pfd_cp_vcdl.spice; in the benches its extraction, from $SIGNOFF_NETLIST) held so
* that one of its parts works alone, for the bench decks that measure that part: the whole block is simulated, its
* other parts idle as stated below. A deck includes this file after the cells.

* The delay line as the block holds it: in -> out is fbin -> fbd; the detector cleared and the pump off (hold = vdd,
* ref low), the pump's preset switch on into the mux with all three presets at vctrl (vsel = 01), so that it carries
* no current and the deck's own source sets vctrl; ib_cp an ideal 50 uA (the bias cell's nominal); C_sw's switched
* plate at vss (the bias cell's switches are not in these decks).
.subckt line_held in out vctrl t3 t2 t1 t0 ring ib_vcdl vdd vss
xblk vss in out vdd near vctrl csw ib_cp ib_vcdl vctrl vctrl vctrl vss vdd t3 t2 t1 t0 ring vdd vss pfd_cp_vcdl
iicp vdd ib_cp 50u
rcsw csw vss 1
.ends line_held

* The pump holding C_lf on vctrl with its switches off: ref and fbin low, so the detector sees no edge; hold high for
* the first 100 ps (the operating point: the detector's flip-flops cleared), low after, so the preset switch is open
* in a transient; the presets at vctrl (no current through the switch while it is on). The line idle at code 0, ring
* open, ib_vcdl an ideal 50 uA. ib_cp and csw come from the deck (the bias cell and its switched-capacitor reference).
.subckt pump_held vctrl ib_cp csw vdd vss
xblk vss vss fbd hold near vctrl csw ib_cp ib_vcdl vctrl vctrl vctrl vss vss vss vss vss vss vss vdd vss pfd_cp_vcdl
vhp hp vss pulse(1 0 100p 10p 10p 1 2)
bhold hold vss v = v(vdd, vss) * v(hp, vss)
iivc vdd ib_vcdl 50u
.ends pump_held
