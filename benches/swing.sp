ESTRAB output swing at 1 mA
.include $ROOT/circuits/estrab_amp.spice

* supply and reference, one per amplifier
vdd vdd 0 {vdd}
ibiash vdd ibiash 10u
ibiasl vdd ibiasl 10u

* inputs overdriven by 0.2 V from a 1 kohm source, around VDD/2
vhigh hi 0 {vdd/2 + 0.1}
vlow lo 0 {vdd/2 - 0.1}
rhp hi inph 1k
rhn lo innh 1k
rlp lo inpl 1k
rln hi innl 1k

* sourcing 1 mA into a load to ground
xhigh vdd 0 inph innh outh ibiash vdd 0 0 0 0 0 0 vdd estrab_amp
iloadh outh 0 1m
cloadh outh 0 20p

* sinking 1 mA pushed in from the supply
xlow vdd 0 inpl innl outl ibiasl vdd 0 0 0 0 0 0 vdd estrab_amp
iloadl vdd outl 1m
cloadl outl 0 20p

.csparam supply = {vdd}

.control
set num_threads=1
save v(outh) v(outl)
tran 10n 10u 0 50n
meas tran vouth avg v(outh) from=8u to=10u
meas tran voutl avg v(outl) from=8u to=10u
let high_headroom_mv = (supply - vouth)*1e3
let low_headroom_mv = voutl*1e3
echo "high_headroom_mv = $&high_headroom_mv"
echo "low_headroom_mv = $&low_headroom_mv"
.endc
.end
