* The drawn block pfd_cp_vcdl held so that one of its parts works alone, for the bench decks that measure that part.
* A deck includes this file after the cells (benches/spicerun.py preamble), which carry the block's extraction and the
* two parts that benches/spicerun.py block_parts cuts from it: pfd_cp_vcdl_line (the delay line as drawn, with the
* detector's input buffer on fbd and C_lf's units on vctrl) and pfd_cp_vcdl_load (the block's capacitance on vctrl
* and csw). block_parts's docstring gives each cut's rule and its hand comparison with the whole block held.

* The delay line as the block holds it while the detector is cleared and the pump is off: in -> out is fbin -> fbd;
* the deck's own source sets vctrl. The instance is named xblk, as the block's, so that probes of the line's nets
* read xl.xblk.xvcdl_* either way.
.subckt line_held in out vctrl t3 t2 t1 t0 ring ib_vcdl vdd vss
xblk in out vctrl t3 t2 t1 t0 ring ib_vcdl vdd vss pfd_cp_vcdl_line
.ends line_held

* The pump holding C_lf on vctrl with its switches off and the line idle, as the oscillator's decks need it: the
* block's capacitance on vctrl and on C_sw's plate csw. ib_cp, whose mirror is not in the part, ends in 10 kohm: 0.5 V
* at the bias cell's 50 uA, near the pump's own mirror input (ib_cp at 0.446-0.448 V in the model bench's pump decks
* at tt, CI of 4efe4df); the bias cell's output is a current, so the load's few tens of mV do not move it.
.subckt pump_held vctrl ib_cp csw vdd vss
xblk vctrl csw vss pfd_cp_vcdl_load
rib ib_cp vss 10k
.ends pump_held
