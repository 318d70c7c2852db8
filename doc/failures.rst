Design failures
===============

Each note gives what failed, its cause, the fix, and the run that showed it. Runs named "development deck" were made with ``signoff sim`` on a scratch configuration during block design and are not part of the repository.

Trim unit length beyond the model bins
--------------------------------------

A trim unit of pfet_01v8 at L = 24 um stopped ngspice with "could not find a valid modelname", because the kit's pfet_01v8 bins end at L = 20.2 um. Each unit is now two devices in series (0.42/20 over 0.42/10). Shown by the DAC development deck at tt on 2026-12-20.

Trim unit matching at the fast corner
-------------------------------------

A single 0.42/20 unit gave sigma(I)/I of 1.75% to 2.10% at ff_cold, against the 2% that the residual budget allows, because its effective overdrive was only about 0.24 V. The stacked unit raises the overdrive and gives 1.0% to 1.4% at every corner. Shown by the DAC development deck with three mismatch samples at ff_cold on 2026-12-20.

Trim DAC idle current at fast and hot
-------------------------------------

With its reference off, the DAC drew 137 nA at ff, 85 C, 1.62 V, because the L = 0.15 um inverters that drive the steering switches leak. The inverters were lengthened to L = 0.5 um, which brings the idle current to 0.19 nA. Shown by the DAC development deck at that crossing on 2026-12-20.

Transmission gate width
-----------------------

Gates of 10 um devices with bodies on the rails measured 42 kohm near 0.95 V at ss, -40 C, 1.62 V, where the plan's device-level estimate was 28 kohm, and 75/150 um gates still gave 3.8 kohm. The normal-mode and follower gates are now 150 um (nfet_01v8_lvt) with 350 um (pfet_01v8), which gives 1.73 kohm there. The price is 0.57 pF to 0.78 pF at INNI, inside the follower loop. Shown by ``signoff sim signoff/estrab.toml switch --corner ss_cold`` on 2026-12-20.

Low-rail gm half the high-rail gm
---------------------------------

With equal tails, gm near the bottom rail (PMOS pair alone) was half of gm near the top rail (NMOS pair alone), because pfet_01v8 at L = 0.15 um reaches a gm/ID of only about 14 in weak inversion against about 24 for the lvt NMOS. The tails are now unequal (14.5 uA NMOS, 26 uA PMOS). Shown by the gm bench at tt on 2026-12-20.

Zener split drifting with common mode
-------------------------------------

A plain diode-stack Zener left gm sloping by about 20% across mid-rail, because drain-induced barrier lowering in the 0.15 um PMOS moves the pair's VSG as its VSD grows with common mode while the Zener's stays fixed. The Zener PMOS now drains into an lvt mirror near the pair's drain level, and its current returns into the NMOS tail through a PMOS mirror. Shown by the gm bench at tt on 2026-12-20.

Folding sinks in triode
-----------------------

The first folded cascode gave 25 dB to 50 dB of gain, because the single-diode cascode bias put the folding nodes near 0.1 V. The cascode bias is now a cascode copy stacked on a triode device, with the NMOS cascodes at L = 2 um. A later version still gave 66 dB at ss_hot and 0.2 V common mode, from too little VDS on the NMOS cascode, which a lower CASN and an output NMOS at L = 0.25 um fixed. Shown by the loop bench at tt and ss_hot on 2026-12-20.

Class-AB stack at slow and cold
-------------------------------

With the plan's stacked references at 0.0005 uA a square, VBP fell to 0.08 V at ss, -40 C, 1.62 V and the output devices carried 45 uA instead of about 110 uA. The output PMOS is now 1000/0.15 at about 0.02 uA a square, the NMOS loop sets most of the quiescent current, and the floating NMOS and its reference are 0.3 um long, because barrier lowering at 0.15 um starved the output at ss_cold. The output devices now carry 72 uA at ss_cold against 117 uA at tt. Shown by the iq bench at ss_cold on 2026-12-20.

PMOS cascodes in triode at slow and hot
---------------------------------------

At ss_hot the output PMOS gate sat high (VSG 0.47 V) and pushed the PMOS cascodes into triode. The folding sources run at about 0.2 V of overdrive instead of 0.25 V, and the cascode bias has a wider triode device. Shown by the loop bench at ss_hot on 2026-12-20.

Nulling resistor too large
--------------------------

About 9 kohm in series with each Miller capacitor raised the bandwidth and cut the phase margin at ss_cold. It is now about 5.5 kohm of res_high_po. Shown by the loop bench at ss_cold on 2026-12-20.

Trim step smaller than planned
------------------------------

The input tails were raised for bandwidth, which raised Gm, so the 38 nA trim unit gave 0.39 mV steps at tt and only about +-12.6 mV of range. The DAC reference was raised to 1.28 uA and the unit devices widened to 0.54 um at the same VSG, which gives 0.50 mV steps at tt, 0.37 mV at ss_cold, 0.61 mV at ss_hot and 0.33 mV at ff_cold. Shown by a development deck that reads the follower offset at codes 0, 32 and 63 at each corner on 2026-12-20.

