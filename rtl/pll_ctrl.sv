// pll_ctrl: Woolatch's controller (Woolatch architecture, Logic). clk = fref/2 = 100 MHz; asynchronous active-low
// reset into the safe outputs (hold = 1, ring = 0, pd = 1, locked = 0); APB3 registers (doc/registers.md).
// fb_cnt and near_in are asynchronous: fb_cnt is counted in its own domain (pll_fb_dom) and brought into clk as a
// Gray count (pll_sync). When clk stops, the fb domain forces hold = 1, locked = 0 and lol = 1 (design review R9).
module pll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        fb_cnt,
    input  logic        near_in,    // the detector's near (asynchronous); `near` trips Verilator's SYMRSVDWORD
    output logic        pd,
    output logic [3:0]  b,
    output logic [3:0]  t,
    output logic [1:0]  vsel,
    output logic        hold,
    output logic        ring,
    output logic        locked,
    output logic        lol
);
  logic [3:0]  gray, delta;
  logic        clk_dead, clk_dead_s, fb_dead, near_s, hb;

  pll_fb_dom u_fb (.fb_cnt, .rst_n, .hb, .gray, .clk_dead);
  pll_sync u_sync (.clk, .rst_n, .gray, .near_in, .clk_dead, .delta, .fb_dead, .near_s, .clk_dead_s, .hb);

  logic        run, auto_en, band_ovr, trim_ovr, restart;
  logic [3:0]  band_ovr_val, trim_ovr_val, k_trim, k_band, k_lock, lock_tol, lol_n;
  logic [7:0]  wait_n, lock_n, g_q8, tdiv_q8;
  logic [9:0]  zeta2_q8;
  logic [15:0] bias_wait, acq_timeout;

  logic        m_start, m_trim, m_done, m_zero, m_sat, m_counting;
  logic [15:0] m_count;
  logic        c_start, c_req, c_counted, c_done, c_err, c_u_ok, c_pos, c_above;
  logic [3:0]  c_code, c_rcode;
  logic [8:0]  c_u, u_q;
  logic [15:0] cur_clo, cur_cmid, cur_chi, c_clo, c_cmid, c_chi;

  logic [3:0]  state, band_q, code_q;
  logic        cal_done, err, near_band, lol_set, wd_clk_set, wd_fb_set, lol_q;
  logic [2:0]  err_cause;
  logic [15:0] nlo_q, nmid_q, nhi_q, lock_time;
  logic        hold_q, locked_q;

  pll_regs u_regs (
      .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
      .run, .auto_en, .band_ovr, .trim_ovr, .restart, .band_ovr_val, .trim_ovr_val,
      .k_trim, .k_band, .k_lock, .lock_tol, .wait_n, .lock_n, .g_q8, .tdiv_q8, .lol_n, .zeta2_q8,
      .bias_wait, .acq_timeout,
      .state, .locked(locked_q), .cal_done, .err, .near_band, .err_cause, .lol_set, .wd_clk_set, .wd_fb_set,
      .band_q, .code_q, .code_pos(c_pos), .code_above(c_above), .tclo(c_clo), .tcmid(c_cmid), .tchi(c_chi),
      .nlo_q, .nmid_q, .nhi_q, .lock_time, .u_q, .lol_q);

  // RESTART or RUN = 0 aborts the count and the arithmetic in progress in the same cycle as the sequencer leaves
  // its state, so that neither finishes into the next calibration (design review K9).
  logic        abort;
  assign abort = restart | ~run;

  pll_meas u_meas (
      .clk, .rst_n, .start(m_start), .cancel(abort), .trim(m_trim), .k_trim, .k_band, .wait_n, .delta, .fb_dead,
      .done(m_done), .count(m_count), .zero(m_zero), .sat(m_sat), .counting(m_counting));

  // the trim: pll_code asks for each trial code (c_req, c_rcode), pll_seq counts it and hands over its counts
  // (c_counted, cur_*); pll_code keeps the chosen code's counts (c_clo, c_cmid, c_chi) for the registers
  pll_code u_code (
      .clk, .rst_n, .start(c_start), .cancel(abort), .ovr(trim_ovr), .ovr_code(trim_ovr_val),
      .n_lo(nlo_q), .n_mid(nmid_q), .n_hi(nhi_q), .k_trim, .k_band, .g_q8, .tdiv_q8, .zeta2_q8,
      .req(c_req), .rcode(c_rcode), .counted(c_counted), .c_lo(cur_clo), .c_mid(cur_cmid), .c_hi(cur_chi),
      .done(c_done), .err(c_err), .u_ok(c_u_ok), .code(c_code), .code_lo(c_clo), .code_mid(c_cmid),
      .code_hi(c_chi), .code_pos(c_pos), .code_above(c_above), .u(c_u));

  pll_seq u_seq (
      .clk, .rst_n, .run, .auto_en, .band_ovr, .restart, .band_ovr_val,
      .k_band, .k_lock, .lock_tol, .wait_n, .lock_n, .lol_n, .bias_wait, .acq_timeout,
      .delta, .fb_dead, .near_s, .clk_dead_s,
      .m_start, .m_trim, .m_done, .m_zero, .m_sat, .m_count, .m_counting,
      .c_start, .c_req, .c_rcode, .c_counted, .cur_clo, .cur_cmid, .cur_chi, .c_done, .c_err, .c_u_ok, .c_code,
      .c_u, .u_q,
      .state, .cal_done, .err, .near_band, .err_cause, .band_q, .code_q, .nlo_q, .nmid_q, .nhi_q, .lock_time,
      .lol_set, .wd_clk_set, .wd_fb_set,
      .pd, .hold(hold_q), .ring, .locked(locked_q), .b, .t, .vsel);

  // clk stopped: the fb domain's flag overrides the (frozen) clk domain's outputs.
  assign hold   = hold_q | clk_dead;
  assign locked = locked_q & ~clk_dead;
  assign lol    = lol_q | clk_dead;
endmodule
