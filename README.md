# ESTRAB

ESTRAB is a rail-to-rail input, class-AB output buffer amplifier for the analog front of a SKY130 microcontroller. It drives ADC inputs and buffers DAC outputs from a 1.62 V to 1.98 V supply over -40 C to 85 C, into 20 pF in parallel with 10 kohm returned to VDD/2. Each time it is enabled it measures and trims its own input offset with a 6-bit current DAC, a StrongARM latch and a successive-approximation search written in SystemVerilog, so its main figure is the residual offset after calibration (0.6 mV at VDD/2).

The input stage is a pair of complementary differential pairs (nfet_01v8_lvt and pfet_01v8) held at constant gm by an electronic Zener, which fixes the sum of the two pairs' gate-source voltages across the common-mode range. Each Zener device is a copy of its pair's device at the pair's current density at the mid-rail split, so the split is a ratio of widths at every corner, and a small amplifier holds the Zener PMOS drain at the folding level where the pair's drains sit. A folded cascode summing stage drives a Miller-compensated class-AB output stage with floating class-AB control. The trim current enters the summing stage at its NMOS-side folding nodes. With EN low every gate of the output stage is clamped off, so OUT is left to its load and the buffer draws leakage only. The input stage, the summing stage, the bias block and the output stage are each drawn by a klayout.db script, and every bench of the buffer simulates their extracted netlists.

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

Every figure below comes from the CI run on a clean clone of commit 0876dc3 on 2026-12-21 (`CI=true bash .ci/run`, which runs `signoff run signoff/estrab.toml` and `signoff run signoff/estrab_input.toml`; both verdicts were SIGNOFF PASS). Each is the worst over the corners that the row is judged at: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, fast passives), ss_hot (ss, 1.62 V, 85 C, slow passives), ff_cold (ff, 1.98 V, -40 C, fast passives) and ff_hot (ff, 1.62 V, 85 C, slow passives), and at both supply ends where the row sweeps them. In signoff/estrab.toml every bench that contains the input stage simulates its extracted layout (capacitance only), with the other blocks from their schematics, and `signoff` labels such runs "on the schematic". The Netlist column says which. The datasheet, doc/datasheet.rst, gives every row with its worst figure and range, with the pins, the calibration timing and the typical curves, and `make plots` rewrites its table and pictures from the last sign-off runs.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| residual_yield: residual offset at most 0.6 mV after calibration, by the model on each sample's transistor-level offset, bit steps and decision resolution | at least 38 of 40 (0.95) | 40 of 40 | ss_cold, 40 samples | extracted input stage | met |
| offset_before_mid, _low, _high: offset before trim at VDD/2, 0.2 V, VDD - 0.2 V | reported | -4.29 to 4.75 mV, -4.56 to 5.26 mV, -3.50 to 6.09 mV | tt, 40 samples | extracted input stage | reported |
| offset_after_mid, _low, _high: offset after trim at the same common modes | reported | -0.23 to 0.23 mV, -2.42 to 1.62 mV, -1.85 to 2.45 mV | tt, 40 samples | extracted input stage | reported |
| gm_flat: input-stage gm deviation, 1.71 V and 1.98 V | at most 20% | 15.8% | ss_cold, 1.98 V | extracted input stage | met |
| gm_low_supply: least gm at 1.62 V against mid-rail at 1.8 V | at least 60% | 84.1% | ss_cold | extracted input stage | met |
| gm_flat_drawn (project row): the same deviation in the drawn block's own configuration | at most 20% | 15.8% | ss_cold, 1.98 V | extracted input stage | met |
| dc_gain | at least 70 dB | 72.5 dB | ff_hot, 1.62 V | extracted input stage | met |
| unity_gain_bandwidth | at least 5 MHz | 6.63 MHz | ff_hot, 1.62 V | extracted input stage | met |
| phase_margin | at least 55 deg | 57.0 deg | ss_cold, 1.62 V | extracted input stage | met |
| step_overshoot | at most 20% | 12.4% | ss_cold, 1.62 V | extracted input stage | met |
| swing_high: distance from VDD sourcing 1 mA at 1.62 V | at most 100 mV | 14.4 mV | ss_hot | extracted input stage | met |
| swing_low: distance from ground sinking 1 mA at 1.62 V | at most 100 mV | 6.5 mV | ss_hot | extracted input stage | met |
| quiescent_current, including the 10 uA reference | at most 400 uA | 345 uA | tt | extracted input stage | met |
| input_noise at 10 kHz, at the buffer's pins (stretch) | at most 40 nV/rtHz | 47.8 nV/rtHz | tt | extracted input stage | unmet, gates nothing |
| startup: settling after a 10 us supply ramp | at most 10 us | 0 us | every corner | extracted input stage | met |
| enable_settle (project row): settling after EN rises with the supply up | at most 2 us | 0.83 us | ff_cold | extracted input stage | met |
| calibration_typical: whole circuit with logic | at most 0.6 mV | 0.058 mV | tt | extracted input stage | met |
| cal_residual: nominal device, whole circuit with logic | at most 0.6 mV | 0.092 mV | ff_cold | extracted input stage | met |
| cal_cycles: clock cycles from EN to DONE | at most 100 | 97.5 | every corner | extracted input stage | met |
| cal_mismatch (project row): three seeded samples | at most 0.6 mV | 0.12 mV | tt, sample 2 | extracted input stage | met |
| switch_on_resistance (project row): normal-mode gates over 0 V to VDD | at most 2 kohm | 1.73 kohm | ss_cold | schematic | met |
| iq_output_spread (project row): output devices' quiescent current | 84.3 uA to 234 uA | 103 uA to 210 uA | ss_cold, ff_hot | extracted input stage | met |
| zener_hold_ripple (project row): ripple on the Zener PMOS drain after a step near either rail | at most 1 mV | 0.0001 mV (no sustained ringing) | ff_cold | extracted input stage | met |
| residual_first_samples (project row): the first four seeded samples at ss_cold, each within 0.6 mV | 4 of 4 | 4 of 4 | ss_cold, 4 samples | model on the extracted input stage | met |
| trim_model_agreement (project row): model residual against the transistors' follower offset at the model's code | at most 0.15 mV | 0.019 mV | tt, sample 10 | model on the extracted input stage | met |
| model_offset: model pre-trim offset against the transistors at code 32 | at most 0.15 mV | 0.015 mV | ff_hot | model against the extracted input stage | met |
| model_code: model final code against the calibration transient | at most 1 step | 0 steps (32 and 32) | every corner | model against the extracted input stage | met |
| logic_bench: failed checks of the search logic's bench (215 cases, 2429 checks) | 0 | 0 | tt | RTL in Icarus | met |
| logic_reset: unknown outputs after reset, enables and aborts | 0 | 0 | tt | RTL in Icarus | met |
| flow_violations: routing DRC and antenna violations | 0 | 0 | tt | RTL through the OpenROAD flow | met |
| flow_slack_slow: worst setup or hold slack, ss, -40 C, 1.60 V Liberty, 5% derate | at least 0 ns | 0.89 ns (hold) | tt | RTL through the OpenROAD flow | met |
| flow_slack_fast: worst setup or hold slack, ff, -40 C, 1.95 V Liberty, 5% derate | at least 0 ns | 0.21 ns (hold) | tt | RTL through the OpenROAD flow | met |

