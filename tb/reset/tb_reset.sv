// Reset test of pll_ctrl (Icarus, iverilog -g2012): after an asynchronous reset every output is 0 or 1 and the safe
// values hold (hold = 1, ring = 0, pd = 1, locked = 0). Three resets: at power-up (every flip-flop unknown), in the
// middle of a run between clk edges, and with clk stopped. Prints one line per check and `reset_failures = N`.
`timescale 1ns / 1ps
module tb_reset;
  logic clk = 1'b0, rst_n = 1'b1, psel = 1'b0, penable = 1'b0, pwrite = 1'b0, fb_cnt = 1'b0, near_in = 1'b0;
  logic [7:0] paddr = 8'd0;
  logic [15:0] pwdata = 16'd0;
  wire [15:0] prdata;
  wire pready, pslverr, pd, hold, ring, locked, lol;
  wire [3:0] b, t;
  wire [1:0] vsel;
  logic clk_on = 1'b1;
  integer failures = 0;

  pll_ctrl dut (.clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
                .fb_cnt, .near_in, .pd, .b, .t, .vsel, .hold, .ring, .locked, .lol);

  always #5 if (clk_on) clk = ~clk;            // 100 MHz
  always #40 fb_cnt = ~fb_cnt;                 // 12.5 MHz
  always #7 near_in = ~near_in;

  wire [40:0] outs = {prdata, pready, pslverr, pd, b, t, vsel, hold, ring, locked, lol};

  task automatic check(input string what);
    if (^outs === 1'bx) begin
      $display("case %s: FAIL an output is X or Z: %b", what, outs);
      failures++;
    end else if (!(hold === 1'b1 && ring === 1'b0 && pd === 1'b1 && locked === 1'b0)) begin
      $display("case %s: FAIL unsafe outputs hold=%b ring=%b pd=%b locked=%b", what, hold, ring, pd, locked);
      failures++;
    end else
      $display("case %s: pass", what);
  endtask

  task automatic known(input string what);
    if (^outs === 1'bx) begin
      $display("case %s: FAIL an output is X or Z: %b", what, outs);
      failures++;
    end else
      $display("case %s: pass", what);
  endtask

  initial begin
    #1 rst_n = 1'b0;                           // power-up: nothing clocked yet
    #1 check("power_up_reset");
    #50 check("reset_held_with_clocks");
    #3 rst_n = 1'b1;
    #20000 known("running_after_release");      // 20 us: bias wait, trim under way
    #2.5 rst_n = 1'b0;                          // between clk edges
    #0.5 check("reset_mid_run");
    #100 rst_n = 1'b1;
    #5000 clk_on = 1'b0;                        // clk stopped, then reset
    #100 rst_n = 1'b0;
    #1 check("reset_clk_stopped");
    #2000 check("reset_held_clk_stopped");
    $display("reset_failures = %0d", failures);
    $finish;
  end
endmodule
