Switch study
============

The tree of ``rstring8`` is 255 two-input pairs (mux2) in 8 levels, driven by the code bits, with OUT unbuffered into 1 pF. In every pair one gate is on for every code, so every tree node is tied through on-gates to one tap, and the two inputs of a level-k pair sit 2^k LSB apart. The study measures candidate leaves at every corner and crossing, estimates settling and leakage for every code, picks a leaf, size and count per level, and checks the pick on an eight-pair path bench and on the whole tree.

The study is not finished. The whole-tree transient shows that the tree's own capacitance on the string slows settling past 1 us at the locked ss corner, which neither the estimate nor the path bench holds. The choice below is therefore a candidate, not the tree that ``rstring8`` will use (see Open items).

Every figure here was made by the code committed in 303db04 (``ladder_eval/``), with the command named at each table. ``make study`` reruns the whole chain. It is not part of CI, because the gate tables take about 15 minutes on two cores.

Corners
-------

The resistor corner sets the unit value: the kit unit simulated with the resistor parameters of that corner at the corner's temperature (``ladder_eval.corners.unit_ohm``), plus 8.30 ohm of wiring per unit from the extracted ``ladder256``.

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

Each candidate is a mux2 leaf (ports a0, a1, y, s, s_b, vdd, vss) typed out by ``ladder_eval.leaves.mux2_subckt``. Devices are drawn in fingers of at most 2 um with 0.29 um diffusion stripes, and the netlist gives every drain and source its area and perimeter from that drawing, because the kit's wrappers default them to zero (CR4).

* tg: bodies at the rails.
* iso: both bodies tied to y, the nfets in an isolated p-well over deep n-well, levels 0 to 4 only.
* nw: the pfets' n-well tied to y, the nfets on the substrate.
* bulk: each pfet's n-well switched to y while the gate is on and to vdd while it is off, by 0.42/0.5 um tie pfets (CR1).

The kit has no n-well to substrate diode, so the tied n-wells of iso and nw use the substrate to deep n-well junction (ps2dn) instead. It draws about 0.7 nA per 4/8 um leaf at 125 C, and every leakage figure of the tied leaves rests on it. The kit's well diodes carry a near-zero series resistance that made ngspice report about 1 uA of false current, so the leaves hold copies of the kit's diode subcircuits with that line removed.

Gate tables
-----------

``python3 -m ladder_eval.gates --jobs 2`` simulates 40 leaves at the 8 corners (320 decks, 16.5 minutes on two cores). Each table holds the on-resistance of one gate against the signal voltage, the currents that every input and y draw when the inputs sit 2^k LSB apart for each level, and each terminal's capacitance. The tables go to ``build/study/tables`` and are not committed. ``doc/study/gates.csv`` summarises them.

.. list-table:: Peak on-resistance of one gate, and the worst off current at level 7
   :header-rows: 1

   * - leaf (wn/wp um, lp um)
     - ss_cold peak
     - ss peak
     - level 7 at ff_hot
   * - tg 4/8, 0.15
     - 258.5 kohm at 0.886 V
     - 3655 ohm at 0.842 V
     - 127 nA
   * - tg 4/8, 0.18
     - 450 kohm
     - 6623 ohm
     - 2.5 nA
   * - tg 16/32, 0.18
     - 87.1 kohm
     - 1467 ohm
     - 8.9 nA
   * - tg 32/64, 0.15
     - 25.3 kohm
     - 411 ohm
     - 944 nA
   * - iso 4/8, 0.15
     - 13.08 kohm
     - 1266 ohm
     - (levels 0 to 4 only)
   * - nw 4/8, 0.15
     - 54.9 kohm
     - 1893 ohm
     - 0.64 mA, forward-biased
   * - bulk 16/32, 0.25
     - 38.3 kohm
     - 892 ohm
     - 0.18 nA

Every peak lies between 0.82 and 0.98 V (1.1 to 1.2 V at 1.98 V), near codes 130 to 155 at 1.62 V. The tied n-well of nw forward-biases on levels 6 and 7, as the plan expected.

The tables repeat the plan's single-gate figures: 258.5 kohm against 251 kohm (tg 4/8, ss_cold), 3655 against 3.65 kohm (ss), 13.08 against 13.0 kohm (iso 4/8) and 54.9 against 53 kohm (nw 4/8). The pfet at 0.9 V and zero gate drive leaks 19.3, 0.344 and 0.00325 nA per um at L = 0.15, 0.18 and 0.25 at ff_hot, 20 to 40 % above the plan's 16, 0.26 and 0.0023. The pytest suite holds the sweep's on-resistance and one level-7 leak each to a separate single-device operating point within 5 %.