Latch offset from kick-back
---------------------------

The first StrongARM latch showed a -12 mV systematic offset, because the input pair's gate charge landed unequally on OUT (20 pF) and VMID (about 0.5 pF). Each input now sits behind a filter of about 47 kohm of res_high_po and 0.2 pF of MIM, which brings the nominal offset to -0.01 mV. A NAND latch hung directly on the StrongARM outputs also shifted the threshold by 6.3 mV, because it loads one side more than the other; inverters and a NOR latch fixed it. Shown by the latch development deck at tt on 2026-12-20.

Latch leakage at fast and hot
-----------------------------

At ff, 85 C, 1.62 V the 0.15 um reset PMOS leaked about 30 nA each. They are now 0.25 um long, which brings the decided leakage from 145 nA to 66 nA. Shown by the latch development deck at that crossing on 2026-12-20.

Bench control-language faults
-----------------------------

Three bench faults gave wrong figures before they were found. A parameter written as ``{vdd}`` inside a ``.control`` section is not replaced, so the loop bench swept common modes of 2 V and 4 V; the decks now pass the supply through ``.csparam``. In a ``let`` statement, ``>`` and ``<`` redirect output instead of comparing, so the startup bench read 0 us; the decks use ``gt`` and ``ge``. ``meas`` does not work on a noise analysis, so the noise bench runs one frequency point. Shown by ``signoff sim`` of the loop, startup and noise benches at tt on 2026-12-20.

gm flatness at ss_hot and ff_cold
---------------------------------

The gm deviation over 0 V to VDD stays near 21% at ss_hot and ff_cold, against the 20% of gm_flat, while tt and ss_cold are near 15%. The largest deviation is the dip at the handover near the top rail, where the PMOS tail leaves saturation. Four attempts are recorded. The diode-stack Zener gave about 20% of slope across mid-rail (see above). The mirrored Zener at the first tail currents left the low rail at half the high rail's gm. With unequal tails and the mirrored Zener, sweeping the Zener width moves the two corners in opposite directions (tt and ss_hot want more Zener current, ff_cold wants less), and the best width gives about 21.5%. A fourth attempt swept the Zener PMOS width (442 um to 900 um), the Zener NMOS width (73 um to 216 um) and the return ratio (0.5 to 0.86), including sizes that match the Zener's current densities to the pairs' at the mid-rail split. Matched densities narrow the spread of the mid-rail gm between corners, but every point that brings ss_hot under 20% leaves ff_cold between 21.7% and 31%, and the reverse, so the sizes above were kept. The row stays in ``signoff/pending`` with its figure. The next step is to give the Zener NMOS the pair's drain voltage, because its diode connection leaves it with less drain-induced barrier lowering than the pair. Shown by ``signoff sim signoff/estrab.toml gm --corner ss_hot --at vdd=1.71,1.98`` and the same at ff_cold on 2026-12-20.

Gain at fast and hot, low supply
--------------------------------

At ff_hot (1.62 V) the loop bench gave 57.7 dB at 0.81 V common mode and 65.2 dB at 1.98 V, against 70 dB. The output PMOS needed only 0.34 V of VSG there, and 0.29 V at 0.2 V common mode, where it sees 1.42 V of VSD and barrier lowering cuts its threshold to 0.33 V. The PMOS folding sources kept 0.25 V to 0.29 V of VSD, so the cascodes under GP had 0.04 V to 0.08 V and were in triode. The folding path now needs less and the output PMOS gives more. The folding sources are twice as wide at the same length (overdrive near 0.14 V, vdsat 0.126 V), the cascodes are 160 um wide (vdsat 0.086 V), and the triode device of the cascode bias is 8 um wide, so that the folding nodes sit about 0.19 V below VDD. The output PMOS and its translinear copy are 0.3 times as wide, which raises its VSG by about 0.05 V at every corner. The gain climbed from 57.7 dB through 61.0 dB (cascodes and bias), 69.4 dB (output PMOS) and 70.7 dB (bias) to 71.6 dB (folding sources), and is 72.1 dB at 1.62 V and 73.1 dB at 1.98 V with the later output-stage changes. Shown by ``signoff sim signoff/estrab.toml loop --corner ff_hot -j 2 --at vdd=1.62,1.98`` on 2026-12-20.

Phase margin and overshoot at slow and cold
-------------------------------------------

At ss_cold (1.62 V, fast passives) the phase margin was 45.4 deg and then 44.5 deg after the gain fix, and the 0.2 V to 1.42 V step overshot by 26%. The loop phase fell 22.6 deg below -90 deg at 3 MHz, which places the output pole near 7 MHz, no higher than the crossover. The output stage was starved: at 1.62 V and -40 C the PMOS translinear stack leaves VBP only 0.085 V to 0.13 V, the floating PMOS carries about 2 uA, and the floating NMOS carries the rest of the branch, so the NMOS loop alone set 30 uA (PMOS) and 61 uA (NMOS) in the output devices at 0.5 V output. Doubling the NMOS class-AB reference lifted the margin to 69 deg at that common mode, but the output current at the fast corners bounds that reference (see the trials below). The NMOS reference is now 3.5 uA instead of 2.5 uA, the output NMOS is 250 um instead of 500 um (with its translinear copy halved), the nulling resistors are 30 squares instead of 18, and the Miller capacitors are 26 um square instead of 25 um. The margin is now 60.6 deg at 1.62 V and 66.8 deg at 1.98 V, and the worst overshoot is 14.3%. Shown by ``signoff sim signoff/estrab.toml loop --corner ss_cold -j 2 --at vdd=1.62,1.98`` and the same with the step bench on 2026-12-20.

