Switch study: the rail-bodied tree
==================================

This note records the first study, whose tree the body-free tree replaced (see the switch study). Its figures come from the commits named below, when the study's modules were ``ladder_eval`` and its results lay in ``doc/study``. They now lie in ``doc/study/first``.

The tree of ``rstring8`` is 255 two-input pairs (mux2) in 8 levels, driven by the code bits, with OUT unbuffered into 1 pF. Levels 0 to 3 form the 16 local 16:1 trees beside the string rows, and levels 4 to 7 the global 16:1 tree. In every pair one gate is on for every code, so every tree node is tied through on-gates to one tap, and the two inputs of a level-k pair sit 2^k LSB apart. The study measures candidate leaves at every corner and crossing, estimates settling and leakage for every code, picks a leaf, size and count per level, and checks the pick on an eight-pair path bench and on the whole tree.

The chosen tree settles every locked corner and the warm crossings inside 1 us and keeps the leakage error under 0.05 LSB at ss and ff_hot. It misses the two cold crossings (ss_cold and tt_cold) by a wide margin, as the design review expected (DR3, DR13), and they stay listed in ``signoff/pending`` with their best figures.

Every figure here names the command that made it, and unless it says otherwise it comes from the code committed in 1ad312a (``ladder_eval/``). ``make study`` reruns the whole chain. It is not part of CI.

Corners
-------

The unit value of each corner is the kit unit simulated with that corner's resistor parameters at its temperature (``ladder_eval.corners.unit_ohm``), plus 8.30 ohm of wiring per unit from the extracted ``ladder256``.

.. list-table::
   :header-rows: 1

   * - name
     - transistors
     - temperature
     - VDD
     - resistors
     - unit (ohm)
   * - tt
     - tt
     - 27 C
     - 1.80 V
     - typical
     - 506.57
   * - ss
     - ss
     - 125 C
     - 1.62 V
     - high
     - 600.26
   * - ff
     - ff
     - -40 C
     - 1.98 V
     - low
     - 426.48
   * - ss_cold
     - ss
     - -40 C
     - 1.62 V
     - high
     - 560.31
   * - ff_hot
     - ff
     - 125 C
     - 1.62 V
     - high
     - 600.26
   * - tt_cold
     - tt
     - -40 C
     - 1.62 V
     - typical
     - 495.41
   * - ss_rlow
     - ss
     - 125 C
     - 1.62 V
     - low
     - 456.62
   * - ff_rhigh
     - ff
     - -40 C
     - 1.98 V
     - high
     - 560.31

Candidate leaves
----------------

Each candidate is a mux2 leaf (ports a0, a1, y, s, s_b, vdd, vss) typed out by ``ladder_eval.leaves.mux2_subckt``.

* tg: bodies at the rails.
* iso: both bodies tied to y, the nfets in an isolated p-well over deep n-well, levels 0 to 4 only.
* nw: the pfets' n-well tied to y, the nfets on the substrate.
* bulk: each pfet's n-well switched to y while its gate is on and to vdd while it is off, by 0.42/0.5 um tie pfets (CR1).

Devices are drawn in fingers of at most 2 um with 0.29 um diffusion stripes, and the netlist writes one instance per finger, with the finger's share of the drain and source areas and perimeters from that drawing (CR4). This is how Magic extracts a drawn leaf. A single instance of the whole width takes a wider bin of the kit's models and leaks far less at 125 C (SW1). At ff, 125 C and 1.62 V an 8 um pfet at L = 0.18 um with 0.9 V across passes 2.75 nA as one instance, 4.02 nA as one instance with nf = 4, and 8.78 nA as four 2 um instances (``ngspice -b bench/study/finger_bins.sp``). Because a leaf is its fingers, a 32/64 um leaf would only repeat two 16/32 um leaves in parallel, and the grid stops at 16/32 um.

The combined library that the study loads has no n-well to substrate diode, so the tied n-wells of iso, nw and bulk use the substrate to deep n-well junction (ps2dn). The kit keeps an n-well diode (ps2nw) in its older parasitics library, with about a quarter less capacitance (SW4). The stand-in draws about 0.7 nA per 4/8 um leaf at 125 C, and every leakage figure of the tied leaves rests on it. The kit's well diodes carry a near-zero series resistance that made ngspice report about 1 uA of false current, so the leaves hold copies of the kit's diode subcircuits with that line removed.

