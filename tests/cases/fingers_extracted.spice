* cell with fingers in every orientation
.subckt cell VDD VSS A B G
Cw0 A VSS 1.5e-15
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=2 w=2 l=1
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=1 ps=4 w=2 l=1
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=2 w=2 l=1
X3 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=2 w=2 l=1
X4 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=2 w=3 l=1
X5 B G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4
+ w=2 l=1
X6 A B sky130_fd_pr__res_high_po w=1 l=24
.ends cell
.subckt other VDD VSS
X0 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X1 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
.ends other