Bandwidth at hot
----------------

The unity-gain bandwidth was 4.27 MHz at ss_hot, 1.98 V and 4.95 MHz at ff_hot, 1.62 V, against 5 MHz. The same starved output stage held the crossover down: the larger NMOS reference alone raised ss_hot at 1.98 V from 4.18 MHz to 6.40 MHz. With the longer nulling resistors, whose zero falls lower at the slow passives of the hot corners, the least bandwidth is 5.74 MHz (ff_hot, 1.62 V, 0.2 V common mode) and the most 13.6 MHz (ff_cold, 1.98 V). Input tails that rise with temperature were not used. A tail current set by a delta-VGS across res_high_po is 14% lower at the high-resistance corners and 3% lower again from the resistor's temperature coefficient at 85 C, so by the kit's resistor parameters it would rise only about 1.5% at ss_hot and ff_hot while falling about 6% at the cold corners. Shown by ``signoff sim signoff/estrab.toml loop --corner ss_hot -j 2 --at vdd=1.62,1.98`` and the same at ff_hot and ff_cold on 2026-12-20.

Output-stage trials that were reverted
--------------------------------------

Four changes made on the way failed and were undone. A floating PMOS pair of 100 um instead of 300 um, meant to cut the gate-node capacitance, gained 0.3 deg at ss_cold but weakened the PMOS translinear loop, so the output PMOS fell to 141 uA and 0.30 V of VSG at ff_hot and 0.2 V common mode and the gain dropped to 62.3 dB. An output PMOS of 200 um gave 67.2 dB at ff_hot and 55.3 deg at ss_cold, because the cold output current fell to 101 uA. A PMOS class-AB reference of 1.0 uA instead of 1.5 uA lowered the output current at ff_hot to 183 uA but also the gain there to 70.0 dB. An NMOS reference of 4.25 uA put 238 uA in the output devices at ff_cold and ff_hot, against 234 uA, and held the margin at ss_cold near 56 deg, because the crossover rose with the output stage's gm. Nulling resistors of 40 squares cut the margin at ff_cold, 1.98 V to 38.3 deg. Shown by the loop and iq benches with ``signoff sim`` at ss_cold, ff_cold and ff_hot on 2026-12-20.

Latch decisions on a strobed ramp
---------------------------------

The first trim bench read the latch offset from one transient that ramped the OUT-side input by 1 mV for every 200 ns strobe. With the default trapezoidal integration and a 2 ns step, the latch set CMP high at -30 mV and low at +40 mV on the same sample, because the regeneration inside the 2 ns STROBE edge was integrated too coarsely. A run at 0.1 ns gave consistent decisions. The bench now uses Gear integration, a 1 ns step and one strobe from reset for each decision, and finds the threshold by bisection. Shown by a development run of the trim bench script with the sign-off header of ss_cold sample 1 on 2026-12-20.

Operating points in the kit's compatibility mode
------------------------------------------------

Under the compatibility mode that ``signoff`` sets for its ngspice runs (``ngbehavior=hsa``), every point of a DC sweep of the buffer falls back to dynamic gmin stepping, even for a 1 mV step of VMID, so a sweep of all 64 codes took 70 s of one sample's 90 s. Without that mode the same sweep converges from the previous point in about 80 ms a point. Raising itl2 to 500, rshunt, a larger gmin and KLU did not help. The trim bench therefore simulates only the codes that the search tries, which keeps a sample near 19 s. Shown by ``signoff sim signoff/estrab.toml trim --corner ss_cold -j 3 --samples 3`` on 2026-12-20.

Zener drain-hold loop near the rails
------------------------------------

The amplifier that holds the Zener PMOS drain at the folding level broke into a limit cycle of 0.4 V to 0.5 V peak to peak on ZD (0.7 MHz to 3.2 MHz) when the input sat within about 0.3 V of either rail, at every corner. There the Zener current falls under 3 uA, the gm of its sink XMZ1 falls about tenfold, and the Miller capacitor no longer splits the poles. With the Zener off, ZD also floated to -0.13 V at ss_cold. A PMOS from PB now puts a standing 6 uA into ZD and an equal copy into ZX, so that the returned current is unchanged. The ripple on ZD 5 us after a 20 mV follower step fell from 535 mV (ss_cold, 0.2 V input) to below what the bench resolves at every corner, and gm_flat stays at 15.6% or less on the gm bench. Shown by ``signoff sim signoff/estrab.toml zener --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5`` and the same with ``gm loop iq`` on 2026-12-20.

Zener split set by drain voltage
--------------------------------

The four attempts above left the mid-rail split at a different place in each corner. With the common mode swept at 1.71 V, the NMOS pair carried 0.50 of its tail and the PMOS pair 0.59 at mid-rail at ff, -40 C, but 0.33 and 0.46 at ss, 85 C. The cause is the Zener PMOS drain. It sat on the return mirror's diode at 0.56 V, while the pair's drains sit on the folding nodes at 0.21 V (ff, -40 C) to 0.30 V (ss, 85 C). At L = 0.15 um a PMOS carries 3.5 times the current for 0.15 V more drain voltage at ff, -40 C, and 1.3 times at ss, 85 C, so the Zener's share of the PMOS tail followed the corner. The Zener NMOS was diode-connected at a different current density from the pair, which added its own drift.

The Zener was redrawn so that the split is a ratio of widths. The Zener NMOS is a copy of one pair device, fed a fixed 3.4 uA from PB, which is its pair's current density at the split. The Zener PMOS has the pair's length and density at the split, and a small amplifier holds its drain at the mean of FNL and FNR. Its current returns into the NMOS tail through mirrors of 5 to 9 units, the ratio of the two tails. With one Zener device at a fixed current, the Zener voltage moves with only one logarithm, which makes both handovers shallower than a Zener of two diodes would. On the extracted input stage the gm deviation is now 12.0% at tt, 15.1% at ss_cold, 10.4% at ss_hot, 11.3% at ff_cold and 14.2% at ff_hot, at the worse of 1.71 V and 1.98 V, and the least gm at 1.62 V is 84.3% of the mid-rail gm at 1.8 V (ff_hot). Shown by ``signoff sim signoff/estrab_input.toml gm --corner CORNER --at vdd=1.62,1.71,1.98`` at every corner on 2026-12-20. With IBIAS at 7 uA and 13 uA instead of 10 uA, the worst deviation is 16.2% (ss_cold, 13 uA, 1.98 V), shown by a development copy of the gm bench on the extracted input stage at every corner on the same day.

Zener drain amplifier ringing
-----------------------------

The first version of the amplifier that holds the Zener PMOS drain rang near 2 MHz for microseconds after a 0.1 V common-mode step at tt and ss_cold, because its output and the Zener drain are both high-impedance nodes. A 0.5 pF Miller capacitor (a PMOS in accumulation) between them settles it within 0.3 us at every corner. The loop still broke into a limit cycle after a common-mode step to 0.2 V at tt, ss_cold and ff_cold, where the Zener current falls under 3 uA and XMZ1 loses its gm. A standing 6 uA into ZD, with the same current into ZX so that the returned current is unchanged, settles it at both rails. Shown by a development transient of the input stage on its folding stage at every corner on 2026-12-20.

Reference amplifier in the gm bench
-----------------------------------

The gm bench now holds GP, GN and the mirror branch at the levels of an estrab_amp follower at VDD/2 in the same deck. Swept by ``dc``, every point went through gmin stepping and one corner took over six minutes. The bench now takes the reference levels from an operating point and sweeps the common mode with a 200 us transient ramp, which gives the same figures within 0.1% in 30 s. The levels differ from the fixed ones the bench used to hold (GP 0.6 V below VDD, GN at 0.6 V, 0.5 V across the mirror branch). At ff_hot, 1.71 V, for example, the reference puts GP 0.35 V below VDD and 0.76 V across the mirror branch. Shown by ``signoff sim signoff/estrab.toml gm --corner tt --at vdd=1.71`` on 2026-12-20.

Phase margin with fast transistors and slow passives
----------------------------------------------------

The crossing runs found 33.8 deg of phase margin at ff, -40 C, 1.98 V with slow passives and the input at 0.2 V, against 55 deg, where the five sign-off corners gave at least 58.6 deg. The 30-square nulling resistors, at their high corner, put the left-half-plane zero near 10 MHz, under the crossover of the fast and cold amplifier, so the loop gain flattened and crossed unity again at 49 MHz. The resistors are now 24 squares. The margin there is 85.3 deg at 1.62 V and 87.5 deg at 1.98 V, the least over the five corners is 58.4 deg (ss_cold, 1.62 V) and the least bandwidth 6.09 MHz (ff_hot, 1.62 V). Shown by ``make crossings`` and by ``signoff sim crossings/estrab_crossings.toml loop --corner ff_cold_slow_passives,ss_cold,ff_hot,ss_hot -j 5`` on 2026-12-21.

Tail fingers in another model bin
---------------------------------

The first drawn input stage gave 28.1% gm deviation at tt, 1.98 V, on the extracted netlist against 15.8% on the schematic. The tails had been drawn as 4 um fingers, while the bias references in estrab_bias are single 20 um and 40 um devices. The kit's models change bin at W = 7 um and shift the threshold with 1/W, so the tails carried about 10% more than their schematic and the rails rose against mid-rail. Every tail and bias copy is now drawn with fingers of at least 7 um (9 um NMOS, 13 um and 13.6 um PMOS), which gives 12.0% at tt, 1.71 V. Shown by ``signoff sim signoff/estrab_input.toml gm --corner tt --at vdd=1.71,1.98`` on 2026-12-20.

Loop figures after the input stage change
-----------------------------------------

With the redrawn input stage the mid-rail gm no longer sags, so the crossover rises where the pairs share their tails. The least unity-gain bandwidth is now 5.50 MHz (ff_hot, 1.62 V), against 4.27 MHz before, and the unity_gain_bandwidth row is met at every corner. On the first output stage and compensation the phase margin fell from 45.4 deg to 41.0 deg at ss_cold, 1.62 V, and the follower step overshoot rose from 26.0% to 28.6% there. Shown by ``signoff sim signoff/estrab.toml loop --corner CORNER --at vdd=1.62,1.98`` at every corner and ``signoff sim signoff/estrab.toml step --corner ss_cold --at vdd=1.62``, with the extracted input stage and the first output stage, on 2026-12-20. With the output stage and compensation described above (gain at fast and hot, phase margin at slow and cold) and the 24-square nulling resistors, the same benches give at least 58.4 deg and at most 13.1% overshoot at every corner.

Trim bench time on the extracted input stage
--------------------------------------------

With the drawn input stage in the sign-off configuration, a trim sample took about 75 s at ss_cold instead of 28 s on the schematic, because the extracted block has a device for each finger and every operating point of the buffer goes through gmin stepping. The latch offset alone took 34 s, because each of its six transients began with an operating point of the whole buffer. The latch is now read in a deck of its own within the same sample (its inputs are bench sources, so nothing else in the trim deck touches it), which takes 2 s, and a sample takes about 45 s. The first CI run on a clean clone was stopped after 31 minutes, in its planted faults, for this reason. Shown by ``signoff sim signoff/estrab.toml trim --corner ss_cold --samples 2 -j 2`` with and without ``--schematic`` on 2026-12-21.

Latch offset at fast and cold
-----------------------------

The model bench read the latch offset of the nominal device as 9 mV at tt, 5 mV at ss_cold, 3 mV at ss_hot and 1 mV at ff_hot, but 89.5 mV at ff_cold, outside the +-64 mV that the trim bench's bisection covers. The latch was not at fault. Single strobes at ff_cold with the bench's 1 ns time step decided against the sign of the input at random within about +-10 mV, and with 100 ps to 500 ps steps they still did, because the latch regenerates in tens of ps there and the transient stepped over it. With steps of 50 ps or less, under both gear and trapezoidal integration, the threshold lies between -1.5 mV and +1.5 mV. The latch transients of the trim and model benches are now held to 20 ps steps and strobe at 20 ns instead of 120 ns to pay for it, and the model bench bisects over the trim bench's +-64 mV again. The calibration transient was not affected in its result, because the open-loop window puts hundreds of mV between OUT and VMID before every strobe. Shown by single strobes of the latch deck at ff_cold with 1 ns, 500 ps, 200 ps, 100 ps, 50 ps, 20 ps and 10 ps steps, and by ``signoff sim signoff/estrab.toml model --corner ff_cold``, on 2026-12-21.

Calibration transient in the model bench
----------------------------------------

The model bench first refused its calibration transient at ss_cold, because ngspice warned that dynamic gmin stepping had failed on the way to the first operating point, although true gmin stepping then converged and the transient ended on code 32 in 97.5 cycles. The bench now lets that one warning pass, and still refuses the run when the later steppings fail or the operating point falls back to a transient. Shown by ``signoff sim signoff/estrab.toml model --corner ss_cold`` on 2026-12-21.

Trim steps and sample time
--------------------------

The trim bench now measures each sample's six bit steps with CAL high, from code 0 and each bit alone, in one DC sweep of an index that the deck maps to the codes 0, 1, 2, 4, 8, 16 and 32. Every point of that sweep goes through gmin stepping, because a bit jumps the output by up to 10 mV, and the sweep costs as much as seven operating points: 7.5 s against 7.3 s unloaded. A sweep of all 64 codes, whose 1-step moves mostly converge directly, took 12 s, and a sweep of codes 15 to 32 10.7 s. Raising gminfactor to 100 or 1000, itl2 to 200, and noopiter gave no gain. The window transient with a 100 ns step in place of 20 ns gives the same gain (1016 to 1054.5 on the same three samples) in about 1.5 s less. A sample therefore takes about as long as before (42 s before and 49 s after with other runs on the machine, about 21 s unloaded), against the 25 s aimed at. Shown by ``signoff sim signoff/estrab.toml trim --corner ss_cold --samples 3 -j 3`` before and after the change, and by development runs of the trim deck at ss_cold sample 1, on 2026-12-21.

Operating points through gmin stepping
--------------------------------------

