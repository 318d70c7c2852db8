Layout
======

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
