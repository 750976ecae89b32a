`timescale 1ps / 1ps

module rivel_ctrl #(
    // reset-path offset in fine steps, first DCO period included: the pwm bench at tt (commit 73bb25f,
    // K_OFF 24) measured on-times 0.27 to 0.31 ns short at a 120 ps step, 2.4 steps (doc/design_notes.md)
    parameter int K_OFF = 0,
    parameter int E_SET = 27,
    parameter int GUARD = 32
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic [10:0] duty,
    input  logic [10:0] phase,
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
    STOP
  } state_t;

  state_t      state;
  logic        en_rise_sync;
  logic        en_sync;
  logic        run_rise_sync;
  logic        overrun;
  logic [10:0] cut_limit;
  logic [10:0] next_limit;
  logic        count_clear;
  logic [3:0]  window;
  logic [9:0]  rise_count;
  logic [9:0]  fall_count;
  logic [10:0] limit;
  logic [6:0]  coarse;
  logic        coarse_zero;
  logic        coarse_one;
  logic        coarse_low_zero;
  logic [10:0] on_steps;

  // enable synchroniser: the rising edge samples en, and the state register on the falling
  // edge is the second stage, so the ring can start on the next rising edge
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) en_rise_sync <= 1'b0;
    else en_rise_sync <= en;

  assign en_sync = en_rise_sync;

  // ring still running at a reference edge means the on-time limit is too long
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) run_rise_sync <= 1'b0;
    else run_rise_sync <= run;

  // one cut of an eighth of the word after an overrun, so a drift of up to 12 % loses only the
  // pulse that found the ring running; the codes of the next period already take the cut limit.
  // the pulse that the edge after a cut finds running was started under the old limit, so that
  // overrun takes no second cut
  logic just_cut;

  assign overrun    = run_rise_sync && state == ACTIVE && !just_cut;
  assign cut_limit  = limit > (cal_word >> 3) + 11'(32) ? limit - (cal_word >> 3) : 11'(32);
  assign next_limit = state == START ? cal_word - 11'(GUARD + E_SET) : overrun ? cut_limit : limit;
  assign on_steps   = rivel_pkg::on_steps(duty, cal_word, next_limit, K_OFF);

  // reference domain, falling edge
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      just_cut    <= 1'b0;
      hold        <= 1'b1;
      free        <= 1'b0;
      pulse_en    <= 1'b0;
      count_clear <= 1'b1;
      window      <= '0;
      cal_done    <= 1'b0;
      cal_word    <= '0;
      limit       <= '0;
      coarse      <= '0;
      coarse_zero <= 1'b1;
      coarse_one  <= 1'b0;
      coarse_low_zero <= 1'b1;
      tcode       <= rivel_pkg::t_code(4'd0);
    end else begin
      just_cut <= overrun;
      case (state)
        IDLE: begin
          hold     <= 1'b1;
          pulse_en <= 1'b0;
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

        START: begin
          limit    <= next_limit;
          coarse          <= on_steps[10:4];
          coarse_zero     <= on_steps[10:4] == '0;
          coarse_one      <= on_steps[10:4] == 7'd1;
          coarse_low_zero <= on_steps[7:4] == '0;
          tcode    <= rivel_pkg::t_code(on_steps[3:0]);
          hold     <= 1'b0;
          pulse_en <= duty != '0 && en_sync;
          if (en_sync) state <= ACTIVE;
          else state <= STOP;
        end

        ACTIVE: begin
          coarse          <= on_steps[10:4];
          coarse_zero     <= on_steps[10:4] == '0;
          coarse_one      <= on_steps[10:4] == 7'd1;
          coarse_low_zero <= on_steps[7:4] == '0;
          tcode    <= rivel_pkg::t_code(on_steps[3:0]);
          pulse_en <= duty != '0 && en_sync;
          limit    <= next_limit;
          if (!en_sync) state <= STOP;
        end

        // pulse_en fell one period ago, so no pulse is running when hold rises
        STOP: begin
          hold     <= 1'b1;
          pulse_en <= 1'b0;
          state    <= IDLE;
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

  // a reference edge that finds the ring still stopping after its line output restarts it with no
  // fall of run, and the counter would wrap through 128 periods. that edge's sample of run, taken
  // through two DCO flip-flops, loads the counter again once the line has been entered
  logic [1:0] overrun_sync;

  always_ff @(posedge clk_dco or negedge rst_n)
    if (!rst_n) overrun_sync <= '0;
    else overrun_sync <= {overrun_sync[0], run_rise_sync};

  // coarse counter, DCO domain; the first edge of a run loads it. a DCO period at the slow corner
  // holds no 7-bit decrement, so the low four bits lend to the upper three through a borrow taken one
  // edge ahead, the compares for arm are taken one edge ahead or in the reference domain, and a
  // reload is decided one edge ahead
  logic       loaded;
  logic       reload;
  logic       load;
  logic       fired;
  logic [3:0] count_low;
  logic [2:0] count_high;
  logic       borrow;
  logic       at_one;

  // interim: every set on the second DCO edge, the line output stops the ring
  assign stop_set = 1'b0;

  assign load = !loaded || reload;

  always_ff @(posedge clk_dco or negedge run) begin
    if (!run) begin
      loaded     <= 1'b0;
      reload     <= 1'b0;
      fired      <= 1'b0;
      count_low  <= '0;
      count_high <= '0;
      borrow     <= 1'b0;
      at_one     <= 1'b0;
      arm        <= 1'b0;
      arm_set    <= 1'b0;
    end else if (load) begin
      loaded     <= 1'b1;
      reload     <= 1'b0;
      fired      <= 1'b0;
      count_low  <= coarse[3:0];
      count_high <= coarse[6:4];
      borrow     <= coarse_low_zero;
      at_one     <= coarse_one;
      arm        <= coarse_zero && !free;
      arm_set    <= !reload && !free;
    end else begin
      reload     <= (fired || arm) && overrun_sync[0] && !overrun_sync[1];
      fired      <= fired || arm;
      count_low  <= count_low - 4'd1;
      count_high <= count_high - 3'(borrow);
      borrow     <= count_low == 4'd1;
      at_one     <= count_high == '0 && count_low == 4'd2;
      arm        <= at_one && !free;
      arm_set    <= 1'b0;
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
