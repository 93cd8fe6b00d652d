global16
========

``global16`` is the global 16:1 tree of ``rstring8``, levels 4 to 7 of the body-free tree that the switch study chose (doc/switch_study.rst). It holds eight ``mux2_sorted`` pairs on level 4, four on level 5, two ``mux2_sorted_lp25`` on level 6 and one ``mux2_sorted_half`` on level 7, one leaf a pair. Each pair's nfets sit in a p-well hole of their own on A0, cut in one deep n-well at VDD that all 15 pairs share, and its pfets in an n-well of their own on A1. ``make layout`` builds it with ``ladder::tree`` (``designs/global16/build.tcl``), and ``netlist/global16.spice`` is typed out by ``netlist/global16.tcl`` from the three pair subcircuits in ``leaf/leaf.spice``.

Sorted pairs
------------

``sortedLeaf`` in ``leaf/switch.tcl`` paints the three leaves, and ``leaf/paint.tcl`` runs it with the other leaves. A sorted pair is one column, like the row pair of ``tree16``: the pfets at the bottom, the nfets 6.05 um above them, the gate heads facing outwards and staggered by 0.5 um, li from each head to its select row. Every finger is 2 um, as in the study's leaf model, so the kit's models take the same width bin.

.. list-table:: Sorted pairs
   :header-rows: 1

   * - leaf
     - nfets (n/p um, pfet L)
     - fingers a gate (n, p)
     - pitch
     - p-well hole
     - n-well
     - study's hole and n-well
     - levels
   * - ``mux2_sorted``
     - 4/8, 0.18
     - 2, 4
     - 6.24 um
     - 3.29 x 2.68 um
     - 4.97 x 2.36 um
     - 3.85 x 2.68, 5.53 x 2.36 um
     - 4, 5
   * - ``mux2_sorted_lp25``
     - 4/8, 0.25
     - 2, 4
     - 6.80 um
     - 3.29 x 2.68 um
     - 5.53 x 2.36 um
     - 3.85 x 2.68, 6.09 x 2.36 um
     - 6
   * - ``mux2_sorted_half``
     - 2/4, 0.18
     - 1, 2
     - 4.36 um
     - 2.41 x 2.68 um
     - 3.09 x 2.36 um
     - 2.97 x 2.68, 3.65 x 2.36 um
     - 7

Each kind of device is one diffusion strip with Y at both ends and in the middle, and the two gates' fingers either side of the middle (Y A0 Y A0 Y A1 Y A1 Y for four fingers a gate, A0 Y A1 for one). The study's model drew each device apart, with its inputs on the outer stripes, so the drawn wells are narrower than the model's by one diffusion spacing and a stripe or two. A metal 1 comb on the heads' side joins the Y stripes. On the other side, bars join the A0 stripes and the A1 stripes, the A1 bar takes in the n-well tap right of the pfets, and the A0 bar under the nfets the p-well tap left of them. A0, Y and A1 then run up the gap on metal 1 lines at the nfet stripes nearest the middle, where the tree's metal 2 tracks take them.

Two more taps sit in every leaf. An n-tap on VDD stands in the n-well web right of the hole, which ties the deep n-well beside every pair. A substrate tap on VSS stands in the 4.5 um between the pfets' n-well and the deep n-well, at the leaf's left edge, with a metal 1 line over the whole height of the tracks. Both are leaf ports, so the leaf's ports are A0, A1, Y, S, S_B, VDD and VSS.

The n-wells of neighbouring leaves stand 1.27 um apart (nwell.2a), half of it in each leaf, and the holes at least 1.95 um apart, over the 0.84 um that the n-well web needs. A deep n-well for each pair instead would set the pitch to the hole, 1.03 um of deep n-well each side of it and the 6.3 um between deep n-wells (dnwell.3), 11.65 um for ``mux2_sorted`` against its 6.24 um, so the holes share one deep n-well, as the iso trial cells of ``bench/study/iso_trial.tcl`` did.

The tree
--------

