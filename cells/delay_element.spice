.subckt delay_element in fwd ret out s t VDD VSS

* forward nand, side input tied high
* signal inputs 1.0/0.84 um, side pull-ups 0.42 um; every output drives two signal inputs
xp1a fwd in VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b fwd VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1a fwd in n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xn1b n1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26

* turn nand, enabled by t
xp2a x2 in VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b x2 t VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2a x2 in n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xn2b n2 t VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26

* return entry nand, enabled by s
xp3a x3 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3b x3 s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3a x3 x2 n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xn3b n3 s VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26

* return nand, both inputs carry the edge so both pull-ups are full size
xp4a out ret VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4b out x3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4a out ret n4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xn4b n4 x3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26

* dummy on x2, a second full input like the next stage's
xp5a d5 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5b d5 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn5a d5 x2 n5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xn5b n5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26

* dummy on x3 and out: one gate gives each its second input
xp6a d6 x3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6b d6 out VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6a d6 x3 n6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.18 pd=2.26 ps=2.10
xn6b n6 out VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.18 as=0.24 pd=2.10 ps=2.26

.ends
