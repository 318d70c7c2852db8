* pair_cell, extracted by Magic
.subckt pair_cell VDD VSS INP INN OUTP OUTN BIAS
X0 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw0 INP INN 1f
Cw1 INP VSS 4e-15
Cw2 INP tail 0.5f
Cw3 INP BIAS 0.6f
Cw4 INN VSS 2f
Cw5 INN BIAS 1.5f
Cw6 INN tail 3f
Cw7 OUTP OUTN 2f
Cw8 OUTP VDD 10f
Cw9 OUTP BIAS 1f
Cw10 OUTP tail 0.4f
Cw11 OUTN VDD 5f
Cw12 OUTN tail 2.5f
Cw13 OUTN BIAS 0.7f
Cw14 INP tail 0.25f
.ends
