rstring8
========

``rstring8`` is the 8-bit resistor-string DAC. It places ``ladder256`` (doc/ladder256.rst), 16 ``tree16`` local trees (doc/tree16.rst), the global tree ``global16`` (doc/global16.rst) and eight ``dec_bit`` decoder bits (doc/dec_bit.rst), and routes them in its top cell. ``make layout`` builds it with ``designs/rstring8/build.tcl`` from the blocks as they were built, and its schematic ``netlist/rstring8.spice`` is typed out by ``netlist/rstring8.tcl`` from 16 ``seg16`` rows, the 68 dummies, 16 ``tree16``, one ``global16`` and eight ``dec_bit``.

Code k selects tap k. D[3:0] drive levels 0 to 3 of every local tree and D[7:4] levels 4 to 7 of the global tree, so tree r takes the taps of string row r and feeds input Y(r) of the global tree.

.. figure:: rstring8_floorplan.png
   :width: 100%

   ``rstring8`` as Magic writes it to GDS: resistor bodies red, n-well blue, deep n-well grey, tap green, metal 1 to metal 4 blue, magenta, cyan and orange. The picture is drawn by ``designs/rstring8/picture.py`` from ``build/gds/rstring8.gds`` (``make picture``).

Floorplan
---------

The string array sits on the left with its two strap channels. The trees stand in two columns on the right of it, as doc/tree16.rst planned: slots 2b and 2b + 1 of the array share band b, the tree of the lower slot stands in the near column and that of the upper slot in the far column. The global tree lies under the columns, mirrored so that its inputs face east, and a bus of metal 3 columns east of the far column brings the 16 tree outputs down to it. The decoder bits of levels 0 to 3 stand in a row above the right strap channel and the fans, those of levels 4 to 7 in a row under them, below the global tree.

.. list-table::
   :header-rows: 1

   * - part
     - x (um)
     - y (um)
     - size (um)
   * - ``ladder256`` with its channels
     - -27.89 to 88.42
     - -0.81 to 142.47
     - 116.31 by 143.28
   * - fans (taps to trees)
     - 88.92 to 112.72
     - 12.33 to 135.97
     - 23.80 wide
   * - near column
     - 112.72 to 150.17
     - 12.33 to 135.97
     - 37.45 by 123.64
   * - gap (far taps, near outputs, far VSS spine)
     - 150.17 to 164.77
     - 12.33 to 135.97
     - 14.60 wide
   * - far column
     - 164.77 to 202.22
     - 12.33 to 135.97
     - 37.45 by 123.64
   * - Y bus (16 outputs, VDD and VSS)
     - 203.72 to 216.32
     - -19.24 to 147.58
     - 12.60 wide
   * - ``global16``, mirrored
     - 108.88 to 202.72
     - -8.54 to 5.33
     - 93.84 by 13.87
   * - upper decoder bits (D0 to D3)
     - 68.42 to 99.65
     - 141.99 to 147.58
     - 31.23 by 5.59
   * - lower decoder bits (D4 to D7)
     - 68.42 to 99.65
     - -19.24 to -13.65
     - 31.23 by 5.59
   * - cell
     - -27.89 to 216.32
     - -21.27 to 149.61
     - 244.21 by 170.89 (41733 um²)

The extents are printed by the build (``make layout``). The trees stand 4.46 um above the lower row of their band. ``designs/rstring8/build.tcl`` finds that lift from the tracks, as the least that puts every input of a near tree 0.34 um above its tap's track, which the near fan needs.

Taps
----

``ladder::tapTracks`` takes the 16 taps of every row out of the array on metal 2, one 0.14 um track each, to the right edge of the right strap channel. A tap's via sits on its jumper where the two units meet, over the 0.48 um gap between their bodies, and a metal 2 stub joins it to its track. Every track runs right from its tap, so a stub must not cross the tracks of the taps on its left. A tap on an upper head therefore takes a track above every track so far, and a tap on a lower head one below them, which orders the tracks outwards from the middle of the band in order of x. The strap pads of the row's end units hold metal 2 on their lower heads, so every track stays above them, except at the start of a mirrored row, where the start unit lies at the exit and its pad runs on as its tap's track. The tracks are spread evenly from 0.14 um above those pads to the highest track whose via still lands on an upper head, 0.319 um apart in a plain row and 0.342 um in a mirrored one.

