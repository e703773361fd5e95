// clk-domain side of pll_ctrl's asynchronous inputs: the fb_cnt Gray count, near, and the fb domain's clk_dead,
// each through two flip-flops; the edges counted each clk cycle (delta); the watchdog that sees fb_cnt stop
// (design review R9; fb_dead is 1 whenever fb_cnt has been still for 64 cycles, also while pd = 1 or ring = 0:
// the sequencer arms it only where fb_cnt must run, design review K12); the heartbeat that the fb domain watches.
// near is near_in at the ports: `near` is a common C++ word (a keyword of old compilers) that Verilator's -Wall
// reports (SYMRSVDWORD).
module pll_sync (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] gray,        // from pll_fb_dom (fb_cnt domain)
    input  logic       near_in,     // near from the detector, asynchronous
    input  logic       clk_dead,    // from pll_fb_dom (fb_cnt domain)
    output logic [3:0] delta,       // fb_cnt edges since the last clk cycle (0 or 1 while fb_cnt < clk/2)
    output logic       fb_dead,     // no fb_cnt edge for 64 clk cycles (640 ns; fb_cnt's period is 50-200 ns)
    output logic       near_s,
    output logic       clk_dead_s,
    output logic       hb
);
  logic [3:0] g1, g2, bin, prev;
  assign bin = {g2[3], ^g2[3:2], ^g2[3:1], ^g2[3:0]};   // Gray to binary

  logic       n1, c1;
  logic [5:0] idle;
  logic [5:0] hb_cnt;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {g2, g1}          <= 8'd0;
      prev              <= 4'd0;
      delta             <= 4'd0;
      idle              <= 6'd0;
      fb_dead           <= 1'b0;
      {near_s, n1}      <= 2'b00;
      {clk_dead_s, c1}  <= 2'b00;
      hb_cnt            <= 6'd0;
    end else begin
      {g2, g1}         <= {g1, gray};
      prev             <= bin;
      delta            <= bin - prev;
      if (bin != prev)        idle <= 6'd0;
      else if (idle != 6'h3F) idle <= idle + 6'd1;
      fb_dead          <= (idle == 6'h3F);
      {near_s, n1}     <= {n1, near_in};
      {clk_dead_s, c1} <= {c1, clk_dead};
      hb_cnt           <= hb_cnt + 6'd1;
    end
  assign hb = hb_cnt[5];
endmodule