The drawn input stage has a configuration of its own, signoff/estrab_input.toml. Its layout is drawn by layout/estrab_input.py with each matched set between dummies, the input pairs in orders that give both halves the same surroundings, and tracks written for the cell in met1 and met2 with its ports on the edges that face their neighbours. With the tracks redrawn and the ZM clamp and ENB port added, `signoff run signoff/estrab_input.toml -j 2` on 2026-12-21 gave SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matching its schematic, 965 fF of extracted wiring capacitance on 6,710 um2 (103.0 um by 65.1 um), gm_flat_drawn at 14.9% at worst (ss_cold, 1.98 V), and the planted wrong-net fault of the layout script caught by LVS. The rows in the table above come from the CI run on the layout before the tracks were redrawn. doc/layout.rst gives the twin capacitances, centroid offsets and li1 runs before and after. The picture below comes from `make layout-png`.

![Drawn input stage](doc/estrab_input_layout.png)

The summing stage is drawn too, by layout/estrab_fold.py, and has a configuration of its own, signoff/estrab_fold.toml, whose `signoff run signoff/estrab_fold.toml -j 2` on 2026-12-21 ended in SIGNOFF PASS. Its layout has zero DRC errors in both decks, matches its schematic in LVS, and measures 45.5 um by 94.6 um with 432 fF of wiring capacitance. Its project row fold_rout_drawn reads at least 7.40 Mohm of output resistance at GP and GN (ff_cold, at GN) against 5 Mohm. The benches of signoff/estrab.toml still simulate the summing stage's schematic, which no longer carries wire estimates. doc/layout.rst gives its arrangement, its twin-net capacitances and its ports.

![Drawn summing stage](doc/estrab_fold_layout.png)

