ESTRAB trim search, latch offset of one mismatch sample
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Supply
VDD vdd 0 {vdd}

* Latch on bench sources
* The latch is read in a deck of its own, because each operating point of the
* whole buffer costs seconds and the latch needs several transients. Each
* transient starts from an operating point with the inputs already applied,
* strobes the latch once at 20 ns, and CMP starts low.
VLP lp 0 {vdd/2}
VLN ln 0 {vdd/2}
VST strobe 0 PULSE(0 {vdd} 20n 2n 2n 60n 20u)
XLAT vdd 0 lp ln strobe cmp estrab_latch
.ic v(cmp)=0

.control
set num_threads=1
.endc
.end
