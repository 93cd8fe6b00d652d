# maze-ladder

maze-ladder is a Magic Tcl library that tiles SKY130 leaf cells into linear resistor DACs. The leaves are a unit `sky130_fd_pr__res_high_po` resistor, its dummy, a ptap guard-ring segment and corner, two transmission-gate pairs for the local switch trees (`mux2_row` and `mux2_row_lp18`), three for the global tree (`mux2_sorted`, `mux2_sorted_lp25` and `mux2_sorted_half`) and the decoder bit `dec_bit`. `leaf/paint.tcl` paints all of them in Magic: the unit and the dummy are the kit's own resistor generator output at the size in `sizing/unit.tcl`, with our metal 1 jumpers or tie bar added, and the ring pieces are painted box by box. It sources `leaf/switch.tcl`, which paints the pairs box by box, and `leaf/decoder.tcl`, which paints the decoder bit the same way. The library places them into rows of units with end dummies, dummy rows and a closed guard ring, and labels the taps on metal in the top cell, so that the extracted layout keeps the INL of the schematic.

The reference design is `rstring8`, an 8-bit resistor-string DAC on 1.8 V devices (doc/rstring8.rst). It is built whole from its blocks and passes DRC, LVS and R-C extraction in sign-off, and so does each block: `ladder16`, one row of 16 units with its dummies and ring, `ladder256`, the whole string of 16 rows in interleaved order with its straps (doc/ladder256.rst), `tree16`, one local 16:1 switch tree (doc/tree16.rst), `global16`, the global 16:1 tree (doc/global16.rst), each global pair alone in its own deep n-well (`pair_mux2_sorted`, `pair_mux2_sorted_lp25` and `pair_mux2_sorted_half`), and the decoder bit `dec_bit` as a leaf (doc/dec_bit.rst). `rstring8` places the string on the left, the 16 local trees in two columns on its right, the global tree below them and four decoder bits in a row above and four below. VREFH must not exceed VDD, and every bench of `rstring8` ties it to VDD. Two benches run on the extracted `rstring8` at every corner: `bench/supply.sp` gives the string current and the current from VDD, and `bench/mc.sp` the tap voltages of each mismatch sample, which `ladder_eval.mc` turns into INL and DNL. The switch study (doc/switch_study.rst) has chosen a body-free tree, with each local tree's wells on its row's centre tap and each global pair's wells on its own inputs. The study's schematic tree settles every corner inside 1 us but ss at -40 C and 1.62 V, where it takes 1.65 us. The extracted `rstring8` misses the 1 us row at both tt and ss at -40 C and 1.62 V, as `signoff/pending` lists. The dc and tran benches of `rstring8` are not built yet. `signoff/pending` lists every part and row that is still open.

## Set-up

The flow runs on a machine with the SKY130 PDK under `$PDK_ROOT` (sky130A) and these tools on the path:

