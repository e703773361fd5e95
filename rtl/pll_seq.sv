// Sequencer of pll_ctrl: RESET -> BIAS -> BAND -> TRIM -> ACQUIRE -> LOCKED, and ERROR.
// Timings in clk cycles (clk = fref/2 = 100 MHz), register fields in doc/registers.md:
//   BIAS     pd = 0, hold = 1 for BIAS_WAIT (reset 1024: 10.24 us for the bandgap and the presets).
//   BAND     ring = 0, hold = 1; the search of model/rule.py band_search, each band counted at vpre_lo then
//            vpre_hi, each count after WAIT cycles over 2^K_BAND cycles; the band chosen is then counted once more
//            at vpre_mid (one more window), for the curve's two halves that pll_code takes Kvco and the lock voltage
//            from (design review K6). A zero count, a saturated count at vpre_mid, or no band bracketing or near the
//            target: ERROR. Band 0 is the fastest.
//   TRIM     on the chosen band (b = BAND), hold = 1: the trim by successive approximation of model/rule.py
//            trim_search (design review D9, K10), run by pll_code: its setup from the band's three counts (an error:
//            ERROR, cause 3), then each trial code it asks for (about five: four on the code bits, a fifth when no
//            bit is kept): ring = 0 for RING_OPEN = 8 cycles with the new code (the line's input held static, second
//            review case 3), ring = 1, then at vpre_lo, vpre_mid, vpre_hi: WAIT cycles (reset 64, 640 ns: longer
//            than the ring's 15-19 ns start timer, the slowest line and the preset's settling), then clk counted
//            over 2^K_TRIM prescaled ring periods (pll_meas; a zero or saturated count: ERROR), and pll_code
//            evaluates the code (22 cycles to its next request, 23 to its decision after the last trial). The last
//            two trials decide; no candidate with Kd_eff > 0: ERROR, cause 3. ring = 0 during pll_code's setup
//            (25 cycles at the reset values, at most 36). With CTRL.TRIM_OVR the override code alone is counted,
//            evaluated (not after a setup error, which then is no ERROR) and taken whatever its E. 230-350 us on
//            the logic bench's plants (four or five trials, 12-15 counts), where counting all 16 codes took 1.4 ms.
//   ACQUIRE  b, t and the preset nearest the expected lock voltage applied with hold = 1 for WAIT cycles, then
//            hold = 0; near (synchronised) on LOCK_N cycles in a row: LOCKED. ACQ_TIMEOUT cycles without it: lol,
//            and with CTRL.AUTO one more band search and trim; a second timeout in a row (or one without AUTO): ERROR.
//   LOCKED   locked = 1. near missing on LOL_N cycles in a row, or an fb_cnt count over 2^K_LOCK cycles off its
//            2^(K_LOCK-3) by more than LOCK_TOL: lol. In ACQUIRE and LOCKED, fb_cnt stopped (64 cycles without an
//            edge) or clk stopped (seen by the fb domain): lol, with hold = 1.
//   After lol in LOCKED: with CTRL.AUTO, BAND again and then TRIM again (the band may change, and the code depends
//   on it); without it, ACQUIRE again (LOCK_TIME then counts from that acquisition's start), or ERROR when a clock
//   stopped. ERROR keeps hold = 1 until CTRL.RESTART or CTRL.RUN = 0.
//   LOCK_TIME counts from the end of the calibration's last count (the last trial code's count at vpre_hi), through
//   that code's evaluation and the decision, ACQUIRE's WAIT and the acquisition, to LOCKED. The loop cannot start
//   before the code is chosen, and the trim's counts (12-15 of them, each 2^(K_TRIM+3) x Tring x fref, 1200-3900
//   cycles at the reset values) take 230-350 us with the loop held: LOCK_TIME does not hold them, nor the band search
//   before them (before this order, it counted from the end of the band search through CODE's 332 cycles).
//   From the clk edge that takes the last trial's last count to the edge that enters ACQUIRE: 25 edges (pll_code's
//   evaluation of that code, its decision, this sequencer's step); the preset reaches the pins one edge later (26),
//   and hold = 0 WAIT + 2 edges after ACQUIRE begins (91 at the reset WAIT of 64). With TRIM_OVR after a setup error
//   the code is not evaluated: 3 edges to ACQUIRE. The logic bench prints and checks these (decide_clks).
//   RESTART or RUN = 0 in any state: pll_ctrl cancels pll_meas and pll_code in the same cycle (design review K9), and
//   no count is kept in it (the sequencer obeys RUN and RESTART before anything else).
//   WD_FB: fb_dead sets it only where fb_cnt must run (design review K12): while pll_meas counts (a trim count
//   waiting for its first edge or running, a band count running) and in ACQUIRE and LOCKED once hold = 0. Elsewhere
//   fb_cnt is stopped on purpose (pd = 1 in RESET, ring = 0 while pll_code sets up and between trial codes) or not
//   looked at.
module pll_seq (
    input  logic        clk,
    input  logic        rst_n,
    // control (pll_regs)
    input  logic        run, auto_en, band_ovr, restart,   // (CTRL.TRIM_OVR goes to pll_code)
    input  logic [3:0]  band_ovr_val,
    input  logic [3:0]  k_band, k_lock, lock_tol,
    input  logic [7:0]  wait_n, lock_n,
    input  logic [3:0]  lol_n,
    input  logic [15:0] bias_wait, acq_timeout,
    // synchronised inputs (pll_sync)
    input  logic [3:0]  delta,
    input  logic        fb_dead, near_s, clk_dead_s,
    // counts (pll_meas)
    output logic        m_start, m_trim,
    input  logic        m_done, m_zero, m_sat,
    input  logic [15:0] m_count,
    input  logic        m_counting,     // pll_meas is counting fb_cnt: the fb_cnt watchdog armed
    // the trim (pll_code)
    output logic        c_start,        // setup and search, on the band's counts nlo_q, nmid_q, nhi_q
    input  logic        c_req,          // count c_rcode at the three presets ...
    input  logic [3:0]  c_rcode,
    output logic        c_counted,      // ... done: its counts in cur_clo, cur_cmid, cur_chi
    output logic [15:0] cur_clo, cur_cmid, cur_chi,
    input  logic        c_done, c_err, c_u_ok,
    input  logic [3:0]  c_code,
    input  logic [8:0]  c_u,
    output logic [8:0]  u_q,            // u of the last trim whose setup succeeded, for ULOCK (0 until the first)
    // state and results
    output logic [3:0]  state,
    output logic        cal_done, err, near_band,
    output logic [2:0]  err_cause,
    output logic [3:0]  band_q, code_q,
    output logic [15:0] nlo_q, nmid_q, nhi_q, lock_time,
    output logic        lol_set, wd_clk_set, wd_fb_set,   // one-cycle pulses to STATUS
    // outputs to the analog blocks (registered)
    output logic        pd, hold, ring, locked,
    output logic [3:0]  b, t,
    output logic [1:0]  vsel
);
  // STATE 4 is not used (it was CODE, the code arithmetic after the table's 48 counts; now inside TRIM): the other
  // states keep their numbers
  localparam logic [3:0] S_RESET = 4'd0, S_BIAS = 4'd1, S_TRIM = 4'd2, S_BAND = 4'd3,
                         S_ACQUIRE = 4'd5, S_LOCKED = 4'd6, S_ERROR = 4'd7;
  // sub-steps: P_NEXT, P_PICK and P_DECIDE are BAND's, P_EVAL and P_SETUP TRIM's, P_PRESET and P_RUN ACQUIRE's
  localparam logic [2:0] P_OPEN = 3'd0, P_START = 3'd1, P_WAIT = 3'd2, P_NEXT = 3'd3, P_DECIDE = 3'd4,
                         P_PRESET = 3'd5, P_RUN = 3'd6, P_PICK = 3'd7;
  localparam logic [2:0] P_EVAL = 3'd3, P_SETUP = 3'd4;   // in TRIM: waiting for pll_code (ring = 1 / 0)
  localparam logic [2:0] E_NO_BAND = 3'd1, E_ZERO = 3'd2, E_NO_CODE = 3'd3, E_SAT = 3'd4, E_FB_STOP = 3'd5,
                         E_CLK_STOP = 3'd6, E_NO_LOCK = 3'd7;
  localparam logic [15:0] RING_OPEN = 16'd8;

  logic [3:0]  st;
  logic [2:0]  sub;
  logic [15:0] cnt;
  logic [3:0]  code_i;           // the trial code being counted (t in TRIM)
  logic [1:0]  preset_i;
  // band search
  logic [1:0]  phase;            // 0 successive approximation, 1 the pair's other band, 2 override band
  logic [3:0]  sar_b, bitm, trial;
  logic        bp;               // 0 counting at vpre_lo, 1 at vpre_hi
  logic        bm;               // counting the band chosen at vpre_mid
  logic [15:0] cur_lo, cur_hi, last_lo, last_hi;
  logic [3:0]  last_band;
  // the pair to decide on, written in order in P_NEXT (A the lower band index, B = A + 1 when measured), so that the
  // decision starts from registers (the quick synthesis check, syn/)
  logic [3:0]  pa_band, pb_band;
  logic [15:0] pa_lo, pa_hi, pb_lo, pb_hi;
  logic        pb_ok;
  // lock
  logic [1:0]  acq_vsel;
  logic        retry;            // an acquisition timed out and the band was searched again
  logic [7:0]  run_cnt;
  logic [3:0]  miss;
  logic [15:0] acq_cnt, lt_cnt, win_cyc;
  logic [16:0] win_edges, win_edges_nx;

  assign state = st;

  logic [15:0] t_band;
  logic [16:0] t2;
  assign t_band = 16'd1 << (k_band - 4'd3);
  assign t2     = {t_band, 1'b0};

  // ---- band decision on the pair (A = the lower band index, B = A + 1 when measured)
  logic [3:0]  a_band, b_band, pick_band;
  logic [15:0] a_lo, a_hi, b_lo, b_hi, pick_lo, pick_hi;
  logic        b_ok, br_a, br_b, near_a, near_b, pick_near_ok;
  logic [16:0] cen_a, cen_b, dist_a, dist_b;
  logic [1:0]  verdict;          // 0 ok, 1 near, 2 error
  // the decision registered in P_PICK, acted on in P_DECIDE (the pick and what follows from it are too deep for one
  // 10 ns cycle at the slow corner: the quick synthesis check, syn/)
  logic [3:0]  pk_band;
  logic [15:0] pk_lo, pk_hi;
  logic [1:0]  pk_verdict;
  always_comb begin
    a_band = pa_band; a_lo = pa_lo; a_hi = pa_hi;
    b_band = pb_band; b_lo = pb_lo; b_hi = pb_hi;
    b_ok   = pb_ok;
    br_a   = (a_lo <= t_band) && (t_band <= a_hi);
    br_b   = b_ok && (b_lo <= t_band) && (t_band <= b_hi);
    cen_a  = ({1'b0, a_lo} + {1'b0, a_hi} >= t2) ? {1'b0, a_lo} + {1'b0, a_hi} - t2 : t2 - {1'b0, a_lo} - {1'b0, a_hi};
    cen_b  = ({1'b0, b_lo} + {1'b0, b_hi} >= t2) ? {1'b0, b_lo} + {1'b0, b_hi} - t2 : t2 - {1'b0, b_lo} - {1'b0, b_hi};
    dist_a = (t_band < a_lo) ? {1'b0, a_lo - t_band} : (t_band > a_hi) ? {1'b0, t_band - a_hi} : 17'd0;
    dist_b = (t_band < b_lo) ? {1'b0, b_lo - t_band} : (t_band > b_hi) ? {1'b0, t_band - b_hi} : 17'd0;
    // near: within a third of the band's span of the target, each side's own test beside the other (one compare
    // deep, not after the pick: the quick synthesis check, syn/)
    near_a = (a_hi > a_lo) && (19'(dist_a) * 19'd3 <= 19'(a_hi - a_lo));
    near_b = (b_hi > b_lo) && (19'(dist_b) * 19'd3 <= 19'(b_hi - b_lo));
    verdict      = 2'd0;
    pick_near_ok = 1'b1;
    pick_band    = a_band;
    pick_lo      = a_lo;
    pick_hi      = a_hi;
    if (br_a && br_b) begin
      if (cen_b < cen_a) begin pick_band = b_band; pick_lo = b_lo; pick_hi = b_hi; end
      else               begin pick_band = a_band; pick_lo = a_lo; pick_hi = a_hi; end
    end else if (br_a) begin
      pick_band = a_band; pick_lo = a_lo; pick_hi = a_hi;
    end else if (br_b) begin
      pick_band = b_band; pick_lo = b_lo; pick_hi = b_hi;
    end else begin
      if (b_ok && dist_b < dist_a) begin pick_band = b_band; pick_lo = b_lo; pick_hi = b_hi; end
      else                         begin pick_band = a_band; pick_lo = a_lo; pick_hi = a_hi; end
      pick_near_ok = (b_ok && dist_b < dist_a) ? near_b : near_a;
      verdict = pick_near_ok ? 2'd1 : 2'd2;
    end
  end

  logic [16:0] sum_cur;
  logic [3:0]  sar_nx, bitm_nx;
  assign sum_cur = {1'b0, cur_lo} + {1'b0, cur_hi};
  assign sar_nx  = (sum_cur >= t2) ? trial : sar_b;
  assign bitm_nx = bitm >> 1;

  // lock monitor window
  logic [15:0] win_last;
  logic [16:0] win_expect, win_off;
  assign win_edges_nx = win_edges + {13'd0, delta};
  assign win_last     = 16'((17'd1 << k_lock) - 17'd1);
  assign win_expect   = 17'd1 << (k_lock - 4'd3);
  assign win_off      = (win_edges_nx >= win_expect) ? win_edges_nx - win_expect : win_expect - win_edges_nx;

  assign m_trim = (st == S_TRIM);

  // the fb_cnt watchdog armed where fb_cnt must run (design review K12)
  logic fb_armed;
  assign fb_armed = m_counting || ((st == S_ACQUIRE || st == S_LOCKED) && sub == P_RUN);

  task automatic start_band();
    st        <= S_BAND;
    sub       <= P_START;
    sar_b     <= 4'd0;
    bitm      <= 4'd8;
    trial     <= band_ovr ? band_ovr_val : 4'd8;
    phase     <= band_ovr ? 2'd2 : 2'd0;
    bp        <= 1'b0;
    bm        <= 1'b0;
    pb_ok     <= 1'b0;
    near_band <= 1'b0;
  endtask

  task automatic fail(input logic [2:0] cause);
    st        <= S_ERROR;
    sub       <= P_OPEN;
    err       <= 1'b1;
    err_cause <= cause;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= S_RESET; sub <= P_OPEN; cnt <= 16'd0; code_i <= 4'd0; preset_i <= 2'd0;
      phase <= 2'd0; sar_b <= 4'd0; bitm <= 4'd8; trial <= 4'd0; bp <= 1'b0; bm <= 1'b0;
      cur_lo <= 16'd0; cur_hi <= 16'd0; last_lo <= 16'd0; last_hi <= 16'd0;
      last_band <= 4'd0; pa_band <= 4'd0; pb_band <= 4'd0; pa_lo <= 16'd0; pa_hi <= 16'd0; pb_lo <= 16'd0;
      pb_hi <= 16'd0; pb_ok <= 1'b0;
      pk_band <= 4'd0; pk_lo <= 16'd0; pk_hi <= 16'd0; pk_verdict <= 2'd0;
      acq_vsel <= 2'b01; retry <= 1'b0; run_cnt <= 8'd0; miss <= 4'd0; acq_cnt <= 16'd0; lt_cnt <= 16'd0;
      win_cyc <= 16'd0; win_edges <= 17'd0;
      cal_done <= 1'b0; err <= 1'b0; near_band <= 1'b0; err_cause <= 3'd0; u_q <= 9'd0;
      band_q <= 4'd0; code_q <= 4'd0; nlo_q <= 16'd0; nmid_q <= 16'd0; nhi_q <= 16'd0; lock_time <= 16'd0;
      m_start <= 1'b0; c_start <= 1'b0; c_counted <= 1'b0; lol_set <= 1'b0; wd_clk_set <= 1'b0; wd_fb_set <= 1'b0;
      cur_clo <= 16'd0; cur_cmid <= 16'd0; cur_chi <= 16'd0;
    end else begin
      m_start    <= 1'b0;
      c_start    <= 1'b0;
      c_counted  <= 1'b0;
      lol_set    <= 1'b0;
      wd_clk_set <= clk_dead_s;
      wd_fb_set  <= fb_dead && fb_armed;
      if (!run) begin
        st <= S_RESET;
        sub <= P_OPEN;
      end else if (restart || st == S_RESET) begin
        st <= S_BIAS; sub <= P_OPEN; cnt <= 16'd0;
        cal_done <= 1'b0; err <= 1'b0; err_cause <= 3'd0; near_band <= 1'b0; retry <= 1'b0;
      end else begin
        case (st)
          S_BIAS: begin
            cnt <= cnt + 16'd1;
            if (cnt >= bias_wait) start_band();
          end
          S_TRIM: begin
            if (lt_cnt != 16'hFFFF) lt_cnt <= lt_cnt + 16'd1;
            case (sub)
              P_SETUP, P_EVAL:                         // pll_code: its setup, or a trial code's evaluation
                if (c_done) begin                      // the search ended
                  if (c_err) fail(E_NO_CODE);
                  else begin
                    code_q   <= c_code;
                    if (c_u_ok) u_q <= c_u;
                    acq_vsel <= !c_u_ok ? 2'b01 : (c_u < 9'd64) ? 2'b00 : (c_u > 9'd192) ? 2'b10 : 2'b01;
                    cal_done <= 1'b1;
                    st <= S_ACQUIRE; sub <= P_PRESET; cnt <= 16'd0;
                  end
                end else if (c_req) begin              // the next trial code
                  code_i <= c_rcode; sub <= P_OPEN; cnt <= 16'd0;
                end
              P_OPEN: begin                            // ring = 0 with the new code: the line's input held
                cnt <= cnt + 16'd1;
                if (cnt >= RING_OPEN - 16'd1) begin sub <= P_START; preset_i <= 2'd0; end
              end
              P_START: begin m_start <= 1'b1; sub <= P_WAIT; end
              P_WAIT:
                if (m_done) begin
                  if (m_zero)     fail(E_ZERO);
                  else if (m_sat) fail(E_SAT);
                  else if (preset_i == 2'd0) begin cur_clo <= m_count; preset_i <= 2'd1; sub <= P_START; end
                  else if (preset_i == 2'd1) begin cur_cmid <= m_count; preset_i <= 2'd2; sub <= P_START; end
                  else begin                           // the trial's three counts: pll_code evaluates it
                    cur_chi   <= m_count;
                    c_counted <= 1'b1;
                    lt_cnt    <= 16'd0;                // LOCK_TIME from the last trial's last count
                    sub       <= P_EVAL;
                  end
                end
              default: sub <= P_SETUP;
            endcase
          end
          S_BAND:
            case (sub)
              P_START: begin m_start <= 1'b1; sub <= P_WAIT; end
              P_WAIT:
                if (m_done) begin
                  if (m_zero) fail(E_ZERO);
                  else if (bm) begin                     // the band chosen, at vpre_mid: the search ends here
                    nmid_q <= m_count;
                    bm     <= 1'b0;
                    if (m_count == 16'hFFFF) fail(E_ZERO);   // saturated: no curve to take, as a zero count
                    else begin                           // TRIM on this band: pll_code's setup first
                      st <= S_TRIM; sub <= P_SETUP; c_start <= 1'b1; code_i <= code_q; preset_i <= 2'd0;
                    end
                  end
                  else if (!bp) begin cur_lo <= m_count; bp <= 1'b1; sub <= P_START; end
                  else begin cur_hi <= m_count; bp <= 1'b0; sub <= P_NEXT; end
                end
              P_NEXT:
                if (phase == 2'd0) begin                // successive approximation, MSB first
                  last_band <= trial; last_lo <= cur_lo; last_hi <= cur_hi;
                  sar_b <= sar_nx;
                  if (bitm != 4'd1) begin
                    bitm  <= bitm_nx;
                    trial <= sar_nx | bitm_nx;
                    sub   <= P_START;
                  end else if (sar_nx == 4'd15) begin
                    pa_band <= trial; pa_lo <= cur_lo; pa_hi <= cur_hi; pb_ok <= 1'b0;
                    sub   <= P_PICK;
                  end else begin                         // the pair's band that the last trial did not count
                    trial <= (trial == sar_nx) ? sar_nx + 4'd1 : sar_nx;
                    phase <= 2'd1;
                    sub   <= P_START;
                  end
                end else if (phase == 2'd1) begin
                  if (last_band == sar_b) begin         // the last trial's band is the lower one
                    pa_band <= last_band; pa_lo <= last_lo; pa_hi <= last_hi;
                    pb_band <= trial;     pb_lo <= cur_lo;  pb_hi <= cur_hi;
                  end else begin
                    pa_band <= trial;     pa_lo <= cur_lo;  pa_hi <= cur_hi;
                    pb_band <= last_band; pb_lo <= last_lo; pb_hi <= last_hi;
                  end
                  pb_ok <= 1'b1;
                  sub <= P_PICK;
                end else begin                           // override: that band alone
                  last_band <= trial; last_lo <= cur_lo; last_hi <= cur_hi; sar_b <= trial;
                  pa_band <= trial; pa_lo <= cur_lo; pa_hi <= cur_hi; pb_ok <= 1'b0;
                  sub <= P_PICK;
                end
              P_PICK: begin
                pk_band <= pick_band; pk_lo <= pick_lo; pk_hi <= pick_hi; pk_verdict <= verdict;
                sub <= P_DECIDE;
              end
              P_DECIDE: begin
                band_q <= pk_band; nlo_q <= pk_lo; nhi_q <= pk_hi;
                if (pk_verdict == 2'd2) fail(E_NO_BAND);
                else begin                               // count the band chosen at vpre_mid as well
                  near_band <= (pk_verdict == 2'd1);
                  trial <= pk_band; bm <= 1'b1; sub <= P_START;
                end
              end
              default: sub <= P_START;
            endcase
          S_ACQUIRE, S_LOCKED: begin
            if (lt_cnt != 16'hFFFF) lt_cnt <= lt_cnt + 16'd1;
            if (sub == P_PRESET) begin                  // b, t and the preset applied, hold still 1
              cnt <= cnt + 16'd1;
              if (cnt >= {8'd0, wait_n}) begin
                sub <= P_RUN; run_cnt <= 8'd0; acq_cnt <= 16'd0;
              end
            end else if (clk_dead_s) begin
              lol_set <= 1'b1;
              if (auto_en) start_band(); else fail(E_CLK_STOP);
            end else if (fb_dead) begin
              lol_set <= 1'b1;
              if (auto_en) start_band(); else fail(E_FB_STOP);
            end else if (st == S_ACQUIRE) begin
              run_cnt <= near_s ? ((run_cnt != 8'hFF) ? run_cnt + 8'd1 : run_cnt) : 8'd0;
              acq_cnt <= acq_cnt + 16'd1;
              if (near_s && run_cnt + 8'd1 >= lock_n) begin
                st <= S_LOCKED; lock_time <= lt_cnt; retry <= 1'b0;
                miss <= 4'd0; win_cyc <= 16'd0; win_edges <= 17'd0;
              end else if (acq_cnt >= acq_timeout) begin   // no lock: search once more (AUTO), then ERROR
                lol_set <= 1'b1;
                if (auto_en && !retry) begin retry <= 1'b1; start_band(); end
                else fail(E_NO_LOCK);
              end
            end else begin                               // LOCKED
              miss      <= near_s ? 4'd0 : ((miss != 4'hF) ? miss + 4'd1 : miss);
              win_cyc   <= (win_cyc == win_last) ? 16'd0 : win_cyc + 16'd1;
              win_edges <= (win_cyc == win_last) ? 17'd0 : win_edges_nx;
              if ((!near_s && miss + 4'd1 >= lol_n) ||
                  (win_cyc == win_last && win_off > {13'd0, lock_tol})) begin
                lol_set <= 1'b1;
                if (auto_en) start_band();
                else begin                               // no band search: LOCK_TIME from this acquisition's start
                  st <= S_ACQUIRE; sub <= P_RUN; run_cnt <= 8'd0; acq_cnt <= 16'd0; lt_cnt <= 16'd0;
                end
              end
            end
          end
          S_ERROR: ;
          default: st <= S_RESET;
        endcase
      end
    end

  // ---- outputs, registered; asynchronous reset into the safe values (hold = 1, ring = 0, pd = 1)
  logic       pd_d, hold_d, ring_d, locked_d;
  logic [3:0] b_d, t_d;
  logic [1:0] vsel_d;
  always_comb begin
    pd_d     = (st == S_RESET);
    hold_d   = !((st == S_ACQUIRE || st == S_LOCKED) && sub == P_RUN);
    ring_d   = (st == S_TRIM) && (sub != P_OPEN) && (sub != P_SETUP);
    locked_d = (st == S_LOCKED);
    b_d      = (st == S_BAND) ? trial : band_q;
    t_d      = (st == S_TRIM) ? code_i : code_q;
    case (st)
      S_TRIM:            vsel_d = preset_i;
      S_BAND:            vsel_d = bm ? 2'b01 : bp ? 2'b10 : 2'b00;
      S_ACQUIRE, S_LOCKED: vsel_d = acq_vsel;
      default:           vsel_d = 2'b01;
    endcase
  end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd <= 1'b1; hold <= 1'b1; ring <= 1'b0; locked <= 1'b0; b <= 4'd0; t <= 4'd0; vsel <= 2'b01;
    end else begin
      pd <= pd_d; hold <= hold_d; ring <= ring_d; locked <= locked_d; b <= b_d; t <= t_d; vsel <= vsel_d;
    end
endmodule
