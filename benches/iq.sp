ESTRAB quiescent current with the output at VDD/2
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

* 20 pF and 10 kohm to VDD/2
cload out 0 20p
rload out vmidsrc 10k

* normal mode follower, code 32
xdut vdd 0 inp out out vmid ibias vdd 0 0 0 0 0 0 0 0 vdd cmp estrab

.control
set num_threads=1
save i(vdd) @m.xdut.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8[id] @m.xdut.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8[id]
tran 10n 20u 0 50n

* The supply current includes the 10 uA reference that the bench sources from the same rail.
meas tran supply avg i(vdd) from=15u to=20u
meas tran out_pmos avg @m.xdut.xamp.xoutput.xmop.msky130_fd_pr__pfet_01v8[id] from=15u to=20u
meas tran out_nmos avg @m.xdut.xamp.xoutput.xmon.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
let idd_ua = -supply*1e6
let out_ua = 0.5*(abs(out_pmos) + abs(out_nmos))*1e6
echo "idd_ua = $&idd_ua"
echo "out_ua = $&out_ua"
.endc
.end