Past the channel the taps reach the trees through fans of metal 3 columns, one column a net, 0.70 um apart:

* The near row's taps turn up, top track first, into the near tree's metal 2 inputs.
* The far row's taps turn, top track first, onto metal 4 lines 0.66 um apart, which cross the near tree and come down in the gap to the far tree's inputs on metal 2.
* The near tree's output Y climbs to metal 4 in the gap, one line below the far taps, and crosses the far tree to the Y bus. The far tree's Y runs on metal 2 to the bus.

Note that the tracks cover the units unequally. A unit at the right end of a row has up to 16 tracks over it and a unit at the left end up to one. The review of ``rstring8`` (doc/design_review.rst) measured the metal 2 over the bodies on the GDS at 0.8 % to 44.7 % of a body, rising almost linearly in x. That is an x gradient, of which the interleaved order leaves 0.029 LSB for each 1 % across the array (doc/ladder256.rst), so a change of resistance in proportion to the cover would have to reach about 39 % at full cover to cost 0.5 LSB, by the review's estimate. The kit's models have no term for metal over the resistor body, and R-C extraction only adds the coupling, so nothing here measures the effect itself.

The same review summed the extracted capacitors by net. A near tap carries 1.05 fF on average (3.9 fF at the most) to fixed nets and 1.3 fF to other rows' taps, a far tap 1.99 fF (4.8 fF) and 1.3 fF, against the switch study's 6.26 fF a tap. A tap couples 18 fF on average to the other taps of its own row in the near column and 28 fF in the far one, mostly along the parallel tracks, and deleting all coupling between taps moved the review's slowest step by 3 ns. A tap's wiring from its jumper to its tree input is 265 to 337 ohm.

Selects, supplies and ports
---------------------------

The select lines of levels 0 to 3 run through each column from tree to tree on metal 3 and end in a channel of eight metal 2 tracks under the upper decoder bits, one track a select net, where they meet the bits' outputs. ``ladder::decoder`` places the bits, bridges their wells and rails, and draws the channel. The global tree's select lines run down into the channel of the lower bits in the same way. In the extraction S0 and S0_B carry 267 and 273 fF, 128 fF of it between them, and the review's run of the whole extracted DAC at ss, -40 C, 1.62 V read 4.43 ns of worst delay and edge and 0.31 ns of skew on them, against 4.26 ns and 0.25 ns on the estimated wiring of doc/dec_bit.rst and the study's limits of 10 ns and 1 ns.

VSS runs on from the string ring's north rail on metal 2, under the upper bits, to the bus. VDD runs on metal 2 over the upper bits. Each column has a VSS spine on metal 3 over a substrate tap along its west side, strapped to every tree's VSS bar below the tree, and a VDD spine over the tree's west side, joined to every tree's ring tap. The spines end on the upper rails. The last two columns of the bus carry VDD and VSS from the upper rails to the lower bits' rails and to the global tree's supply pins.

VREFH must not exceed VDD, and every bench of ``rstring8`` ties it to VDD. With VREFH above VDD the tree's off p-switches conduct, because their gates are held at VDD while their sources sit on the upper taps, and at ff and 125 C with VREFH at 1.8 V over a 1.62 V supply the step from code 127 to 128 fails the DNL row.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - VREFH
     - metal 2
     - west, end of the VREFH strap, at most VDD
   * - VREFL
     - metal 3
     - west, end of the VREFL strap; it is tap T0
   * - VDD
     - metal 2
     - rail over the upper decoder bits
   * - VSS
     - metal 2
     - rail from the ring's north side to the bus
   * - D0 to D3
     - metal 3
     - north of the upper decoder bits
   * - D4 to D7
     - metal 3
     - south of the lower decoder bits
   * - OUT
     - metal 3
     - south, from the global tree's output
   * - T1 to T255
     - metal 1
     - taps, on jumper A of units 1 to 255 as in ``ladder256``

The taps are top-level nets, labelled in the top cell, so that a bench can probe them on the extracted netlist, also under a layout fault.

Sign-off
--------