The bulk leaf was dropped. Its ties hold the well only while they conduct, and a tie to y has the signal as its gate drive with its body at VDD. Near mid-rail at -40 C that is below its threshold, so the well floats on junction and subthreshold currents of femtoamps. ngspice then finds no operating point by gmin or source stepping at ss_cold and tt_cold for any size, nor at tt for the 16/32 um leaf. Its last aid, the transient operating point, finds one where a 4/8 um leaf reads 5.5 kohm at ss_cold, against 77.5 kohm in the earlier single-instance table, whose point gmin stepping found. A gate that has just turned on keeps its well near VDD, where the off tie left it, for far longer than 1 us, so that low figure is not the state that settling sees. The gate tables therefore fail these runs, and the chooser leaves out every leaf without a table at every corner (``left_out`` in the choice).

Gate tables
-----------

``python3 -m ladder_eval.gates`` simulates 37 leaves at the 8 corners into ``build/study/tables``, which is not committed. ``doc/study/gates.csv`` summarises them. Each table holds the on-resistance of one gate against the signal voltage, the currents that every input and y draw when the inputs sit 2^k LSB apart for each level, and each terminal's capacitance. Written as fingers, the 16/32 um leaves take about 3 minutes a run and the whole grid about 35 minutes on eight cores, one corner a core (``--corner NAME --jobs 1``, commit a3c1835). The bulk leaf's 14 runs at the cold corners and at tt for 16/32 um fail on convergence, as described above, so 282 of the 296 tables exist.

.. list-table:: Peak on-resistance of one gate, and the worst off current at the leaf's top level at ff_hot
   :header-rows: 1

   * - leaf (wn/wp um, lp um)
     - ss_cold peak
     - ss peak
     - off current at ff_hot
   * - tg 2/4, 0.15
     - 429.5 kohm at 0.880 V
     - 6839 ohm at 0.835 V
     - 83 nA (level 7)
   * - tg 4/8, 0.15
     - 214.7 kohm at 0.880 V
     - 3420 ohm at 0.835 V
     - 166 nA (level 7)
   * - tg 4/8, 0.18
     - 378.3 kohm
     - 5401 ohm
     - 7.9 nA (level 7)
   * - tg 8/16, 0.18
     - 189.2 kohm
     - 2701 ohm
     - 15.7 nA (level 7)
   * - tg 8/16, 0.25
     - 513.0 kohm
     - 4575 ohm
     - 0.84 nA (level 7)
   * - tg 16/32, 0.18
     - 94.6 kohm
     - 1350 ohm
     - 31.4 nA (level 7)
   * - iso 4/8, 0.15
     - 11.81 kohm
     - 1290 ohm
     - 52 nA (level 4)
   * - nw 4/8, 0.15
     - 45.5 kohm
     - 1872 ohm
     - 0.77 mA (level 7), forward-biased

Every peak lies between 0.82 and 0.98 V at 1.62 and 1.8 V, near codes 130 to 155, and between 1.11 and 1.27 V at 1.98 V. The tied n-well of nw forward-biases on levels 6 and 7, as the plan expected.

The plan's single-gate figures were taken with one instance of the whole width. Written as fingers, tg 4/8 um at L = 0.15 peaks at 214.7 kohm at ss_cold against the plan's 251 kohm, and at 3420 against 3650 ohm at ss. iso 4/8 um reads 11.81 against 13.0 kohm and nw 4/8 um 45.5 against 53 kohm. The pfets at L = 0.18 leak about three times more as fingers, which is what moved the choice (SW1). The pytest suite holds the sweep's on-resistance and one level-7 leak each to a separate operating point of the same fingers within 5 %.

Per-code estimates
------------------

``python3 -m ladder_eval.estimate CHOICE`` works out two figures for every code at every corner, and writes them to ``doc/study/estimate_choice_CORNER.csv``.