``ladder::tree`` places sorted leaves as it places row leaves, with these differences. It cuts each leaf's own hole out of the n-well over the shared deep n-well, rather than one hole for the tree, and leaves the pfets' n-wells to the leaves. VSS takes a metal 2 track across the tree to every leaf's substrate tap and is a pin at the left edge, like the inputs, and no VSS bar is drawn under the leaves. A margin of 1.00 um on the west (more if the first leaf's hole asks for it) holds the ring's VDD tap clear of the first leaf's VSS line. A tree of row and sorted leaves, or of a leaf of another kind, is refused.

.. list-table:: global16 ports
   :header-rows: 1

   * - port
     - use
   * - Y0 to Y15
     - inputs, the outputs of the 16 local trees
   * - OUT
     - the DAC's output
   * - S4, S4_B to S7, S7_B
     - selects of levels 4 to 7 (gate 1, A1 to Y, is on while S is high)
   * - VDD
     - the deep n-well and its ring
   * - VSS
     - the substrate taps

``global16`` is 93.84 um x 13.87 um (1302 um2 by signoff), with 18 of the 25 metal 2 tracks in use. The deep n-well is 92.93 um x 4.74 um. The study's area model priced the global tree at 1355 um2. Its placement beside the decoder column and the 16 local trees is part of ``rstring8`` and is not drawn yet.

Each sorted leaf is also built alone in its own deep n-well, as ``pair_mux2_sorted`` (7.24 um x 13.87 um), ``pair_mux2_sorted_lp25`` (7.80 um) and ``pair_mux2_sorted_half`` (5.37 um), by ``designs/pair/build.tcl`` with the leaf in ``PAIR_LEAF``. These cells are what the gate tables of the drawn leaves are run on, and sign-off checks them with the others.

Sign-off
--------

``signoff run signoff/rstring8.toml --only drc,lvs,pex`` at commit 74916d9 passes all four new cells.

.. list-table:: Sign-off of the new cells
   :header-rows: 1

   * - cell
     - drc
     - lvs (devices, ports)
     - pex (wiring)
     - area
   * - ``global16``
     - no violation
     - 174, 27
     - 437.0 fF, 1562 resistors
     - 1302 um2
   * - ``pair_mux2_sorted``
     - no violation
     - 12, 7
     - 26.25 fF, 113 resistors
     - 100.45 um2
   * - ``pair_mux2_sorted_lp25``
     - no violation
     - 12, 7
     - 26.96 fF, 130 resistors
     - 108.22 um2
   * - ``pair_mux2_sorted_half``
     - no violation
     - 6, 7
     - 19.45 fF, 57 resistors
     - 74.58 um2

