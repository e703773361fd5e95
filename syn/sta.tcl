# Quick timing check of pll_ctrl and pll_code (design review, K10): OpenSTA on syn/synth.tcl's netlist (mapped on
# the slow library), timed with the slow (1.08 V, 125 C) or the typical (1.20 V, 25 C) library of IHP SG13G2:
# clk 10 ns (fref/2 = 100 MHz), set_timing_derate -late 1.05, report_checks -path_delay max, report_wns, report_tns.
# Not placed: no wire load model and no parasitics, so each net is its pins' capacitance only; ideal clock (no
# clock tree), ideal input transitions. Wires would only add delay: the slack here is optimistic for a placed
# design with the same cells.
# Ports: every input but clk and fb_cnt has an input delay of 0 relative to clk and every output an output delay
# of 0 (the APB bus, pll_ctrl's analogue-side ports; pll_code's ports, which are registers of pll_seq, pll_regs and
# the table in pll_ctrl): no budget is set for the far end. rst_n is asynchronous: its recovery checks come out in
# their own path group, with rst_n arriving at 0. fb_cnt clocks its own domain (pll_fb_dom, at most 20 MHz: a 50 ns
# clock here); it is asynchronous to clk (two-flip-flop synchronisers, pll_sync), so the two clocks are false paths
# to each other.
# The report: the worst path of each path group in full, the 40 worst clk end points (start, end, slack), the worst
# clk path into and out of one instance's flip-flops (FOCUS, default u_code: pll_code inside pll_ctrl), the worst
# slack, WNS, TNS.
#
# Run from the repository root, after syn/synth.tcl (OUT as there, default build/syn):
#   TOP=pll_ctrl CORNER=slow sta -no_init -exit syn/sta.tcl
#   TOP=pll_ctrl CORNER=typ  sta -no_init -exit syn/sta.tcl
#   TOP=pll_code CORNER=slow sta -no_init -exit syn/sta.tcl        (and CORNER=typ)
# Writes OUT/TOP_CORNER_sta.txt and prints the worst slack, WNS and TNS.
proc env_or {name dflt} { if {[info exists ::env($name)]} { return $::env($name) } else { return $dflt } }
set top    [env_or TOP pll_ctrl]
set out    [env_or OUT build/syn]
set corner [env_or CORNER slow]
set libdir "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
if {$corner eq "slow"} {
  set lib $libdir/sg13g2_stdcell_slow_1p08V_125C.lib
} elseif {$corner eq "typ"} {
  set lib $libdir/sg13g2_stdcell_typ_1p20V_25C.lib
} else {
  error "CORNER must be slow or typ, not $corner"
}

if {![file exists $out/$top.v]} { error "no netlist $out/$top.v: run syn/synth.tcl first" }
read_liberty $lib
read_verilog $out/$top.v
link_design $top

create_clock -name clk -period 10 [get_ports clk]
if {[llength [get_ports -quiet fb_cnt]]} {
  create_clock -name fb_cnt -period 50 [get_ports fb_cnt]
  set_clock_groups -asynchronous -group {clk} -group {fb_cnt}
}
set_timing_derate -late 1.05
set ins [lsearch -all -inline -not -exact [all_inputs] [get_ports clk]]
if {[llength [get_ports -quiet fb_cnt]]} { set ins [lsearch -all -inline -not -exact $ins [get_ports fb_cnt]] }
set_input_delay 0 -clock clk $ins
set_output_delay 0 -clock clk [all_outputs]

set rpt $out/${top}_${corner}_sta.txt
set focus [env_or FOCUS u_code]
# the worst path of each group (clk, fb_cnt, asynchronous: rst_n's recovery), in full
report_checks -path_delay max -format full_clock_expanded -fields {fanout cap slew} -digits 3 > $rpt
# the 40 worst clk endpoints, one path each: start point, end point, slack
report_checks -path_delay max -path_group clk -group_path_count 40 -endpoint_path_count 1 -format summary \
  -digits 3 >> $rpt
set fcells [get_cells -quiet "${focus}.*"]
if {[llength $fcells]} {
  # the worst clk paths that end in, and that start from, the flip-flops of one instance
  report_checks -path_delay max -path_group clk -to $fcells -format full -digits 3 >> $rpt
  report_checks -path_delay max -path_group clk -from $fcells -format full -digits 3 >> $rpt
}
report_worst_slack -max -digits 3 >> $rpt
report_wns -digits 3 >> $rpt
report_tns -digits 3 >> $rpt
report_worst_slack -max -digits 3
report_wns -digits 3
report_tns -digits 3
