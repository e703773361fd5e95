// Trim counts of pll_ctrl: for each code 0..15 the clk count of the trim ring at vpre_lo, vpre_mid and vpre_hi.
// One write port (the sequencer), two read ports: the code choice reads a code's three counts, APB reads one.
module pll_kd_table (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  wcode,
    input  logic [1:0]  wpreset,     // 0 vpre_lo, 1 vpre_mid, 2 vpre_hi
    input  logic [15:0] wdata,
    input  logic [3:0]  rcode,       // code choice
    output logic [15:0] r_lo, r_mid, r_hi,
    input  logic [3:0]  acode,       // APB: KD_INDEX
    input  logic [1:0]  apreset,
    output logic [15:0] adata
);
  logic [15:0] c_lo [16], c_mid [16], c_hi [16];
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 16; i++) begin
        c_lo[i]  <= 16'd0;
        c_mid[i] <= 16'd0;
        c_hi[i]  <= 16'd0;
      end
    end else if (we) begin
      case (wpreset)
        2'd0:    c_lo[wcode]  <= wdata;
        2'd1:    c_mid[wcode] <= wdata;
        default: c_hi[wcode]  <= wdata;
      endcase
    end
  assign r_lo  = c_lo[rcode];
  assign r_mid = c_mid[rcode];
  assign r_hi  = c_hi[rcode];
  always_comb
    case (apreset)
      2'd0:    adata = c_lo[acode];
      2'd1:    adata = c_mid[acode];
      2'd2:    adata = c_hi[acode];
      default: adata = 16'd0;
    endcase
endmodule
