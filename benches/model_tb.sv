`timescale 1ps / 1fs

// each code of the +codes file is held for +repeat periods, then one period at duty 0 lets the last
// reset fire
module model_tb #(
    parameter real T_R = 140.0,
    parameter real T_DCO = 2250.0,
    parameter real T_START = 660.0,
    parameter real T_LINE = 600.0,
    parameter real T_SET = 740.0,
    parameter real T_RESET = 350.0,
    parameter real T_DEAD = 360.0,
    parameter int WORD = 711
);

  localparam real T_CLK = 100000.0;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic [10:0] duty = '0;
  logic        arm, arm_set, stop_set, free, pulse_en, hold, cal_done, clk_dco, run, q_hs, q_ls;
  logic [15:0] tcode;
  logic [10:0] cal_word;

  rivel_ctrl ctrl (
      .clk_ref,
      .rst_n,
      .en,
      .duty,
      .phase     (11'd0),
      .ss_en     (1'b0),
      .ss_depth  (5'd0),
      .ss_rate   (16'd0),
      .ss_profile(2'd0),
      .ss_start  (6'd0),
      .cal_set   (1'b1),
      .cal_in    (11'(WORD)),
      .clk_dco,
      .run,
      .arm,
      .arm_set,
      .stop_set,
      .tcode,
      .free,
      .pulse_en,
      .hold,
      .cal_done,
      .cal_word
  );

  rivel_model #(
      .T_R    (T_R),
      .T_DCO  (T_DCO),
      .T_START(T_START),
      .T_LINE (T_LINE),
      .T_SET  (T_SET),
      .T_RESET(T_RESET),
      .T_DEAD (T_DEAD)
  ) core (
      .clk_ref,
      .arm,
      .arm_set,
      .stop_set,
      .tcode,
      .free,
      .pulse_en,
      .hold,
      .q_hs,
      .q_ls,
      .clk_dco,
      .run
  );

  always #(T_CLK / 2) clk_ref = !clk_ref;

  logic [10:0] codes[2048];
  string       listing;
  int          count;
  int          repeats = 1;
  int          period = 0;

  initial begin
    if (!$value$plusargs("codes=%s", listing) || !$value$plusargs("count=%d", count))
      $fatal(1, "+codes and +count are needed");
    void'($value$plusargs("repeat=%d", repeats));
    if (count < 1 || count > 2048) $fatal(1, "+count=%0d outside 1 to 2048", count);
    if (repeats < 1 || repeats > 4) $fatal(1, "+repeat=%0d outside 1 to 4", repeats);
    $readmemh(listing, codes, 0, count - 1);
    duty = codes[0];

    #1 rst_n = 1'b0;
    #(1.3 * T_CLK) rst_n = 1'b1;
    en = 1'b1;
    #((count * repeats + 8) * T_CLK) $fatal(1, "the run did not finish");
  end

  // gated edges of each period, counted from the first DCO edge after its reference edge; -2 marks a
  // second edge passed by the same gate
  int          dco_edge;
  int          set_edge;
  int          line_edge;
  realtime     started;
  logic [10:0] planned;
  logic [10:0] period_duty;
  logic [15:0] loaded;
  logic        open = 1'b0;

  always @(negedge clk_ref) planned = duty;

  always @(posedge clk_dco) begin
    if (arm_set === 1'b1) set_edge = set_edge < 0 ? dco_edge : -2;
    if (arm === 1'b1) line_edge = line_edge < 0 ? dco_edge : -2;
    dco_edge++;
  end

  // hold fell on the falling edge before, so the period from this edge runs the plan of the duty held
  // at that edge
  always @(posedge clk_ref) begin
    if (open) begin
      $display("period %0.3f %0d %0d %0d %h", started, period_duty, set_edge, line_edge, loaded);
      period++;
    end
    open = rst_n && hold === 1'b0;
    if (open) begin
      if (period == count * repeats + 1) begin
        $display("done");
        $finish(0);
      end
      started = $realtime;
      period_duty = planned;
      loaded = tcode;
      dco_edge = 0;
      set_edge = -1;
      line_edge = -1;
      #(T_CLK / 10) duty = period + 1 < count * repeats ? codes[(period + 1) / repeats] : '0;
    end
  end

  always @(q_hs) $display("q_hs %0.3f %b", $realtime, q_hs);

endmodule
