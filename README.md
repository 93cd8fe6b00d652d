# maze-ladder

maze-ladder is a Magic Tcl library that tiles hand-drawn SKY130 leaf cells into linear resistor DACs. The leaves are a unit `sky130_fd_pr__res_high_po` resistor, its dummy and a ptap guard-ring segment and corner. The library places them into rows of units with end dummies, dummy rows and a closed guard ring, and labels the taps on metal in the top cell, so that the extracted layout keeps the INL of the schematic.

The reference design is `rstring8`, an 8-bit resistor-string DAC on 1.8 V devices. Its first block in the repository is `ladder16`, one row of 16 units with its dummies and ring, which passes DRC, LVS and R-C extraction in sign-off. The 256-unit array, the switch tree, the decoder and the benches are not built yet. `signoff/pending` lists every part and row that is still open.

## Set-up

The flow runs on a machine with the SKY130 PDK under `$PDK_ROOT` (sky130A) and these tools on the path:

| tool | used for |
|---|---|
| magic | leaf painting, the ladder library and the layout builds |
| netgen, klayout | run by `signoff` for LVS and DRC |
| ngspice | the unit Monte Carlo in the sizing tests |
| tclsh (with tcltest) | sizing and the test suites |
| signoff | sign-off of the built layouts (`signoff help`) |

`signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Commands

| command | does |
|---|---|
| `make` | builds every layout from source and runs `signoff run signoff/rstring8.toml` |
| `make test` | runs the Tcl test suites and ends with a line `N passed, N failed` |
| `make layout` | builds `build/mag/ladder16.mag` with `designs/ladder16/build.tcl` |
| `make sizing` | reruns `sizing/sizing.tcl`, which writes `doc/sizing.rst` and `sizing/unit.tcl` |
| `make leaves` | repaints the leaves in `leaf/` from `sizing/unit.tcl` |

LVS drops shorted dummies, so it cannot see a dummy that floats. `checks/ties.tcl` reads Magic's flat extraction of a built layout (made by `checks/extract_flat.tcl`) and requires every dummy to have both heads on VSS and the units to form one string from VREFL to VREFH. The tests run it on `ladder16`.

The netlists under `netlist/` and `leaf/leaf.spice` are hand-written and are read as they are. The leaves, `sizing/unit.tcl` and `doc/sizing.rst` are generated and committed, and the tests hold each committed copy to a fresh run of its generator.

CI runs `.ci/run`, which checks for the tools, runs `make test` and `make signoff`, prints `signoff/pending` and fails when either make target fails.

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

Run it under `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`. Every procedure takes its parameters as a dict merged over its defaults, takes its sizes from the leaves' abutment boxes and stops with a message that names a bad argument.

| procedure | does |
|---|---|
| `ladder::array` | places units in rows (string row r at the slot given for r), with a dummy at each row end and a dummy row above and below |
| `ladder::ring` | draws a closed ptap ring of `ring_seg` and `ring_corner` around a box, grown to whole segments |
| `ladder::pins` | labels ports on metal in the top cell, in the order given |
| `ladder::write` | saves the top cell, through a staging folder so that a failed build leaves no layout |
