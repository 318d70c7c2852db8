* other_cell, extracted by Magic
.subckt other_cell VDD VSS INP INN
Cw0 INP INN 1f
.ends
