* ESTRAB trim DAC

* Current unit
* Two devices in series, 0.54/20 over 0.54/10, because the kit's models end at L = 20
* and one device of 0.42/20 gives sigma(I)/I near 2% at ff, -40 C. A 0.42 um stack gave
* 1.0% to 1.4%, and the wider unit has more area. Every unit is its own instance, so
* that each draws its own mismatch.
.subckt estrab_trim_unit VDD ITRIM D
XA M ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XB D ITRIM M VDD sky130_fd_pr__pfet_01v8 w=0.54 l=10 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
.ends estrab_trim_unit

.subckt estrab_trim VDD VSS ITRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL TRIMP TRIMN

* Take the reference from ITRIM
* Twenty-six diode-connected units in parallel set Iu to 1/26 of the 1.28 uA drawn from
* ITRIM (49 nA), which gives 0.5 mV steps against the input stage's Gm at tt.
XR0 VDD ITRIM ITRIM estrab_trim_unit
XR1 VDD ITRIM ITRIM estrab_trim_unit
XR2 VDD ITRIM ITRIM estrab_trim_unit
XR3 VDD ITRIM ITRIM estrab_trim_unit
XR4 VDD ITRIM ITRIM estrab_trim_unit
XR5 VDD ITRIM ITRIM estrab_trim_unit
XR6 VDD ITRIM ITRIM estrab_trim_unit
XR7 VDD ITRIM ITRIM estrab_trim_unit
XR8 VDD ITRIM ITRIM estrab_trim_unit
XR9 VDD ITRIM ITRIM estrab_trim_unit
XR10 VDD ITRIM ITRIM estrab_trim_unit
XR11 VDD ITRIM ITRIM estrab_trim_unit
XR12 VDD ITRIM ITRIM estrab_trim_unit
XR13 VDD ITRIM ITRIM estrab_trim_unit
XR14 VDD ITRIM ITRIM estrab_trim_unit
XR15 VDD ITRIM ITRIM estrab_trim_unit
XR16 VDD ITRIM ITRIM estrab_trim_unit
XR17 VDD ITRIM ITRIM estrab_trim_unit
XR18 VDD ITRIM ITRIM estrab_trim_unit
XR19 VDD ITRIM ITRIM estrab_trim_unit
XR20 VDD ITRIM ITRIM estrab_trim_unit
XR21 VDD ITRIM ITRIM estrab_trim_unit
XR22 VDD ITRIM ITRIM estrab_trim_unit
XR23 VDD ITRIM ITRIM estrab_trim_unit
XR24 VDD ITRIM ITRIM estrab_trim_unit
XR25 VDD ITRIM ITRIM estrab_trim_unit

* Add bias line wire estimate
CWI ITRIM VDD 20f

* Source bit 5 units
XU5_0 VDD ITRIM S5 estrab_trim_unit
XU5_1 VDD ITRIM S5 estrab_trim_unit
XU5_2 VDD ITRIM S5 estrab_trim_unit
XU5_3 VDD ITRIM S5 estrab_trim_unit
XU5_4 VDD ITRIM S5 estrab_trim_unit
XU5_5 VDD ITRIM S5 estrab_trim_unit
XU5_6 VDD ITRIM S5 estrab_trim_unit
XU5_7 VDD ITRIM S5 estrab_trim_unit
XU5_8 VDD ITRIM S5 estrab_trim_unit
XU5_9 VDD ITRIM S5 estrab_trim_unit
XU5_10 VDD ITRIM S5 estrab_trim_unit
XU5_11 VDD ITRIM S5 estrab_trim_unit
XU5_12 VDD ITRIM S5 estrab_trim_unit
XU5_13 VDD ITRIM S5 estrab_trim_unit
XU5_14 VDD ITRIM S5 estrab_trim_unit
XU5_15 VDD ITRIM S5 estrab_trim_unit
XU5_16 VDD ITRIM S5 estrab_trim_unit
XU5_17 VDD ITRIM S5 estrab_trim_unit
XU5_18 VDD ITRIM S5 estrab_trim_unit
XU5_19 VDD ITRIM S5 estrab_trim_unit
XU5_20 VDD ITRIM S5 estrab_trim_unit
XU5_21 VDD ITRIM S5 estrab_trim_unit
XU5_22 VDD ITRIM S5 estrab_trim_unit
XU5_23 VDD ITRIM S5 estrab_trim_unit
XU5_24 VDD ITRIM S5 estrab_trim_unit
XU5_25 VDD ITRIM S5 estrab_trim_unit
XU5_26 VDD ITRIM S5 estrab_trim_unit
XU5_27 VDD ITRIM S5 estrab_trim_unit
XU5_28 VDD ITRIM S5 estrab_trim_unit
XU5_29 VDD ITRIM S5 estrab_trim_unit
XU5_30 VDD ITRIM S5 estrab_trim_unit
XU5_31 VDD ITRIM S5 estrab_trim_unit

* Source bit 4 units
XU4_0 VDD ITRIM S4 estrab_trim_unit
XU4_1 VDD ITRIM S4 estrab_trim_unit
XU4_2 VDD ITRIM S4 estrab_trim_unit
XU4_3 VDD ITRIM S4 estrab_trim_unit
XU4_4 VDD ITRIM S4 estrab_trim_unit
XU4_5 VDD ITRIM S4 estrab_trim_unit
XU4_6 VDD ITRIM S4 estrab_trim_unit
XU4_7 VDD ITRIM S4 estrab_trim_unit
XU4_8 VDD ITRIM S4 estrab_trim_unit
XU4_9 VDD ITRIM S4 estrab_trim_unit
XU4_10 VDD ITRIM S4 estrab_trim_unit
XU4_11 VDD ITRIM S4 estrab_trim_unit
XU4_12 VDD ITRIM S4 estrab_trim_unit
XU4_13 VDD ITRIM S4 estrab_trim_unit
XU4_14 VDD ITRIM S4 estrab_trim_unit
XU4_15 VDD ITRIM S4 estrab_trim_unit

* Source bit 3 units
XU3_0 VDD ITRIM S3 estrab_trim_unit
XU3_1 VDD ITRIM S3 estrab_trim_unit
XU3_2 VDD ITRIM S3 estrab_trim_unit
XU3_3 VDD ITRIM S3 estrab_trim_unit
XU3_4 VDD ITRIM S3 estrab_trim_unit
XU3_5 VDD ITRIM S3 estrab_trim_unit
XU3_6 VDD ITRIM S3 estrab_trim_unit
XU3_7 VDD ITRIM S3 estrab_trim_unit

* Source bit 2 units
XU2_0 VDD ITRIM S2 estrab_trim_unit
XU2_1 VDD ITRIM S2 estrab_trim_unit
XU2_2 VDD ITRIM S2 estrab_trim_unit
XU2_3 VDD ITRIM S2 estrab_trim_unit

* Source bit 1 units
XU1_0 VDD ITRIM S1 estrab_trim_unit
XU1_1 VDD ITRIM S1 estrab_trim_unit

* Source bit 0 units
XU0_0 VDD ITRIM S0 estrab_trim_unit

* Source fixed midscale unit
XUZ VDD ITRIM SZ estrab_trim_unit

* Source calibration half-step unit
XUC VDD ITRIM SC estrab_trim_unit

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
