ESTRAB input-referred noise as a follower, at the pins
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* supply, reference and calibration midpoint
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k

* follower at VDD/2, driven without source resistance
vin inp 0 dc {vdd/2} ac 1

* 20 pF and 10 kohm to VDD/2
cload out 0 20p
rload out vmidsrc 10k

* normal mode follower through the calibration gates, code 32
xdut vdd 0 inp out out vmid ibias vdd 0 0 0 0 0 0 0 0 vdd cmp estrab

.control
set num_threads=1
noise v(out) vin lin 1 10k 10k
setplot noise1
let en_nv = inoise_spectrum*1e9
echo "en_nv = $&en_nv"
.endc
.end
