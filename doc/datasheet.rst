ESTRAB datasheet
================

ESTRAB is a rail-to-rail input, class-AB output buffer amplifier for the analog front of a SKY130 microcontroller. It drives ADC inputs and buffers DAC outputs from a 1.62 V to 1.98 V supply over -40 C to 85 C. Each time you enable it, it measures and trims its own input offset with a 6-bit current DAC, a StrongARM latch and a successive-approximation search in SystemVerilog. Its main figure is the residual offset after calibration, which is 0.6 mV or less at VDD/2.

The input stage is a pair of complementary differential pairs (nfet_01v8_lvt and pfet_01v8) held at constant gm by an electronic Zener, which fixes the sum of the two pairs' gate-source voltages across the common-mode range. A folded cascode summing stage drives a Miller-compensated class-AB output stage with floating class-AB control. The trim current enters the summing stage at its NMOS-side folding nodes.

Block diagram
-------------

::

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

The analog top, estrab, contains the calibration gates (estrab_switch), the amplifier with its bias and trim DAC (estrab_amp), and the latch (estrab_latch). The search logic, estrab_cal, is a separate digital block. You connect the two through the pins below, with a standard-cell buffer on each logic signal (sky130_fd_sc_hd__buf_2 in every testbench).

Pins
----

.. list-table:: estrab (circuits/estrab.spice)
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, and ground
   * - INP
     - analog in
     - non-inverting input
   * - INN
     - analog in
     - inverting input (tie it to OUT for a follower)
   * - OUT
     - analog out
     - output
   * - VMID
     - analog in
     - VDD/2 through 1 kohm, used as the calibration reference and the latch threshold
   * - IBIAS
     - analog in
     - 10 uA bias reference, sourced into the pin
   * - EN
     - digital in
     - turns the bias on when high, and starts a calibration through estrab_cal; while EN is low every gate of the output stage is clamped off, OUT is high-impedance and the buffer draws under 1 uA beyond the IBIAS reference (disable_current in the table)
   * - CAL
     - digital in
     - calibration mode, from estrab_cal
   * - FOLLOW
     - digital in
     - closes the internal follower loop during calibration, from estrab_cal
   * - STROBE
     - digital in
     - fires the latch on its rising edge, from estrab_cal
   * - TRIM0 to TRIM5
     - digital in
     - trim code from estrab_cal, TRIM5 is the MSB and code 32 is zero trim
   * - CMP
     - digital out
     - high when OUT was above VMID at the last STROBE

.. list-table:: estrab_cal (rtl/estrab_cal.sv)
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - en
     - in
     - enable, which must change on a falling clock edge
   * - cmp
     - in
     - latch decision, from CMP
   * - cal, follow, strobe
     - out
     - to CAL, FOLLOW and STROBE
   * - trim[5:0]
     - out
     - to TRIM5 down to TRIM0
   * - done
     - out
     - high from the end of calibration until EN falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Value
     - Note
   * - Supply VDD
     - 1.62 V to 1.98 V
     -
   * - Temperature
     - -40 C to 85 C
     -
   * - Load
     - 20 pF in parallel with 10 kohm to VDD/2
     -
   * - Source impedance
     - 1 kohm
     - at each driven input
   * - Bias reference
     - 10 uA into IBIAS
     - the input-stage and trim currents are derived from it
   * - VMID
     - VDD/2 through 1 kohm
     -
   * - Clock
     - 1 MHz
     - to estrab_cal only
   * - Common-mode input range
     - 0 V to VDD
     -

Calibration
-----------

The offset is trimmed at VDD/2 common mode, once each time EN rises. While CAL is high, the non-inverting input of the amplifier is switched from INP to VMID and the INN pin is disconnected. For each of the six bits, FOLLOW first holds the amplifier as a unity-gain follower for 2 clock cycles, which parks OUT at VMID plus the residual offset. FOLLOW then returns the inverting input to VMID, and the amplifier runs open loop for 14 cycles, so OUT moves towards a rail by about a thousand times the residual. STROBE then fires the latch, and the search keeps the bit on trial when OUT ended below VMID and clears it otherwise. During CAL a half-step unit takes off half an LSB, so the search ends on the code nearest to zero residual.

EN must change on a falling clock edge, because estrab_cal samples it without a synchroniser. Cycle 0 is the first rising edge that sees EN high. The table gives the outputs after each rising edge.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 10 10 34 8

   * - Cycle
     - EN
     - CAL
     - FOLLOW
     - STROBE
     - TRIM
     - DONE
   * - before 0
     - 0
     - 0
     - 0
     - 0
     - 32
     - 0
   * - 0
     - 1
     - 1
     - 1
     - 0
     - 32 (bit 5 on trial)
     - 0
   * - 2
     - 1
     - 1
     - 0
     - 0
     - unchanged
     - 0
   * - 16k, k = 1 to 5
     - 1
     - 1
     - 1
     - 1
     - unchanged
     - 0
   * - 16k + 1
     - 1
     - 1
     - 1
     - 0
     - bit 6 - k decided, bit 5 - k on trial
     - 0
   * - 16k + 2
     - 1
     - 1
     - 0
     - 0
     - unchanged
     - 0
   * - 96
     - 1
     - 1
     - 0
     - 1
     - unchanged
     - 0
   * - 97
     - 1
     - 0
     - 0
     - 0
     - bit 0 decided, final code
     - 1
   * - first edge with EN low
     - 0
     - 0
     - 0
     - 0
     - 32
     - 0

DONE rises 97.5 clock periods after EN, and the code then holds until EN falls. OUT is not valid while CAL is high, because it swings towards a rail in each open-loop window. Wait for DONE, and then for OUT to settle from the last open-loop window, before you use the output. The calibration bench reads the residual from 5 us after DONE. The trim code is lost when EN falls, so every enable runs a new calibration.

Electrical characteristics
--------------------------

Every figure is judged at five corners unless its row names fewer:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - fast
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - slow
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - fast
   * - ff_hot
     - ff
     - 1.62 V
     - 85 C
     - slow

The gm, loop and step rows also run at other supplies of each corner, which the Where column gives. Worst is the figure nearest its limit as ``signoff`` printed it (a reported row has none), and Range runs from the least figure to the greatest. The Netlist column says where each figure comes from. Every simulated bench uses the extracted input stage (capacitance only) with the other blocks as schematics with junction areas and wire-load estimates. The rows of the trim bench come from each mismatch sample's transistor-level figures with the model's search applied, and the logic and flow rows come from the RTL. The Status column is the verdict that ``signoff`` printed for the row, and "pending" marks a row that is still open.

The table below is written by ``make plots`` (doc/plots.py) from the last sign-off runs, and its first line names them.

.. include:: datasheet_table.rst

The trim bench also prints each sample's mean trim step, which was 0.31 mV to 0.37 mV at ss_cold and 0.42 mV to 0.48 mV at tt in the CI run of 2026-12-21 (commit 0876dc3), against 0.5 mV nominal. Corners outside the five (tt at -40 C and 85 C, ss with fast passives at 85 C, ff with slow passives at -40 C, and each corner at its other supply end) are covered by the corner crossings report, whose last full run was made before the signal path was drawn. On the present circuit dc_gain at 0.1 V from ground also fails at tt, 85 C.

Typical curves
--------------

Each picture is written by ``make plots``, and its bottom line names the run, the bench and the corners that made it.

.. figure:: plots/gm.png
   :width: 100%

   Input-stage gm against common mode at each corner and supply.

You can read from this picture how flat the input stage is across the common-mode range. gm dips about 0.4 V to 0.5 V from each rail, where one pair turns off and the Zener lets go. The deviation stays within the 20% of the gm_flat row at 1.71 V and above, and gm is lowest at 85 C, because weak-inversion gm falls with temperature.

.. figure:: plots/loop_gain.png
   :width: 100%

   Loop gain of the follower at VDD/2 common mode, magnitude and phase, with the unity-gain frequency and phase margin in the legend.

You can read the dominant pole from the magnitude and the phase margin at the crossing. The rows take the worst over seven common modes from 0.1 V to VDD - 0.1 V and over every unity crossing, so their figures are lower than the mid-rail ones shown here. The gain falls at 0.1 V from ground, where the output NMOS sinks the load current with 0.1 V across it.

.. figure:: plots/step.png
   :width: 100%

   Follower response to the worst of the step bench's edges at each corner, through 1 kohm into the full load, simulated at 1 ns steps.

You can read the overshoot and settling of the closed loop from this picture. The step bench runs 50 mV steps at five common modes and one 0.2 V to VDD - 0.2 V step on 2 ns time steps, and reruns the worst edge at 1 ns (step_time_step in the table gives the difference).

.. figure:: plots/calibration.png
   :width: 100%

   Calibration transient of the whole circuit with the search logic: OUT, the trim code read from the TRIM pins, EN and DONE.

You can follow the six decisions in this picture. In each window OUT is parked at VMID, then runs to a rail or stays near VMID, and the code moves half as far at each step. DONE rises about 97.5 us after EN, and OUT then sits at the input with the final code.

.. figure:: plots/offset.png
   :width: 100%

   Offset at VDD/2 of each mismatch sample before and after trim at typical.

You can read the spread of the raw offset (a few mV) and of the residual after the model's search on each sample's transistor-level decisions, which stays well inside the dashed 0.6 mV lines.

Trim model
----------

