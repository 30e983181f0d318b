// the start-up sequencer: power-up wait, ilfd trim, band search, closure, lock and loss of lock.
// a window counts feedback cycles over CAL_WINDOW or LOCK_WINDOW clk_logic cycles, four
// reference cycles each.
module seq #(
  parameter int NW          = 10,
  parameter int WAIT        = 75,
  parameter int SETTLE      = 8,
  parameter int CAL_WINDOW  = 64,
  parameter int LOCK_WINDOW = 32,
  parameter int CLOSE       = 2,
  parameter int LOCK_TOL    = 1,
  parameter int LOL_TOL     = 3,
  parameter int ACQUIRE_MAX = 16
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          por_n,
  input  logic [NW-1:0] n,
  input  logic          vlo,
  input  logic          vhi,
  input  logic          restart,
  input  logic          code_ovr_en,
  input  logic [2:0]    code_ovr,
  input  logic          band_ovr_en,
  input  logic [3:0]    band_ovr,
  input  logic [47:0]   code_table,
  output logic          vco_en,
  output logic          hold,
  output logic          fbdiv_rst_n,
  output logic [3:0]    band,
  output logic [2:0]    code,
  output logic          lock,
  output logic          lol,
  output logic          trim_fail,
  output logic [2:0]    trim_code,
  output logic [3:0]    band_found,
  output logic [NW-1:0] last_count,
  output logic [3:0]    state_code
);

  localparam int CAL_TARGET  = 4 * CAL_WINDOW;
  localparam int LOCK_TARGET = 4 * LOCK_WINDOW;
  localparam int TW          = $clog2(CAL_WINDOW + WAIT + 1);

  typedef enum logic [3:0] {
    S_WAIT        = 4'd0,
    S_TRIM_SETTLE = 4'd1,
    S_TRIM_COUNT  = 4'd2,
    S_BAND_SETTLE = 4'd3,
    S_BAND_COUNT  = 4'd4,
    S_CLOSE       = 4'd5,
    S_RELEASE     = 4'd6,
    S_ACQUIRE     = 4'd7,
    S_LOCKED      = 4'd8,
    S_FAIL        = 4'd9
  } state_t;

  state_t        state, state_d;
  logic [TW-1:0] timer, timer_d;
  logic [NW-1:0] n_start, n_start_d;
  logic [NW-1:0] count;
  logic          powered, powered_d;

  // successive approximation: sar_code is the highest code whose count lies at or below the
  // target so far (n_lo its count, n_prev the one before), sar_code + 1 the lowest above (n_hi)
  logic [3:0]    mask, mask_d;
  logic [3:0]    trial, trial_d;
  logic [3:0]    sar_code, sar_code_d;
  logic [NW-1:0] n_lo, n_lo_d, n_hi, n_hi_d, n_prev, n_prev_d;
  logic          lo_ok, lo_ok_d, hi_ok, hi_ok_d;
  logic          neighbour, neighbour_d;
  logic          retried, retried_d;
  logic          trim_fail_d, lol_d;
  logic [2:0]    trim_code_d;
  logic [3:0]    band_found_d;
  logic [NW-1:0] last_count_d;
  logic [1:0]    good, good_d;
  logic [4:0]    windows, windows_d;
  logic          armed, armed_d;
  logic          out_all, out_all_d, out_any, out_any_d;
  logic          window_all, window_any, window_good;

  // the search's step, shared by the trim and the band search
  logic [3:0]    band_q;
  logic [2:0]    code_q;
  logic [3:0]    top_code;
  logic [NW-1:0] target;
  logic          accept, dead;
  logic [3:0]    s_mask, s_trial, s_code;
  logic [NW-1:0] s_lo, s_hi, s_prev;
  logic          s_lo_ok, s_hi_ok, s_neighbour, s_done;
  logic [3:0]    best;
  logic          far;
  logic signed [NW+1:0] d_lo, d_hi, step;

  assign count    = n - n_start;
  assign target   = NW'(CAL_TARGET);
  assign top_code = (state == S_TRIM_COUNT) ? 4'd7 : 4'd15;
  assign accept   = count <= target;
  assign dead     = count == '0;

  function automatic logic [NW+1:0] distance(input logic [NW-1:0] a, input logic [NW-1:0] b);
    return (a > b) ? (NW+2)'(a - b) : (NW+2)'(b - a);
  endfunction

  function automatic logic [2:0] table_code(input logic [3:0] b);
    return code_table[3*b +: 3];
  endfunction

  always_comb begin
    s_mask      = mask;
    s_trial     = trial;
    s_code      = sar_code;
    s_lo        = n_lo;
    s_hi        = n_hi;
    s_prev      = n_prev;
    s_lo_ok     = lo_ok;
    s_hi_ok     = hi_ok;
    s_neighbour = neighbour;
    s_done      = 1'b0;
    if (!neighbour) begin
      if (accept) begin
        s_code  = trial;
        s_prev  = n_lo;
        s_lo    = count;
        s_lo_ok = 1'b1;
      end else begin
        s_hi    = count;
        s_hi_ok = 1'b1;
      end
      s_mask = mask >> 1;
      if (s_mask != '0) s_trial = s_code | s_mask;
      else if (!s_lo_ok) begin
        s_neighbour = 1'b1;
        s_trial     = s_code;
      end else if (!s_hi_ok && s_code != top_code) begin
        s_neighbour = 1'b1;
        s_trial     = s_code + 1'b1;
      end else s_done = 1'b1;
    end else begin
      if (trial == sar_code) begin
        s_lo    = count;
        s_lo_ok = 1'b1;
      end else begin
        s_hi    = count;
        s_hi_ok = 1'b1;
      end
      s_done = 1'b1;
    end

    // the nearer of the two codes around the target; the lower one on a tie
    d_lo = $signed(distance(s_lo, target));
    d_hi = $signed(distance(s_hi, target));
    best = (s_hi_ok && s_code != top_code && d_hi < d_lo) ? s_code + 1'b1 : s_code;
    // beyond reach: the target lies past an end code by more than half of the end step
    far = 1'b0;
    if (best == top_code && best == s_code && s_lo < target) begin
      step = $signed({2'b00, s_lo}) - $signed({2'b00, s_prev});
      far  = 2 * d_lo > step;
    end else if (best == '0 && s_lo > target) begin
      step = $signed({2'b00, s_hi}) - $signed({2'b00, s_lo});
      far  = 2 * d_lo > step;
    end else step = '0;
  end

  // vctrl outside the pump's window throughout the lock window, or at any time in it
  assign window_all  = out_all && (vlo || vhi);
  assign window_any  = out_any || vlo || vhi;
  assign window_good = distance(count, NW'(LOCK_TARGET)) <= (NW+2)'(LOCK_TOL) && !window_any;

  always_comb begin
    state_d      = state;
    timer_d      = timer + 1'b1;
    n_start_d    = n_start;
    powered_d    = powered;
    mask_d       = mask;
    trial_d      = trial;
    sar_code_d   = sar_code;
    n_lo_d       = n_lo;
    n_hi_d       = n_hi;
    n_prev_d     = n_prev;
    lo_ok_d      = lo_ok;
    hi_ok_d      = hi_ok;
    neighbour_d  = neighbour;
    retried_d    = retried;
    trim_fail_d  = trim_fail;
    lol_d        = lol;
    trim_code_d  = trim_code;
    band_found_d = band_found;
    last_count_d = last_count;
    good_d       = good;
    windows_d    = windows;
    armed_d      = armed;
    out_all_d    = window_all;
    out_any_d    = window_any;

    unique case (state)
      S_WAIT:
        if (powered || timer == TW'(WAIT - 1)) begin
          powered_d = 1'b1;
          state_d   = S_TRIM_SETTLE;
        end

      S_TRIM_SETTLE, S_BAND_SETTLE:
        if (timer == TW'(SETTLE - 1)) begin
          if (state == S_TRIM_SETTLE) state_d = S_TRIM_COUNT;
          else state_d = S_BAND_COUNT;
          timer_d   = '0;
          n_start_d = n;
        end

      S_TRIM_COUNT, S_BAND_COUNT:
        if (timer == TW'(CAL_WINDOW - 1)) begin
          last_count_d = count;
          mask_d       = s_mask;
          trial_d      = s_trial;
          sar_code_d   = s_code;
          n_lo_d       = s_lo;
          n_hi_d       = s_hi;
          n_prev_d     = s_prev;
          lo_ok_d      = s_lo_ok;
          hi_ok_d      = s_hi_ok;
          neighbour_d  = s_neighbour;
          timer_d      = '0;
          if (state == S_TRIM_COUNT) state_d = S_TRIM_SETTLE;
          else state_d = S_BAND_SETTLE;
          if (state == S_TRIM_COUNT && (dead || (s_done && far))) begin
            trim_fail_d = 1'b1;
            retried_d   = 1'b1;
            if (retried) state_d = S_FAIL;
          end else if (s_done && state == S_TRIM_COUNT) begin
            trim_fail_d = 1'b0;
            retried_d   = 1'b0;
            trim_code_d = best[2:0];
            state_d     = S_BAND_SETTLE;
          end else if (s_done) begin
            band_found_d = best;
            state_d      = S_CLOSE;
          end
        end

      S_CLOSE:
        if (timer == TW'(CLOSE - 1)) begin
          state_d = S_RELEASE;
          timer_d = '0;
        end

      S_RELEASE: begin
        state_d   = S_ACQUIRE;
        timer_d   = '0;
        armed_d   = 1'b0;
        good_d    = '0;
        windows_d = '0;
      end

      S_ACQUIRE, S_LOCKED:
        if (!armed) begin
          if (timer == TW'(SETTLE - 1)) begin
            armed_d   = 1'b1;
            timer_d   = '0;
            n_start_d = n;
            out_all_d = 1'b1;
            out_any_d = 1'b0;
          end
        end else if (timer == TW'(LOCK_WINDOW - 1)) begin
          timer_d      = '0;
          n_start_d    = n;
          out_all_d    = 1'b1;
          out_any_d    = 1'b0;
          last_count_d = count;
          windows_d    = windows + 1'b1;
          good_d       = window_good ? good + 1'b1 : '0;
          if (state == S_ACQUIRE) begin
            if (good_d == 2'd2) begin
              state_d = S_LOCKED;
              lol_d   = 1'b0;
            end else if (window_all || windows_d == 5'(ACQUIRE_MAX)) begin
              state_d = S_TRIM_SETTLE;
              lol_d   = 1'b1;
            end
          end else if (distance(count, NW'(LOCK_TARGET)) > (NW+2)'(LOL_TOL) || window_all) begin
            state_d = S_TRIM_SETTLE;
            lol_d   = 1'b1;
          end
        end

      S_FAIL: ;

      default: state_d = S_WAIT;
    endcase

    // every trim starts afresh
    if (state_d == S_TRIM_SETTLE && state != S_TRIM_SETTLE && state != S_TRIM_COUNT
        || state_d == S_TRIM_SETTLE && state == S_TRIM_COUNT && s_done) begin
      timer_d     = '0;
      mask_d      = 4'b0100;
      trial_d     = 4'b0100;
      sar_code_d  = '0;
      lo_ok_d     = 1'b0;
      hi_ok_d     = 1'b0;
      neighbour_d = 1'b0;
      if (code_ovr_en) begin
        trim_code_d = code_ovr;
        state_d     = S_BAND_SETTLE;
      end
    end
    if (state_d == S_TRIM_SETTLE && state == S_TRIM_COUNT && dead) begin
      timer_d     = '0;
      mask_d      = 4'b0100;
      trial_d     = 4'b0100;
      sar_code_d  = '0;
      lo_ok_d     = 1'b0;
      hi_ok_d     = 1'b0;
      neighbour_d = 1'b0;
    end
    if (state_d == S_BAND_SETTLE && state != S_BAND_SETTLE && state != S_BAND_COUNT) begin
      timer_d     = '0;
      mask_d      = 4'b1000;
      trial_d     = 4'b1000;
      sar_code_d  = '0;
      lo_ok_d     = 1'b0;
      hi_ok_d     = 1'b0;
      neighbour_d = 1'b0;
      if (band_ovr_en) begin
        band_found_d = band_ovr;
        state_d      = S_CLOSE;
      end
    end
    if (restart) begin
      state_d     = S_WAIT;
      timer_d     = '0;
      trim_fail_d = 1'b0;
      retried_d   = 1'b0;
      lol_d       = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= S_WAIT;
      timer      <= '0;
      n_start    <= '0;
      mask       <= '0;
      trial      <= '0;
      sar_code   <= '0;
      n_lo       <= '0;
      n_hi       <= '0;
      n_prev     <= '0;
      lo_ok      <= 1'b0;
      hi_ok      <= 1'b0;
      neighbour  <= 1'b0;
      retried    <= 1'b0;
      trim_fail  <= 1'b0;
      lol        <= 1'b0;
      last_count <= '0;
      good       <= '0;
      windows    <= '0;
      armed      <= 1'b0;
      out_all    <= 1'b0;
      out_any    <= 1'b0;
    end else begin
      state      <= state_d;
      timer      <= timer_d;
      n_start    <= n_start_d;
      mask       <= mask_d;
      trial      <= trial_d;
      sar_code   <= sar_code_d;
      n_lo       <= n_lo_d;
      n_hi       <= n_hi_d;
      n_prev     <= n_prev_d;
      lo_ok      <= lo_ok_d;
      hi_ok      <= hi_ok_d;
      neighbour  <= neighbour_d;
      retried    <= retried_d;
      trim_fail  <= trim_fail_d;
      lol        <= lol_d;
      last_count <= last_count_d;
      good       <= good_d;
      windows    <= windows_d;
      armed      <= armed_d;
      out_all    <= out_all_d;
      out_any    <= out_any_d;
    end

  // the results and the power-up flag outlive a loss of reference, so that the ilfd free-runs
  // on its trimmed code meanwhile and the sequence restarts at the trim
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      powered    <= 1'b0;
      trim_code  <= 3'd4;
      band_found <= 4'd8;
    end else begin
      powered    <= powered_d;
      trim_code  <= trim_code_d;
      band_found <= band_found_d;
    end

  // outputs to the analog blocks come from registers, decoded from the next state
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vco_en      <= 1'b0;
      hold        <= 1'b1;
      fbdiv_rst_n <= 1'b1;
      lock        <= 1'b0;
      band_q      <= 4'd8;
      code_q      <= 3'd4;
    end else begin
      vco_en      <= !((state_d == S_WAIT || state_d == S_TRIM_SETTLE || state_d == S_TRIM_COUNT || state_d == S_FAIL));
      hold        <= !((state_d == S_ACQUIRE || state_d == S_LOCKED));
      fbdiv_rst_n <= state_d != S_CLOSE;
      lock        <= state_d == S_LOCKED;
      unique case (state_d)
        S_TRIM_SETTLE, S_TRIM_COUNT: begin
          code_q <= trial_d[2:0];
          band_q <= band_found_d;
        end
        S_BAND_SETTLE, S_BAND_COUNT: begin
          code_q <= table_code(trial_d);
          band_q <= trial_d;
        end
        default: begin
          code_q <= trim_code_d;
          band_q <= band_found_d;
        end
      endcase
    end

  // held in reset (loss of reference), the ilfd free-runs on its trimmed code
  assign code       = rst_n ? code_q : trim_code;
  assign band       = rst_n ? band_q : band_found;
  assign state_code = state;

`ifndef SYNTHESIS
  // sequencing and code ranges
  always @(posedge clk)
    if (rst_n) begin
      if ((state == S_TRIM_SETTLE || state == S_TRIM_COUNT))
        assert (!vco_en && hold) else $error("seq: the vco runs or the pump is closed during the trim");
      if ((state == S_BAND_SETTLE || state == S_BAND_COUNT))
        assert (vco_en && hold && fbdiv_rst_n) else $error("seq: band search without the vco held");
      if (lock)
        assert (state == S_LOCKED && vco_en && !hold && fbdiv_rst_n) else $error("seq: lock outside the locked state");
      if (!fbdiv_rst_n)
        assert (state == S_CLOSE && hold) else $error("seq: dividers reset outside the closure");
      if (!hold)
        assert (vco_en && (state == S_ACQUIRE || state == S_LOCKED)) else $error("seq: pump closed before the closure");
      if (state == S_TRIM_COUNT)
        assert (trial <= 4'd7 && mask <= 4'b0100) else $error("seq: trim code out of range");
      if ((state == S_TRIM_COUNT || state == S_BAND_COUNT) && neighbour)
        assert (trial == sar_code || trial == sar_code + 1'b1) else $error("seq: the neighbour is no neighbour");
      if (state == S_FAIL)
        assert (trim_fail && !vco_en) else $error("seq: failed without trim_fail");
    end
`endif

endmodule
