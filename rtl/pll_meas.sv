// One count of pll_ctrl, for trim and for band search.
//   settle: wait_n clk cycles first (the ring's start timer, the line's slowest delay, the preset settling through
//           the hold switch: second review case 3), then
//   trim:   from the first fb_cnt edge, clk cycles until 2^k_trim more fb_cnt edges have come
//           (= 2^k_trim prescaled ring periods; saturates at 0xFFFF: sat);
//   band:   fb_cnt edges over 2^k_band clk cycles.
// zero: the count is 0, or fb_cnt stopped (fb_dead) while waiting for an edge.
// cancel (RESTART or RUN = 0) drops the count in progress: back to idle with no done, so that no stale count is
// taken as the first one of the next calibration (design review K9).
// counting: fb_cnt must run (a trim count waiting for its first edge or running, a band count running): the
// sequencer arms the fb_cnt watchdog with it (design review K12).
module pll_meas (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // one-cycle pulse
    input  logic        cancel,     // level: no count while it is 1
    input  logic        trim,       // 1: trim count, 0: band count
    input  logic [3:0]  k_trim,     // 4..10
    input  logic [3:0]  k_band,     // 8..15
    input  logic [7:0]  wait_n,
    input  logic [3:0]  delta,
    input  logic        fb_dead,
    output logic        done,       // one-cycle pulse, with count, zero and sat valid
    output logic [15:0] count,
    output logic        zero,
    output logic        sat,
    output logic        counting
);
  typedef enum logic [1:0] {M_IDLE, M_SETTLE, M_ARM, M_RUN} mstate_t;
  mstate_t     st;
  logic [15:0] cyc;
  logic [16:0] edges, edges_nx;
  logic [16:0] k_edges;
  logic [15:0] k_cycles_m1;

  assign edges_nx    = edges + {13'd0, delta};
  assign k_edges     = 17'd1 << k_trim;
  assign k_cycles_m1 = 16'((17'd1 << k_band) - 17'd1);
  assign counting    = (st == M_ARM) || (st == M_RUN);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st    <= M_IDLE;
      cyc   <= 16'd0;
      edges <= 17'd0;
      done  <= 1'b0;
      count <= 16'd0;
      zero  <= 1'b0;
      sat   <= 1'b0;
    end else if (cancel) begin
      st   <= M_IDLE;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      case (st)
        M_IDLE:
          if (start) begin
            st  <= M_SETTLE;
            cyc <= 16'd0;
          end
        M_SETTLE:
          if (cyc[7:0] >= wait_n) begin
            if (trim) st <= M_ARM;
            else      st <= M_RUN;
            cyc   <= 16'd0;
            edges <= 17'd0;
          end else cyc <= cyc + 16'd1;
        M_ARM:                                   // trim only: the first edge is the reference
          if (delta != 4'd0) begin
            st    <= M_RUN;
            cyc   <= 16'd0;
            edges <= 17'd0;
          end else if (fb_dead) begin
            st    <= M_IDLE;
            done  <= 1'b1;
            count <= 16'd0;
            zero  <= 1'b1;
            sat   <= 1'b0;
          end
        M_RUN:
          if (trim) begin
            edges <= edges_nx;
            if (cyc != 16'hFFFF) cyc <= cyc + 16'd1;
            if (edges_nx >= k_edges || cyc == 16'hFFFF || fb_dead) begin
              st    <= M_IDLE;
              done  <= 1'b1;
              count <= fb_dead ? 16'd0 : ((cyc == 16'hFFFF) ? 16'hFFFF : cyc + 16'd1);
              zero  <= fb_dead;
              sat   <= !fb_dead && cyc >= 16'hFFFE;
            end
          end else begin
            edges <= edges_nx;
            cyc   <= cyc + 16'd1;
            if (cyc == k_cycles_m1) begin
              st    <= M_IDLE;
              done  <= 1'b1;
              count <= edges_nx[16] ? 16'hFFFF : edges_nx[15:0];
              zero  <= (edges_nx == 17'd0);
              sat   <= 1'b0;
            end
          end
        default: st <= M_IDLE;
      endcase
    end
endmodule