| tool | used for |
|---|---|
| magic | leaf painting, the ladder library and the layout builds |
| netgen, klayout | run by `signoff` for LVS and DRC |
| ngspice | the unit Monte Carlo in the sizing tests, the gradient test and the decks in `bench/` |
| tclsh (with tcltest) | sizing and the test suites |
| python3 (3.11, with venv) | `ladder_eval` (the benches' measurement code), `ladder_study` (the switch study) and pytest, in `build/venv` |
| `$PYTHON_EXE` (a Python with the `klayout` module) | `checks/layout_check.py` |
| patch | the fault patches, applied by `signoff` and by the tests |
| signoff | sign-off of the built layouts (`signoff help`) |

`signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Commands

| command | does |
|---|---|
| `make` | builds every layout from source and runs `signoff run signoff/rstring8.toml` |
| `make test` | runs the Tcl test suites and the pytest suite in `tests/python`, and ends with a line `N passed, N failed` |
| `make venv` | makes `build/venv` and installs the numpy, pytest and matplotlib versions pinned in `requirements.txt` from PyPI |
| `make study` | reruns the switch study (doc/switch_study.rst): gate and well tables into `build/study/tables`, then the chooser and its attempts, estimates, plots, path bench, whole tree, whole-tree dc and the decoder bit's bench into `doc/study`; not run by CI, several hours (the gate tables alone take about 40 minutes on eight cores) |
| `make tree16-figures` | extracts `tree16` with `signoff extract` and measures it, its schematic and the study's own tree on a row of the string with `ladder_study.local_tree` (on-resistance, each node's own capacitance, the path bench's steps) into `doc/tree16`; not run by CI, about ten minutes on three cores |
| `make dec-bit-figures` | extracts `dec_bit` and `tree16` with `signoff extract` and runs `ladder_study.dec_bit_bench`, the decoder bit on level 0's load of 16 extracted trees with the select wiring estimated, beside the study's own decoder bench, into `doc/study/dec_bit.csv`; not run by CI, about eight minutes on three cores |
| `make global16-figures` | extracts `global16` with `signoff extract` and runs `ladder_study.global_tree` on it, its schematic and the study's own pairs of levels 4 to 7 on the path bench (steps at ss, -40 C and ss, 125 C, each inner node's own capacitance) into `doc/global16`; not run by CI, about eleven minutes on three cores |
| `make pair-gates` | extracts the three one-pair cells and runs the study's gate tables on them and on the study's model leaves at ss, -40 C and ff, 125 C, then `ladder_study.pairs` writes the comparison to `doc/study/sorted_extracted.csv`; not run by CI, about three minutes on three cores |
| `make check-layout` | writes the GDS of `ladder16`, `ladder256` and `rstring8` from Magic and runs `checks/layout_check.py` on each |
| `make layout` | builds `ladder16`, `ladder256`, `tree16`, `global16` and then `rstring8` from them into `build/mag` with `designs/CELL/build.tcl`, and the three one-pair cells with `designs/pair/build.tcl` |
| `make netlist` | retypes `netlist/ladder256.spice`, `netlist/global16.spice` and `netlist/rstring8.spice` (with `bench/rstring8_dut.inc`) with the scripts beside them when a script changes |
| `make picture` | draws `doc/rstring8_floorplan.png` from the GDS of `rstring8` with `designs/rstring8/picture.py` under `$PYTHON_EXE` |
| `make sizing` | reruns `sizing/sizing.tcl`, which writes `doc/sizing.rst` and `sizing/unit.tcl` |
| `tclsh sizing/lever.tcl` | prints sizing's figures (value at each corner, sigma_e, string current, predicted inl_mc) for the present unit, a unit of 418 ohm at tt and the shortest unit within the string current limit; an estimate for the switch study, which redraws nothing |
| `make leaves` | repaints the leaves in `leaf/` from `sizing/unit.tcl`, `leaf/switch.tcl` and `leaf/decoder.tcl` |

LVS drops shorted dummies, so it cannot see a dummy that floats. `checks/ties.tcl` reads Magic's flat extraction of a built layout (made by `checks/extract_flat.tcl`) and requires every dummy to have both heads on VSS and the units to form one string from VREFL to VREFH. The tests run it on `ladder16` and `ladder256`.

R-C extraction cannot see a missing dummy or guard-ring segment either. `checks/layout_check.py` runs under `$PYTHON_EXE` on the GDS that Magic writes from a built cell (`make check-layout`). It finds each unit by its tap label and requires a resistor body of the unit's outline one pitch away on all four sides, as many bodies as the units plus two dummies a row and two dummy rows, and one closed ptap ring around them all. It names the place of every miss and exits non-zero. The faults `no_dummy` and `no_ring_segment` in `signoff/rstring8.toml` must make it fail.

`leaf/leaf.spice`, `netlist/seg16.spice`, `netlist/ladder16.spice`, `netlist/tree16.spice` and the three `netlist/pair_*.spice` are hand-written. `netlist/ladder256.spice`, `netlist/global16.spice` and `netlist/rstring8.spice` are typed out by `netlist/ladder256.tcl`, `netlist/global16.tcl` and `netlist/rstring8.tcl` and committed with them, and tests hold them to a rerun. `netlist/rstring8.tcl` also types `bench/rstring8_dut.inc`, the instance that the benches place. The leaves, `sizing/unit.tcl` and `doc/sizing.rst` are generated and committed, and the tests hold each committed copy to a fresh run of its generator.

`make test` and `make signoff` put `build/venv/bin` first on the path, so the pytest suite and the benches' post scripts (`python3 -m ladder_eval.mc`) use the pinned numpy. Nothing else is installed, and nothing is read from HOME.

CI runs `.ci/run`, which checks for the tools, makes the venv, runs `make test` and `make signoff`, prints `signoff/pending` and fails when either make target fails.

## Using the library

```tcl
lappend auto_path lib
package require ladder
ladder::setLeafPath leaf
ladder::begin my_string
set array [ladder::array {rows 1 columns 16}]
set ring [ladder::ring [list box [dict get $array bbox]]]
ladder::pins [list VREFL [list metal1 {*}[dict get [lindex [dict get $array units] 0] ports A]]]
ladder::write build/mag
```

Run it under `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`. Every procedure takes its parameters as a dict merged over its defaults, takes its sizes from the leaves' abutment boxes and stops with a message that names a bad argument. Boxes are in Magic's internal units, and widths and spacings in um. `designs/ladder256/build.tcl` shows the whole flow with an ordering, straps and rails.

| procedure | does |
|---|---|
| `ladder::order` | maps string rows to slots for the orderings sequential, serpentine and interleaved, and returns the worst INL that a linear gradient in x and in y leaves, straps included (plain Tcl, also usable in tclsh) |
| `ladder::bestOrder` | the ordering of a list whose worse residual is least |
| `ladder::array` | places units in rows (string row r at the slot given for r, mirrored rows running right to left), with a dummy at each row end and a dummy row above and below |
| `ladder::arrayPlan` | the same array without drawing it: every unit's box, ports and pads, and the rows' bands |
| `ladder::block` | a cell written by an earlier build, to be placed like a leaf, with properties that its build stored (`ladder256` stores its slots and mirroring) |
| `ladder::strap` | joins the row ends in string order with tracks in channels beside the array, each as wide as its length needs for a given resistance, and runs the VREFL and VREFH straps out past them |
| `ladder::rail` | paints rails over boxes and ties each to the metal below with one via array |
| `ladder::sheet` | a metal's sheet resistance from the kit's Magic technology file |
| `ladder::ring` | draws a closed ptap ring of `ring_seg` and `ring_corner` around a box, grown to whole segments |
| `ladder::pins` | labels ports on metal in the top cell, in the order given |
| `ladder::tapPins` | the tap ports of a range of units, on each unit's jumper A |
| `ladder::build` | runs a build script and writes its cell, or removes the cell and exits non-zero when the script fails |
| `ladder::write` | saves the top cell, through a staging folder so that a failed build leaves no layout, with its drawn extent as its abutment box |
| `ladder::tree` | places pair leaves as a binary tree (a leaf and a count of parallel copies for each level, and the inputs), runs one metal 2 track for each net, the select rows and their metal 3 lines, and draws the deep n-well with a VDD ring. For row leaves it cuts one shared p-well hole, ties every leaf's wells to the centre input and adds a VSS substrate tap; for sorted leaves it cuts each leaf's own hole and runs VSS to every leaf's substrate tap |
| `ladder::tapTracks` | takes the taps of string rows out of the array on metal 2 to one edge, a track per tap, ordered outwards from the middle of the band so that no stub crosses a track |
| `ladder::fan` | joins horizontal lines to lines at other heights on metal 2 or metal 4, through a metal 3 column for each net |
| `ladder::via`, `ladder::viaUp` | a via1, via2 or via3 cut with the least metal that it needs below and above, or a stack of them |
| `ladder::decoder` | places one `dec_bit` per tree level in a row and joins each bit's Q and Q_B to its level's S and S_B lines in a channel of metal 2 tracks beside the row; D leaves on metal 3 on the far side |
