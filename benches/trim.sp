ESTRAB trim search on one mismatch sample
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice

* Supplies and references
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
VMS vmid_src 0 {vdd/2}
RMID vmid_src vmid 1k
IBIAS vdd ibias 10u
VEN en 0 {vdd}

* Follower input through the bench's source resistance
VCM inp_src 0 {vdd/2}
RINP inp_src inp 1k
RINN out inn 1k

* Load
CL out half 20p
RL out half 10k

* Calibration mode and follower window
* FOLLOW starts high, so every operating point is the follow phase, and falls at
* 1 us in the transient, which leaves 14 us of open loop up to 15 us.
VCAL cal 0 0
VFOL follow 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)

* Trim code from one source
* Each bit is read off the value of CODE, so one alter of VCODE sets a whole code.
* VINDEX adds 0, 1, 2, 4, 8, 16 or 32 to it, so that one DC sweep of VINDEX from
* code 0 sets each bit alone.
VCODE codeset 0 32
VINDEX index 0 0
BCODE code 0 V = v(codeset) + pwl(v(index), 0,0, 1,1, 2,2, 3,4, 4,8, 5,16, 6,32)
BT0 trim0 0 V = {vdd}*(floor(v(code)/1 + 0.25) - 2*floor(v(code)/2 + 0.125))
BT1 trim1 0 V = {vdd}*(floor(v(code)/2 + 0.125) - 2*floor(v(code)/4 + 0.0625))
BT2 trim2 0 V = {vdd}*(floor(v(code)/4 + 0.0625) - 2*floor(v(code)/8 + 0.03125))
BT3 trim3 0 V = {vdd}*(floor(v(code)/8 + 0.03125) - 2*floor(v(code)/16 + 0.015625))
BT4 trim4 0 V = {vdd}*(floor(v(code)/16 + 0.015625) - 2*floor(v(code)/32 + 0.0078125))
BT5 trim5 0 V = {vdd}*(floor(v(code)/32 + 0.0078125) - 2*floor(v(code)/64 + 0.00390625))

* Buffer with its calibration gates, latch held in reset
* The latch is read in its own deck, so STROBE stays low here.
VST strobe 0 0
XDUT vdd 0 inp inn out vmid ibias en cal follow strobe trim0 trim1 trim2 trim3 trim4 trim5 cmp estrab

.control
set num_threads=1
.endc
.end
