* a transistor that already has a multiplier
.subckt cell VDD VSS A G
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=2 w=2 l=1 m=2
.ends cell