``.ci/run`` on a clean clone of commit 9bee6f1, pinned to two cores with an empty HOME, passed the checks below, and the run ended ``SIGNOFF OPEN``, open only on the rows of the dc and tran benches, which stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - check
     - ``rstring8``
     - time of the check, all cells
   * - drc
     - no violation in the kit's KLayout deck and Magic's full rules
     - 15 s
   * - lvs
     - 1714 devices and 268 ports match, with device sizes
     - 16 s
   * - pex
     - R-C, 8551 fF and 19515 resistors of wiring, 1714 devices
     - 38 s
   * - layout check
     - 256 units, 68 dummies, ring closed (``make check-layout``)
     -
   * - faults
     - six of six caught, ``swapped_taps`` by lvs of ``rstring8``
     - 51 s

The area is 41733 um², 244.21 um by 170.89 um. The string array with its channels takes 40 % of it.

Benches
-------

Both benches place ``bench/rstring8_dut.inc`` and include ``bench/rstring8_code0.inc``, which holds VREFH and VDD at {vdd} and sets code 0, with VREFL and VSS at 0. ngspice's first Newton run from zero fails on the extracted netlist after 100 iterations, so the configuration starts the operating point with gmin stepping (``noopiter``), which converges in 56 iterations, and uses KLU. A run then takes about 17 s on one core, of which 6 s is reading the netlist, against 3 min 41 s with the defaults (ngspice's ``rusage`` on a copy of the signoff deck, on uncommitted work based on commit dfdf5fa). The tap voltages of the same operating point with reltol 1e-6 and vntol 1e-10 differ from the default ones by under 1e-7 LSB in that copy.

``bench/supply.sp`` prints the current out of VREFH as ``istring_ua`` and the current out of VDD as ``idd_ua``, and ``bench/mc.sp`` writes the 257 tap voltages of each mismatch sample for ``ladder_eval.mc``. The figures are from the same CI run at commit 9bee6f1.

.. list-table::
   :header-rows: 1

   * - corner
     - istring_ua
     - idd_ua
     - inl_lsb, mean + 3 sigma
     - dnl_lsb, mean + 3 sigma
     - unit_sigma_pct, 30 samples
   * - tt, 27 C
     - 13.656
     - 0.0137
     - 0.308
     - 0.041
     - 0.884 to 1.062
   * - ss, 125 C
     - 11.554
     - 0.266
     - 0.297
     - 0.039
     -
   * - ff, -40 C
     - 16.172
     - 0.0020
     - 0.316
     - 0.042
     -
   * - limit
     - 20
     -
     - 0.5
     - 0.5
     - 0.7 to 1.3

The string current is that of ``ladder256`` alone to the last digit at every corner (doc/ladder256.rst), because the trees draw no current from the string at dc. signoff holds the supply bench at 1.8 V at every corner for string_current, so idd_ua is printed at 1.8 V too. VDD feeds only the decoder bits' inverters and the deep n-wells, whose junctions Magic does not extract, so idd_ua is the bits' leakage.

inl_mc reads 0.31 LSB at every corner against 0.23 LSB on ``ladder256`` alone and sizing's prediction of 0.26 LSB (doc/sizing.rst). The samples are a new draw. Every transistor of the trees and the decoder now takes its own mismatch too, so no unit gets the random numbers it had on ``ladder256``. The unit spread of the 30 samples at tt has a mean of 0.983 % (the 30 values of unit_spread in the run's ``spec/values.csv``), exactly sizing's sigma_e with the wiring, and the same string without mismatch reads 0.0067 LSB of INL and 0.0052 LSB of DNL, as ``ladder256`` does (``signoff sim signoff/rstring8.toml mc --corner tt --samples 0`` at commit 2c30531). We therefore read the rise as the scatter of a mean + 3 sigma from 30 samples, which is wide, and not as a change of the string.

Second calculation of idd_ua
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At code 0 every bit has D low, so in each bit the input inverter's 1 um nfet, the matching inverter's 2 um pfet, the Q stage's three 2 um pfet fingers and the Q_B stage's two 1 um nfet fingers are off with the full supply across them (doc/dec_bit.rst). ``ngspice -b decoder_leak.sp`` (run in ``bench/`` at commit e351940) puts 0.00205 nA through a 1 um nfet and 0.4246 nA through a 2 um pfet at tt, which for eight bits gives 8 x (3 x 0.00205 + 4 x 0.4246) nA = 13.64 nA, against 13.67 nA from the supply bench. A bit left out would move it by an eighth, and a sign or the string's current in its place by far more.

CI budget
---------

