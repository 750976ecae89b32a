`timescale 1ps / 1fs

// the checks of every period format their message only when they fail, to keep the bench's time down
`define CHECK(condition, what) if (condition) passed++; else fail(what)

package logic_roles;
  localparam int TYPICAL = 0;
  localparam int CORNER = 1;
  localparam int RANGE = 2;
  localparam int DRIFT = 3;
  localparam int STEADY = 4;
  localparam int STAND_IN = 5;
  localparam int PHASES = 6;
  localparam int CARRY = 7;
  localparam int SPREAD = 8;
  localparam int SPREAD_DUTY = 9;
  localparam int SPREAD_EDGES = 10;
  localparam int SPREAD_CHANGES = 11;
endpackage

// rivel_ctrl with rivel_model at one set of ring delays, running the sequence of its role. A scoreboard
// checks every period against the bench's own schedule
module logic_unit #(
    parameter string NAME   = "tt",
    parameter int    ROLE   = logic_roles::CORNER,
    parameter real   T_R    = 140.7,
    parameter real   T_DCO  = 2249.0,
    parameter int    WORD   = 711,
    parameter int    DUTY   = 1843,
    parameter int    DRIFT  = 0,
    parameter int    PHASE  = 0,
    parameter int    FIRST  = 0,
    parameter int    LAST   = 0,
    parameter bit    LISTED = 1'b0,
    parameter bit    BUDGET_LISTED = 1'b0,
    parameter bit    GAP_LISTED = 1'b0,
    parameter int    K_OFF = 0,
    parameter int    E_SET = 27,
    parameter int    GUARD = 32,
    // spread: the profile of a SPREAD unit, the depth of a drift unit (0 without spread), the logic's table
    // and the shape that the bench expects of it (0 triangle, 1 sawtooth, 2 the table's own segments)
    parameter int    PROFILE = 0,
    parameter int    DEPTH = 0,
    parameter logic [64*19-1:0] TABLE = rivel_table::PROFILE,
    parameter int    TABLE_SHAPE = 2
);

  localparam real T_CLK = 100_000.0;
  localparam real RUNT = 1000.0;
  localparam real TOLERANCE = 1.0;

  // offsets of the model's defaults, scaled with the step; the set and line paths follow the logic's
  // E_SET and K_OFF, so the model's set on code 0 lands E_SET steps after its reference edge
  localparam real SCALE = T_R / 140.7;
  localparam real T_START = 660.0 * SCALE;
  localparam real T_RESET = 345.0 * SCALE;
  localparam real T_DEAD = 353.0 * SCALE;
  localparam real T_SET = E_SET * T_R - T_START - T_DCO;
  localparam real T_LINE = T_SET + K_OFF * T_R - T_RESET;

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

  rivel_ctrl #(.TABLE(TABLE)) ctrl (.*);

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

  // results
  localparam int PRINTED = 40;

  int    passed = 0;
  int    failed = 0;
  int    missed = 0;
  int    missed_cases = 0;
  int    printed = 0;
  string case_name = "start-up";
  bit    case_listed = 1'b0;
  int    case_failures = 0;

  function automatic void fail(input string what);
    case_failures++;
    if (case_listed) missed++;
    else failed++;
    if (printed < PRINTED)
      $display("%s %s, %s: %s at %.3f ns", case_listed ? "MISS" : "FAIL", NAME, case_name, what,
               $realtime / 1000.0);
    else if (printed == PRINTED) $display("note: %s prints no further failures", NAME);
    printed++;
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

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // unknown outputs, from the first reference edge under rst_n on; the ring's free flip-flop has no
  // reset, so the model's ring is unknown until a reference edge samples free. $isunknown of a
  // concatenation of known values returns 1 in Icarus 13, so the fast check is a reduction and each output
  // is then checked on its own
  localparam int OUTPUTS = 13;
  string names[OUTPUTS] = '{
      "arm", "arm_set", "stop_set", "tcode", "free", "pulse_en", "hold", "cal_done", "cal_word", "q_hs",
      "q_ls", "clk_dco", "run"
  };
  bit [OUTPUTS-1:0] unknown_seen = '0;
  bit watching = 1'b0;

  function automatic bit [OUTPUTS-1:0] unknown_now();
    unknown_now[0]  = $isunknown(arm);
    unknown_now[1]  = $isunknown(arm_set);
    unknown_now[2]  = $isunknown(stop_set);
    unknown_now[3]  = $isunknown(tcode);
    unknown_now[4]  = $isunknown(free);
    unknown_now[5]  = $isunknown(pulse_en);
    unknown_now[6]  = $isunknown(hold);
    unknown_now[7]  = $isunknown(cal_done);
    unknown_now[8]  = $isunknown(cal_word);
    unknown_now[9]  = $isunknown(q_hs);
    unknown_now[10] = $isunknown(q_ls);
    unknown_now[11] = $isunknown(clk_dco);
    unknown_now[12] = $isunknown(run);
  endfunction

  function automatic void look_for_unknowns();
    bit [OUTPUTS-1:0] found;
    if ((^{arm, arm_set, stop_set, tcode, free, pulse_en, hold, cal_done, cal_word, q_hs, q_ls, clk_dco, run}) !==
        1'bx)
      return;
    found = unknown_now();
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

  always @(arm or arm_set or stop_set or tcode or free or pulse_en or hold or cal_done or cal_word or q_hs or
           q_ls or clk_dco or run or clk_ref)
    if (watching) #(0.001) look_for_unknowns();

  // output monitors: no overlap, both low under hold, no pulse under 1 ns
  realtime hs_rise = -1.0;
  realtime hs_fall = -1.0;
  realtime ls_rise = -1.0;

  always @(q_hs or q_ls)
    if (q_hs === 1'b1 && q_ls === 1'b1) fail("q_hs and q_ls both high");

  always @(hold or q_hs or q_ls)
    #(0.001) if (hold === 1'b1 && (q_hs !== 1'b0 || q_ls !== 1'b0)) fail("an output is not low under hold");

  always @(posedge q_ls) if (q_ls === 1'b1) ls_rise = $realtime;

  // schedule of the bench, in fine steps from each reference edge plus E_SET: a plain search over every
  // set code of a period, written apart from the logic's arithmetic
  typedef enum {
    OFF,
    CALIBRATING,
    FIRST_PLAN,
    ON,
    DRAINING
  } mode_t;

  mode_t mode = OFF;
  real   word_allowance = 2.0;
  int    phase_taken = 0;
  int    calibration_edges = 0;
  int    word = 0;
  bit    cut = 1'b0;
  real   position = 0.0;
  int    pulse_index = 0;
  bit    carry = 1'b0;
  int    carry_code = 0;
  int    overruns = 0;
  int    lost = 0;

  function automatic int cut_steps(input int w, input bit taken);
    return taken ? w / 8 : 0;
  endfunction

  function automatic int last_step(input int w, input bit taken);
    return w - GUARD - E_SET - cut_steps(w, taken);
  endfunction

  // the output period t in whole steps: the word and the extra of the plan, rounded, halves up
  function automatic int whole_period(input int w, input int e);
    return w + $rtoi($floor(e / 2048.0 + 0.5));
  endfunction

  function automatic int limit_steps(input int t, input int w, input bit taken);
    return t - GUARD - 16 - cut_steps(w, taken);
  endfunction

  function automatic int on_steps(input int d, input int t, input int w, input bit taken);
    int steps = $rtoi($floor(d * t / 2048.0 + 0.5));
    if (steps < 16) steps = 16;
    if (steps > limit_steps(t, w, taken)) steps = limit_steps(t, w, taken);
    return steps;
  endfunction

  function automatic bit same_period(input int k, input int on, input int w, input bit taken);
    return 16 * k + on <= last_step(w, taken) && 16 * k + on - K_OFF >= 0;
  endfunction

  // a crossing reset must still land inside the next period's window
  function automatic bit crossing(input int k, input int on, input int w, input bit taken);
    return 16 * k + on - w >= K_OFF && 16 * k + on - w <= last_step(w, taken);
  endfunction

  // budget of a set's distance from its ideal x: 8 steps where x lies at least 8 steps inside a stretch
  // that may take a set, 16 steps nearer its ends, and inside a forbidden stretch (of the set, of its reset,
  // or both joined) half the stretch's width plus 16 steps, since the nearest code past the stretch's end
  // can lie up to 15 steps beyond it. A reset carried into the period starts its crossing stretch at the
  // room
  function automatic real stretch_budget(input real x, input int on, input int w, input bit taken,
                                         input int room);
    real starts[2];
    real ends[2];
    real below = -1.0e9;
    real above = 1.0e9;
    int  count = 0;
    bit  allowed = 1'b0;
    bit  clear = 1'b0;
    int  cross_start = w + K_OFF - on < 0 ? 0 : w + K_OFF - on;
    int  cross_end = on > w ? last_step(w, taken) + w - on : last_step(w, taken);
    if (last_step(w, taken) - on >= 0) begin
      starts[count] = 0.0;
      ends[count] = last_step(w, taken) - on;
      count++;
    end
    if (cross_start <= cross_end) begin
      starts[count] = cross_start;
      ends[count] = cross_end;
      count++;
    end
    // a return inside nested loops crashes Icarus 13, so the loops run to their end
    for (int shift = -1; shift <= 2; shift++)
      for (int i = 0; i < count; i++) begin
        real low = starts[i] + shift * w;
        real high = ends[i] + shift * w;
        if (shift == 0 && i == count - 1 && cross_start <= cross_end && low < room) low = room;
        if (low <= high) begin
          if (x >= low + 8.0 && x <= high - 8.0) clear = 1'b1;
          if (x >= low && x <= high) allowed = 1'b1;
          if (high < x && high > below) below = high;
          if (low > x && low < above) above = low;
        end
      end
    if (clear) return 8.0;
    if (allowed) return 16.0;
    return 16.0 + (above - below) / 2.0;
  endfunction

  // plans, one slot for each of the last periods
  localparam int SLOTS = 8;

  int      period = 0;
  realtime reference[SLOTS];
  bit      plan_pulse[SLOTS];
  bit      plan_set[SLOTS];
  int      plan_k[SLOTS];
  bit      plan_reset[SLOTS];
  int      plan_code[SLOTS];
  bit      plan_commit[SLOTS];
  bit      plan_rescue[SLOTS];
  bit      plan_stop[SLOTS];
  bit      plan_cross[SLOTS];
  int      plan_duty[SLOTS];
  int      plan_on[SLOTS];
  int      plan_word[SLOTS];
  int      plan_limit[SLOTS];
  int      plan_gap[SLOTS];
  int      plan_extra[SLOTS];
  int      plan_period[SLOTS];
  real     plan_advance[SLOTS];
  real     plan_x[SLOTS];
  real     plan_budget[SLOTS];
  real     plan_allowance[SLOTS];
  int      plan_index[SLOTS];
  bit      plan_lost[SLOTS];
  int      deferrals = 0;
  int      skips = 0;
  int      crossings = 0;

  function automatic void clear_plan(input int slot);
    plan_pulse[slot] = 1'b0;
    plan_set[slot] = 1'b0;
    plan_reset[slot] = 1'b0;
    plan_commit[slot] = 1'b0;
    plan_rescue[slot] = 1'b0;
    plan_stop[slot] = 1'b0;
    plan_cross[slot] = 1'b0;
    plan_lost[slot] = 1'b0;
    plan_gap[slot] = 1 << 20;
  endfunction

  // spread spectrum of the bench: the sweep x, the state, and the extra of the next plan in 1/2048 steps,
  // loaded at each rising edge. advance sums the extras of the pulses since enable, in steps
  typedef enum {
    SPREAD_OFF,
    SPREAD_ON,
    SPREAD_LEAVING
  } spread_t;

  localparam int SWEEP = 1 << 24;
  localparam int FULL_DEPTH = 31;

  spread_t spread_state = SPREAD_OFF;
  int      accumulator = 0;
  int      extra = 0;
  bit      landing = 1'b0;
  int      loaded_level = 0;
  real     advance = 0.0;
  bit      advanced = 1'b0;
  int      leaving_pulses = 0;
  int      spread_plans = 0;
  int      least_extension = 1 << 30;

  // profile levels in 1/1024 at x: the triangle and the sawtooth from their equations, and the table as
  // straight segments from its own entries
  function automatic int triangle(input int x);
    return x < SWEEP / 2 ? x / 8192 : 1023 - (x - SWEEP / 2) / 8192;
  endfunction

  function automatic int sawtooth(input int x);
    return x / 16384;
  endfunction

  function automatic int table_level(input int x);
    logic [18:0] entry = TABLE[19 * (x / 262144) +: 19];
    int base = int'(entry[9:0]);
    int rise = int'(entry[17:10]) * (x % 262144 / 1024) / 256;
    return entry[18] ? base - rise : base + rise;
  endfunction

  function automatic int profile_level(input int x, input int profile);
    int shape = profile < 2 ? profile : TABLE_SHAPE;
    return shape == 0 ? triangle(x) : shape == 1 ? sawtooth(x) : table_level(x);
  endfunction

  // distance of the ideal set from the phase offset, in 1/2048 steps modulo the word
  function automatic int offset_distance(input real x);
    int span = word * 2048;
    int distance = (phase_taken * word - $rtoi(x * 2048.0)) % span;
    return distance < 0 ? distance + span : distance;
  endfunction

  // while leaving, the full depth until the distance to the phase offset fits in one extra
  function automatic void load_extra();
    int full = word * FULL_DEPTH * 8;
    loaded_level = profile_level(accumulator, ss_profile);
    landing = 1'b0;
    extra = 0;
    if (spread_state == SPREAD_ON) extra = word * int'(ss_depth) * loaded_level / 128;
    else if (spread_state == SPREAD_LEAVING) begin
      landing = offset_distance(position) <= full;
      extra = landing ? offset_distance(position) : full;
    end
  endfunction

  // the falling edge's step of the sweep and the state; leaving ends with the pulse that a landing extra
  // moved
  function automatic void follow_spread(input mode_t prior);
    if (prior == OFF || prior == CALIBRATING) begin
      accumulator = int'(ss_start) * 262144;
      if (ss_en) spread_state = SPREAD_ON;
      else spread_state = SPREAD_OFF;
      return;
    end
    accumulator = (accumulator + int'(ss_rate)) % SWEEP;
    if (spread_state == SPREAD_ON) spread_plans++;
    if (spread_state == SPREAD_LEAVING && advanced) leaving_pulses++;
    if (ss_en) spread_state = SPREAD_ON;
    else if (spread_state == SPREAD_ON) begin
      spread_state = SPREAD_LEAVING;
      leaving_pulses = 0;
    end else if (spread_state == SPREAD_LEAVING && landing && advanced) spread_state = SPREAD_OFF;
  endfunction

  // plan of the period after the current one; an overrun at the current period's edge lost its events. A
  // reset carried into the period raises the crossing codes to its room, and a nearest code that ends in
  // the period skips the pulse
  int  searched_on = -1;
  int  searched_word = -1;
  bit  searched_cut = 1'b0;
  real searched_position = 0.0;
  int  searched_room = -1;
  int  searched_best = -1;
  int  searched_first = -1;
  real searched_distance = 0.0;
  real searched_budget = 0.0;

  function automatic void plan_next(input bit wanted, input int d, input bit overrun);
    int  slot = (period + 1) % SLOTS;
    int  here = period % SLOTS;
    int  length = whole_period(word, extra);
    int  on = on_steps(d, length, word, cut);
    int  last = last_step(word, cut);
    int  room = -1;
    int  best = -1;
    int  first = -1;
    real best_distance = 0.0;
    bit  committed;
    int  committed_code;

    clear_plan(slot);
    advanced = 1'b0;
    committed = overrun ? plan_commit[here] : carry;
    committed_code = overrun ? 0 : carry_code;
    carry = 1'b0;
    if (committed) begin
      plan_reset[slot] = 1'b1;
      plan_commit[slot] = 1'b1;
      plan_code[slot] = committed_code;
      plan_rescue[slot] = overrun;
      room = committed_code + K_OFF + 16;
    end
    if (!wanted) begin
      pulse_index++;
      plan_pulse[slot] = plan_reset[slot];
      return;
    end

    // the search depends only on these five, which stay put for most periods, so its last answer is kept.
    // same_period and crossing are written out in the loop, since calls there slow the bench by a half
    if (on != searched_on || word != searched_word || cut != searched_cut || position != searched_position ||
        room != searched_room) begin
      for (int k = 0; 16 * k <= last; k++) begin
        bit same = 16 * k + on <= last && 16 * k + on - K_OFF >= 0;
        bit crosses = 16 * k + on - word >= K_OFF && 16 * k + on - word <= last;
        if (same || crosses) begin
          real distance = 16 * k - position;
          if (distance < 0.0) distance = -distance;
          if (first < 0) first = k;
          if ((same || 16 * k >= room) && (best < 0 || distance <= best_distance)) begin
            best = k;
            best_distance = distance;
          end
        end
      end
      searched_on = on;
      searched_word = word;
      searched_cut = cut;
      searched_position = position;
      searched_room = room;
      searched_best = best;
      searched_first = first;
      searched_distance = best_distance;
      searched_budget = best < 0 ? 0.0 : stretch_budget(position, on, word, cut, room);
    end
    best = searched_best;
    first = searched_first;
    best_distance = searched_distance;

    if (best < 0 || abs_real(word + 16 * first - position) < best_distance) begin
      position = position - word;
      deferrals++;
      plan_pulse[slot] = plan_reset[slot];
      return;
    end

    plan_x[slot] = position;
    plan_budget[slot] = searched_budget;
    plan_index[slot] = pulse_index;
    plan_duty[slot] = d;
    plan_on[slot] = on;
    plan_word[slot] = word;
    plan_extra[slot] = extra;
    plan_period[slot] = length;
    plan_advance[slot] = advance;
    plan_allowance[slot] = word_allowance;
    plan_limit[slot] = limit_steps(length, word, cut);
    pulse_index++;
    advanced = 1'b1;
    position = position + extra / 2048.0;
    advance = advance + extra / 2048.0;
    if (committed && same_period(best, on, word, cut)) begin
      skips++;
      plan_pulse[slot] = 1'b1;
      return;
    end

    plan_set[slot] = 1'b1;
    plan_k[slot] = best;
    if (committed) plan_gap[slot] = 16 * best - committed_code - K_OFF;
    if (same_period(best, on, word, cut)) begin
      plan_reset[slot] = 1'b1;
      plan_code[slot] = 16 * best + on - K_OFF;
    end else begin
      carry = 1'b1;
      carry_code = 16 * best + on - word - K_OFF;
      plan_cross[slot] = 1'b1;
      crossings++;
    end
    plan_stop[slot] = !(same_period(best, on, word, cut) && !committed);
    plan_pulse[slot] = 1'b1;
  endfunction

  function automatic logic [15:0] t_code(input int fine);
    logic [15:0] t;
    for (int i = 0; i < 16; i++) t[i] = (i < fine || i == fine + 1) ? 1'b0 : 1'b1;
    return t;
  endfunction

  // the logic's plan against the bench's
  function automatic void compare_plan();
    int slot = (period + 1) % SLOTS;
    `CHECK(pulse_en === plan_pulse[slot], $sformatf("pulse_en %b, expected %b", pulse_en, plan_pulse[slot]));
    `CHECK(ctrl.set_plan === plan_set[slot] && (!plan_set[slot] || ctrl.set_code == plan_k[slot]),
           $sformatf("set %b on code %0d, expected %b on code %0d (duty %0d, word %0d, x %.3f)", ctrl.set_plan,
                     ctrl.set_code, plan_set[slot], plan_k[slot], duty, word, position));
    `CHECK(ctrl.reset_plan === plan_reset[slot] &&
               (!plan_reset[slot] || ctrl.coarse == plan_code[slot] / 16 &&
                tcode === t_code(plan_code[slot] % 16)),
           $sformatf("reset %b at coarse %0d, tcode %b, expected %b at code %0d", ctrl.reset_plan, ctrl.coarse,
                     tcode, plan_reset[slot], plan_code[slot]));
    `CHECK(ctrl.stop_plan === plan_stop[slot], $sformatf("stop_set %b, expected %b", ctrl.stop_plan,
                                                         plan_stop[slot]));
    `CHECK(int'(ctrl.spread) == int'(spread_state) && ctrl.sweep == accumulator && ctrl.extra == extra &&
               ctrl.period == whole_period(word, extra),
           $sformatf("spread %0d, sweep %0d, extra %0d, period %0d; expected %0d, %0d, %0d, %0d", ctrl.spread,
                     ctrl.sweep, ctrl.extra, ctrl.period, spread_state, accumulator, extra,
                     whole_period(word, extra)));
    if (int'(ctrl.period) - int'(cal_word) < least_extension) least_extension = int'(ctrl.period) - int'(cal_word);
  endfunction

  // produced events: each q_hs edge against the plans, in two queues ordered by period
  realtime rise_due[$];
  bit      rise_optional[$];
  int      rise_slot[$];
  realtime fall_due[$];
  bit      fall_optional[$];
  int      fall_slot[$];
  realtime disturbed_until = -1.0;
  bit      judging = 1'b1;

  // pulses that ended at their planned reset, for the cases that read them
  realtime pulse_rise[$];
  realtime pulse_fall[$];
  int      pulse_duty[$];

  // planned pulses at the 16-step floor that come out under 1 ns, in the units that sweep the low codes
  localparam bit FLOOR = ROLE == logic_roles::TYPICAL || ROLE == logic_roles::CORNER ||
      ROLE == logic_roles::RANGE || ROLE == logic_roles::PHASES;
  int floor_pulses = 0;

  // the slot of the set whose pulse is high, and the sets and on-times judged
  int      high_slot = -1;
  int      last_set_slot = -1;
  realtime last_set_time = -1.0;
  int      last_set_index = 0;
  real     last_set_bound = 0.0;
  real     last_set_ideal = 0.0;
  realtime first_reference = 0.0;
  real     first_position = 0.0;
  int      over_budget = 0;
  real     worst_over_budget = 0.0;
  real     worst_set_steps = 0.0;
  real     worst_ontime_error = 0.0;
  real     least_margin = 1.0e9;
  int      judged = 0;

  function automatic real set_time(input int slot);
    return reference[slot] + T_START + (plan_k[slot] + 1) * T_DCO + T_SET;
  endfunction

  function automatic real reset_time(input int slot);
    return reference[slot] + T_START + (plan_code[slot] / 16 + 1) * T_DCO + T_LINE + (plan_code[slot] % 16) * T_R +
        T_RESET;
  endfunction

  // expectations of the period that a rising edge begins; those still due from earlier become optional
  // after an overrun, and the period's own events are lost
  function automatic void expect_period(input bit overrun);
    int slot = period % SLOTS;
    if (overrun) begin
      foreach (rise_optional[i]) rise_optional[i] = 1'b1;
      foreach (fall_optional[i]) fall_optional[i] = 1'b1;
      if (plan_set[slot]) lost++;
      plan_lost[slot] = 1'b1;
      disturbed_until = $realtime + T_CLK;
      return;
    end
    if (plan_reset[slot]) begin
      fall_due.push_back(reset_time(slot));
      fall_optional.push_back(plan_rescue[slot]);
      fall_slot.push_back(slot);
    end
    if (plan_set[slot]) begin
      rise_due.push_back(set_time(slot));
      rise_optional.push_back(1'b0);
      rise_slot.push_back(slot);
    end
  endfunction

  // required expectations that are past due
  function automatic void expire();
    while (rise_due.size() > 0 && rise_due[0] + TOLERANCE < $realtime) begin
      if (!rise_optional[0]) fail($sformatf("planned set at %.3f ns did not come", rise_due[0] / 1000.0));
      void'(rise_due.pop_front());
      void'(rise_optional.pop_front());
      void'(rise_slot.pop_front());
    end
    while (fall_due.size() > 0 && fall_due[0] + TOLERANCE < $realtime) begin
      if (!fall_optional[0] && q_hs !== 1'b0)
        fail($sformatf("planned reset at %.3f ns did not come", fall_due[0] / 1000.0));
      void'(fall_due.pop_front());
      void'(fall_optional.pop_front());
      void'(fall_slot.pop_front());
    end
  endfunction

  // each set against its ideal, the first set after enable plus phase T_CLK / 2048 and the periods T_i of
  // the pulses before it: the distance of its code from x and the span over the coarse count
  function automatic real set_bound(input int slot);
    return abs_real(16 * plan_k[slot] - plan_x[slot]) * T_CLK / plan_word[slot] +
        plan_k[slot] * abs_real(T_DCO - 16.0 * T_CLK / plan_word[slot]) + TOLERANCE;
  endfunction

  function automatic void judge_set(input int slot, input realtime at);
    real ideal = first_reference + T_START + T_DCO + T_SET +
        (first_position + plan_index[slot] * plan_word[slot] + plan_advance[slot]) * T_CLK / plan_word[slot];
    real error = at - ideal;
    real bound = set_bound(slot);
    `CHECK(abs_real(error) <= bound,
           $sformatf("set of pulse %0d on code %0d %.1f ps from its ideal, bound %.1f ps (x %.3f, duty %0d, word %0d)",
                     plan_index[slot], plan_k[slot], error, bound, plan_x[slot], plan_duty[slot], plan_word[slot]));
    if (last_set_slot >= 0) begin
      real interval = at - last_set_time - (ideal - last_set_ideal);
      `CHECK(abs_real(interval) <= bound + last_set_bound,
             $sformatf("set-to-set interval of pulses %0d and %0d off its ideal by %.1f ps, bound %.1f ps",
                       last_set_index, plan_index[slot], interval, bound + last_set_bound));
    end
    if (abs_real(16 * plan_k[slot] - plan_x[slot]) > plan_budget[slot]) begin
      over_budget++;
      if (abs_real(16 * plan_k[slot] - plan_x[slot]) - plan_budget[slot] > worst_over_budget)
        worst_over_budget = abs_real(16 * plan_k[slot] - plan_x[slot]) - plan_budget[slot];
      if (over_budget <= 3)
        $display("note: %s, %s: set of pulse %0d on code %0d is %.1f steps from x %.3f, budget %.1f steps (duty %0d)",
                 NAME, case_name, plan_index[slot], plan_k[slot], 16 * plan_k[slot] - plan_x[slot], plan_x[slot],
                 plan_budget[slot], plan_duty[slot]);
    end
    if (abs_real(16 * plan_k[slot] - plan_x[slot]) > worst_set_steps)
      worst_set_steps = abs_real(16 * plan_k[slot] - plan_x[slot]);
    last_set_slot = slot;
    last_set_time = at;
    last_set_index = plan_index[slot];
    last_set_bound = bound;
    last_set_ideal = ideal;
  endfunction

  // on-time against D T_i / 2048 held to [16, L] steps: the rounding to whole steps, and that of T_i for D;
  // the word's error over the steps, and once more for a pulse that crosses a reference edge, where the
  // word's error is the calibration's 2 counts (or a stored word's own error) plus the ring's span error in
  // 16 T_CLK / T_DCO; the span over the coarse counts; and the model's offset against K_OFF
  int at_limit = 0;

  function automatic void judge_ontime(input int slot, input realtime width, input int reset_slot);
    int  w = plan_word[slot];
    real length = w + plan_extra[slot] / 2048.0;
    real exact = plan_duty[slot] * length / 2048.0;
    real programmed;
    real step = T_CLK / w;
    real error;
    real bound;
    real word_error;
    int  counts;
    if (exact < 16.0) exact = 16.0;
    if (exact > plan_limit[slot]) exact = plan_limit[slot];
    programmed = exact * step;
    counts = plan_code[reset_slot] / 16 - plan_k[slot];
    if (plan_cross[slot]) counts = plan_code[reset_slot] / 16 + plan_k[slot];
    if (counts < 0) counts = -counts;
    word_error = plan_allowance[slot] + abs_real(16.0 * T_CLK / T_DCO - T_CLK / T_R);
    if (plan_on[slot] == plan_limit[slot]) at_limit++;
    bound = 0.5 * step + plan_duty[slot] * abs_real(plan_period[slot] - length) / 2048.0 * step +
        (plan_on[slot] + (plan_cross[slot] ? w : 0)) * word_error / w * T_R +
        counts * abs_real(T_DCO - 16.0 * T_R) + abs_real(T_LINE + T_RESET - T_SET - K_OFF * T_R) + TOLERANCE;
    error = width - programmed;
    judged++;
    if (abs_real(error) > worst_ontime_error) worst_ontime_error = abs_real(error);
    if (bound - abs_real(error) < least_margin) least_margin = bound - abs_real(error);
    `CHECK(abs_real(error) <= bound,
           $sformatf("duty %0d, word %0d: on-time %.3f ns, programmed %.3f ns, error %.1f ps over %.1f ps",
                     plan_duty[slot], w, width / 1000.0, programmed / 1000.0, error, bound));
  endfunction

  always @(posedge q_hs)
    if (q_hs === 1'b1 && judging) begin
      hs_rise = $realtime;
      expire();
      if (rise_due.size() > 0 && abs_real(rise_due[0] - $realtime) <= TOLERANCE) begin
        if (!rise_optional[0]) begin
          high_slot = rise_slot[0];
          if (DRIFT == 0) judge_set(rise_slot[0], $realtime);
        end else high_slot = -1;
        void'(rise_due.pop_front());
        void'(rise_optional.pop_front());
        void'(rise_slot.pop_front());
      end else begin
        high_slot = -1;
        if ($realtime >= disturbed_until) fail("q_hs rises with no planned set");
      end
    end

  // a set placed at the room after a carried reset ends a low-side pulse of the gap less two dead times,
  // under 1 ns at the top of the word's range; such pulses are counted, and any other fails
  int gap_pulses = 0;

  always @(negedge q_ls)
    if (q_ls === 1'b0 && ls_rise >= 0.0 && $realtime - ls_rise < RUNT) begin
      if (rise_due.size() > 0 && !rise_optional[0] && abs_real(rise_due[0] - $realtime - T_DEAD) <= TOLERANCE &&
          plan_gap[rise_slot[0]] * T_R - 2.0 * T_DEAD < RUNT)
        gap_pulses++;
      else fail($sformatf("q_ls pulse of %.0f ps", $realtime - ls_rise));
    end

  always @(negedge q_hs)
    if (q_hs === 1'b0 && hs_rise >= 0.0 && judging) begin
      hs_fall = $realtime;
      expire();
      if (hs_fall - hs_rise < RUNT) begin
        if (FLOOR && high_slot >= 0 && fall_due.size() > 0 && abs_real(fall_due[0] - $realtime) <= TOLERANCE &&
            !fall_optional[0])
          floor_pulses++;
        else fail($sformatf("q_hs pulse of %.0f ps", hs_fall - hs_rise));
      end
      if (fall_due.size() > 0 && abs_real(fall_due[0] - $realtime) <= TOLERANCE) begin
        if (!fall_optional[0] && high_slot >= 0) begin
          pulse_rise.push_back(hs_rise);
          pulse_fall.push_back(hs_fall);
          pulse_duty.push_back(plan_duty[high_slot]);
          if (DRIFT == 0) judge_ontime(high_slot, hs_fall - hs_rise, fall_slot[0]);
        end
        void'(fall_due.pop_front());
        void'(fall_optional.pop_front());
        void'(fall_slot.pop_front());
      end else if ($realtime >= disturbed_until) fail("q_hs falls with no planned reset");
      high_slot = -1;
    end

  // the DCO edges of each run: the edge that the set gate passes, the edge that enters the line, and
  // stop_set as loaded on the first edge
  int run_slot = -1;
  int run_edges = 0;
  int run_sets = 0;
  int run_set_edge = -1;
  int run_lines = 0;
  int run_line_edge = -1;
  logic run_stop = 1'bx;
  bit run_free = 1'b0;
  bit run_started[SLOTS];

  always @(posedge run)
    if (run === 1'b1) begin
      run_slot = period % SLOTS;
      run_edges = -1;
      run_sets = 0;
      run_lines = 0;
      run_stop = 1'bx;
      run_free = free === 1'b1;
      run_started[run_slot] = 1'b1;
      if (!run_free && !plan_pulse[run_slot] && !plan_lost[run_slot] && mode != OFF && judging)
        fail("the ring starts in a period with no event");
    end

  always @(posedge clk_dco)
    if (run === 1'b1) begin
      run_edges++;
      if (arm_set === 1'b1) begin
        run_sets++;
        run_set_edge = run_edges;
      end
      if (arm === 1'b1) begin
        run_lines++;
        run_line_edge = run_edges;
      end
      if (run_edges == 1) run_stop = stop_set;
    end

  always @(negedge run)
    if (run === 1'b0 && run_slot >= 0 && !run_free && judging && !plan_lost[run_slot] &&
        $realtime < reference[run_slot] + T_CLK) begin
      int slot;
      slot = run_slot;
      `CHECK(plan_set[slot] ? run_sets == 1 && run_set_edge == plan_k[slot] + 1 : run_sets == 0,
             $sformatf("set gate passed %0d edges, the last edge %0d; planned %0d on code %0d", run_sets,
                       run_set_edge, plan_set[slot], plan_k[slot]));
      `CHECK(plan_reset[slot] ? run_lines == 1 && run_line_edge == plan_code[slot] / 16 + 1 : run_lines == 0,
             $sformatf("line entered %0d times, the last on edge %0d; planned %0d at coarse %0d", run_lines,
                       run_line_edge, plan_reset[slot], plan_code[slot] / 16));
      `CHECK(run_stop === plan_stop[slot], $sformatf("stop_set %b in the run, planned %b", run_stop,
                                                     plan_stop[slot]));
    end

  // the falling edge plans the next period; the bench acts just after the logic
  bit en_seen = 1'b0;
  bit overrun_seen = 1'b0;
  bit expect_hold = 1'b1;

  always @(negedge clk_ref) begin
    bit    overrun;
    int    here;
    mode_t prior;
    overrun = overrun_seen && (mode == ON || mode == DRAINING);
    here = period % SLOTS;
    #(0.001);
    prior = mode;
    advanced = 1'b0;
    if (rst_n !== 1'b1) begin
      mode = OFF;
      clear_plan((period + 1) % SLOTS);
      spread_state = SPREAD_OFF;
      accumulator = 0;
    end else begin
      if (overrun) begin
        cut = 1'b1;
        overruns++;
      end
      case (mode)
        OFF: begin
          expect_hold = 1'b1;
          phase_taken = phase;
          clear_plan((period + 1) % SLOTS);
          if (en_seen && cal_set) begin
            word = cal_in;
            mode = FIRST_PLAN;
          end else if (en_seen) begin
            calibration_edges = 0;
            mode = CALIBRATING;
          end
        end
        CALIBRATING: begin
          clear_plan((period + 1) % SLOTS);
          calibration_edges++;
          if (!en_seen) mode = OFF;
          else if (calibration_edges == 9) begin
            word = cal_word;
            mode = FIRST_PLAN;
          end
        end
        FIRST_PLAN: begin
          position = phase_taken * word / 2048.0;
          first_position = position;
          first_reference = $realtime + T_CLK / 2 - 0.001;
          last_set_slot = -1;
          pulse_index = 0;
          advance = 0.0;
          cut = 1'b0;
          carry = 1'b0;
          expect_hold = 1'b0;
          plan_next(en_seen && duty != 0, duty, 1'b0);
          mode = en_seen ? ON : DRAINING;
        end
        ON: begin
          plan_next(en_seen && duty != 0, duty, overrun);
          if (!en_seen) mode = DRAINING;
        end
        DRAINING: begin
          plan_next(1'b0, duty, overrun);
          if (!plan_pulse[here] && !plan_pulse[(period + 1) % SLOTS]) begin
            expect_hold = 1'b1;
            mode = OFF;
          end
        end
      endcase
      follow_spread(prior);
      if (mode != CALIBRATING) begin
        `CHECK(hold === expect_hold, $sformatf("hold %b, expected %b", hold, expect_hold));
        if (mode != OFF) compare_plan();
      end
    end
  end

  // the rising edge begins a period
  always @(posedge clk_ref) begin
    bit overrun;
    en_seen = en && rst_n;
    overrun_seen = run === 1'b1 && rst_n;
    overrun = overrun_seen && (mode == ON || mode == DRAINING);
    if (rst_n === 1'b1) begin
      load_extra();
      if (spread_state == SPREAD_ON && mode != OFF && mode != CALIBRATING)
        `CHECK(ctrl.level == loaded_level, $sformatf("level %0d at x %0d, profile %0d; expected %0d", ctrl.level,
                                                     accumulator, ss_profile, loaded_level));
    end else begin
      extra = 0;
      landing = 1'b0;
    end
    if (judging && period > 0 && plan_pulse[period % SLOTS] && !plan_lost[period % SLOTS] &&
        !run_started[period % SLOTS] && (mode == ON || mode == DRAINING))
      fail("no run in a period with an event");
    period++;
    reference[period % SLOTS] = $realtime;
    run_started[period % SLOTS] = 1'b0;
    plan_lost[period % SLOTS] = 1'b0;
    if (judging) begin
      expire();
      if (mode == ON || mode == DRAINING) expect_period(overrun);
    end
  end

  // rst_n clears the bench's schedule with the logic's
  always @(negedge rst_n) begin
    mode = OFF;
    spread_state = SPREAD_OFF;
    accumulator = 0;
    extra = 0;
    landing = 1'b0;
    high_slot = -1;
    run_slot = -1;
    rise_due.delete();
    rise_optional.delete();
    rise_slot.delete();
    fall_due.delete();
    fall_optional.delete();
    fall_slot.delete();
    disturbed_until = $realtime + 2.0 * T_CLK;
    for (int i = 0; i < SLOTS; i++) clear_plan(i);
  end

  // sequences; inputs change 1 ns after a rising edge, never on it
  task automatic next_period(input int count = 1);
    repeat (count) @(posedge clk_ref);
    #1000;
  endtask

  // a duty code 1 ns after a rising edge, held for some periods
  task automatic hold_duty(input int d, input int periods);
    @(posedge clk_ref);
    #1000 duty = 11'(d);
    if (periods > 1) next_period(periods - 1);
  endtask

  task automatic switch_off();
    #1000 en = 1'b0;
    repeat (2) @(negedge clk_ref);
    #1;
    for (int i = 0; i < 8 && !hold; i++) begin
      @(negedge clk_ref);
      #1;
    end
    check(hold, "hold rises after en falls");
  endtask

  task automatic enable_with_word(input int w, input int phase_code = 0);
    switch_off();
    cal_set = 1'b1;
    cal_in  = 11'(w);
    phase   = 11'(phase_code);
    word_allowance = abs_real(w - 16.0 * T_CLK / T_DCO);
    en      = 1'b1;
    for (int i = 0; i < 8 && hold; i++) begin
      @(negedge clk_ref);
      #1;
    end
    check(!hold, "hold falls after en rises with cal_set");
    check(cal_word == 11'(w), $sformatf("stored word %0d loaded: %0d", w, cal_word));
    check(cal_done, "cal_done with a stored word");
  endtask

  realtime cal_done_rise = -1.0;

  always @(posedge cal_done) cal_done_rise = $realtime;

  task automatic calibrate(input real at);
    realtime start;
    real cycles;
    real ideal = 16.0 * T_CLK / T_DCO;
    int i;
    switch_off();
    cal_set = 1'b0;
    phase = '0;
    duty = 11'd1024;
    word_allowance = 2.0;
    #(at * T_CLK) en = 1'b1;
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
    check(!hold && pulse_en, "hold released with the first plan, one falling edge after cal_done");
  endtask

  task automatic start_up();
    begin_case("offsets");
    check(ctrl.K_OFF == K_OFF && ctrl.E_SET == E_SET && ctrl.GUARD == GUARD,
          $sformatf("the logic's K_OFF %0d, E_SET %0d and GUARD %0d against the bench's %0d, %0d and %0d", ctrl.K_OFF,
                    ctrl.E_SET, ctrl.GUARD, K_OFF, E_SET, GUARD));
    end_case();

    begin_case("reset");
    #1000 rst_n = 1'b0;
    @(posedge clk_ref);
    repeat (2) @(negedge clk_ref);
    #1;
    check(unknown_now() == '0, "outputs known under reset");
    check(hold === 1'b1 && pulse_en === 1'b0 && free === 1'b0 && arm === 1'b0 && arm_set === 1'b0 &&
              stop_set === 1'b0, "hold asserted, pulse_en, free, arm, arm_set and stop_set low under reset");
    check(q_hs === 1'b0 && q_ls === 1'b0 && run === 1'b0, "outputs low and ring stopped under reset");
    check(cal_done === 1'b0 && cal_word === '0, "no word under reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    #1;
    check(unknown_now() == '0, "outputs known after reset");
    check(hold && !pulse_en, "hold stays asserted while disabled");
    end_case();
  endtask

  // duty codes of the list, one period each
  int codes[$];

  task automatic sweep();
    foreach (codes[i]) hold_duty(codes[i], 1);
    next_period(2);
  endtask

  // the lowest duty code whose on-time exceeds the 16-step floor, and the lowest at the limit L
  function automatic int lower_threshold(input int w);
    for (int d = 1; d < 2048; d++) if (on_steps(d, w, w, 1'b0) > 16) return d;
    return 2048;
  endfunction

  function automatic int upper_threshold(input int w);
    for (int d = 1; d < 2048; d++) if (on_steps(d, w, w, 1'b0) == limit_steps(w, w, 1'b0)) return d;
    return 2048;
  endfunction

  // rising codes, or high and low codes in turn, so that most changes drop across a pulse whose reset is
  // carried
  function automatic void duty_list(input int w, input bit alternate = 1'b0);
    int low = lower_threshold(w);
    int high = upper_threshold(w);
    if (alternate) codes = '{0, 2047, 1, high + 1, low - 1, high, low, high - 1, low + 1, 1843, 205, 1024};
    else codes = '{0, 1, low - 1, low, low + 1, 205, 1024, 1843, high - 1, high, high + 1, 2047};
  endfunction

  // thresholds, the datasheet's duties and every 31st code
  function automatic void sample_codes(input int w);
    duty_list(w);
    for (int d = 31; d < 2048; d += 31) codes.push_back(d);
  endfunction

  // duty codes whose pulses at phase 0 end on reset codes 16c, 16c + 15, 16(c + 1) and 16(c + 1) + 1, from
  // coarse 1 up, since no on-time is shorter than 16 steps
  function automatic int duty_for_steps(input int w, input int steps);
    for (int d = 1; d < 2048; d++) if (on_steps(d, w, w, 1'b0) == steps + K_OFF) return d;
    return -1;
  endfunction

  task automatic code_steps(input int coarse);
    int w = cal_word;
    int targets[4] = '{16 * coarse, 16 * coarse + 15, 16 * (coarse + 1), 16 * (coarse + 1) + 1};
    int step_codes[4];
    real widths[4];
    real expected[3] = '{15.0 * T_R, T_DCO - 15.0 * T_R, T_R};
    int first;
    foreach (targets[i]) begin
      step_codes[i] = duty_for_steps(w, targets[i]);
      check(step_codes[i] > 0, $sformatf("a duty code reaches reset code %0d at word %0d", targets[i], w));
    end
    if (step_codes[0] <= 0 || step_codes[1] <= 0 || step_codes[2] <= 0 || step_codes[3] <= 0) return;
    hold_duty(step_codes[0], 3);
    first = pulse_fall.size();
    foreach (step_codes[i]) hold_duty(step_codes[i], 1);
    next_period(2);
    for (int i = 0; i < 4; i++) begin
      widths[i] = -1.0;
      for (int j = pulse_fall.size() - 1; j >= first; j--)
        if (pulse_duty[j] == step_codes[i]) widths[i] = pulse_fall[j] - pulse_rise[j];
      check(widths[i] > 0.0, $sformatf("a pulse at duty %0d", step_codes[i]));
    end
    for (int i = 0; i < 3; i++)
      check(abs_real(widths[i+1] - widths[i] - expected[i]) <= 0.5 * T_R,
            $sformatf("step from reset code %0d to %0d: %.1f ps, expected %.1f ps", targets[i], targets[i+1],
                      widths[i+1] - widths[i], expected[i]));
  endtask

  // every phase code of the unit's share, each enabled with cal_set, through the duty list. Two periods a
  // code give each code a pulse: a period that defers or skips its pulse leaves the next one free to place
  // it
  task automatic phase_cases(input int w);
    duty_list(w, 1'b1);
    for (int p = FIRST; p <= LAST; p++) begin
      duty = 11'(codes[0]);
      enable_with_word(w, p);
      foreach (codes[i]) hold_duty(codes[i], 2);
    end
    $display("%s %0d to %0d at word %0d: %0d on-times, worst error %.1f ps, least margin %.1f ps", NAME, FIRST,
             LAST, w, judged, worst_ontime_error, least_margin);
    $display("%s %0d to %0d at word %0d: worst set %.1f steps from x; %0d deferrals, %0d skips, %0d crossing pulses",
             NAME, FIRST, LAST, w, worst_set_steps, deferrals, skips, crossings);
  endtask

  // a reset carried into the next period: a duty drop across it, duty 0 and en falling while it is carried
  task automatic carry_cases(input int w);
    int  first;
    int  count;
    real width;
    real programmed;

    begin_case($sformatf("duty drop from 90 to 10 %% at phase 1024, word %0d", w));
    duty = 11'd1843;
    enable_with_word(w, 1024);
    next_period(4);
    first = skips;
    count = pulse_fall.size();
    hold_duty(205, 4);
    check(skips - first == 1, $sformatf("%0d pulses skipped at the drop", skips - first));
    for (int i = count; i < pulse_fall.size(); i++) begin
      width = pulse_fall[i] - pulse_rise[i];
      programmed = pulse_duty[i] * T_CLK / 2048.0;
      check(width <= programmed + 2000.0, $sformatf("pulse of %.3f ns after the drop, duty %0d", width / 1000.0,
                                                    pulse_duty[i]));
    end
    end_case();

    begin_case($sformatf("duty 0 while a reset is carried, word %0d", w));
    hold_duty(1843, 4);
    hold_duty(0, 1);
    @(negedge clk_ref);
    #1;
    check(pulse_en && ctrl.reset_plan && !ctrl.set_plan, "the carried reset is planned with duty 0");
    @(negedge clk_ref);
    #1;
    check(!pulse_en, "nothing planned once the carried reset is placed");
    next_period(2);
    check(q_hs === 1'b0, "no pulse with duty 0 once the carried reset has fired");
    end_case();

    begin_case($sformatf("en falling while a reset is carried, word %0d", w));
    hold_duty(1843, 4);
    @(posedge clk_ref);
    #1000 en = 1'b0;
    repeat (2) @(negedge clk_ref);
    #1;
    check(!hold && pulse_en && ctrl.reset_plan && !ctrl.set_plan,
          "the carried reset is planned after en falls, with hold low");
    for (int i = 0; i < 4 && !hold; i++) begin
      @(negedge clk_ref);
      #1;
    end
    check(hold, "hold rises after the carried reset");
    check(pulse_fall.size() > 0 && hs_fall == pulse_fall[$] && hs_fall < $realtime - T_CLK / 2,
          "the last pulse ends at its planned reset, in a period before hold rises");
    end_case();
  endtask

  // spread at the rate of 256 reference periods a modulation period, so that 257 plans sweep the whole
  // profile, and leaving in at most 9 pulses: 8 at the full depth of 248 / 2048 of the word, and the one that
  // lands on the phase offset
  localparam int RATE = 65535;
  localparam int MODULATION = 257;
  localparam int LEAVING_PULSES = 9;
  localparam int LATE = 1843;

  function automatic string profile_name(input int profile);
    if (profile < 2) return profile == 0 ? "triangular" : "sawtooth";
    return TABLE_SHAPE == 0 ? "triangle's table" : TABLE_SHAPE == 1 ? "sawtooth's table" : "table";
  endfunction

  function automatic string share_name();
    string name = "";
    if (ROLE == logic_roles::PHASES) name = $sformatf(" at phase codes %0d to %0d, word %0d", FIRST, LAST, WORD);
    if (ROLE == logic_roles::SPREAD) name = $sformatf(" with the %s profile, word %0d", profile_name(PROFILE), WORD);
    if (ROLE == logic_roles::SPREAD_DUTY) name = $sformatf(" at duty %0d, word %0d", DUTY, WORD);
    if (ROLE == logic_roles::SPREAD_EDGES)
      name = $sformatf(" entering and leaving at phase codes %0d to %0d, word %0d", FIRST, LAST, WORD);
    if (ROLE == logic_roles::SPREAD_CHANGES) name = $sformatf(" with changes, word %0d", WORD);
    return name;
  endfunction

  task automatic set_spread(input bit on, input int depth, input int profile, input int start = 0);
    ss_en = on;
    ss_depth = 5'(depth);
    ss_profile = 2'(profile);
    ss_start = 6'(start);
    ss_rate = 16'(RATE);
  endtask

  function automatic void spread_summary();
    $display("%s%s: %0d on-times, worst error %.1f ps, least margin %.1f ps, %0d at the limit", NAME, share_name(),
             judged, worst_ontime_error, least_margin, at_limit);
    $display("%s%s: worst set %.1f steps from x; %0d deferrals, %0d skips, %0d crossing pulses, %0d lost", NAME,
             share_name(), worst_set_steps, deferrals, skips, crossings, lost);
  endfunction

  // a whole modulation period at full depth from enable; at high duty no pulse may be skipped or lost
  task automatic modulation_case(input int w, input int d, input int profile, input int phase_code);
    int first_plans;
    int first_skips = skips;
    int first_lost = lost;
    begin_case($sformatf("%s profile at full depth, word %0d, duty %0d, phase %0d", profile_name(profile), w, d,
                         phase_code));
    duty = 11'(d);
    set_spread(1'b1, FULL_DEPTH, profile);
    enable_with_word(w, phase_code);
    first_plans = spread_plans;
    next_period(MODULATION + 2);
    check(spread_plans - first_plans >= MODULATION,
          $sformatf("%0d plans with spread on, a modulation period takes %0d", spread_plans - first_plans,
                    MODULATION));
    if (d >= 1843)
      check(skips == first_skips && lost == first_lost,
            $sformatf("%0d pulses skipped and %0d lost", skips - first_skips, lost - first_lost));
    end_case();
  endtask

  // the sets back on the phase offset, in the bench's schedule and in the logic's position
  function automatic void check_offset(input string when);
    int logic_distance = offset_distance($itor(int'(ctrl.position)) / 2048.0);
    `CHECK(offset_distance(position) == 0 && logic_distance == 0,
           $sformatf("%s: sets %.3f steps and, in the logic, %.3f steps past the phase offset %0d", when,
                     offset_distance(position) / 2048.0, logic_distance / 2048.0, phase_taken));
  endfunction

  task automatic leave_spread(input string when);
    ss_en = 1'b0;
    for (int i = 0; i < 3 * LEAVING_PULSES && spread_state != SPREAD_OFF; i++) next_period(1);
    `CHECK(spread_state == SPREAD_OFF && int'(ctrl.spread) == 0 && leaving_pulses <= LEAVING_PULSES,
           $sformatf("%s: leaving took %0d pulses, state %0d, in the logic %0d", when, leaving_pulses,
                     spread_state, ctrl.spread));
    next_period(2);
    check_offset(when);
  endtask

  // entering and leaving spread at every phase code of the unit's share. The duty, the profile and the
  // modulation's start follow the code, so that the shares meet crossings and every profile; the duty
  // changes while the output is off, since a change while on would skip pulses of its own
  task automatic edge_cases(input int w);
    int duties[4] = '{1024, 1843, 205, 2047};
    int longest = 0;
    for (int p = FIRST; p <= LAST; p++) begin
      switch_off();
      duty = 11'(duties[p % 4]);
      set_spread(1'b0, FULL_DEPTH, p % 3, p % 64);
      enable_with_word(w, p);
      next_period(2);
      ss_en = 1'b1;
      next_period(4);
      leave_spread($sformatf("phase %0d", p));
      if (leaving_pulses > longest) longest = leaving_pulses;
    end
    check(least_extension >= 0, $sformatf("a period %0d steps under the word", -least_extension));
    $display("%s%s: leaving took at most %0d pulses", NAME, share_name(), longest);
  endtask

  // changes of depth, profile and rate while spread is on, leaving at depth 0, and en falling
  task automatic change_cases(input int w);
    int count;

    begin_case($sformatf("depth, profile and rate changes with spread on, word %0d", w));
    duty = 11'd1024;
    set_spread(1'b1, FULL_DEPTH, 0, 16);
    enable_with_word(w, 1024);
    next_period(8);
    ss_depth = 5'd12;
    repeat (2) @(negedge clk_ref);
    #1;
    check(ctrl.extra == w * 12 * loaded_level / 128,
          $sformatf("extra %0d at the first plan after depth 12, level %0d", ctrl.extra, loaded_level));
    for (int profile = 1; profile <= 4; profile++) begin
      next_period(1);
      ss_profile = 2'(profile % 4);
      next_period(3);
    end
    ss_rate = 16'd1000;
    next_period(4);
    ss_rate = 16'(RATE);
    ss_depth = 5'(FULL_DEPTH);
    next_period(4);
    end_case();

    begin_case($sformatf("leaving spread with ss_depth 0, word %0d", w));
    ss_depth = 5'd0;
    next_period(3);
    check(ctrl.extra == 0 && int'(ctrl.spread) == 1, "spread on with no extra at depth 0");
    check(offset_distance(position) != 0, "the sets lie off the phase offset when leaving starts");
    leave_spread("depth 0");
    end_case();

    begin_case($sformatf("en falling with spread on, word %0d", w));
    duty = 11'd1843;
    set_spread(1'b1, FULL_DEPTH, 2, 40);
    enable_with_word(w, LATE);
    next_period(6);
    count = pulse_fall.size();
    en = 1'b0;
    for (int i = 0; i < 8 && !hold; i++) begin
      @(negedge clk_ref);
      #1;
    end
    check(hold, "hold rises after en falls with spread on");
    check(pulse_fall.size() > count && hs_fall == pulse_fall[$], "the last pulse ends at its planned reset");
    check(spread_state == SPREAD_ON && int'(ctrl.spread) == 1, "spread stays on while ss_en is high");
    enable_with_word(w, LATE);
    next_period(6);
    en = 1'b0;
    ss_en = 1'b0;
    for (int i = 0; i < 8 && !hold; i++) begin
      @(negedge clk_ref);
      #1;
    end
    @(negedge clk_ref);
    #1;
    check(hold && spread_state == SPREAD_OFF && int'(ctrl.spread) == 0,
          "hold rises and spread is off after en and ss_en fall together");
    enable_with_word(w, LATE);
    next_period(4);
    check_offset("enabled again without spread");
    end_case();
  endtask

  // drift: at most one lost pulse, and every later pulse as planned with the cut limits
  task automatic drift_case(input int w, input int d, input int phase_code, input int periods);
    int first_lost = lost;
    duty = 11'(d);
    if (DEPTH != 0) set_spread(1'b1, DEPTH, 0);
    enable_with_word(w, phase_code);
    next_period(periods);
    check(lost - first_lost <= 1, $sformatf("%0d pulses lost in %0d periods", lost - first_lost, periods));
    switch_off();
  endtask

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
                 cal_word, worst_ontime_error, least_margin);
        end_case();

        begin_case("code steps");
        code_steps(1);
        code_steps(20);
        end_case();

        begin_case("enable, disable and enable again");
        hold_duty(1024, 2);
        #1000 en = 1'b0;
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
        code_steps(1);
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
        sample_codes(WORD);
        sweep();
        end_case();
      end

      logic_roles::PHASES: begin
        begin_case($sformatf("phase codes %0d to %0d at word %0d", FIRST, LAST, WORD));
        phase_cases(WORD);
        end_case();
      end

      logic_roles::CARRY: carry_cases(WORD);

      logic_roles::DRIFT: begin
        begin_case($sformatf("drift of %0d %% at word %0d, duty %0d, phase %0d%s", DRIFT, WORD, DUTY, PHASE,
                             DEPTH ? $sformatf(", spread at depth %0d", DEPTH) : ""), LISTED);
        drift_case(WORD, DUTY, PHASE, DEPTH ? MODULATION + 2 : 10);
        end_case();
      end

      logic_roles::SPREAD: begin
        modulation_case(WORD, DUTY, PROFILE, 0);
        modulation_case(WORD, DUTY, PROFILE, LATE);
        spread_summary();
      end

      logic_roles::SPREAD_DUTY: begin
        for (int profile = 0; profile < 3; profile++) begin
          modulation_case(WORD, DUTY, profile, 0);
          modulation_case(WORD, DUTY, profile, LATE);
        end
        spread_summary();
      end

      logic_roles::SPREAD_EDGES: begin
        begin_case($sformatf("entering and leaving spread at phase codes %0d to %0d, word %0d", FIRST, LAST, WORD));
        edge_cases(WORD);
        end_case();
        spread_summary();
      end

      logic_roles::SPREAD_CHANGES: change_cases(WORD);

      logic_roles::STEADY: begin
        begin_case("no drift");
        duty = 11'd2047;
        enable_with_word(WORD);
        next_period(8);
        check(overruns == 0 && ctrl.cut == 1'b0, $sformatf("no drift: %0d overruns, cut %b", overruns, ctrl.cut));
        end_case();
      end

      logic_roles::STAND_IN: begin
        begin_case("calibration against the ring of 1.92 ns");
        calibrate(0.1);
        hold_duty(1024, 2);
        #1000 en = 1'b0;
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

    if (FLOOR) begin
      begin_case($sformatf("no planned pulse under 1 ns%s", share_name()), 16.0 * T_R < RUNT);
      check(floor_pulses == 0, $sformatf("%0d planned pulses at the 16-step floor of %.0f ps", floor_pulses,
                                         16.0 * T_R));
      end_case();
    end

    begin_case($sformatf("no planned q_ls pulse under 1 ns%s", share_name()), GAP_LISTED);
    check(gap_pulses == 0,
          $sformatf("%0d q_ls pulses under 1 ns, each before a set planned that close to a carried reset",
                    gap_pulses));
    end_case();

    if (DRIFT == 0) begin
      begin_case($sformatf("sets within the stretch budget%s", share_name()), BUDGET_LISTED);
      check(over_budget == 0, $sformatf("%0d sets beyond the budget, the worst %.1f steps over it", over_budget,
                                        worst_over_budget));
      end_case();
    end

    begin_case("end");
    if (DRIFT == 0) check(overruns == 0, $sformatf("%0d overruns without a drift", overruns));
    #1000 en = 1'b0;
    repeat (4) @(posedge clk_ref);
    check(rise_due.size() == 0 && fall_due.size() == 0, "every planned event came");
    end_case();
    judging = 1'b0;
    done = 1'b1;
    logic_tb.report(passed, failed, missed_cases, $countones(unknown_seen));
  end

endmodule

// the logic's offsets, which benches/logic.py reads from rtl/rivel_ctrl.sv
module logic_tb #(
    parameter int K_OFF = 0,
    parameter int E_SET = 27,
    parameter int GUARD = 32
);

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
  logic_unit #(.NAME("tt"), .ROLE(logic_roles::TYPICAL), .T_R(140.7), .T_DCO(2249.0),
               .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) tt ();
  logic_unit #(.NAME("ss_cold"), .ROLE(logic_roles::CORNER), .T_R(209.8), .T_DCO(3338.0), .WORD(479),
               .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) ss_cold ();
  logic_unit #(.NAME("ss_hot"), .ROLE(logic_roles::CORNER), .T_R(206.3), .T_DCO(3289.0), .WORD(486),
               .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) ss_hot ();
  logic_unit #(.NAME("ff_cold"), .ROLE(logic_roles::CORNER), .T_R(103.7), .T_DCO(1665.0), .WORD(961),
               .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) ff_cold ();
  logic_unit #(.NAME("word 333"), .ROLE(logic_roles::RANGE), .T_R(1.6e6 / 333 / 16), .T_DCO(1.6e6 / 333),
               .WORD(333), .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) low_end ();
  logic_unit #(.NAME("word 2000"), .ROLE(logic_roles::RANGE), .T_R(50.0), .T_DCO(800.0), .WORD(2000),
               .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) high_end ();

  // a steady word, and the ring of the schematic at tt
  logic_unit #(.NAME("word 1000"), .ROLE(logic_roles::STEADY), .T_R(100.0), .T_DCO(1600.0), .WORD(1000),
               .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) steady ();
  logic_unit #(.NAME("ring 1.92 ns"), .ROLE(logic_roles::STAND_IN), .T_R(120.0), .T_DCO(1920.0),
               .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) stand_in ();

  // every phase code at three words, each word's codes shared by eight units
  function automatic int phase_word(input int i);
    return i == 0 ? 333 : i == 1 ? 715 : 2000;
  endfunction

  // a pulse deferred at a low duty code keeps its later period when a higher code would place it nearer
  // at the end of the period before, so these shares set codes beyond the stretch budget
  function automatic bit budget_miss(input int word, input int share);
    return word == 333 && share >= 6 || word == 715 && share == 7 || word == 2000 && share == 7;
  endfunction

  for (genvar i = 0; i < 3; i++) begin : phases
    for (genvar j = 0; j < 8; j++) begin : share
      logic_unit #(.NAME("phases"), .ROLE(logic_roles::PHASES), .T_R(1.0e5 / phase_word(i)),
                   .T_DCO(1.6e6 / phase_word(i)), .WORD(phase_word(i)), .FIRST(256 * j), .LAST(256 * j + 255),
                   .BUDGET_LISTED(budget_miss(phase_word(i), j)), .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD))
          unit ();
    end
  end

  // a reset carried across a reference edge
  for (genvar i = 0; i < 3; i++) begin : carry
    logic_unit #(.NAME("carry"), .ROLE(logic_roles::CARRY), .T_R(1.0e5 / phase_word(i)),
                 .T_DCO(1.6e6 / phase_word(i)), .WORD(phase_word(i)), .K_OFF(K_OFF), .E_SET(E_SET),
                 .GUARD(GUARD)) unit ();
  end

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
                 .T_DCO(1.12 * corner_period(i)), .WORD(corner_word(i)), .DUTY(1843), .DRIFT(12),
                 .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) unit ();
  end

  // the same at the words of the schematic's corners and at the ends of the range
  function automatic int schematic_word(input int i);
    return i == 0 ? 828 : i == 1 ? 562 : i == 2 ? 564 : i == 3 ? 1120 : i == 4 ? 333 : 2000;
  endfunction

  for (genvar i = 0; i < 6; i++) begin : word_drift
    logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(1.12e5 / schematic_word(i)),
                 .T_DCO(16 * 1.12e5 / schematic_word(i)), .WORD(schematic_word(i)), .DUTY(1843), .DRIFT(12),
                 .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) unit ();
  end

  // drift of 1 to 11 % at the typical corner's word, at 90 % duty and at the top code
  function automatic bit listed_miss(input int percent, input int duty, input int phase);
    return 1'b0;
  endfunction

  for (genvar percent = 1; percent <= 11; percent++) begin : drift_sweep
    logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(140.7 * (1.0 + percent / 100.0)),
                 .T_DCO(2249.0 * (1.0 + percent / 100.0)), .WORD(711), .DUTY(1843), .DRIFT(percent),
                 .LISTED(listed_miss(percent, 1843, 0)), .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) ninety ();
    logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(140.7 * (1.0 + percent / 100.0)),
                 .T_DCO(2249.0 * (1.0 + percent / 100.0)), .WORD(711), .DUTY(2047), .DRIFT(percent),
                 .LISTED(listed_miss(percent, 2047, 0)), .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) top_code ();
  end

  // drift of 5 and 12 % at phase 0 and at a late phase, at the three words of the phase units
  for (genvar i = 0; i < 3; i++) begin : phase_drift
    for (genvar percent = 5; percent <= 12; percent += 7) begin : amount
      for (genvar late = 0; late < 2; late++) begin : at
        logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(1.0e5 / phase_word(i) * (1.0 + percent / 100.0)),
                     .T_DCO(1.6e6 / phase_word(i) * (1.0 + percent / 100.0)), .WORD(phase_word(i)), .DUTY(1843),
                     .DRIFT(percent), .PHASE(late ? 1843 : 0), .LISTED(listed_miss(percent, 1843, late ? 1843 : 0)),
                     .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) ninety ();
        logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(1.0e5 / phase_word(i) * (1.0 + percent / 100.0)),
                     .T_DCO(1.6e6 / phase_word(i) * (1.0 + percent / 100.0)), .WORD(phase_word(i)), .DUTY(2047),
                     .DRIFT(percent), .PHASE(late ? 1843 : 0), .LISTED(listed_miss(percent, 2047, late ? 1843 : 0)),
                     .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) top_code ();
      end
    end
  end

  // spread over a whole modulation period at full depth: each profile at the ends of the word's range, the
  // table path with the triangle's and the sawtooth's segments, and 90 % and full duty at the three words
  function automatic logic [64*19-1:0] profile_table(input int shape);
    logic [64*19-1:0] segments;
    for (int k = 0; k < 64; k++)
      if (shape == 1) segments[19*k+:19] = {1'b0, 8'd16, 10'(16 * k)};
      else if (k < 32) segments[19*k+:19] = {1'b0, 8'd32, 10'(32 * k)};
      else segments[19*k+:19] = {1'b1, 8'd32, 10'(1023 - 32 * (k - 32))};
    return segments;
  endfunction

  for (genvar i = 0; i < 3; i += 2) begin : spread_profile
    for (genvar profile = 0; profile < 3; profile++) begin : shape
      logic_unit #(.NAME("spread"), .ROLE(logic_roles::SPREAD), .T_R(1.0e5 / phase_word(i)),
                   .T_DCO(1.6e6 / phase_word(i)), .WORD(phase_word(i)), .DUTY(1024), .PROFILE(profile),
                   .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) unit ();
    end
  end

  for (genvar shape = 0; shape < 2; shape++) begin : spread_table
    logic_unit #(.NAME("spread"), .ROLE(logic_roles::SPREAD), .T_R(1.0e5 / 715), .T_DCO(1.6e6 / 715), .WORD(715),
                 .DUTY(1024), .PROFILE(2), .TABLE(profile_table(shape)), .TABLE_SHAPE(shape), .K_OFF(K_OFF),
                 .E_SET(E_SET), .GUARD(GUARD)) unit ();
  end

  // a pulse deferred to the next period's first code can be set beyond the stretch budget there. With the
  // on-time at its limit the room of the carried reset leaves the set no crossing code in its own period,
  // and at word 2000 and 90 % a longer T_i takes away the code that the deferral counted on. At word 2000 a
  // set at the room, 16 steps of 50 ps after the carried reset, ends a q_ls pulse of 0.55 ns
  function automatic bit duty_budget_miss(input int word, input int duty);
    return word == 715 && duty == 2047 || word == 2000;
  endfunction

  for (genvar i = 0; i < 3; i++) begin : spread_duty
    for (genvar top = 0; top < 2; top++) begin : high
      logic_unit #(.NAME("spread"), .ROLE(logic_roles::SPREAD_DUTY), .T_R(1.0e5 / phase_word(i)),
                   .T_DCO(1.6e6 / phase_word(i)), .WORD(phase_word(i)), .DUTY(top ? 2047 : 1843),
                   .BUDGET_LISTED(duty_budget_miss(phase_word(i), top ? 2047 : 1843)),
                   .GAP_LISTED(phase_word(i) == 2000 && top), .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) unit ();
    end
  end

  // entering and leaving spread at every phase code at the ends of the word's range, eight units a word,
  // and the changes while spread is on at the three words. The codes at full duty miss as above, and at
  // word 333 so do those at 90 %, whose on-time is at its limit too
  function automatic bit edge_budget_miss(input int word, input int share);
    return word == 2000 || share == 0 || share >= 6;
  endfunction

  for (genvar i = 0; i < 3; i += 2) begin : spread_edges
    for (genvar j = 0; j < 8; j++) begin : share
      logic_unit #(.NAME("spread"), .ROLE(logic_roles::SPREAD_EDGES), .T_R(1.0e5 / phase_word(i)),
                   .T_DCO(1.6e6 / phase_word(i)), .WORD(phase_word(i)), .FIRST(256 * j), .LAST(256 * j + 255),
                   .BUDGET_LISTED(edge_budget_miss(phase_word(i), j)), .GAP_LISTED(phase_word(i) == 2000),
                   .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD)) unit ();
    end
  end

  for (genvar i = 0; i < 3; i++) begin : spread_changes
    logic_unit #(.NAME("spread"), .ROLE(logic_roles::SPREAD_CHANGES), .T_R(1.0e5 / phase_word(i)),
                 .T_DCO(1.6e6 / phase_word(i)), .WORD(phase_word(i)), .K_OFF(K_OFF), .E_SET(E_SET), .GUARD(GUARD))
        unit ();
  end

  // drift of 5 and 12 % with spread at full depth, as the phase units' drift cases
  for (genvar i = 0; i < 3; i++) begin : spread_drift
    for (genvar percent = 5; percent <= 12; percent += 7) begin : amount
      for (genvar late = 0; late < 2; late++) begin : at
        logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(1.0e5 / phase_word(i) * (1.0 + percent / 100.0)),
                     .T_DCO(1.6e6 / phase_word(i) * (1.0 + percent / 100.0)), .WORD(phase_word(i)), .DUTY(1843),
                     .DRIFT(percent), .PHASE(late ? 1843 : 0), .DEPTH(31), .K_OFF(K_OFF), .E_SET(E_SET),
                     .GUARD(GUARD)) ninety ();
        logic_unit #(.NAME("drift"), .ROLE(logic_roles::DRIFT), .T_R(1.0e5 / phase_word(i) * (1.0 + percent / 100.0)),
                     .T_DCO(1.6e6 / phase_word(i) * (1.0 + percent / 100.0)), .WORD(phase_word(i)), .DUTY(2047),
                     .DRIFT(percent), .PHASE(late ? 1843 : 0), .DEPTH(31), .K_OFF(K_OFF), .E_SET(E_SET),
                     .GUARD(GUARD)) top_code ();
      end
    end
  end

  localparam int UNITS = 8 + 24 + 3 + 4 + 6 + 22 + 24 + 6 + 2 + 6 + 16 + 3 + 24;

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
