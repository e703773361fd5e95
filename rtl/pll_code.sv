// Trim-code choice of pll_ctrl (design review R5, C2, L4, K6): the code whose damping zeta, with Kd_eff and Kvco at
// the expected lock voltage, is nearest the target. Integer arithmetic, step for step as model/rule.py's choose_code:
//   the chosen band's counts n_lo, n_mid, n_hi at vpre_lo, vpre_mid, vpre_hi; T = 2^(k_band-3)
//   n_mid - n_lo > 0 and n_hi - n_mid > 0, else err (a band whose count does not rise has no slope to take)
//   u  = expected lock voltage, 0..256 over vpre_lo..vpre_hi, on the half of the span that holds T:
//        T <= n_mid: floor(128 (T - n_lo) / (n_mid - n_lo)), else 128 + floor(128 (T - n_mid) / (n_hi - n_mid));
//        clamped to that half (7-step division)
//   KV = 256 dn1 + (dn2 - dn1)(2u - 128), dn1 = 2 (n_mid - n_lo), dn2 = 2 (n_hi - n_mid)
//        256 x the band's slope at u in counts per 0.30 V (each half's slope at its centre, 0.525 / 0.675 V,
//        carried linearly to u as S is); KV <= 0: err
//   rhs = (3 ZETA2_Q8 KV) << (2 k_trim + 18 - k_band)
//   per code (5 clk cycles each, at most one wide multiplier a cycle):
//     d1 = c_lo - c_mid, d2 = c_mid - c_hi
//     cl = 128 c_lo - d1 u (u <= 128) or 128 c_mid - d2 (u - 128)      ring count at u, x128
//     S  = 256 d1 + (d2 - d1)(2u - 128)                                 Kd at u:  kd_rel * 2.4 * 2^(k_trim+8)
//     L  = (cl >> 3) + (TDIV_Q8 << k_trim)                              tau*fref * 2^(k_trim+8)
//     E  = sat24(S - ((L KV) >> (k_band + 2)))                          Kd_eff:   kd_eff_rel * 2.4 * 2^(k_trim+8)
//     a code with E > 0 is a candidate; metric = |5 G E^2 - rhs|        5 G E^2 = rhs <=> zeta^2 = ZETA2_Q8/256
//   the candidate with the least metric (ties to the lower code); none: err.
// Widths: counts < 2^16, u <= 256, 0 < KV < 2^26 (0 < n_mid - n_lo, n_hi - n_mid < 2^16), cl < 2^23, |S| < 2^28,
// L < 2^21, L KV < 2^47, (L KV) >> (k_band + 2) < 2^37, E in 24 bits signed, 5 G E^2 < 2^57,
// rhs < 2^68 (k_trim <= 10, k_band >= 8, ZETA2_Q8 < 2^10): 72-bit metric.
module pll_code (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,        // one-cycle pulse
    input  logic        cancel,       // RESTART or RUN = 0 (design review K9): back to idle, no done, no result
    input  logic [15:0] n_lo, n_mid, n_hi,   // the chosen band's counts
    input  logic [3:0]  k_trim,       // 4..10
    input  logic [3:0]  k_band,       // 8..15
    input  logic [7:0]  g_q8,
    input  logic [7:0]  tdiv_q8,
    input  logic [9:0]  zeta2_q8,
    output logic [3:0]  rcode,        // to the trim-count table
    input  logic [15:0] c_lo, c_mid, c_hi,
    output logic        done,         // one-cycle pulse
    output logic        err,
    output logic [3:0]  code,
    output logic [8:0]  u
);
  typedef enum logic [3:0] {C_IDLE, C_DIV, C_KV, C_RHS, C_ST0, C_ST1, C_ST2, C_ST3, C_ST4} cstate_t;
  cstate_t st;

  localparam int unsigned EW = 24;
  localparam logic signed [39:0] E_HI = 40'sd8388607;    //  2^23 - 1
  localparam logic signed [39:0] E_LO = -40'sd8388608;   // -2^23

  // The half of the preset span that holds the target, and the division's operands there.
  logic signed [17:0] m1, m2;      // n_mid - n_lo, n_hi - n_mid
  logic signed [17:0] num, den;
  logic [15:0] t_band;
  logic        upper_c;            // T > n_mid: the mid-hi half
  assign t_band  = 16'd1 << (k_band - 4'd3);
  assign m1      = $signed({2'b00, n_mid}) - $signed({2'b00, n_lo});
  assign m2      = $signed({2'b00, n_hi}) - $signed({2'b00, n_mid});
  assign upper_c = (t_band > n_mid);
  assign num     = upper_c ? $signed({2'b00, t_band}) - $signed({2'b00, n_mid})
                           : $signed({2'b00, t_band}) - $signed({2'b00, n_lo});
  assign den     = upper_c ? m2 : m1;

  logic [16:0] rem;
  logic [15:0] den_q;
  logic        upper;
  logic [6:0]  q;
  logic [3:0]  qbit;
  logic        qb;
  assign qb = ({rem[15:0], 1'b0} >= {1'b0, den_q});

  logic [71:0] rhs, best;
  logic        have_best;

  logic signed [10:0] um;          // 2u - 128, -128..384
  assign um = $signed({1'b0, u, 1'b0}) - 11'sd128;

  // The band's slope at u (once, after u): KV = 256 dn1 + (dn2 - dn1)(2u - 128).
  logic signed [18:0] dn1, ddn;    // 2 m1; dn2 - dn1 = 2 (m2 - m1)
  logic signed [29:0] kv_q;
  logic        [25:0] kv;          // kv_q once it is known to be positive (< 2^26)
  assign dn1  = {m1, 1'b0};
  assign ddn  = {m2 - m1, 1'b0};
  assign kv   = kv_q[25:0];

  // Stage 0: counts at the lock voltage and Kd interpolated to it.
  logic signed [17:0] d1, d2, dd;  // |dd| = |2 c_mid - c_lo - c_hi| < 2^17
  logic signed [9:0]  us;          // u or u - 128
  logic signed [29:0] cl_c;
  assign d1   = $signed({2'b00, c_lo}) - $signed({2'b00, c_mid});
  assign d2   = $signed({2'b00, c_mid}) - $signed({2'b00, c_hi});
  assign dd   = d2 - d1;
  assign us   = (u <= 9'd128) ? $signed({1'b0, u}) : $signed({1'b0, u - 9'd128});
  assign cl_c = (u <= 9'd128) ? ($signed({14'd0, c_lo}) * 30'sd128 - d1 * us)
                              : ($signed({14'd0, c_mid}) * 30'sd128 - d2 * us);

  // KV and S are the same line through two halves' slopes, taken to u: one datapath, KV in C_KV, S in C_ST0.
  logic signed [18:0] ia, ib;      // the slope at 0.525 V, and its change to 0.675 V
  logic signed [29:0] lin_c;       // 256 ia + ib (2u - 128)
  assign ia    = (st == C_KV) ? dn1 : 19'(d1);
  assign ib    = (st == C_KV) ? ddn : 19'(dd);
  assign lin_c = 30'($signed({ia, 8'd0})) + ib * um;

  logic [23:0]        cl_q;          // >= 0 (a convex combination of counts)
  logic signed [29:0] s_q;

  // Stage 1: the loop's latency times Kvco.
  logic [21:0] el;
  logic [47:0] lkv, p_c;
  assign el  = 22'(cl_q[23:3]) + (22'(tdiv_q8) << k_trim);
  assign lkv = 48'(el) * 48'(kv);
  assign p_c = lkv >> ({1'b0, k_band} + 5'd2);        // 10..17: five bits
  logic [37:0] p_q;                  // < 2^37

  // Stage 2: Kd_eff, squared.
  logic signed [39:0] e_full;
  logic signed [EW-1:0] e_sat;
  assign e_full = $signed({{10{s_q[29]}}, s_q}) - $signed({2'b00, p_q});
  assign e_sat  = (e_full > E_HI) ? EW'(E_HI) : (e_full < E_LO) ? EW'(E_LO) : e_full[EW-1:0];
  logic [45:0] ee_q;
  logic        valid_q;

  // Stage 3: 5 G E^2. Stage 4: its distance from the target.
  logic [71:0] lhs, lhs_q, metric;
  logic        valid_q2;
  assign lhs    = 72'(ee_q) * 72'(g_q8) * 72'd5;
  assign metric = (lhs_q >= rhs) ? lhs_q - rhs : rhs - lhs_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= C_IDLE; done <= 1'b0; err <= 1'b0; code <= 4'd0; u <= 9'd128;
      rem <= 17'd0; den_q <= 16'd0; upper <= 1'b0; q <= 7'd0; qbit <= 4'd0; kv_q <= 30'sd0;
      rhs <= 72'd0; best <= 72'd0; have_best <= 1'b0;
      rcode <= 4'd0; cl_q <= 24'd0; s_q <= 30'sd0; p_q <= 38'd0; ee_q <= 46'd0; valid_q <= 1'b0;
      lhs_q <= 72'd0; valid_q2 <= 1'b0;
    end else if (cancel) begin
      st <= C_IDLE; done <= 1'b0; rcode <= 4'd0; have_best <= 1'b0;
    end else begin
      done <= 1'b0;
      case (st)
        C_IDLE:
          if (start) begin
            have_best <= 1'b0;
            rcode     <= 4'd0;
            err       <= 1'b0;
            if (m1 <= 18'sd0 || m2 <= 18'sd0) begin  // no rising count across the presets: no slope
              err  <= 1'b1;
              done <= 1'b1;
            end else if (num <= 18'sd0) begin        // (lo-mid half only: on the upper half num > 0)
              u  <= upper_c ? 9'd128 : 9'd0;
              st <= C_KV;
            end else if (num >= den) begin
              u  <= upper_c ? 9'd256 : 9'd128;
              st <= C_KV;
            end else begin
              rem   <= 17'(num);
              den_q <= den[15:0];
              upper <= upper_c;
              q     <= 7'd0;
              qbit  <= 4'd7;
              st    <= C_DIV;
            end
          end
        C_DIV: begin                                 // restoring division: one quotient bit a cycle
          if (qb) begin
            rem <= {rem[15:0], 1'b0} - {1'b0, den_q};
            q   <= {q[5:0], 1'b1};
          end else begin
            rem <= {rem[15:0], 1'b0};
            q   <= {q[5:0], 1'b0};
          end
          qbit <= qbit - 4'd1;
          if (qbit == 4'd1) st <= C_KV;
          u <= {1'b0, upper, q[5:0], qb};            // 128 upper + quotient
        end
        C_KV: begin
          kv_q <= lin_c;
          st   <= C_RHS;
        end
        C_RHS:
          if (kv_q <= 30'sd0) begin                  // the halves' slopes carried past 0.525 / 0.675 V crossed zero
            err  <= 1'b1;
            done <= 1'b1;
            st   <= C_IDLE;
          end else begin
            rhs <= (72'd3 * 72'(zeta2_q8) * 72'(kv)) << (2 * k_trim + 18 - k_band);
            st  <= C_ST0;
          end
        C_ST0: begin
          cl_q <= 24'(cl_c);
          s_q  <= lin_c;
          st   <= C_ST1;
        end
        C_ST1: begin
          p_q <= 38'(p_c);
          st  <= C_ST2;
        end
        C_ST2: begin
          ee_q    <= 46'($unsigned(48'(e_sat) * 48'(e_sat)));
          valid_q <= (e_sat > 0);
          st      <= C_ST3;
        end
        C_ST3: begin
          lhs_q    <= lhs;
          valid_q2 <= valid_q;
          st       <= C_ST4;
        end
        C_ST4: begin
          if (valid_q2 && (!have_best || metric < best)) begin
            best      <= metric;
            code      <= rcode;
            have_best <= 1'b1;
          end
          if (rcode == 4'd15) begin
            st   <= C_IDLE;
            done <= 1'b1;
            err  <= !(valid_q2 || have_best);
          end else begin
            rcode <= rcode + 4'd1;
            st    <= C_ST0;
          end
        end
        default: st <= C_IDLE;
      endcase
    end
endmodule
