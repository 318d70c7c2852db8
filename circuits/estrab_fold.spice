* ESTRAB folded cascode summing stage

.subckt estrab_fold VDD VSS PF CASP CASN FPL FPR FNL FNR AL BL GP GN

* PMOS folding sources, 20 uA, 211 um2 for offset and noise
* Overdrive is about 0.14 V so that the source and its cascode fit together under the output PMOS's
* VSG, which falls to about 0.35 V at ff, 85 C with the output near ground.
XM1 FPL PF VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=2.2 ad=27.84 as=27.84 pd=192.58 ps=192.58
XM2 FPR PF VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=2.2 ad=27.84 as=27.84 pd=192.58 ps=192.58

* PMOS cascodes, wide for a low saturation voltage
XM3 AL CASP FPL VDD sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XM4 GP CASP FPR VDD sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* NMOS cascodes
XM5 BL CASN FNL VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6 GN CASN FNR VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS folding sinks, mirrored from the left branch, 60 um2
* Low-threshold devices, so that the mirror gate sits near the output NMOS gate and both
* floating branches see alike levels. Their overdrive is held near 0.17 V so that the PMOS pair
* keeps 0.1 V of VSD with its gates at VSS at ss, 85 C.
XM7 FNL BL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM8 FNR BL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends estrab_fold
