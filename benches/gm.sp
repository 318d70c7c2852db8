ESTRAB input stage transconductance over the common-mode range
.param vdd=1.8
.param dv=1m
.include $ROOT/circuits/estrab_bias.spice
.include $ROOT/circuits/estrab_input.spice
.include $ROOT/circuits/estrab_fold.spice
.include $ROOT/circuits/estrab_output.spice
.include $ROOT/circuits/estrab_trim.spice
.include $ROOT/circuits/estrab_amp.spice

* input stage on its folding stage, with the output branch held and the mirror branch
* closed at the levels of a reference amplifier on the same supply
.subckt gmcell sup cm iop ion vdiff=1m
iib sup ib 10u
xbias sup 0 ib sup enb nb pb pf casp casn irefp irefn itrim estrab_bias
vrp irefp 0 0.3
vrn sup irefn 0.6
vrt sup itrim 0.7
ep inp cm vdiff 0 0.5
en inn cm vdiff 0 -0.5
vdiff vdiff 0 {vdiff}
xin sup 0 inp inn nb pb fpl fpr fnl fnr enb estrab_input
xfold sup 0 pf casp casn fpl fpr fnl fnr al bl gp gn estrab_fold

* held levels, replaced by the reference amplifier's before the sweep
val al bl 0.5
vgp sup gpx 0.6
vip gpx gp 0
vgn gnx 0 0.6
vin gn gnx 0
ht iop 0 vip 1
hb ion 0 vin 1
.ends

* reference amplifiers as unloaded followers at VDD/2, midscale code
.subckt reference sup
iib sup ib 10u
bmid mid 0 v=v(sup)/2
xamp sup 0 mid out out ib sup 0 0 0 0 0 0 sup estrab_amp
.ends

vdd vdd 0 {vdd}
vdd18 vdd18 0 1.8
vs s 0 pwl(0 0 200u 1)
bcm cm 0 v=v(s)*{vdd}
vmid18 cm18 0 0.9
vref vddr 0 {vdd}
vref18 vddr18 0 1.8
xr vddr reference
xr18 vddr18 reference
xa vdd cm ipa ina gmcell vdiff={dv}
xb vdd cm ipb inb gmcell vdiff={-dv}
xc vdd18 cm18 ipc inc gmcell vdiff={dv}
xd vdd18 cm18 ipd ind gmcell vdiff={-dv}

.control
set num_threads=1

* hold each cell at its reference amplifier's levels
* The sweep is a slow transient ramp, because with a full amplifier in the deck every DC sweep
* point goes through gmin stepping. Both cells of a pair see the same ramp, so its displacement
* currents cancel in the difference.
op
let gp_drop = v(vddr) - v(xr.xamp.gp)
let gn_held = v(xr.xamp.gn)
let al_bl_held = v(xr.xamp.al) - v(xr.xamp.bl)
let gp_drop18 = v(vddr18) - v(xr18.xamp.gp)
let gn_held18 = v(xr18.xamp.gn)
let al_bl_held18 = v(xr18.xamp.al) - v(xr18.xamp.bl)
echo "gp_drop_v = $&gp_drop"
echo "gn_held_v = $&gn_held"
echo "al_bl_held_v = $&al_bl_held"
alter @v.xa.vgp[dc] = gp_drop
alter @v.xb.vgp[dc] = gp_drop
alter @v.xa.vgn[dc] = gn_held
alter @v.xb.vgn[dc] = gn_held
alter @v.xa.val[dc] = al_bl_held
alter @v.xb.val[dc] = al_bl_held
alter @v.xc.vgp[dc] = gp_drop18
alter @v.xd.vgp[dc] = gp_drop18
alter @v.xc.vgn[dc] = gn_held18
alter @v.xd.vgn[dc] = gn_held18
alter @v.xc.val[dc] = al_bl_held18
alter @v.xd.val[dc] = al_bl_held18

* switch the references off, since the held levels are set, and sweep the common mode slowly
alter vref dc=0
alter vref18 dc=0
tran 1u 200u 0 1u
linearize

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
