Layout
======

Input stage
-----------

The input stage (estrab_input) is drawn by layout/estrab_input.py into build/gds/estrab_input.gds. The finger arrays come from layout/arrays.py, and every track is written for this cell in the script. The cell is 103.0 um wide and 65.1 um tall, with the VDD rail along its top edge and the VSS rail along its bottom edge.

Floor plan
~~~~~~~~~~

The arrays sit in four rows, and a stack of horizontal met2 tracks runs between each pair of rows. Every source and drain stripe and every guard-ring side is strapped in met1 over its li1 and runs straight out to the tracks of its own stack, where a via joins it to its net. Gate contacts drop through less than 1 um of li1 to a met1 stub that reaches the gate tracks. Tracks that belong to one net in several stacks are joined by vertical met1 trunks, SP, ZG, INP and INN left of the arrays and the others right of them, so li1 is used only on the stripes and for the gate hops.

Arrays drawn flipped have their gates on top. The bias row is flipped, so that its gates face PB and NB under the top rail and its drains face the PMOS pair's stack. The two input pairs face each other across their gate tracks.

The ZM clamp (XMZD) is a single 1 um by 0.5 um finger in its own VSS guard ring, 1 um right of the drain-hold load. It is a standard-threshold device, so it is kept outside the load's lvtn. Its drain strap lands on the ZM track that already joins the load to the Miller capacitor. Its gate drops to an ENB track in the stack below the NMOS row, on the level that ZG uses further left, and that track runs right, below the Miller capacitor, to the ENB trunk. The ENB trunk lies between the VSS and VDD trunks and rises to the top edge, so ENB crosses no INP or INN track and has a supply trunk on each side.

========  =========================================================================
Row       Arrays, from the left
========  =========================================================================
Bias      PMOS tail with the Zener source, drain-hold tail, standing current,
          NMOS tail (all flipped)
PMOS      PMOS pair with the Zener PMOS, Zener current sink, drain-hold input
          pair (flipped)
NMOS      NMOS pair with the Zener NMOS (flipped), drain-hold load, ZM clamp,
          Miller capacitor (flipped)
Return    Zener current return
========  =========================================================================

Ports
~~~~~

Each port is labelled on met1 on the edge that faces the block it connects to in estrab_amp.

======  ===========  ==========================================
Port    Edge         Shape
======  ===========  ==========================================
INP     left         trunk joining both input track pairs
INN     left         trunk joining both input track pairs
PB      top          stub from the PB track across the VDD rail
NB      top          stub from the NB track across the VDD rail
ENB     top          stub from the ENB trunk across the VDD rail,
                     2.0 um from the right edge
FNL     right        pad at the end of its track
FNR     right        pad at the end of its track
FPL     right        pad at the end of its track
FPR     right        pad at the end of its track
VDD     top          trunk under the VDD rail
VSS     bottom       trunk under the VSS rail
======  ===========  ==========================================

Twin nets and matching
~~~~~~~~~~~~~~~~~~~~~~

Each twin pair is mirrored about its common net: FNL and FNR lie on either side of an SP track with a ZD track outside each, FPL and FPR on either side of SN with a VSS track outside each, and INP and INN on either side of ZG, once for each pair. Both tracks of a twin pair span exactly the same length. Every strap of an array runs to the farthest track that the array uses, so the straps of each twin cross the same tracks. NB and PB share their stack only with each other and with ENB's pad at the right end, beyond the last bias array, and sit between the VDD rail and the bias row, so no signal track runs beside them.

In both input pairs the right half of the array is the left half mirrored with INP and INN exchanged, so the two halves of a pair have the same neighbours and the same distances to the diffusion ends and the well edge. In the left half the unit positions of INP and INN have equal sums, so their centroids also coincide. The Zener devices fill the remaining units of their pair's array, and every array of a matched set has a dummy unit at both ends. XMZC is one 13 um finger at the end of the PMOS tail's array, next to a dummy, at the tail's finger width. Dummy gates are tied to their own stripes in li1.

Figures
~~~~~~~

