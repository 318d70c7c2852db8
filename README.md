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

Every figure below comes from the CI run on a clean clone of commit 41cc6c6 on 2026-12-21 (`CI=true bash .ci/run`, which runs `signoff run` on signoff/estrab.toml and on the configuration of each drawn block). Each is the worst over the corners that the row is judged at: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, fast passives), ss_hot (ss, 1.62 V, 85 C, slow passives), ff_cold (ff, 1.98 V, -40 C, fast passives) and ff_hot (ff, 1.62 V, 85 C, slow passives), and at both supply ends where the row sweeps them. The whole signal path is drawn: in signoff/estrab.toml every bench simulates the extracted input stage, summing stage, bias block and output stage (capacitance only, identical parallel fingers joined into one instance), with the trim DAC, the calibration gates and the latch from their schematics, and `signoff` labels such runs "on the schematic". The verdict of signoff/estrab.toml is SIGNOFF OPEN: the rows below marked pending are listed in signoff/pending with their figures, each after three recorded attempts (doc/failures.rst). The datasheet, doc/datasheet.rst, gives every row with its worst figure and range, with the pins, the calibration timing and the typical curves, and `make plots` rewrites its table and pictures from the last sign-off runs.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| residual_yield | at least 38 of 40 (0.95) | 40 of 40 | ss_cold, 40 samples | met |
| offset_before_mid | no limit | -4.57 to 3.90 mV | tt 40 samples | reported |
| offset_before_low | no limit | -4.39 to 4.52 mV | tt 40 samples | reported |
| offset_before_high | no limit | -4.51 to 4.14 mV | tt 40 samples | reported |
| offset_after_mid | no limit | -0.232 to 0.22 mV | tt 40 samples | reported |
| offset_after_low | no limit | -1.89 to 1.79 mV | tt 40 samples | reported |
| offset_after_high | no limit | -2.08 to 1.71 mV | tt 40 samples | reported |
| gm_flat | at most 20 % | 16.7 % | ff_hot vdd=1.71 | met |
| gm_low_supply | at least 60 % | 81.9 % | ff_hot vdd=1.62 | met |
| dc_gain | at least 70 dB | 64.4 dB | ff_hot vdd=1.62 | pending |
| unity_gain_bandwidth | at least 5 MHz | 5.26 MHz | ss_hot vdd=1.98 | met |
| phase_margin | at least 55 deg | 61.6 deg | ss_cold vdd=1.62 | met |
| swing_high | at most 100 mV | 14.4 mV | ss_hot vdd=1.62 | met |
| swing_low | at most 100 mV | 5.94 mV | ss_hot vdd=1.62 | met |
| quiescent_current | at most 400 uA | 288 uA | tt | met |
| input_noise (stretch) | at most 40 nV/rtHz | 48.2 nV/rtHz | tt | unmet, gates nothing |
| step_overshoot | at most 20 % | 12.4 % | ss_cold vdd=1.62 | met |
| startup | at most 10 us | 0 us | tt | met |
| calibration_typical | at most 0.6 mV | 0.067 mV | tt | met |
| cal_cycles | at most 100 cycles | 97.5 cycles | ss_hot | met |
| cal_residual | at most 0.6 mV | 0.225 mV | ff_hot | met |
| model_offset | at most 0.15 mV | 0.022 mV | ff_hot | met |
| model_code | at most 1 steps | 0 steps | tt | met |
| logic_bench | at most 0 | 0 | tt | met |
| logic_reset | at most 0 | 0 | tt | met |
| flow_violations | at most 0 | 0 | tt | met |
| flow_slack_slow | at least 0 ns | 0.89 ns | tt | met |
| flow_slack_fast | at least 0 ns | 0.21 ns | tt | met |
| cal_mismatch (project) | at most 0.6 mV | 0.231 mV | tt sample 1 | met |
| residual_first_samples (project) | 4 of 4 | 4 of 4 | ss_cold, 4 samples | met |
| trim_model_agreement (project) | at most 0.15 mV | 0.0199 mV | tt sample 28 | met |
| switch_on_resistance (project) | at most 2 kohm | 1.73 kohm | ss_cold | met |
| iq_output_spread (project) | at least 84.3, at most 234 uA | 79.9 uA | ss_cold vdd=1.62 | pending |
| iq_output_range (project) | at most 2 | 1.88 | ss_cold vdd=1.98 | met |
| class_ab_headroom (project) | at least 80 mV | 49.5 mV | ss_cold vdd=1.62 | pending |
| enable_settle (project) | at most 2 us | 0.612 us | ss_cold | met |
| step_time_step (project) | at most 0.5 % | 0.014 % | tt vdd=1.98 | met |
| disable_current (project) | at most 1 uA | 0.596 uA | ff_hot | met |
| zener_hold_ripple (project) | at most 1 mV | 0.247 mV | tt | met |

