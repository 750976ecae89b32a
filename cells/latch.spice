.subckt latch clk_dco arm_set reset_n hold q_hs q_ls set_clk VDD VSS

* hold
xphold hold_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhold hold_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set gate
* the line's own clock gate and size, so both gates load clk_dco alike and the set edge leaves the
* ring through the same path as the edge that enters the line. set_clk also feeds the dco's stop selection
xset_gate clk_dco arm_set VSS VSS VDD VDD set_clk sky130_fd_sc_hd__dlclkp_1

* set enable
* reset_n also blocks the set pulse, so a reset always wins over a set. minimum size keeps
* the load on the line output low, and the gate is off the timing path
xpena enable_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpenb enable_n hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnena enable_n reset_n en_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.09 pd=1.42 ps=1.26
xnenb en_stack_1 hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.09 as=0.12 pd=1.26 ps=1.42
xpeni enable enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xneni enable enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set pulse width
* seven inverters give about 270 ps at tt and 430 ps at ss, cold, inside the half DCO period that
* set_clk stays high and far inside the 16 steps before the earliest reset
xpdly1 clk_delay_1 set_clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndly1 clk_delay_1 set_clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdly2 clk_delay_2 clk_delay_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndly2 clk_delay_2 clk_delay_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdly3 clk_delay_3 clk_delay_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndly3 clk_delay_3 clk_delay_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdly4 clk_delay_4 clk_delay_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndly4 clk_delay_4 clk_delay_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdly5 clk_delay_5 clk_delay_4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndly5 clk_delay_5 clk_delay_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdly6 clk_delay_6 clk_delay_5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndly6 clk_delay_6 clk_delay_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdly7 clk_late_n clk_delay_6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndly7 clk_late_n clk_delay_6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set pulse, set_clk next to the output
xpseta set_n set_clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsetb set_n clk_late_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsetc set_n enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnseta set_n set_clk set_stack_1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.26 pd=3.1 ps=2.94
xnsetb set_stack_1 clk_late_n set_stack_2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.26 as=0.26 pd=2.94 ps=2.94
xnsetc set_stack_2 enable VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.26 as=0.37 pd=2.94 ps=3.1

* sr latch, delay element sizes
xpqa q set_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqb q q_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqa q set_n q_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnqb q_stack_1 q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26
xpqna q_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqnb q_n q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqnc q_n hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqna q_n reset_n qn_stack_1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.26 pd=3.1 ps=2.94
xnqnb qn_stack_1 q qn_stack_2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.26 as=0.26 pd=2.94 ps=2.94
xnqnc qn_stack_2 hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.26 as=0.37 pd=2.94 ps=3.1

* break before make
* each output rises only after the other has fallen as seen through its sense chain, so the
* set path is longer than the reset path by about 6.5 nand delays at every corner
xphsa hs_n ls_off VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphsb hs_n q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphsc hs_n hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhsa hs_n ls_off hs_stack_1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.53 pd=5.58 ps=5.42
xnhsb hs_stack_1 q hs_stack_2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.53 as=0.53 pd=5.42 ps=5.42
xnhsc hs_stack_2 hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.53 as=0.72 pd=5.42 ps=5.58
xplsa ls_n hs_off VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplsb ls_n q_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplsc ls_n hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlsa ls_n hs_off ls_stack_1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.53 pd=5.58 ps=5.42
xnlsb ls_stack_1 q_n ls_stack_2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.53 as=0.53 pd=5.42 ps=5.42
xnlsc ls_stack_2 hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.53 as=0.72 pd=5.42 ps=5.58

* output drivers, 6/2 um for the inv_16 input and wire, about 55 fF
xphsd q_hs hs_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnhsd q_hs hs_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplsd q_ls ls_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnlsd q_ls ls_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high side sense
* five nands of the delay element size set the dead time, about 360 ps at tt, and keep it
* on the nand delay of the line
xphsf1a hs_sense_1 q_hs VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphsf1b hs_sense_1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhsf1a hs_sense_1 q_hs hsf1_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnhsf1b hsf1_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26
xphsf2a hs_sense_2 hs_sense_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphsf2b hs_sense_2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhsf2a hs_sense_2 hs_sense_1 hsf2_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnhsf2b hsf2_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26
xphsf3a hs_sense_3 hs_sense_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphsf3b hs_sense_3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhsf3a hs_sense_3 hs_sense_2 hsf3_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnhsf3b hsf3_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26
xphsf4a hs_sense_4 hs_sense_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphsf4b hs_sense_4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhsf4a hs_sense_4 hs_sense_3 hsf4_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnhsf4b hsf4_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26
xphsf5a hs_off hs_sense_4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphsf5b hs_off VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhsf5a hs_off hs_sense_4 hsf5_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnhsf5b hsf5_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26

* low side sense
xplsf1a ls_sense_1 q_ls VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplsf1b ls_sense_1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlsf1a ls_sense_1 q_ls lsf1_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnlsf1b lsf1_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26
xplsf2a ls_sense_2 ls_sense_1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplsf2b ls_sense_2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlsf2a ls_sense_2 ls_sense_1 lsf2_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnlsf2b lsf2_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26
xplsf3a ls_sense_3 ls_sense_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplsf3b ls_sense_3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlsf3a ls_sense_3 ls_sense_2 lsf3_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnlsf3b lsf3_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26
xplsf4a ls_sense_4 ls_sense_3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplsf4b ls_sense_4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlsf4a ls_sense_4 ls_sense_3 lsf4_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnlsf4b lsf4_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26
xplsf5a ls_off ls_sense_4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplsf5b ls_off VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlsf5a ls_off ls_sense_4 lsf5_stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.1
xnlsf5b lsf5_stack_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.1 ps=2.26

* estimated wire loads, schematic only
cw_hold_n hold_n VSS 1.5f
cw_set_clk set_clk VSS 0.8f
cw_enable_n enable_n VSS 0.6f
cw_enable enable VSS 0.6f
cw_clk_delay_1 clk_delay_1 VSS 0.6f
cw_clk_delay_2 clk_delay_2 VSS 0.6f
cw_clk_delay_3 clk_delay_3 VSS 0.6f
cw_clk_delay_4 clk_delay_4 VSS 0.6f
cw_clk_delay_5 clk_delay_5 VSS 0.6f
cw_clk_delay_6 clk_delay_6 VSS 0.6f
cw_clk_late_n clk_late_n VSS 0.6f
cw_set_n set_n VSS 0.6f
cw_q q VSS 0.8f
cw_q_n q_n VSS 0.8f
cw_hs_n hs_n VSS 0.8f
cw_ls_n ls_n VSS 0.8f
cw_q_hs q_hs VSS 1f
cw_q_ls q_ls VSS 1f
cw_hs_sense_1 hs_sense_1 VSS 0.6f
cw_hs_sense_2 hs_sense_2 VSS 0.6f
cw_hs_sense_3 hs_sense_3 VSS 0.6f
cw_hs_sense_4 hs_sense_4 VSS 0.6f
cw_hs_off hs_off VSS 1f
cw_ls_sense_1 ls_sense_1 VSS 0.6f
cw_ls_sense_2 ls_sense_2 VSS 0.6f
cw_ls_sense_3 ls_sense_3 VSS 0.6f
cw_ls_sense_4 ls_sense_4 VSS 0.6f
cw_ls_off ls_off VSS 1f

.ends
