* Bias held by an ideal source
.subckt ideal_bias VB VSS
vbias VB VSS 0.6
.ends
