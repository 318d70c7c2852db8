* ESTRAB class-AB output stage

.subckt estrab_output VDD VSS OUT GP GN AL BL VBP VBN EN ENB

* PMOS translinear reference, each device in its own well
* The output PMOS and its copy run between 0.05 and 0.1 uA a square and the floating PMOS near
* 0.001 uA a square. The output PMOS is narrow to raise its VSG, which gives the PMOS folding path
* its headroom at ff, 85 C. At ss, -40 C, 1.62 V this leaves VBP about 0.09 V and the floating pair
* about 0.05 V at mid-rail, so there the floating PMOS is off and the NMOS loop alone sets the
* quiescent current.
XMR1 XP XP VDD VDD sky130_fd_pr__pfet_01v8 w=4.08 l=0.15 ad=1.1832 as=1.1832 pd=8.74 ps=8.74
XMR2 VBP VBP XP XP sky130_fd_pr__pfet_01v8 w=225 l=0.15 ad=65.25 as=65.25 pd=450.58 ps=450.58
CW1 VBP VSS 10f

* NMOS translinear reference
* This loop sets most of the quiescent current, since the floating NMOS carries most of the branch.
XMR3 XN XN VSS VSS sky130_fd_pr__nfet_01v8 w=7.1 l=0.25 ad=2.059 as=2.059 pd=14.78 ps=14.78
XMR4 VBN VBN XN VSS sky130_fd_pr__nfet_01v8_lvt w=15.4 l=0.3 ad=4.466 as=4.466 pd=31.38 ps=31.38
CW2 VBN VSS 10f

* floating class-AB pair
* The floating NMOS is 0.3 um long because drain-induced barrier lowering at 0.15 um starved the
* output devices at ss, -40 C, where this device sees only 0.2 V.
XMFP GN VBP GP GP sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
XMFN GP VBN GN VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58

* floating source of the mirror branch, a copy of the class-AB pair
* Its NMOS is twice as wide because the mirror gate sits above the output NMOS gate.
XMFPL BL VBP AL AL sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
XMFNL AL VBN BL VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.3 ad=46.4 as=46.4 pd=320.58 ps=320.58

* output devices
* The NMOS is narrow to keep the gate capacitance, and with it the pole behind the nulling resistor, small.
XMOP OUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
XMON OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=250 l=0.25 ad=72.5 as=72.5 pd=500.58 ps=500.58

* Miller compensation, 1.35 pF a side
* The nulling resistors (about 8 kohm) place a left-half-plane zero near 15 MHz. Do not lengthen
* them: with fast transistors and slow passives at -40 C the zero falls under the crossover, the
* loop gain flattens, and at 30 squares the margin fell to 34 deg at 1.98 V.
XCP CP OUT sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XRP CP GP VSS sky130_fd_pr__res_high_po w=1 l=24
XCN CN OUT sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XRN CN GN VSS sky130_fd_pr__res_high_po w=1 l=24

* output off while EN is low
XMD1 GP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 GN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
CW3 GP VSS 20f
CW4 GN VSS 20f
CW5 OUT VSS 30f

.ends estrab_output
