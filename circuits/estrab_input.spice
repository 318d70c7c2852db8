* ESTRAB rail-to-rail input stage

.subckt estrab_input VDD VSS INP INN NB PB FPL FPR FNL FNR

* NMOS tail, 14.5 uA
XMTN SN NB VSS VSS sky130_fd_pr__nfet_01v8 w=29 l=2 ad=8.41 as=8.41 pd=58.58 ps=58.58

* PMOS tail, 26 uA
* The PMOS pair's gm/ID in weak inversion is 0.6 of the NMOS pair's, so its tail is 1.8 times larger.
XMTP SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=104 l=2 ad=30.16 as=30.16 pd=208.58 ps=208.58

* NMOS pair, 15 um2 each for offset, weak inversion
XMN1 FPR INP SN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMN2 FPL INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* PMOS pair, 40 um2 each at the shortest length for headroom
XMP1 FNR INP SP SP sky130_fd_pr__pfet_01v8 w=270 l=0.15 ad=78.3 as=78.3 pd=540.58 ps=540.58
XMP2 FNL INN SP SP sky130_fd_pr__pfet_01v8 w=270 l=0.15 ad=78.3 as=78.3 pd=540.58 ps=540.58

* electronic Zener between the tails
* The Zener PMOS drains into a mirror near 0.35 V, where the pair's own drains sit, so that
* drain-induced barrier lowering of the 0.15 um devices acts alike on both as the common mode moves.
* Its current is mirrored back into the NMOS tail through the Zener NMOS.
* Widths and the 0.68 return ratio were set on the gm bench so that mid-rail gm lies between the
* rail values at every corner.
XMZP ZD ZG SP SP sky130_fd_pr__pfet_01v8 w=690 l=0.15 ad=200.1 as=200.1 pd=1380.58 ps=1380.58
XMZN ZG ZG SN VSS sky130_fd_pr__nfet_01v8_lvt w=216 l=0.5 ad=62.64 as=62.64 pd=432.58 ps=432.58

* Zener return mirrors
XMZ1 ZD ZD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMZ2 ZX ZD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMZ3 ZX ZX VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMZ4 ZG ZX VDD VDD sky130_fd_pr__pfet_01v8 w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18

* wire estimates
CW1 SN VSS 10f
CW2 SP VSS 10f
CW3 ZG VSS 5f
CW4 ZD VSS 5f
CW5 ZX VSS 5f

.ends estrab_input
