* ESTRAB StrongARM latch

.subckt estrab_latch VDD VSS INP INN STROBE CMP

* Tail switch
* Wide for a fast tail edge
XM0 TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input isolation
* The gates sit behind 10 ns filters (about 47 kohm and 0.2 pF), so the charge that
* the pair draws when the tail switch closes stays on equal local capacitors. Without
* them it lands on OUT (20 pF) and VMID (under 1 pF) unequally and shifts the
* threshold by about 12 mV.
XR1 INP GP VSS sky130_fd_pr__res_high_po w=0.35 l=50
XR2 INN GN VSS sky130_fd_pr__res_high_po w=0.35 l=50
XC1 GP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 GN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Input pair
* lvt because VMID is only 0.81 V at 1.62 V. The latch offset sigma is about 10 mV at tt
* (trim bench, 40 samples), which the open-loop window divides by several hundred.
XM1 XP GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 XN GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Regenerative pair
* Short devices for speed, since their mismatch is divided by the pair's gain.
* SP sits above the INP device and falls first when INP is higher.
XM3 SP SN XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 SN SP XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 SP SN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 SN SP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset switches
* Small, because reset has most of a clock period, and 0.25 um long to cut their
* leakage into the decided side, which reaches 30 nA each at 0.15 um (ff, 85 C)
XM7 SP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 SN STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 XP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 XN STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output inverters
* Minimum size, and placed so that SP and SN see equal loads in every state. A
* set-reset gate hung directly on them loads one side more and adds mV of hysteresis.
XM11 SETH SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM12 SETH SP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM13 RSTH SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM14 RSTH SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NOR set-reset latch
* Minimum size. Both inputs are low during reset, so CMP holds the last decision.
XM15 CMP RSTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM16 CMP CMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM17 PR RSTH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 CMP CMPB PR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 CMPB SETH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM20 CMPB CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM21 PS SETH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 CMPB CMP PS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
CW1 TAIL VSS 2f
CW2 XP VSS 2f
CW3 XN VSS 2f
CW4 SP VSS 3f
CW5 SN VSS 3f
CW6 SETH VSS 1f
CW7 RSTH VSS 1f
CW8 CMP VSS 3f
CW9 CMPB VSS 2f

.ends