Per-code estimates
------------------

``ladder_eval.estimate`` works out, for every code and corner, two figures.

* Settling into 1 pF, from an Elmore time constant along the code's path (tap source resistance, each level's on-resistance at the final voltage, the node capacitances), times the log of the larger step from code 0 or 255 over 0.5 LSB.
* The leakage error at OUT, from the currents of all 255 pairs drawn from their anchor taps and carried to tap c through the string's transfer resistance, plus the IR drop that the path's own currents make on its on-gates. A pytest case holds it to a linear ngspice network of the same tree within 1e-6.

The estimate leaves out the tree's capacitance on the string (below).

Candidate choice
----------------

``python3 -m ladder_eval.choose`` picks the least-area tree whose worst settling is under 700 ns at every corner (a target under the 1000 ns limit, for the path and for extraction) and whose worst leakage error is under 0.05 LSB at ss and at ff_hot, bounding the settling at the crossings only as far as the leakage bound allows. Junction leakage at 125 C bounds the width. Every diffusion of the tree draws 5 to 13 pA there, and together they bow the string by about 0.05 LSB at code 128 at ss.

.. list-table:: Candidate tree (doc/study/choice.json), 19,783 um2
   :header-rows: 1

   * - level
     - leaf
     - wn/wp (um)
     - ln/lp (um)
     - leaves in parallel
   * - 0
     - tg
     - 2/4
     - 0.15/0.15
     - 4
   * - 1
     - tg
     - 8/16
     - 0.15/0.15
     - 1
   * - 2
     - tg
     - 8/16
     - 0.15/0.15
     - 2
   * - 3
     - tg
     - 16/32
     - 0.15/0.18
     - 1
   * - 4, 5
     - tg
     - 8/16
     - 0.15/0.18
     - 3
   * - 6, 7
     - tg
     - 16/32
     - 0.15/0.18
     - 1

The lower levels stay on the rails, because a tied n-well costs 0.37 to 1.4 LSB of leakage at ss (with the stand-in junction), and the upper levels take L = 0.18 um pfets, which leak 56 times less than 0.15 um ones at ff_hot. A local 16:1 tree takes 1,103 um2, a strip 9.5 um tall beside its 116 um row.

.. list-table:: Worst figures of the candidate, estimate, path bench and whole tree
   :header-rows: 1

   * - corner
     - estimate settle (code)
     - path bench, 0 to 144
     - whole tree, worst step
     - estimate leak (code)
   * - tt
     - 464 ns (143)
     - 504 ns
     - 1022 ns (1106 to the end level)
     - +0.0001 LSB
   * - ss
     - 574 ns (138)
     - 619 ns
     - 1148 ns (1380)
     - -0.048 LSB (128)
   * - ff
     - 355 ns (148)
     - 407 ns
     - not run
     - +0.0004 LSB
   * - ss_cold
     - 6227 ns (144)
     - over 1500 ns, ends 2.4 LSB short
     - not run
     - 0
   * - ff_hot
     - 498 ns (140)
     - 587 ns
     - 1127 ns (1323)
     - +0.042 LSB (127)
   * - tt_cold
     - 2384 ns (145)
     - 1040 ns (1148)
     - not run
     - 0
   * - ss_rlow
     - 462 ns (138)
     - 483 ns
     - not run
     - -0.037 LSB (128)
   * - ff_rhigh
     - 452 ns (147)
     - 529 ns
     - not run
     - +0.0005 LSB

Path bench and whole tree
-------------------------

``python3 -m ladder_eval.path`` runs the eight pairs of the end code's path and the chains that drive their siblings (36 pairs) on a string of ideal resistors of the corner's unit, with 1 pF on OUT and a 1.5 us hold, and measures settling as the plan defines it (``ladder_eval.settle``, held to an RC step in pytest). At the warm corners it reads 6 to 18 % slower than the estimate, inside the factor of 2 that the comparison must catch. At the cold crossings the estimate is slower than the bench by up to a factor of 4, because it takes the on-resistance at its peak for the whole step.

