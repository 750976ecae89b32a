.subckt dcdl clk_dco arm clk_ref tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7 tcode8 tcode9 tcode10 tcode11 tcode12 tcode13 tcode14 tcode15 out VDD VSS

* input tile
xgate clk_dco arm VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_1
xgate_inv gclk VSS VSS VDD VDD pass_in sky130_fd_sc_hd__inv_1
xclock clk_ref VSS VSS VDD VDD clk_chain sky130_fd_sc_hd__clkbuf_4

* pass element ahead of element 0, the same tile as the line's: its forward nand drives in0 and its
* return nand takes out0, so both carry the loads they have in any other element
xpass pass_in in0 out0 outb VSS VSS VDD VSS delay_element
xdrive outb VSS VSS VDD VDD out sky130_fd_sc_hd__inv_2

* line
xline0 in0 fwd0 out1 out0 s0 t0 VDD VSS delay_element
xline1 fwd0 fwd1 out2 out1 s1 t1 VDD VSS delay_element
xline2 fwd1 fwd2 out3 out2 s2 t2 VDD VSS delay_element
xline3 fwd2 fwd3 out4 out3 s3 t3 VDD VSS delay_element
xline4 fwd3 fwd4 out5 out4 s4 t4 VDD VSS delay_element
xline5 fwd4 fwd5 out6 out5 s5 t5 VDD VSS delay_element
xline6 fwd5 fwd6 out7 out6 s6 t6 VDD VSS delay_element
xline7 fwd6 fwd7 out8 out7 s7 t7 VDD VSS delay_element
xline8 fwd7 fwd8 out9 out8 s8 t8 VDD VSS delay_element
xline9 fwd8 fwd9 out10 out9 s9 t9 VDD VSS delay_element
xline10 fwd9 fwd10 out11 out10 s10 t10 VDD VSS delay_element
xline11 fwd10 fwd11 out12 out11 s11 t11 VDD VSS delay_element
xline12 fwd11 fwd12 out13 out12 s12 t12 VDD VSS delay_element
xline13 fwd12 fwd13 out14 out13 s13 t13 VDD VSS delay_element
xline14 fwd13 fwd14 out15 out14 s14 t14 VDD VSS delay_element
xline15 fwd14 fwd15 out16 out15 s15 t15 VDD VSS delay_element

* driving chain, with a pass element ahead of element 0
xctrl0 clk_chain tcode0 VDD VDD tb_fast0 tb_slow0 t0 s0 VDD VSS control_element
xctrl1 clk_chain tcode1 tb_fast0 tb_slow0 tb_fast1 tb_slow1 t1 s1 VDD VSS control_element
xctrl2 clk_chain tcode2 tb_fast1 tb_slow1 tb_fast2 tb_slow2 t2 s2 VDD VSS control_element
xctrl3 clk_chain tcode3 tb_fast2 tb_slow2 tb_fast3 tb_slow3 t3 s3 VDD VSS control_element
xctrl4 clk_chain tcode4 tb_fast3 tb_slow3 tb_fast4 tb_slow4 t4 s4 VDD VSS control_element
xctrl5 clk_chain tcode5 tb_fast4 tb_slow4 tb_fast5 tb_slow5 t5 s5 VDD VSS control_element
xctrl6 clk_chain tcode6 tb_fast5 tb_slow5 tb_fast6 tb_slow6 t6 s6 VDD VSS control_element
xctrl7 clk_chain tcode7 tb_fast6 tb_slow6 tb_fast7 tb_slow7 t7 s7 VDD VSS control_element
xctrl8 clk_chain tcode8 tb_fast7 tb_slow7 tb_fast8 tb_slow8 t8 s8 VDD VSS control_element
xctrl9 clk_chain tcode9 tb_fast8 tb_slow8 tb_fast9 tb_slow9 t9 s9 VDD VSS control_element
xctrl10 clk_chain tcode10 tb_fast9 tb_slow9 tb_fast10 tb_slow10 t10 s10 VDD VSS control_element
xctrl11 clk_chain tcode11 tb_fast10 tb_slow10 tb_fast11 tb_slow11 t11 s11 VDD VSS control_element
xctrl12 clk_chain tcode12 tb_fast11 tb_slow11 tb_fast12 tb_slow12 t12 s12 VDD VSS control_element
xctrl13 clk_chain tcode13 tb_fast12 tb_slow12 tb_fast13 tb_slow13 t13 s13 VDD VSS control_element
xctrl14 clk_chain tcode14 tb_fast13 tb_slow13 tb_fast14 tb_slow14 t14 s14 VDD VSS control_element
xctrl15 clk_chain tcode15 tb_fast14 tb_slow14 tb_fast15 tb_slow15 t15 s15 VDD VSS control_element

* end tile, element 16 held in post-turn
xline16 fwd15 fwd16 VDD out16 VDD VSS VDD VSS delay_element

* oai inputs of a next control element load tb_fast15 and tb_slow15 like any other, and s16 goes nowhere
xstate16 tb_fast15 tb_slow15 VDD VSS VSS VDD VDD s16 sky130_fd_sc_hd__o21ai_0

.ends
