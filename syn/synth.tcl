# Quick synthesis check of pll_ctrl and pll_code (design review, K10): yosys with its built-in read_slang, mapped
# to the IHP SG13G2 standard cells of the slow library (1.08 V, 125 C), for the cell area and a netlist that
# syn/sta.tcl times. The steps: read_slang of every rtl/*.sv with the top asked for, synth -flatten, dfflibmap and
# abc -D 10000 (a 10 ns delay target) on the slow library, opt_clean, stat -liberty, write_verilog. abc is given a
# constraint file (-constr, written here), so that its script also buffers high-fanout nets and sizes gates; no
# floorplan, no placement, no clock tree, no wire load. It checks logic depth and cell area; it is not signoff.
# The design review's figures came from another flow (read_slang and OpenROAD): the figures here differ from them.
#
# Run from the repository root (outputs in OUT, default build/syn, which git ignores):
#   TOP=pll_ctrl yosys -c syn/synth.tcl
#   TOP=pll_code yosys -c syn/synth.tcl
# RTL=<dir> reads another copy of rtl/ (to synthesise an earlier design); BUFFER=0 runs abc without -constr
# (one gate per node, unsized, unbuffered). Writes OUT/TOP.v (the netlist) and OUT/TOP_stat.txt (cell counts, area
# in um^2).
yosys -import

proc env_or {name dflt} { if {[info exists ::env($name)]} { return $::env($name) } else { return $dflt } }
set top [env_or TOP pll_ctrl]
set rtl [env_or RTL rtl]
set out [env_or OUT build/syn]
set lib "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
file mkdir $out

# Every module of rtl/ (pll_ctrl's hierarchy); --top elaborates the one asked for.
read_slang --top $top {*}[lsort [glob $rtl/*.sv]]
synth -flatten -top $top
# flip-flops named after the registers they hold (u_code.p_q[3]_reg ...), so that the timer's start and end points
# read as RTL names (yosys's own rename: Tcl has a command of that name)
yosys rename -wire -suffix _reg t:*DFF*
dfflibmap -liberty $lib
# -D 10000: abc's delay target, 10 ns (clk = fref/2 = 100 MHz). With -constr abc also buffers high-fanout nets and
# sizes the gates (its script adds buffer, upsize, dnsize): every primary input of the logic abc sees (flip-flop Q,
# port) taken as driven by sg13g2_buf_1, each output loaded by 6 fF (about an input pin). Without it a net such as
# pll_code's rcode (about 370 loads in the trim-count table's read multiplexer) is driven by one flip-flop and
# the slack reads about 10 ns worse.
set constr $out/abc.constr
set fh [open $constr w]
puts $fh "set_driving_cell sg13g2_buf_1"
puts $fh "set_load 6.0"
close $fh
if {[env_or BUFFER 1]} {
  abc -D 10000 -constr $constr -liberty $lib
} else {
  abc -D 10000 -liberty $lib
}
opt_clean
# constants from tie cells, so that the netlist has no assign of 1'b0 / 1'b1 for the timer
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
tee -o $out/${top}_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/$top.v
