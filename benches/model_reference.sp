ESTRAB model, amplifier core as a follower at VDD/2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/estrab_amp.spice

* Supply, bias and input
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
IBIAS vdd ibias 10u
VCM inp 0 {vdd/2}

* Loop opened for AC by a large inductor, closed at DC
LBREAK out inn 1g
CINJECT acin inn 1
VINJECT acin 0 dc 0 ac 1

* Load
CL out half 20p
RL out half 10k

* Normal mode, code 32
XAMP vdd 0 inp inn out ibias vdd 0 0 0 0 0 0 vdd estrab_amp

.control
set num_threads=1
.endc
.end