The figures come from ``python3 layout/notes.py estrab_input``, which reads the extracted netlist that ``signoff extract signoff/estrab_input.toml estrab_input`` writes, the GDS and the table of gate centres that the layout script writes next to it (build/gds/estrab_input.centroids). The total on a net is the sum of all its extracted capacitances. The largest coupling is to a net other than its twin and the rails. The centroid offset of a set is the largest distance between the width-weighted gate centres of two of its devices. An li1 run is li1 that is not strapped by met1 (met1 over li1 that holds at least two mcons), measured as the longer side of each piece.

The layout before is that of commit 3b6a4a8, drawn by ``make layout``. Its table of gate centres was written by the same script with the present layout/arrays.py, which draws the same shapes and adds only the table. The layout after is the one that the present script draws, with the ZM clamp and the ENB port. Both were extracted and measured on 2026-12-21, the layout after by ``signoff extract signoff/estrab_input.toml estrab_input`` and ``python3 layout/notes.py estrab_input``.

=================  ===============================  ===============================
Twin net           Before: total, largest coupling  After: total, largest coupling
=================  ===============================  ===============================
INP                82.2 fF, 18.76 fF to SP          28.7 fF, 10.34 fF to ZG
INN                65.6 fF, 4.64 fF to SP           28.7 fF, 10.24 fF to ZG
FPL                29.8 fF, 4.94 fF to ZX           26.1 fF, 13.53 fF to SN
FPR                35.2 fF, 16.54 fF to SN          26.0 fF, 13.53 fF to SN
FNL                58.2 fF, 21.99 fF to SP          82.9 fF, 61.78 fF to SP
FNR                66.4 fF, 36.49 fF to SP          82.9 fF, 61.78 fF to SP
=================  ===============================  ===============================

FNL and FNR carry more capacitance than before because the met1 straps of their drain stripes run beside the SP straps over the whole 13.5 um finger. The two are now equal. The folding nodes see the extra 20 fF to 25 fF with little effect on the loop: ``signoff sim signoff/estrab.toml loop --corner ss_cold -j 2`` on 2026-12-21 gave a phase margin of 56.9 deg at 1.62 V and 63.1 deg at 1.98 V on the layout after, before the ZM clamp was added, against 57.0 deg at worst in the CI run on the layout before.

==========================  ==============  ======================  =====================
Matched set                 Devices         Centroid offset before  Centroid offset after
==========================  ==============  ======================  =====================
NMOS pair                   XMN1 XMN2       0                       0
NMOS pair and Zener NMOS    XMN1 XMN2 XMZN  0                       0
PMOS pair                   XMP1 XMP2       0                       0
PMOS pair and Zener PMOS    XMP1 XMP2 XMZP  0                       0
PMOS tail and Zener source  XMTP XMZC       14.18 um                10.31 um
drain-hold input pair       XMQ1 XMQ2       0                       0
drain-hold load             XML1 XML2       0                       0
standing current            XMF1 XMF2       0                       0
Zener current sink          XMZ1 XMZ2       0                       0
Zener current return        XMZ3 XMZ4       0.71 um                 0.71 um
==========================  ==============  ======================  =====================

In the layout before, the input pairs already had zero centroid offset, but INP's fingers lay nearer the diffusion ends and the well edge than INN's, which the offset does not show. Measured from the gate-centre table and the n-well of each GDS, the PMOS pair's nearest INP finger was 2.92 um from the well edge at both ends and its nearest INN finger 4.68 um. After, INP's nearest finger is 2.92 um from the left edge and INN's 2.92 um from the right edge, and each is 5.56 um from the other edge.

=====================  =====================  ====================
Figure                 Before                 After
=====================  =====================  ====================
Cell                   192.2 um by 70.9 um    103.0 um by 65.1 um
Area                   13,631 um2             6,710 um2
Longest li1 run        49.49 um               1.05 um
=====================  =====================  ====================

Checks
~~~~~~