* Settling into 1 pF, from code 0 and from code 255, whichever is slower. The code's path is a linear network of its eight nodes, each level at its on-resistance at the final voltage and each node with its gate and junction capacitance. The string carries the tree's capacitance as a uniform load on its taps and is kept as its first eight sine modes and a residual resistance. The nodes off the path hold their charge on their own taps. The time to stay inside 0.5 LSB is found on a grid from 10 ps to 1 ms with 20 bisections, and a step still outside at 1 ms is an error.
* The leakage error at OUT, from the currents of all 255 pairs drawn between their two nodes and carried to the code's tap through the string's transfer resistance, plus the IR drop that the path's own currents make on its on-gates.

Both are held to linear ngspice networks in pytest. The leakage agrees within 1e-6 LSB, and the settling of the steps 0 to 144, 255 to 128, 0 to 255 and 255 to 64 within 5 %. ``--string-modes 0`` holds every tap stiff, as the path bench nearly does, and gives the comparison with that bench below.

The estimate takes the on-resistance at the end voltage for the whole step, so it is pessimistic where the resistance peaks sharply, at the cold crossings most of all.

.. image:: study/first/settle.png

.. image:: study/first/leak.png

The plots are drawn by ``python3 -m ladder_eval.plots`` for the chosen tree.

Choice
------

``python3 -m ladder_eval.choose`` picks the least-area tree whose worst estimated settling is under 800 ns at every corner and whose worst estimated leakage error is under 0.045 LSB at ss and at ff_hot. Both targets sit inside the limits (1000 ns and 0.05 LSB) to leave room for the tree's wiring and for the gap between the estimate and the whole tree. The cold crossings are bounded only as far as these targets allow, and the chooser then lowers them in a descent that keeps every other bound. The tree below came from the code of commit 1ad312a, and ``doc/study/choice.json`` holds it with every figure.

A first choice at a leakage target of 0.05 LSB (commit a3c1835) estimated +0.0493 LSB at code 191 at ff_hot, and the whole tree's operating point read +0.0500 LSB there (``python3 -m ladder_eval.treedeck --choice doc/study/choice.json --corner ff_hot`` at that commit). The estimate reads about 1.5 % low at that code, so the target moved to 0.045 LSB.

.. list-table:: Chosen tree, 7,006 um2
   :header-rows: 1

   * - level
     - pairs
     - leaf
     - wn/wp (um)
     - ln/lp (um)
     - leaves in parallel
   * - 0
     - 128
     - sw_tg
     - 2/4
     - 0.15/0.15
     - 1
   * - 1
     - 64
     - sw_tg
     - 2/4
     - 0.15/0.15
     - 1
   * - 2
     - 32
     - sw_tg
     - 4/8
     - 0.15/0.15
     - 1
   * - 3
     - 16
     - sw_tg_iso
     - 2/4
     - 0.15/0.15
     - 1
   * - 4
     - 8
     - sw_tg
     - 4/8
     - 0.15/0.18
     - 3
   * - 5
     - 4
     - sw_tg
     - 8/16
     - 0.15/0.18
     - 1
   * - 6
     - 2
     - sw_tg
     - 2/4
     - 0.15/0.18
     - 3
   * - 7
     - 1
     - sw_tg
     - 8/16
     - 0.15/0.25
     - 1

The reasons, level by level:

* Levels 0 to 2 hold 224 of the 255 pairs, so their area decides the tree's. Their siblings sit 1 to 4 LSB apart, and the off gates pass little, so their leak is mostly junction current, which grows with width. They stay narrow and on the rails.
* Level 3 is the top pair of each local tree. The body-tied pair peaks at 2.58 kohm at ss against 6.84 kohm for the same size on the rails, and its siblings sit only 8 LSB (51 mV) apart, so its junctions stay close to zero bias. Its worst current at level 3 is 1.3 nA at ss, against 0.93 nA on the rails, with the stand-in diode.
* Levels 4 to 7 sit in the global tree, where the off gate has up to 128 LSB across it and the sibling can sit at VDD. Their pfets take L = 0.18 um, which leaks about 20 times less than 0.15 um at ff_hot (3.9 against 83 nA for 2/4 um at level 7), and level 7, whose sibling is T255 at code 127, takes 0.25 um (0.84 nA for 8/16 um against 15.7 nA at 0.18 um).

The kit's nfet_01v8 and pfet_01v8 are used throughout. Low-threshold devices are not, because the specification names these two.

Area and floorplan
------------------

