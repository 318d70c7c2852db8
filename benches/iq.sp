ESTRAB quiescent current, and the class-AB control over the output range
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* supply, reference and calibration midpoint
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k

* follower at VDD/2 from 1 kohm
vin src 0 {vdd/2}
rsrc src inp 1k

* 20 pF and 10 kohm returned to the input level, which is VDD/2 for the quiescent current
* and follows the sweep, so that the sweep reads the class-AB control without load current
cload out 0 20p
rload out src 10k

* normal mode follower, code 32
xdut vdd 0 inp out out vmid ibias vdd 0 0 0 0 0 0 0 0 vdd cmp estrab

* Replicas of the output devices and the floating pair, in the drawn stage's fingers, at the
* drawn devices' terminal voltages
* The drawn stage's devices have no names of their own after extraction, so each current is
* read from a bench copy. The copies load nothing, since their terminals are driven by copies
* of the nets.
egp rgp 0 xdut.xamp.gp 0 1
egn rgn 0 xdut.xamp.gn 0 1
evbp rvbp 0 xdut.xamp.vbp 0 1
evbn rvbn 0 xdut.xamp.vbn 0 1
eout rout 0 out 0 1
evdd rvdd 0 vdd 0 1
vop rvdd ropd 0
xop rout rgp ropd ropd sky130_fd_pr__pfet_01v8 w=30 l=0.18 m=12 ad=8.7 as=8.7 pd=60.58 ps=60.58
von ronsrc 0 0
xon rout rgn ronsrc 0 sky130_fd_pr__nfet_01v8_lvt w=20.833 l=0.25 m=12 ad=6.04 as=6.04 pd=42.25 ps=42.25
vfp rgp rfps 0
xfp rgn rvbp rfps rfps sky130_fd_pr__pfet_01v8 w=30 l=0.2 m=10 ad=8.7 as=8.7 pd=60.58 ps=60.58
vfn rgp rfnd 0
xfn rfnd rvbn rgn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

.csparam supply = {vdd}

.control
set num_threads=1
save i(vdd) i(vop) i(von) i(vfp) i(vfn) v(xdut.xamp.gp) v(xdut.xamp.gn) v(out)

* quiescent current from a transient, so that the latch starts from a defined state
let middle = 0
tran 10n 20u 0 50n

* The supply current includes the 10 uA reference that the bench sources from the same rail.
meas tran supply_current avg i(vdd) from=15u to=20u
meas tran out_pmos avg i(vop) from=15u to=20u
meas tran out_nmos avg i(von) from=15u to=20u
meas tran floating_pmos avg i(vfp) from=15u to=20u
meas tran floating_nmos avg i(vfn) from=15u to=20u
let idd_ua = -supply_current*1e6
let out_ua = 0.5*(abs(out_pmos) + abs(out_nmos))*1e6
let fp_ua = abs(floating_pmos)*1e6
let fn_ua = abs(floating_nmos)*1e6
echo "idd_ua = $&idd_ua"
echo "out_ua = $&out_ua"
echo "fp_ua = $&fp_ua"
echo "fn_ua = $&fn_ua"

* class-AB control with the follower swept over the output range of the swing rows
let middle = out_ua
let low = 0.1
let high = supply - 0.1 + 1e-3
dc vin $&low $&high 0.15
let iop = abs(i(vop))*1e6
let ion = abs(i(von))*1e6
let ifp = abs(i(vfp))*1e6
let ifn = abs(i(vfn))*1e6
let headroom = (v(xdut.xamp.gp) - v(xdut.xamp.gn))*1e3
set wr_singlescale
set wr_vecnames
wrdata iqsweep.txt v(out) iop ion ifp ifn headroom
let out_least = vecmin(iop)
let out_least_n = vecmin(ion)
if out_least_n < out_least
  let out_least = out_least_n
end
let out_most = vecmax(iop)
let out_most_n = vecmax(ion)
if out_most_n > out_most
  let out_most = out_most_n
end
let range_ratio = middle/out_least
let above = out_most/middle
if above > range_ratio
  let range_ratio = above
end
let floating_least_ua = vecmin(ifp)
let floating_least_n = vecmin(ifn)
if floating_least_n < floating_least_ua
  let floating_least_ua = floating_least_n
end
let headroom_mv = vecmin(headroom)
echo "out_least_ua = $&out_least"
echo "out_most_ua = $&out_most"
echo "range_ratio = $&range_ratio"
echo "floating_least_ua = $&floating_least_ua"
echo "headroom_mv = $&headroom_mv"
.endc
.end
