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

Tests
-----

tests/magic/tree_test.tcl builds ``global16`` as the build does and checks its pins, its leaves, its width from the pitches, one hole per pair inside the deep n-well, its tracks and its box. It extracts a depth-2 tree of ``mux2_sorted_half`` flat and checks that each pair's nfets sit on its A0 and its pfets on its A1, and the gates' polarity. tests/tcl/build.test holds ``netlist/global16.spice`` to a rerun of its script.