The first build of ``pair_mux2_sorted_half`` failed drc (nwell.6 in the kit's deck and Magic), because the tree's fixed west margin left the narrow leaf's hole 1.015 um inside the deep n-well. The margin now grows with the first leaf's hole (``tree-sorted-narrow-first`` in tests/magic/tree_test.tcl).

The fault ``sorted_pwell_open`` (tests/faults/sorted_pwell_open.patch) removes the metal that joins each pair's p-well tap to A0. lvs of ``global16`` catches it, with a floating body under every pair's nfets.

Gate tables of the drawn pairs
------------------------------

We ran the study's gate tables on their extracted netlists and held them against the study's model leaves of the same specs at ss_cold and ff_hot. Every figure agrees within 20 % except the capacitance of Y, which is 28 to 50 % higher in every pair.

Method
~~~~~~

* ``signoff extract signoff/rstring8.toml pair_mux2_sorted pair_mux2_sorted_lp25 pair_mux2_sorted_half`` writes the flat netlists with R and C to ``build/extracted`` (113, 130 and 57 resistors, 84, 84 and 81 capacitors).
* ``python3 -m ladder_study.gates --netlist FILE --spec SPEC`` runs the study's deck with the extracted pair in place of the model leaf and nothing else changed. The netlist must hold exactly one ``.subckt``, named ``pair_LEAF`` for the drawn leaf of the spec, with the ports A0 A1 Y S S_B VDD VSS in this order. Every node must belong to a port, and the fingers' widths, lengths and bodies must match the spec. Anything else stops the run with the file and line.
* The tables of an extracted pair go to ``build/study/extracted`` by default and can never be written to ``build/study/tables`` or ``doc/study/gates.csv``.
* The study's own tables for the three specs were rerun into ``build/gates/study``. Their summary matches ``doc/study/gates.csv`` in every field.
* ``python3 -m ladder_study.pairs`` takes from both sets of tables the peak on-resistance of each side on the levels that the choice builds from the leaf (4 and 5, 6, and 7), the worst off current on those levels and the worst terminal capacitances over bias, and writes ``doc/study/sorted_extracted.csv``. A figure counts as a finding when the extracted one is more than 1.2 times the study's. A lower figure is never a finding.

Wells
~~~~~

Magic extracts each well at its area only, at 0.12 fF/um2 (``sky130A.tech``), and with no junction or perimeter. In the extracted netlists A0 holds the p-well hole's area to VDD and A1 the n-well's to VSS, plus 0.2 and 0.6 fF of wiring to the same nets.

.. list-table:: Drawn wells and what Magic gives for them
   :header-rows: 1

   * - pair
     - p-well hole (um)
     - A0 to VDD, extracted (fF)
     - hole at 0.12 fF/um2 (fF)
     - n-well (um)
     - A1 to VSS, extracted (fF)
     - n-well at 0.12 fF/um2 (fF)
   * - pair_mux2_sorted
     - 3.29 x 2.68
     - 1.245
     - 1.058
     - 4.97 x 2.36
     - 2.043
     - 1.408
   * - pair_mux2_sorted_lp25
     - 3.29 x 2.68
     - 1.251
     - 1.058
     - 5.53 x 2.36
     - 2.198
     - 1.566
   * - pair_mux2_sorted_half
     - 2.41 x 2.68
     - 0.948
     - 0.775
     - 3.09 x 2.36
     - 1.491
     - 0.875

We therefore add the kit's diodes to each extracted pair, sized from the wells drawn in the leaf (its ``hole`` and ``nwell`` properties), by the rule that doc/tree16.rst, section Wells, sets for the extracted tree:

* The pw2dn diode from A0 to VDD takes the hole's perimeter and the share of its area that Magic leaves out, 1 - 0.12/cj. Here cj is the kit's area capacitance at zero bias at the corner's process and temperature, probed in ngspice: 0.413 fF/um2 at ss_cold and 0.349 fF/um2 at ff_hot (0.389 fF/um2 times the corner files' 1.189 and 0.774, less at -40 C and more at 125 C). The hole of ``mux2_sorted`` then keeps 6.25 of its 8.82 um2 at ss_cold and 5.79 um2 at ff_hot, with 11.94 um of perimeter.
* The ps2nw diode from VSS to A1 takes the n-well's perimeter only, because its area term (0.090 to 0.091 fF/um2) is below Magic's.
* The area share is right at zero bias, and A0's worst capacitance lies at the top of the sweep, 0.1 V from it. At the largest reverse bias of the sweep (1.52 V) the p-well is counted at most 0.4 fF high. The area's junction current left out of the diodes is at most 5 pA at ff_hot, against off currents of 0.2 to 4 nA.

At 0.81 V and ss_cold the added diodes carry 4.5 to 5.5 fF on A0 and 5.1 to 7.4 fF on A1. Without them an extracted input would read 4.5 to 7.4 fF low.

Results
~~~~~~~

The figures are from ``make pair-gates`` at commit 7942ee7. A first run of the same code at efb19b4, where the one-pair cells stood 0.59 um higher in their box, differed by at most 0.06 fF and by 1 % of the femtoamp off currents at ss_cold.

