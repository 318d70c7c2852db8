* ESTRAB amplifier core

.subckt estrab_amp VDD VSS INP INN OUT IBIAS EN CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

xbias VDD VSS IBIAS EN ENB NB PB PF CASP CASN VBP VBN ITRIM estrab_bias
xinput VDD VSS INP INN NB PB FPL FPR TRIMP TRIMN estrab_input
xfold VDD VSS PF CASP CASN FPL FPR TRIMP TRIMN AL BL GP GN estrab_fold
xoutput VDD VSS OUT GP GN AL BL VBP VBN EN ENB estrab_output
* TRIMP is the mirror-side NMOS folding node: current pushed into it raises OUT.
xtrim VDD VSS ITRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL TRIMP TRIMN estrab_trim

.ends estrab_amp