``make layout`` followed by ``signoff run signoff/estrab_input.toml -j 2`` on 2026-12-21 gave SIGNOFF PASS on the layout after: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matching the schematic (23 devices and 11 ports), 965 fF of extracted wiring capacitance (1139 fF before), gm_flat_drawn at 14.9% at worst (ss_cold, 1.98 V), and the wrong-net fault (tests/faults/layout_wrong_net.patch) failing LVS.

The standard-threshold pair fault of the buffer's configuration (tests/faults/pair_standard_vt.patch) draws the NMOS pair without lvtn and the Zener NMOS in an lvt array beside it. On a patched copy its layout passes DRC and LVS, and ``signoff sim signoff/estrab.toml gm --corner tt -j 2`` on 2026-12-21 gave gm_flat 151.4% (1.98 V), so the row still fails on it.

XMZC was 13.6 um wide in its own array before, and is now one finger of 13 um, 1/8 of the tail, so the Zener NMOS is fed 3.25 uA instead of 3.4 uA. The gm rows of the buffer's configuration still hold on the extracted block. Each figure below is the worst of the row's supplies at that corner, from ``signoff sim signoff/estrab.toml gm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` on 2026-12-21.

=======  =================================  ===================================
Corner   gm_flat, at most 20%               gm_low_supply, at least 60%
=======  =================================  ===================================
tt       11.6% (1.71 V)                     86.5%
ss_cold  14.9% (1.98 V)                     84.8%
ss_hot   10.0% (1.71 V)                     88.3%
ff_cold  10.8% (1.98 V)                     87.3%
ff_hot   13.8% (1.71 V)                     84.7%
=======  =================================  ===================================

Running the notes
~~~~~~~~~~~~~~~~~

After ``make layout`` and the extraction, run:

::

    python3 layout/notes.py estrab_input

The script prints the three tables above. For another drawn block, give its twin pairs and matched sets with ``--twins FPL/FPR,FNL/FNR`` and ``--sets "name=XM1,XM2"`` (repeated), or add the block to the table at the top of the script. Its layout script must write the gate-centre table, which layout/arrays.py does on every ``Canvas.write``.

Summing stage
-------------

The folded cascode summing stage is drawn by layout/estrab_fold.py into build/gds/estrab_fold.gds when you run ``make layout``. The cell is 45.5 um wide and 94.6 um tall (4304 um2, ``signoff run signoff/estrab_fold.toml -j 2`` on 2026-12-21). Four arrays are stacked from VDD down to VSS: the folding sources, the PMOS cascodes, the NMOS cascodes and the folding sinks. Each array sits in its own guard ring, and one n-well covers both PMOS arrays. The source and drain tracks of an array run on met1 above it and its gate track below it, and met2 columns join the rows, so li1 is used only along the contacted stripes and ring sides and for hops of at most 3.8 um between them and the metal (measured on build/gds/estrab_fold.gds with klayout.db on 2026-12-21). The longest li1 shape is a 27.3 um ring side, with licons along its whole length.

.. figure:: estrab_fold_layout.png

   The summing stage, drawn by ``python3 layout/plot_layout.py estrab_fold``.

Every finger is at least 10 um wide, so that it stays in the kit's W >= 7 um model bin, like the schematic device. The PMOS and NMOS cascode pairs share no source or drain, so each group of fingers sits on its own diffusion. The cascode orders give both devices of a pair the same groups, so FPL and FPR (and FNL and FNR) get the same number of stripes. Dummies with gate, source and drain on the ring's supply close every array, and LVS drops them.

.. list-table:: Matched sets
   :header-rows: 1

   * - Devices
     - Fingers
     - Arrangement
   * - XM1, XM2 (folding sources)
     - 4 of 24 um by 2.2 um each
     - ABBA in two-finger units around a shared VDD source
   * - XM3, XM4 (PMOS cascodes)
     - 8 of 20 um by 1 um each
     - ABBABAAB in two-finger units, groups on separate diffusions, mirror symmetric with A and B swapped
   * - XM5, XM6 (NMOS cascodes)
     - 4 of 10 um by 2 um each
     - ABBA in two-finger units, each on its own diffusion
   * - XM7, XM8 (folding sinks)
     - 2 of 10 um by 3 um each
     - AB around a shared VSS source, mirror symmetric

The sinks are one unit each, because a common-centroid pair of 20 um devices would need 5 um fingers, which fall into another model bin.

The twin tracks of each row are placed on either side of their common net's track, and the left channel carries the supply column between the two twin columns. The table gives the total wiring capacitance of each twin net in build/extracted/estrab_fold.spice after ``signoff extract signoff/estrab_fold.toml estrab_fold`` on 2026-12-21. BL carries more than GN because it also runs down to the gate track of the sinks.

.. list-table:: Extracted capacitance of the twin nets
   :header-rows: 1

   * - Net
     - Capacitance
     - Twin
     - Capacitance
   * - FPL
     - 41.7 fF
     - FPR
     - 41.0 fF
   * - FNL
     - 21.9 fF
     - FNR
     - 21.2 fF
   * - AL
     - 17.7 fF
     - GP
     - 17.2 fF
   * - BL
     - 21.7 fF
     - GN
     - 8.9 fF

The whole cell carries 432 fF of wiring capacitance. The ports are labelled on met1 at the edges that face their blocks in the amplifier's floor plan. Heights are measured from the cell's bottom edge.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Edge
     - Position
   * - PF, CASP, CASN
     - top
     - 22.4 um, 23.1 um and 23.8 um from the left edge
   * - VDD
     - top
     - met1 rail, 93.1 um
   * - FPL, FPR
     - left
     - 90.7 um, 89.5 um
   * - FNL, FNR
     - left
     - 33.5 um, 32.3 um
   * - AL, GP
     - right
     - 61.0 um, 58.6 um
   * - BL, GN
     - right
     - 34.1 um, 31.7 um
   * - VSS
     - bottom
     - met1 rail, 0.5 um

The cell passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS matches its schematic. Its configuration, signoff/estrab_fold.toml, has one row, fold_rout_drawn, which reads the output resistance at GP and GN on the extracted cell, biased by the bias block's schematic and fed by the input stage's schematic at VDD/2. GP, GN and the mirror branch are held at the levels of a reference follower in the same deck. The row requires at least 5 Mohm at each output, because GP and GN are joined through the floating class-AB pair and the stage then keeps at least 2.5 Mohm, which gives 50 dB with the 150 uS of the input stage at its weakest corner. The figures below come from the same sign-off run, which ended in SIGNOFF PASS.

.. list-table:: fold_rout_drawn
   :header-rows: 1

   * - Corner
     - At GP
     - At GN
   * - tt
     - 59.3 Mohm
     - 12.1 Mohm
   * - ss_cold
     - 70.9 Mohm
     - 16.2 Mohm
   * - ss_hot
     - 56.5 Mohm
     - 14.1 Mohm
   * - ff_cold
     - 55.7 Mohm
     - 7.40 Mohm
   * - ff_hot
     - 29.8 Mohm
     - 8.12 Mohm

Bias block
----------

The bias block is drawn by layout/estrab_bias.py into build/gds/estrab_bias.gds when you run ``make layout``. The cell is 79.6 um wide and 49.7 um tall (3958 um2, ``signoff run signoff/estrab_bias.toml -j 2`` on 2026-12-21). It sits over the summing stage with the summing stage's left edge 25.6 um from its own left edge, so the input stage lies to the left of that line and the output stage begins 71.1 um from the left edge. The PMOS arrays form the upper row under the VDD rail and share one n-well, and the NMOS arrays form the lower row over the VSS rail. Every array has its own guard ring, contacted across each break in its diffusion.

.. figure:: estrab_bias_layout.png

   The bias block, drawn by ``python3 layout/plot_layout.py estrab_bias``.

The mirror fingers and the bias diodes are 10 um or 12 um wide, in the kit's W >= 7 um model bin like the schematic's single devices. XM11, XM12 and XM13 are single fingers at their own width. The sizes of XM11, XM12, the enable inverter and the enable clamps are named at the top of the script, so a change in the schematic is a one-line change there. Fingers of different width sit on separate diffusions in one array.

.. list-table:: Matched sets
   :header-rows: 1

   * - Devices
     - Fingers
     - Arrangement
   * - XM0 (A), XM4 (B), XM6 (C), XM8 (E), XM11 (F), XM13 (G), the NB mirror
     - A and B 2 of 10 um each, C and E 1 of 10 um each, F 1 of 3 um, G 1 of 2.56 um, all 2 um long
     - D G AB CE BA F D, with A and B in common centroid and C and E on either side of the centre
   * - XM3 (A), XM12 (B), the PB pair
     - A 4 of 10 um, B 1 of 14 um, 2 um long
     - D AA B AA D, with B at the centroid of A
   * - XM5 (A), XM9 (B), the PF pair
     - 2 of 12 um each, 2.2 um long
     - D AB BA D, around shared VDD sources
   * - XM7A, XM7, the PMOS cascode bias stack
     - XM7A 1 of 8 um by 2.2 um, XM7 2 of 10 um by 1 um
     - D XM7A, XM7 XM7 around CASP, D
   * - XM10, XM10A, the NMOS cascode bias stack
     - XM10 1 of 11.8 um by 2 um, XM10A 1 of 1.5 um by 4.5 um
     - D XM10, XM10A D

The clamps XM14 to XM17 sit at the end of the array of the line that they hold, outside its dummies. XM1 and XM2 have a small array of their own beside the mirror, and the enable inverter's devices close the two stack arrays. The drains of XM0 are tied to their own gate contacts under the diffusion, so IBIAS has no track above the mirror.

The source and drain tracks of a row run on met1 above it and its gate tracks below it. Nets whose tracks do not overlap share a level, and a supply track lies between any two bias lines that overlap on neighbouring levels. met2 columns join the rows and carry each line to its port. The summing stage's three lines come down 2.1 um apart with a supply column between each two and meet their ports by met1 jogs under the VSS rail, and a supply column also runs between the IREFP and IREFN columns. Stripes of fingers shorter than the row's tallest are strapped on met1 up to the height of the tallest fingers. li1 is used along the contacted stripes and ring sides and for hops of at most 5.4 um between them and the metal, and the longest li1 shape is an 18.5 um ring side with licons along its whole length (measured on build/gds/estrab_bias.gds with klayout.db on 2026-12-21).

The table gives the total wiring capacitance of each line in build/extracted/estrab_bias.spice after ``signoff extract signoff/estrab_bias.toml estrab_bias`` on 2026-12-21. The whole cell carries 350 fF of wiring capacitance. The largest coupling between two bias lines is 4.6 fF between IBIAS and NB, which are joined by XM1 while EN is high. The next is 1.5 fF between NB and PB, most of it along the mirror's PB stripes beside the NB gates.

.. list-table:: Extracted capacitance of the lines
   :header-rows: 1

   * - Line
     - Capacitance
   * - NB
     - 20.6 fF
   * - PB
     - 25.4 fF
   * - PF
     - 28.0 fF
   * - CASP
     - 23.4 fF
   * - CASN
     - 21.6 fF
   * - IREFP
     - 9.3 fF
   * - IREFN
     - 16.5 fF
   * - ITRIM
     - 4.9 fF
   * - IBIAS
     - 16.2 fF
   * - EN
     - 32.0 fF
   * - ENB
     - 27.5 fF

Every port is labelled on a met1 stub at the edge that faces its block. Positions are measured from the cell's left edge.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Edge
     - Position
   * - IBIAS, ITRIM, EN
     - top
     - 4.6 um, 12.6 um, 76.6 um
   * - NB, PB
     - bottom, over the input stage
     - 6.6 um, 24.9 um
   * - PF, CASP, CASN
     - bottom, over the summing stage
     - 48.0 um, 48.7 um, 49.4 um (22.4 um, 23.1 um and 23.8 um from the summing stage's left edge)
   * - IREFP (VBP), IREFN (VBN), EN, ENB
     - bottom, over the output stage
     - 72.4 um, 74.5 um, 76.6 um, 77.3 um
   * - VDD
     - top
     - met1 rail, 48.3 um from the bottom edge
   * - VSS
     - bottom
     - met1 rail, 1.5 um from the bottom edge

The cell passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS matches its schematic. The extracted netlist holds 40 transistor instances, one a finger, dummies included. The configuration signoff/estrab_bias.toml has one row, bias_lines_drawn, which loads each line of the extracted block with a copy of the device that it biases in the amplifier, drawn in the same fingers as the drawn input and summing stages, and prints the deviation of each of the six currents from its design value (PB 26 uA, PF 20 uA, NB 18 uA, IREFP 1.5 uA, IREFN 3.5 uA, ITRIM 1.28 uA). The PMOS tail copy's drain is held 0.3 V below VDD, the folding source copy's 0.2 V below VDD and the NMOS tail copy's 0.5 V above VSS, and the reference lines feed diode-connected loads. The row judges the worst of the four lines drawn from wide mirror devices (PB, PF, NB, IREFN) against 12%, so that one missing finger of the eight-finger PMOS tail (12.5%) or of the four-finger folding source (25%) fails it. The narrow XM11 and XM13 fall into a lower model bin than the 20 um diode, so IREFP and ITRIM run 9% to 26% under their width ratios on the schematic as well. Those two lines are printed, kept out of the row and listed in signoff/pending. The figures below come from ``signoff run signoff/estrab_bias.toml --only pex,spec`` on 2026-12-21, with the output stage's present reference diodes as the IREFP and IREFN loads (IREFP moves by less than 1 point against the earlier loads).

.. list-table:: bias_lines_drawn, deviation from design
   :header-rows: 1

   * - Corner
     - PB
     - PF
     - NB
     - IREFP
     - IREFN
     - ITRIM
   * - tt
     - 3.0%
     - 5.2%
     - 1.5%
     - 13.1%
     - 1.6%
     - 17.0%
   * - ss_cold
     - 7.2%
     - 9.2%
     - 2.5%
     - 20.9%
     - 6.2%
     - 25.7%
   * - ss_hot
     - 3.4%
     - 5.5%
     - 1.3%
     - 15.2%
     - 2.1%
     - 18.6%
   * - ff_cold
     - 2.8%
     - 5.3%
     - 1.9%
     - 10.4%
     - 1.4%
     - 15.5%
   * - ff_hot
     - 3.3%
     - 5.7%
     - 0.8%
     - 8.8%
     - 2.0%
     - 12.8%

At tt the drawn block gives 25.2 uA on the PB line against 26.6 uA from the schematic (``signoff sim signoff/estrab_bias.toml lines --corner tt`` with and without ``--schematic`` on 2026-12-21), because XM3 is drawn as 10 um fingers against the 13 um fingers of the drawn PMOS tail. The benches of signoff/estrab.toml still simulate the bias block's schematic.

Output stage
------------

The output stage is drawn by layout/estrab_output.py into build/gds/estrab_output.gds when you run ``make layout``. The cell is 91.7 um wide and 94.6 um tall (8671 um2, ``signoff run signoff/estrab_output.toml`` on 2026-12-21, with the Miller capacitors at 27 um square), as tall as the summing stage, so the bias block lies along both top edges. Three rows are stacked between the VSS rail at the bottom and the VDD rail at the top: the NMOS arrays, a small row with the enable clamps, and the PMOS arrays. The Miller capacitors and the nulling resistors take the right-hand part of the cell. The sizes that the schematic may still change (XMR1, XMR3, XMON, the MIM's w and l, the resistor's w and l) are named at the top of the script, and the finger widths follow from them.

.. figure:: estrab_output_layout.png

   The output stage, drawn by ``python3 layout/plot_layout.py estrab_output``.

Every finger is at least 7 um wide, in the kit's W >= 7 um model bin, except XMR1 (one finger of 4.9 um, as in the schematic) and the 1 um clamps. The extracted netlist holds 88 device instances: 84 transistor fingers, dummies included, two MIM capacitors and two resistors.

.. list-table:: Matched sets
   :header-rows: 1

   * - Devices
     - Fingers
     - Arrangement
   * - XMFPL, XMFP (floating PMOS pair and its copy)
     - 10 of 30 um by 0.2 um each, and a dummy at each end
     - two arrays mirrored about the line between them, each in its own n-well on its source (AL, GP), the dummies on the well's net
   * - XMR2 (PMOS reference on XMFP)
     - 8 of 28.1 um by 0.2 um
     - its own n-well on XP, beside XMFP
   * - XMR1, XMOP (PMOS reference and output device)
     - XMR1 1 of 4.9 um, XMOP 12 of 30 um, both 0.18 um long
     - one VDD well, XMR1 at the end beside a VDD dummy of XMOP
   * - XMFN (A), XMFNL (B), XMR4 (R) (floating NMOS pair, its copy and their reference)
     - A 4 and B 8 of 20 um by 0.3 um, R 2 of 7.7 um by 0.3 um
     - D BBA R ABB D in two-finger units, each unit on its own diffusion, mirrored about XMR4
   * - XMR3, XMON (NMOS reference and output device)
     - XMR3 1 of 10 um, XMON 12 of 20.8 um, both 0.25 um long
     - one array, XMR3 at the end beside a VSS dummy of XMON

The source and drain tracks of a row run on met1 above it and its gate tracks below it, with each twin pair placed on either side of the supply track: BL, GN, VDD or VSS, GP, AL in the PMOS row and AL, GN, VSS, GP, BL in the NMOS row, where GN and BL sit at their port heights. met2 columns at the left edge carry every net between the rows, with the VSS column between the GP and GN columns. The output devices do not use tracks. Each stripe of XMOP and XMON carries a met1 strap with mcons along its length, and via arrays join the straps to two met2 buses over each array, one for OUT and one for the supply. The supply buses run straight into the rails, which are 2 um of met1 and met2 with via arrays, and the OUT buses meet a 3 um wide met2 and met3 strap beside the arrays. A met3 band from that strap runs between the two MIM bottom plates to the OUT port, and it is the line about which XCP and XCN, and XRP and XRN, are mirrored. Each top plate leaves on met4 to the far head of its resistor, and the near heads join GP below the PMOS row and GN above the NMOS row through short met2 columns.

li1 is used along the contacted stripes and ring sides and for hops of at most 5.0 um between them and the metal, and stripes of fingers shorter than their row's tallest are strapped on met1. The longest li1 shape is 36.3 um, a 30 um stripe of XMFPL with the hop to its AL track (measured on build/gds/estrab_output.gds with klayout.db on 2026-12-21).

The table gives the total wiring capacitance of each net in build/extracted/estrab_output.spice after ``signoff extract signoff/estrab_output.toml estrab_output`` on 2026-12-21. The whole cell carries 704 fF of wiring capacitance. GP carries more than GN because it runs the length of the XMOP gate track and out to XRP, and AL and BL each include 31 fF of coupling between the interleaved 30 um stripes of XMFPL. CP and CN each include 65 fF to OUT from the top plate's met4 over the bottom plate, which adds to the Miller capacitance. OUT carries 298 fF, of which 130 fF is the coupling to CP and CN.

.. list-table:: Extracted capacitance of the twin nets
   :header-rows: 1

   * - Net
     - Capacitance
     - Twin
     - Capacitance
   * - GP
     - 104.4 fF
     - GN
     - 79.5 fF
   * - AL
     - 84.1 fF
     - BL
     - 58.2 fF
   * - CP
     - 69.2 fF
     - CN
     - 69.2 fF
   * - OUT
     - 297.7 fF
     -
     -

Every port is labelled on met1 at the edge that faces its block in the amplifier's floor plan. Heights are measured from the cell's bottom edge and positions from its left edge.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Edge
     - Position
   * - VBP, VBN, EN, ENB
     - top
     - 1.3 um, 3.4 um, 5.5 um, 6.2 um (72.4 um, 74.5 um, 76.6 um and 77.3 um from the bias block's left edge)
   * - VDD
     - top
     - met1 rail, 92.7 um
   * - AL, GP
     - left
     - 61.0 um, 58.6 um
   * - BL, GN
     - left
     - 34.1 um, 31.7 um
   * - OUT
     - right
     - 43.1 um
   * - VSS
     - bottom
     - met1 rail, 1.0 um

The cell passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS matches its schematic. Its configuration, signoff/estrab_output.toml, has one row, output_gm_drawn, which reads the transconductance of the extracted stage. The stage is biased by the bias block's schematic, and its mirror branch is fed by the summing stage and the input stage at VDD/2. GP and GN are held at the levels of a reference follower at VDD/2 in the same deck, OUT is held at VDD/2 through a zero-volt ammeter, and the bench reads the current into OUT for a common AC step of GP and GN. It also prints the current from the stage's own supply less the 1.5 uA of the PMOS reference stack, which is the output devices' quiescent current. The row requires at least 2.8 mS, which keeps the output pole near twice the crossover at about 110 uA. The figures below come from the same sign-off run, which ended in SIGNOFF PASS.

.. list-table:: output_gm_drawn
   :header-rows: 1

   * - Corner
     - gm
     - Quiescent current
   * - tt
     - 5.14 mS
     - 135 uA
   * - ss_cold
     - 4.26 mS
     - 88 uA
   * - ss_hot
     - 4.09 mS
     - 124 uA
   * - ff_cold
     - 7.08 mS
     - 151 uA
   * - ff_hot
     - 5.09 mS
     - 156 uA

With the output stage's layout named in signoff/estrab.toml, the loop bench at 1.62 V gives the figures below (``signoff sim signoff/estrab.toml loop --corner ss_cold --at vdd=1.62`` and the same at ff_hot, on 2026-12-21). Each is the worst over the bench's common modes. The same runs with the output stage's schematic, which no longer carries wire estimates, gave 57.3 deg at ss_cold and the same 65.4 dB at ff_hot, so the gain at ff_hot and 0.1 V common mode, under the 70 dB of dc_gain, does not come from the drawn output stage.

.. list-table:: Loop figures with the extracted output stage, 1.62 V
   :header-rows: 1

   * - Corner
     - DC gain
     - Unity-gain bandwidth
     - Phase margin
   * - ss_cold
     - 81.1 dB (0.1 V)
     - 6.68 MHz (0.3 V)
     - 58.2 deg (0.81 V)
   * - ff_hot
     - 65.5 dB (0.1 V)
     - 6.26 MHz (0.3 V)
     - 88.4 deg (0.81 V)

Centroids of the other blocks
-----------------------------

The tables give the distance between the gate centroids of each matched set's devices, from ``python3 layout/notes.py CELL`` after ``make layout`` and ``signoff extract`` on 2026-12-21. The folding sinks are one two-finger unit each (a common-centroid pair would need fingers in another model bin), the NB mirror spans the bias block's whole NMOS row with its narrow XM11 and XM13 at the ends, and each reference of the output stage sits at the end of its output device's array, so those sets are side by side rather than common-centroid.

.. rubric:: estrab_fold

===============  =======  ====================
Matched set      Devices  Centroid offset (um)
===============  =======  ====================
folding sources  XM1 XM2  0.000
PMOS cascodes    XM3 XM4  0.000
NMOS cascodes    XM5 XM6  0.000
folding sinks    XM7 XM8  6.580
===============  =======  ====================

.. rubric:: estrab_bias

==================================  =========================  ====================
Matched set                         Devices                    Centroid offset (um)
==================================  =========================  ====================
reference diode and NMOS tail line  XM0 XM4                    0.000
NB mirror                           XM0 XM4 XM6 XM8 XM11 XM13  21.191
PB pair                             XM3 XM12                   2.000
PF pair                             XM5 XM9                    0.000
==================================  =========================  ====================

.. rubric:: estrab_output

==============================  ==========  ====================
Matched set                     Devices     Centroid offset (um)
==============================  ==========  ====================
floating PMOS and its copy      XMFP XMFPL  9.550
floating NMOS and its copy      XMFN XMFNL  0.000
PMOS reference and output PMOS  XMR1 XMOP   13.442
NMOS reference and output NMOS  XMR3 XMON   7.609
==============================  ==========  ====================
