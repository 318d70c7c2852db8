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
let cms = vector(5)
let cms[0] = 0.2
let cms[1] = 0.5
let cms[2] = supply/2
let cms[3] = 1.1
let cms[4] = supply - 0.2
let gain_worst = 1e3
let ugb_worst = 1e12
let pm_worst = 1e3
let k = 0
while k < 5
  let cmk = cms[k]
  alter vcm dc = $&cmk
  ac dec 20 1 1g
  let loopgain = -v(out)/v(inn)
  let mag = abs(loopgain)
  let phase = 180/pi*cph(loopgain)
  let gain_db = db(mag[0])
  meas ac ugb when mag=1 fall=1
  let phase_dc = phase[0]
  meas ac phase_ugb find phase at=$&ugb
  let pm = 180 + phase_ugb - phase_dc
  echo "common mode $&cmk V: gain $&gain_db dB, UGB $&ugb Hz, PM $&pm deg"
  * keep the mid-rail loop gain for the datasheet
  if k = 2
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
  if pm < pm_worst
    let pm_worst = pm
  end
  destroy all
  let k = k + 1
end
let ugb_mhz = ugb_worst/1e6
echo "dc_gain_db = $&gain_worst"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_worst"
.endc
.end
