`timescale 1ps / 1ps

// d_cosim maps one input and one output vector, most significant bit first in the deck
module rivel_cosim (
    input  logic [38:0] in,
    output logic [33:0] out
);

  logic hold;

  // hold leaves inverted, so the bridge's start-up zero reads as asserted in the operating point
  assign out[19] = !hold;

  rivel_ctrl ctrl (
      .clk_ref (in[0]),
      .rst_n   (in[1]),
      .en      (in[2]),
      .cal_set (in[3]),
      .clk_dco (in[4]),
      .run     (in[5]),
      .duty    (in[16:6]),
      .cal_in  (in[27:17]),
      .phase   (in[38:28]),
      .arm     (out[0]),
      .tcode   (out[16:1]),
      .free    (out[17]),
      .pulse_en(out[18]),
      .hold    (hold),
      .cal_done(out[20]),
      .cal_word(out[31:21]),
      .arm_set (out[32]),
      .stop_set(out[33])
  );

endmodule
