ESTRAB output stage transconductance at its quiescent point
.param vdd=1.8
.include $ROOT/circuits/estrab_bias.spice
.include $ROOT/circuits/estrab_input.spice
.include $ROOT/circuits/estrab_fold.spice
.include $ROOT/circuits/estrab_output.spice
.include $ROOT/circuits/estrab_trim.spice
.include $ROOT/circuits/estrab_amp.spice

* output stage on the bias block, its mirror branch fed by the summing stage and input stage at VDD/2
iib vdd ib 10u
xbias vdd 0 ib vdd enb nb pb pf casp casn vbp vbn itrim estrab_bias
vrt vdd itrim 0.7
bcm cm 0 v=v(vdd)/2
xin vdd 0 cm cm nb pb fpl fpr fnl fnr enb estrab_input
xfold vdd 0 pf casp casn fpl fpr fnl fnr al bl gp gn estrab_fold
xout vddo 0 out gp gn al bl vbp vbn vdd enb estrab_output
vddo vddo 0 {vdd}

* GP and GN held at the reference amplifier's levels, stepped together; OUT held at VDD/2
vgp gp 0 dc 1.2 ac 1
vgn gn 0 dc 0.5 ac 1
vam out outh 0
vouth outh 0 {vdd/2}

* reference amplifier, an unloaded follower at VDD/2 with the midscale code
iibr vddr ibr 10u
bmid mid 0 v=v(vddr)/2
xamp vddr 0 mid outr outr ibr vddr 0 0 0 0 0 0 vddr estrab_amp
vref vddr 0 {vdd}

vdd vdd 0 {vdd}

.control
set num_threads=1

* take the quiescent gate levels from the reference amplifier
op
let gp_held = v(xamp.gp)
let gn_held = v(xamp.gn)
echo "gp_held_v = $&gp_held"
echo "gn_held_v = $&gn_held"
alter @vgp[dc] = gp_held
alter @vgn[dc] = gn_held
alter vref dc=0

* quiescent current from the output stage's own supply, less the 1.5 uA of the PMOS reference stack
op
let iq_out_ua = -i(vddo) * 1e6 - 1.5
let out_residual_ua = i(vam) * 1e6
echo "iq_out_ua = $&iq_out_ua"
echo "out_residual_ua = $&out_residual_ua"

* current into OUT for a common step of GP and GN, at 1 Hz
ac lin 1 1 1
let output_gm_ms = abs(i(vam)) * 1e3
echo "output_gm_ms = $&output_gm_ms"
.endc
.end