``ladder_eval.area`` prices each leaf from its drawing rules (fingers, diffusion stripes, gate heads, tap, well spacing) and adds the deep n-well border once per tree that holds body-tied pairs. The tree takes 7,006 um2 with one deep n-well per local tree and 8,720 um2 with an island per pair. A local tree (levels 0 to 3) takes 368 um2.

The rows of ``ladder256`` abut at their 7.87 um pitch, so a local tree can only sit at its row's end, in a band one row pitch tall. Packed without loss that band would be 46.7 um wide. The leaves are 5.66 um tall and cannot stack two high, so in one line they take 56.5 um, and ``ladder256`` grows from 116.3 um to at least 173 um wide before the taps and select lines are routed (SW2). The chooser ranks trees by area and not by this width.

Each local tree holds one sw_tg_iso pair, so each row's band holds one deep n-well. With its ring and the 4.5 um to the rail-bodied pfets' n-wells the pair takes about 8.1 by 13.3 um, taller than the row pitch, and deep n-wells must sit 6.3 um apart. The deep n-wells of neighbouring rows must therefore be staggered along their bands, which widens the bands further. The global tree holds no body-tied pair.

The three drawings of a body-tied pair on levels 0 to 4 compare as follows, each taking those five levels of the chosen tree with one leaf a pair (``tied_lower_levels`` in ``doc/study/choice.json``).

.. list-table::
   :header-rows: 1

   * - drawing (2/4 um, L 0.15)
     - tree (um2)
     - y capacitance (fF)
     - peak on-resistance at ss_cold
     - worst settle (ss_cold)
     - worst leak
   * - iso, one deep n-well per local tree
     - 16,364
     - 32.4
     - 23.6 kohm
     - 5,981 ns
     - -0.42 LSB (ss)
   * - iso, an island per pair
     - 45,609
     - 32.4
     - 23.6 kohm
     - 5,981 ns
     - -0.42 LSB (ss)
   * - nw, n-well tied, p-well at VSS
     - 7,370
     - 27.0
     - 91.0 kohm
     - 6,570 ns
     - -0.51 LSB (ss)

One deep n-well per local tree with a p-well hole per pair is the smaller iso drawing by a factor of 2.8, and it is the one that the chosen level 3 uses. The islands' capacitance is the same in this model, because only the junctions of the leaf's own wells are counted. Tied on all five lower levels, every drawing costs 0.4 to 0.5 LSB of leakage at 125 C with the stand-in junction and still misses ss_cold, so the choice ties level 3 only.

``bench/study/iso_trial.tcl`` draws two pairs of 4/8 um iso leaves each way in Magic. Both trial cells give 0 errors in Magic's full DRC deck for sky130A (``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bench/study/iso_trial.tcl DIR``, rerun at 1ad312a):

.. list-table::
   :header-rows: 1

   * - trial cell
     - width (um)
     - height (um)
     - area (um2)
   * - iso_shared_trial (one deep n-well, a p-well hole per pair)
     - 11.29
     - 12.00
     - 135.48
   * - iso_islands_trial (an island per pair)
     - 18.44
     - 12.00
     - 221.28

The area model prices the islands drawing at 196.6 um2 a pair where the trial cell tiles at about 158.8 um2, so it overstates the islands (``miss:study:islands_area``). The shared drawing stays the smaller either way.

Worst figures of the chosen tree
--------------------------------

The path bench (``python3 -m ladder_eval.path --choice doc/study/choice.json --whole-tree --corner NAME``) runs the eight pairs of the end code's path and the chains that drive their siblings (36 pairs) on a string of ideal resistors of the corner's unit, with 1 pF on OUT and a 1.5 us hold, and measures settling as the plan defines it (``ladder_eval.settle``, held to an RC step in pytest). ``--whole-tree`` runs the same steps with all 255 pairs, which load every tap of the string. Both give the time against the end code's operating point as well, and the table takes that time. The steps are 0 to 144, 255 to 144, 0 to 255 and 127 to 128, and the results are in ``doc/study/path_CORNER.csv``. The cold crossings ran without ``--whole-tree`` to save run time, and with a 12 us hold as well.

.. list-table::
   :header-rows: 1

   * - corner
     - estimate, worst settling (code)
     - path bench, slowest step
     - whole tree, slowest step
     - estimate, worst leak (code)
   * - tt
     - 644 ns (143)
     - 388 ns (0 to 144)
     - 543 ns (0 to 144)
     - +0.0001 LSB
   * - ss
     - 796 ns (128)
     - 478 ns (0 to 144)
     - 674 ns (0 to 144)
     - -0.0413 LSB (128)
   * - ff
     - 490 ns (151)
     - 292 ns (255 to 144)
     - 422 ns (255 to 144)
     - +0.0003 LSB
   * - ss_cold
     - 13,013 ns (141)
     - 7,312 ns (0 to 144) with the 12 us hold, and 8.9 LSB short at the end of the 1.5 us hold
     - not run
     - 0.0000 LSB
   * - ff_hot
     - 700 ns (128)
     - 401 ns (0 to 144)
     - 606 ns (0 to 144)
     - +0.0405 LSB (191)
   * - tt_cold
     - 4,653 ns (142)
     - 2,723 ns (0 to 144) with the 12 us hold, and 2.6 LSB short at the end of the 1.5 us hold
     - not run
     - 0.0000 LSB
   * - ss_rlow
     - 637 ns (132)
     - 399 ns (0 to 144)
     - 539 ns (0 to 144)
     - -0.0322 LSB (128)
   * - ff_rhigh
     - 625 ns (151)
     - 363 ns (255 to 144)
     - 539 ns (255 to 144)
     - +0.0004 LSB


The whole tree settles every locked corner and the warm crossings inside 1 us, the slowest at 674 ns (ss, 0 to 144). The tree's capacitance on the string, about 7 pF, costs 130 to 205 ns against the path bench.

The estimate and the benches compare at code 144, the slower of its two starts, in the table below. With the string held stiff (``--string-modes 0``) the estimate lies within 7 % of the path bench, and with the string's modes within 17 % of the whole tree, always on the slow side. At the cold crossings it is 1.6 times slower than the path bench, because it takes the peak on-resistance for the whole step. Every case is well inside the factor of 2 that the comparison must catch.

.. list-table:: Settling to code 144 (ns)
   :header-rows: 1

   * - corner
     - estimate, stiff string
     - path bench
     - estimate
     - whole tree
   * - tt
     - 404
     - 388
     - 634
     - 543
   * - ss
     - 468
     - 478
     - 770
     - 674
   * - ff
     - 281
     - 292
     - 482
     - 422
   * - ff_hot
     - 373
     - 401
     - 688
     - 606
   * - ss_rlow
     - 401
     - 399
     - 615
     - 539
   * - ff_rhigh
     - 342
     - 363
     - 616
     - 539
   * - ss_cold
     - 11,746
     - 7,312 (12 us hold)
     - 11,755
     - not run
   * - tt_cold
     - 4,530
     - 2,723 (12 us hold)
     - 4,548
     - not run

The stiff-string estimate is ``python3 -m ladder_eval.estimate doc/study/choice.json --string-modes 0 --name stiff --out-dir DIR`` at 1ad312a, not committed.

``python3 -m ladder_eval.treedeck --choice doc/study/choice.json --corner ff_hot`` (and ``ss``) types out the whole tree for dc operating points at codes 63, 127, 191 and 223 (CR2, CR5). It agrees with the estimate within 0.004 LSB, and the worst code, 191 at ff_hot, reads +0.0414 LSB against the bound of 0.05.

.. list-table:: Leakage error at OUT (LSB), whole tree against estimate
   :header-rows: 1

   * - code
     - ff_hot, tree
     - ff_hot, estimate
     - ss, tree
     - ss, estimate
   * - 63
     - -0.0037
     - -0.0075
     - -0.0237
     - -0.0275
   * - 127
     - +0.0078
     - +0.0045
     - -0.0345
     - -0.0380
   * - 191
     - +0.0414
     - +0.0405
     - -0.0244
     - -0.0256
   * - 223
     - +0.0293
     - +0.0292
     - -0.0148
     - -0.0150

The path bench's own dc holds only its 36 pairs and reads +0.054 LSB at code 191 at ff_hot. The whole tree reads +0.041 there, so the pairs that the bench leaves out pull that tap the other way on net, and the bound is judged on the whole tree.

