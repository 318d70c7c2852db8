ESTRAB Zener drain-hold loop after follower steps near each rail
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* supply, reference and calibration midpoint
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k

* input levels through 1 kohm, its PWL written in the control block
vstep src 0 0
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

* ten input levels from each rail to 0.3 V inside it, 4.5 us each, entered by a 10 ns step
let levels = vector(10)
let levels[0] = 0
let levels[1] = 0.05
let levels[2] = 0.1
let levels[3] = 0.2
let levels[4] = 0.3
let levels[5] = supply - 0.3
let levels[6] = supply - 0.2
let levels[7] = supply - 0.1
let levels[8] = supply - 0.05
let levels[9] = supply
let span = 4.5e-6
let points = vector(40)
let start = levels[0] - 0.02
if start < 0
  let start = 0
end
let previous = start
let k = 0
while k < 10
  let j = 4*k
  let at = k*span
  if k = 0
    let at = 0.5e-6
  end
  let points[j] = at
  let points[j+1] = previous
  let points[j+2] = at + 10e-9
  let points[j+3] = levels[k]
  let previous = levels[k]
  let k = k + 1
end
* At VDD the Zener PMOS is nearly off and ZD settles over about 10 us, so the last level is
* held three times as long.
let stop = 12*span
alter vstep dc = $&start
alter @vstep[pwl] = points
tran 5n $&stop 0 20n

* Take the peak-to-peak of ZD over the last 1 us of each level, long after its step
* A limit cycle of this loop runs at 0.7 MHz to 3.2 MHz, so 1 us holds at least one period.
let worst = 0
let k = 0
while k < 10
  let to = (k + 1)*span
  if k = 9
    let to = stop
  end
  let from = to - 1e-6
  meas tran zd_max max v(xdut.xamp.xinput.zd) from=$&from to=$&to
  meas tran zd_min min v(xdut.xamp.xinput.zd) from=$&from to=$&to
  let ripple = (zd_max - zd_min)*1e3
  let level = levels[k]
  echo "input $&level V: ZD between $&zd_min V and $&zd_max V, ripple $&ripple mV"
  if ripple > worst
    let worst = ripple
  end
  let k = k + 1
end
echo "zd_ripple_mv = $&worst"
.endc
.end
