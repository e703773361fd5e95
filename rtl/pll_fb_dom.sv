// fb_cnt clock domain of pll_ctrl: the Gray-coded edge counter and the watchdog that sees clk stop (design review R9).
//
// fb_cnt is the delay line's output through the divide-by-16 prescaler (about 12.5 MHz at lock, 5-20 MHz as a trim
// ring). The 4-bit Gray count changes one bit an edge, so the clk domain can sample it through two flip-flops.
// The clk domain sends a heartbeat (hb) that toggles every 32 clk cycles (320 ns). Sampled at fb_cnt (period 50 to
// 200 ns) it must change within 8 samples; 15 samples without a change mean clk has stopped: clk_dead, which
// pll_ctrl uses, without the (stopped) clk domain, to force hold = 1, locked = 0 and lol = 1.
module pll_fb_dom (
    input  logic       fb_cnt,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       hb,        // heartbeat from the clk domain
    output logic [3:0] gray,      // Gray-coded count of fb_cnt rising edges
    output logic       clk_dead   // clk has stopped (no heartbeat change over 15 fb_cnt edges)
);
  // Reset synchroniser: asserted with rst_n, released on the second fb_cnt edge after it.
  logic rst_s1, rst_fb_n;
  always_ff @(posedge fb_cnt or negedge rst_n)
    if (!rst_n) {rst_fb_n, rst_s1} <= 2'b00;
    else        {rst_fb_n, rst_s1} <= {rst_s1, 1'b1};

  logic [3:0] bin, bin_nx;
  assign bin_nx = bin + 4'd1;
  always_ff @(posedge fb_cnt or negedge rst_fb_n)
    if (!rst_fb_n) begin
      bin  <= 4'd0;
      gray <= 4'd0;
    end else begin
      bin  <= bin_nx;
      gray <= bin_nx ^ (bin_nx >> 1);
    end

  logic [2:0] hb_s;   // hb_s[0], hb_s[1]: synchroniser; hb_s[2]: last value, for the change
  logic [3:0] wd;     // fb_cnt edges since the heartbeat last changed, saturating
  always_ff @(posedge fb_cnt or negedge rst_fb_n)
    if (!rst_fb_n) begin
      hb_s     <= 3'b000;
      wd       <= 4'd0;
      clk_dead <= 1'b0;
    end else begin
      hb_s <= {hb_s[1:0], hb};
      if (hb_s[2] != hb_s[1]) wd <= 4'd0;
      else if (wd != 4'hF)    wd <= wd + 4'd1;
      clk_dead <= (wd == 4'hF);
    end
endmodule
