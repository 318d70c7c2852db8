ESTRAB follower steps through 1 kohm
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* supply, reference and calibration midpoint
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k

* step source with 10 ns edges through 1 kohm
vstep src 0 pulse(0.9 0.95 2u 10n 10n 5u 100u)
rsrc src inp 1k

* 20 pF and 10 kohm to VDD/2
cload out 0 20p
rload out vmidsrc 10k

* normal mode follower, code 32
xdut vdd 0 inp out out vmid ibias vdd 0 0 0 0 0 0 0 0 vdd cmp estrab

.csparam supply = {vdd}

.control
set num_threads=1
save v(out)
let lows = vector(6)
let highs = vector(6)
let holds = vector(6)
let lows[0] = 0.2
let lows[1] = 0.5
let lows[2] = supply/2 - 0.025
let lows[3] = 1.1 - 0.025
let lows[4] = supply - 0.2 - 0.05
let lows[5] = 0.2
let highs = lows + 0.05
let highs[5] = supply - 0.2
let holds = 5e-6 + 0*lows
let holds[5] = 8e-6
let worst = 0
let k = 0
while k < 6
  let low = lows[k]
  let high = highs[k]
  let hold = holds[k]
  let rise = 2e-6 + hold
  let stop = 2e-6 + 2*hold
  alter @vstep[pulse] = [ $&low $&high 2e-6 10e-9 10e-9 $&hold 1e-3 ]
  tran 5n $&stop 0 20n
  let before = 1.9e-6
  let up_settled = rise - 0.5e-6
  let down_settled = stop - 0.5e-6
  meas tran v_start find v(out) at=$&before
  meas tran v_top avg v(out) from=$&up_settled to=$&rise
  meas tran v_bottom avg v(out) from=$&down_settled to=$&stop
  meas tran v_max max v(out) from=2e-6 to=$&rise
  meas tran v_min min v(out) from=$&rise to=$&stop
  let over_up = 100*(v_max - v_top)/(v_top - v_start)
  let over_down = 100*(v_bottom - v_min)/(v_top - v_bottom)
  echo "step $&low V to $&high V: overshoot up $&over_up %, down $&over_down %"
  * keep the mid-rail step for the datasheet
  if k = 2
    set wr_singlescale
    set wr_vecnames
    wrdata stepwave.txt v(out)
  end
  if over_up > worst
    let worst = over_up
  end
  if over_down > worst
    let worst = over_down
  end
  destroy all
  let k = k + 1
end
echo "overshoot_pct = $&worst"
.endc
.end
