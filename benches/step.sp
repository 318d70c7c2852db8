ESTRAB follower steps through 1 kohm
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* supply, reference and calibration midpoint
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k

* step source through 1 kohm, its PWL written in the control block
vstep src 0 0.2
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

* 50 mV steps at five common modes, 4 us each, then one 0.2 V to VDD - 0.2 V step
* Each segment holds its low level for 1.5 us, which settles the move from the last
* segment, rises with a 10 ns edge and falls 1.25 us later.
let lows = vector(6)
let lows[0] = 0.2
let lows[1] = 0.5
let lows[2] = supply/2 - 0.025
let lows[3] = 1.1 - 0.025
let lows[4] = supply - 0.25
let lows[5] = 0.2
let highs = lows + 0.05
let highs[5] = supply - 0.2
let starts = vector(6)*4e-6
let rises = starts + 1.5e-6
let falls = rises + 1.25e-6
let ends = falls + 1.25e-6
let falls[5] = rises[5] + 3e-6
let ends[5] = falls[5] + 3e-6
let edge = 10e-9

* PWL corners of the whole sequence
let points = vector(72)
let k = 0
while k < 6
  let j = 12*k
  let points[j] = starts[k] + edge
  let points[j+1] = lows[k]
  let points[j+2] = rises[k]
  let points[j+3] = lows[k]
  let points[j+4] = rises[k] + edge
  let points[j+5] = highs[k]
  let points[j+6] = falls[k]
  let points[j+7] = highs[k]
  let points[j+8] = falls[k] + edge
  let points[j+9] = lows[k]
  let points[j+10] = ends[k]
  let points[j+11] = lows[k]
  let k = k + 1
end
let stop = ends[5]

* main run at 2 ns steps, one operating point for the whole sequence
let worst = 0
let worst_k = 0
let worst_up = 1
let low0 = lows[0]
alter vstep dc = $&low0
alter @vstep[pwl] = points
tran 1n $&stop 0 2n
let k = 0
while k < 6
  let before = rises[k] - 20e-9
  let r = rises[k]
  let f = falls[k]
  let e = ends[k]
  let top_from = f - 0.4e-6
  let bottom_from = e - 0.4e-6
  meas tran v_start find v(out) at=$&before
  meas tran v_top avg v(out) from=$&top_from to=$&f
  meas tran v_bottom avg v(out) from=$&bottom_from to=$&e
  meas tran v_max max v(out) from=$&r to=$&f
  meas tran v_min min v(out) from=$&f to=$&e
  let over_up = 100*(v_max - v_top)/(v_top - v_start)
  let over_down = 100*(v_bottom - v_min)/(v_top - v_bottom)
  let low = lows[k]
  let high = highs[k]
  echo "step $&low V to $&high V: overshoot up $&over_up %, down $&over_down %"
  if over_up > worst
    let worst = over_up
    let worst_k = k
    let worst_up = 1
  end
  if over_down > worst
    let worst = over_down
    let worst_k = k
    let worst_up = 0
  end
  let k = k + 1
end
destroy all

* Rerun the worst edge's segment alone at 1 ns steps, which shows that 2 ns has converged.
* Its waveform is kept for the datasheet.
let low = lows[worst_k]
let high = highs[worst_k]
let hold = falls[worst_k] - rises[worst_k]
let rise = 0.5e-6
let fall = rise + hold
let stop = fall + hold
let single = vector(8)
let single[0] = rise
let single[1] = low
let single[2] = rise + edge
let single[3] = high
let single[4] = fall
let single[5] = high
let single[6] = fall + edge
let single[7] = low
alter vstep dc = $&low
alter @vstep[pwl] = single
tran 0.5n $&stop 0 1n
let before = rise - 20e-9
let top_from = fall - 0.4e-6
let bottom_from = stop - 0.4e-6
meas tran v_start find v(out) at=$&before
meas tran v_top avg v(out) from=$&top_from to=$&fall
meas tran v_bottom avg v(out) from=$&bottom_from to=$&stop
meas tran v_max max v(out) from=$&rise to=$&fall
meas tran v_min min v(out) from=$&fall to=$&stop
let check = 100*(v_max - v_top)/(v_top - v_start)
if worst_up = 0
  let check = 100*(v_bottom - v_min)/(v_top - v_bottom)
end
let shift = abs(check - worst)
echo "step $&low V to $&high V at 1 ns: overshoot $&check %"
set wr_singlescale
set wr_vecnames
wrdata stepwave.txt v(out)
echo "overshoot_pct = $&worst"
echo "step_shift_pct = $&shift"
.endc
.end
