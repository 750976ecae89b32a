package rivel_pkg;

  // fine steps after the offset: duty * cal_word / 2048 less K_OFF, held to [0, limit - K_OFF]
  function automatic logic [10:0] on_steps(input logic [10:0] duty, input logic [10:0] cal_word,
                                           input logic [10:0] limit, input int k_off);
    logic [21:0] product;
    logic [11:0] total;
    logic [11:0] ceiling;
    product = duty * cal_word + 22'd1024;
    total   = {1'b0, product[21:11]};
    ceiling = limit > 11'(k_off) ? {1'b0, limit} - 12'(k_off) : '0;
    if (total <= 12'(k_off)) return '0;
    if (total - 12'(k_off) > ceiling) return ceiling[10:0];
    return 11'(total - 12'(k_off));
  endfunction

  // code c: elements below c pass, c turns, c+1 is in post-turn, the rest turn
  function automatic logic [15:0] t_code(input logic [3:0] fine);
    for (int i = 0; i < 16; i++) t_code[i] = !(i < fine || i == fine + 1);
  endfunction

endpackage
