ESTRAB calibration transient with the search logic
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/estrab_bias.spice
.include $ROOT/circuits/estrab_input.spice
.include $ROOT/circuits/estrab_fold.spice
.include $ROOT/circuits/estrab_output.spice
.include $ROOT/circuits/estrab_trim.spice
.include $ROOT/circuits/estrab_switch.spice
.include $ROOT/circuits/estrab_latch.spice
.include $ROOT/circuits/estrab_amp.spice
.include $ROOT/circuits/estrab.spice
.csparam supply = {vdd}

* Supplies and references
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
VMS vmid_src 0 {vdd/2}
RMID vmid_src vmid 1k
IBIAS vdd ibias 10u

* Follower inputs
* INN stays tied to OUT, so the buffer is a follower as soon as CAL falls
VIP inp_src 0 {vdd/2}
RINP inp_src inp 1k
RINN out inn 1k

* Load
CL out half 20p
RL out half 10k

* Clock, reset and enable
* EN rises on the falling clock edge at 2.5 us, so cycle 0 is the rising edge at 3 us
VCK clk_src 0 PULSE(0 {vdd} 0 2n 2n 498n 1u)
VRS rst_src 0 PWL(0 0 1.5u 0 1.502u {vdd})
VEN en_src 0 PWL(0 0 2.5u 0 2.502u {vdd})
XBCK clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
XBRS rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
XBEN en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Analog top
XDUT vdd 0 inp inn out vmid ibias en cal follow strobe trim0 trim1 trim2 trim3 trim4 trim5 cmp estrab

* Search logic in Icarus
* d_cosim takes the module's inputs and outputs in declaration order, buses MSB first
XBCM cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2
AIN [clk rst_n en cmp_buf] [clk_d rst_n_d en_d cmp_d] to_logic
AST [clk_d rst_n_d en_d cmp_d] [cal_d follow_d strobe_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d] search
AOUT [cal_d follow_d strobe_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d] [cal_l follow_l strobe_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l done_l] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/estrab_cal.vvp"]

* Logic outputs through kit buffers
XBCA cal_l 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
XBFO follow_l 0 0 vdd vdd follow sky130_fd_sc_hd__buf_2
XBST strobe_l 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
XBT0 trim0_l 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
XBT1 trim1_l 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
XBT2 trim2_l 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
XBT3 trim3_l 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
XBT4 trim4_l 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
XBT5 trim5_l 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
XBDN done_l 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(en) v(done) v(out) v(inp) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 50n 110u
let h = supply/2

* Count periods from EN to DONE
meas tran t_en when v(en)=$&h rise=1
meas tran t_done when v(done)=$&h rise=1
let cycles = (t_done - t_en)/1u
echo "cycles = $&cycles"

* Read the code from the trim pins
meas tran b0 find v(trim0) at=109u
meas tran b1 find v(trim1) at=109u
meas tran b2 find v(trim2) at=109u
meas tran b3 find v(trim3) at=109u
meas tran b4 find v(trim4) at=109u
meas tran b5 find v(trim5) at=109u
let code = (b0 gt h) + 2*(b1 gt h) + 4*(b2 gt h) + 8*(b3 gt h) + 16*(b4 gt h) + 32*(b5 gt h)
echo "code = $&code"

* Follower offset over the last 5 us
let offset = v(out) - v(inp)
meas tran residual avg offset from=105u to=110u
* Print the magnitude, because the limit is a lone maximum
let residual_mv = abs(residual)*1e3
let residual_signed_mv = residual*1e3
echo "residual_mv = $&residual_mv"
echo "residual_signed_mv = $&residual_signed_mv"

* Keep the waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata calwave.txt v(en) v(out) v(inp) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
