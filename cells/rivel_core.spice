* rivel core: the four blocks and their wires

.subckt rivel_core clk_ref q_hs q_ls clk_dco run arm arm_set stop_set
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcode8 tcode9 tcode10 tcode11 tcode12 tcode13 tcode14 tcode15
+ free pulse_en hold VDD VSS

xdco clk_ref line_out set_clk stop_set free pulse_en hold clk_dco run VDD VSS dco

xline clk_dco arm clk_ref
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcode8 tcode9 tcode10 tcode11 tcode12 tcode13 tcode14 tcode15
+ line_out VDD VSS dcdl

xlatch clk_dco arm_set line_out hold q_hs q_ls set_clk VDD VSS latch

* estimated wire loads, schematic only
* clk_ref ends at the dco and the line, clk_dco runs on from the line's gate to the set gate, and
* set_clk runs back from the latch to the dco's stop selection
cw_line_out line_out VSS 4f
cw_clk_ref clk_ref VSS 4f
cw_clk_dco clk_dco VSS 2f
cw_set_clk set_clk VSS 2f

.ends
