* Matched unit drawn with a multiplier
.subckt shared_unit D G S
XM1 D G S S sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
