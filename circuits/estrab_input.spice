* ESTRAB rail-to-rail input stage

.subckt estrab_input VDD VSS INP INN NB PB FPL FPR FNL FNR ENB

* NMOS tail, 14.65 uA for the pair and 3.25 uA for the Zener NMOS
XMTN SN NB VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* PMOS tail, 26 uA
* The PMOS pair's gm/ID in weak inversion is 0.6 of the NMOS pair's, so its tail is 1.8 times larger.
XMTP SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=104 l=2 ad=30.16 as=30.16 pd=208.58 ps=208.58

* NMOS pair, 15 um2 each for offset, weak inversion
XMN1 FPR INP SN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMN2 FPL INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* PMOS pair, 40 um2 each at the shortest length for headroom
XMP1 FNR INP SP SP sky130_fd_pr__pfet_01v8 w=270 l=0.15 ad=78.3 as=78.3 pd=540.58 ps=540.58
XMP2 FNL INN SP SP sky130_fd_pr__pfet_01v8 w=270 l=0.15 ad=78.3 as=78.3 pd=540.58 ps=540.58

* electronic Zener, gates on ZG
* ZG stands for the common mode at which both pairs share their tails. The Zener NMOS is a copy of
* one pair device fed 3.25 uA (0.45 of half the NMOS tail), so ZG sits one pair VGS above SN at the
* mid-rail split. The Zener PMOS is 594/270 of a pair device and takes 0.52 of the PMOS tail there,
* so at that split every Zener device runs at its pair's current density and the split is a ratio
* of widths at every corner and bias current.
XMZN ZG ZG SN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* one 13 um finger of the PMOS tail's array, 1/8 of its width
XMZC ZG PB VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMZP ZD ZG SP SP sky130_fd_pr__pfet_01v8 w=594 l=0.15 ad=172.26 as=172.26 pd=1188.58 ps=1188.58

* Zener PMOS drain held at the folding level
* Drain-induced barrier lowering at L = 0.15 um changes the PMOS current by a factor of 3.5 for
* 0.15 V of drain voltage at ff, -40 C, so the amplifier below holds ZD at the mean of FNL and FNR,
* where the pair's own drains sit.
XMQ1 ZM FNL ZS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 ZM FNR ZS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR ZQ ZD ZS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XME ZS PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML1 ZQ ZQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 ZM ZQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor of that amplifier, about 0.5 pF
* Without it the loop rings near 2 MHz at tt and ss_cold. The PMOS runs in accumulation
* (gate 0.35 V above its well), in its own n-well on ZD.
XMCC ZD ZM ZD ZD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* standing current in the drain-hold sink, 6 uA into ZD and the same into ZX
* Near either rail the Zener current falls under 3 uA, and with it the gm of XMZ1, and the
* hold loop broke into a limit cycle. The copy into ZX leaves the returned current unchanged,
* and the floor also keeps ZD from floating below VSS while the Zener is off.
XMF1 ZD PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMF2 ZX PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Zener current return into the NMOS tail, 5/9 to match the tail ratio
XMZ1 ZD ZM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMZ2 ZX ZM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hold amplifier output off while EN is low
* With its tail off, ZM kept its level after a disable, and the return mirror drew about 1 uA.
XMZD ZM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ3 ZX ZX VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMZ4 SN ZX VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends estrab_input
