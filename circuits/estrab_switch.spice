* ESTRAB calibration gates

.subckt estrab_switch VDD VSS INP INN OUT VMID CAL FOLLOW INPI INNI

* Pass the pins in normal mode
* Bodies stay on the rails, so the gates are wide enough for 2 kohm at the weak spot
* near 0.95 V at ss, -40 C, 1.62 V, where the body effect starves both devices.
XN1 INP CALB INPI VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.6 ps=300.6
XP1 INP CALT INPI VDD sky130_fd_pr__pfet_01v8 w=350 l=0.15 ad=101.5 as=101.5 pd=700.6 ps=700.6
XN3 INN CALB INNI VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.6 ps=300.6
XP3 INN CALT INNI VDD sky130_fd_pr__pfet_01v8 w=350 l=0.15 ad=101.5 as=101.5 pd=700.6 ps=700.6

* Close the follower loop during calibration
* Sized as the normal-mode gates because it sits inside the loop at VMID.
XN4 OUT FT INNI VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.6 ps=300.6
XP4 OUT FB INNI VDD sky130_fd_pr__pfet_01v8 w=350 l=0.15 ad=101.5 as=101.5 pd=700.6 ps=700.6

* Hold the inputs at VMID during calibration
* These are outside any loop and only set a few ns of settling from VMID.
XN2 VMID CALT INPI VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2 VMID CALB INPI VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN5 VMID HT INNI VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5 VMID HB INNI VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Add wire estimates
CWPI INPI VSS 10f
CWNI INNI VSS 10f
CWCB CALB VSS 5f
CWCT CALT VSS 5f
CWFB FB VSS 5f
CWFT FT VSS 5f

* Decode CAL and FOLLOW
* The inverters and NAND gates that drive the wide gates are sized for edges of a few ns.
XNI1 CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI1 CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI2 CALT CALB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI2 CALT CALB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNFA FB CAL NF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFB NF FOLLOW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFA FB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFB FB FOLLOW VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI3 FT FB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI3 FT FB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI4 FOLB FOLLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI4 FOLB FOLLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNHA HB CAL NH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNHB NH FOLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHA HB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHB HB FOLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI5 HT HB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI5 HT HB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends estrab_switch
