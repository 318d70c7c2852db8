ESTRAB calibration gates, on-resistance
.include $ROOT/circuits/estrab_switch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Power the block and bias its references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vmid 1k
rout out mid 10k

* Drive CAL and FOLLOW through the kit's buffers
vcal cal_in 0 0
vfollow follow_in 0 0
xbcal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbfollow follow_in 0 0 vdd vdd follow sky130_fd_sc_hd__buf_2

* Force 5 mV across each normal-mode gate
vinp inp 0 0
vdp drivep inp 5m
vmp drivep inpi 0
vinn inn 0 0
vdn driven inn 5m
vmn driven inni 0

* Load the outputs with the input-pair gates
cinpi inpi 0 1p
cinni inni 0 1p

xswitch vdd 0 inp inn out vmid cal follow inpi inni estrab_switch

.control
set num_threads=1
save vdd i(vmp) i(vmn)
op
let supply = v(vdd)
set supply = "$&supply"

* Sweep each gate over the supply with FOLLOW low, then high
alter vfollow dc = 0
echo "FOLLOW low: sweeping INP from 0 V to $supply V"
dc vinp 0 $supply 1m
let peak = vecmax(5m/i(vmp))
set inp_low = "$&peak"
echo "FOLLOW low: sweeping INN from 0 V to $supply V"
dc vinn 0 $supply 1m
let peak = vecmax(5m/i(vmn))
set inn_low = "$&peak"
alter vfollow dc = $supply
echo "FOLLOW high: sweeping INP from 0 V to $supply V"
dc vinp 0 $supply 1m
let peak = vecmax(5m/i(vmp))
set inp_high = "$&peak"
echo "FOLLOW high: sweeping INN from 0 V to $supply V"
dc vinn 0 $supply 1m
let peak = vecmax(5m/i(vmn))
set inn_high = "$&peak"

* Report the worst gate
let inp_kohm = $inp_low/1000
let inn_kohm = $inn_low/1000
if $inp_high/1000 > inp_kohm
  let inp_kohm = $inp_high/1000
end
if $inn_high/1000 > inn_kohm
  let inn_kohm = $inn_high/1000
end
let worst = inp_kohm
if inn_kohm > worst
  let worst = inn_kohm
end
echo "ron_inp_kohm = $&inp_kohm"
echo "ron_inn_kohm = $&inn_kohm"
echo "ron_max_kohm = $&worst"
.endc
.end
