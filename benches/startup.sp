ESTRAB start-up from a supply ramp and from EN
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* supply ramped over 10 us, EN follows it, drops at 30 us and returns at 40 us
vdd vdd 0 pwl(0 0 10u {vdd})
ven en 0 pwl(0 0 10u {vdd} 30u {vdd} 30.002u 0 40u 0 40.002u {vdd})
ibias vdd ibias 10u
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k

* follower input away from the load's VDD/2 return
vin src 0 0.5
rsrc src inp 1k

* 20 pF and 10 kohm to VDD/2
cload out 0 20p
rload out vmidsrc 10k

* normal mode follower, code 32
xdut vdd 0 inp out out vmid ibias en 0 0 0 0 0 0 0 0 vdd cmp estrab

.control
set num_threads=1
save v(out) v(inp)
tran 5n 50u 0 20n
let miss = abs(v(out) - v(inp)) gt 5e-3
let late_ramp = miss * (time ge 10e-6) * (time le 30e-6)
let late_enable = miss * (time ge 40e-6)
let settle_us = (vecmax(late_ramp*time) - 10e-6)*1e6
let enable_settle_us = (vecmax(late_enable*time) - 40e-6)*1e6
if settle_us < 0
  let settle_us = 0
end
if enable_settle_us < 0
  let enable_settle_us = 0
end
echo "settle_us = $&settle_us"
echo "enable_settle_us = $&enable_settle_us"
.endc
.end