The whole ``.ci/run`` took 19 min 34 s on two cores at commit 9bee6f1 (``taskset -c 0,1 .ci/run`` on a clean clone with an empty HOME and CI=true). The test suites took about 4 minutes of it and the spec check of the signoff run 886 s, most of that the 90 Monte Carlo runs of 17 s each, two at a time.

The dc and tran benches are still to come, so their cost was probed on the extracted netlist of that run at tt, one ngspice thread each, with decks that stay in a scratch folder and ngspice's ``rusage`` for the times:

* A code sweep over 16 codes, the code turned into D by B-sources and 1 nA into OUT, took 112 s with ``klu noopiter``, 57 iterations a code, because every new code makes ngspice step gmin again. Without ``noopiter`` it took 325 s, 153 iterations a code.
* A step from code 0 to 255 into 1 pF, 200 ns at steps of at most 0.5 ns, took 108 s for 422 time points, 0.26 s a point.

.. list-table:: Projection with the probed costs (core minutes)
   :header-rows: 1

   * - part
     - basis
     - core minutes
   * - today's run
     - 19.6 minutes on two cores, measured
     - 39
   * - dc
     - two sweeps of 256 codes at three corners, 7 s a code
     - 179
   * - faults double_mid_unit and open_tree_switch
     - each a rebuild, an extraction (21 s) and the dc bench at three corners
     - 360
   * - tran
     - about 14 holds of 1.5 us at three corners, 0.5 ns steps, 0.26 s a point
     - 550
   * - total
     -
     - about 1130

At these costs the finished run would take about nine hours on two cores, against the 60 minutes of CI. The budget can close only if the dc bench keeps each code to a few Newton iterations, as the dc bench's own measurement on a DAC stitched from the extracted blocks did (0.55 s a code with KLU), and the tran bench keeps each corner to a few thousand time points. With 0.55 s a code the dc bench and both faults come to about 42 core minutes, which leaves about 38 core minutes, some 2,900 time points a corner, for the tran bench. Both are for the issues of those benches, and the timing stays in ``signoff/pending`` as ``unbuilt:run:timing``.

Tests
-----

* tests/magic/route_test.tcl holds ``ladder::via``, ``ladder::tapTracks`` and ``ladder::fan`` to their refusals, their geometry on a small array with its strap, Magic's full DRC and a flat extraction of each small case (each track on its own tap's jumper, each fan net joined end to end).
* tests/magic/decoder_test.tcl does the same for ``ladder::decoder``, including Q on S and Q_B on S_B in an extraction, and for ``ladder::block``, ``ladder::arrayPlan`` and the abutment box that ``ladder::write`` gives a cell.
* tests/tcl/build.test builds ``rstring8`` twice from copies of the sources and compares the cells without their timestamps, stops the build by name when a block is missing, and holds ``netlist/rstring8.spice`` and ``bench/rstring8_dut.inc`` to a rerun of their script.
* The fault ``swapped_taps`` gives taps 3 and 4 of string row 0 each other's tree input in the near fan, and lvs of ``rstring8`` must fail. ``no_dummy`` and ``no_ring_segment`` now make the layout check fail on ``rstring8`` as well, because it places the damaged ``ladder256``.

``checks/ties.tcl`` reads only resistors, so it runs on ``ladder256`` and not on ``rstring8``, which places that cell unchanged and adds no metal 1 over its dummies.

Not done here
-------------

* No dc or tran bench runs on ``rstring8`` yet, so no settling, INL or DNL of the whole DAC is measured. The supply and Monte Carlo benches hold code 0 only. The review's operating points at 115 codes put OUT on tap k within 0.0006 LSB at tt, 0.003 LSB at ss and 0.024 LSB at ff, 125 C, 1.62 V with high-corner resistors, and its steps at the cold crossings missed the settling row (RS1 in doc/design_review.rst). Those runs were made once and are not committed.
* The switch study's tree figures were not rerun with the extracted tap, output and select wiring of ``rstring8``.
* Density and antenna rules were not run, because signoff runs neither on this cell. Magic's full rules, which it does run, hold the kit's latch-up rules (LU.2, LU.2.1 and LU.3, every diffusion within 15 um of a tap), and ``rstring8`` passes them.
* The metal over the units was not evened out, and nothing models its effect on a unit (Taps, above).
