* ESTRAB trim DAC

.subckt estrab_trim VDD VSS ITRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL TRIMP TRIMN

* Take the reference from ITRIM
* Twenty-six units in parallel set Iu to 1/26 of the 1.28 uA drawn from ITRIM (49 nA),
* which gives 0.5 mV steps against the input stage's Gm at tt. A unit is 0.54/20 over
* 0.54/10, because the kit's models end at L = 20 and one device of 0.42/20 gives
* sigma(I)/I near 2% at ff, -40 C. A 0.42 um stack gave 1.0% to 1.4%, and the wider
* unit has more area.
XR0A MR0 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR0B ITRIM ITRIM MR0 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR1A MR1 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR1B ITRIM ITRIM MR1 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR2A MR2 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR2B ITRIM ITRIM MR2 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR3A MR3 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR3B ITRIM ITRIM MR3 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR4A MR4 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR4B ITRIM ITRIM MR4 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR5A MR5 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR5B ITRIM ITRIM MR5 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR6A MR6 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR6B ITRIM ITRIM MR6 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR7A MR7 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR7B ITRIM ITRIM MR7 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR8A MR8 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR8B ITRIM ITRIM MR8 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR9A MR9 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR9B ITRIM ITRIM MR9 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR10A MR10 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR10B ITRIM ITRIM MR10 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR11A MR11 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR11B ITRIM ITRIM MR11 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR12A MR12 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR12B ITRIM ITRIM MR12 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR13A MR13 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR13B ITRIM ITRIM MR13 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR14A MR14 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR14B ITRIM ITRIM MR14 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR15A MR15 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR15B ITRIM ITRIM MR15 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR16A MR16 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR16B ITRIM ITRIM MR16 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR17A MR17 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR17B ITRIM ITRIM MR17 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR18A MR18 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR18B ITRIM ITRIM MR18 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR19A MR19 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR19B ITRIM ITRIM MR19 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR20A MR20 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR20B ITRIM ITRIM MR20 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR21A MR21 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR21B ITRIM ITRIM MR21 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR22A MR22 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR22B ITRIM ITRIM MR22 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR23A MR23 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR23B ITRIM ITRIM MR23 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR24A MR24 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR24B ITRIM ITRIM MR24 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR25A MR25 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XR25B ITRIM ITRIM MR25 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* Add bias line wire estimate
CWI ITRIM VDD 20f