Every operating point of the buffer goes through dynamic gmin stepping under signoff's ngspice settings, even for a 0.1 mV move of the common mode from a converged point, and a trim sample spends about 2.3 s on each of its 13 operating points. The same holds for the bias block alone on bench sources (592 Newton iterations for four points 10 nA apart), while a single diode-connected device converges directly in 24. Taking the enable inverter's NMOS or the NB clamp out of the bias block brings the same sweep down to 140 or 52 iterations, and neither rshunt, gmin, abstol, vntol, reltol, itl2 nor pivtol changes the count, so the cause lies in how the Newton loop treats that corner of the circuit and was not found. The KLU solver halved the time of each operating point, but its gmin and source stepping failed at tt and ff_cold where the sparse solver's converge, and a sample that moved to the sparse solver after such a failure took longer than before, so KLU is not used. Shown by development runs of the trim deck and of the bias block at ss_cold sample 1 and by ``signoff sim signoff/estrab.toml trim --corner tt,ff_cold --samples 2`` on 2026-12-21.

CI time and the trim fault
--------------------------

The first CI run with the model, logic and flow benches took 32 min 56 s (1976 s) on a clean clone with 8 cores: 1069 s of sign-off rows and 803 s of planted faults. ``signoff`` runs the four faults of signoff/estrab.toml side by side on two cores each, so the reversed trim DAC aimed at residual_yield reran its forty samples two at a time and set the whole fault phase. That fault is now aimed at a project row of the same model figure on the first four samples at ss_cold, which every sample must meet, and the latch transients end at 55 ns instead of 200 ns. Shown by ``CI=true bash .ci/run`` on a clean clone of commit 2288959 on 2026-12-21.


Nulling resistor width outside the kit's cells
----------------------------------------------

The nulling resistors are res_high_po at w = 1 um, a width that the kit's Magic generator refuses, because it draws res_high_po only at the characterised widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um. The kit's scalable model takes any width, so the layout script draws the resistor itself. Drawn at 1 um by 24 um, it passes both DRC decks, extracts as sky130_fd_pr__res_high_po w=1 l=24 and measures 8.18 kohm at tt. If you move to a characterised width, draw 1.41 um by 34.3 um for the same 8.18 kohm. Magic then extracts sky130_fd_pr__res_high_po_1p41 l=34.3 with no w, which LVS matches against sky130_fd_pr__res_high_po w=1.41 l=34.3 in the schematic, and the simulation reaches the same model through the kit's wrapper. Shown by ``signoff run`` of a scratch configuration holding one resistor and one MIM, at tt, ss_hot and ff_cold on 2026-12-21.

Latch-up distance in the PMOS cascode array
-------------------------------------------

The first drawn summing stage failed Magic's LU.3 rule (P-diffusion within 15 um of an n-tap) at the centre of the PMOS cascode array, which the kit's KLayout deck does not check. The guard ring was contacted only along its sides and under the risers of VDD stripes, and the cascode array has no VDD stripe inside, so its centre lay about 16.5 um from a contacted tap. The top and bottom sides of every ring are now contacted across each break in the diffusion. Shown by ``signoff run signoff/estrab_fold.toml --only drc,lvs -j 2`` on 2026-12-21.

Unequal twin capacitance in the summing stage
---------------------------------------------

The first drawn summing stage gave FPL 43.3 fF of wiring against 38.5 fF on FPR, and FNL 21.8 fF against 19.9 fF on FNR. The cascode groups were ordered ABBAABBA with each group on its own diffusion, so the A device was split into more groups and got one more source stripe than B. The supply column of the left channel also sat beside the FPL column, and the VDD rail lay 0.54 um from the FPL track. The PMOS cascodes are now ordered ABBABAAB, every NMOS cascode unit has its own diffusion, the supply column sits between the twin columns, and the rails are 1.2 um from the tracks. The twins now differ by 1.7% (FPL, FPR) and 3.5% (FNL, FNR). Shown by ``signoff extract signoff/estrab_fold.toml estrab_fold`` before and after the change on 2026-12-21.

Bias block supply column on a port column
-----------------------------------------

The first drawn bias block failed LVS with VSS and ENB shorted, because the cell's width was set 1.5 um past the last port column and the right-hand VSS column landed 0.2 um from the ENB column on met2. The cell now ends 2.3 um past the last port column. Shown by ``signoff run signoff/estrab_bias.toml --only drc,lvs -j 2`` on 2026-12-21.

Bias block straps on short fingers
----------------------------------

The li1 risers of the clamps, of XM1 and XM2, and of the rings of the shorter arrays climbed up to 13.5 um over empty ground to reach the tracks above the row's tallest array. The first met1 straps over that stretch failed both DRC decks (li.5, licon.1), because the lower mcon sat inside the stripe's contacts and cut the li1 short of the top licon, and then LVS, because the upper end of the strap had no mcon and left those stripes open. The lower mcon now sits 0.1 um above the diffusion, and each end of a strap has its own mcon. The longest li1 hop is now 5.4 um. Shown by ``signoff run signoff/estrab_bias.toml --only drc,lvs -j 2`` on 2026-12-21.

Open Zener NMOS drains in the redrawn input stage
-------------------------------------------------

