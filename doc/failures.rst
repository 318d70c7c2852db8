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

Tail fingers in another model bin
---------------------------------

The first drawn input stage gave 28.1% gm deviation at tt, 1.98 V, on the extracted netlist against 15.8% on the schematic. The tails had been drawn as 4 um fingers, while the bias references in estrab_bias are single 20 um and 40 um devices. The kit's models change bin at W = 7 um and shift the threshold with 1/W, so the tails carried about 10% more than their schematic and the rails rose against mid-rail. Every tail and bias copy is now drawn with fingers of at least 7 um (9 um NMOS, 13 um and 13.6 um PMOS), which gives 12.0% at tt, 1.71 V. Shown by ``signoff sim signoff/estrab_input.toml gm --corner tt --at vdd=1.71,1.98`` on 2026-12-20.

Loop figures after the input stage change
-----------------------------------------

With the redrawn input stage the mid-rail gm no longer sags, so the crossover rises where the pairs share their tails. The least unity-gain bandwidth is now 5.50 MHz (ff_hot, 1.62 V), against 4.27 MHz before, and the unity_gain_bandwidth row is met at every corner. The phase margin fell from 45.4 deg to 41.0 deg at ss_cold, 1.62 V, and the follower step overshoot rose from 26.0% to 28.6% there, so both rows stay unmet and the compensation has to follow. The DC gain at ff_hot, 1.62 V, is 58.7 dB against 57.7 dB. Shown by ``signoff sim signoff/estrab.toml loop --corner CORNER --at vdd=1.62,1.98`` at every corner and ``signoff sim signoff/estrab.toml step --corner ss_cold --at vdd=1.62``, with the extracted input stage, on 2026-12-20.
