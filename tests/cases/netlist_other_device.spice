* Thick-oxide device outside the allowed set
.subckt thick D G S
XM1 D G S S sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
