`timescale 1ps / 1fs

package logic_roles;
  localparam int TYPICAL = 0;
  localparam int CORNER = 1;
  localparam int RANGE = 2;
  localparam int DRIFT = 3;
  localparam int STEADY = 4;
  localparam int STAND_IN = 5;
endpackage

// rivel_ctrl with rivel_model at one set of ring delays, running the sequence of its role
module logic_unit #(
    parameter string NAME   = "tt",
    parameter int    ROLE   = logic_roles::CORNER,
    parameter real   T_R    = 140.7,
    parameter real   T_DCO  = 2249.0,
    parameter int    WORD   = 711,
    parameter int    DUTY   = 1843,
    parameter int    DRIFT  = 12,
    parameter bit    LISTED = 1'b0
);

  localparam real T_CLK = 100_000.0;
  localparam real RUNT = 1000.0;

  // offsets of the model's defaults, scaled with the step
  localparam real SCALE = T_R / 140.7;
  localparam real T_START = 660.0 * SCALE;
  localparam real T_LINE = 400.0 * SCALE;
  localparam real T_SET = 740.0 * SCALE;
  localparam real T_RESET = 345.0 * SCALE;
  localparam real T_DEAD = 353.0 * SCALE;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic [10:0] duty = '0;
  logic [10:0] phase = '0;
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

  rivel_model #(
      .T_R(T_R),
      .T_DCO(T_DCO),
      .T_START(T_START),
      .T_LINE(T_LINE),
      .T_SET(T_SET),
      .T_RESET(T_RESET),
      .T_DEAD(T_DEAD)
  ) model (.*);

  // the clock stops once the unit's sequence is done, so an idle unit costs the others nothing
  bit done = 1'b0;

  initial while (!done) #(T_CLK / 2) clk_ref = ~clk_ref;

  // the logic's own offset and guard
  int k_off;
  int guard;

  initial begin
    k_off = ctrl.K_OFF;
    guard = ctrl.GUARD;
  end

  // results
  int    passed = 0;
  int    failed = 0;
  int    missed = 0;
  int    missed_cases = 0;
  string case_name = "start-up";
  bit    case_listed = 1'b0;
  int    case_failures = 0;

  function automatic void fail(input string what);
    case_failures++;
    if (case_listed) begin
      missed++;
      $display("MISS %s, %s: %s", NAME, case_name, what);
    end else begin
      failed++;
      $display("FAIL %s, %s: %s", NAME, case_name, what);
    end
  endfunction

  function automatic void check(input bit condition, input string what);
    if (condition) passed++;
    else fail(what);
  endfunction

  // a listed case that passes fails, so the list is kept to the cases that miss
  function automatic void begin_case(input string name, input bit listed = 1'b0);
    case_name = name;
    case_listed = listed;
    case_failures = 0;
  endfunction

  function automatic void end_case();
    if (case_listed && case_failures == 0) begin
      failed++;
      $display("FAIL %s, %s: listed as a miss but passes", NAME, case_name);
    end else if (case_listed) missed_cases++;
    case_listed = 1'b0;
  endfunction

  // unknown outputs, from the first reference edge under rst_n on; the ring's free flip-flop has no
  // reset, so the model's ring is unknown until a reference edge samples free
  localparam int OUTPUTS = 11;
  string names[OUTPUTS] = '{
      "arm", "tcode", "free", "pulse_en", "hold", "cal_done", "cal_word", "q_hs", "q_ls", "clk_dco", "run"
  };
  bit [OUTPUTS-1:0] unknown_seen = '0;
  bit watching = 1'b0;

  function automatic bit [OUTPUTS-1:0] unknown_now();
    unknown_now[0]  = $isunknown(arm);
    unknown_now[1]  = $isunknown(tcode);
    unknown_now[2]  = $isunknown(free);
    unknown_now[3]  = $isunknown(pulse_en);
    unknown_now[4]  = $isunknown(hold);
    unknown_now[5]  = $isunknown(cal_done);
    unknown_now[6]  = $isunknown(cal_word);
    unknown_now[7]  = $isunknown(q_hs);
    unknown_now[8]  = $isunknown(q_ls);
    unknown_now[9]  = $isunknown(clk_dco);
    unknown_now[10] = $isunknown(run);
  endfunction

  function automatic void look_for_unknowns();
    bit [OUTPUTS-1:0] found = unknown_now();
    for (int i = 0; i < OUTPUTS; i++)
      if (found[i] && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        $display("UNKNOWN %s: %s at %.3f ns", NAME, names[i], $realtime / 1000.0);
      end
  endfunction

  initial begin
    wait (rst_n === 1'b0);
    #1;
    if (ROLE == logic_roles::TYPICAL)
      for (int i = 0; i < OUTPUTS; i++)
        if (unknown_now() & (1 << i))
          $display("note: %s unknown under rst_n before the first reference edge", names[i]);
    @(posedge clk_ref);
    watching = 1'b1;
    #(0.001) look_for_unknowns();
  end

  always @(arm or tcode or free or pulse_en or hold or cal_done or cal_word or q_hs or q_ls or clk_dco or
           run or clk_ref)
    if (watching) #(0.001) look_for_unknowns();

  // output monitors: no overlap, both low under hold, no pulse under 1 ns
  realtime hs_rise = -1.0;
  realtime hs_fall = -1.0;
  realtime ls_rise = -1.0;

  always @(q_hs or q_ls)
    if (q_hs === 1'b1 && q_ls === 1'b1)
      fail($sformatf("q_hs and q_ls both high at %.3f ns", $realtime / 1000.0));

  always @(hold or q_hs or q_ls)
    #(0.001)
      if (hold === 1'b1 && (q_hs !== 1'b0 || q_ls !== 1'b0))
        fail($sformatf("an output is not low under hold at %.3f ns", $realtime / 1000.0));

  always @(posedge q_hs) if (q_hs === 1'b1) hs_rise = $realtime;

  always @(negedge q_hs)
    if (q_hs === 1'b0 && hs_rise >= 0.0) begin
      hs_fall = $realtime;
      if (hs_fall - hs_rise < RUNT)
        fail($sformatf("q_hs pulse of %.0f ps at %.3f ns", hs_fall - hs_rise, $realtime / 1000.0));
    end

  always @(posedge q_ls) if (q_ls === 1'b1) ls_rise = $realtime;

  always @(negedge q_ls)
    if (q_ls === 1'b0 && ls_rise >= 0.0 && $realtime - ls_rise < RUNT)
      fail($sformatf("q_ls pulse of %.0f ps at %.3f ns", $realtime - ls_rise, $realtime / 1000.0));

  // pulses recorded for the drift cases
  localparam int RECORDS = 64;
  realtime rises[RECORDS];
  realtime falls[RECORDS];
  int      rise_total = 0;
  int      fall_total = 0;
  bit      recording = 1'b0;

  always @(posedge q_hs)
    if (recording && q_hs === 1'b1 && rise_total < RECORDS) rises[rise_total++] = $realtime;

  always @(negedge q_hs)
    if (recording && q_hs === 1'b0 && fall_total < RECORDS) falls[fall_total++] = $realtime;

  // expected codes, written apart from rivel_pkg
  function automatic int expected_steps(input int d, input int word);
    int total = (d * word + 1024) / 2048;
    int ceiling = word - guard - k_off;
    if (total <= k_off) return 0;
    if (total - k_off > ceiling) return ceiling;
    return total - k_off;
  endfunction

  function automatic logic [15:0] expected_tcode(input int fine);
    logic [15:0] t;
    for (int i = 0; i < 16; i++) t[i] = (i < fine || i == fine + 1) ? 1'b0 : 1'b1;
    return t;
  endfunction

  // the lowest duty code with on_steps above 0, and the lowest at the guard's ceiling
  function automatic int lower_threshold(input int word);
    for (int d = 1; d < 2048; d++) if (expected_steps(d, word) > 0) return d;
    return 2048;
  endfunction

  function automatic int upper_threshold(input int word);
    for (int d = 1; d < 2048; d++) if (expected_steps(d, word) == word - guard - k_off) return d;
    return 2048;
  endfunction

  // on-time bound: the rounding of D * word / 2048 to whole steps (half a step); the word's error against
  // T_CLK / T_R over the steps taken, which is the calibration's 2 counts (or a stored word's own error)
  // plus the ring's span error in 16 T_CLK / T_DCO; the span error of each coarse count; and the model's
  // offset (first DCO period, start, line, reset less set) against the K_OFF steps the logic takes off.
  // the shortest on-time and the guard clamp the steps, and so the programmed on-time
  real word_allowance = 2.0;
  real worst_error = 0.0;
  real worst_margin = 1.0e9;

  function automatic real clamped_steps(input int d, input int word);
    real exact = d * word / 2048.0;
    if (exact < k_off) return k_off;
    if (exact > word - guard) return word - guard;
    return exact;
  endfunction

  function automatic real programmed_ontime(input int d, input int word);
    return clamped_steps(d, word) * T_CLK / word;
  endfunction

  function automatic real ontime_bound(input int d, input int word);
    real steps = clamped_steps(d, word);
    int coarse = expected_steps(d, word) / 16;
    real offset = T_DCO + T_START + T_LINE + T_RESET - T_SET;
    real word_error = word_allowance + abs_real(16.0 * T_CLK / T_DCO - T_CLK / T_R);
    return 0.5 * T_R + steps / word * word_error * T_R + coarse * abs_real(T_DCO - 16.0 * T_R)
        + abs_real(offset - k_off * T_R) + 0.01;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // the pulse set at an edge, judged once the next edge has come
  function automatic void judge_pulse(input int d, input int word, input realtime set_edge);
    real width;
    real error;
    real bound;
    if (d == 0) begin
      check(hs_rise < set_edge, $sformatf("duty 0 gives a pulse at %.3f ns", hs_rise / 1000.0));
      return;
    end
    if (!(hs_rise > set_edge && hs_rise < set_edge + T_CLK)) begin
      fail($sformatf("no pulse for duty %0d, word %0d", d, word));
      return;
    end
    if (!(hs_fall > hs_rise)) begin
      fail($sformatf("pulse for duty %0d, word %0d does not end inside its period", d, word));
      return;
    end
    width = hs_fall - hs_rise;
    error = width - programmed_ontime(d, word);
    bound = ontime_bound(d, word);
    if (abs_real(error) > worst_error) worst_error = abs_real(error);
    if (bound - abs_real(error) < worst_margin) worst_margin = bound - abs_real(error);
    check(abs_real(error) <= bound,
          $sformatf("duty %0d, word %0d: on-time %.3f ns, programmed %.3f ns, error %.1f ps over %.1f ps",
                    d, word, width / 1000.0, programmed_ontime(d, word) / 1000.0, error, bound));
  endfunction

  // duty codes one period apart, from codes; each pulse is judged at the edge after the one that set it
  int codes[$];

  task automatic sweep();
    realtime set_edge;
    int word = cal_word;
    int count = codes.size();
    @(posedge clk_ref);
    #1000 duty = 11'(codes[0]);
    @(posedge clk_ref);
    set_edge = $realtime;
    #1000 if (count > 1) duty = 11'(codes[1]);
    for (int i = 0; i < count; i++) begin
      @(posedge clk_ref);
      #1;
      judge_pulse(codes[i], word, set_edge);
      set_edge = $realtime - 1;
      #999 if (i + 2 < count) duty = 11'(codes[i+2]);
    end
  endtask

  // thresholds, the datasheet's duties and every 31st code
  function automatic void sample_codes(input int word);
    int low = lower_threshold(word);
    int high = upper_threshold(word);
    codes = '{0, 1, 2, 3, low - 1, low, low + 1, 205, 1024, 1843, high - 1, high, high + 1, 2046, 2047};
    for (int d = 31; d < 2048; d += 31) codes.push_back(d);
  endfunction

  // enable sequences
  task automatic switch_off();
    en = 1'b0;
    for (int i = 0; i < 8 && !hold; i++) begin
      @(negedge clk_ref);
      #1;
    end
    check(hold, "hold rises after en falls");
    repeat (3) @(posedge clk_ref);
  endtask

  task automatic enable_with_word(input int word);
    switch_off();
    cal_set = 1'b1;
    cal_in  = 11'(word);
    #(T_CLK / 4) en = 1'b1;
    for (int i = 0; i < 8 && hold; i++) begin
      @(negedge clk_ref);
      #1;
    end
    check(!hold, "hold falls after en rises with cal_set");
    check(cal_word == 11'(word), $sformatf("stored word %0d loaded: %0d", word, cal_word));
    word_allowance = abs_real(word - 16.0 * T_CLK / T_DCO);
    check(cal_done, "cal_done with a stored word");
  endtask

  realtime cal_done_rise = -1.0;

  always @(posedge cal_done) cal_done_rise = $realtime;

  task automatic calibrate(input real phase);
    realtime start;
    real cycles;
    real ideal = 16.0 * T_CLK / T_DCO;
    int i;
    switch_off();
    cal_set = 1'b0;
    duty = 11'd1024;
    word_allowance = 2.0;
    #(phase * T_CLK) en = 1'b1;
    start = $realtime;
    for (i = 0; i < 30 && cal_done_rise < start; i++) begin
      @(negedge clk_ref);
      #1;
    end
    cycles = (cal_done_rise - start) / T_CLK;
    check(cal_done_rise > start, "cal_done rises");
    check(cycles <= 12.0, $sformatf("cal_done %.2f cycles after en", cycles));
    check(abs_real(cal_word - ideal) <= 2.0, $sformatf("cal_word %0d against %.2f", cal_word, ideal));
    check(hold && !pulse_en, "hold and no pulse while the word is latched");
    $display("%s: cal_word %0d against 16 T_CLK / T_DCO = %.2f, cal_done after %.2f cycles", NAME, cal_word,
             ideal, cycles);
    @(negedge clk_ref);
    #1;
    check(!hold && pulse_en, "hold released with the first codes, one falling edge after cal_done");
  endtask

  task automatic start_up();
    begin_case("reset");
    #1000 rst_n = 1'b0;
    @(posedge clk_ref);
    repeat (2) @(negedge clk_ref);
    #1;
    check(unknown_now() == '0, "outputs known under reset");
    check(hold === 1'b1 && pulse_en === 1'b0 && free === 1'b0 && arm === 1'b0,
          "hold asserted, pulse_en, free and arm low under reset");
    check(q_hs === 1'b0 && q_ls === 1'b0 && run === 1'b0, "outputs low and ring stopped under reset");
    check(cal_done === 1'b0 && cal_word === '0, "no word under reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    #1;
    check(unknown_now() == '0, "outputs known after reset");
    check(hold && !pulse_en, "hold stays asserted while disabled");
    end_case();
  endtask

  // the logic's codes, read at the falling edge that computes them
  task automatic check_codes(input int word, input int d);
    int steps;
    duty = 11'(d);
    @(negedge clk_ref);
    #1;
    steps = expected_steps(d, word);
    check(pulse_en == (d != 0), $sformatf("pulse_en word %0d duty %0d", word, d));
    check(ctrl.coarse == 7'(steps / 16), $sformatf("coarse word %0d duty %0d: %0d, expected %0d", word, d,
                                                   ctrl.coarse, steps / 16));
    check(tcode == expected_tcode(steps % 16), $sformatf("tcode word %0d duty %0d: %b", word, d, tcode));
  endtask

  // duty codes whose on_steps are 16c, 16c + 15, 16(c + 1) and 16(c + 1) + 1
  function automatic int duty_for_steps(input int word, input int steps);
    for (int d = 1; d < 2048; d++) if (expected_steps(d, word) == steps) return d;
    return -1;
  endfunction

  task automatic code_steps(input int coarse);
    int word = cal_word;
    int targets[4] = '{16 * coarse, 16 * coarse + 15, 16 * (coarse + 1), 16 * (coarse + 1) + 1};
    int step_codes[4];
    real widths[4];
    real expected[3] = '{15.0 * T_R, T_DCO - 15.0 * T_R, T_R};
    realtime set_edge;
    foreach (targets[i]) begin
      step_codes[i] = duty_for_steps(word, targets[i]);
      check(step_codes[i] > 0, $sformatf("a duty code reaches on_steps %0d at word %0d", targets[i], word));
    end
    if (step_codes[0] <= 0 || step_codes[1] <= 0 || step_codes[2] <= 0 || step_codes[3] <= 0) return;
    @(posedge clk_ref);
    #1000 duty = 11'(step_codes[0]);
    @(posedge clk_ref);
    set_edge = $realtime;
    #1000 duty = 11'(step_codes[1]);
    for (int i = 0; i < 4; i++) begin
      @(posedge clk_ref);
      #1;
      judge_pulse(step_codes[i], word, set_edge);
      widths[i] = hs_fall - hs_rise;
      set_edge = $realtime - 1;
      #999 if (i + 2 < 4) duty = 11'(step_codes[i+2]);
    end
    for (int i = 0; i < 3; i++)
      check(abs_real(widths[i+1] - widths[i] - expected[i]) <= 0.5 * T_R,
            $sformatf("step from on_steps %0d to %0d: %.1f ps, expected %.1f ps", targets[i], targets[i+1],
                      widths[i+1] - widths[i], expected[i]));
  endtask

  // drift: at most one lost pulse, then every pulse ends inside its period; the pulse that overruns
  // into the lost period may end inside the next one
  task automatic drift_case(input int word, input int d, input int periods);
    realtime first;
    int      found[RECORDS];
    int      lost = 0;
    int      pulses = 0;
    duty = 11'(d);
    enable_with_word(word);
    rise_total = 0;
    fall_total = 0;
    recording = 1'b1;
    @(posedge clk_ref);
    first = $realtime;
    repeat (periods + 1) @(posedge clk_ref);
    recording = 1'b0;
    for (int k = 0; k <= periods; k++) begin
      found[k] = -1;
      for (int i = 0; i < rise_total; i++)
        if (rises[i] > first + k * T_CLK && rises[i] < first + (k + 1) * T_CLK) found[k] = i;
    end
    for (int k = 0; k < periods; k++) begin
      realtime ends = -1.0;
      realtime limit = first + (found[k+1] < 0 ? k + 2 : k + 1) * T_CLK;
      if (found[k] < 0) begin
        lost++;
        continue;
      end
      pulses++;
      for (int j = fall_total - 1; j >= 0; j--) if (falls[j] > rises[found[k]]) ends = falls[j];
      check(ends > 0.0 && ends < limit, $sformatf("pulse of period %0d ends %.3f ns after its edge", k,
                                                  ends < 0.0 ? -1.0 : (ends - first - k * T_CLK) / 1000.0));
    end
    check(lost <= 1, $sformatf("%0d pulses lost in %0d periods", lost, periods));
    check(pulses >= periods - 2, $sformatf("%0d pulses in %0d periods", pulses, periods));
    en = 1'b0;
    for (int i = 0; i < 400 && run; i++) @(posedge clk_dco or negedge run);
  endtask

  int low;
  int high;
  int limit;

  initial begin
    start_up();

    case (ROLE)

      logic_roles::TYPICAL: begin
        begin_case("calibration");
        calibrate(0.1);
        end_case();

        begin_case("every duty code");
        codes = {};
        for (int d = 0; d < 2048; d++) codes.push_back(d);
        sweep();
        $display("%s: every duty code at word %0d, worst on-time error %.1f ps, least margin %.1f ps", NAME,
                 cal_word, worst_error, worst_margin);
        end_case();

        begin_case("code steps");
        code_steps(0);
        code_steps(20);
        end_case();

        begin_case("enable, disable and enable again");
        repeat (2) @(negedge clk_ref);
        en = 1'b0;
        for (int i = 0; i < 4 && pulse_en; i++) begin
          @(negedge clk_ref);
          #1;
        end
        check(!pulse_en, "pulse_en falls after en");
        check(!hold, "hold still low when pulse_en falls");
        @(negedge clk_ref);
        #1;
        check(hold, "hold rises one falling edge later");
        hs_rise = -1.0;
        repeat (3) @(posedge clk_ref);
        #(T_CLK / 2);
        check(hs_rise < 0.0, "no pulse while disabled");
        calibrate(0.6);
        codes = '{205, 1024, 1843};
        sweep();
        end_case();

        begin_case("hold under rst_n");
        duty = 11'd1843;
        @(posedge clk_ref);
        #(T_CLK * 0.3) rst_n = 1'b0;
        #(0.001);
        check(hold === 1'b1, "hold rises with rst_n");
        check(q_hs === 1'b0 && q_ls === 1'b0, "both outputs low with rst_n, in a pulse");
        hs_rise = -1.0;
        repeat (3) @(posedge clk_ref);
        #1;
        check(hs_rise < 0.0 && hold === 1'b1 && cal_done === 1'b0, "no pulse and no word under rst_n");
        rst_n = 1'b1;
        for (int i = 0; i < 30 && !cal_done; i++) begin
          @(negedge clk_ref);
          #1;
        end
        check(cal_done, "calibration after rst_n with en held high");
        end_case();

        begin_case("cal_set with cal_in");
        enable_with_word(700);
        codes = '{1, 205, 1024, 1843, 2047};
        sweep();
        end_case();
      end

      logic_roles::CORNER: begin
        begin_case("calibration");
        calibrate(0.4);
        end_case();
        begin_case("sampled duty codes");
        sample_codes(cal_word);
        sweep();
        end_case();
        begin_case("code steps");
        code_steps(0);
        code_steps(20);
        end_case();
        begin_case("cal_set with cal_in");
        enable_with_word(WORD);
        codes = '{1, 205, 1024, 1843, 2047};
        sweep();
        end_case();
      end

      logic_roles::RANGE: begin
        begin_case("calibration");
        calibrate(0.9);
        end_case();
        begin_case($sformatf("codes at word %0d", WORD));
        enable_with_word(WORD);
        low = (k_off * 2048 + WORD - 1) / WORD;
        high = upper_threshold(WORD);
        codes = '{0, 1, low - 1, low, low + 1, low + 2, 205, 1024, 1843, high - 1, high, high + 1, 2046,
                  2047};
        foreach (codes[i]) check_codes(WORD, codes[i]);
        sample_codes(WORD);
        sweep();
        end_case();
      end

      logic_roles::DRIFT: begin
        begin_case($sformatf("drift of %0d %% at word %0d, duty %0d", DRIFT, WORD, DUTY), LISTED);
        drift_case(WORD, DUTY, 10);
        end_case();
      end

      logic_roles::STEADY: begin
        begin_case("no drift");
        duty = 11'd2047;
        enable_with_word(WORD);
        repeat (2) @(negedge clk_ref);
        #1;
        begin
          limit = ctrl.limit;
          check(limit == WORD - guard, $sformatf("limit %0d after enable", limit));
          @(posedge clk_ref);
          rise_total = 0;
          recording = 1'b1;
          repeat (5) begin
            @(posedge clk_ref);
            check(run === 1'b0, "ring stopped at the reference edge");
          end
          #(T_CLK / 2) recording = 1'b0;
          check(rise_total == 6 && ctrl.limit == limit,
                $sformatf("no drift: %0d pulses in 6 periods, limit %0d", rise_total, ctrl.limit));
        end
        end_case();
      end

      logic_roles::STAND_IN: begin
        begin_case("calibration against the ring of 1.92 ns");
        calibrate(0.1);
        repeat (2) @(negedge clk_ref);
        en = 1'b0;
        for (int i = 0; i < 4 && pulse_en; i++) begin
          @(negedge clk_ref);
          #1;
        end
        check(!pulse_en && !hold, "hold still low when pulse_en falls");
        @(negedge clk_ref);
        #1;
        check(hold, "hold rises one falling edge later");
        end_case();
      end

      default: fail($sformatf("no role %0d", ROLE));
    endcase

    en = 1'b0;
    repeat (2) @(posedge clk_ref);
    done = 1'b1;
    logic_tb.report(passed, failed, missed_cases, $countones(unknown_seen));
  end

endmodule

module logic_tb;

  int passed = 0;
  int failed = 0;
  int missed = 0;
  int unknown = 0;
  int finished = 0;

  task automatic report(input int unit_passed, input int unit_failed, input int unit_missed,
                        input int unit_unknown);
    passed += unit_passed;
    failed += unit_failed;
    missed += unit_missed;
    unknown += unit_unknown;
    finished++;
  endtask

  // extracted array at each corner (t_R, T_DCO), and the ends of the word's range
  logic_unit #(.NAME("tt"), .ROLE(logic_roles::TYPICAL), .T_R(140.7), .T_DCO(2249.0)) tt ();
  logic_unit #(.NAME("ss_cold"), .ROLE(logic_roles::CORNER), .T_R(209.8), .T_DCO(3338.0), .WORD(479))
      ss_cold ();
  logic_unit #(.NAME("ss_hot"), .ROLE(logic_roles::CORNER), .T_R(206.3), .T_DCO(3289.0), .WORD(486))
      ss_hot ();
  logic_unit #(.NAME("ff_cold"), .ROLE(logic_roles::CORNER), .T_R(103.7), .T_DCO(1665.0), .WORD(961))
      ff_cold ();
  logic_unit #(.NAME("word 333"), .ROLE(logic_roles::RANGE), .T_R(1.6e6 / 333 / 16), .T_DCO(1.6e6 / 333),
               .WORD(333)) low_end ();
  logic_unit #(.NAME("word 2000"), .ROLE(logic_roles::RANGE), .T_R(50.0), .T_DCO(800.0), .WORD(2000))
      high_end ();

  // a steady word, and the ring of the schematic at tt
  logic_unit #(.NAME("word 1000"), .ROLE(logic_roles::STEADY), .T_R(100.0), .T_DCO(1600.0), .WORD(1000))
      steady ();
  logic_unit #(.NAME("ring 1.92 ns"), .ROLE(logic_roles::STAND_IN), .T_R(120.0), .T_DCO(1920.0)) stand_in ();

  // drift: the ring 12 % slower than the one that gave the word, at 90 % duty
  function automatic int corner_word(input int i);
    return i == 0 ? 711 : i == 1 ? 479 : i == 2 ? 486 : 961;
  endfunction

  function automatic real corner_step(input int i);
    return i == 0 ? 140.7 : i == 1 ? 209.8 : i == 2 ? 206.3 : 103.7;
  endfunction

  function automatic real corner_period(input int i);
    return i == 0 ? 2249.0 : i == 1 ? 3338.0 : i == 2 ? 3289.0 : 1665.0;
  endfunction

  for (genvar i = 0; i < 4; i++) begin : corner_drift
    logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(1.12 * corner_step(i)),
                 .T_DCO(1.12 * corner_period(i)), .WORD(corner_word(i)), .DUTY(1843)) unit ();
  end

  // the same at the words of the schematic's corners and at the ends of the range
  function automatic int schematic_word(input int i);
    return i == 0 ? 828 : i == 1 ? 562 : i == 2 ? 564 : i == 3 ? 1120 : i == 4 ? 333 : 2000;
  endfunction

  for (genvar i = 0; i < 6; i++) begin : word_drift
    logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(1.12e5 / schematic_word(i)),
                 .T_DCO(16 * 1.12e5 / schematic_word(i)), .WORD(schematic_word(i)), .DUTY(1843)) unit ();
  end

  // drift of 1 to 11 % at the typical corner's word, at 90 % duty and at the top code
  function automatic bit listed_miss(input int percent, input int duty);
    return 1'b0;
  endfunction

  for (genvar percent = 1; percent <= 11; percent++) begin : drift_sweep
    logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(140.7 * (1.0 + percent / 100.0)),
                 .T_DCO(2249.0 * (1.0 + percent / 100.0)), .WORD(711), .DUTY(1843), .DRIFT(percent),
                 .LISTED(listed_miss(percent, 1843))) ninety ();
    logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(140.7 * (1.0 + percent / 100.0)),
                 .T_DCO(2249.0 * (1.0 + percent / 100.0)), .WORD(711), .DUTY(2047), .DRIFT(percent),
                 .LISTED(listed_miss(percent, 2047))) top_code ();
  end

  localparam int UNITS = 8 + 4 + 6 + 22;

  initial begin
    for (int i = 0; i < 100_000 && finished < UNITS; i++) #(1.0e6);
    if (finished < UNITS) begin
      $display("FAIL %0d of %0d units did not finish", UNITS - finished, UNITS);
      failed += UNITS - finished;
    end
    $display("listed_misses = %0d", missed);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
