* gated ring of eight delay elements, period 16 t_R
* sizes in um (.option scale=1e-6)

.subckt dco clk_ref stop set_clk stop_set free pulse_en hold clk_dco run VDD VSS

* start gate, the line's forward nand with enable on the side input
xps_a line_in feedback VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps_b line_in enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns_a line_in feedback start_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xns_b start_mid enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26

* line at code 5, 13 nands from line_in to line_out
* element 6 is in post-turn and element 7 only loads fwd6 as in the line
xe0 line_in fwd0 out1 line_out VSS VSS VDD VSS delay_element
xe1 fwd0 fwd1 out2 out1 VSS VSS VDD VSS delay_element
xe2 fwd1 fwd2 out3 out2 VSS VSS VDD VSS delay_element
xe3 fwd2 fwd3 out4 out3 VSS VSS VDD VSS delay_element
xe4 fwd3 fwd4 out5 out4 VSS VSS VDD VSS delay_element
xe5 fwd4 fwd5 out6 out5 VDD VDD VDD VSS delay_element
xe6 fwd5 fwd6 out7 out6 VDD VSS VDD VSS delay_element
xe7 fwd6 fwd7 VSS out7 VDD VDD VDD VSS delay_element

* loaded nand, closes the ring
xpl_a feedback line_out VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl_b feedback VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnl_a feedback line_out loaded_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xnl_b loaded_mid VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26

* feedback load: start gate, enable clock, run gate and three dummy inputs, about 2.5 node loads,
* so this nand takes two nand delays and T_DCO is within 0.12 t_R of 16 t_R at every corner
xpd1a dummy1 feedback VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1b dummy1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd1a dummy1 feedback dummy1_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xnd1b dummy1_mid VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26
xpd2a dummy2 feedback VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2b dummy2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd2a dummy2 feedback dummy2_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xnd2b dummy2_mid VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26
xpd3a dummy3 feedback VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3b dummy3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd3a dummy3 feedback dummy3_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xnd3b dummy3_mid VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26

* clock tap and buffer
* the tap is one more full input on line_in, which the feedback load is tuned against
xpt tap line_in VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt tap line_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclk1 tap VSS VSS VDD VDD clk_mid sky130_fd_sc_hd__inv_4
xclk2 clk_mid VSS VSS VDD VDD clk_dco sky130_fd_sc_hd__clkinv_16

* start pulse
xdelay clk_ref VSS VSS VDD VDD clk_late sky130_fd_sc_hd__clkdlybuf4s50_1
xlate clk_late VSS VSS VDD VDD clk_late_b sky130_fd_sc_hd__inv_1
xok hold pulse_en VSS VSS VDD VDD start_ok sky130_fd_sc_hd__nor2b_1

* free flip-flop
* the window counts every DCO edge up to 0.82 to 0.94 T_DCO after its closing reference edge, because the
* run latch clears only at a falling feedback edge, so its start is held back to 1.23 to 1.48 T_DCO after
* free_q rises, half a period beyond that, to round the count to the nearest. five slow buffers and a short
* one put the word's error in -1.07 to 1.24 counts at every corner; four slow buffers gave -0.33 to 1.67
xfree clk_ref free VSS VSS VDD VDD free_q sky130_fd_sc_hd__dfxtp_1
xfree_delay1 free_q VSS VSS VDD VDD free_delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xfree_delay2 free_delay1 VSS VSS VDD VDD free_delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xfree_delay3 free_delay2 VSS VSS VDD VDD free_delay3 sky130_fd_sc_hd__clkdlybuf4s50_1
xfree_delay4 free_delay3 VSS VSS VDD VDD free_delay4 sky130_fd_sc_hd__clkdlybuf4s50_1
xfree_delay5 free_delay4 VSS VSS VDD VDD free_delay5 sky130_fd_sc_hd__clkdlybuf4s50_1
xfree_delay6 free_delay5 VSS VSS VDD VDD free_late sky130_fd_sc_hd__clkdlybuf4s25_1

* start
xstart clk_ref clk_late_b start_ok free_q free_late VSS VSS VDD VDD start_b sky130_fd_sc_hd__a32oi_1

* stop selection
* stop_sel follows the line output while stop_set is low and set_clk inverted while it is high. both
* sources idle inactive (stop high, set_clk low) and each product term takes one of them, so a change of
* stop_set with both idle gives no stop pulse. minimum size, it drives one gate input
xstop_select stop_set stop stop_set set_clk VSS VSS VDD VDD stop_sel sky130_fd_sc_hd__a2bb2oi_1

* run latch, set wins so free_q overrides hold and stop
xclear hold stop_sel VSS VSS VDD VDD clear_b sky130_fd_sc_hd__nor2b_1
xrequest start_b request_b VSS VSS VDD VDD request sky130_fd_sc_hd__nand2_1
xrequest_b request clear_b VSS VSS VDD VDD request_b sky130_fd_sc_hd__nand2_1

* idle-phase enable
* set at once by the start, cleared only on a falling feedback edge, so the start gate
* is released while feedback is low and the ring halts when feedback returns high
xenable feedback request VDD start_b VSS VSS VDD VDD enable enable_b sky130_fd_sc_hd__dfbbn_1

* run stays high until feedback is back at its idle level
xrun start_b enable_b feedback VSS VSS VDD VDD run_early sky130_fd_sc_hd__nand3_1
xrun_buffer run_early VSS VSS VDD VDD run sky130_fd_sc_hd__buf_2

* estimated wire loads, schematic only
cw_line_in line_in VSS 2.1f
cw_feedback feedback VSS 2.5f
cw_tap tap VSS 0.8f
cw_clk_mid clk_mid VSS 1.0f
cw_clk_dco clk_dco VSS 1.5f
cw_clk_late clk_late VSS 0.5f
cw_clk_late_b clk_late_b VSS 0.5f
cw_start_ok start_ok VSS 0.5f
cw_free_q free_q VSS 0.5f
cw_free_delay1 free_delay1 VSS 0.5f
cw_free_delay2 free_delay2 VSS 0.5f
cw_free_delay3 free_delay3 VSS 0.5f
cw_free_delay4 free_delay4 VSS 0.5f
cw_free_delay5 free_delay5 VSS 0.5f
cw_free_late free_late VSS 0.5f
cw_start_b start_b VSS 1.0f
cw_stop_sel stop_sel VSS 0.5f
cw_clear_b clear_b VSS 0.5f
cw_request request VSS 0.8f
cw_request_b request_b VSS 0.5f
cw_enable enable VSS 0.8f
cw_enable_b enable_b VSS 0.8f
cw_run_early run_early VSS 0.5f
cw_run run VSS 1.0f

.ends
