ESTRAB summing stage output resistance at GP and GN
.param vdd=1.8
.include $ROOT/circuits/estrab_bias.spice
.include $ROOT/circuits/estrab_input.spice
.include $ROOT/circuits/estrab_fold.spice
.include $ROOT/circuits/estrab_output.spice
.include $ROOT/circuits/estrab_trim.spice
.include $ROOT/circuits/estrab_amp.spice

* summing stage on the bias block, its folding nodes fed by the input stage at VDD/2
iib vdd ib 10u
xbias vdd 0 ib vdd enb nb pb pf casp casn irefp irefn itrim estrab_bias
vrp irefp 0 0.3
vrn vdd irefn 0.6
vrt vdd itrim 0.7
bcm cm 0 v=v(vdd)/2
xin vdd 0 cm cm nb pb fpl fpr fnl fnr enb estrab_input
xfold vdd 0 pf casp casn fpl fpr fnl fnr al bl gp gn estrab_fold

* output nodes and the mirror branch held, replaced by the reference amplifier's levels
val al bl 0.5
vgp vdd gpx 0.5
vip gpx gp dc 0 ac 1
vgn gnx 0 0.5
vin gn gnx dc 0 ac 0

* reference amplifier, an unloaded follower at VDD/2 with the midscale code
iibr vddr ibr 10u
bmid mid 0 v=v(vddr)/2
xamp vddr 0 mid out out ibr vddr 0 0 0 0 0 0 vddr estrab_amp
vref vddr 0 {vdd}

vdd vdd 0 {vdd}

.control
set num_threads=1

* take the quiescent levels from the reference amplifier
op
let gp_drop = v(vddr) - v(xamp.gp)
let gn_held = v(xamp.gn)
let al_bl_held = v(xamp.al) - v(xamp.bl)
echo "gp_drop_v = $&gp_drop"
echo "gn_held_v = $&gn_held"
echo "al_bl_held_v = $&al_bl_held"
alter @vgp[dc] = gp_drop
alter @vgn[dc] = gn_held
alter @val[dc] = al_bl_held
alter vref dc=0

* drive each output in turn at 1 Hz and read the current that flows
ac lin 1 1 1
let rout_gp_mohm = 1e-6 / abs(i(vip))
echo "rout_gp_mohm = $&rout_gp_mohm"
alter @vip[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 1 1
let rout_gn_mohm = 1e-6 / abs(i(vin))
echo "rout_gn_mohm = $&rout_gn_mohm"

* worse of the two
let gp_worse = ac1.rout_gp_mohm lt rout_gn_mohm
let rout_min_mohm = gp_worse * ac1.rout_gp_mohm + (1 - gp_worse) * rout_gn_mohm
echo "rout_min_mohm = $&rout_min_mohm"
.endc
.end
