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

.include $ROOT/benches/trim_code.inc

* Buffer with its calibration gates, latch held in reset
* The latch is read in its own deck, so STROBE stays low here.
VST strobe 0 0
XDUT vdd 0 inp inn out vmid ibias en cal follow strobe trim0 trim1 trim2 trim3 trim4 trim5 cmp estrab

.control
set num_threads=1
.endc
.end
