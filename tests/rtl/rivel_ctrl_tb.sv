`timescale 1ps / 1ps

module rivel_ctrl_tb;

  localparam int K_OFF = 22;  // the value of rtl/rivel_ctrl.sv
  localparam int GUARD = 32;
  localparam time T_CLK = 100_000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic [10:0] duty = '0;
  logic        cal_set = 1'b0;
  logic [10:0] cal_in = '0;
  logic        clk_dco = 1'b0;
  logic        run = 1'b0;
  logic        arm;
  logic [15:0] tcode;
  logic        free;
  logic        pulse_en;
  logic        hold;
  logic        cal_done;
  logic [10:0] cal_word;

  int passed = 0;
  int failed = 0;

  rivel_ctrl #(.K_OFF(K_OFF), .GUARD(GUARD)) dut (.*);

  always #(T_CLK / 2) clk_ref = ~clk_ref;

  // ring stand-in: starts and stops on rising reference edges while free is sampled high
  time t_dco = 1_920;
  logic free_q = 1'b0;
  always @(posedge clk_ref) free_q <= free;
  always @(posedge free_q) begin
    run = 1'b1;
    while (free_q) begin
      #1 clk_dco = 1'b1;
      #(t_dco / 2 - 1) clk_dco = 1'b0;
      #(t_dco / 2);
    end
    run = 1'b0;
  end

  // pulse stand-in: the ring runs on_steps + K_OFF true steps from a rising reference edge, and a ring
  // still running at an edge loses that period's pulse
  localparam time T_DCO_START = 300;  // the ring's run rises after the edge that starts it
  time true_step = 0;
  int  pulses = 0;
  int  lost = 0;

  function automatic int fine_of(logic [15:0] t);
    for (int i = 0; i < 16; i++) if (t[i]) return i;
    return 0;
  endfunction

  always @(posedge clk_ref)
    if (true_step != 0 && pulse_en && !hold) begin
      if (run) lost++;
      else begin
        pulses++;
        run <= #(T_DCO_START) 1'b1;
        run <= #((dut.coarse * 16 + fine_of(tcode) + K_OFF) * true_step) 1'b0;
      end
    end

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic int expected_steps(int d, int word);
    int total = (d * word + 1024) / 2048;
    int ceiling = word - GUARD - K_OFF;
    if (total <= K_OFF) return 0;
    if (total - K_OFF > ceiling) return ceiling;
    return total - K_OFF;
  endfunction

  function automatic logic [15:0] expected_tcode(int fine);
    logic [15:0] t;
    for (int i = 0; i < 16; i++) t[i] = (i < fine || i == fine + 1) ? 1'b0 : 1'b1;
    return t;
  endfunction

  function automatic bit known_outputs();
    return !$isunknown({arm, tcode, free, pulse_en, hold, cal_done, cal_word});
  endfunction

  task automatic switch_off();
    en = 1'b0;
    wait (hold);
    repeat (3) @(posedge clk_ref);
  endtask

  task automatic enable_with_word(int word);
    switch_off();
    cal_set = 1'b1;
    cal_in  = 11'(word);
    #(T_CLK / 4) en = 1'b1;
    wait (!hold);
    #1;
  endtask

  task automatic check_duty(int word, int d);
    int steps;
    duty = 11'(d);
    @(negedge clk_ref);
    #1;
    steps = expected_steps(d, word);
    check(pulse_en == (d != 0), $sformatf("pulse_en word %0d duty %0d", word, d));
    check(dut.coarse == 7'(steps / 16), $sformatf("coarse word %0d duty %0d: %0d, expected %0d",
                                                  word, d, dut.coarse, steps / 16));
    check(tcode == expected_tcode(steps % 16), $sformatf("tcode word %0d duty %0d: %b", word, d, tcode));
  endtask

  int words[2] = '{333, 2000};
  // the four corners' words and the ends of the range
  int drift_words[6] = '{828, 562, 564, 1120, 333, 2000};
  int threshold;
  time t_en;

  initial begin

    // reset
    #(T_CLK * 2);
    check(known_outputs(), "outputs known under reset");
    check(hold && !pulse_en && !free && !arm, "hold asserted, pulse_en, free and arm low under reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    check(known_outputs(), "outputs known after reset");
    check(hold && !pulse_en, "hold stays asserted while disabled");

    // duty scaling
    foreach (words[w]) begin
      enable_with_word(words[w]);
      check(cal_word == 11'(words[w]), "stored word loaded");
      threshold = (K_OFF * 2048 + words[w] - 1) / words[w];
      check_duty(words[w], 0);
      check_duty(words[w], 1);
      check_duty(words[w], threshold - 1);
      check_duty(words[w], threshold);
      check_duty(words[w], threshold + 1);
      check_duty(words[w], threshold + 2);
      check_duty(words[w], 205);
      check_duty(words[w], 1024);
      check_duty(words[w], 1843);
      check_duty(words[w], 2046);
      check_duty(words[w], 2047);
    end

    // drift: a word 12 % above the ring's true steps per period at 90 % duty loses at most one pulse,
    // and every later pulse ends inside its period
    foreach (drift_words[w]) begin
      enable_with_word(drift_words[w]);
      duty = 11'd1843;
      true_step = T_CLK * 112 / (100 * drift_words[w]);
      pulses = 0;
      lost = 0;
      repeat (10) @(posedge clk_ref);
      check(lost <= 1, $sformatf("word %0d, 12 %% high: %0d pulses lost", drift_words[w], lost));
      check(pulses >= 8, $sformatf("word %0d, 12 %% high: %0d pulses in 10 periods", drift_words[w], pulses));
      en = 1'b0;
      wait (!run);
      true_step = 0;
    end

    // no drift: the limit holds and no pulse is lost
    enable_with_word(1000);
    duty = 11'd2047;
    true_step = T_CLK / 1000;
    lost = 0;
    repeat (2) @(negedge clk_ref);
    #1;
    threshold = dut.limit;
    check(threshold == 1000 - GUARD, $sformatf("limit %0d after enable", threshold));
    repeat (6) @(posedge clk_ref);
    check(lost == 0 && dut.limit == threshold, $sformatf("no drift: %0d lost, limit %0d", lost, dut.limit));
    en = 1'b0;
    wait (!run);
    true_step = 0;

    // calibration against the ring stand-in
    duty = 11'd1024;
    switch_off();
    cal_set = 1'b0;
    #(T_CLK / 10) en = 1'b1;
    begin
      t_en = $time;
      @(posedge cal_done);
      check($time - t_en <= 12 * T_CLK, $sformatf("cal_done after %0t", $time - t_en));
      check(cal_word >= 11'(16 * T_CLK / t_dco - 2) && cal_word <= 11'(16 * T_CLK / t_dco + 2),
            $sformatf("cal_word %0d against %0d", cal_word, 16 * T_CLK / t_dco));
      check(hold && !pulse_en, "hold and no pulse while the word is latched");
      @(negedge clk_ref);
      #1;
      check(!hold && pulse_en, "hold released with the first codes, one falling edge after cal_done");
    end

    // disable: pulse_en falls one falling edge before hold rises
    repeat (2) @(negedge clk_ref);
    en = 1'b0;
    wait (!pulse_en);
    #1;
    check(!hold, "hold still low when pulse_en falls");
    @(negedge clk_ref);
    #1;
    check(hold, "hold rises one falling edge later");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
