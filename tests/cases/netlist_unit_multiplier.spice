* Matched unit copied with a multiplier

.subckt unit VDD BIAS D
XA M BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XB D BIAS M VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
.ends unit

.subckt dac VDD BIAS OUT
XU0 VDD BIAS OUT unit
XU1 VDD BIAS OUT unit m=2
CW OUT VDD 2f
.ends dac
