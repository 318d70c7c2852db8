* Subcircuit cut off before its end
.subckt cut A B
XM1 A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
