// domsaw control logic
`timescale 1ns/1ps

module domsaw_ctrl #(
    // waits and sample counts, in CKL cycles unless named otherwise
    parameter int CAP_RESET     = 64,
    parameter int SERVO_SETTLE  = 16,
    parameter int BAND_SETTLE   = 8,
    parameter int BAND_LOOK     = 2,
    parameter int LEGS_BACK     = 2,
    parameter int ESCAPE_FLUSH  = 3,
    parameter int ESCAPE_LOOK   = 1,
    parameter int AZ_SETTLE     = 2,
    parameter int AZ_START      = 28,
    parameter int AZ_LIMIT      = 126,
    parameter int RETRACK       = 5,
    parameter int ACQUIRE       = 4,
    parameter int REFIRE_LIMIT  = 8,
    parameter int AGREE         = 3,
    parameter int MAJORITY      = 8,
    parameter int WALK_LIMIT    = 254,
    parameter int CLEAN         = 3,
    parameter int TRACK_EVERY   = 16,
    parameter int REVERSAL      = 4,
    parameter int PROBE_EVERY   = 256,
    parameter int LOST_RETRIES  = 4
) (
    input  logic       ckl,
    input  logic       rst_n,
    input  logic       clk_lost,

    // core flags, from the 2 GHz side
    input  logic       early,
    input  logic       late,
    input  logic       sign_r,
    input  logic       sign_f,
    input  logic       trip2,
    input  logic       near_flag,
    input  logic       fired_r,
    input  logic       fired_f,
    input  logic       fired_hi,
    input  logic       fired_lo,
    input  logic       d1,
    input  logic       stop,

    // register port
    input  logic       reg_req,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic       reg_ack,
    output logic [7:0] reg_rdata,

    output logic       lock,
    output logic [3:0] status,

    // core controls
    output logic       arm,
    output logic       az,
    output logic       byp,
    output logic       tripen,
    output logic       rstint,
    output logic       clrflags,
    output logic [3:0] offs,
    output logic [2:0] band,
    output logic       tr_sign,
    output logic [6:0] tr_mag,
    output logic       tf_sign,
    output logic [6:0] tf_mag,
    output logic       or_sign,
    output logic [5:0] or_mag,
    output logic       of_sign,
    output logic [5:0] of_mag
);

  localparam int SYNC = 2;
  localparam int STEPS = 4;
  localparam int TIMER_BITS = 16;
  localparam logic [TIMER_BITS-1:0] ZERO = '0;
  // waits, one less than the cycles they last
  localparam logic [TIMER_BITS-1:0] W_ACQUIRE = TIMER_BITS'(1 + ACQUIRE + REFIRE_LIMIT);
  localparam logic [TIMER_BITS-1:0] W_AZ_SETTLE = TIMER_BITS'(AZ_SETTLE + SYNC - 1);
  localparam logic [TIMER_BITS-1:0] W_BAND_LOOK = TIMER_BITS'(BAND_LOOK + SYNC - 1);
  localparam logic [TIMER_BITS-1:0] W_BAND_SETTLE = TIMER_BITS'(BAND_SETTLE - 1);
  localparam logic [TIMER_BITS-1:0] W_CAP_RESET = TIMER_BITS'(CAP_RESET - 1);
  localparam logic [TIMER_BITS-1:0] W_ESCAPE_FLUSH = TIMER_BITS'(ESCAPE_FLUSH - 1);
  localparam logic [TIMER_BITS-1:0] W_ESCAPE_LOOK = TIMER_BITS'(ESCAPE_LOOK + SYNC - 1);
  localparam logic [TIMER_BITS-1:0] W_LEGS_BACK = TIMER_BITS'(LEGS_BACK - 1);
  localparam logic [TIMER_BITS-1:0] W_RETRACK = TIMER_BITS'(RETRACK - 1);
  localparam logic [TIMER_BITS-1:0] W_SERVO_SETTLE = TIMER_BITS'(SERVO_SETTLE - 1);
  localparam logic [TIMER_BITS-1:0] W_SYNC = TIMER_BITS'(SYNC);

  localparam logic [1:0] NONE = 2'd0, UP = 2'd1, DOWN = 2'd2;
  localparam logic [1:0] MODE_LOCK = 2'd0, MODE_HOLD = 2'd1, MODE_BYPASS = 2'd2;

  typedef enum logic [5:0] {
    S_RESET, S_CAPRST, S_SERVO,
    S_BAND_SET, S_BAND_CLR, S_BAND_LOOK, S_LEGS,
    S_ESC_MOVE, S_ESC_LOOK,
    S_AZ_START, S_AZ_SETTLE, S_AZ_CLR, S_AZ_STEP, S_AZ_END,
    S_ACQ,
    S_WALK, S_WALK_MOVE, S_WALK_CLR,
    S_LOCK_CLR, S_LOCK_WAIT,
    S_TRACK, S_TRACK_MOVE, S_TRACK_CLR,
    S_RT_BYP, S_RT_CLR, S_RT_WAIT, S_RT_LEGS, S_RT_CLR2, S_RT_LOOK,
    S_BYPASS, S_FAILED, S_NOCROSS
  } state_t;

  // where an acquisition leads
  typedef enum logic [1:0] {CTX_CAL, CTX_WALK, CTX_LOCK} context_t;
  // escape check passes
  typedef enum logic [1:0] {ESC_FIRST, ESC_SECOND, ESC_RELOCK} pass_t;
  // lock-mode tracking of one edge
  typedef enum logic [1:0] {TRK_NORMAL, TRK_PARKED, TRK_PROBING} track_t;

  // resets, asserted at once and released through two flops: RST_N clears everything, CLK_LOST the
  // sequencer alone
  logic reg_rst_n, seq_rst_n;

  domsaw_sync u_reg_reset (
      .ckl  (ckl),
      .rst_n(rst_n),
      .d    (1'b1),
      .q    (reg_rst_n)
  );

  domsaw_sync u_seq_reset (
      .ckl  (ckl),
      .rst_n(rst_n && !clk_lost),
      .d    (1'b1),
      .q    (seq_rst_n)
  );

  // flag synchronisers
  logic s_early, s_late, s_sign_r, s_sign_f, s_trip2, s_near;
  logic s_fired_r, s_fired_f, s_fired_hi, s_fired_lo, s_d1, s_stop;

  domsaw_sync #(.WIDTH(12)) u_flags (
      .ckl  (ckl),
      .rst_n(reg_rst_n),
      .d    ({early, late, sign_r, sign_f, trip2, near_flag, fired_r, fired_f, fired_hi, fired_lo, d1, stop}),
      .q    ({s_early, s_late, s_sign_r, s_sign_f, s_trip2, s_near,
              s_fired_r, s_fired_f, s_fired_hi, s_fired_lo, s_d1, s_stop})
  );

  // sequencer state, declared ahead of the registers that read it
  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic lock_q, cal_done, band_failed, relock_pulse;
  logic [2:0] band_s, steps_s, steps_goal;
  logic signed [7:0] trim_r_s, trim_f_s, offs_r_s, offs_f_s;
  logic [3:0] state_code;

  // register port
  logic access, access_we;
  logic [2:0] access_addr;
  logic [7:0] access_wdata, read_value;

  domsaw_regport u_port (
      .ckl         (ckl),
      .rst_n       (reg_rst_n),
      .req         (reg_req),
      .we          (reg_we),
      .addr        (reg_addr),
      .wdata       (reg_wdata),
      .rdata_in    (read_value),
      .access      (access),
      .access_we   (access_we),
      .access_addr (access_addr),
      .access_wdata(access_wdata),
      .ack         (reg_ack),
      .rdata       (reg_rdata)
  );

  logic [6:0] mode_q;
  logic [2:0] band_user;
  logic signed [7:0] trim_r_user, trim_f_user, offs_r_user, offs_f_user;
  logic [7:0] relocks_q;
  logic ignored_q, force_q;
  logic ovr_band, ovr_trim, ovr_offs;
  logic [1:0] mode;
  logic [2:0] band_use;
  logic signed [7:0] trim_r_use, trim_f_use, offs_r_use, offs_f_use;
  logic write_ok;

  assign mode     = mode_q[1:0];
  assign ovr_band = mode_q[4];
  assign ovr_trim = mode_q[5];
  assign ovr_offs = mode_q[6];

  assign band_use   = ovr_band ? band_user : band_s;
  assign trim_r_use = ovr_trim ? trim_r_user : trim_r_s;
  assign trim_f_use = ovr_trim ? trim_f_user : trim_f_s;
  assign offs_r_use = ovr_offs ? offs_r_user : offs_r_s;
  assign offs_f_use = ovr_offs ? offs_f_user : offs_f_s;

  // read data
  always_comb
    case (access_addr)
      3'd0:    read_value = {1'b0, mode_q};
      3'd1:    read_value = {2'b00, steps_s, band_use};
      3'd2:    read_value = trim_r_use;
      3'd3:    read_value = trim_f_use;
      3'd4:    read_value = {cal_done, ignored_q, band_failed, lock_q, state_code};
      3'd5:    read_value = relocks_q;
      3'd6:    read_value = offs_r_use;
      default: read_value = offs_f_use;
    endcase

  // A write is taken only where it means something; any other is dropped and flagged in STATUS[6]
  always_comb
    case (access_addr)
      3'd0:       write_ok = access_wdata[1:0] != 2'd3 && access_wdata[3:2] == 2'b00;
      3'd1:       write_ok = ovr_band && access_wdata[7:6] == 2'b00;
      3'd2, 3'd3: write_ok = ovr_trim && access_wdata != 8'h80;
      3'd6, 3'd7: write_ok = ovr_offs && (access_wdata[7:6] == 2'b00 || access_wdata[7:6] == 2'b11);
      default:    write_ok = 1'b0;
    endcase

  always_ff @(posedge ckl or negedge reg_rst_n)
    if (!reg_rst_n) begin
      mode_q      <= '0;
      band_user   <= '0;
      trim_r_user <= '0;
      trim_f_user <= '0;
      offs_r_user <= '0;
      offs_f_user <= '0;
      relocks_q   <= '0;
      ignored_q   <= 1'b0;
      force_q     <= 1'b0;
    end else begin
      force_q <= 1'b0;
      if (relock_pulse && relocks_q != 8'hff) relocks_q <= relocks_q + 8'd1;

      if (access && !access_we && access_addr == 3'd4) ignored_q <= 1'b0;
      if (access && access_we && !write_ok) ignored_q <= 1'b1;
      if (access && access_we && write_ok)
        case (access_addr)
          3'd0: begin
            mode_q  <= access_wdata[6:0];
            force_q <= access_wdata[7];
            // an override starts from the value in use, so nothing jumps
            if (access_wdata[4] && !ovr_band) band_user <= band_s;
            if (access_wdata[5] && !ovr_trim) begin
              trim_r_user <= trim_r_s;
              trim_f_user <= trim_f_s;
            end
            if (access_wdata[6] && !ovr_offs) begin
              offs_r_user <= offs_r_s;
              offs_f_user <= offs_f_s;
            end
          end
          3'd1:    band_user <= access_wdata[2:0];
          3'd2:    trim_r_user <= access_wdata;
          3'd3:    trim_f_user <= access_wdata;
          3'd6:    offs_r_user <= access_wdata;
          default: offs_f_user <= access_wdata;
        endcase
    end

  // sequencer
  context_t acq_ctx;
  pass_t esc_pass;
  logic [2:0] esc_start, esc_cur;
  logic esc_up;
  logic walk_in_lock, after_relock;
  logic [2:0] retries;
  logic [STEPS:0] banned;
  logic [TIMER_BITS-1:0] held;
  logic [3:0] refire;
  logic [7:0] walk_steps;
  logic [6:0] az_count;
  logic az_found_r, az_found_f;
  logic [3:0] clean;
  logic signed [7:0] prev_r, prev_f;
  logic [1:0] w_last_r, w_last_f;
  logic w_done_r, w_done_f;
  logic [1:0] t_last_r, t_last_f;
  track_t t_state_r, t_state_f;
  logic [TIMER_BITS-1:0] since_r, since_f;
  logic p6_wait_r, p6_wait_f;
  logic [1:0] p6_prev_r, p6_prev_f;
  logic arm_q, az_q, byp_q, tripen_q, rstint_q, clr_q;
  logic stale_q, fresh;

  // The synchronised flags of the cycle that follows a clear still come from before it
  always_ff @(posedge ckl or negedge seq_rst_n)
    if (!seq_rst_n) stale_q <= 1'b1;
    else stale_q <= clr_q;
  assign fresh = !stale_q && !clr_q;

  // SIGN samples of each edge, counted once both detectors have fired since the last clear
  logic drop_r, drop_f, push;
  logic [1:0] agreed_r, agreed_f, major_r, major_f, unan_r, unan_f;
  logic full_r, full_f;

  assign push = fresh && s_fired_r && s_fired_f && (state == S_WALK || state == S_TRACK);

  domsaw_vote #(.AGREE(AGREE), .MAJORITY(MAJORITY)) u_vote_r (
      .ckl      (ckl),
      .rst_n    (seq_rst_n),
      .drop     (drop_r),
      .push     (push),
      .sign     (s_sign_r),
      .agreed   (agreed_r),
      .majority (major_r),
      .unanimous(unan_r),
      .full     (full_r)
  );

  domsaw_vote #(.AGREE(AGREE), .MAJORITY(MAJORITY)) u_vote_f (
      .ckl      (ckl),
      .rst_n    (seq_rst_n),
      .drop     (drop_f),
      .push     (push),
      .sign     (s_sign_f),
      .agreed   (agreed_f),
      .majority (major_f),
      .unanimous(unan_f),
      .full     (full_f)
  );

  // walk: three samples that agree, else a majority of the window
  function automatic logic [1:0] walk_vote(input logic [1:0] agreed, input logic [1:0] majority);
    return (agreed != NONE) ? agreed : majority;
  endfunction

  function automatic logic signed [7:0] stepped(input logic signed [7:0] code, input logic [1:0] dir);
    return (dir == UP) ? code + 8'sd1 : (dir == DOWN) ? code - 8'sd1 : code;
  endfunction

  function automatic logic in_latency_range(input logic signed [7:0] code, input logic [1:0] dir);
    return !((dir == UP && code == 8'sd127) || (dir == DOWN && code == -8'sd127));
  endfunction

  // lock-mode wait before a step: same way, a reversal, or a probe out of the parked code
  function automatic logic [TIMER_BITS-1:0] track_wait(input track_t tstate, input logic [1:0] last,
                                                       input logic [1:0] dir);
    if (last == NONE || dir == last || tstate == TRK_PROBING) return TIMER_BITS'(TRACK_EVERY);
    if (tstate == TRK_PARKED) return TIMER_BITS'(PROBE_EVERY);
    return TIMER_BITS'(TRACK_EVERY * REVERSAL);
  endfunction

  function automatic track_t track_next(input track_t tstate, input logic [1:0] last, input logic [1:0] dir);
    if (last == NONE || dir == last) return TRK_NORMAL;
    if (tstate == TRK_PARKED) return TRK_PROBING;
    return TRK_PARKED;
  endfunction

  function automatic logic [5:0] pins_of(input state_t s, input logic in_lock_mode, input logic walk_locked);
    // {rstint, byp, arm, az, tripen, clrflags}
    case (s)
      S_RESET, S_CAPRST:               return 6'b110001;
      S_SERVO, S_BAND_SET, S_BAND_LOOK: return 6'b010000;
      S_BAND_CLR:                      return 6'b010001;
      S_ESC_MOVE, S_RT_CLR2:           return 6'b000001;
      S_AZ_SETTLE, S_AZ_STEP:          return 6'b001100;
      S_AZ_CLR:                        return 6'b001101;
      S_ACQ:                           return 6'b001000;
      S_WALK, S_WALK_MOVE:             return {4'b0010, walk_locked && in_lock_mode, 1'b0};
      S_WALK_CLR:                      return {4'b0010, walk_locked && in_lock_mode, 1'b1};
      S_LOCK_CLR:                      return 6'b001001;
      S_LOCK_WAIT:                     return 6'b001010;
      S_TRACK, S_TRACK_MOVE:           return {4'b0010, in_lock_mode, 1'b0};
      S_TRACK_CLR:                     return {4'b0010, in_lock_mode, 1'b1};
      S_RT_BYP, S_RT_WAIT, S_BYPASS, S_FAILED, S_NOCROSS: return 6'b010000;
      S_RT_CLR:                        return 6'b010001;
      default:                         return 6'b000000;
    endcase
  endfunction

  task automatic go(input state_t s, input logic [TIMER_BITS-1:0] cycles);
    state <= s;
    timer <= cycles;
    {rstint_q, byp_q, arm_q, az_q, tripen_q, clr_q} <= pins_of(s, mode == MODE_LOCK, walk_in_lock);
  endtask

  task automatic start_escape(input pass_t pass);
    esc_pass   <= pass;
    esc_start  <= steps_goal;
    esc_cur    <= steps_goal;
    esc_up     <= 1'b1;
    go(S_ESC_MOVE, W_ESCAPE_FLUSH);
  endtask

  task automatic escape_done();
    if (esc_pass == ESC_FIRST && !ovr_offs) go(S_AZ_START, ZERO);
    else begin
      if (esc_pass == ESC_FIRST) acq_ctx <= CTX_CAL;
      go(S_ACQ, W_ACQUIRE);
    end
  endtask

  task automatic start_relock(input context_t ctx);
    acq_ctx      <= ctx;
    lock_q       <= 1'b0;
    relock_pulse <= 1'b1;
    after_relock <= 1'b1;
    go(S_RT_BYP, ZERO);
  endtask

  task automatic start_up();
    lock_q       <= 1'b0;
    cal_done     <= 1'b0;
    after_relock <= 1'b0;
    walk_in_lock <= 1'b0;
    retries      <= '0;
    banned       <= '0;
    go(S_CAPRST, W_CAP_RESET);
  endtask

  // A crossing near a switching edge, a detector that stays silent or STOP: the last step back, one
  // more offset step and a relock with the codes in hand
  task automatic lose_crossing(input context_t ctx);
    if (retries == 3'(LOST_RETRIES)) begin
      lock_q <= 1'b0;
      go(S_NOCROSS, ZERO);
    end else begin
      retries    <= retries + 3'd1;
      banned     <= banned | (5'b00001 << steps_s);
      trim_r_s   <= prev_r;
      trim_f_s   <= prev_f;
      steps_goal <= (steps_goal == 3'(STEPS)) ? 3'd0 : steps_goal + 3'd1;
      start_relock(ctx);
    end
  endtask

  task automatic acquired_next();
    case (acq_ctx)
      CTX_CAL, CTX_WALK: begin
        if (ovr_trim) begin
          cal_done <= 1'b1;
          go(S_LOCK_CLR, ZERO);
        end else begin
          walk_in_lock <= 1'b0;
          clean        <= '0;
          // the walk starts with a clear, so that its first samples can count as clean
          go(S_WALK_CLR, ZERO);
        end
      end
      default: go(S_LOCK_CLR, ZERO);
    endcase
  endtask

  task automatic walk_done();
    cal_done <= 1'b1;
    if (walk_in_lock) begin
      walk_in_lock <= 1'b0;
      since_r      <= '0;
      since_f      <= '0;
      t_last_r     <= NONE;
      t_last_f     <= NONE;
      t_state_r    <= TRK_NORMAL;
      t_state_f    <= TRK_NORMAL;
      drop_r       <= 1'b1;
      drop_f       <= 1'b1;
      go(S_TRACK, ZERO);
    end else go(S_LOCK_CLR, ZERO);
  endtask

  // decisions of the walk, the tracking and the auto-zero
  logic [1:0] vote_r, vote_f;
  logic lost_now, esc_last;
  logic walk_move_r, walk_move_f, walk_end_r, walk_end_f;
  logic track_move_r, track_move_f, rerun_r, rerun_f;
  logic az_hit_r, az_hit_f;

  assign vote_r   = walk_vote(agreed_r, major_r);
  assign vote_f   = walk_vote(agreed_f, major_f);
  assign lost_now = s_stop || s_near || refire > 4'(REFIRE_LIMIT);
  assign esc_last = (!esc_up && esc_cur == 3'd0) || (esc_up && esc_cur == 3'(STEPS) && esc_start == 3'd0);

  assign walk_move_r = !w_done_r && vote_r != NONE && (w_last_r == NONE || vote_r == w_last_r) &&
                       in_latency_range(trim_r_s, vote_r);
  assign walk_move_f = !w_done_f && vote_f != NONE && (w_last_f == NONE || vote_f == w_last_f) &&
                       in_latency_range(trim_f_s, vote_f);
  assign walk_end_r  = w_done_r || (vote_r != NONE && !walk_move_r);
  assign walk_end_f  = w_done_f || (vote_f != NONE && !walk_move_f);

  assign track_move_r = major_r != NONE && since_r >= track_wait(t_state_r, t_last_r, major_r) &&
                        in_latency_range(trim_r_s, major_r);
  assign track_move_f = major_f != NONE && since_f >= track_wait(t_state_f, t_last_f, major_f) &&
                        in_latency_range(trim_f_s, major_f);
  assign rerun_r = p6_wait_r && full_r && unan_r != NONE && unan_r == p6_prev_r;
  assign rerun_f = p6_wait_f && full_f && unan_f != NONE && unan_f == p6_prev_f;

  assign az_hit_r = az_found_r || s_fired_r || offs_r_s == -8'sd63;
  assign az_hit_f = az_found_f || s_fired_f || offs_f_s == -8'sd63;

  always_ff @(posedge ckl or negedge seq_rst_n)
    if (!seq_rst_n) begin
      state        <= S_RESET;
      timer        <= '0;
      {rstint_q, byp_q, arm_q, az_q, tripen_q, clr_q} <= 6'b110001;
      lock_q       <= 1'b0;
      cal_done     <= 1'b0;
      band_failed  <= 1'b0;
      relock_pulse <= 1'b0;
      band_s       <= 3'(7);
      steps_s      <= '0;
      steps_goal   <= '0;
      trim_r_s     <= '0;
      trim_f_s     <= '0;
      offs_r_s     <= '0;
      offs_f_s     <= '0;
      acq_ctx      <= CTX_CAL;
      esc_pass     <= ESC_FIRST;
      esc_start    <= '0;
      esc_cur      <= '0;
      esc_up       <= 1'b1;
      walk_in_lock <= 1'b0;
      after_relock <= 1'b0;
      retries      <= '0;
      banned       <= '0;
      held         <= '0;
      refire       <= '0;
      walk_steps   <= '0;
      az_count     <= '0;
      az_found_r   <= 1'b0;
      az_found_f   <= 1'b0;
      clean        <= '0;
      prev_r       <= '0;
      prev_f       <= '0;
      w_last_r     <= NONE;
      w_last_f     <= NONE;
      w_done_r     <= 1'b0;
      w_done_f     <= 1'b0;
      t_last_r     <= NONE;
      t_last_f     <= NONE;
      t_state_r    <= TRK_NORMAL;
      t_state_f    <= TRK_NORMAL;
      since_r      <= '0;
      since_f      <= '0;
      p6_wait_r    <= 1'b0;
      p6_wait_f    <= 1'b0;
      p6_prev_r    <= NONE;
      p6_prev_f    <= NONE;
      drop_r       <= 1'b1;
      drop_f       <= 1'b1;
    end else begin
      relock_pulse <= 1'b0;
      drop_r       <= 1'b0;
      drop_f       <= 1'b0;
      if (timer != ZERO) timer <= timer - 1'b1;

      // one offset step at a time, only while disarmed
      if (!arm_q && steps_s < steps_goal) steps_s <= steps_s + 3'd1;
      if (!arm_q && steps_s > steps_goal) steps_s <= steps_s - 3'd1;

      case (state)
        S_RESET: start_up();

        // integrator reset, then the servos settle
        S_CAPRST: if (timer == ZERO) go(S_SERVO, W_SERVO_SETTLE);
        S_SERVO:
          if (timer == ZERO) begin
            band_failed <= 1'b0;
            if (ovr_band) go(S_LEGS, W_LEGS_BACK);
            else begin
              band_s <= 3'(7);
              go(S_BAND_SET, W_BAND_SETTLE);
            end
          end

        // band search: the highest band whose swing stays below VWIN_HI and reaches VWIN_LO
        S_BAND_SET:  if (timer == ZERO) go(S_BAND_CLR, ZERO);
        S_BAND_CLR:  go(S_BAND_LOOK, W_BAND_LOOK);
        S_BAND_LOOK:
          if (timer == ZERO) begin
            if (s_fired_hi && band_s != 3'd0) begin
              band_s <= band_s - 3'd1;
              go(S_BAND_SET, W_BAND_SETTLE);
            end else if (!s_fired_hi && s_fired_lo) go(S_LEGS, W_LEGS_BACK);
            else begin
              band_failed <= 1'b1;
              lock_q      <= 1'b0;
              go(S_FAILED, ZERO);
            end
          end
        S_LEGS:
          if (timer == ZERO) begin
            if (after_relock) start_escape(ESC_RELOCK);
            else start_escape(ESC_FIRST);
          end

        // escape check: the flags stay clear until the new position's FB edges are through the tree
        S_ESC_MOVE: begin
          steps_goal <= esc_cur;
          if (steps_s != esc_cur) timer <= W_ESCAPE_FLUSH;
          else if (timer == ZERO) go(S_ESC_LOOK, W_ESCAPE_LOOK);
        end
        S_ESC_LOOK:
          if (timer == ZERO) begin
            // a count where the crossing was lost since the last long lock counts as blocked
            if (!s_near && !banned[esc_cur]) escape_done();
            else if (esc_last) begin
              // no free position at any count: acquire where the check started
              steps_goal <= esc_start;
              escape_done();
            end else begin
              // add steps up to four, then remove them one at a time below the start
              if (esc_up && esc_cur != 3'(STEPS)) esc_cur <= esc_cur + 3'd1;
              else if (esc_up) begin
                esc_up  <= 1'b0;
                esc_cur <= esc_start - 3'd1;
              end else esc_cur <= esc_cur - 3'd1;
              go(S_ESC_MOVE, W_ESCAPE_FLUSH);
            end
          end

        // offset auto-zero: both holds of a detector frozen at one instant, codes walked down from
        // AZ_START until FIRED sets
        S_AZ_START: begin
          offs_r_s   <= 8'(AZ_START);
          offs_f_s   <= 8'(AZ_START);
          az_found_r <= 1'b0;
          az_found_f <= 1'b0;
          az_count   <= '0;
          go(S_AZ_SETTLE, W_AZ_SETTLE);
        end
        S_AZ_SETTLE: if (timer == ZERO) go(S_AZ_CLR, ZERO);
        // A flag already set at the first read means an offset beyond the start: that code is taken
        S_AZ_CLR:    go(S_AZ_STEP, W_SYNC);
        S_AZ_STEP:
          if (timer == ZERO) begin
            az_found_r <= az_hit_r;
            az_found_f <= az_hit_f;
            az_count   <= az_count + 7'd1;
            if ((az_hit_r && az_hit_f) || az_count == 7'(AZ_LIMIT)) go(S_AZ_END, W_RETRACK);
            else begin
              if (!az_hit_r) offs_r_s <= offs_r_s - 8'sd1;
              if (!az_hit_f) offs_f_s <= offs_f_s - 8'sd1;
              go(S_AZ_STEP, W_SYNC);
            end
          end
        S_AZ_END:
          if (timer == ZERO) begin
            acq_ctx <= CTX_CAL;
            start_escape(ESC_SECOND);
          end

        // acquisition with TRIP2 masked
        S_ACQ:
          if (s_fired_r && s_fired_f && s_d1) begin
            prev_r   <= trim_r_s;
            prev_f   <= trim_f_s;
            refire   <= '0;
            drop_r   <= 1'b1;
            drop_f   <= 1'b1;
            acquired_next();
          end else if (timer == ZERO) begin
            if (acq_ctx == CTX_LOCK) lose_crossing(CTX_LOCK);
            else lose_crossing(CTX_WALK);
          end

        // latency walk: one LSB at a time on SIGN until each edge's sign reverses
        S_WALK: begin
          tripen_q <= walk_in_lock && mode == MODE_LOCK;
          // At start-up LOCK comes on three clean samples during the walk, because the walk's last
          // codes already lie inside the alignment window; EARLY or LATE clears it again.
          if (fresh && !walk_in_lock) begin
            if (s_early || s_late) begin
              clean  <= '0;
              lock_q <= 1'b0;
            end else if (clean == 4'(CLEAN - 1)) lock_q <= 1'b1;
            else clean <= clean + 4'd1;
          end
          if (!fresh) ;
          else if (walk_in_lock && s_trip2 && mode == MODE_LOCK) start_relock(CTX_LOCK);
          else if (lost_now && walk_in_lock) lose_crossing(CTX_LOCK);
          else if (lost_now) lose_crossing(CTX_WALK);
          else if (!(s_fired_r && s_fired_f)) refire <= refire + 4'd1;
          else begin
            refire   <= '0;
            w_done_r <= walk_end_r;
            w_done_f <= walk_end_f;
            if (walk_move_r || walk_move_f) begin
              prev_r <= trim_r_s;
              prev_f <= trim_f_s;
              if (walk_move_r) begin
                trim_r_s <= stepped(trim_r_s, vote_r);
                w_last_r <= vote_r;
                drop_r   <= 1'b1;
              end
              if (walk_move_f) begin
                trim_f_s <= stepped(trim_f_s, vote_f);
                w_last_f <= vote_f;
                drop_f   <= 1'b1;
              end
              walk_steps <= walk_steps + 8'd1;
              if (walk_steps == 8'(WALK_LIMIT - 1)) walk_done();
              else go(S_WALK_MOVE, ZERO);
            end else if (walk_end_r && walk_end_f) walk_done();
          end
        end
        S_WALK_MOVE: go(S_WALK_CLR, ZERO);
        S_WALK_CLR:  go(S_WALK, ZERO);

        // LOCK after three clean samples; the flags are cleared before TRIP2 is unmasked
        S_LOCK_CLR: begin
          clean <= '0;
          go(S_LOCK_WAIT, ZERO);
        end
        S_LOCK_WAIT:
          if (!fresh) ;
          else if (s_trip2) start_relock(CTX_LOCK);
          else if (s_early || s_late) clean <= '0;
          else if (clean == 4'(CLEAN - 1)) begin
            lock_q    <= 1'b1;
            held      <= '0;
            refire    <= '0;
            p6_wait_r <= 1'b1;
            p6_wait_f <= 1'b1;
            drop_r    <= 1'b1;
            drop_f    <= 1'b1;
            since_r   <= '0;
            since_f   <= '0;
            go(S_TRACK, ZERO);
          end else clean <= clean + 4'd1;

        // lock: refinement on a majority of SIGN, relock on TRIP2 or a lost crossing
        S_TRACK: begin
          tripen_q <= mode == MODE_LOCK;
          // a long lock forgets the crossings lost on the way
          if (held == TIMER_BITS'(PROBE_EVERY)) begin
            retries <= '0;
            banned  <= '0;
          end else held <= held + 1'b1;
          if (since_r != {TIMER_BITS{1'b1}}) since_r <= since_r + 1'b1;
          if (since_f != {TIMER_BITS{1'b1}}) since_f <= since_f + 1'b1;
          if (!fresh) ;
          else if (s_trip2) begin
            lock_q <= 1'b0;
            if (mode == MODE_LOCK) start_relock(CTX_LOCK);
          end else if (mode == MODE_LOCK && lost_now) begin
            lose_crossing(CTX_LOCK);
          end else if (!(s_fired_r && s_fired_f)) begin
            if (mode == MODE_LOCK) refire <= refire + 4'd1;
          end else begin
            refire <= '0;

            // the first samples after a LOCK: a sign unanimous on the same side as at the LOCK
            // before, after a relock, reruns the walk
            if (p6_wait_r && full_r) begin
              p6_wait_r <= 1'b0;
              p6_prev_r <= unan_r;
            end
            if (p6_wait_f && full_f) begin
              p6_wait_f <= 1'b0;
              p6_prev_f <= unan_f;
            end
            if (mode == MODE_LOCK && !ovr_trim && after_relock && (rerun_r || rerun_f)) begin
              walk_in_lock <= 1'b1;
              w_last_r     <= NONE;
              w_last_f     <= NONE;
              w_done_r     <= 1'b0;
              w_done_f     <= 1'b0;
              walk_steps   <= '0;
              drop_r       <= 1'b1;
              drop_f       <= 1'b1;
              go(S_WALK, ZERO);
            end else if (mode == MODE_LOCK && !ovr_trim && (track_move_r || track_move_f)) begin
              prev_r <= trim_r_s;
              prev_f <= trim_f_s;
              if (track_move_r) begin
                trim_r_s  <= stepped(trim_r_s, major_r);
                t_state_r <= track_next(t_state_r, t_last_r, major_r);
                t_last_r  <= major_r;
                since_r   <= '0;
                drop_r    <= 1'b1;
              end
              if (track_move_f) begin
                trim_f_s  <= stepped(trim_f_s, major_f);
                t_state_f <= track_next(t_state_f, t_last_f, major_f);
                t_last_f  <= major_f;
                since_f   <= '0;
                drop_f    <= 1'b1;
              end
              go(S_TRACK_MOVE, ZERO);
            end
          end
        end
        S_TRACK_MOVE: go(S_TRACK_CLR, ZERO);
        S_TRACK_CLR:  go(S_TRACK, ZERO);

        // relock: re-track, legs back, band check, escape check, acquisition
        S_RT_BYP:  go(S_RT_CLR, ZERO);
        S_RT_CLR:  go(S_RT_WAIT, W_RETRACK);
        S_RT_WAIT: if (timer == ZERO) go(S_RT_LEGS, W_LEGS_BACK);
        S_RT_LEGS:
          if (timer == ZERO) begin
            if (ovr_band) start_escape(ESC_RELOCK);
            else go(S_RT_CLR2, ZERO);
          end
        S_RT_CLR2: go(S_RT_LOOK, W_BAND_LOOK);
        S_RT_LOOK:
          if (timer == ZERO) begin
            if (s_fired_hi || !s_fired_lo) begin
              band_s <= 3'(7);
              go(S_BAND_SET, W_BAND_SETTLE);
            end else start_escape(ESC_RELOCK);
          end

        S_BYPASS, S_FAILED, S_NOCROSS: ;
        default: start_up();
      endcase

      // modes and the forced relock take over from any state
      if (mode == MODE_BYPASS && state != S_BYPASS && state != S_RESET) begin
        lock_q <= 1'b0;
        go(S_BYPASS, ZERO);
      end else if ((mode != MODE_BYPASS && state == S_BYPASS) || force_q) begin
        if (cal_done && state != S_FAILED && state != S_NOCROSS) start_relock(CTX_LOCK);
        else start_up();
      end

      // overrides hold the sequencer's copies at the written values
      if (ovr_band) band_s <= band_user;
      if (ovr_trim) begin
        trim_r_s <= trim_r_user;
        trim_f_s <= trim_f_user;
      end
      if (ovr_offs) begin
        offs_r_s <= offs_r_user;
        offs_f_s <= offs_f_user;
      end
    end

  // state for STATUS
  always_comb
    case (state)
      S_RESET:                                          state_code = 4'd0;
      S_CAPRST, S_SERVO:                                state_code = 4'd1;
      S_BAND_SET, S_BAND_CLR, S_BAND_LOOK:              state_code = 4'd2;
      S_LEGS, S_ESC_MOVE, S_ESC_LOOK:                   state_code = 4'd3;
      S_AZ_START, S_AZ_SETTLE, S_AZ_CLR, S_AZ_STEP, S_AZ_END:             state_code = 4'd4;
      S_ACQ:                                            state_code = 4'd5;
      S_WALK, S_WALK_MOVE, S_WALK_CLR:                  state_code = 4'd6;
      S_LOCK_CLR, S_LOCK_WAIT:                          state_code = 4'd7;
      S_TRACK, S_TRACK_MOVE, S_TRACK_CLR:               state_code = (mode == MODE_HOLD) ? 4'd9 : 4'd8;
      S_RT_BYP, S_RT_CLR, S_RT_WAIT, S_RT_LEGS, S_RT_CLR2, S_RT_LOOK: state_code = 4'd10;
      S_BYPASS:                                         state_code = 4'd11;
      S_FAILED:                                         state_code = 4'd12;
      S_NOCROSS:                                        state_code = 4'd13;
      default:                                          state_code = 4'd14;
    endcase

  // outputs
  assign status   = clk_lost ? 4'd15 : state_code;
  assign lock     = lock_q;
  assign arm      = arm_q;
  assign az       = az_q;
  assign byp      = byp_q;
  assign tripen   = tripen_q;
  assign rstint   = rstint_q;
  assign clrflags = clr_q;
  assign band     = band_use;
  assign offs     = (steps_s == 3'd0) ? 4'b0000 : (steps_s == 3'd1) ? 4'b0001 :
                    (steps_s == 3'd2) ? 4'b0011 : (steps_s == 3'd3) ? 4'b0111 : 4'b1111;
  assign tr_sign  = trim_r_use[7];
  assign tr_mag   = 7'(trim_r_use[7] ? -trim_r_use : trim_r_use);
  assign tf_sign  = trim_f_use[7];
  assign tf_mag   = 7'(trim_f_use[7] ? -trim_f_use : trim_f_use);
  assign or_sign  = offs_r_use[7];
  assign or_mag   = 6'(offs_r_use[7] ? -offs_r_use : offs_r_use);
  assign of_sign  = offs_f_use[7];
  assign of_mag   = 6'(offs_f_use[7] ? -offs_f_use : offs_f_use);

endmodule
