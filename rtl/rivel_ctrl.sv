`timescale 1ps / 1ps

module rivel_ctrl #(
    // offsets in fine steps: K_OFF is the reset path less the set path and must stay under the 16-step
    // floor of the on-time, so that a reset in its own set's period never takes a negative code. E_SET is
    // the set path from a reference edge to q_hs for a set on the second DCO edge, and GUARD the time the
    // ring must be idle before each reference edge
    parameter int K_OFF = 0,
    parameter int E_SET = 27,
    parameter int GUARD = 32,
    // spread-spectrum profile: 64 segments of {negative, slope[7:0], base[9:0]}, segment k at bits 19k
    parameter logic [64*19-1:0] TABLE = rivel_table::PROFILE
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic [10:0] duty,
    input  logic [10:0] phase,
    input  logic        ss_en,
    input  logic [4:0]  ss_depth,
    input  logic [15:0] ss_rate,
    input  logic [1:0]  ss_profile,
    input  logic [5:0]  ss_start,
    input  logic        cal_set,
    input  logic [10:0] cal_in,
    input  logic        clk_dco,
    input  logic        run,
    output logic        arm,
    output logic        arm_set,
    output logic        stop_set,
    output logic [15:0] tcode,
    output logic        free,
    output logic        pulse_en,
    output logic        hold,
    output logic        cal_done,
    output logic [10:0] cal_word
);

  typedef enum logic [2:0] {
    IDLE,
    MEASURE,
    START,
    ACTIVE,
    DRAIN
  } state_t;

  state_t      state;
  logic        en_rise_sync;
  logic        en_sync;
  logic        run_rise_sync;
  logic        count_clear;
  logic [3:0]  window;
  logic [9:0]  rise_count;
  logic [9:0]  fall_count;

  // enable synchroniser: the rising edge samples en, and the state register on the falling
  // edge is the second stage, so the ring can start on the next rising edge
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) en_rise_sync <= 1'b0;
    else en_rise_sync <= en;

  assign en_sync = en_rise_sync;

  // a ring still running at a reference edge loses that period's events
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) run_rise_sync <= 1'b0;
    else run_rise_sync <= run;

  // schedule state, in fine steps from each reference edge plus E_SET: the ideal set of the next pulse
  // with 11 fractional bits, the reset carried into the next period, and the cut taken after an overrun
  logic signed [24:0] position;
  logic               carry;
  logic [10:0]        carry_code;
  logic               committed;
  logic               cut;
  logic        [10:0] phase_taken;

  // the falling edge's plan keeps only its decision; the rising edge then moves the ideal position, so that
  // no adder of the position follows the plan's late inputs
  logic plan_first;
  logic plan_advance;
  logic plan_defer;

  // the set-edge offset phase * W / 2048, with 11 fraction bits, ready a half period before the first plan
  logic [21:0] offset;

  // spread spectrum: the sweep x, its state, and the period T less the word in 1/2048 steps, loaded at the
  // rising edge before each plan
  typedef enum logic [1:0] {
    SPREAD_OFF,
    SPREAD_ON,
    SPREAD_LEAVING
  } spread_t;

  spread_t     spread;
  logic [23:0] sweep;
  logic [18:0] extra;
  logic        landing;
  logic [9:0]  level;
  logic [11:0] period;

  // plan of the next period, loaded by the DCO domain on the first edge of its run
  logic [6:0] coarse;
  logic       coarse_zero;
  logic       coarse_one;
  logic       coarse_low_zero;
  logic       reset_plan;
  logic [6:0] set_code;
  logic       set_zero;
  logic       set_one;
  logic       set_low_zero;
  logic       set_plan;
  logic       stop_plan;

  // planning. duty arrives a fifth of the period after the rising edge, so its path to the falling edge
  // is kept short: positions are compared as whole steps, both candidate codes are followed to the end and
  // one is selected last
  localparam int FRACTION = 11;

  logic               overrun;
  logic               cut_now;
  logic               wanted;
  logic               defer;
  logic               place;
  logic               late_chosen;
  logic signed [13:0] word;
  logic signed [13:0] x_end;
  logic signed [13:0] limit;
  logic signed [13:0] on_time;
  logic signed [24:0] ideal;
  logic               next_committed;
  logic signed [13:0] committed_code;
  logic signed [10:0] best;
  logic signed [13:0] next_reset;
  logic               next_reset_on;
  logic               next_carry;
  logic signed [13:0] next_carry_code;

  // x as whole steps and its fraction
  logic signed [13:0] whole;
  logic               fraction;
  logic               over_half;

  // profile level h(x) in 1/1024. a table segment's slope times the offset in the segment is rounded toward
  // zero, so a table of the triangle or the sawtooth gives exactly the computed profile
  logic [18:0] segment;
  logic [15:0] rise;

  assign segment = TABLE[19*sweep[23:18]+:19];
  assign rise    = segment[17:10] * sweep[17:10];
  assign level   = ss_profile == 2'd0 ? (sweep[23] ? ~sweep[22:13] : sweep[22:13]) :
                   ss_profile == 2'd1 ? sweep[23:14] :
                   segment[18] ? segment[9:0] - rise[15:8] : segment[9:0] + rise[15:8];

  // position after the last plan: advanced by T less the word when the pulse was placed or skipped, a
  // period back when it was deferred
  logic signed [24:0] placed;
  logic signed [24:0] placed_from;
  logic        [18:0] next_extra;
  logic               next_landing;

  assign placed_from = plan_first ? 25'(offset) : position;
  assign placed      = plan_advance ? placed_from + 25'(extra) :
                       plan_defer ? placed_from - (25'(cal_word) <<< FRACTION) : placed_from;

  // T less the word: the profile's share of the depth, or while leaving the distance to the phase offset
  // up to the full depth, so that the sets return exactly to the offset
  always_comb begin
    logic        [25:0] product;
    logic        [21:0] span;
    logic        [18:0] full;
    logic signed [25:0] distance;
    product  = cal_word * ss_depth * level;
    span     = {cal_word, 11'd0};
    full     = 19'(cal_word * 5'd31) << 3;
    distance = 26'(offset) - 26'(placed);
    if (distance < 0) distance = distance + 26'(span);
    else if (distance >= 26'(span)) distance = distance - 26'(span);
    if (distance < 0) distance = distance + 26'(span);
    next_landing = spread == SPREAD_LEAVING && distance <= 26'(full);
    case (spread)
      SPREAD_ON:      next_extra = 19'(product >> 7);
      SPREAD_LEAVING: next_extra = next_landing ? 19'(distance) : full;
      default:        next_extra = '0;
    endcase
  end

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      offset   <= '0;
      position <= '0;
      extra    <= '0;
      landing  <= 1'b0;
    end else begin
      offset   <= phase_taken * cal_word;
      position <= placed;
      extra    <= next_extra;
      landing  <= next_landing;
    end

  assign period = 12'(cal_word) + 12'((extra + 19'd1024) >> 11);

  assign ideal     = state == START ? 25'(offset) : position;
  assign whole     = 14'(ideal >>> FRACTION);
  assign fraction  = ideal[FRACTION-1:0] != '0;
  assign over_half = ideal[FRACTION-1] && ideal[FRACTION-2:0] != '0;

  // a - round(product / 2048), halves rounded up, as one subtraction from the product
  function automatic logic signed [13:0] rounded_less(input logic signed [13:0] a, input logic [22:0] product);
    return 14'(((26'(a) <<< 11) + 26'sd1023 - 26'(product)) >>> 11);
  endfunction

  always_comb begin
    logic signed [10:0] target;
    logic signed [10:0] last_code;
    logic signed [10:0] room_code;
    logic signed [10:0] late_first;
    logic signed [10:0] late_last;
    logic signed [10:0] reset_last;
    logic               room_first;
    logic               reset_first;
    logic               late_above;
    logic               late_below;
    logic        [22:0] product;
    logic               below;
    logic               above;
    logic signed [13:0] same_last;
    logic signed [13:0] cross_first;
    logic signed [13:0] reset_span;
    logic               early_high;
    logic               early_low;
    logic signed [10:0] same_code;
    logic signed [10:0] cross_code;
    logic               early_free;
    logic               late_free;
    logic signed [10:0] early;
    logic signed [10:0] late;
    logic signed [14:0] next_first;
    logic signed [14:0] early_gap;
    logic signed [14:0] late_gap;
    logic               early_defer;
    logic               late_defer;
    logic signed [13:0] early_reset;
    logic signed [13:0] late_carry;

    // limits of the period, cut by an eighth of the word from the plan made just after an overrun
    overrun   = run_rise_sync && (state == ACTIVE || state == DRAIN);
    cut_now   = state != START && (cut || overrun);
    word      = 14'(cal_word);
    x_end     = word - 14'(GUARD + E_SET) - (cut_now ? 14'(cal_word >> 3) : 14'd0);
    limit     = 14'(period) - 14'(GUARD + 16) - (cut_now ? 14'(cal_word >> 3) : 14'd0);
    last_code = 11'(x_end >>> 4);
    wanted    = state != DRAIN && en_sync && duty != '0;

    // the code nearest x, halves rounded up
    target = 11'((whole + 14'sd8) >>> 4);

    // a lost period drops the reset carried from its set. a reset committed to it may have been lost
    // with it after its set fired, so the next period ends that pulse on its first line edge. a set after
    // a committed reset must come 16 steps later, from room_code on
    next_committed = overrun ? committed : carry;
    committed_code = overrun ? 14'sd0 : 14'(carry_code);
    room_code      = 11'((committed_code + 14'(K_OFF + 16 + 15)) >>> 4);

    // the on-time duty * T / 2048, rounded and held to [16, limit], and the three differences that the codes
    // come from. each difference is taken from the product itself, which folds it into the multiplier's
    // adder tree, and both bounds are compared with the product side by side
    product     = duty * period;
    below       = product < 23'(16 * 2048 - 1024);
    above       = product >= (23'(limit + 14'sd1) << 11) - 23'd1024;
    on_time     = below ? 14'sd16 : above ? limit : 14'((product + 23'd1024) >> 11);
    same_last   = below ? x_end - 14'sd16 : above ? x_end - limit : rounded_less(x_end, product);
    cross_first = below ? word + 14'(K_OFF - 16) : above ? word + 14'(K_OFF) - limit :
                  rounded_less(word + 14'(K_OFF), product);
    reset_span  = below ? x_end + word - 14'sd16 : above ? x_end + word - limit : rounded_less(x_end + word, product);
    same_code   = 11'(same_last >>> 4);
    cross_code  = cross_first > 0 ? 11'((cross_first + 14'sd15) >>> 4) : 11'sd0;
    reset_last  = 11'(reset_span >>> 4);
    early_free  = same_last >= 0;

    // set codes whose reset ends in the same period (0 to same_code), and those whose reset crosses into
    // the next (late_first to late_last). a spread on-time can outlast the reference period, so the crossing
    // codes also end where the reset would leave the next period's window
    early_high  = target > same_code;
    early_low   = target < 0;
    early       = early_high ? same_code : early_low ? 11'sd0 : target;

    // the ends of the crossing codes and the clamp of x to them are compared side by side, each against
    // the codes that come straight from the on-time, to keep the path from duty short
    room_first  = next_committed && room_code > cross_code;
    reset_first = reset_last < last_code;
    late_first  = room_first ? room_code : cross_code;
    late_last   = reset_first ? reset_last : last_code;
    late_free   = cross_code <= reset_last && cross_code <= last_code &&
                  (!next_committed || room_code <= reset_last && room_code <= last_code);
    late_above  = reset_first ? target > reset_last : target > last_code;
    late_below  = room_first ? target < room_code : target < cross_code;
    late        = late_above ? late_last : late_below ? late_first : target;
    early_reset = early_high ? x_end - (same_last & 14'sd15) - 14'(K_OFF) :
                  early_low ? on_time - 14'(K_OFF) : (14'(target) <<< 4) + on_time - 14'(K_OFF);
    late_carry  = (14'(late) <<< 4) + on_time - word - 14'(K_OFF);

    // the next period's first free code is strictly nearer when 2 x exceeds the sum of both positions
    next_first  = 15'(word) + (15'(early_free ? 11'sd0 : cross_code) <<< 4);
    early_gap   = (15'(early) <<< 4) + next_first - (15'(whole) <<< 1);
    late_gap    = (15'(late) <<< 4) + next_first - (15'(whole) <<< 1);
    early_defer = early_gap < 0 || early_gap == 0 && fraction || early_gap == 1 && over_half;
    late_defer  = late_gap < 0 || late_gap == 0 && fraction || late_gap == 1 && over_half;

    // the nearer of the two codes, ties to the later one: the later is nearer once x reaches the midpoint
    late_chosen = late_free && (!early_free || whole >= (14'(early) + 14'(late)) <<< 3);
    best        = late_chosen ? late : early;
    defer       = !(early_free || late_free) || (late_chosen ? late_defer : early_defer);

    // after a committed reset the set must leave room, which late_first keeps, and its own reset must
    // cross, since the line has one code a period; otherwise the pulse is skipped
    place = wanted && !defer && (!next_committed || late_chosen);

    next_carry      = place && late_chosen;
    next_carry_code = late_carry;
    next_reset_on   = next_committed || place && !late_chosen;
    next_reset      = next_committed ? committed_code : early_reset;
  end

  // reference domain, falling edge
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      hold            <= 1'b1;
      free            <= 1'b0;
      pulse_en        <= 1'b0;
      count_clear     <= 1'b1;
      window          <= '0;
      cal_done        <= 1'b0;
      cal_word        <= '0;
      plan_first      <= 1'b0;
      plan_advance    <= 1'b0;
      plan_defer      <= 1'b0;
      carry           <= 1'b0;
      carry_code      <= '0;
      committed       <= 1'b0;
      cut             <= 1'b0;
      phase_taken     <= '0;
      spread          <= SPREAD_OFF;
      sweep           <= '0;
      coarse          <= '0;
      coarse_zero     <= 1'b0;
      coarse_one      <= 1'b0;
      coarse_low_zero <= 1'b1;
      reset_plan      <= 1'b0;
      set_code        <= '0;
      set_zero        <= 1'b0;
      set_one         <= 1'b0;
      set_low_zero    <= 1'b1;
      set_plan        <= 1'b0;
      stop_plan       <= 1'b0;
      tcode           <= rivel_pkg::t_code(4'd0);
    end else begin
      // the sweep starts at ss_start at enable and steps once a period. leaving runs until a landing
      // extra has moved a pulse back to the phase offset
      if (state == IDLE || state == MEASURE) begin
        plan_first   <= 1'b0;
        plan_advance <= 1'b0;
        plan_defer   <= 1'b0;
        sweep        <= {ss_start, 18'd0};
        if (ss_en) spread <= SPREAD_ON;
        else spread <= SPREAD_OFF;
      end else begin
        sweep <= sweep + 24'(ss_rate);
        if (ss_en) spread <= SPREAD_ON;
        else if (spread == SPREAD_ON) spread <= SPREAD_LEAVING;
        else if (landing && wanted && !defer) spread <= SPREAD_OFF;
      end

      case (state)
        IDLE: begin
          hold        <= 1'b1;
          phase_taken <= phase;
          if (en_sync && cal_set) begin
            cal_word <= cal_in;
            cal_done <= 1'b1;
            state    <= START;
          end else if (en_sync) begin
            count_clear <= 1'b0;
            free        <= 1'b1;
            window      <= '0;
            cal_done    <= 1'b0;
            state       <= MEASURE;
          end
        end

        // the ring runs from the rising edge after free rises to the rising edge after it falls
        MEASURE: begin
          window <= window + 4'd1;
          if (!en_sync) begin
            free        <= 1'b0;
            count_clear <= 1'b1;
            state       <= IDLE;
          end else if (window == 4'd7) begin
            free <= 1'b0;
          end else if (window == 4'd8) begin
            cal_word    <= {1'b0, rise_count} + {1'b0, fall_count};
            cal_done    <= 1'b1;
            count_clear <= 1'b1;
            state       <= START;
          end
        end

        // hold rises once a period holds no event and nothing is carried out of it
        START, ACTIVE, DRAIN: begin
          cut <= cut_now;
          if (state != DRAIN && !en_sync) state <= DRAIN;
          else if (state == START) state <= ACTIVE;
          if (state == DRAIN && !pulse_en && !next_committed) begin
            hold  <= 1'b1;
            state <= IDLE;
          end else hold <= 1'b0;

          plan_first      <= state == START;
          plan_advance    <= wanted && !defer;
          plan_defer      <= wanted && defer;
          committed       <= next_committed;
          carry           <= next_carry;
          carry_code      <= 11'(next_carry_code);
          reset_plan      <= next_reset_on;
          coarse          <= next_reset[10:4];
          coarse_zero     <= next_reset_on && next_reset[10:4] == '0;
          coarse_one      <= next_reset[10:4] == 7'd1;
          coarse_low_zero <= next_reset[7:4] == '0;
          if (next_reset_on) tcode <= rivel_pkg::t_code(next_reset[3:0]);
          set_plan        <= place;
          set_code        <= best[6:0];
          set_zero        <= place && best == '0;
          set_one         <= best == 11'sd1;
          set_low_zero    <= best[3:0] == '0;
          stop_plan       <= place && (next_committed || next_carry);
          pulse_en        <= place || next_committed;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // edge counters, cleared by the reference domain outside the window
  rivel_edge_count rising (
      .clk  (clk_dco),
      .clear(count_clear),
      .count(rise_count)
  );

  rivel_edge_count falling (
      .clk  (!clk_dco),
      .clear(count_clear),
      .count(fall_count)
  );

  // a reference edge that finds the ring running loses that period's events. the edge's sample of run
  // reaches the DCO domain through two flip-flops
  logic [1:0] overrun_sync;

  always_ff @(posedge clk_dco or negedge rst_n)
    if (!rst_n) overrun_sync <= '0;
    else overrun_sync <= {overrun_sync[0], run_rise_sync};

  // DCO domain: the first edge of a run loads the plan, and a counter for each event arms its clock gate
  // one edge ahead. a DCO period at the slow corner holds no 7-bit decrement, so the low four bits lend to
  // the upper three through a borrow taken one edge ahead
  logic       loaded;
  logic       abort;
  logic       line_on;
  logic       line_fired;
  logic [3:0] count_low;
  logic [2:0] count_high;
  logic       borrow;
  logic       at_one;
  logic       set_on;
  logic       set_fired;
  logic [3:0] set_low;
  logic [2:0] set_high;
  logic       set_borrow;
  logic       set_at_one;

  // a restart that finds the ring still stopping resumes it with no fall of run, and nothing would stop
  // it again. once every event of the run has passed, the line is armed at once so that it stops the
  // ring, and the latch is reset in place of a committed reset that the lost period held. an event still
  // waiting ends the run itself
  logic line_waiting;
  logic set_waiting;

  assign line_waiting = line_on && !line_fired && !arm;
  assign set_waiting  = set_on && !set_fired && !arm_set;

  always_ff @(posedge clk_dco or negedge run) begin
    if (!run) begin
      loaded     <= 1'b0;
      abort      <= 1'b0;
      line_on    <= 1'b0;
      line_fired <= 1'b0;
      count_low  <= '0;
      count_high <= '0;
      borrow     <= 1'b0;
      at_one     <= 1'b0;
      arm        <= 1'b0;
      set_on     <= 1'b0;
      set_fired  <= 1'b0;
      set_low    <= '0;
      set_high   <= '0;
      set_borrow <= 1'b0;
      set_at_one <= 1'b0;
      arm_set    <= 1'b0;
      stop_set   <= 1'b0;
    end else if (!loaded) begin
      loaded     <= 1'b1;
      abort      <= 1'b0;
      line_on    <= reset_plan;
      line_fired <= 1'b0;
      count_low  <= coarse[3:0];
      count_high <= coarse[6:4];
      borrow     <= coarse_low_zero;
      at_one     <= coarse_one;
      arm        <= coarse_zero;
      set_on     <= set_plan;
      set_fired  <= 1'b0;
      set_low    <= set_code[3:0];
      set_high   <= set_code[6:4];
      set_borrow <= set_low_zero;
      set_at_one <= set_one;
      arm_set    <= set_zero;
      stop_set   <= stop_plan;
    end else begin
      abort      <= overrun_sync[0] && !overrun_sync[1] && (line_on || set_on) && !line_waiting &&
                    !set_waiting;
      line_on    <= line_on && !abort;
      line_fired <= line_fired || arm;
      count_low  <= count_low - 4'd1;
      count_high <= count_high - 3'(borrow);
      borrow     <= count_low == 4'd1;
      at_one     <= count_high == '0 && count_low == 4'd2;
      arm        <= abort || at_one && line_on;
      set_on     <= set_on && !abort;
      set_fired  <= set_fired || arm_set;
      set_low    <= set_low - 4'd1;
      set_high   <= set_high - 3'(set_borrow);
      set_borrow <= set_low == 4'd1;
      set_at_one <= set_high == '0 && set_low == 4'd2;
      arm_set    <= set_at_one && set_on;
      stop_set   <= stop_set && !abort;
    end
  end

endmodule

// edge counter of the calibration window. a DCO period at the slow corner holds no 10-bit increment,
// so the count is three parts whose carries are taken one edge ahead; it stops at 1023
module rivel_edge_count (
    input  logic       clk,
    input  logic       clear,
    output logic [9:0] count
);

  logic [3:0] low;
  logic [2:0] middle;
  logic [2:0] high;
  logic       carry_middle;
  logic       carry_high;
  logic       full;

  always_ff @(posedge clk or posedge clear)
    if (clear) begin
      low          <= '0;
      middle       <= '0;
      high         <= '0;
      carry_middle <= 1'b0;
      carry_high   <= 1'b0;
      full         <= 1'b0;
    end else if (!full) begin
      low          <= low + 4'd1;
      middle       <= middle + 3'(carry_middle);
      high         <= high + 3'(carry_high);
      carry_middle <= low == 4'd14;
      carry_high   <= low == 4'd14 && middle == 3'd7;
      full         <= count == 10'd1022;
    end

  assign count = {high, middle, low};

endmodule
