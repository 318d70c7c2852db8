* Device without junction areas
.subckt bare_device D G S
XM1 D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends
