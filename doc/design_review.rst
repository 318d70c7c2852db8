Design review
=============

The plan was read against the specification before design work started, and each case below was worked through the plan step by step. Each row gives the failing case, how much it matters, what was changed, and the bench or row that now covers it. The first column gives the finding's number in the Design review of the ESTRAB plan (findings 1 to 13 on the plan, 14 to 20 on the whole circuit at typical), "own" marks a case found while designing, and Z1 to Z3 are the findings of the review of the matched Zener.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pfet_01v8 at L = 0.5 um needs about 1.1 V of VSG at ss, -40 C, so with the lvt pair the Zener voltage and both tails need about 1.9 V and the pairs never conduct together at 1.62 V or 1.71 V.
     - blocks gm rows
     - Every PMOS whose VSG sets headroom is drawn at L = 0.15 um and runs in weak inversion.
     - gm bench at every corner and at 1.62, 1.71 and 1.98 V (rows gm_flat, gm_low_supply)
   * - 2
     - A square-law Zener split leaves Ib/4 in each pair at mid-rail, so mid-rail gm is 20% to 50% low.
     - blocks gm_flat
     - The Zener is set for Ib/2 in each pair at mid-rail in weak inversion.
     - gm bench, gm_flat
   * - 3
     - Floating class-AB control with L = 0.5 um references needs about 2.3 V at ss_cold, so the output stage loses its quiescent current at 1.62 V.
     - blocks gain, bandwidth and swing rows at slow corners
     - Headroom-setting class-AB PMOS at L = 0.15 um in weak inversion, and the NMOS loop sets most of the quiescent current.
     - iq bench, output quiescent current at every corner (project row iq_output_spread, 103 uA to 210 uA in the sign-off run of 2026-12-21); loop and swing rows at ss_cold and ss_hot
   * - own
     - The class-AB references' density cannot set 110 uA in a realistic output device, and VSG(output) + VSG(floating) + the sink do not fit 1.62 V at ss_cold with the planned sizes.
     - blocks output stage at slow corners
     - The stack was budgeted from the simulated currents at ss_cold, 1.62 V. The floating NMOS and its reference are 0.3 um long, because barrier lowering at 0.15 um starved the output, and the output devices' gate capacitance is inside the loop bench.
     - iq bench at every corner (project row iq_output_spread); loop bench
   * - 4
     - Unity-gain bandwidth at ss_hot falls to about 4.7 MHz from 8 MHz at tt once gm flatness, high MIM capacitance and temperature are taken.
     - risks unity_gain_bandwidth
     - Gm of 150 uS with 2.5 pF of compensation, and enough output-stage gm to keep the second pole clear.
     - loop bench at five common modes, every corner
   * - 5
     - A loop bench on the amplifier alone misses the calibration gate and input capacitance inside the follower loop, worth 6 to 18 degrees.
     - risks phase_margin, step_overshoot
     - The loop bench runs the whole buffer in normal mode, broken at the INN pin.
     - loop bench; switch bench (project row switch_on_resistance)
   * - 6
     - With a long PMOS the transmission gate stops conducting between about 0.93 V and 1.27 V at ss_cold, 1.62 V.
     - risks step_overshoot and follower use
     - Gate PMOS at L = 0.15 um, sized for 2 kohm at the weak spot near 1.0 V; step and loop benches include 1.1 V.
     - switch bench (project row switch_on_resistance); step bench
   * - 7
     - At 1.62 V a mid-rail gm dip is both the minimum and the reference, so gm_low_supply reads about 100% however deep the dip.
     - blocks gm_low_supply as a check
     - minimum_pct is taken against the mid-rail gm of a second sweep at 1.8 V in the same deck.
     - gm bench
   * - 8
     - A halved trim MSB still trims about +-10 mV, and an nfet_01v8 pair with an lvt Zener passes gm_low_supply, so neither planted fault is caught.
     - blocks the faults check
     - Trim fault wires the steered output to the opposite folding nodes; pair fault is aimed at gm_flat.
     - faults trim_reversed (calibration_typical), trim_reversed_yield (the model's yield figure on its first four samples at ss_cold, residual_first_samples) and pair_standard_vt (gm_flat) in the sign-off run
   * - 9
     - DONE at cycle 99 leaves under one period against the 100-cycle limit once EN arrives just after an edge.
     - risks cal_cycles
     - Window 0 opens at the first edge that sees EN, DONE rises at cycle 97, and EN is synchronous to the clock.
     - cal bench (cal_cycles); logic bench (logic_bench) checks DONE at cycle 97 on every case
   * - 10
     - Input-referred noise is dominated by the folding sources, so larger input devices alone cannot reach 40 nV/rtHz.
     - minor, stretch row
     - The noise budget goes to large-area, high-Vov folding sources.
     - noise bench (input_noise, stretch)
   * - 11
     - The nominal device's offset is about 0.1 mV, so a reversed or missing half step or a wrong first decision still passes calibration on the nominal device.
     - risks residual_yield
     - The cal bench also runs on three seeded mismatch samples at tt; the startup bench raises EN again with the supply up.
     - cal bench with samples (project row cal_mismatch); startup bench
   * - 12
     - VMID is 0.81 V at 1.62 V, where an nfet_01v8 StrongARM input pair barely conducts at ss_cold.
     - risks cal_residual, cal_cycles
     - StrongARM input pair in nfet_01v8_lvt.
     - cal bench at ss_cold
   * - 13
     - The electronic Zener is a local loop with no bench showing it stable, and trim units steering into the PMOS-side folding nodes have little headroom.
     - risks step_overshoot, trim linearity
     - Zener stability is shown by the rail-to-rail step through both handovers; trim current enters the NMOS-side folding nodes.
     - step bench; trim bench (residual_yield, trim_model_agreement)
   * - own
     - The search needs a settled amplifier 2 us after EN, but the startup row allows 10 us and nothing held 2 us.
     - risks the first decision at slow corners
     - A row of the project's own holds the follower within 5 mV of its input 2 us after EN rises with the supply up.
     - startup bench (project row enable_settle) at every corner
   * - own
     - EN falling in the middle of a calibration was undefined, so a search could carry on from an amplifier that was off and raise DONE with a wrong code.
     - risks a trim at each enable
     - Registered EN low clears DONE, CAL, FOLLOW, STROBE and the search, and every rise restarts at cycle 0 with code 32.
     - logic bench (logic_bench and logic_reset, aborted and repeated enables)

Review of the whole circuit at typical
--------------------------------------

The first whole circuit was then run at the crossings of process, supply, temperature and passives, and read block by block. The calibration held everywhere it was tried, and the signal path did not. The sign-off corners now pair each process with both passive extremes (ss_cold and ff_cold with fast passives, ss_hot and ff_hot with slow passives), and the loop and step rows run at 1.62 V and 1.98 V at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At ff, 85 C, 1.62 V the output PMOS needs only about 0.3 V of VSG, so GP sat at 1.28 V under PMOS folding nodes at 1.33 V to 1.37 V. The PMOS cascodes were in triode and the gain fell to 57.7 dB.
     - blocks dc_gain
     - The output PMOS is narrower (300 um), which raises its VSG by about 0.05 V, and the folding sources and cascodes are twice as wide, so they need 0.13 V and 0.09 V. At ff_hot and 0.2 V common mode the folding source keeps 0.19 V and the cascode 0.18 V.
     - loop bench at every corner and both supply ends (dc_gain)
   * - 15
     - At ss, -40 C, 1.62 V with fast passives the phase margin was 45.4 deg and the rail-to-rail follower step overshot by 26%, because the output stage was starved while the smaller MIM capacitance raised the crossover.
     - blocks phase_margin, step_overshoot
     - More NMOS class-AB reference current (3.5 uA), a narrower output NMOS for less gate capacitance, nulling resistors of about 8 kohm and 1.35 pF a side. The output devices carry 102 uA at ss_cold.
     - loop and step benches at every corner and both supply ends; iq bench (project row iq_output_spread)
   * - 16
     - The unity-gain bandwidth fell to 4.27 MHz at ss, 85 C, 1.98 V and spread over 4.3 MHz to 13.4 MHz across the corners.
     - blocks unity_gain_bandwidth
     - Feeding the output stage moved its pole away from the crossover, which raised the hot corners most. Input tails that rise with temperature were not used, because a delta-VGS current across res_high_po rises only about 1.5% at the hot corners, where the slow passives already raise the resistance. The tails stay fixed, so the spread is narrower but not removed: 6.6 MHz to 12.7 MHz over the five corners and both supply ends in the sign-off run of 2026-12-21, on the extracted input stage.
     - loop bench at every corner and both supply ends (unity_gain_bandwidth)
   * - 17
     - The gm deviation was 21.5% at ff, -40 C, 1.71 V and 21.4% at ss, 85 C, because the mid-rail split moved between corners and each handover dipped where a tail left saturation.
     - blocks gm_flat
     - The Zener devices are copies of the pair devices at the pairs' current density at the mid-rail split, so the split is a ratio of widths. An amplifier holds the Zener PMOS drain at the folding level, where the pair's drains sit, because barrier lowering at 0.15 um would otherwise move the split with common mode.
     - gm bench at every corner (gm_flat, gm_low_supply); gm row of the drawn input stage
   * - 18
     - The noise bench drove the amplifier core directly, so the normal-mode transmission gates were missing from the figure.
     - minor (stretch row)
     - The noise bench runs the whole buffer in normal mode as a follower at its pins.
     - noise bench (input_noise, stretch)
   * - 19
     - The trim DAC file spelt out 225 nearly identical device lines, which no reader checks.
     - style
     - The DAC unit is described once as a subcircuit and instantiated once for each unit, so each unit keeps its own mismatch draw.
     - netlist rule test; cal and trim benches
   * - 20
     - The swing bench's low-rail headroom of a few mV was refused at some crossings as a figure that seems to lack its prefix.
     - minor
     - The swing bench names both headroom figures in its as_printed list.
     - swing bench (swing_high, swing_low)

Review of the matched Zener
---------------------------

The new Zener is a change of architecture, so it was reviewed again against the specification and the plan alone, with device-level benches of the kit's models that stay outside the project.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - Within about 0.2 V to 0.35 V of either rail the Zener current falls under 3 uA, the gm of its sink falls about tenfold, and the drain-hold loop has negative phase margin at every corner (-74 deg at ss_cold, 0.2 V). It settles into a limit cycle of about 0.5 V on ZD, which modulates the input Gm by 4% to 5%.
     - blocks the stability of every feedback loop
     - A standing 6 uA from PB into ZD, and an equal copy into ZX so that the returned current is unchanged. The review bench then gave at least 42 deg at ff_hot, 0 V, and 53 deg to 75 deg at most other points.
     - zener bench (project row zener_hold_ripple) at every corner, 0.1 V to 0.3 V from either rail
   * - Z2
     - The accumulation-mode PMOS capacitor of the hold loop gives 0.3 pF to 0.45 pF at mid-rail and down to 0.12 pF during the oscillation, not the 0.5 pF it was sized for.
     - minor
     - Kept, because the standing current restores the loop's gm and the zener bench shows no sustained ringing with the capacitor as it is.
     - zener bench
   * - Z3
     - With the Zener off, nothing holds ZD, and it floated to -0.13 V at ss_cold, which would forward-bias junctions to the substrate on silicon.
     - minor
     - The standing current holds ZD at 0.2 V to 0.3 V at every corner.
     - zener bench (ZD levels printed in its log)

Review of the signed-off buffer
-------------------------------

The signed-off buffer was read and run again as a tape-out review would, block by block and with held-out runs, and findings 21 to 34 of the Design review of the ESTRAB plan came from it. Findings 21, 24, 30 and 34 belong to the calibration work of the next version (the plan's section "Beyond the specification") and are not changed yet. The figures of the other rows come from ``signoff sim`` and ``signoff run`` of the drawn and extracted blocks on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The trim unit is a fixed 49 nA while the pairs' Gm falls from 208 uS at ss_cold to 155 uS at ss_hot, so a code found cold leaves 11 of 40 samples above 0.6 mV at 27 C.
     - the main figure holds only at the temperature of the last enable
     - Not changed yet: a trim unit that tracks Gm, with its review, is the next version's work.
     - none yet
   * - 22
     - 80 fF more on GP and GN and 40 fF more on AL and BL took the phase margin at ss_cold, 1.62 V from 57.0 deg to 56.0 deg, with the output stage still a schematic.
     - blocks phase_margin once drawn
     - All four leaves of the signal path are drawn and extracted, the nets between them carry floor-plan wire capacitors, and the Miller capacitors were re-centred at 27 um square for 61.6 deg at ss_cold, 1.62 V on the drawn blocks.
     - loop bench on the extracted leaves (phase_margin), output_gm_drawn
   * - 23
     - At ss_cold, 1.62 V the PMOS reference stack leaves VBP at 0.085 V, GP - GN is 45 mV and the floating NMOS is in triode from 0.8 V up.
     - risks phase_margin and iq_output_spread
     - lvt output NMOS and reference, which lower GN by about 0.1 V, and a 0.18 um output PMOS and reference against barrier lowering. GP - GN is now at least 49.5 mV there (150 mV elsewhere), short of the 80 mV row, which stays pending with three recorded attempts. The output current at ss_cold, 1.62 V is 79.9 uA, under the 84.3 uA of iq_output_spread, which also stays pending, because a larger one takes the bandwidth at ss_hot under 5 MHz.
     - iq bench at both supply ends over 0.1 V to VDD - 0.1 V (iq_output_spread, iq_output_range, class_ab_headroom)
   * - 24
     - After the mid-rail trim, 52 of 80 rail points of the tt samples lie above 0.6 mV, and 17 are worse than before trim.
     - the calibration's benefit is lost over much of the input range
     - Not changed yet: the two-point trim mode is the next version's work.
     - none yet
   * - 25
     - The loop bench stopped 0.2 V from each rail.
     - risks dc_gain over the output range
     - The loop bench reads seven common modes from 0.1 V to VDD - 0.1 V. It finds 64.4 dB at 0.1 V at ff_hot, 1.62 V, where the output NMOS is out of saturation. Four sizings were tried without reaching 70 dB, and dc_gain stays pending with its figure.
     - loop bench (dc_gain)
   * - 26
     - The step bench's largest time step of 20 ns set the overshoot.
     - the row measured the simulator
     - The steps run on 2 ns steps and the worst is rerun at 1 ns; the two differ by hundredths of a point.
     - step bench (step_overshoot, step_time_step)
   * - 27
     - The loop bench read only the first unity crossing.
     - risks phase_margin
     - It reads every crossing and takes the worst margin over all of them.
     - loop bench (phase_margin, its crossings figure)
   * - 28
     - The drawn input stage's tracks were sorted by net name: unequal twins, INP coupling 13 fF into NB, 180 um port runs in li1.
     - risks noise, headroom and common-mode coupling
     - Tracks written by hand, twins mirrored about their common net, metal for every run, ports on the facing edges. INP and INN now carry 28.7 fF each, the longest li1 run is 1.05 um, and the cell is half its former area.
     - layout notes (doc/layout.rst), gm_flat_drawn
   * - 29
     - XMZC sat in its own array at another finger width, and INP's fingers lay nearer the edges than INN's.
     - risks gm_flat on silicon, offset
     - XMZC is one 13 um finger at the end of the PMOS tail's array, beside a dummy, and each pair's halves have the same edge distances. XMZC stays 10.3 um off the tail's centroid, since one finger cannot sit at its centre.
     - layout notes, gm_flat_drawn
   * - 30
     - EN is sampled without a synchroniser, and a clock stopped while EN is low leaves DONE high.
     - risks calibration in a real microcontroller
     - Not changed yet: the synchronised enable is the next version's work.
     - none yet
   * - 31
     - Every operating point needs gmin stepping.
     - performance
     - Not removed. The stepping comes from three places at once (the bias block's short enable devices, the switch's gate drivers and the Zener hold loop), and three remedies left it in place. Recorded in the failure log and listed in signoff/pending.
     - none
   * - 32
     - The Zener hold loop within 0.1 V of a rail was in no bench.
     - risks gm and stability at the rails
     - The zener bench steps the input from each rail to 0.3 V inside it, and the ripple stays under 0.2 mV at every corner.
     - zener bench (zener_hold_ripple)
   * - 33
     - With EN low, the output PMOS drove OUT to VDD and the buffer drew about 200 uA.
     - a disabled buffer drives its net
     - VBP, VBN, GP and GN are clamped off, the floating PMOS is 0.2 um long against its leakage, and the Zener hold amplifier's output is clamped. The disabled current is under 0.6 uA at every corner, with OUT left at the load's level.
     - disable bench (disable_current)
   * - 34
     - Sample k is a different draw in the cal, trim and latch decks, and model_code is judged only on the nominal device.
     - model_code shown at midscale only
     - Not changed yet: one draw a sample in every deck is the next version's work.
     - none yet
   * - own
     - The datasheet read OUT as valid at DONE, omitted that the residual holds only at the calibration temperature, and claimed dc_gain met at every crossing.
     - misleads users
     - Datasheet and README corrected.
     - none: no bench reads OUT at DONE
