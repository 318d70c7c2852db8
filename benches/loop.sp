ESTRAB loop gain, follower broken at the INN pin
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* supply, reference and calibration midpoint
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k

* input from a 1 kohm source
vcm cm 0 {vdd/2}
rsrc cm inp 1k

* loop opened by a large inductor, AC driven into INN
lbreak out inn 1g
cinject acin inn 1
vinject acin 0 dc 0 ac 1

* 20 pF and 10 kohm to VDD/2
cload out 0 20p
rload out vmidsrc 10k

* normal mode, code 32
xdut vdd 0 inp inn out vmid ibias vdd 0 0 0 0 0 0 0 0 vdd cmp estrab

.csparam supply = {vdd}

.control
set num_threads=1
save out inn

* common modes over the output range of the swing rows
let cms = vector(7)
let cms[0] = 0.1
let cms[1] = 0.3
let cms[2] = 0.5
let cms[3] = supply/2
let cms[4] = supply - 0.5
let cms[5] = supply - 0.3
let cms[6] = supply - 0.1
let gain_worst = 1e3
let ugb_worst = 1e12
let pm_worst = 1e3
let crossings_most = 0
let k = 0
while k < 7
  let cmk = cms[k]
  alter vcm dc = $&cmk
  ac dec 20 1 1g
  let loopgain = -v(out)/v(inn)
  let mag = abs(loopgain)
  let phase = 180/pi*cph(loopgain)
  let gain_db = db(mag[0])
  let phase_dc = phase[0]
  let f = real(frequency)

  * every unity crossing, interpolated in log frequency
  let above = mag gt 1
  let count = length(mag)
  let crossings = 0
  let ugb = 0
  let pm_here = 1e3
  let i = 1
  while i < count
    if above[i] ne above[i-1]
      let share = (0 - db(mag[i-1]))/(db(mag[i]) - db(mag[i-1]))
      let fx = exp(ln(f[i-1]) + share*(ln(f[i]) - ln(f[i-1])))
      let px = phase[i-1] + share*(phase[i] - phase[i-1])
      let pm = 180 + px - phase_dc
      if crossings = 0
        let ugb = fx
      end
      if pm < pm_here
        let pm_here = pm
      end
      let crossings = crossings + 1
    end
    let i = i + 1
  end
  if crossings = 0
    echo "common mode $&cmk V: no unity crossing"
    let pm_here = -1e3
  end
  echo "common mode $&cmk V: gain $&gain_db dB, first crossing $&ugb Hz, $&crossings crossings, worst PM $&pm_here deg"

  * keep the mid-rail loop gain for the datasheet
  if k = 3
    set wr_singlescale
    set wr_vecnames
    wrdata loopgain.txt mag phase
  end
  if gain_db < gain_worst
    let gain_worst = gain_db
  end
  if ugb < ugb_worst
    let ugb_worst = ugb
  end
  if pm_here < pm_worst
    let pm_worst = pm_here
  end
  if crossings > crossings_most
    let crossings_most = crossings
  end
  destroy all
  let k = k + 1
end
let ugb_mhz = ugb_worst/1e6
echo "dc_gain_db = $&gain_worst"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_worst"
echo "crossings = $&crossings_most"
.endc
.end