Cold crossings: attempts
------------------------

No tree of these leaves settles ss_cold or tt_cold under the leakage bound. At -40 C and 1.62 V both devices of a rail-bodied gate are nearly off near mid-rail, and a gate that is wide enough to help adds capacitance and, at 125 C, junction current. Each attempt below is a search by ``python3 -m ladder_eval.choose --attempt NAME`` with two descents from different trees, recorded in ``doc/study/attempt_NAME.json`` (commit a3c1835 with the finger tables, and nw_lower at 1ad312a). nw_lower also misses ss at 840 ns. Settling figures are the estimate's.

.. list-table::
   :header-rows: 1

   * - attempt
     - leakage bound (LSB)
     - ss_cold
     - tt_cold
     - leak at ss / ff_hot (LSB)
     - area (um2)
   * - the choice
     - 0.045
     - 13,013 ns
     - 4,653 ns
     - -0.041 / +0.041
     - 7,006
   * - leak_0p05
     - 0.05
     - 12,894 ns
     - 4,544 ns
     - -0.041 / +0.049
     - 6,813
   * - leak_0p1
     - 0.1
     - 9,507 ns
     - 3,455 ns
     - -0.091 / +0.079
     - 7,678
   * - leak_0p5
     - 0.5
     - 3,466 ns
     - 1,655 ns
     - -0.38 / -0.36
     - 13,082
   * - iso_lower (iso on levels 0 to 4, tg above)
     - none
     - 3,228 ns
     - 1,455 ns
     - -0.38 / +2.55
     - 13,531
   * - nw_lower (nw on levels 0 to 4, tg above)
     - none
     - 6,042 ns
     - 2,415 ns
     - -0.51 / +1.02
     - 7,205
   * - settle_first
     - none
     - 2,092 ns
     - 1,169 ns
     - +7,342 / +6,339 (nw on level 7, forward-biased)
     - 13,330

Only body-tied lower levels bring ss_cold into the low microseconds, and they cost 0.4 to 0.5 LSB of leakage at 125 C with the stand-in junction. Without any leakage bound the search reaches 2,092 ns at ss_cold and 1,169 ns at tt_cold, with a tree that is unusable at 125 C. Under the 0.05 LSB bound the best ss_cold is 12,894 ns (leak_0p05). On the path bench with a 12 us hold (``python3 -m ladder_eval.path --choice doc/study/choice.json --hold-ns 12000 --corner ss_cold tt_cold``, doc/study/long_hold) the chosen tree settles 0 to 144 in 7,115 ns at ss_cold (7,312 ns against the operating point) and in 2,723 ns at tt_cold. The estimate of code 144 with a stiff string is 11,746 and 4,530 ns, 1.65 and 1.66 times slower, because it takes the peak on-resistance for the whole step. Both crossings stay missed, as DR3 and DR13 expected, and are listed with these figures in ``signoff/pending``.

At the 0.05 LSB bound one descent gave a 7,108 um2 tree (the first choice) where the two descents of leak_0p05 gave 6,813 um2, so one descent does not always find the least-area tree. At the 0.045 LSB target one and two descents give the same tree (``python3 -m ladder_eval.choose --restarts 2 --out DIR/choice.json`` at 1ad312a).

Open items
----------

1. Every figure here is of the schematic tree on a string of ideal resistors of the corner's unit, with ideal 1 ns select edges. The tree's wiring (SW3), the kit's ps2nw diode in place of the stand-in (SW4) and the decoder's edges wait for the drawn leaves and an extracted tree.
2. The chooser ranks trees by area, not by the width of the band beside the row (SW2), and one descent does not always find the least-area tree.
3. The bulk-switched leaf is left out, because its wells float where the ties stop conducting. A tie that conducts at mid-rail at -40 C (a body tied to the well, or a wider, shorter tie) would need its own study.
4. The area model overstates the islands drawing against its trial cell (``miss:study:islands_area``).
5. The plan's settling definition takes the final value as the mean of the last 100 ns, which passes a step that is still moving. At ss_cold the path bench reports 1315 ns by that definition with a 1.5 us hold while OUT ends 2.6 LSB short. The path bench also gives the time against the end code's operating point, and the tran bench of ``rstring8`` needs the same guard.
