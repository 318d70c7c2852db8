ESTRAB supply current with EN low, before the first enable and after a disable
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* supply ramped over 2 us from zero, EN high from 15 us to 30 us
vdd vdd 0 pwl(0 0 2u {vdd})
ven en 0 pwl(0 0 15u 0 15.002u {vdd} 30u {vdd} 30.002u 0)
ibias vdd ibias 10u
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k

* follower input at 0.5 V, away from the load's VDD/2 return
vin src 0 0.5
rsrc src inp 1k

* 20 pF and 10 kohm to VDD/2
cload out 0 20p
rload out vmidsrc 10k

* normal mode follower, code 32
xdut vdd 0 inp out out vmid ibias en 0 0 0 0 0 0 0 0 vdd cmp estrab

.control
set num_threads=1
save i(vdd) v(out)

* Start from zero volts, not from an operating point, so that the disabled state is the one
* that the supply ramp leaves.
tran 10n 35u uic

* The supply current includes the 10 uA that the bench feeds into IBIAS.
meas tran supply_before avg i(vdd) from=14u to=15u
meas tran supply_after avg i(vdd) from=34u to=35u
meas tran out_enabled avg v(out) from=29u to=30u
meas tran out_after avg v(out) from=34u to=35u
let before_enable_ua = -supply_before*1e6 - 10
let disabled_ua = -supply_after*1e6 - 10
echo "before_enable_ua = $&before_enable_ua"
echo "disabled_ua = $&disabled_ua"
echo "out_enabled_v = $&out_enabled"
echo "out_disabled_v = $&out_after"
.endc
.end
