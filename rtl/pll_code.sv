// Trim of pll_ctrl by successive approximation (design review R5, C2, L4, K6, K10, D9): the code whose damping zeta,
// with Kd_eff and Kvco at the expected lock voltage, is nearest the target, found by counting about five codes.
// Integer arithmetic, step for step as model/rule.py's trim_setup, code_eval and trim_search:
//   setup, from the chosen band's counts n_lo, n_mid, n_hi at vpre_lo, vpre_mid, vpre_hi; T = 2^(k_band-3):
//     m1 = n_mid - n_lo > 0 and m2 = n_hi - n_mid > 0, else err (a band whose count does not rise has no slope)
//     u  = expected lock voltage, 0..256 over vpre_lo..vpre_hi, on the half of the span that holds T:
//          T <= n_mid: floor(128 (T - n_lo) / m1), else 128 + floor(128 (T - n_mid) / m2);
//          clamped to that half (7-step restoring division)
//     KV = 256 dn1 + (dn2 - dn1)(2u - 128), dn1 = 2 m1, dn2 = 2 m2
//          256 x the band's slope at u in counts per 0.30 V (each half's slope at its centre, 0.525 / 0.675 V,
//          carried linearly to u as S is); KV <= 0: err
//     rhs = (3 ZETA2_Q8 KV) << (2 k_trim + 18 - k_band)
//   one trial code, from its counts c_lo, c_mid, c_hi (rule.code_eval):
//     d1 = c_lo - c_mid, d2 = c_mid - c_hi
//     cl = 128 c_lo - d1 u (u <= 128) or 128 c_mid - d2 (u - 128)      ring count at u, x128
//     S  = 256 d1 + (d2 - d1)(2u - 128)                                 Kd at u:  kd_rel * 2.4 * 2^(k_trim+8)
//     L  = (cl >> 3) + (TDIV_Q8 << k_trim)                              tau*fref * 2^(k_trim+8)
//     E  = sat24(S - ((L KV) >> (k_band + 2)))                          Kd_eff:   kd_eff_rel * 2.4 * 2^(k_trim+8)
//     E > 0: a candidate, metric = |5 G E^2 - rhs|                      5 G E^2 = rhs <=> zeta^2 = ZETA2_Q8/256
//     above = E > 0 and 5 G E^2 >= rhs (zeta at or above the target); E <= 0 is below (no proportional gain)
//   the search (rule.trim_search), b = 0: four trials on the code bits, MSB first, trial = b | bit, each asked of
//   pll_seq (req, rcode; pll_seq counts it at the three presets and answers counted) and evaluated; above clears
//   the bit (b unchanged) and makes the trial the upper candidate, not above keeps it (b = trial) and makes it the
//   lower candidate. No trial kept (b = 0): code 0 is asked and evaluated as a fifth trial and is the lower candidate
//   whatever its answer; every trial kept (b = 15): no upper candidate. The decision: of the candidates with E > 0
//   the smaller metric, ties to the lower code; none: err. (b + 1 is always the last cleared trial and b the last
//   kept one, so the pair is b and b + 1: where zeta rises with the code they straddle the target, and the choice
//   is the exhaustive rule's, rule.choose_code.)
//   override (ovr at start, CTRL.TRIM_OVR): no search; ovr_code alone is asked, evaluated when the setup succeeded,
//   and is the code whatever its E; never err.
// Widths (counts < 2^16, u <= 256, k_trim 4..10 and k_band 8..15 as CAL_CFG clamps them, ZETA2_Q8 < 2^10):
// 0 < m1, m2 < 2^16, 0 < KV < 2^26, 0 <= cl < 2^23, |S| < 2^26, L < 2^21, L KV < 2^47, (L KV) >> (k_band + 2) < 2^37,
// E in 24 bits signed (a candidate's E in 1..2^23-1), 5 E^2 < 2^49, 5 G E^2 < 2^57, rhs < 2^68 with its lowest
// 11 bits zero (2 k_trim + 18 - k_band >= 11).
// Every 5 G E^2 is below 2^57, so where rhs >= 2^57 every metric is rhs - 5 G E^2, falls as 5 G E^2 rises, and no
// code is above: rhs' = min(rhs, 2^57) gives the same answers and orders the candidates the same, ties included,
// and the metric |5 G E^2 - rhs'| <= 2^57 fits 58 bits (the accumulator, the candidates' metrics). -rhs' / 2^11 is
// kept in 47 bits.
//
// Sequencing (design review K10): on ONE unsigned 26 x 8 multiplier. 26 bits take KV and 5E, the widest operands
// used whole; 8 bits take the coefficients of u (0..192) and G, and L (21 b), E (23 b) and 3 ZETA2_Q8 (12 b) are cut
// into 8-bit limbs. A pass: operands and their accumulation (tag) registered in step i, product (34 b) in i+1, added
// into the 58-bit signed accumulator in i+2:
//   acc = {0 | acc | -rhs'} +/- (prod << {0, 8, 16, 26}); besides, acc = |acc| and acc = 2 acc.
// The differences of the counts are not formed: the slopes are sums of counts times coefficients of u,
//   cl = c_lo (128 - u) + c_mid u                (u <= 128)   or   c_mid (256 - u) + c_hi (u - 128)
//   S  = 2 c_lo (192 - u) + 4 c_mid (u - 128) - 2 c_hi (u - 64)
//   KV = -4 n_lo (192 - u) - 8 n_mid (u - 128) + 4 n_hi (u - 64)
// (the equations above multiplied out), so each pass is a count (16 b, x1, x2, x4 or x8) times |coefficient|
// (<= 192, 8 b), its sign put back in the accumulation. The constant factors 2, 3, 4, 5, 8 are shifts and adds.
//   setup (start: the division's operands; C_DIV, 7 steps when u is not clamped; C_SET, 9 steps; C_SHL):
//     0-2   KV: 4 n_lo x |192 - u|, 8 n_mid x |u - 128|, 4 n_hi x |u - 64|     acc (steps 2-4)     = KV
//     5     KV <= 0: err. Else KV kept (26 b); KV x 3 ZETA2_Q8 [7:0], [11:8] (steps 5, 6)
//                                                                             acc (steps 7, 8)    = -3 ZETA2_Q8 KV
//     C_SHL acc doubled 2 k_trim + 7 - k_band times (0..19), then -rhs'/2^11 = max(acc, -2^46) kept; the first
//           trial asked (req, rcode = 8 or the override code)
//   a trial (C_REQ until counted, then C_EVAL, 22 steps, ph 1..22, on c_lo, c_mid, c_hi held by pll_seq):
//     1-2   cl: c x (128 - u or 256 - u), c x (u or u - 128)                 acc (steps 3, 4)    = cl
//     3-5   S:  the three passes above, on c_lo, c_mid, c_hi                  acc (steps 5-7)     = S, kept (27 b)
//     5     L = (acc >> 3) + (TDIV_Q8 << k_trim), kept (21 b)
//     6-8   L KV: KV x L [7:0], [15:8], [20:16]                               acc (steps 8-10)    = L KV
//     11    E = min(S - ((L KV) >> (k_band + 2)), 2^23 - 1), from a 28-bit difference (S - p with p >= 2^26 is
//           negative, no candidate); candidate if E > 0; E kept (23 b)
//     12-14 5 E^2: 5E x E [7:0], [15:8], [22:16]                              acc (steps 14-16)   = 5 E^2
//     17-18 G 5 E^2 - rhs': 5 E^2 [25:0], [48:26] x G (-rhs' the base)        acc (steps 19, 20)
//     21    above = E > 0 and acc >= 0; acc = |acc|, the metric
//     22    the trial written into its candidate (code, counts, E > 0, above, metric); b, and the next trial asked
//           (req), or C_PICK
//   C_PICK  the candidates compared (58 bits in two segments); the code and its counts registered; done.
// A trial: from the clk edge that takes counted, 22 edges to the next req, or 23 to done (through C_PICK). The setup:
// from the edge that takes start, 7 (the division, when u is not clamped) + 9 + (rsh + 1) edges to the first req,
// rsh = 2 k_trim + 7 - k_band (0..19): 25 with the reset values of CAL_CFG, at most 36. (pll_seq takes the last
// trial's count at vpre_hi one edge before pll_code takes counted and enters ACQUIRE one edge after done: 25 edges.)
// Every register-to-register path is one of: the multiplier between registers; a tag's mux, 29-bit carry-select add
// and select; a 28-bit difference and its saturation; a 26-bit 5E add; a 58-bit compare in two segments and the
// result's select; the start's 18-bit differences and compares.
module pll_code (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,        // one-cycle pulse: setup, then the search (taken in any state)
    input  logic        cancel,       // RESTART or RUN = 0 (design review K9): back to idle, no done, no result
    input  logic        ovr,          // CTRL.TRIM_OVR, taken with start: ovr_code alone, no search
    input  logic [3:0]  ovr_code,
    input  logic [15:0] n_lo, n_mid, n_hi,   // the chosen band's counts
    input  logic [3:0]  k_trim,       // 4..10
    input  logic [3:0]  k_band,       // 8..15
    input  logic [7:0]  g_q8,
    input  logic [7:0]  tdiv_q8,
    input  logic [9:0]  zeta2_q8,
    output logic        req,          // one-cycle pulse: count rcode at vpre_lo, vpre_mid, vpre_hi, then counted
    output logic [3:0]  rcode,        // the trial code (held until the next req)
    input  logic        counted,      // one-cycle pulse: c_lo, c_mid, c_hi are rcode's counts
    input  logic [15:0] c_lo, c_mid, c_hi,   // held by pll_seq from counted until the next req
    output logic        done,         // one-cycle pulse: the search ended
    output logic        err,          // with done: no code (setup error, or no candidate with E > 0; never ovr)
    output logic        u_ok,         // with done: the setup succeeded (u and the code's evaluation are known)
    output logic [3:0]  code,         // the code chosen, and its counts, E > 0 and above (written with done, and
                                      // held when the search ends in err)
    output logic [15:0] code_lo, code_mid, code_hi,
    output logic        code_pos, code_above,
    output logic [8:0]  u
);
  typedef enum logic [2:0] {C_IDLE, C_DIV, C_SET, C_SHL, C_REQ, C_EVAL, C_PICK} cstate_t;
  cstate_t    st;
  logic [4:0] ph;                  // step within C_DIV, C_SET or C_EVAL (1..22); C_SHL's count

  localparam int unsigned AW = 58; // accumulator: 5 G E^2 - rhs' in [-2^57, 2^57), rhs' = min(rhs, 2^57)
  localparam int unsigned SW = 29; // carry-select segment: two of them make AW
  localparam int unsigned NS = AW / SW;

  // The accumulator's add: two 29-bit segments, each summed for a carry in of 0 and of 1, the carry from below (ci
  // for the lower one) picks (a 58-bit carry chain does not fit 10 ns at the slow corner; a 29-bit one and a select
  // do: the quick synthesis check, syn/).
  function automatic logic [AW-1:0] add_cs(input logic [AW-1:0] x, input logic [AW-1:0] y, input logic ci);
    logic [SW:0]   s0, s1;
    logic          c;
    logic [AW-1:0] r;
    c = ci;
    r = '0;
    for (int k = 0; k < NS; k++) begin
      s0 = {1'b0, x[k*SW +: SW]} + {1'b0, y[k*SW +: SW]};
      s1 = (SW+1)'(({1'b0, x[k*SW +: SW], 1'b1} + {1'b0, y[k*SW +: SW], 1'b1}) >> 1);
      r[k*SW +: SW] = c ? s1[SW-1:0] : s0[SW-1:0];
      c = c ? s1[SW] : s0[SW];
    end
    return r;
  endfunction

  // x < y on 58 bits, as two segments compared side by side (the same reason).
  function automatic logic lt_cs(input logic [AW-1:0] x, input logic [AW-1:0] y);
    logic lt;
    lt = 1'b0;
    for (int k = 0; k < NS; k++)
      lt = (x[k*SW +: SW] < y[k*SW +: SW]) || ((x[k*SW +: SW] == y[k*SW +: SW]) && lt);
    return lt;
  endfunction

  // ---- Start: the half of the preset span that holds the target, and the division's operands there.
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

  // ---- The shared multiplier and the accumulator. Each pass carries its accumulation (tag) along with its
  // operands, so the accumulator's controls come from registers.
  typedef enum logic [1:0] {B_ZERO, B_ACC, B_RHS} base_t;
  typedef enum logic [1:0] {SH0, SH8, SH16, SH26} shift_t;
  typedef struct packed {
    logic   en;                    // the pass is accumulated
    base_t  base;                  // onto 0, acc or -rhs
    shift_t sh;                    // at this bit
    logic   neg;                   // subtracted
  } tag_t;
  localparam tag_t NO_PASS = '0;  // en 0, base B_ZERO, sh SH0, neg 0 (Icarus takes no named assignment pattern)

  logic [25:0]          op_a;
  logic [7:0]           op_b;
  tag_t                 op_tag, p_tag;
  logic [33:0]          prod;      // op_a * op_b of the step before
  logic signed [AW-1:0] acc;
  logic [33:0]          prod_c;
  assign prod_c = op_a * op_b;     // the module's one multiplier

  // Division (C_DIV): the remainder in acc[16:0], the divisor in op_a[15:0] (both idle then), one quotient bit a
  // cycle, shifted into u[6:0].
  logic        qb;
  logic [16:0] rem2, rem_n;        // 2 x remainder; the next remainder
  assign rem2  = {acc[15:0], 1'b0};
  assign qb    = (rem2 >= {1'b0, op_a[15:0]});
  assign rem_n = qb ? rem2 - {1'b0, op_a[15:0]} : rem2;

  // Coefficients from u. The slopes are sums of the three counts (x = n for KV, c for S) times these:
  //   S  = 2 c_lo (192 - u) + 4 c_mid (u - 128) - 2 c_hi (u - 64)   (= 256 d1 + dd (2u - 128))
  //   KV = -(4 n_lo (192 - u) + 8 n_mid (u - 128) - 4 n_hi (u - 64))  (= 256 dn1 + (dn2 - dn1)(2u - 128))
  //   cl = c_lo (128 - u) + c_mid u, or c_mid (256 - u) + c_hi (u - 128)
  logic       lower;               // u <= 128: the lo-mid half
  logic [7:0] cl_a, cl_b;          // 128 - u and u, or 256 - u and u - 128 (0..128)
  logic [7:0] w_lo, w_mid, w_hi;   // |192 - u|, |u - 128|, |u - 64| (0..192)
  logic       sg_lo, sg_mid, sg_hi;      // each term of S is subtracted (KV's: added)
  assign lower   = (u <= 9'd128);
  assign cl_a    = lower ? 8'(9'd128 - u) : 8'(9'd256 - u);
  assign cl_b    = lower ? u[7:0] : 8'(u - 9'd128);
  assign sg_lo   = (u > 9'd192);
  assign sg_mid  = (u < 9'd128);
  assign sg_hi   = (u >= 9'd64);
  assign w_lo    = sg_lo ? 8'(u - 9'd192) : 8'(9'd192 - u);
  assign w_mid   = sg_mid ? 8'(9'd128 - u) : 8'(u - 9'd128);
  assign w_hi    = sg_hi ? 8'(u - 9'd64) : 8'(9'd64 - u);

  // L = (cl >> 3) + (TDIV_Q8 << k_trim), cl in acc at step 5.
  logic [17:0] tdk;
  logic [20:0] el;
  assign tdk = 18'(tdiv_q8) << k_trim;
  assign el  = {1'b0, acc[22:3]} + {3'b0, tdk};

  // E at step 11: S - ((L KV) >> (k_band + 2)), L KV in acc[46:0]. Only a positive E is used (a candidate's),
  // saturated at 2^23 - 1 as sat24 does; |S| < 2^26, so a shifted product of 2^26 or more leaves E < 0.
  logic signed [26:0] s_q;
  logic [36:0]        p_sh;        // (L KV) >> (k_band + 2) < 2^37
  logic signed [27:0] e_s;
  logic               e_pos;
  logic [22:0]        e23;
  assign p_sh  = 37'(acc[46:0] >> ({1'b0, k_band} + 5'd2));
  assign e_s   = 28'(s_q) - $signed({2'b00, p_sh[25:0]});
  assign e_pos = !(|p_sh[36:26]) && !e_s[27] && (e_s != 28'sd0);
  assign e23   = (|e_s[26:23]) ? 23'h7FFFFF : e_s[22:0];

  // rhs: 3 ZETA2_Q8 KV << (2 k_trim + 18 - k_band), kept negated and without its 11 zero bits: -3 ZETA2_Q8 KV
  // doubled 2 k_trim + 7 - k_band times (0..19) in the accumulator (>= -2^57), then clamped at -2^46 (rhs' above).
  logic [11:0]        z3;
  logic [4:0]         rsh;
  logic signed [46:0] nrhs;        // -rhs' / 2^11
  assign z3  = {2'b00, zeta2_q8} + {1'b0, zeta2_q8, 1'b0};
  assign rsh = {k_trim, 1'b0} + 5'd7 - {1'b0, k_band};

  logic [25:0]  kv_q;
  logic [22:0]  h_q;               // L (21 b), then E (23 b): their limbs for the passes
  logic         ev_q;              // the trial's E > 0
  logic         ab_q;              // the trial is above: E > 0 and 5 G E^2 >= rhs'

  // ---- The search: b, the bit tried, and the two candidates (the last kept trial, lo; the last cleared, up).
  logic         ovr_q;             // override: ovr_code alone
  logic         setup_ok;          // the setup ended without error (u, KV and rhs' are known)
  logic         fifth;             // the trial is code 0 after four cleared bits: the lower candidate whatever
  logic [3:0]   sar_b, bitm;       // b, and the bit of the trial (0 after the four)
  logic         lo_ok, lo_pos, lo_ab, up_ok;   // a lower candidate; its E > 0; its above; an upper candidate
  logic [3:0]   lo_code, up_code;
  logic [15:0]  lo_c0, lo_c1, lo_c2, up_c0, up_c1, up_c2;
  logic [AW-1:0] lo_m, up_m;       // their metrics (<= 2^57)
  logic         to_lo, kept;       // step 22: the trial is the lower candidate; its bit is kept
  logic [3:0]   b_nx;              // b after the trial
  assign to_lo = ovr_q || fifth || !ab_q;
  assign kept  = !ovr_q && !fifth && !ab_q;
  assign b_nx  = kept ? rcode : sar_b;

  // The decision (C_PICK): of the candidates with E > 0 (an upper one always has it), the smaller metric, ties to the
  // lower code.
  logic pick_up;
  assign pick_up = up_ok && (!lo_pos || lt_cs(up_m, lo_m));

  // The accumulation of each step: sum = base +/- addend; a pass's (p_tag), |acc| (abs_q) or 2 acc (C_SHL).
  logic                 dbl_q, abs_q, acc_en, neg;   // dbl_q: C_SHL doubles acc this step; abs_q: acc = |acc|
  logic signed [AW-1:0] base, addend, sum;
  always_comb begin
    acc_en = p_tag.en || abs_q || dbl_q;
    neg    = abs_q ? acc[AW-1] : p_tag.neg;
    if (abs_q)
      base = '0;
    else if (dbl_q)
      base = acc;
    else
      case (p_tag.base)
        B_ZERO:  base = '0;
        B_RHS:   base = {nrhs, 11'd0};                           // -rhs'
        default: base = acc;
      endcase
    if (abs_q || dbl_q)
      addend = acc;
    else
      case (p_tag.sh)
        SH8:     addend = AW'({prod, 8'd0});
        SH16:    addend = AW'({prod, 16'd0});
        SH26:    addend = AW'({prod, 26'd0});
        default: addend = AW'(prod);
      endcase
    sum = add_cs(base, addend ^ {AW{neg}}, neg);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prod <= 34'd0; p_tag <= NO_PASS;
    end else begin
      prod    <= prod_c;
      p_tag   <= op_tag;
    end

  // One pass: operands and accumulation.
  task automatic issue(input logic [25:0] a, input logic [7:0] bv, input base_t bs, input shift_t sh,
                       input logic ng);
    op_a   <= a;
    op_b   <= bv;
    op_tag <= {1'b1, bs, sh, ng};   // {en, base, sh, neg}
  endtask

  // The setup ends: the first trial asked (MSB, or the override code), or, on an error, done with err (an override
  // goes on without evaluation: its code is counted and taken).
  task automatic setup_end(input logic ok);
    setup_ok <= ok;
    if (ok || ovr_q) begin
      rcode <= ovr_q ? rcode : 4'd8;
      req   <= 1'b1;
      st    <= C_REQ;
    end else begin
      err  <= 1'b1;
      done <= 1'b1;
      st   <= C_IDLE;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= C_IDLE; ph <= 5'd0; done <= 1'b0; err <= 1'b0; u_ok <= 1'b0; u <= 9'd128; rcode <= 4'd0; req <= 1'b0;
      code <= 4'd0; code_lo <= 16'd0; code_mid <= 16'd0; code_hi <= 16'd0; code_pos <= 1'b0; code_above <= 1'b0;
      op_a <= 26'd0; op_b <= 8'd0; op_tag <= NO_PASS; acc <= '0; s_q <= 27'sd0; h_q <= 23'd0; kv_q <= 26'd0;
      nrhs <= 47'sd0; ev_q <= 1'b0; ab_q <= 1'b0; abs_q <= 1'b0; dbl_q <= 1'b0;
      ovr_q <= 1'b0; setup_ok <= 1'b0; fifth <= 1'b0; sar_b <= 4'd0; bitm <= 4'd0;
      lo_ok <= 1'b0; lo_pos <= 1'b0; lo_ab <= 1'b0; up_ok <= 1'b0; lo_code <= 4'd0; up_code <= 4'd0;
      lo_c0 <= 16'd0; lo_c1 <= 16'd0; lo_c2 <= 16'd0; up_c0 <= 16'd0; up_c1 <= 16'd0; up_c2 <= 16'd0;
      lo_m <= '0; up_m <= '0;
    end else if (cancel) begin
      st <= C_IDLE; done <= 1'b0; req <= 1'b0; op_tag <= NO_PASS; abs_q <= 1'b0; dbl_q <= 1'b0;
    end else begin
      done   <= 1'b0;
      req    <= 1'b0;
      op_tag <= NO_PASS;
      abs_q  <= 1'b0;
      dbl_q  <= 1'b0;
      if (acc_en) acc <= sum;
      if (start) begin                               // a new search, whatever ran before
        ovr_q    <= ovr;
        rcode    <= ovr_code;                        // the override's trial (else 8 at the setup's end)
        err      <= 1'b0;
        u_ok     <= 1'b0;
        setup_ok <= 1'b0;
        fifth    <= 1'b0;
        sar_b    <= 4'd0;
        bitm     <= ovr ? 4'd0 : 4'd8;
        lo_ok    <= 1'b0;
        lo_pos   <= 1'b0;
        up_ok    <= 1'b0;
        ph       <= 5'd0;
        if (m1 <= 18'sd0 || m2 <= 18'sd0) begin      // no rising count across the presets: no slope
          setup_ok <= 1'b0;
          if (ovr) begin req <= 1'b1; st <= C_REQ; end
          else begin err <= 1'b1; done <= 1'b1; st <= C_IDLE; end
        end else if (num <= 18'sd0) begin            // (lo-mid half only: on the upper half num > 0)
          u  <= upper_c ? 9'd128 : 9'd0;
          st <= C_SET;
        end else if (num >= den) begin
          u  <= upper_c ? 9'd256 : 9'd128;
          st <= C_SET;
        end else begin
          acc  <= AW'(num);                          // 0 < num < den < 2^16
          op_a <= 26'(den[15:0]);
          u    <= {1'b0, upper_c, 7'd0};
          st   <= C_DIV;
        end
      end else
        case (st)
          C_DIV: begin                               // restoring division: one quotient bit a cycle
            acc <= AW'(rem_n);
            u   <= {u[8:7], u[5:0], qb};             // 128 upper + quotient
            ph  <= ph + 5'd1;
            if (ph == 5'd6) begin
              ph <= 5'd0;
              st <= C_SET;
            end
          end
          C_SET: begin
            ph <= ph + 5'd1;
            case (ph)
              5'd0: issue(26'({n_lo, 2'b00}), w_lo, B_ZERO, SH0, !sg_lo);           // -4 n_lo (192 - u)
              5'd1: issue(26'({n_mid, 3'b000}), w_mid, B_ACC, SH0, !sg_mid);        // -8 n_mid (u - 128)
              5'd2: issue(26'({n_hi, 2'b00}), w_hi, B_ACC, SH0, !sg_hi);            // +4 n_hi (u - 64)
              5'd5: begin                                                           // acc = KV
                kv_q <= acc[25:0];
                issue(acc[25:0], z3[7:0], B_ZERO, SH0, 1'b1);                       // -KV 3 ZETA2_Q8
                if (acc[AW-1] || acc == '0) begin    // the halves' slopes carried past 0.525 / 0.675 V crossed zero
                  op_tag <= NO_PASS;
                  setup_end(1'b0);
                end
              end
              5'd6: issue(op_a, {4'd0, z3[11:8]}, B_ACC, SH8, 1'b1);
              5'd8: begin
                ph    <= rsh;
                dbl_q <= (rsh != 5'd0);
                st    <= C_SHL;
              end
              default: ;
            endcase
          end
          C_SHL:                                     // acc = -3 ZETA2_Q8 KV, doubled ph times
            if (ph != 5'd0) begin
              ph    <= ph - 5'd1;
              dbl_q <= (ph != 5'd1);
            end else begin
              nrhs <= (!acc[AW-1] || &acc[AW-1:46]) ? acc[46:0] : {1'b1, 46'd0};   // max(acc, -2^46)
              setup_end(1'b1);
            end
          C_REQ:                                     // pll_seq counts rcode at the three presets
            if (counted) begin
              if (setup_ok) begin
                ph <= 5'd1;
                st <= C_EVAL;
              end else begin                         // an override after a setup error: counted, not evaluated
                lo_ok <= 1'b1; lo_pos <= 1'b0; lo_ab <= 1'b0; lo_code <= rcode;
                lo_c0 <= c_lo; lo_c1 <= c_mid; lo_c2 <= c_hi;
                st <= C_PICK;
              end
            end
          C_EVAL: begin
            ph <= ph + 5'd1;
            case (ph)
              5'd1:  issue(26'(lower ? c_lo : c_mid), cl_a, B_ZERO, SH0, 1'b0);    // cl
              5'd2:  issue(26'(lower ? c_mid : c_hi), cl_b, B_ACC, SH0, 1'b0);     // acc (4) = cl
              5'd3:  issue(26'({c_lo, 1'b0}), w_lo, B_ZERO, SH0, sg_lo);           // 2 c_lo (192 - u)
              5'd4:  issue(26'({c_mid, 2'b00}), w_mid, B_ACC, SH0, sg_mid);        // 4 c_mid (u - 128)
              5'd5: begin
                issue(26'({c_hi, 1'b0}), w_hi, B_ACC, SH0, sg_hi);                 // -2 c_hi (u - 64)
                h_q <= 23'(el);                                                     // L, from cl
              end
              5'd6:  issue(kv_q, h_q[7:0], B_ZERO, SH0, 1'b0);                      // L KV
              5'd7: begin
                issue(kv_q, h_q[15:8], B_ACC, SH8, 1'b0);
                s_q <= sum[26:0];                                                   // S
              end
              5'd8:  issue(kv_q, {3'd0, h_q[20:16]}, B_ACC, SH16, 1'b0);            // acc (step 10) = L KV
              5'd11: begin
                ev_q <= e_pos;
                h_q  <= e23;
              end
              5'd12: issue({1'b0, h_q, 2'b00} + {3'd0, h_q}, h_q[7:0], B_ZERO, SH0, 1'b0);  // 5E x E
              5'd13: issue(op_a, h_q[15:8], B_ACC, SH8, 1'b0);
              5'd14: issue(op_a, {1'b0, h_q[22:16]}, B_ACC, SH16, 1'b0);           // acc (step 16) = 5 E^2
              5'd17: issue(acc[25:0], g_q8, B_RHS, SH0, 1'b0);                      // G x 5 E^2 - rhs'
              5'd18: issue({3'd0, acc[48:26]}, g_q8, B_ACC, SH26, 1'b0);            // acc (step 20)
              5'd20: abs_q <= 1'b1;                                                 // acc = |acc| in step 21
              5'd21: ab_q <= ev_q && !acc[AW-1];                                    // above
              5'd22: begin                                                          // acc = the metric
                if (to_lo) begin
                  lo_ok <= 1'b1; lo_pos <= ev_q; lo_ab <= ab_q; lo_code <= rcode; lo_m <= acc;
                  lo_c0 <= c_lo; lo_c1 <= c_mid; lo_c2 <= c_hi;
                end else begin
                  up_ok <= 1'b1; up_code <= rcode; up_m <= acc;
                  up_c0 <= c_lo; up_c1 <= c_mid; up_c2 <= c_hi;
                end
                sar_b <= b_nx;
                bitm  <= bitm >> 1;
                ph    <= 5'd0;
                if (bitm > 4'd1) begin                // the next bit
                  rcode <= b_nx | (bitm >> 1);
                  req   <= 1'b1;
                  st    <= C_REQ;
                end else if (bitm == 4'd1 && !lo_ok && !kept) begin   // no bit kept: code 0, the fifth trial
                  rcode <= 4'd0;
                  fifth <= 1'b1;
                  req   <= 1'b1;
                  st    <= C_REQ;
                end else
                  st <= C_PICK;                      // after the fourth (or fifth) trial, or the override's
              end
              default: ;
            endcase
          end
          C_PICK: begin                              // the result is written only when there is one
            if (ovr_q || pick_up || lo_pos) begin
              code       <= pick_up ? up_code : lo_code;
              code_lo    <= pick_up ? up_c0 : lo_c0;
              code_mid   <= pick_up ? up_c1 : lo_c1;
              code_hi    <= pick_up ? up_c2 : lo_c2;
              code_pos   <= pick_up || lo_pos;
              code_above <= pick_up || lo_ab;
            end
            err        <= !ovr_q && !pick_up && !lo_pos;   // no candidate with E > 0
            u_ok       <= setup_ok;
            done       <= 1'b1;
            st         <= C_IDLE;
          end
          default: st <= C_IDLE;
        endcase
    end
endmodule