``--whole-tree`` runs the same steps with all 255 pairs. There the candidate fails the 1000 ns limit at ss (1148 ns for 255 to 144, 1380 ns against the end code's operating point) and at ff_hot, and sits at the limit at tt. The tree holds about 26 pF of gate and junction capacitance, and every node hangs on a tap through on-gates. A code change moves charge into the string, and the string, held at both ends, recovers with a slowest time constant near R C / pi^2 = 155.8 kohm x 26 pF / 9.87 = 410 ns at ss. That is the size of the gap between the path bench and the whole tree. The estimate and the chooser must count this loading before a choice can stand (open item 1).

``python3 -m ladder_eval.treedeck`` types out the whole tree for dc operating points at codes 63, 127, 191 and 223. It confirms the leakage estimate (CR2, CR5).

.. list-table:: Leakage error at OUT (LSB), whole tree against estimate
   :header-rows: 1

   * - code
     - ff_hot, tree
     - ff_hot, estimate
     - ss, tree
     - ss, estimate
   * - 63
     - -0.0131
     - -0.0148
     - -0.0315
     - -0.0333
   * - 127
     - +0.0414
     - +0.0415
     - -0.0438
     - -0.0439
   * - 191
     - +0.0215
     - +0.0233
     - -0.0356
     - -0.0339
   * - 223
     - +0.0218
     - +0.0234
     - -0.0219
     - -0.0204

Code 127 at ff_hot is the level-7 off pfet beside T255 of DR4, now 0.041 LSB with L = 0.18 um pfets on the upper levels.

Cold crossings: three attempts
------------------------------

No tree of these leaves settles ss_cold under the bounds. ``python3 -m ladder_eval.choose --attempt NAME`` records each attempt in ``doc/study/attempt_NAME.json``. Settling figures are the estimate's.

.. list-table::
   :header-rows: 1

   * - attempt
     - leakage bound
     - ss_cold
     - tt_cold
     - leak ss / ff_hot (LSB)
     - area (um2)
   * - current (the candidate)
     - 0.05
     - 6227 ns
     - 2384 ns
     - -0.048 / +0.042
     - 19,783
   * - leak_0p05 (restarted search)
     - 0.05
     - 3717 ns
     - 1522 ns
     - -0.043 / -0.027
     - 18,020
   * - leak_0p1
     - 0.1
     - 2517 ns
     - 1141 ns
     - -0.098 / -0.078
     - 22,959
   * - leak_0p5
     - 0.5
     - 1116 ns
     - 682 ns
     - -0.50 / -0.46
     - 36,082
   * - iso_lower (iso on levels 0 to 4, bulk above)
     - none
     - 857 ns
     - 626 ns
     - -1.32 / -1.28
     - 54,517
   * - nw_lower
     - none
     - 1344 ns
     - 841 ns
     - -3.38 / -3.30
     - 52,816

Only the body-tied lower levels reach ss_cold, and they cost 1.3 LSB of leakage at 125 C with the stand-in junction. On the path bench (``python3 -m ladder_eval.path --choice doc/study/attempt_leak_0p05.json --corner tt_cold ss_cold``, results in ``doc/study/path_leak_0p05_*.csv``) the leak_0p05 tree settles tt_cold in 942 ns but still not ss_cold within 1.5 us. The best ss_cold figure on the path bench is therefore over 1500 ns, and under the leakage bound the crossing stays missed, as DR3 and DR13 expected.

Open items
----------

1. The estimate and the chooser leave out the tree's capacitance on the string, and the whole tree fails 1000 ns at ss with the candidate. Both must count the string's recovery (a distributed RC load per tap), the choice must be made again, and the whole-tree transient must confirm it at every corner and crossing.
2. The iso leaf rests on a stand-in for the n-well to substrate junction. Its leakage decides between rail and tied lower levels, so it needs a better figure before the lower levels are fixed.
3. The plan's settling definition takes the final value as the mean of the last 100 ns, which can pass a step that is still moving. At ss_cold the path bench reports 1298 ns by that definition while OUT ends 2.4 LSB short. The path bench also prints the time against the end code's operating point. The tran bench of ``rstring8`` needs the same guard.
4. The comparison of one deep n-well per local tree with a p-well hole per pair against separate islands is an area figure from ``ladder_eval.area`` (12,800 against 43,300 um2 for iso 1/2 on levels 0 to 4). No trial cell of either was drawn or checked by the kit's DRC.
5. The whole-tree transient ran at tt, ss and ff_hot only, and the cold crossings' figures come from the estimate and the path bench.
