* ESTRAB analog top
.subckt estrab VDD VSS INP INN OUT VMID IBIAS EN CAL FOLLOW STROBE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP

* input selection
xswitch VDD VSS INP INN OUT VMID CAL FOLLOW INPI INNI estrab_switch

* amplifier with trim DAC
xamp VDD VSS INPI INNI OUT IBIAS EN CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 estrab_amp

* comparator on OUT against VMID
xlatch VDD VSS OUT VMID STROBE CMP estrab_latch

* wire estimates between blocks
cinpi INPI VSS 10f
cinni INNI VSS 10f
cout OUT VSS 20f
.ends estrab
