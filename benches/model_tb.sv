`timescale 1ps / 1fs

// one period for each code of the +codes file; with +steps the file holds the on_steps to reach
module model_tb #(
    parameter real T_R = 140.0,
    parameter real T_DCO = 2250.0,
    parameter real T_START = 660.0,
    parameter real T_LINE = 400.0,
    parameter real T_SET = 730.0,
    parameter real T_RESET = 350.0,
    parameter real T_DEAD = 360.0,
    parameter int WORD = 711
);

  localparam real T_CLK = 100000.0;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic [10:0] duty = '0;
  logic        arm, free, pulse_en, hold, cal_done, clk_dco, run, q_hs, q_ls;
  logic [15:0] tcode;
  logic [10:0] cal_word;

  rivel_ctrl ctrl (
      .clk_ref,
      .rst_n,
      .en,
      .duty,
      .cal_set(1'b1),
      .cal_in (11'(WORD)),
      .clk_dco,
      .run,
      .arm,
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

  // the highest duty code whose on_steps is the target, from the logic's own function
  function automatic logic [10:0] duty_for(input logic [10:0] target);
    for (int code = 2047; code > 0; code--)
      if (rivel_pkg::on_steps(11'(code), 11'(WORD), 11'(WORD - ctrl.GUARD), ctrl.K_OFF) == target)
        return 11'(code);
    $fatal(1, "no duty code gives on_steps %0d at word %0d", target, WORD);
  endfunction

  logic [10:0] codes[2048];
  string       listing;
  int          count;
  int          index = 0;

  initial begin
    if (!$value$plusargs("codes=%s", listing) || !$value$plusargs("count=%d", count))
      $fatal(1, "+codes and +count are needed");
    if (count < 1 || count > 2048) $fatal(1, "+count=%0d outside 1 to 2048", count);
    $readmemh(listing, codes, 0, count - 1);
    if ($test$plusargs("steps")) for (int k = 0; k < count; k++) codes[k] = duty_for(codes[k]);
    duty = codes[0];

    #1 rst_n = 1'b0;
    #(1.3 * T_CLK) rst_n = 1'b1;
    en = 1'b1;
    #((count + 8) * T_CLK) $fatal(1, "the logic did not release hold");
  end

  // hold fell on the falling edge before, so this edge sets a pulse for the duty held since
  always @(posedge clk_ref)
    if (rst_n && hold === 1'b0) begin
      if (index == count) begin
        $display("done");
        $finish(0);
      end
      $display("set %0.3f %0d %0d %0d %h", $realtime, duty, ctrl.on_steps, ctrl.coarse, tcode);
      index++;
      if (index < count) #(T_CLK / 10) duty = codes[index];
    end

  always @(q_hs) $display("q_hs %0.3f %b", $realtime, q_hs);

endmodule