.. list-table:: Extracted pairs against the study's model leaves (worst over the sweep)
   :header-rows: 1

   * - leaf (wn/wp um, pfet L um)
     - figure
     - ss_cold, study
     - ss_cold, extracted
     - ratio
     - ff_hot, study
     - ff_hot, extracted
     - ratio
   * - 4/8, 0.18
     - on-resistance, level 4, low (ohm)
     - 20289
     - 20354
     - 1.003
     - 1136
     - 1226
     - 1.079
   * - 4/8, 0.18
     - on-resistance, level 4, high (ohm)
     - 19857
     - 19921
     - 1.003
     - 1122
     - 1214
     - 1.082
   * - 4/8, 0.18
     - on-resistance, level 5, low (ohm)
     - 25489
     - 25554
     - 1.002
     - 1190
     - 1279
     - 1.074
   * - 4/8, 0.18
     - on-resistance, level 5, high (ohm)
     - 24314
     - 24378
     - 1.003
     - 1159
     - 1251
     - 1.079
   * - 4/8, 0.18
     - off current, level 4
     - 3.7 fA
     - 3.2 fA
     - 0.854
     - 2.92 nA
     - 2.89 nA
     - 0.989
   * - 4/8, 0.18
     - off current, level 5
     - 4.9 fA
     - 4.9 fA
     - 0.990
     - 3.49 nA
     - 3.45 nA
     - 0.990
   * - 4/8, 0.18
     - on input (fF)
     - 37.17
     - 36.36
     - 0.978
     - 34.62
     - 34.11
     - 0.985
   * - 4/8, 0.18
     - Y (fF)
     - 16.05
     - 22.04
     - 1.373
     - 17.66
     - 23.56
     - 1.334
   * - 4/8, 0.18
     - off input (fF)
     - 40.71
     - 44.13
     - 1.084
     - 38.26
     - 41.95
     - 1.097
   * - 4/8, 0.25
     - on-resistance, level 6, low (ohm)
     - 82855
     - 82919
     - 1.001
     - 2084
     - 2166
     - 1.039
   * - 4/8, 0.25
     - on-resistance, level 6, high (ohm)
     - 67051
     - 67119
     - 1.001
     - 1886
     - 1974
     - 1.047
   * - 4/8, 0.25
     - off current, level 6
     - 7.7 fA
     - 7.5 fA
     - 0.978
     - 0.362 nA
     - 0.325 nA
     - 0.898
   * - 4/8, 0.25
     - on input (fF)
     - 44.08
     - 43.28
     - 0.982
     - 41.84
     - 41.39
     - 0.989
   * - 4/8, 0.25
     - Y (fF)
     - 18.68
     - 24.71
     - 1.323
     - 19.68
     - 25.23
     - 1.282
   * - 4/8, 0.25
     - off input (fF)
     - 47.61
     - 51.00
     - 1.071
     - 45.38
     - 48.57
     - 1.070
   * - 2/4, 0.18
     - on-resistance, level 7, low (ohm)
     - 118838
     - 118937
     - 1.001
     - 2903
     - 3029
     - 1.044
   * - 2/4, 0.18
     - on-resistance, level 7, high (ohm)
     - 128964
     - 129071
     - 1.001
     - 2740
     - 2888
     - 1.054
   * - 2/4, 0.18
     - off current, level 7
     - 44 fA
     - 44 fA
     - 0.988
     - 4.03 nA
     - 3.99 nA
     - 0.990
   * - 2/4, 0.18
     - on input (fF)
     - 21.53
     - 21.32
     - 0.990
     - 20.24
     - 20.19
     - 0.997
   * - 2/4, 0.18
     - Y (fF)
     - 8.05
     - 12.06
     - 1.499
     - 8.85
     - 12.54
     - 1.417
   * - 2/4, 0.18
     - off input (fF)
     - 23.26
     - 26.31
     - 1.131
     - 22.03
     - 24.89
     - 1.130

Each extracted figure is the same kind of worst as the study's. On-resistance is the peak over the sweep with the sibling 2^k LSB away, the off current is the larger of the two sides, and the capacitance is the largest over the biases from 0.1 V to 1.52 V and the two selections.

* The on-resistance is within 0.3 % at ss_cold and 4 to 8 % higher at ff_hot, where Magic's resistors in the local interconnect and the contacts add about 90 ohm to a 4/8 um gate.
* The off currents are within 15 % and lower in every case. At ss_cold they are 3 to 44 fA, where the deck's gmin of 1e-15 S sets much of the figure.
* The on input is 0.3 to 2.2 % lower. The drawn wells are 0.56 um narrower than the study's (3.29 against 3.85 um for the 4/8 um hole), and A0 and A1 hold fewer diffusion stripes than the model in most strips. The wiring to VSS, VDD and the selects makes up most of the difference.
* The off input is 7 to 13 % higher, because its coupling to Y (3.0 to 3.2 fF in the 4/8 um pairs) counts there.