The first layout with hand-written tracks failed LVS with ten nfet_01v8_lvt groups against seven and with ZG and SN split, and both DRC decks reported li.5. Dummy and diode gates were tied to the stripe above them in li1 and not dropped to a gate track, so the Zener NMOS units at the ends of the NMOS array were joined only to their own drain stripes, and the two in the middle, whose gate contact lies under a source stripe, had drain stripes that reached no ZG track. The li1 of the stripes stopped 0.02 um past the ring contacts, and the gate ties 0.04 um past the poly contacts, against 0.08 um. A tied gate now also drops to its gate track when the stack has one, the NMOS array's drain stack has a ZG track, and the li1 runs 0.1 um past the ring and 0.09 um past the poly contact. Shown by ``signoff run signoff/estrab_input.toml --only drc,lvs -j 2`` on 2026-12-21.

Ring contacts under the output straps
-------------------------------------

The first drawn output stage failed li.5 in both DRC decks at the top of the XMOP and XMON arrays. Their stripes are carried on met1 straps instead of li1 hops to a track, so the li1 of each supply stripe ended at the ring's outer edge, 0.02 um past the ring contact that the finger-array module places under every stripe of the ring's net, against the 0.08 um that li1 must extend past a licon. The li1 of those stripes now runs 0.05 um past the ring. The same run found the via2 array of the OUT band drawn a second time over the via2 array of the OUT strap, which KLayout reports as oversized and too closely spaced vias. Shown by ``signoff run signoff/estrab_output.toml --only drc,lvs -j 2`` on 2026-12-21.

Output stage ports on the NMOS tracks
-------------------------------------

The first placement of the output stage put the NMOS row's VSS track 0.5 um from the GN port at 31.7 um, so the port's met1 stub met it on its way to the GN column, which the layout script refuses before it writes the GDS. The NMOS row is now raised until its GN track lies at the port's height, and its BL track four levels above lies at the BL port's 34.1 um. Shown by ``python3 layout/estrab_output.py`` on 2026-12-21.

Output current at the rails set by barrier lowering
---------------------------------------------------

With the output near ground at ff, -40 C, 1.98 V the follower's output devices carried 407 uA without load current against 185 uA at VDD/2, and 516 uA once the output NMOS was made lvt. The output PMOS at 0.15 um then sees 1.8 V of VSD, and barrier lowering makes it much stronger than its diode-connected copy XMR1 at the same VSG, so the floating PMOS takes the whole branch current and the NMOS loop starves its floating NMOS. The output PMOS and XMR1 are now 0.18 um long (360 um wide), which holds the current between 96 uA and 246 uA over 0.1 V to 1.88 V at that corner. Shown by a development deck that sweeps the follower over the output range with the load returned to the input level, on 2026-12-21.

Floating pair starved at slow and cold
--------------------------------------

At ss, -40 C, 1.62 V the PMOS reference stack (XMR1 over XMR2) leaves VBP under 0.1 V, so the floating PMOS carries tens of nA, and GP - GN fell to 45 mV at mid-rail and 7 mV at 1.5 V, which leaves the floating NMOS in triode. Three changes were tried, each on the same sweep: an lvt output NMOS and lvt XMR3, which lower GN by about 0.1 V, gave at least 71 mV but let the current at the rails run away at ff, -40 C (first note above); the output PMOS and XMR1 at 0.2 um gave 32 mV; at 0.18 um they gave 44 mV, and with the floating PMOS at 0.2 um (next note) 42 mV on the schematic. On the four extracted blocks the least GP - GN over the output range is 49.5 mV at ss_cold, 1.62 V against the 80 mV (four thermal voltages at -40 C) of the class_ab_headroom row, and at least 150 mV at every other corner and supply. It stays in signoff/pending. The NMOS loop still holds the output current there between 43 uA and 119 uA. Shown by ``signoff sim signoff/estrab.toml iq --corner ss_cold --at vdd=1.62`` on 2026-12-21.

Output stage driven while disabled
----------------------------------

With EN low, GP and GN sat near 0.1 V and the output PMOS drove OUT to VDD, because VBN was left floating high and the floating NMOS joined GP to GN against the two 1 um gate clamps. VBP and VBN are now clamped off as well (XMD3, XMD4). The disable bench then read 4.6 uA at ff, 85 C, 1.62 V before any enable and 10.9 uA at 1.98 V after a disable: the 0.15 um floating PMOS holds the whole supply with VSG = 0 and leaked 8.4 uA. It and its copies are now 0.2 um long (1.6 nA). A further 1.0 uA at every corner flowed through the Zener return mirror after a disable, because the hold amplifier's output ZM kept its level once its tail was off. The input stage now clamps ZM through XMZD on a new ENB port. Shown by ``signoff sim signoff/estrab.toml disable`` at every corner on 2026-12-21.

Gain at 0.1 V from ground, fast and hot
---------------------------------------