* Source bit 5 units
XU5_0A MU5_0 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_0B S5 ITRIM MU5_0 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_1A MU5_1 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_1B S5 ITRIM MU5_1 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_2A MU5_2 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_2B S5 ITRIM MU5_2 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_3A MU5_3 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_3B S5 ITRIM MU5_3 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_4A MU5_4 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_4B S5 ITRIM MU5_4 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_5A MU5_5 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_5B S5 ITRIM MU5_5 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_6A MU5_6 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_6B S5 ITRIM MU5_6 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_7A MU5_7 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_7B S5 ITRIM MU5_7 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_8A MU5_8 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_8B S5 ITRIM MU5_8 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_9A MU5_9 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_9B S5 ITRIM MU5_9 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_10A MU5_10 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_10B S5 ITRIM MU5_10 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_11A MU5_11 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_11B S5 ITRIM MU5_11 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_12A MU5_12 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_12B S5 ITRIM MU5_12 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_13A MU5_13 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_13B S5 ITRIM MU5_13 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_14A MU5_14 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_14B S5 ITRIM MU5_14 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_15A MU5_15 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_15B S5 ITRIM MU5_15 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_16A MU5_16 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_16B S5 ITRIM MU5_16 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_17A MU5_17 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_17B S5 ITRIM MU5_17 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_18A MU5_18 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_18B S5 ITRIM MU5_18 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_19A MU5_19 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_19B S5 ITRIM MU5_19 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_20A MU5_20 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_20B S5 ITRIM MU5_20 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_21A MU5_21 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_21B S5 ITRIM MU5_21 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_22A MU5_22 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_22B S5 ITRIM MU5_22 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_23A MU5_23 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_23B S5 ITRIM MU5_23 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_24A MU5_24 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_24B S5 ITRIM MU5_24 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_25A MU5_25 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_25B S5 ITRIM MU5_25 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_26A MU5_26 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_26B S5 ITRIM MU5_26 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_27A MU5_27 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_27B S5 ITRIM MU5_27 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_28A MU5_28 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_28B S5 ITRIM MU5_28 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_29A MU5_29 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_29B S5 ITRIM MU5_29 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_30A MU5_30 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_30B S5 ITRIM MU5_30 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_31A MU5_31 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU5_31B S5 ITRIM MU5_31 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* Source bit 4 units
XU4_0A MU4_0 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_0B S4 ITRIM MU4_0 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_1A MU4_1 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_1B S4 ITRIM MU4_1 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_2A MU4_2 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_2B S4 ITRIM MU4_2 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_3A MU4_3 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_3B S4 ITRIM MU4_3 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_4A MU4_4 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_4B S4 ITRIM MU4_4 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_5A MU4_5 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_5B S4 ITRIM MU4_5 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_6A MU4_6 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_6B S4 ITRIM MU4_6 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_7A MU4_7 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_7B S4 ITRIM MU4_7 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_8A MU4_8 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_8B S4 ITRIM MU4_8 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_9A MU4_9 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_9B S4 ITRIM MU4_9 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_10A MU4_10 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_10B S4 ITRIM MU4_10 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_11A MU4_11 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_11B S4 ITRIM MU4_11 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_12A MU4_12 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_12B S4 ITRIM MU4_12 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_13A MU4_13 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_13B S4 ITRIM MU4_13 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_14A MU4_14 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_14B S4 ITRIM MU4_14 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_15A MU4_15 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU4_15B S4 ITRIM MU4_15 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* Source bit 3 units
XU3_0A MU3_0 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_0B S3 ITRIM MU3_0 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_1A MU3_1 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_1B S3 ITRIM MU3_1 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_2A MU3_2 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_2B S3 ITRIM MU3_2 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_3A MU3_3 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_3B S3 ITRIM MU3_3 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_4A MU3_4 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_4B S3 ITRIM MU3_4 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_5A MU3_5 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_5B S3 ITRIM MU3_5 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_6A MU3_6 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_6B S3 ITRIM MU3_6 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_7A MU3_7 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU3_7B S3 ITRIM MU3_7 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* Source bit 2 units
XU2_0A MU2_0 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU2_0B S2 ITRIM MU2_0 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU2_1A MU2_1 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU2_1B S2 ITRIM MU2_1 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU2_2A MU2_2 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU2_2B S2 ITRIM MU2_2 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU2_3A MU2_3 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU2_3B S2 ITRIM MU2_3 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* Source bit 1 units
XU1_0A MU1_0 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU1_0B S1 ITRIM MU1_0 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU1_1A MU1_1 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU1_1B S1 ITRIM MU1_1 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* Source bit 0 units
XU0_0A MU0_0 ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XU0_0B S0 ITRIM MU0_0 VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* Source fixed midscale unit
XUZA MUZ ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XUZB SZ ITRIM MUZ VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* Source calibration half-step unit
XUCA MUC ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XUCB SC ITRIM MUC VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* Add unit drain wire estimates
CW0 S0 VSS 2f
CW1 S1 VSS 3f
CW2 S2 VSS 4f
CW3 S3 VSS 5f
CW4 S4 VSS 6f
CW5 S5 VSS 7f
CWZ SZ VSS 2f
CWC SC VSS 2f

* Steer units to TRIMP or TRIMN
* Widths grow with the bit's current, up to 8x. Every unit drain stays at 1.0 V or lower
* with the outputs up to 0.6 V, which keeps the units saturated at 1.62 V.
XSP5 TRIMP TB5 S5 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XSN5 TRIMN TD5 S5 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XSP4 TRIMP TB4 S4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN4 TRIMN TD4 S4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSP3 TRIMP TB3 S3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN3 TRIMN TD3 S3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2 TRIMP TB2 S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 TRIMN TD2 S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1 TRIMP TB1 S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1 TRIMN TD1 S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP0 TRIMP TB0 S0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN0 TRIMN TD0 S0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSZ TRIMN VSS SZ VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSC TRIMN CB SC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Dump the half-step unit to VSS outside calibration
XSD VSS CD SC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Add output wire estimates
CWP TRIMP VSS 10f
CWN TRIMN VSS 10f

* Drive the switch gates
* Both gates of a pair come from inverters, so that the two edges see equal delay.
* L = 0.5 cuts the idle leakage at ff, 85 C from 140 nA to below 1 nA.
XNB5 TB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB5 TB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND5 TD5 TB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD5 TD5 TB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB4 TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB4 TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND4 TD4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4 TD4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB3 TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB3 TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND3 TD3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 TD3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB2 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND2 TD2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 TD2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB1 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1 TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND1 TD1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 TD1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB0 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0 TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND0 TD0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD0 TD0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCB CB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCB CB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCD CD CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCD CD CB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends estrab_trim
