* ESTRAB amplifier core

.subckt estrab_amp VDD VSS INP INN OUT IBIAS EN CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

xbias VDD VSS IBIAS EN ENB NB PB PF CASP CASN VBP VBN ITRIM estrab_bias
xinput VDD VSS INP INN NB PB FPL FPR TRIMP TRIMN ENB estrab_input
xfold VDD VSS PF CASP CASN FPL FPR TRIMP TRIMN AL BL GP GN estrab_fold
xoutput VDD VSS OUT GP GN AL BL VBP VBN EN ENB estrab_output
* TRIMP is the mirror-side NMOS folding node: current pushed into it raises OUT.
xtrim VDD VSS ITRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL TRIMP TRIMN estrab_trim

* wires between the abutted leaves, about 0.15 fF a um of met2, lengths from the floor plan
* bias block down into the input stage (NB, PB about 20 um)
CNB NB VSS 3f
CPB PB VSS 3f
* bias block down into the fold (about 5 um)
CPF PF VSS 1f
CCASP CASP VSS 1f
CCASN CASN VSS 1f
* bias block down into the output stage (about 10 um)
CVBP VBP VSS 2f
CVBN VBN VSS 2f
* ENB along the bias block's bottom edge to the input stage and output stage (about 15 um)
CENB ENB VSS 2f
* input stage to fold, about 54 um for FPL and FPR
CFPL FPL VSS 8f
CFPR FPR VSS 8f
* FNL and FNR, about 71 um to the fold and 30 um on to the trim DAC
CTRIMP TRIMP VSS 15f
CTRIMN TRIMN VSS 15f
* fold to output stage, ports at facing heights, a few um
CAL AL VSS 2f
CBL BL VSS 2f
CGP GP VSS 2f
CGN GN VSS 2f
* bias block to trim DAC, about 50 um
CITRIM ITRIM VSS 8f

.ends estrab_amp