The loop bench reaches 0.1 V from each rail, and at ff, 85 C, 1.62 V the follower's loop gain at 0.1 V is 64.4 dB against the 70 dB of dc_gain (71.5 dB at 0.3 V, 80 dB at mid-rail). At 0.1 V the output NMOS sinks about 170 uA with 0.1 V of VDS, about three thermal voltages at 85 C, so it is not saturated. Three changes were tried on the schematic: the output NMOS at 400 um gave 63.3 dB, the NMOS cascodes at 80/4 gave 65.6 dB, the folding sinks at 40/6 gave 65.1 dB, and the output NMOS at 350/0.35 gave 60.8 dB. The row stays in signoff/pending with the figure. Shown by ``signoff sim signoff/estrab.toml loop --corner ff_hot --at vdd=1.62`` on 2026-12-21.

Operating points through gmin stepping
--------------------------------------

Every operating point of the buffer goes through dynamic gmin stepping, and every point of the trim bench's DC sweeps as well (28 in one trim sample's log, which takes 76 s on a loaded machine: 17 s to read the offset at three common modes, 44 s for the seven-point bit sweep). Direct Newton iteration fails from a zero start in three places: the L = 0.15 um enable inverter of the bias block driving its L = 0.15 um clamp (a bench of those four devices and the reference diode needs gmin stepping, and converges directly with either at 0.5 um), the switch block's gate drivers (FT, HT, HB), and the Zener hold loop with the folding nodes (ZS, ZQ, SN, TRIMP, TRIMN). Three remedies were tried: the bias block's enable devices and the switch and latch logic at 0.5 um removed none of the stepping in the whole buffer; a .nodeset on the five hold-loop nodes and the three gate-driver nodes at their exact operating point let one operating point converge directly in 71 iterations, but from any other code or common mode, or on the next sweep point, the stepping returned; and breaking the hold loop with a fixed ZM only cut the iterations from 1219 to 718. The cause is therefore not one node, and the stepping stays, listed in signoff/pending. A trim sample's CPU time is unchanged. Shown by development decks on the trim bench's netlist at tt, sample 1, on 2026-12-21.

Step overshoot set by the time step
-----------------------------------

The step bench's largest time step of 20 ns read 13.7% at ss, -40 C, 1.62 V, where 4 ns, 2 ns and 1 ns steps read 14.8%, 14.4% and 14.3%. The steps now run as one sequence with 2 ns steps and one operating point, and the worst segment is rerun at 1 ns, so that the bench shows its own convergence (0.04 points there). Shown by ``signoff sim signoff/estrab.toml step --corner ss_cold --at vdd=1.62`` with each largest step on 2026-12-21.

Zener drain settling read as ripple at VDD
------------------------------------------

Run to the rails, the zener bench read 12.5 mV of ripple at ss, -40 C with the input at VDD. The waveform is a monotonic settling of ZD over about 10 us, because the Zener PMOS is nearly off there, not a limit cycle. The last level is now held 13.5 us before its 1 us window, and the worst reading is 0.18 mV (tt). Shown by ``signoff sim signoff/estrab.toml zener`` at every corner on 2026-12-21.

Summing stage output resistance at GN on the lvt output NMOS
------------------------------------------------------------

The summing stage's own row, fold_rout_drawn, read 2.35 Mohm at GN at ff, 85 C against its 5 Mohm, where the drawn block had given 8.12 Mohm before the output stage changed. The bench holds GP and GN at the levels of a reference follower in the same deck, and with the lvt output NMOS that level of GN is 0.456 V instead of about 0.53 V, so the NMOS cascode XM6 works with 75 mV less VDS. Three changes were tried on the schematic at that corner: the NMOS cascodes at 80/4 gave 2.63 Mohm, a CASN diode of 20 um (a lower CASN) gave 2.86 Mohm, and the cascodes at 80/2 gave 2.18 Mohm, against 2.61 Mohm unchanged. The row stays in signoff/pending with its figure. GP and GN are joined through the floating pair, so the stage keeps about 2.4 Mohm, and the buffer's gain at mid-rail at that corner is 80 dB. Shown by ``signoff sim signoff/estrab_fold.toml rout --corner ff_hot --schematic`` on copies of each change, on 2026-12-21.

Output current at ss_cold against bandwidth at ss_hot
-----------------------------------------------------

On the four extracted blocks the output devices carry 79.9 uA at VDD/2 at ss, -40 C, 1.62 V, under the 84.3 uA of iq_output_spread (89.7 uA with the output stage as a schematic). The NMOS class-AB reference XMR3 sets that current, and a narrower one raises it, but it also lowers the follower's first unity crossing at ss, 85 C, 1.98 V with the output at VDD - 0.1 V, where the output stage sources the load. Three widths were tried: 9 um gave 88.0 uA and 4.65 MHz, 9.5 um gave 83.7 uA and 4.99 MHz, and 9.7 um gave 82.2 uA and 5.10 MHz, against 5 MHz of unity_gain_bandwidth. No width meets both, so XMR3 stays at 10 um (5.26 MHz), and iq_output_spread stays in signoff/pending with its figure. Shown by ``signoff sim signoff/estrab.toml loop --corner ss_hot --at vdd=1.98`` and ``signoff sim signoff/estrab.toml iq --corner ss_cold --at vdd=1.62`` on copies with each width, on 2026-12-21.
