* rivel core: the four blocks and their wires

.subckt rivel_core clk_ref q_hs q_ls clk_dco run arm
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcode8 tcode9 tcode10 tcode11 tcode12 tcode13 tcode14 tcode15
+ free pulse_en hold VDD VSS

xdco clk_ref line_out free pulse_en hold clk_dco run VDD VSS dco

xline clk_dco arm clk_ref
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcode8 tcode9 tcode10 tcode11 tcode12 tcode13 tcode14 tcode15
+ line_out VDD VSS dcdl

xlatch clk_ref line_out pulse_en hold q_hs q_ls VDD VSS latch

* estimated wire loads, schematic only
cw_line_out line_out VSS 4f
cw_clk_ref clk_ref VSS 6f

.ends