The Python model (model/) describes offset and trim with the figures of the blocks. Its quantities are the following.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Quantity
     - Definition
   * - Gm
     - input-stage transconductance at VDD/2, read as current into the folding nodes
   * - Trim step of bit k
     - I_k / Gm, where I_k is the DAC current that bit k moves into the folding nodes
   * - Half step
     - half of bit 0's step, taken off while CAL is high
   * - Pre-trim offset
     - net current into the folding nodes at code 32 (input stage, summing stage and DAC) over Gm
   * - Window gain
     - 1 + A (1 - exp(-2 pi UGB T / A)), with A the DC gain and T the 14 us open-loop window
   * - Decision resolution
     - latch input offset over the window gain
   * - Final code
     - the successive-approximation search of estrab_cal on the model's decisions

The model bench takes these figures from block simulations at each corner, and compares the predicted pre-trim offset and final code with the follower offset at code 32 and with a calibration transient of the whole circuit with the search logic (rows model_offset and model_code). The nominal device stays within half a step of zero at every corner, so both codes are 32 there. The trim bench therefore also holds the model to the transistors away from midscale: for each mismatch sample it measures the follower offset at three common modes, the six bit steps with CAL high, the open-loop window's gain and the latch offset, lets the model's search choose the code, and compares the model's residual with the transistors' follower offset at that code (trim_model_agreement). The residual_yield row counts the samples whose model residual is 0.6 mV or less.

Layout
------

The whole signal path is drawn: the input stage (estrab_input), the summing stage (estrab_fold), the bias block (estrab_bias) and the output stage (estrab_output, with its MIM Miller capacitors and res_high_po nulling resistors). Each is drawn by its own klayout.db script with tracks written for the cell, each matched set between dummies and the twin nets mirrored about their common net, and each has a sign-off configuration of its own with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match and one row on the block alone. Every bench of the buffer simulates the four extracted blocks, with the parallel fingers of each extraction joined into one instance, and the nets between the abutted blocks carry floor-plan wire capacitors. doc/layout.rst gives each block's area, twin capacitances, centroid offsets and longest li1 run.

.. list-table:: Drawn blocks (``make layout``, 2026-12-21)
   :header-rows: 1

   * - Block
     - Size
     - Wiring capacitance
     - Row of its own
   * - estrab_input
     - 103.0 um by 65.1 um
     - 965 fF
     - gm_flat_drawn
   * - estrab_fold
     - 45.5 um by 94.6 um
     - 432 fF
     - fold_rout_drawn
   * - estrab_bias
     - 79.6 um by 49.7 um
     - 350 fF
     - bias_lines_drawn
   * - estrab_output
     - 91.7 um by 94.6 um
     - 704 fF
     - output_gm_drawn

.. figure:: estrab_input_layout.png
   :width: 100%

   Drawn input stage, from ``make layout-png``.

.. figure:: estrab_fold_layout.png
   :width: 50%

   Drawn summing stage.

.. figure:: estrab_bias_layout.png
   :width: 70%

   Drawn bias block.

.. figure:: estrab_output_layout.png
   :width: 80%

   Drawn output stage.

The search logic is hardened alone through the kit's OpenROAD flow on sky130hd, read with slang, at the 1 MHz clock with a 5% derate. It is timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, and its routed violations and slack are the flow rows of the table.

.. figure:: estrab_cal_layout.png
   :width: 60%

   Routed search logic, from ``make flow`` and ``make flow-png``.

Known limits
------------

- The input noise at 10 kHz misses the stretch limit of 40 nV/rtHz at typical (input_noise in the table). The row gates nothing. The figure is from ``.noise`` on the buffer as a follower at its pins.
- At ff, 85 C and 1.62 V the open-loop gain at 0.1 V from ground is 64.4 dB, short of the 70 dB of dc_gain, which the sign-off lists as pending. From 0.3 V up it is at least 71.5 dB there. It is also short of 70 dB at 0.1 V at ff, 85 C, 1.98 V and at tt, 85 C at both supply ends.
- At ss, -40 C and 1.62 V the floating class-AB pair has only about 50 mV across it near the top of the output range, and the output devices carry 80 uA at mid-rail (iq_output_spread, pending), so the floating NMOS is not saturated there (class_ab_headroom, pending). The output devices' current still stays within a factor of two of its mid-rail value over the output range (iq_output_range).
- The residual offset holds at the temperature of the last enable. A code found at -40 C leaves 11 of 40 samples above 0.6 mV at 27 C (design review, finding 21), so take EN low and high again after the temperature changes.
- The offset is trimmed at VDD/2 only. At 0.2 V from either rail the residual is larger (offset_after_low and offset_after_high in the table), because each pair has its own offset and the trim corrects their mix at mid-rail.
