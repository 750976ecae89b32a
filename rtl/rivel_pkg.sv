package rivel_pkg;

  // code c: elements below c pass, c turns, c+1 is in post-turn, the rest turn
  function automatic logic [15:0] t_code(input logic [3:0] fine);
    for (int i = 0; i < 16; i++) t_code[i] = !(i < fine || i == fine + 1);
  endfunction

endpackage
