// APB3 slave of pll_ctrl: 16-bit registers at word addresses (paddr[1:0] = 0), no wait states (pready = 1).
// A reserved or unaligned address answers pslverr = 1 with prdata = 0, and a write there changes nothing.
// The map is doc/registers.md.
module pll_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel, penable, pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready, pslverr,
    // CTRL
    output logic        run, auto_en, band_ovr, trim_ovr, restart,
    output logic [3:0]  band_ovr_val, trim_ovr_val,
    // configuration
    output logic [3:0]  k_trim, k_band, k_lock, lock_tol,
    output logic [7:0]  wait_n, lock_n, g_q8, tdiv_q8,
    output logic [3:0]  lol_n,
    output logic [9:0]  zeta2_q8,
    output logic [15:0] bias_wait, acq_timeout,
    // status and results
    input  logic [3:0]  state,
    input  logic        locked, cal_done, err, near_band,
    input  logic [2:0]  err_cause,
    input  logic        lol_set, wd_clk_set, wd_fb_set,
    input  logic [3:0]  band_q, code_q,
    input  logic        code_pos, code_above,   // the code chosen by the trim: its Kd_eff > 0; its zeta >= target
    input  logic [15:0] tclo, tcmid, tchi,      // its trim counts at vpre_lo, vpre_mid, vpre_hi (pll_code)
    input  logic [15:0] nlo_q, nmid_q, nhi_q, lock_time,
    input  logic [8:0]  u_q,            // u of the last trim whose setup succeeded (pll_seq; 0 before the first)
    output logic        lol_q
);
  localparam logic [15:0] ID = 16'h5702;   // Woolatch controller, version 2 (the trim by successive approximation)

  // 0x10 and 0x14 (KD_INDEX and KD_TABLE in version 1, the 48-count table) are reserved
  localparam logic [5:0] A_CTRL = 6'h00, A_STATUS = 6'h01, A_BAND = 6'h02, A_TRIM = 6'h03, A_KVCO = 6'h06,
                         A_NLO = 6'h07, A_NHI = 6'h08, A_LOCK_CFG = 6'h09, A_CAL_CFG = 6'h0A, A_LOOP_CFG = 6'h0B,
                         A_ZETA_CFG = 6'h0C, A_TIME_CFG = 6'h0D, A_LOCK_TIME = 6'h0E, A_ID = 6'h0F, A_ULOCK = 6'h10,
                         A_NMID = 6'h11, A_TRIM_CLO = 6'h12, A_TRIM_CMID = 6'h13, A_TRIM_CHI = 6'h14;

  logic [5:0] idx;
  logic       aligned, known, wr;
  assign idx     = paddr[7:2];
  assign aligned = (paddr[1:0] == 2'b00);
  assign known   = aligned && (idx <= A_TRIM_CHI) && (idx != 6'h04) && (idx != 6'h05);
  assign wr      = psel && penable && pwrite && known;
  assign pready  = 1'b1;
  assign pslverr = psel && penable && !known;

  logic [7:0] bias_wait16, acq_timeout256;
  logic [3:0] wait16;
  logic       wd_clk_q, wd_fb_q;
  assign bias_wait   = {4'd0, bias_wait16, 4'd0};
  assign acq_timeout = {acq_timeout256, 8'd0};
  assign wait_n      = {wait16, 4'd0};

  function automatic logic [3:0] clamp4(input logic [3:0] v, input logic [3:0] lo, input logic [3:0] hi);
    if (v < lo)      clamp4 = lo;
    else if (v > hi) clamp4 = hi;
    else             clamp4 = v;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run <= 1'b1; auto_en <= 1'b1; band_ovr <= 1'b0; trim_ovr <= 1'b0; restart <= 1'b0;
      band_ovr_val <= 4'd0; trim_ovr_val <= 4'd0;
      lock_n <= 8'd128; lol_n <= 4'd8; k_lock <= 4'd12;
      k_trim <= 4'd8; k_band <= 4'd15; lock_tol <= 4'd1; wait16 <= 4'd4;
      g_q8 <= 8'd170; tdiv_q8 <= 8'd51; zeta2_q8 <= 10'd154;
      bias_wait16 <= 8'd64; acq_timeout256 <= 8'd16;
      lol_q <= 1'b0; wd_clk_q <= 1'b0; wd_fb_q <= 1'b0;
    end else begin
      restart <= 1'b0;
      // sticky status bits: set by the sequencer, cleared by writing 1 (a set wins over a clear)
      if (wr && idx == A_STATUS) begin
        if (pwdata[5])  lol_q    <= 1'b0;
        if (pwdata[12]) wd_clk_q <= 1'b0;
        if (pwdata[13]) wd_fb_q  <= 1'b0;
      end
      if (lol_set)    lol_q    <= 1'b1;
      if (wd_clk_set) wd_clk_q <= 1'b1;
      if (wd_fb_set)  wd_fb_q  <= 1'b1;
      if (wr)
        case (idx)
          A_CTRL: begin
            run <= pwdata[0]; auto_en <= pwdata[1]; band_ovr <= pwdata[2]; trim_ovr <= pwdata[3];
            restart <= pwdata[4];
          end
          A_BAND:     band_ovr_val <= pwdata[11:8];
          A_TRIM:     trim_ovr_val <= pwdata[11:8];
          A_LOCK_CFG: begin
            lock_n <= (pwdata[7:0] == 8'd0) ? 8'd1 : pwdata[7:0];
            lol_n  <= (pwdata[11:8] == 4'd0) ? 4'd1 : pwdata[11:8];
            k_lock <= clamp4(pwdata[15:12], 4'd6, 4'd15);
          end
          A_CAL_CFG: begin
            k_trim <= clamp4(pwdata[3:0], 4'd4, 4'd10);
            k_band <= clamp4(pwdata[7:4], 4'd8, 4'd15);
            lock_tol <= pwdata[11:8];
            wait16 <= (pwdata[15:12] == 4'd0) ? 4'd1 : pwdata[15:12];
          end
          A_LOOP_CFG: begin g_q8 <= pwdata[7:0]; tdiv_q8 <= pwdata[15:8]; end
          A_ZETA_CFG: zeta2_q8 <= pwdata[9:0];
          A_TIME_CFG: begin                      // 0 is taken as 1, as LOCK_N and WAIT: no zero-length wait
            bias_wait16    <= (pwdata[7:0] == 8'd0) ? 8'd1 : pwdata[7:0];
            acq_timeout256 <= (pwdata[15:8] == 8'd0) ? 8'd1 : pwdata[15:8];
          end
          default: ;
        endcase
    end

  always_comb begin
    prdata = 16'd0;
    if (psel && known)
      case (idx)
        A_CTRL:      prdata = {11'd0, 1'b0, trim_ovr, band_ovr, auto_en, run};
        A_STATUS:    prdata = {2'd0, wd_fb_q, wd_clk_q, near_band, err_cause, err, cal_done, lol_q, locked, state};
        A_BAND:      prdata = {4'd0, band_ovr_val, 4'd0, band_q};
        A_TRIM:      prdata = {4'd0, trim_ovr_val, 2'd0, code_above, code_pos, code_q};
        A_KVCO:      prdata = nhi_q - nlo_q;
        A_NLO:       prdata = nlo_q;
        A_NHI:       prdata = nhi_q;
        A_LOCK_CFG:  prdata = {k_lock, lol_n, lock_n};
        A_CAL_CFG:   prdata = {wait16, lock_tol, k_band, k_trim};
        A_LOOP_CFG:  prdata = {tdiv_q8, g_q8};
        A_ZETA_CFG:  prdata = {6'd0, zeta2_q8};
        A_TIME_CFG:  prdata = {acq_timeout256, bias_wait16};
        A_LOCK_TIME: prdata = lock_time;
        A_ID:        prdata = ID;
        A_ULOCK:     prdata = {7'd0, u_q};
        A_NMID:      prdata = nmid_q;
        A_TRIM_CLO:  prdata = tclo;
        A_TRIM_CMID: prdata = tcmid;
        A_TRIM_CHI:  prdata = tchi;
        default:     prdata = 16'd0;
      endcase
  end
endmodule
