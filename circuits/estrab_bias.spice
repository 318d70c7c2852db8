* ESTRAB bias generator

.subckt estrab_bias VDD VSS IBIAS EN ENB NB PB PF CASP CASN IREFP IREFN ITRIM

* enable inverter
XMI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference diode, 10 uA at 1 uA a square
XM0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gate line switch and clamp
XM1 NB EN IBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS tail and class-AB bias diode, 10 uA at the PMOS tail density
XM3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding source bias diode, 5 uA at the folding source density
XM5 PF PF VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2.2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6 PF NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS cascode bias, a cascode copy over a triode device that stands for the folding source
* The triode device is wide so that the folding sources keep only about 0.19 V of VSD.
XM7A XCP CASP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7 CASP CASP XCP VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM8 CASP NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS cascode bias, a cascode copy over a triode device that stands for the folding sink
XM9 CASN PF VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2.2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM10 CASN CASN XCN VSS sky130_fd_pr__nfet_01v8 w=11.8 l=2 ad=3.422 as=3.422 pd=24.18 ps=24.18
XM10A XCN CASN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* class-AB reference currents, 1.5 uA (PMOS stack) and 3.5 uA (NMOS stack), from the
* low-overdrive lines because each stack leaves its source only about 0.2 V at ss, -40 C
* The NMOS reference sets the output current at the cold corners, where the PMOS stack is squeezed
* and its floating device nearly off. Its value trades the output stage's gm at ss_cold against
* the output current at ff_hot.
XM11 IREFP NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM12 IREFN PB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* trim DAC reference sink, 1.28 uA for 0.5 mV trim steps
XM13 ITRIM NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.56 l=2 ad=0.7424 as=0.7424 pd=5.7 ps=5.7

* clamps that hold every bias line off while EN is low
XM14 PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 PF EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 CASP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 CASN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends estrab_bias
