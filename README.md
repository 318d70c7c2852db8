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

Every figure below comes from `signoff run signoff/estrab.toml` on 2026-12-20, at the four corners of the limits file (tt 1.8 V 27 C; ss 1.62 V -40 C; ss 1.62 V 85 C; ff 1.98 V -40 C) unless the row names fewer. Each is the worst over the corners that the row is judged at, and every one is simulated from the schematics (no layout is extracted yet). Rows marked pending stand in `signoff/pending`.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| Residual offset after calibration, whole circuit with logic (calibration_typical) | at most 0.6 mV | 0.005 mV | tt | met |
| Residual offset after calibration, nominal device (cal_residual) | at most 0.6 mV | 0.11 mV | ss_hot | met |
| Clock cycles from enable to done (cal_cycles) | at most 100 | 97.5 | every corner | met |
| Residual offset on three seeded mismatch samples (cal_mismatch, project row) | at most 0.6 mV | 0.18 mV | tt, sample 3 | met |
| Residual offset yield over 40 samples (residual_yield) | 38 of 40 | 40 of 40, largest residual 0.19 mV | ss_cold | met |
| Offset before and after trim at VDD/2, 0.2 V and VDD - 0.2 V (six reports, stretch) | reported | sigma before 2.07, 2.38, 2.46 mV; after 0.155, 1.22, 1.58 mV | tt, 40 samples | reported |
| Input-stage gm deviation, 1.71 V and 1.98 V (gm_flat) | at most 20% | 21.5% | ff_cold, 1.71 V | pending |
| Least input-stage gm at 1.62 V against mid-rail at 1.8 V (gm_low_supply) | at least 60% | 76.4% | ff_cold | met |
| Open-loop DC gain (dc_gain) | at least 70 dB | 71.7 dB | ss_hot | met |
| Unity-gain bandwidth (unity_gain_bandwidth) | at least 5 MHz | 5.15 MHz | ss_hot | met |
| Phase margin (phase_margin) | at least 55 deg | 56.4 deg | ss_cold | met |
| Output distance from VDD, sourcing 1 mA at 1.62 V (swing_high) | at most 100 mV | 4.3 mV | ss_hot | met |
| Output distance from ground, sinking 1 mA at 1.62 V (swing_low) | at most 100 mV | 3.2 mV | ss_hot | met |
| Quiescent current, including the 10 uA reference (quiescent_current) | at most 400 uA | 264 uA | tt | met |
| Follower step overshoot (step_overshoot) | at most 20% | 15.8% | ss_cold | met |
| Settling after a 10 us supply ramp (startup) | at most 10 us | 0 us | every corner | met |
| Settling after EN rises with the supply up (enable_settle, project row) | at most 2 us | 0.72 us | ff_cold | met |
| Normal-mode gate on-resistance (switch_on_resistance, project row) | at most 2 kohm | 1.73 kohm | ss_cold | met |
| Output devices' quiescent current (iq_output_spread, project row) | 58.5 uA to 234 uA | 72 uA to 143 uA | ss_cold, ff_cold | met |
| Input noise at 10 kHz (input_noise, stretch) | at most 40 nV/rtHz | 54.3 nV/rtHz | tt | unmet, gates nothing |
| Model against transistors (model_offset, model_code) | 0.15 mV, 1 step | not built | every corner | pending |
| Search logic bench and reset test (logic_bench, logic_reset) | 0 failures | not built as sign-off benches | tt | pending |
| OpenROAD flow on the search logic (flow_violations, flow_slack_slow, flow_slack_fast) | 0, no negative slack | not built | tt | pending |

The search logic's own testbench (`tests/rtl_check.sh`, run by `make test`) passes its 1415 checks in Icarus, including an aborted and a repeated enable, and the RTL lints clean in Verilator and synthesises in Yosys. The trim step, read from the follower offset at codes 0, 32 and 63, is 0.50 mV at tt, 0.37 mV at ss_cold, 0.61 mV at ss_hot and 0.33 mV at ff_cold. These four figures come from a development follower deck run with `signoff sim` on 2026-12-20, which is not kept in the repository. The trim bench prints each sample's own step between its first two trial codes (step_mv), which ranges from 0.35 mV to 0.40 mV over the 40 samples at ss_cold.

The residual_yield row and the six offset reports come from the trim bench, which runs the model's search on each mismatch sample's transistor-level decisions (`signoff sim signoff/estrab.toml trim --corner ss_cold -j 3 --samples 40`, and the same at tt, on 2026-12-20), not from a whole `signoff run`.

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
| model/ | the Python model of offset and trim, so far its successive-approximation search |
| benches/ | ngspice decks, one per bench of the sign-off configuration, and the trim bench's script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests, with cases in tests/cases and planted faults in tests/faults |
| doc/ | design review and failure log |
