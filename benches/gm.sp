ESTRAB input stage transconductance over the common-mode range
.param vdd=1.8
.param dv=1m
.include $ROOT/circuits/estrab_bias.spice
.include $ROOT/circuits/estrab_input.spice
.include $ROOT/circuits/estrab_fold.spice

* input stage on its folding stage, output nodes held at their quiescent levels
.subckt gmcell sup cm iop ion vdiff=1m
iib sup ib 10u
xbias sup 0 ib sup enb nb pb pf casp casn irefp irefn itrim estrab_bias
vrp irefp 0 0.3
vrn sup irefn 0.6
vrt sup itrim 0.7
ep inp cm vdiff 0 0.5
en inn cm vdiff 0 -0.5
vdiff vdiff 0 {vdiff}
xin sup 0 inp inn nb pb fpl fpr fnl fnr estrab_input
xfold sup 0 pf casp casn fpl fpr fnl fnr al bl gp gn estrab_fold
* mirror branch closed by a floating 0.5 V source, output branch held
val al bl 0.5
vgp sup gpx 0.6
vip gpx gp 0
vgn gnx 0 0.6
vin gn gnx 0
ht iop 0 vip 1
hb ion 0 vin 1
.ends

vdd vdd 0 {vdd}
vdd18 vdd18 0 1.8
vs s 0 0
bcm cm 0 v=v(s)*{vdd}
vmid18 cm18 0 0.9
xa vdd cm ipa ina gmcell vdiff={dv}
xb vdd cm ipb inb gmcell vdiff={-dv}
xc vdd18 cm18 ipc inc gmcell vdiff={dv}
xd vdd18 cm18 ipd ind gmcell vdiff={-dv}

.control
set num_threads=1
dc vs 0 1 0.005
* gm from the change of the output branch current, top and bottom
let gm = abs((v(ipa) - v(ina)) - (v(ipb) - v(inb))) / (2 * 1m)
let gm18 = abs((v(ipc) - v(inc)) - (v(ipd) - v(ind))) / (2 * 1m)
let np = length(gm)
let imid = floor(np / 2)
let gmmid = gm[imid]
let gmref = gm18[imid]
let dev = 100 * vecmax(abs(gm / gmmid - 1))
let minp = 100 * vecmin(gm) / gmref
let gmmid_us = gmmid * 1e6
let gmref_us = gmref * 1e6
let gmmin_us = vecmin(gm) * 1e6
let gmmax_us = vecmax(gm) * 1e6
echo "gm_mid_us = $&gmmid_us"
echo "gm_ref_us = $&gmref_us"
echo "gm_min_us = $&gmmin_us"
echo "gm_max_us = $&gmmax_us"
echo "deviation_pct = $&dev"
echo "minimum_pct = $&minp"
wrdata gmcurve.txt gm
.endc
.end
