# ESTRAB

ESTRAB is a rail-to-rail input, class-AB output buffer amplifier for the analog front of a SKY130 microcontroller. It drives ADC inputs and buffers DAC outputs from a 1.62 V to 1.98 V supply over -40 C to 85 C, into 20 pF in parallel with 10 kohm returned to VDD/2. Each time it is enabled it measures and trims its own input offset with a 6-bit current DAC, a StrongARM latch and a successive-approximation search written in SystemVerilog, so its main figure is the residual offset after calibration (0.6 mV at VDD/2).

The input stage is a pair of complementary differential pairs (nfet_01v8_lvt and pfet_01v8) held at constant gm by an electronic Zener, which fixes the sum of the two pairs' gate-source voltages across the common-mode range. A folded cascode summing stage drives a Miller-compensated class-AB output stage with floating class-AB control. The trim current enters the summing stage at its NMOS-side folding nodes.

```
          INP --+                  +------------- estrab_amp ---------------------------+
          INN --+ estrab_switch +--+ estrab_input -> estrab_fold -> estrab_output --------+--+-- OUT
         VMID --+ (cal gates)   |  | (N lvt + P     (folded cascode  (floating class-AB |  |
                +-------+-------+  |  pairs, Zener)  summing stage)   control, Miller)  |  |
                        |          |        ^ trim current                              |  |
                        |          |  estrab_trim (6-bit DAC + CAL half step)           |  |
                        |          |  estrab_bias (from IBIAS, gated by EN)             |  |
                        |          +----------------------------------------------------+  |
                        |     estrab_latch (StrongARM + SR) <-- OUT, VMID <----------------+
                        |            | CMP
              CAL FOLLOW|  STROBE    v
          estrab_cal (SystemVerilog search) <-- CLK (1 MHz), EN
                 TRIM[5:0] -> estrab_trim          DONE ->
```

## Results

RESULTS_TABLE

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, Python 3 with pytest, and `signoff`, the machine's sign-off command, which this project relies on but does not contain. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

Run the calibration transient at typical (it prints `cycles`, `code` and `residual_mv`):

```
make cal
```

Run the project's own tests (the command that CI runs):

```
make test
```

Other targets: `make sim BENCH=loop CORNER=ss_hot` runs one bench at one corner, and `make signoff` runs the whole sign-off. `.ci/run` builds everything, runs `signoff run signoff/estrab.toml`, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the levels above (estrab_amp.spice, estrab.spice) |
| rtl/ | the calibration search (estrab_cal.sv) and its self-checking testbench |
| benches/ | ngspice decks, one per bench of the sign-off configuration |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests, with cases in tests/cases and planted faults in tests/faults |
| doc/ | design review and failure log |
