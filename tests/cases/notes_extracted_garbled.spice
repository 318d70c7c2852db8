* pair_cell, extracted by Magic, cut off in a capacitor line
.subckt pair_cell VDD VSS INP INN OUTP OUTN BIAS
Cw0 INP INN 1f
Cw1 INP VSS four
.ends
