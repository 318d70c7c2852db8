Input stage layout
==================

The input stage (estrab_input) is drawn by layout/estrab_input.py into build/gds/estrab_input.gds. The finger arrays come from layout/arrays.py, and every track is written for this cell in the script. The cell is 102.3 um wide and 65.1 um tall, with the VDD rail along its top edge and the VSS rail along its bottom edge.

Floor plan
----------

The arrays sit in four rows, and a stack of horizontal met2 tracks runs between each pair of rows. Every source and drain stripe and every guard-ring side is strapped in met1 over its li1 and runs straight out to the tracks of its own stack, where a via joins it to its net. Gate contacts drop through less than 1 um of li1 to a met1 stub that reaches the gate tracks. Tracks that belong to one net in several stacks are joined by vertical met1 trunks, SP, ZG, INP and INN left of the arrays and the others right of them, so li1 is used only on the stripes and for the gate hops.

Arrays drawn flipped have their gates on top. The bias row is flipped, so that its gates face PB and NB under the top rail and its drains face the PMOS pair's stack. The two input pairs face each other across their gate tracks.

========  =========================================================================
Row       Arrays, from the left
========  =========================================================================
Bias      PMOS tail with the Zener source, drain-hold tail, standing current,
          NMOS tail (all flipped)
PMOS      PMOS pair with the Zener PMOS, Zener current sink, drain-hold input
          pair (flipped)
NMOS      NMOS pair with the Zener NMOS (flipped), drain-hold load, Miller
          capacitor (flipped)
Return    Zener current return
========  =========================================================================

Ports
-----

Each port is labelled on met1 on the edge that faces the block it connects to in estrab_amp.

======  ===========  ==========================================
Port    Edge         Shape
======  ===========  ==========================================
INP     left         trunk joining both input track pairs
INN     left         trunk joining both input track pairs
PB      top          stub from the PB track across the VDD rail
NB      top          stub from the NB track across the VDD rail
FNL     right        pad at the end of its track
FNR     right        pad at the end of its track
FPL     right        pad at the end of its track
FPR     right        pad at the end of its track
VDD     top          trunk under the VDD rail
VSS     bottom       trunk under the VSS rail
======  ===========  ==========================================

Twin nets and matching
----------------------

Each twin pair is mirrored about its common net: FNL and FNR lie on either side of an SP track with a ZD track outside each, FPL and FPR on either side of SN with a VSS track outside each, and INP and INN on either side of ZG, once for each pair. Both tracks of a twin pair span exactly the same length. Every strap of an array runs to the farthest track that the array uses, so the straps of each twin cross the same tracks. NB and PB share their stack only with each other and sit between the VDD rail and the bias row, so no signal track runs beside them.

In both input pairs the right half of the array is the left half mirrored with INP and INN exchanged, so the two halves of a pair have the same neighbours and the same distances to the diffusion ends and the well edge. In the left half the unit positions of INP and INN have equal sums, so their centroids also coincide. The Zener devices fill the remaining units of their pair's array, and every array of a matched set has a dummy unit at both ends. XMZC is one 13 um finger at the end of the PMOS tail's array, next to a dummy, at the tail's finger width. Dummy gates are tied to their own stripes in li1.

Figures
-------

The figures come from ``python3 layout/notes.py estrab_input``, which reads the extracted netlist that ``signoff extract signoff/estrab_input.toml estrab_input`` writes, the GDS and the table of gate centres that the layout script writes next to it (build/gds/estrab_input.centroids). The total on a net is the sum of all its extracted capacitances. The largest coupling is to a net other than its twin and the rails. The centroid offset of a set is the largest distance between the width-weighted gate centres of two of its devices. An li1 run is li1 that is not strapped by met1 (met1 over li1 that holds at least two mcons), measured as the longer side of each piece.

The layout before is that of commit 3b6a4a8, drawn by ``make layout``. Its table of gate centres was written by the same script with the present layout/arrays.py, which draws the same shapes and adds only the table. The layout after is the one that the present script draws. Both were extracted and measured on 2026-12-21.

=================  ===============================  ===============================
Twin net           Before: total, largest coupling  After: total, largest coupling
=================  ===============================  ===============================
INP                82.2 fF, 18.76 fF to SP          28.7 fF, 10.34 fF to ZG
INN                65.6 fF, 4.64 fF to SP           28.7 fF, 10.24 fF to ZG
FPL                29.8 fF, 4.94 fF to ZX           25.9 fF, 13.53 fF to SN
FPR                35.2 fF, 16.54 fF to SN          25.9 fF, 13.53 fF to SN
FNL                58.2 fF, 21.99 fF to SP          82.8 fF, 61.78 fF to SP
FNR                66.4 fF, 36.49 fF to SP          82.8 fF, 61.78 fF to SP
=================  ===============================  ===============================

FNL and FNR carry more capacitance than before because the met1 straps of their drain stripes run beside the SP straps over the whole 13.5 um finger. The two are now equal. The folding nodes see the extra 20 fF to 25 fF with little effect on the loop: ``signoff sim signoff/estrab.toml loop --corner ss_cold -j 2`` on 2026-12-21 gave a phase margin of 56.9 deg at 1.62 V and 63.1 deg at 1.98 V on the layout after, against 57.0 deg at worst in the CI run on the layout before.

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
Cell                   192.2 um by 70.9 um    102.3 um by 65.1 um
Area                   13,631 um2             6,664 um2
Longest li1 run        49.49 um               1.05 um
=====================  =====================  ====================

Checks
------

``make layout`` followed by ``signoff run signoff/estrab_input.toml -j 2`` on 2026-12-21 gave SIGNOFF PASS on the layout after: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matching the schematic, 952 fF of extracted wiring capacitance (1139 fF before), gm_flat_drawn at 14.9% at worst (ss_cold, 1.98 V), and the wrong-net fault (tests/faults/layout_wrong_net.patch) failing LVS.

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
-----------------

After ``make layout`` and the extraction, run:

::

    python3 layout/notes.py estrab_input

The script prints the three tables above. For another drawn block, give its twin pairs and matched sets with ``--twins FPL/FPR,FNL/FNR`` and ``--sets "name=XM1,XM2"`` (repeated), or add the block to the table at the top of the script. Its layout script must write the gate-centre table, which layout/arrays.py does on every ``Canvas.write``.
