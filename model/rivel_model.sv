`timescale 1ps / 1fs

// defaults: the model bench's figures at tt on the extracted array (design notes, Real-number model)
module rivel_model #(
    parameter real T_R     = 140.8,
    parameter real T_DCO   = 2248.0,
    parameter real T_START = 688.4,
    parameter real T_LINE  = 597.1,
    // from the set gate's DCO edge to q_hs rising
    parameter real T_SET   = 738.6,
    parameter real T_RESET = 348.8,
    parameter real T_DEAD  = 360.1
) (
    input  logic        clk_ref,
    output logic        q_hs,
    output logic        q_ls,
    output logic        clk_dco,
    output logic        run,
    input  logic        arm,
    input  logic        arm_set,
    input  logic        stop_set,
    input  logic [15:0] tcode,
    input  logic        free,
    input  logic        pulse_en,
    input  logic        hold
);

  localparam real HALF = T_DCO / 2.0;

  // the free flip-flop's delay chain starts a calibration run about 0.8 T_DCO late but stops it
  // without delay, which centres the window's edge count (cells/dco.spice)
  localparam real FREE_DELAY = 0.8 * T_DCO;

  initial
    if (!(T_R > 0.0 && T_DCO > 0.0 && T_START > 0.0 && T_LINE > 0.0 && T_RESET > 0.0 &&
          T_DEAD > 0.0 && T_SET > T_DEAD))
      $fatal(1, "rivel_model: delays must be positive and T_SET longer than T_DEAD");

  // first element that turns, -1 for none (the edge dies in the end tile), -2 for an unknown code
  function automatic int turning_element(input logic [15:0] code);
    if ($isunknown(code)) return -2;
    for (int i = 0; i < 16; i++) if (code[i]) return i;
    return -1;
  endfunction

  // chain flip-flops and free flip-flop, loaded at the rising reference edge
  int   element = -2;
  logic free_q;
  logic free_late;

  always @(posedge clk_ref) begin
    element <= turning_element(tcode);
    free_q  <= free;
  end

  assign #(FREE_DELAY) free_late = free_q;

  // start pulse at the reference edge, about as long as the restart's path to its first DCO edge
  logic starting = 1'b0;

  always @(posedge clk_ref)
    if (pulse_en === 1'b1 && hold === 1'b0) begin
      starting <= 1'b1;
      starting <= #(T_START) 1'b0;
    end

  wire free_on = free_q && free_late;
  wire start   = starting || free_on;

  // line output and set pulse, each asserted for its gated clock's high phase
  logic line_out = 1'b0;
  logic set_pulse = 1'b0;
  logic stop;

  always @*
    if (stop_set === 1'b1) stop = set_pulse;
    else if (stop_set === 1'b0) stop = line_out;
    else stop = set_pulse === 1'b1 || line_out === 1'b1 ? 1'bx : 1'b0;

  // run latch: a start wins over hold and the stop
  logic request;

  always @*
    if (start === 1'b1) request = 1'b1;
    else if (hold === 1'b1 || stop === 1'b1) request = 1'b0;
    else if ($isunknown(start) || $isunknown(hold) || $isunknown(stop)) request = 1'bx;

  // ring
  // the enable flop samples the run latch at each falling edge, and a stopped ring finishes the
  // half period back to its idle phase, where run falls; a start in that half period keeps it going
  typedef enum logic [1:0] {
    IDLE,
    RUNNING,
    RETURNING
  } ring_state_t;

  ring_state_t ring = IDLE;
  logic        ring_unknown = 1'b1;
  logic        resumed = 1'b0;
  logic        clk_ring = 1'b0;
  logic        run_ring = 1'b0;
  event        ring_start;

  always begin
    @(ring_start);
    begin : oscillation
      ring = RUNNING;
      run_ring <= 1'b1;
      #(T_START);
      forever begin
        clk_ring <= 1'b1;
        #(HALF);
        clk_ring <= 1'b0;
        if (request === 1'b1) #(HALF);
        else begin
          if (request !== 1'b0) ring_unknown = 1'b1;
          ring    = RETURNING;
          resumed = 1'b0;
          #(HALF);
          if (!resumed) disable oscillation;
          ring = RUNNING;
        end
      end
    end
    clk_ring <= 1'b0;
    run_ring <= 1'b0;
    ring = IDLE;
  end

  always @(posedge start)
    if (ring == IDLE) ->ring_start;
    else if (ring == RETURNING) resumed = 1'b1;

  // the free flip-flop has no reset, so the ring's state is unknown until a reference edge finds
  // hold asserted and free low
  always @(posedge clk_ref)
    if ($isunknown(free) || $isunknown(hold) || (hold === 1'b0 && $isunknown(pulse_en))) ring_unknown = 1'b1;
    else if (ring_unknown && hold === 1'b1 && free === 1'b0) begin
      if (ring != IDLE) disable oscillation;
      ring_unknown = 1'b0;
    end

  assign clk_dco = ring_unknown ? 1'bx : clk_ring;
  assign run     = ring_unknown ? 1'bx : run_ring;

  // clock gates of the line and of the set, transparent while clk_dco is low
  logic gate;
  logic set_gate;

  always @(clk_dco or arm) if (clk_dco === 1'b0) gate = arm;

  always @(clk_dco or arm_set) if (clk_dco === 1'b0) set_gate = arm_set;

  // line
  logic latch_q;

  always @(posedge clk_dco)
    if (gate === 1'b1) begin
      if (element >= 0) begin
        line_out <= #(T_LINE + element * T_R) 1'b1;
        line_out <= #(T_LINE + element * T_R + HALF) 1'b0;
      end else if (element == -2) latch_q = 1'bx;
    end else if (gate !== 1'b0) latch_q = 1'bx;

  // set pulse generator on the set gate's clock
  always @(posedge clk_dco)
    if (set_gate === 1'b1) begin
      set_pulse <= 1'b1;
      set_pulse <= #(HALF) 1'b0;
    end else if (set_gate !== 1'b0) latch_q = 1'bx;

  // output latch: set by the set pulse unless the line's reset or hold is active, reset by the line output
  // or hold
  always @(posedge set_pulse)
    if (hold === 1'b0 && line_out === 1'b0) latch_q = 1'b1;
    else if (hold !== 1'b1 && line_out !== 1'b1) latch_q = 1'bx;

  always @(posedge line_out) latch_q = 1'b0;

  always @(hold)
    if (hold === 1'b1) latch_q = 1'b0;
    else if (hold !== 1'b0) latch_q = 1'bx;

  // break before make: each output rises T_DEAD after the other has fallen
  logic drive;
  logic hs_off;
  logic ls_off;

  assign #(T_SET - T_DEAD, T_RESET) drive = latch_q;
  assign #(T_DEAD) hs_off = !q_hs;
  assign #(T_DEAD) ls_off = !q_ls;

  assign q_hs = drive && ls_off && !hold;
  assign q_ls = !drive && hs_off && !hold;

endmodule
