`timescale 1ps / 1ps

// d_cosim maps the ports in order, each most significant bit first in the deck. ngspice's Icarus shim
// holds at most 32 bits a port, so the input vector is three ports and the output two, and the deck's
// order is that of one vector
module rivel_cosim (
    input  logic [68:39] in_spread,
    input  logic [38:32] in_high,
    input  logic [31:0]  in_low,
    output logic [33:32] out_high,
    output logic [31:0]  out_low
);

  logic [68:0] in;
  logic [33:0] out;
  logic        hold;

  assign in = {in_spread, in_high, in_low};
  assign out_high = out[33:32];
  assign out_low = out[31:0];

  // hold leaves inverted, so the bridge's start-up zero reads as asserted in the operating point
  assign out[19] = !hold;

  rivel_ctrl ctrl (
      .clk_ref   (in[0]),
      .rst_n     (in[1]),
      .en        (in[2]),
      .cal_set   (in[3]),
      .clk_dco   (in[4]),
      .run       (in[5]),
      .duty      (in[16:6]),
      .cal_in    (in[27:17]),
      .phase     (in[38:28]),
      .ss_en     (in[39]),
      .ss_depth  (in[44:40]),
      .ss_rate   (in[60:45]),
      .ss_profile(in[62:61]),
      .ss_start  (in[68:63]),
      .arm       (out[0]),
      .tcode     (out[16:1]),
      .free      (out[17]),
      .pulse_en  (out[18]),
      .hold      (hold),
      .cal_done  (out[20]),
      .cal_word  (out[31:21]),
      .arm_set   (out[32]),
      .stop_set  (out[33])
  );

endmodule
