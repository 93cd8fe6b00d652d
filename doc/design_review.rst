Design review
=============

The plan of ``rstring8`` was reviewed before any design work by reviewers who had no part in it and who were given the requirements, the plan, the locked limits, the reference document and the signoff manual. They worked concrete cases by hand calculation, numpy and small ngspice runs of one transmission gate or one eight-switch path. Nobody simulated the whole DAC or an extracted netlist at that stage. A second reading of the plan and the specification added case SR1, which nothing simulated either.

The changes made while building ``ladder16`` (the unit size, the arrangement of units in a row, the dummy ties and the ring, the ports of ``ladder16``) were reviewed in the same way by a reviewer who had no part in them. It read the requirements, the plan, the list of changes and the built sources, ran ngspice sweeps of one 4/8 um transmission gate, an operating point of the extracted ``ladder16`` and numpy estimates, and found DR13 to DR16. It found the unit pick, the string current, the mismatch statistics, the row orderings' residuals, the mirroring of every other unit, the ring clearances and the jumper geometry sound. It did not check the tree's capacitance, the body-tied gate, the CI budget, density or antennas.

The changes made while building ``ladder256`` (odd rows mirrored, metal 3 straps in two nested channels outside the ring, the VREFH strap on metal 2, T0 and T256 as the VREFL and VREFH ports, metal 2 VSS rails over the ring, the choice of ordering, the typed-out netlist) were reviewed by a reviewer who had no part in them. It read the requirements, the plan, the earlier reviews, the limits, doc/ladder256.rst and the built sources. It ran numpy on the gradient residuals and on the extracted netlist's connectivity, the tap deck at three model corners, two builds for determinism, a 32-unit build with the same recipe, and a count of free metal tracks from the built GDS. It found DR17 to DR21. It did not rerun DRC, LVS or signoff, and did not check tree area, settling, leakage, Monte Carlo, density or antennas.

