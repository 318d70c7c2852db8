* ESTRAB class-AB output stage

.subckt estrab_output VDD VSS OUT GP GN AL BL VBP VBN EN ENB

* PMOS translinear reference, each device in its own well
* The output PMOS and its copy are 0.18 um long because barrier lowering at 0.15 um raised the
* output current fourfold with the output near ground at ff, -40 C (the copy is a diode and never
* sees that VSD). At ss, -40 C, 1.62 V the stack still leaves VBP under 0.1 V, so there the
* floating PMOS carries well under 1 uA and the NMOS loop sets the quiescent current.
XMR1 XP XP VDD VDD sky130_fd_pr__pfet_01v8 w=4.9 l=0.18 ad=1.421 as=1.421 pd=10.38 ps=10.38
XMR2 VBP VBP XP XP sky130_fd_pr__pfet_01v8 w=225 l=0.2 ad=65.25 as=65.25 pd=450.58 ps=450.58

* NMOS translinear reference
* Low-threshold like the output NMOS, so that GN sits about 0.1 V lower and the floating pair keeps
* its drain-source voltage at ss, -40 C, 1.62 V.
XMR3 XN XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR4 VBN VBN XN VSS sky130_fd_pr__nfet_01v8_lvt w=15.4 l=0.3 ad=4.466 as=4.466 pd=31.38 ps=31.38

* floating class-AB pair
* The floating NMOS is 0.3 um long because drain-induced barrier lowering at 0.15 um starved the
* output devices at ss, -40 C, where this device sees only 0.2 V. The floating PMOS and its copy
* are 0.2 um long because, disabled, the PMOS holds the whole supply off with VSG = 0, and at
* 0.15 um it leaked 8.4 uA at ff, 85 C, 1.98 V (1.6 nA at 0.2 um).
XMFP GN VBP GP GP sky130_fd_pr__pfet_01v8 w=300 l=0.2 ad=87 as=87 pd=600.58 ps=600.58
XMFN GP VBN GN VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58

* floating source of the mirror branch, a copy of the class-AB pair
* Its NMOS is twice as wide because the mirror gate sits above the output NMOS gate.
XMFPL BL VBP AL AL sky130_fd_pr__pfet_01v8 w=300 l=0.2 ad=87 as=87 pd=600.58 ps=600.58
XMFNL AL VBN BL VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.3 ad=46.4 as=46.4 pd=320.58 ps=320.58

* output devices
* The NMOS is narrow to keep the gate capacitance, and with it the pole behind the nulling resistor, small.
XMOP OUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.18 ad=104.4 as=104.4 pd=720.58 ps=720.58
XMON OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.25 ad=72.5 as=72.5 pd=500.58 ps=500.58

* Miller compensation, 1.46 pF a side
* The capacitors are 27 um square for 61 deg at ss, -40 C, 1.62 V on the drawn stage, which leaves
* 5.3 MHz at ss, 85 C, 1.98 V. The nulling resistors (about 8 kohm) place a left-half-plane zero
* near 15 MHz. Do not lengthen them: with fast transistors and slow passives at -40 C the zero
* falls under the crossover, and at 28 squares the margin there fell to 42 deg at 1.98 V.
XCP CP OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRP CP GP VSS sky130_fd_pr__res_high_po w=1 l=24
XCN CN OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRN CN GN VSS sky130_fd_pr__res_high_po w=1 l=24

* output off while EN is low
* The floating pairs' gates are clamped as well. Left to float, VBN held the floating NMOS on,
* which joined GP to GN against the gate clamps and left the output PMOS conducting.
XMD1 GP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 GN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends estrab_output
