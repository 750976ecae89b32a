package rivel_pkg;

  // reset code of a set on the second DCO edge: duty * cal_word / 2048 steps, held to [16, limit], less K_OFF
  function automatic logic [10:0] on_steps(input logic [10:0] duty, input logic [10:0] cal_word,
                                           input logic [10:0] limit, input int k_off);
    logic [21:0] product;
    logic [11:0] total;
    product = duty * cal_word + 22'd1024;
    total   = {1'b0, product[21:11]};
    if (total < 12'd16) total = 12'd16;
    if (total > {1'b0, limit}) total = {1'b0, limit};
    return 11'(int'(total) - k_off);
  endfunction

  // code c: elements below c pass, c turns, c+1 is in post-turn, the rest turn
  function automatic logic [15:0] t_code(input logic [3:0] fine);
    for (int i = 0; i < 16; i++) t_code[i] = !(i < fine || i == fine + 1);
  endfunction

endpackage