The changes made while adding the supply and mc benches, the measurement package and the layout check (both benches on ``ladder256`` until ``rstring8`` exists, a lone kit unit in the supply bench, mismatch drawn at tt only by the signoff run, the unit spread of one sample, the layout check's rules, the layout faults as patches of the build script, cut_res_spacing on both cells, the pinned venv) were reviewed by a reviewer who had no part in them. It read the requirements, the plan, the earlier reviews, the limits and the built sources, and ran the build, the layout check, the test suite, a whole signoff run, the mc bench at each corner, the spread module on every sample, the wiring deck and its own layout damage. It found DR22 to DR25. It did not check anything of ``rstring8``, tap leakage with a tree attached, the sizing split beyond its tests, density or antennas.

The switch study's choice of a leaf, size and count for every tree level (doc/switch_study_first.rst) changes the plan's tree, and was reviewed by a reviewer who had no part in it. It read the requirements, the plan and a summary of the change (the tree, how it was chosen and its figures), and could read the study's code and gate tables but not the earlier reviews. It ran ngspice on single devices and on the whole tree's operating point with copies of the study code, numpy estimates of wiring load and of the floorplan, and the trial cells of ``bench/study/iso_trial.tcl`` in Magic. It found SW1 to SW4. It found the deep n-well rules of the area model, the bulk-switched leaf's tie polarities, the decoder's largest load and the re-estimated attempts sound. It did not check decoder edges, latch-up around the y-tied wells, or any extracted tree. The tree it read was chosen before SW1 was mended, so its figures are those of the earlier tree.

After the switch study the plan gained a tree with no body effect on any level (its Switch sizing section, "The body-free tree"), and that change was reviewed by a reviewer who had no part in it. It read the requirements, the plan, the first study and the kit's Magic rules, and ran path benches with tap resistance, a whole body-free tree of 255 pairs on a 256-unit string at ss, -40 C, 1.62 V, and the kit's well diodes at 125 C. It found BF1 to BF5, which the plan's review record lists and which are copied here with what covers them. It ran no Magic, DRC, LVS or extraction, no locked corner of the whole tree and no decoder edges.

The drawn local tree (doc/tree16.rst) chose the first of BF1's two floorplans, whole pairs in a block with the trees in two columns beside the array, where the plan placed each local tree beside its own row. That change was reviewed by a reviewer who had no part in it. It read the requirements, the plan, its review record, the limits, doc/tree16.rst, doc/ladder256.rst, the leaves, ``ladder::tree``, the netlists and the study's area model. It ran Magic DRC on copies of ``tree16`` alone and stacked, sums of the extracted netlist's capacitors by net, ngspice on the kit's npn_05v5 and nfet_01v8 at 125 C, a small netgen LVS with the kit's setup, and hand checks of the Magic technology file and the well diode cards. It found TF1 to TF8. It found the gate polarity, the drawn diffusion areas, the well ties in every leaf, Magic's well capacitance, the stacking of trees at 15.74 um, the metal 4 tracks over a tree and the select loads sound. It ran no settling or dc bench, no signoff run, no KLayout deck, density, antenna or latch-up rule, and routed nothing.

The drawn global tree (doc/global16.rst) adds to the plan's sorted pair a deep n-well tap and a substrate tap in every leaf, one p-well hole per pair in a deep n-well that the whole tree shares, and a VSS track. That drawing was reviewed by a reviewer who had no part in it. It read the requirements, the plan, doc/global16.rst and the drawing's sources, but not this record, and rebuilt the leaves and the cells in a copy. It ran Magic's full DRC and flat and hierarchical extraction, a shortest-path sum over the extracted VDD resistors, the layers' extents from the GDS, three variants of ``mux2_sorted`` extracted for the capacitance of Y, and a lumped ngspice deck at tt of a 0 to 255 step through level 4 with the kit's ``sky130_fd_pr__npn_05v5``. It found GR1 to GR6. It did not run the kit's KLayout deck, LVS, any corner but tt or any bench on the extracted ``global16``, and it did not look up the latch-up rules.

The whole ``rstring8`` (doc/rstring8.rst) changes the plan's floorplan: the decoder is split into a row of four bits above the right strap channel for levels 0 to 3 and a row of four below the global tree for levels 4 to 7, the global tree lies mirrored under the tree columns and takes its inputs from a metal 3 bus east of them, every tap leaves its row on a metal 2 track over the units, ordered outwards from the middle of the band, and fans of metal 3 columns join the tracks to the trees, the far row's taps crossing the near tree on metal 4. The supply and Monte Carlo benches moved onto the extracted ``rstring8`` at code 0, with ngspice's gmin stepping from the start. That change was reviewed by a reviewer who had no part in it. It read the requirements, the plan and its review record, doc/rstring8.rst with the sources it names and this record. It ran KLayout on the GDS for well spacings and metal cover, operating points of the extracted ``rstring8`` at 115 codes and at tt, ss and ff at 125 C and 1.62 V, sums of the extracted capacitors by net, and transient steps of the whole extracted DAC into 1 pF at tt and ss at -40 C with the kit's well diodes added, driving D through the drawn decoder bits. It found RS1 to RS3. It found the code mapping, the deep n-well spacings, the leakage at code 127, the benches at code 0, the tap, output and select wiring, the decoder bit's delay on the routed load and the supply paths sound. It did not run a whole code sweep, Monte Carlo, the other crossings, forward bias, antenna or density rules, or a signoff run.

Each finding below has the failing case, its severity, the fix that was made to the plan and the test or run that covers it. Where that test or run does not exist yet, the row says so, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - The faults double_mid_unit and open_tree_switch patch the layout. Under a layout fault signoff probes only nets labelled in the top cell, so a dc bench that probes taps inside ``seg16`` is voided and the fault counts as not caught.
     - The taps are top-level nets of ``rstring8`` and are labelled on metal in the top cell by ``ladder::pins``.
     - ``rstring8`` labels T1 to T255 on metal 1 in its top cell, and signoff's lvs matches its 268 ports (doc/rstring8.rst). Both faults wait for the dc bench (``unbuilt:fault:double_mid_unit``, ``unbuilt:fault:open_tree_switch``). ``ladder16`` labels T1 to T15 and ``ladder256`` T1 to T255 on metal 1 in their top cells, and signoff's LVS matches their 18 and 258 ports. T0 is the VREFL port and T256 the VREFH port (doc/ladder256.rst).
   * - DR2
     - high
     - With the level-0 switch of T128 cut, a plain ``.dc`` sweep leaves OUT floating and gmin pulls it to VDD/2, which is T128. Code 128 then reads 127.70 LSB at tt and every dc row passes.
     - The dc bench sweeps twice, with +1 nA and -1 nA into OUT, and counts a code as driven only if it moves by less than 0.25 LSB. The tran chain holds 127 to 128, where the 1 pF keeps the old level.
     - Not built yet. The fault open_tree_switch must fail spec:resolution at every corner, and a small tree deck in tests/cases must show a floating code counted as missing.
   * - DR3
     - high
     - At ss, -40 C and 1.62 V a 4/8 um gate peaks at 249 kohm near 0.9 V, and the step from code 0 to 145 takes 2.31 us with 16 um gates and 1.03 us with 64 um. No width settles 1 pF in 1 us there.
     - Switch sizing is a study of on-resistance and leakage per level at every corner and crossing. The body-tied gate ``sw_tg_iso`` on the lower levels is the first mend to try. A crossing still missed after three recorded attempts is listed with its best figure.
     - In part. The switch study (doc/switch_study_first.rst) repeats the peak with the leaves written as fingers (214.7 kohm for tg 4/8 um at ss_cold) and records six searches in doc/study/first/attempt_*.json. Under the 0.05 LSB leakage bound the best ss_cold estimate is 12,894 ns, and only body-tied lower levels reach 3,228 ns, at 0.4 LSB of leakage at 125 C. The chosen tree's path bench with a 12 us hold gives 7,312 ns for 0 to 144 against the operating point, and 2,723 ns at tt_cold at ss_cold. The body-free tree (doc/switch_study.rst) brings the whole tree to 1,653 ns at ss_cold and 979 ns at tt_cold (0 to 144 and its neighbours, ``python3 -m ladder_study.path --whole-tree``), still over the 1,000 ns row at ss_cold. The review of ``rstring8`` stepped the extracted DAC to other end codes and found 1,027 ns at tt_cold and 1,722 ns at ss_cold (RS1). Listed as ``miss:study:cold_crossings``. The crossings run on ``rstring8`` is not built yet.
   * - DR4
     - high
     - At ff, 125 C and 1.62 V the off p-switch next to the code-127 path leaks into the 40 kohm tap source. With 12/24 um gates code 127 reads 1.9 LSB high and DNL(128) is -1.89. At the locked ss corner model_gap passes 0.1 LSB once the p-switch is wider than about 30 um.
     - The switch study bounds leakage times tap source resistance under 0.05 LSB at ss, 125 C and at the hot crossing. Width goes to the body-tied lower levels, and narrow or longer-channel devices go to the upper levels.
     - In part. The whole tree's dc at ff_hot with high-corner resistors reads +0.0078 LSB at code 127 and +0.0414 LSB at code 191, the worst, against the estimate's +0.0405 (``python3 -m ladder_study.treedeck``), with L = 0.18 um pfets on levels 4 to 6 and 0.25 um on level 7 (doc/study/first/tree_dc_ff_hot.csv). The body-free tree reads +0.0385 LSB at code 127, its worst, against the estimate's +0.0386 (doc/study/tree_dc_ff_hot.csv). The crossings run and model_gap at ss in CI wait for ``rstring8``.
   * - DR5
     - high
     - The settling steps ended only at codes 0, 127, 128 and 255, but the gates' resistance peaks at codes 142 to 147 at 1.62 V. At the cold crossing 0 to 128 settles in 0.41 us while 0 to 145 takes 2.31 us, so the bench would pass a DAC that fails.
     - The tran chain adds 0 to K and 255 to K for K = 136, 144 and 152.
     - Not built yet (tran bench, crossings run).
   * - DR6
     - medium
     - A transient with 38 holds for all row boundaries, and faults priced without their re-extraction, put one serial signoff run at 62 to 97 minutes against 60.
     - The tran chain has about 14 holds, benches use nodesets, each fault is priced as rebuild, extraction and bench at every corner, and the first full run is timed on two cores.
     - ``taskset -c 0,1 signoff run signoff/rstring8.toml`` with ``ladder16`` and ``ladder256`` took 19.4 s at commit 2c69d08, with per-check times in doc/ladder256.rst. ``.ci/run`` with ``rstring8``, its supply and mc benches and six faults took 19 min 34 s on two cores at commit 9bee6f1 (doc/rstring8.rst, CI budget). At the costs probed there, the dc and tran benches would bring it to about nine hours, so the budget stays in ``signoff/pending`` (``unbuilt:run:timing``) until those benches are shortened.
   * - DR7
     - medium
     - Rows in the order slot s holds row [0, 15, 1, 14, ...][s] leave 0.193 LSB for a 1 % gradient across 16 rows, the inverse mapping 0.080 LSB and sequential 0.339 LSB. The inverse order needs 120 row pitches of straps on 15 tracks, which the floorplan had no room for.
     - ``ladder::order`` maps string position to slot and reports the gradient residual, the ordering is chosen by that residual with strap resistance included, the strap channel is part of the floorplan, and the documents say "reduces".
     - tcltests ``order-direction-slots`` and ``order-direction-residual`` in tests/tcl/order.test pin the mapping (0.080 LSB, the opposite reading 0.193). ``array-slots-direction`` pins how ``ladder::array`` reads the slots. tests/tcl/gradient.test computes the residual of the built ``ladder256`` a second way, from its unit positions and an ngspice operating point. ``ladder::bestOrder`` picks the ordering with the straps counted, and the channels are part of ``ladder256`` (doc/ladder256.rst).
   * - DR8
     - medium
     - Deleting a dummy from the top dummy row, or a row-end dummy, passes a check that looks for bodies beside each unit in its row, because the next body then looks like the row end.
     - The layout check finds units by their tap labels, requires a body at the unit pitch on all four sides of every unit, and compares the body count with 256 plus the expected dummies.
     - ``checks/layout_check.py``, run on both built cells by ``make check-layout`` in CI. In tests/python/test_layout_check.py, ``test_missing_dummy_fails`` removes a row-end dummy, a dummy of the top dummy row and a corner dummy from the built GDS, and ``test_moved_body_fails`` moves a body by 0.333 um and 0.001 um to either side. The faults no_dummy and no_ring_segment patch ``designs/ladder256/build.tcl`` and must fail the check in signoff.
   * - DR9
     - medium
     - With VREFH at 1.8 V and VDD at 1.62 V the off p-switches at the top taps get 0.18 V of drive, and code 127 moves by 7.3 LSB at ff and 125 C.
     - VREFH must not exceed VDD, written as an operating condition, and benches tie VREFH to VDD.
     - The condition stands in doc/rstring8.rst (Selects, supplies and ports, and the VREFH port) and in the README, and ``bench/rstring8_code0.inc`` ties VREFH to VDD for both benches of ``rstring8``. No committed run drives VREFH above VDD.
   * - DR10
     - low
     - Magic writes the save time into every cell and every use, so two builds of the same sources differ in those lines.
     - Determinism is claimed with the timestamp lines set aside.
     - tcltest ``build-deterministic`` in tests/tcl/build.test builds ``ladder16`` and ``ladder256`` twice from copies of the sources and compares the cells without timestamp lines.
   * - DR11
     - medium
     - The document's relation gives the sigma of the INL at mid-scale, but the rows judge the largest \|INL\| over all codes, whose mean + 3 sigma is about 3.3 times that sigma. A unit at the document's bound (sigma_e = 2.08 %) gives about 0.54 LSB and fails inl_mc.
     - Sizing targets sigma_e at or under 1 %.
     - The sizing tests in tests/tcl/sizing.test, and spec:inl_mc on the extracted ``ladder256`` through ``bench/mc.sp`` and ``ladder_eval.mc`` (0.226 LSB at tt in the signoff run, 0.217 at ss and 0.234 at ff outside CI, doc/ladder256.rst). ``ladder_eval.spread`` holds one sample's unit spread to the sigma_e of sizing.
   * - DR12
     - low
     - The document's random generator returns twice the standard deviation that it is given, so its "Random LSB" setting is half the true sigma.
     - Any reproduction of the document's examples accounts for the factor of 2.
     - Not built yet (the study of the document's examples).
   * - SR1
     - high
     - The corners were to be closed by running each block's shortest bench at the crossings. For ``rstring8`` that is the supply bench, one operating point at code 128, which sees neither the slow settling at ss, -40 C, 1.62 V nor the leakage error at ff, 125 C, 1.62 V, so both expected failures would pass.
     - The crossings run of ``rstring8`` runs the dc and tran benches on the extracted netlist at every crossing, with each figure held against its row. The rule stands in the crossings row of ``signoff/pending``.
     - Not built yet (crossings run).
   * - DR13
     - high
     - The sizing's settling budget takes 32 kohm for the tree (eight 4/8 um gates) at every corner, but that holds only at ss and 125 C. In the review's ngspice sweeps at 1.62 V one gate peaks at 22.0 kohm at ss and 27 C, 28.9 kohm at ff and -40 C, 90.3 kohm at tt and -40 C and 259 kohm at ss and -40 C, which estimates 1.18 us, 1.43 us, 4.2 us and 11.7 us for the worst step, all inside the specification's ranges. The string's 64 R is about 2 % of the cold path, so no unit size mends it, and the sizing note's claim that half of the budget covered the cold crossing was false.
     - The sizing note no longer makes that claim and says where R_tree holds. The mend belongs to the switch study, which must settle the tree before the ``ladder256`` floorplan fixes where the trees go. Low-threshold devices measured 3.4 kohm cold but leak 1.55 uA at ff and 125 C, and the requirements name nfet_01v8 and pfet_01v8, so that option is not taken without the user's word. A case still missed after three recorded attempts stays listed with its best figure.
     - In part. The gate tables give the peaks at every study corner (doc/study/first/gates.csv), and the whole-tree transient adds a cause that the review did not name: the tree's capacitance on the string, about 7 pF, which the estimate now counts. The chosen tree settles every locked corner on the whole tree (doc/switch_study_first.rst) and misses the cold crossings (``miss:study:cold_crossings``). doc/sizing.rst is regenerated with the corrected text, and tests/tcl/sizing.test holds it to the script.
   * - DR14
     - medium
     - ``ladder::ring`` grows the box to whole 1 um segments and splits the excess, which left the north and south ring edges 0.195 um short of the array. The dummy bars end on the array edge, so all 38 dummies floated on 34 nets. LVS still passed, because it drops shorted dummies on both sides.
     - ``ladder::ring`` fills the gap between its lip and the box with metal 1 on every side.
     - tcltest ``ties-ladder16`` builds ``ladder16`` and holds Magic's flat extraction to ``checks/ties.tcl`` (38 dummies with both heads on VSS, 16 units in one string). ``ties-floating-dummies`` applies tests/cases/ring_without_fill.patch to a copy and requires the check to fail.
   * - DR15
     - medium
     - With every row running left to right, each row ends on the right and the next starts on the left, so each of the 15 straps of ``ladder256`` also crosses about 63 um of array. That adds about 945 um to the 944 um of vertical strap, and the longest strap (about 186 um) needs 9.2 um of metal 2 to stay under 0.5 % of a unit.
     - Odd rows are mirrored left to right, so that row ends alternate sides and the straps split into two channels of 8 and 7, all vertical. The review's estimate moves the x-gradient residual from 0.021 to 0.026 LSB for 1 % across a row.
     - ``ladder256`` mirrors every odd string row (tcltests ``array-mirrored-jumpers`` and ``order-sides-interleaved``), and its straps lie in two nested channels. It passes signoff's drc, lvs and pex, and ``ties-ladder256`` holds its flat extraction to one string of 256 units with 68 dummies on VSS. The residuals are 0.026 LSB in x and 0.080 LSB in y (doc/ladder256.rst).
   * - DR16
     - low
     - The 0.5 % wiring rule per element does not match the extraction. The extracted string adds 10.65 ohm to an upright unit and 5.80 ohm to a turned one (2.1 % and 1.1 %), from Magic's contact resistance on top of the kit's head model. The strap rule (width L/24 on metal 2) gives 3.0 ohm, 0.59 % of the new unit at tt and 0.70 % at ff.
     - Wiring is budgeted by its effect on INL and DNL. The alternating unit values give steps of 113.03 mV and 111.97 mV, a DNL of 0.0047 LSB of the 16-unit string, which does not accumulate.
     - ``ngspice -b bench/ladder16_taps.sp`` on the extracted ``ladder16``, quoted in doc/ladder16.rst. For ``ladder256`` the longest strap is 1.73 ohm by hand and 1.64 ohm extracted (0.38 % of an ff unit), and it moves DNL(16) by 0.0032 LSB (``bench/ladder256_taps.sp``, doc/ladder256.rst).
   * - DR17
     - medium
     - The CI budget in doc/ladder256.rst counted dc for the two spec faults at 16 minutes, while its own dc row gives 12 minutes for one dc run at three corners. Recounted, the finished run is 68 core minutes, over 60 in series whatever the sweep speed, and about 45 minutes on two cores at the overlap seen here.
     - The note gives the recount and says that the budget closes only if signoff runs simulations side by side. The first whole run of ``rstring8`` is to be timed before anything relies on it, and the tran chain and nodesets are the first to shorten.
     - Not run yet (``unbuilt:run:timing`` in ``signoff/pending``). The run with ``ladder16`` and ``ladder256`` took 19.4 s on two cores.
   * - DR18
     - low
     - The longest strap's worst case is ss at 125 C, not ff. With the kit's high-corner wiring and its temperature coefficients it comes to about 2.8 ohm, 0.47 % of the 600.3 ohm unit, against 0.38 % at ff with typical wiring. The extracted netlist carries typical wiring without temperature coefficients, so signoff simulates ss at 1.64 ohm.
     - None to the layout, because 0.47 % is under the 0.5 % that the straps are held to and moves DNL(16) by about 0.005 LSB. doc/ladder256.rst names ss at 125 C as the worst case and judges the 2.0 ohm track option there (about 0.7 %).
     - The hand figure in doc/ladder256.rst, scaled to the extracted 1.64 ohm. No test holds the strap at the ss corner.
   * - DR19
     - low
     - ``ladder::bestOrder`` could pick an ordering that ``ladder::strap`` cannot draw. For 2 rows of 16 all three orderings tie at 0.0763 LSB, the tie keeps sequential, and the build stops at ``ladder::strap``.
     - The build offers only the orderings whose rows alternate direction (serpentine and interleaved), and ``ladder::strap`` refuses an unmirrored array by name.
     - tcltest ``strap-sequential`` in tests/magic/strap_test.tcl. ``ladder256`` is not affected (interleaved wins at 0.080 LSB against 0.339).
   * - DR20
     - low
     - The plan gives ``ladder256`` the ports T0 to T255. A bench written to that list against the extracted cell has one node too many and is voided, and a T0 label on the VREFL net leaves only one name, so a probe of T0 fails the same way.
     - T0 is the VREFL port and T256 the VREFH port (doc/ladder256.rst). ``rstring8`` labels T1 to T255, and its dc bench and behavioural loop read T0 as VREFL and T256 as VREFH.
     - Not built yet (the DR1 run of double_mid_unit on ``rstring8``). LVS of ``ladder256`` matches its 258 ports.
   * - DR21
     - low
     - The taps can leave the array only on metal 2. Over the channels metal 3 has at most 0.5 um free in a row band, while metal 2 has 27 tracks at 0.28 um pitch for the 16 taps of a row, except in the left band of slot 8, which the VREFH strap takes. Row 15's tree could not sit on the left without metal 4.
     - The floorplan rule is written in doc/ladder256.rst: taps cross the channels on metal 2, jogs inside the array use metal 3, and the trees sit on the right.
     - Not built yet (DRC and LVS of ``rstring8``).
   * - DR22
     - low
     - The signoff run draws the mismatch samples of inl_mc and dnl_mc at tt only, but ff is the worst corner. The head, whose mismatch is larger, is 101.1 of 426.5 ohm at ff against 115.1 of 506.6 ohm at tt, so sigma_e is 1.027 % at ff, over the 1 % target that sizing judges at tt. With the same 30 seeds inl_mc reads 0.226 LSB at tt, 0.217 at ss and 0.234 at ff.
     - Project rows inl_mc_ss, inl_mc_ff, dnl_mc_ss and dnl_mc_ff in ``signoff/rstring8.toml`` hold the same limits at ss and ff. The unit is not resized, because inl_mc_ff meets its limit with twice the margin.
     - The four rows in every signoff run. tcltest ``sizing-length-2`` (knownBug) requires sigma_e under 1 % at every corner and fails at ff, listed as ``miss:sizing:sigma_ff`` in ``signoff/pending``.
   * - DR23
     - low
     - Nothing in CI notices samples that carry no mismatch. inl_mc would then pass at the nominal 0.0067 LSB.
     - ``ladder_eval.mc`` also prints ``unit_sigma_pct``, the spread of the 256 unit drops with the wiring groups taken out, and the project row unit_spread holds every sample between 0.7 % and 1.3 % (0.98 % expected, 0.016 % with no mismatch, 1.39 % with mismatch drawn twice).
     - The row unit_spread in every signoff run (30 samples from 0.893 % to 1.064 % at tt), and the spread cases in tests/python/test_spread.py.
   * - DR24
     - low
     - The runs behind the benches (the string current by hand, the ss and ff mismatch runs, the spread comparison) were written down nowhere, and the Sign-off, budget and review texts described the run before the benches.
     - doc/ladder256.rst has a Benches section with each command, commit and figure, and the DR8 and DR11 rows name their tests.
     - The documents only. The hand check of the string current matches the bench exactly at every corner because the extracted wiring is the same at every corner (DR18), so it cannot test wiring at a corner.
   * - DR25
     - low
     - The CI budget charges 12 core minutes to mc on the whole DAC. One sample on the extracted ``ladder256`` takes 1.2 s on one core, so 30 samples cost under 1 core minute.
     - Keeping mc and the string current on ``ladder256`` would bring the projection to about 57 core minutes. Whether they move to ``rstring8`` is decided when it is built and its first whole run is timed.
     - Both benches moved to ``rstring8``. There the 90 mc runs take about 17 s each, 26 core minutes, and the whole ``.ci/run`` 19 min 34 s on two cores (doc/rstring8.rst, CI budget). The run with the dc and tran benches is not measured (``unbuilt:run:timing``).
   * - CR1
     - high
     - The bulk-switched gate's body ties leak at every code, which the plan's estimate did not count.
     - Ties are drawn at L of at least 0.5 um and counted in the leaf's tables and the per-code estimate.
     - The bulk leaf of ``ladder_study.leaves`` holds its four 0.42/0.5 um ties, counted in its gate tables. The leaf was dropped from the choice, because its wells float where the ties stop conducting and ngspice finds no operating point at ss_cold and tt_cold (doc/switch_study_first.rst). Every leak is taken at the leaf's own sizes, and every device as its drawn fingers (SW1).
   * - CR2
     - medium
     - At code 127 the top pair of every level passes T255 into a lower tap, which no path bench holds.
     - The estimate injects all 255 pairs' currents through the string, and a whole-tree dc confirms codes 63, 127, 191 and 223 at ff_hot with high-corner resistors.
     - ``python3 -m ladder_study.treedeck`` at ff_hot and ss agrees with the estimate within 0.004 LSB at those codes (doc/study/first/tree_dc_*.csv).
   * - CR3
     - medium
     - Separate deep n-well islands for 248 pairs take at least 21,000 um2.
     - The study compares one deep n-well per local tree, separate islands and the n-well-only pair by area, capacitance and settling.
     - ``ladder_study.area`` gives 16,364 against 45,609 um2 for iso 2/4 um on levels 0 to 4, and the choice compares settling and leakage of each drawing. The trial cells of ``bench/study/iso_trial.tcl`` (one deep n-well with a p-well hole per pair, and an island per pair) give 0 errors in Magic's full DRC. The chosen tree ties level 3 only, one pair per local tree. The islands' area in the model is high (``miss:study:islands_area``).
   * - CR4
     - medium
     - The kit's fet wrappers default the junction areas to zero.
     - Every study bench gives areas and perimeters from the leaf's drawing, and sw_tg_iso stays on levels 0 to 4.
     - ``ladder_study.leaves.junctions`` and tests/python/test_leaves.py, which also hold the finger instances (SW1). The gate tables show the tied n-well forward-biased on level 7 (0.77 mA for nw 4/8 um at ff_hot).
   * - CR5
     - low
     - The worst case for leakage is ff devices at 125 C and 1.62 V with high-corner resistors.
     - The bound is held there and at ss.
     - The study corner ff_hot (608.6 ohm units with wiring) in the chooser and the whole-tree dc.
   * - SW1
     - high
     - The study wrote every device as one instance of its whole width, so ngspice took the kit's wide-device bin, while the leaves are drawn, and will extract, as 2 um fingers. At ff, 125 C and 1.62 V an 8/0.18 um pfet with 0.9 V across passes 2.75 nA as one instance and 8.78 nA as four fingers. With finger tables the earlier tree read +0.066 LSB at code 127 in the estimate and +0.068 LSB in the whole tree's operating point, over the 0.05 LSB bound.
     - Every leaf device is written as its drawn fingers, each at most 2 um wide with its share of the junctions. The gate tables were rebuilt and the tree chosen again. The 32/64 um leaf left the grid, because it only repeats the fingers of two 16/32 um leaves.
     - ``test_fingers_add_up`` and ``test_tg_subckt`` in tests/python/test_leaves.py. ``ngspice -b bench/study/finger_bins.sp`` gives the three currents of one wide, one nf = 4 and four finger instances. The gate tables and choice in doc/switch_study_first.rst, and the whole-tree dc at ff_hot and ss.
   * - SW2
     - medium
     - The local tree was said to fit "a 3.6 um strip along its row", its area over the row length. The rows abut at their 7.87 um pitch, so a local tree can only sit at its row's end, where one line of the earlier tree's leaves was 77.4 um long and widened ``ladder256`` from 116.3 um to about 194 um.
     - ``ladder_study.area.beside_row`` gives the least width of a band at the row pitch, and the study states the width that the trees add (56.5 um in one line for the chosen tree). The chooser still ranks trees by area.
     - ``test_beside_row`` in tests/python/test_area.py. Ranking by footprint is listed as ``unbuilt:study:tree_footprint``.
   * - SW3
     - low
     - The estimate counts no wiring. The earlier tree sat 3 ns under the 800 ns target at ss, and with 2 fF or 5 fF per tap it estimated 820 and 854 ns, and 887 ns with node wiring as well.
     - None yet. The target keeps 200 ns under the limit for this, and the whole-tree transient runs faster than the estimate. The extracted tree's wiring must go into the estimate before the floorplan is fixed.
     - Not yet (``unbuilt:study:extracted_tree``).
   * - SW4
     - low
     - The plan and the study said that the kit has no n-well to substrate diode. The kit keeps ps2nw in its parasitics library, which the combined library that the study loads does not include. Its capacitance is lower than that of the ps2dn stand-in (7.8 against 10.5 fF for the level-4 n-well of the earlier tree), so the stand-in is conservative for settling.
     - The study says so. Whether ps2nw, whose leakage parameters differ, should replace the stand-in is left open.
     - Mended in the body-free study. Every well junction is the kit's ps2nw or pw2dn model without series resistance, with the junction multipliers read from the kit's corner files, and the stand-in and its copied subcircuits are gone (``test_header`` in tests/python/test_corners.py, ``test_wells_use_the_kit_models`` in tests/python/test_leaves.py, ``test_kit_junction_against_hand`` in tests/python/test_wells.py).
   * - BF1
     - high
     - A local tree whose 15 pairs share one p-well and one n-well needs about 12 um across its wells, as the clean iso trial cell is. The row band is 7.87 um tall, and side-by-side wells put an n-well against a deep n-well at every abutment.
     - The floorplan is open between a tree block beside the array with its taps routed over the rows, and a tree split into an n half and a p half (the p-well holes in one merged deep n-well column, the tap-biased n-wells in a second column). It is chosen by area and by the tap wiring, which counts in settling.
     - In part. ``tree16`` is drawn as a block, each pair's nfets and pfets in one column, because the split tree would need all 31 of its nets across the gap between its halves in one 7.87 um band (doc/tree16.rst). It passes drc, lvs and pex in the signoff run, and its wells and its place in two columns on the right of the array are recorded there. ``rstring8`` places the trees so and passes drc, lvs and pex in the signoff run (doc/rstring8.rst).
   * - BF2
     - high
     - The whole body-free tree on a 256-unit string at ss, -40 C, 1.62 V, with 4/8 um local and 8/16 um global pairs, 160 fF of well per centre tap and 10 fF of wiring per tap, settles in 1,065 ns, over the 1,000 ns row. Wider switches made it slower.
     - Sizes are judged on the whole tree with the string, the wells from their drawn areas and the tap wiring. The string's unit is the next lever, estimated before any unit is redrawn, and a crossing still missed stays listed with its best figure.
     - The whole-tree runs at all eight corners with wells and wiring (``python3 -m ladder_study.path --whole-tree``, doc/study/path_CORNER.csv), and the attempts body_free, string_418 and settle_1000 (doc/study/attempt_*.json). The review's tree (doc/study/review_tree.json) with its wells and 7.4 fF of wiring per tap settles 0 to 144 in 994 ns here. The chosen tree takes 1,653 ns at ss_cold, listed as ``miss:study:cold_crossings``. The crossings on the extracted rstring8 wait for it (``unbuilt:run:crossings``).
   * - BF3
     - medium
     - The fixed tran chain ends at 136, 144 and 152, but the body-free tree's slowest steps end elsewhere (148 from 0 and 140 from 255 in the review's tree).
     - The chain adds the study's slowest end codes of the chosen tree as a fixed list in the bench.
     - In part. The estimate's slowest end codes of the chosen tree are 145 and 144 at ss_cold and 146 and 145 at tt_cold (doc/study/estimate_choice_ss_cold.csv), and the whole-tree runs step to 145 and 146 from 0 and from 255 as well. The tran bench and its chain are not built yet (``rstring8:spec:settling``).
   * - BF4
     - medium
     - rstring8 was built from 17 identical tree16 of one mux2, while the local and global trees have different leaves, body nets and sizes, so LVS could not match.
     - Two pair subcircuits (mux2_row, mux2_sorted), tree16 of mux2_row with its wells on the centre tap, a global tree of mux2_sorted, each matching its leaves.
     - In part. ``mux2_row`` and ``mux2_row_lp18`` are in ``leaf/leaf.spice`` with their drawn devices, and ``netlist/tree16.spice`` of 17 such pairs with PW and NW on T8 matches the drawn ``tree16`` in the signoff run's lvs, 68 devices and 27 ports with device sizes. ``tree-extract-polarity`` and ``tree-extract-bodies`` in tests/magic/tree_test.tcl check the gates and bodies of an extracted small tree. ``mux2_sorted``, ``mux2_sorted_lp25`` and ``mux2_sorted_half`` are there too, and ``netlist/global16.spice`` of 15 such pairs, each with its nfets on A0 and its pfets on A1, matches the drawn ``global16`` in lvs, 174 devices and 27 ports (doc/global16.rst). ``tree-sorted-bodies`` and ``tree-sorted-polarity`` check an extracted small sorted tree, and the fault ``sorted_pwell_open`` must fail lvs of ``global16``. ``netlist/rstring8.spice`` of 16 such trees and the global tree matches ``rstring8`` in lvs, 1714 devices and 268 ports (doc/rstring8.rst).
   * - BF5
     - low
     - "No junction is ever forward-biased" holds only in steady state. 1 ns after the step 0 to 255 at tt, 1.8 V a row-15 path node sits 0.64 V below its p-well. The vertical npn of n+, isolated p-well and deep n-well is not in the kit's models.
     - The claim is stated for steady state, and the study records the worst transient forward bias per level on the whole tree at 125 C.
     - ``python3 -m ladder_study.path --whole-tree --forward-bias`` at ss and ff_hot reads every junction of the whole tree against its well during each step (doc/study/path_ss.csv and path_ff_hot.csv, ``test_forward_bias_of_a_row_node_either_way`` and ``test_forward_bias_of_a_sorted_pair`` in tests/python/test_path.py). The worst is 0.64 V on level 3 and 0.63 V on level 5 at ff_hot in the step 0 to 255, and 0.30 V on level 0. The npn's injection is not modelled, and the transient on the extracted tree waits for it (``miss:study:forward_bias``).
   * - TF1
     - medium
     - The two tree columns cannot abut. With no gap Magic DRC reports dnwell.3 (deep n-wells 0.80 um apart, 6.3 um needed) and li.3 at the joined VSS bars, at 2 um it reports nwell.7, and the pair is clean from 5.5 um. The array is then at least 196.7 um wide and a far tap about 102 um long.
     - The columns are placed at least 5.5 um apart, and the gap holds the far taps' via stacks, the near tree's VDD drop and a substrate tap (TF2, TF6).
     - The reviewer's Magic DRC of copies of tree16 at both spacings. doc/tree16.rst gives the corrected width and tap length. ``rstring8`` stands its columns 14.60 um apart and passes drc in the signoff run (doc/rstring8.rst).
   * - TF2
     - low
     - The near tree's Y leaves on the metal 2 track of the far tree's T1, because both trees are one unmirrored cell, and the far taps' via stacks and the near tree's VDD drop must share the 1.9 um left of its S0 line.
     - Y of the near tree runs over the far tree on metal 4, and the via stacks and the VDD drop are placed in the gap of TF1 before it is sized.
     - ``rstring8`` whole, with every tap, Y and VDD routed, in drc and lvs of the signoff run (doc/rstring8.rst), and the fault ``swapped_taps``, which gives two taps each other's tree input and must fail lvs of ``rstring8``. The near tree's Y crosses the far tree on metal 4 as planned.
   * - TF3
     - low
     - The stated reason for rejecting the split tree did not hold as written. The 16 tap crossings are the tap wires running on through the first half, and metal 1 is free in the 5.93 um gap. What limits the split is the routing inside its halves, which the area model's 44.5 um band leaves out. Against the floorplan's 80.4 um the block takes 81 % more width, not 44 %.
     - The reason is the unmodelled routing inside the halves, and the comparison is made at floorplan width.
     - doc/tree16.rst, Floorplan.
   * - TF4
     - low
     - Adding the kit's well diodes to an extracted tree counts Magic's 16.7 fF of well area a second time. The kit's ps2nw area term (0.059 to 0.092 fF/um2) is below Magic's 0.12 fF/um2, so the n-well's area needs no diode at all.
     - The benches give ps2nw its perimeter only and pw2dn its perimeter with about 33 um2 of area, which leaves an error of a few fF. Each row takes its own near or far tap wiring.
     - doc/tree16.rst, Wells. The benches on the extracted rstring8 are not built yet (``unbuilt:run:crossings``).
   * - TF5
     - low
     - BF5 stood on the premise that the vertical npn is not in the kit. The kit has it as ``sky130_fd_pr__npn_05v5``. At 125 C, Vbe 0.64 V and 1.62 V on the collector, its 1 x 1 um device carries 11 to 23 uA from VDD, where the models without it send the nfet's 61 uA junction current into T8.
     - The statement is corrected in the study and in pending. The forward-bias run on the extracted tree places the kit's npn at each n+ node and its pnp at each p+ node in the T8 n-well.
     - Not run yet (``miss:study:forward_bias``).
   * - TF6
     - low
     - The T8 n-wells hang on string taps of 3.9 to 38 kohm, and the interleaved order puts rows 0 and 15 (n-wells at 56 mV and 1.74 V) side by side in one band. The only substrate tap is the VSS bar 2 um below each tree's pfets. No latch was shown.
     - A substrate tap on VSS runs in the column gap, and rstring8 is checked with the kit's latch-up rules.
     - ``rstring8`` runs a substrate tap on VSS along the west side of each column, under its VSS spine, and passes Magic's full rules in the signoff run, which hold the kit's latch-up rules LU.2, LU.2.1 and LU.3. As built, a band holds rows 0 and 2, or 15 and 13, not rows 0 and 15 (RS2), so side-by-side centre taps differ by 32 LSB at the most.
   * - TF7
     - low
     - doc/tree16.rst quoted the extraction from before the metal 1 lines were narrowed and the tracks spread (215.5 fF and 711 resistors). The mended drawing extracts 202.4 fF and 706 resistors.
     - The document quotes the run on the mended drawing with its commit.
     - doc/tree16.rst, Sign-off.
   * - TF8
     - low
     - The tap wiring took metal 2 over substrate throughout. Under the metal 3 straps in the channel and beside the near tree's tracks a near tap comes to about 5.3 fF and a far tap 8.7 fF, against 4.6 and 7.7 fF, and the tree's own input tracks add 3.0 to 6.5 fF in its extraction.
     - The estimate takes the layer above or beside each stretch.
     - doc/tree16.rst gives the corrected figures. The review of ``rstring8`` summed its extracted tap wiring: a near tap carries 1.05 fF (3.9 fF at the most) to fixed nets and 1.3 fF to other rows' taps, a far tap 1.99 fF (4.8 fF) and 1.3 fF, so the estimates are conservative. The study's tree is not rerun with them (``unbuilt:study:extracted_tree``).
   * - GR1
     - medium
     - Every pair's deep n-well tap had a metal 1 stub and nothing else, and the only metal on VDD was the ring's tap at the west end. In the extraction VDD was five nodes joined by well resistance, the farthest 24.1 kohm from the pin, so an npn's collector current (GR4) would pull the deep n-well down beside the pair that injects it.
     - VDD takes a metal 2 track across the tree with a via on every pair's deep n-well tap, which moved to the leaf's right edge with a line over the tracks' height, and the ring's tap joins the same track. VDD is a metal 2 pin at the west edge.
     - ``global16-vdd-track`` in tests/magic/tree_test.tcl, and the lvs of ``global16``. A shortest-path sum over the extracted VDD resistors of ``global16`` at commit 5173998, run once and not committed, puts the farthest VDD node 566 ohm from the pin.
   * - GR2
     - medium
     - No keep-out was recorded around the cell. The deep n-well ends 0.40, 0.51 and 0.505 um inside the west, north and east edges and the ring's n-well at the west edge, so another deep n-well must stay 5.8 to 5.9 um outside the outline (dnwell.3) and an n-well outside a deep n-well about 4.0 to 4.1 um (nwell.7). With that margin the footprint is about 105.6 x 19.8 um (2,090 um2), against the 1302 um2 compared with the study.
     - doc/global16.rst gives the keep-out, and the footprint is compared with it. rstring8 keeps it around the cell or joins the local trees' deep n-wells, which are on VDD too, to this one.
     - ``rstring8`` places the global tree 7.00 um below the lowest tree and passes drc. The review of ``rstring8`` measured 16.7 um from its deep n-well to the lowest trees' on the GDS. The chooser still ranks trees without their footprint (``unbuilt:study:tree_footprint``).
   * - GR3
     - medium
     - A sorted leaf alone has its nfets in the substrate, so a hierarchical extraction of a cell that holds it shorts A0 to VSS inside the leaf (Magic warns "Ports VSS and A0 are electrically shorted" for ``pair_mux2_sorted``), and its p-well hole only exists once the tree's deep n-well is flattened onto it.
     - The trees are extracted flat, as signoff's lvs and pex do, and doc/global16.rst says that the leaf is no device alone. A hierarchical LVS of rstring8 would have to give the leaf a deep n-well of its own first.
     - signoff's lvs extracts the flattened layout (``signoff help drawn``), and ``tree-sorted-bodies`` extracts flat. No hierarchical extraction is used anywhere.
   * - GR4
     - medium
     - In the step 0 to 255 the input on A1 of level 4's pair 7 is dragged towards the old OUT while its p-well on A0 goes to its new tap. The reviewer's lumped deck at tt put the n+ to p-well junction 0.70 to 0.73 V forward, over 0.5 V for about 34 ns, with about 1 uA in the kit's npn. The pnp of p+, n-well on A1 and substrate conducts in the step 255 to 0. No bench holds either device.
     - The forward-bias run places the kit's npn and pnp at each sorted pair's drawn emitter areas, with the extracted well resistance, at ff_hot and ss_cold in both full-scale steps, and records the peak bias, its length, the charge from VDD and the disturbance of the taps.
     - Not run yet (``miss:study:forward_bias``).
   * - GR5
     - low
     - doc/global16.rst put part of the extra capacitance of Y on the three metal 1 lines in the gap. Moving the lines apart changed nothing, and narrower metal on the stripes little. The coupling runs finger to finger along the strips, and dropping the metal 1 and mcon of the Y stripes but the middle one took 1.63 fF off Y in ``mux2_sorted``.
     - The Y stripes other than the middle one keep their mcon and metal 1 only in the last 0.40 um at the comb, and li carries them along the fingers. The document's cause is corrected.
     - ``make pair-gates`` at commit fce289c (doc/global16.rst, Gate tables of the drawn pairs). Y still reads 26 to 45 % over the study's model (``miss:global16:y_capacitance``).
   * - GR6
     - low
     - The inputs, VSS and now VDD are metal 2 pins stacked at about 0.55 um pitch at the west edge, and the S4 metal 3 line starts 1.3 um in, so no metal 3 can land on them.
     - rstring8 brings the inputs in on metal 2 from a channel west of the tree, inside the keep-out of GR2.
     - ``rstring8`` mirrors the tree and brings its inputs, VDD and VSS in on metal 2 from the Y bus on its east side, in drc and lvs of the signoff run.
   * - RS1
     - medium
     - The extracted ``rstring8`` at tt, -40 C, 1.62 V (tt_cold, typical resistors) settles the step 255 to 139 into 1 pF in 1027 ns, with the kit's well diodes added and D driven through the drawn decoder bits, over the 1000 ns row, and 1000 ns without the diodes. Steps 255 to 137, 255 to 141 and 0 to 147 also take 1011 to 1021 ns. ``signoff/pending`` recorded tt_cold at 979 ns, inside the row, from the study's tree, which stepped only to 141, 144 and 145. At ss_cold the same step takes 1722 ns against the 1653 ns recorded. The locked ss corner settles 0 to 145 in 631 ns.
     - The crossings are recorded as missed with these figures in ``miss:study:cold_crossings``, and the tran chain takes its end codes from a search on the extracted DAC, at least 137, 139 and 141 from 255 and 145 to 147 from 0 (BF3).
     - The reviewer's steps on the extracted ``rstring8``, run once and not committed. The tran bench and the crossings run on ``rstring8`` are not built yet (``rstring8:spec:settling``, ``unbuilt:run:crossings``).
   * - RS2
     - low
     - doc/tree16.rst and TF6 said that rows 0 and 15 share a band. As built, band 0 holds rows 0 and 2, band 4 rows 15 and 13 and band 7 rows 3 and 1, and side-by-side centre taps differ by 32 LSB (0.225 V) at the most.
     - The documents are corrected, and the layout needs no change.
     - doc/tree16.rst, Floorplan, and TF6 above.
   * - RS3
     - low
     - ``signoff/pending`` and this table still called ``rstring8`` unbuilt in rows that it now covers (TF1, TF2, TF6, GR2, GR6).
     - The rows name the built cell and its checks.
     - ``signoff/pending`` and the rows above.
