.subckt estrab_input VDD VSS INP INN NB PB FPL FPR FNL FNR
.ends estrab_input
.subckt estrab_fold VDD VSS PF CASP CASN FPL FPR FNL FNR AL BL GP GN
.ends estrab_fold
