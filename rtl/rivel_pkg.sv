package rivel_pkg;

  // on-time in fine steps: duty * word / 2048 rounded, held to [16, limit]
  function automatic logic signed [13:0] on_time(input logic [10:0] duty, input logic [10:0] word,
                                                 input logic signed [13:0] limit);
    logic        [21:0] product;
    logic signed [13:0] steps;
    product = duty * word + 22'd1024;
    steps   = 14'(product >> 11);
    if (steps < 14'sd16) steps = 14'sd16;
    if (steps > limit) steps = limit;
    return steps;
  endfunction

  // code c: elements below c pass, c turns, c+1 is in post-turn, the rest turn
  function automatic logic [15:0] t_code(input logic [3:0] fine);
    for (int i = 0; i < 16; i++) t_code[i] = !(i < fine || i == fine + 1);
  endfunction

endpackage