The one finding is that Y carries 28 to 50 % more than the study assumed, which is +5.98 fF (+37 %) at ss_cold and +5.90 fF (+33 %) at ff_hot on the 4/8 um, L 0.18 pair, +6.04 fF (+32 %) and +5.55 fF (+28 %) with L 0.25, and +4.01 fF (+50 %) and +3.69 fF (+42 %) on the 2/4 um pair. The likely causes are in the drawing:

* The wiring on Y adds 5.2 fF in both 4/8 um pairs and 3.2 fF in the 2/4 um pair. Most of it (3.0 to 3.2 fF, and 2.0 fF) is Y's coupling to the off input. In each strip the Y stripes alternate with the A0 and A1 stripes, their metal 1 lines 0.18 to 0.28 um apart along the 2 um fingers and on to the comb and the bars, and the three lines A0, Y and A1 run side by side 0.30 um apart through the 6.05 um gap between the strips. The coupling to S and S_B adds 1.1 fF (0.55 fF in the 2/4 um pair) and to the rails 1.0 fF (0.6 fF).
* Y takes every second stripe of each strip, counted from the middle one. In the 4/8 um pairs that is 3 of 5 nfet stripes and 5 of 9 pfet stripes, 1.74 and 2.90 um2 against the model's 1.16 and 2.32 um2. The schematic leaf, which has the drawn junctions and no wiring, reads 0.8 fF more on Y than the model in every pair.

A global node carries Y of one pair and an input of the next level's pair. Summing the worst figures of the two, the extracted pairs add about 9 to 22 % to a node at ss_cold before the tree's own tracks, the most on the node from level 6 to level 7. Whether that reaches the settling is for the path bench on the extracted global tree.

Second calculation
~~~~~~~~~~~~~~~~~~

``python3 -m ladder_study.pairs --check`` works out one figure of each kind of the extracted 4/8 um, L 0.18 pair again without the gate deck:

.. list-table::
   :header-rows: 1

   * - figure
     - point
     - extracted table
     - second calculation
     - how
   * - on-resistance, level 4, low side
     - ff_hot, 0.9935 V
     - 1225.9 ohm
     - 1225.4 ohm
     - each finger of the on gate in a kit device deck at the point (1134.2 ohm in parallel), then the fingers and Magic's resistors on A0 and Y solved as a network
   * - off current, level 5
     - ff_hot, high side, 1.4175 V
     - -3.449 nA
     - -3.361 nA
     - the off gate's six fingers alone, with their drawn junctions
   * - capacitance of Y
     - ss_cold, 1.52 V, gate 0 on
     - 22.04 fF
     - 22.13 fF
     - the schematic leaf's Y (``leaf/leaf.spice``, 16.89 fF) plus the extracted capacitors from Y to every net but A0 (5.24 fF)

They agree within 0.04 %, 2.6 % and 0.4 %, against tolerances of 5, 10 and 5 %. The same sum for Y gives the other two pairs within 0.3 % at ss_cold. The model leaf in the small capacitance deck reads 16.05 fF, as the study's table does at that point.

Note that the capacitance of Y at ff_hot at the top of the sweep is uncertain by up to 0.75 fF. There the off pfets sit with exactly 0 V from drain to source, and the sign of a residue near 1e-16 V decides which end the model's charge partition gives to Y. The same model leaf reads 16.91 fF alone in a deck and 17.66 fF beside a copy of itself. The findings do not depend on it.

Not run here
~~~~~~~~~~~~

* Only ss_cold and ff_hot were run. The other six study corners were not.
* The pairs were extracted alone, so the global tree's tracks between levels and the neighbouring pairs are not in these figures. The extracted ``global16`` was not run through the gate tables or the path bench.
* The settling and leakage estimate was not rerun with the extracted figures.

Tests
-----

tests/magic/tree_test.tcl builds ``global16`` as the build does and checks its pins, its leaves, its width from the pitches, one hole per pair inside the deep n-well, its tracks and its box. It extracts a depth-2 tree of ``mux2_sorted_half`` flat and checks that each pair's nfets sit on its A0 and its pfets on its A1, and the gates' polarity. tests/tcl/build.test holds ``netlist/global16.spice`` to a rerun of its script.