The output stage is drawn by layout/estrab_output.py and has a configuration of its own, signoff/estrab_output.toml, whose `signoff run signoff/estrab_output.toml -j 2` on 2026-12-21 ended in SIGNOFF PASS. Its layout has zero DRC errors in both decks, matches its schematic in LVS, and measures 89.7 um by 94.6 um with 688 fF of wiring capacitance. Its project row output_gm_drawn reads at least 4.09 mS of output-stage transconductance (ss_hot) against 2.8 mS. signoff/estrab.toml now names its layout, so its benches simulate the extracted output stage. The table above comes from the run before that change, and the whole configuration has not been run again since. doc/layout.rst gives its arrangement and its twin-net capacitances.

![Drawn output stage](doc/estrab_output_layout.png)

The trim bench also prints each sample's mean trim step, 0.31 mV to 0.37 mV at ss_cold and 0.42 mV to 0.48 mV at tt, and its window gain, 979 to 1066 at ss_cold, which divides the latch offset (-13 mV to 11 mV) to under 13 uV at the input. The model bench's block figures at each corner (Gm 149 uS to 221 uS, mean trim step 0.34 mV to 0.58 mV, window gain 656 to 1218) are in its run log. The search logic's bench (`make logic`, also run by `make test`) checks 215 cases that the model's search wrote into tests/cases/logic_cases.txt, and the RTL lints clean in Verilator and synthesises in Yosys. The routed logic measures 59.9 um by 59.9 um on sky130hd.

![Routed search logic](doc/estrab_cal_layout.png)

The corner crossings that the five corners leave out (tt at -40 C and 85 C, ss with fast passives at 85 C, ff with slow passives at -40 C, and each corner at its other supply end) are run outside CI by `make crossings`, which writes doc/crossings.rst. Its last run on 2026-12-21 met every row at every crossing, after the nulling resistors were shortened for ff with slow passives.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, Python 3 with pytest, matplotlib and the klayout module, and `signoff`, the machine's sign-off command, which this project relies on but does not contain. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

Run the calibration transient at typical (it prints `cycles`, `code` and `residual_mv`):

```
make cal
```

Run the project's own tests (the command that CI runs):

```
make test
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the input stage, the summing stage, the bias block and the output stage into build/gds/ |
| `make layout-png` | redraws the picture of each drawn block in doc/ from its GDS |
| `make extracted` | extracts each drawn block with `signoff extract` and joins its identical parallel fingers (layout/fingers.py) into build/extracted/CELL_merged.spice, the netlists that signoff/estrab.toml simulates |
| `python3 layout/notes.py estrab_input` | prints the layout notes' figures from the GDS and the extracted netlist |
| `make sim BENCH=loop CORNER=ss_hot` | runs one bench at one corner |
| `make trim CORNER=ss_cold SAMPLES=40` | runs the trim bench over mismatch samples |
| `make crossings` | runs each block's shortest bench at the corner crossings and writes doc/crossings.rst |
| `make logic` | runs the search logic's bench in Icarus against the model's cases |
| `make flow` | runs the OpenROAD flow on the search logic into build/flow and prints its violations and slack |
| `make flow-png` | redraws doc/estrab_cal_layout.png from that flow's GDS |
| `make plots` | rewrites the datasheet's table and pictures from the last `signoff run` in build/signoff |
| `make signoff` | runs the whole sign-off of signoff/estrab.toml |

`.ci/run` builds everything, runs `signoff run` on every configuration in signoff/, runs `make plots` and `make test`, and prints `signoff/pending`. On a clean clone with 8 cores it took 22 min 51 s on 2026-12-21.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the levels above (estrab_amp.spice, estrab.spice) |
| layout/ | the klayout.db scripts that draw the input stage, the summing stage, the bias block and the output stage, the finger-array module that they share, the script of their pictures and the script of the layout notes' figures |
| rtl/ | the calibration search (estrab_cal.sv) |
| model/ | the Python model of offset and trim: the trim transfer from block figures, the decision resolution, the pre-trim offset and the successive-approximation search |
| benches/ | ngspice decks, one per bench of the sign-off configuration, the scripts of the trim and model benches, and the logic bench (testbench, case generator and script) |
| flow/ | the OpenROAD flow script, configuration and constraints of the search logic, and the script of its picture |
| signoff/ | the sign-off configurations (estrab.toml for the buffer, and one for each drawn block: estrab_input.toml, estrab_fold.toml, estrab_bias.toml, estrab_output.toml), the locked limits and the pending list |
| crossings/ | the configuration and script of the corner crossings |
| tests/ | the project's own tests, with cases in tests/cases and planted faults in tests/faults |
| doc/ | datasheet with its plot script and pictures, design review, failure log, corner crossings, layout notes and the layout pictures |
