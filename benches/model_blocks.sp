ESTRAB model, input stage, summing stage and trim DAC at VDD/2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
XBIAS vdd 0 ibias vdd enb nb pb pf casp casn vbp vbn itrim estrab_bias

* Differential input around VDD/2
VCM cm 0 {vdd/2}
VDIFF vdiff 0 0
EP inp cm vdiff 0 0.5
EN inn cm vdiff 0 -0.5

* Input stage, summing stage and DAC, each port through an ammeter
XIN vdd 0 inp inn nb pb fpl_in fpr_in fnl_in fnr_in enb estrab_input
VFPL fpl_in fpl 0
VFPR fpr_in fpr 0
VFNL fnl_in fnl 0
VFNR fnr_in fnr 0
XFOLD vdd 0 pf casp casn fpl fpr fnl fnr al bl gp gn estrab_fold
XTRIM vdd 0 itrim trim0 trim1 trim2 trim3 trim4 trim5 cal trimp trimn estrab_trim
VTP trimp fnl 0
VTN trimn fnr 0

* Output stage levels, set from the amplifier core before each analysis
* The summing stage's output branch and its mirror branch end on these sources, so
* their currents are the stage's output.
VAL al bl 0.5
VGP vdd gpx 0.6
VIP gpx gp 0
VGN gnx 0 0.6
VIN gn gnx 0
VVBP vbp 0 0.3
VVBN vbn 0 0.6

* Trim code, calibration mode off
VCAL cal 0 0
.include $ROOT/benches/trim_code.inc

.control
set num_threads=1
.endc
.end
