ESTRAB Zener drain-hold loop after a follower step near each rail
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* supply, reference and calibration midpoint
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k

* 20 mV step with 10 ns edges through 1 kohm
vstep src 0 pulse(0.2 0.22 0.5u 10n 10n 1 2)
rsrc src inp 1k

* 20 pF and 10 kohm to VDD/2
cload out 0 20p
rload out vmidsrc 10k

* normal mode follower, code 32
xdut vdd 0 inp out out vmid ibias vdd 0 0 0 0 0 0 0 0 vdd cmp estrab

.csparam supply = {vdd}

.control
set num_threads=1
save v(xdut.xamp.xinput.zd)
let levels = vector(6)
let levels[0] = 0.1
let levels[1] = 0.2
let levels[2] = 0.3
let levels[3] = supply - 0.32
let levels[4] = supply - 0.22
let levels[5] = supply - 0.12
let worst = 0
let k = 0
while k < 6
  let low = levels[k]
  let high = low + 0.02
  alter @vstep[pulse] = [ $&low $&high 0.5e-6 10e-9 10e-9 1 2 ]
  tran 5n 6.5u 0 20n

  * Take the peak-to-peak of ZD over the last 1 us, long after the step has settled
  * A limit cycle of this loop runs at 0.7 MHz to 3.2 MHz, so 1 us holds at least one period.
  meas tran zd_max max v(xdut.xamp.xinput.zd) from=5.5u to=6.5u
  meas tran zd_min min v(xdut.xamp.xinput.zd) from=5.5u to=6.5u
  let ripple = (zd_max - zd_min)*1e3
  echo "input $&low V: ZD between $&zd_min V and $&zd_max V, ripple $&ripple mV"
  if ripple > worst
    let worst = ripple
  end
  destroy all
  let k = k + 1
end
echo "zd_ripple_mv = $&worst"
.endc
.end