The phase margin of 61.6 deg (ss_cold, 1.62 V, VDD/2) on the extracted blocks clears the 60 deg that the compensation was re-centred for, with 5.26 MHz (ss_hot, 1.98 V, VDD - 0.1 V) of bandwidth at the slowest corner. The loop bench reads seven common modes from 0.1 V to VDD - 0.1 V and every unity crossing at each, and the step bench runs on 2 ns time steps and reruns its worst edge at 1 ns.

Each drawn block has a configuration of its own with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match with its schematic and one row on the block alone. In the same CI run:

| Block | Configuration | Size | Wiring capacitance | Row of its own | Verdict |
|---|---|---|---|---|---|
| estrab_input | signoff/estrab_input.toml | 103.0 um by 65.1 um (6,710 um2) | 965 fF | gm_flat_drawn, at most 20%: 14.9% (ss_cold, 1.98 V) | PASS, layout fault caught by LVS |
| estrab_fold | signoff/estrab_fold.toml | 45.5 um by 94.6 um (4,304 um2) | 432 fF | fold_rout_drawn, at least 5 Mohm: 2.35 Mohm (ff_hot, at GN), pending | OPEN |
| estrab_bias | signoff/estrab_bias.toml | 79.6 um by 49.7 um (3,958 um2) | 350 fF | bias_lines_drawn, at most 12%: 9.2% (ss_cold) | PASS |
| estrab_output | signoff/estrab_output.toml | 91.7 um by 94.6 um (8,671 um2) | 704 fF | output_gm_drawn, at least 2.8 mS: 4.04 mS (ss_hot) | PASS |

The blocks are drawn by layout/estrab_input.py, estrab_fold.py, estrab_bias.py and estrab_output.py on the finger arrays of layout/arrays.py, with tracks written for each cell, each matched set between dummies and the twin nets mirrored about their common net. They abut in a floor plan with the bias block over the other three, and each net between them carries one wire capacitor in circuits/estrab_amp.spice with its track length beside it. doc/layout.rst gives each block's twin capacitances, centroid offsets, longest li1 run and area, and for the input stage the same figures before its tracks were redrawn (INP and INN from 82.2 fF and 65.6 fF to 28.7 fF each, the longest li1 run from 49.5 um to 1.05 um, 13,631 um2 to 6,710 um2). The pictures below come from `make layout-png`.

![Drawn input stage](doc/estrab_input_layout.png)

![Drawn summing stage](doc/estrab_fold_layout.png)

![Drawn bias block](doc/estrab_bias_layout.png)

![Drawn output stage](doc/estrab_output_layout.png)

The trim bench also prints each sample's mean trim step, 0.32 mV to 0.38 mV at ss_cold and 0.43 mV to 0.49 mV at tt, and its window gain, which divides the latch offset to a few uV at the input. The search logic's bench (`make logic`, also run by `make test`) checks 215 cases that the model's search wrote into tests/cases/logic_cases.txt, and the RTL lints clean in Verilator and synthesises in Yosys. The routed logic measures 59.9 um by 59.9 um on sky130hd.

![Routed search logic](doc/estrab_cal_layout.png)

The corner crossings that the five corners leave out (tt at -40 C and 85 C, ss with fast passives at 85 C, ff with slow passives at -40 C, and each corner at its other supply end) are run outside CI by `make crossings`, which writes doc/crossings.rst. Its last full run on 2026-12-21 was made before the output stage and the bias block were drawn and before the class-AB stage changed, and it met every row at every crossing. On the present circuit dc_gain at 0.1 V from ground fails at tt, 85 C. On the present circuit only the loop bench was run again at ff with slow passives at -40 C (`signoff sim crossings/estrab_crossings.toml loop --corner ff_cold_slow_passives --at vdd=1.98`, 82.1 deg of phase margin and 5.8 MHz), because that crossing set the nulling resistors' length.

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

`.ci/run` builds everything, runs `signoff run` on every configuration in signoff/, runs `make plots` and `make test`, and prints `signoff/pending`. On a clean clone of commit 41cc6c6 with 8 cores it took 35 min 39 s and 222 CPU minutes on 2026-12-21 (`/usr/bin/time -v`), with another CI run on the same machine for its first ten minutes; a run of commit ca36cc1 alone, with the same benches, took 27 min 37 s and 177 CPU minutes.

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
