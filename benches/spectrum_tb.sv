`timescale 1ps / 1fs

// rivel_ctrl with rivel_model at its default delays, the case set by +duty, +depth, +profile (left out for an
// unmodulated run), +rate and +periods
module spectrum_tb;

  localparam real T_CLK = 100_000.0;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic [10:0] duty = '0;
  logic [10:0] phase = '0;
  logic        ss_en = 1'b0;
  logic [4:0]  ss_depth = '0;
  logic [15:0] ss_rate = '0;
  logic [1:0]  ss_profile = '0;
  logic [5:0]  ss_start = '0;
  logic        cal_set = 1'b0;
  logic [10:0] cal_in = '0;
  wire         clk_dco;
  wire         run;
  wire         arm;
  wire         arm_set;
  wire         stop_set;
  wire  [15:0] tcode;
  wire         free;
  wire         pulse_en;
  wire         hold;
  wire         cal_done;
  wire  [10:0] cal_word;
  wire         q_hs;
  wire         q_ls;

  rivel_ctrl ctrl (.*);

  rivel_model model (.*);

  initial forever #(T_CLK / 2) clk_ref = ~clk_ref;

  // output edges
  bit watching = 1'b0;

  always @(q_hs)
    if (watching) begin
      if (q_hs === 1'b1) $display("rise %.3f", $realtime);
      else if (q_hs === 1'b0) $display("fall %.3f", $realtime);
      else $display("q_hs unknown at %.3f ps", $realtime);
    end

  // a plan that places or skips a pulse advances the ideal by the extra it used. the rising edge after it
  // applies that decision, and reads both ahead of its own nonblocking updates
  always @(posedge clk_ref)
    if (watching && ctrl.plan_advance) $display("pulse %0d", ctrl.extra);

  int duty_code = 0;
  int depth = 0;
  int profile = -1;
  int rate = 0;
  int periods = 0;
  int word;

  initial begin
    if (!$value$plusargs("periods=%d", periods) || periods <= 0) $fatal(1, "spectrum_tb: +periods=N is missing");
    if (!$value$plusargs("duty=%d", duty_code) || duty_code <= 0 || duty_code > 2047)
      $fatal(1, "spectrum_tb: +duty=N is missing or out of range");
    if (!$value$plusargs("depth=%d", depth) || depth < 0 || depth > 31)
      $fatal(1, "spectrum_tb: +depth=N is missing or out of range");
    void'($value$plusargs("profile=%d", profile));
    void'($value$plusargs("rate=%d", rate));
    if (profile > 2 || profile >= 0 && (rate <= 0 || rate > 65535))
      $fatal(1, "spectrum_tb: profile %0d at rate %0d", profile, rate);
    word = $rtoi(16.0 * T_CLK / model.T_DCO + 0.5);

    // reset, then enable with the word that a calibration at the model's ring period gives
    #(T_CLK / 4);
    rst_n = 1'b0;
    repeat (2) @(posedge clk_ref);
    #(T_CLK / 4);
    rst_n = 1'b1;
    @(posedge clk_ref);
    #(T_CLK / 4);
    duty       = 11'(duty_code);
    ss_en      = profile >= 0;
    ss_depth   = 5'(depth);
    ss_rate    = 16'(rate);
    ss_profile = profile >= 0 ? 2'(profile) : 2'd0;
    cal_set    = 1'b1;
    cal_in     = 11'(word);
    en         = 1'b1;
    watching   = 1'b1;
    repeat (periods) @(posedge clk_ref);
    $display("word = %0d", ctrl.cal_word);
    $finish;
  end

endmodule
