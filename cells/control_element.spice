.subckt control_element clk d tb_fast_prev tb_slow_prev tb_fast tb_slow t s VDD VSS

* code flip-flop
xreg clk d VSS VSS VDD VDD q tb_fast sky130_fd_sc_hd__dfxbp_1

* delayed copy of tb
xslow1 tb_fast VDD VSS VSS VDD VDD n1 sky130_fd_sc_hd__nand2_1
xslow2 n1 VDD VSS VSS VDD VDD tb_slow sky130_fd_sc_hd__nand2_1

* t rises one nand after the flip-flop and falls three nands after it, while s rises
* three gates after either flip-flop and falls one gate after the previous one. the
* delay element needs these unequal paths to stay free of glitches in every switching
* order (the reference thesis, section 4.4.2)
xturn tb_slow tb_fast VSS VSS VDD VDD t sky130_fd_sc_hd__nand2_1
xstate tb_fast_prev tb_slow_prev tb_slow VSS VSS VDD VDD s sky130_fd_sc_hd__o21ai_0

.ends
