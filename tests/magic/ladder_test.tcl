set ::argv {}
package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]
beginLadder ladder_test

# SETUP
test leafpath-missing {a leaf folder that does not exist is named} -body {
    errorOf {ladder::setLeafPath [list [file join $root nosuchfolder]]}
} -match glob -result "*leaf folder '*nosuchfolder' does not exist*"

test leaf-missing {a leaf that is not on the path is named} -body {
    errorOf {ladder::leaf res_nosuchunit}
} -match glob -result "*leaf 'res_nosuchunit' not found*"

test leaf-unit {the unit leaf has its pitch box and both jumper ports} -body {
    set info [ladder::leaf res_unit]
    list [llength [dict get $info bbox]] [lsort [dict keys [dict get $info labels]]]
} -result {4 {A B}}

test begin-badname {a cell name with a space is refused} -body {
    errorOf {ladder::begin "bad name"}
} -match glob -result "*bad cell name 'bad name'*"

# ARRAY
test array-unknown-key {an unknown parameter is named} -body {
    errorOf {ladder::array {colums 16}}
} -match glob -result "*unknown parameter 'colums'*"

test array-odd-dict {parameters that are not pairs are refused} -body {
    errorOf {ladder::array {rows}}
} -match glob -result "*must be a dict*"

test array-rows-zero {zero rows is refused by name} -body {
    errorOf {ladder::array {rows 0}}
} -match glob -result "*rows must be a positive integer, got '0'*"

test array-columns-text {a column count that is not a number is refused} -body {
    errorOf {ladder::array {columns sixteen}}
} -match glob -result "*columns must be a positive integer, got 'sixteen'*"

test array-slots-repeat {slots that place one row twice are refused} -body {
    errorOf {ladder::array {rows 2 slots {0 0}}}
} -match glob -result "*slots must place each of the 2 rows once*"

test array-slots-short {fewer slots than rows are refused} -body {
    errorOf {ladder::array {rows 3 slots {0 1}}}
} -match glob -result "*slots must place each of the 3 rows once*"

test array-slots-text {slots that are not numbers are refused by name} -body {
    errorOf {ladder::array {rows 2 slots {0 one}}}
} -match glob -result "*slots must place each of the 2 rows once, got '0 one'*"

test array-missing-dummy {a dummy leaf that is missing is named} -body {
    errorOf {ladder::array {dummy res_nosuchdummy}}
} -match glob -result "*leaf 'res_nosuchdummy' not found*"

test array-outline {a dummy of another outline than the unit is refused} -body {
    errorOf {ladder::array {dummy ring_seg}}
} -match glob -result "*dummy 'ring_seg' and unit 'res_unit' differ in outline*"

test array-origin {an origin that is not two integers is refused} -body {
    errorOf {ladder::array {origin {0}}}
} -match glob -result "*origin must be two integers, got '0'*"

test array-places {two rows of four units give the box and the unit count} -body {
    lassign [dict get [ladder::leaf res_unit] bbox] x0 y0 x1 y1
    set array [ladder::array {rows 2 columns 4 slots {1 0} prefix probe_}]
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    list [expr {[dict get $array bbox] eq [list 0 0 [expr {6 * $width}] [expr {4 * $height}]]}] \
        [llength [dict get $array units]]
} -result {1 8}

# Unit 0 is upright and unit 1 upside down, so unit 0's B jumper must meet
# unit 1's A jumper on their shared edge.
test array-jumpers-meet {the jumpers of neighbouring units share an edge} -body {
    set array [ladder::array {rows 1 columns 2 origin {0 20000} prefix meet_}]
    lassign [dict get [lindex [dict get $array units] 0] ports B] b0 b1 b2 b3
    lassign [dict get [lindex [dict get $array units] 1] ports A] a0 a1 a2 a3
    list [expr {$b2 == $a0}] [expr {$b1 == $a1 && $b3 == $a3}]
} -result {1 1}

test array-slots-direction {string row r lies at the slot given for r} -body {
    set array [ladder::array {rows 2 columns 1 slots {1 0} origin {0 40000} prefix slot_}]
    set first [lindex [dict get [lindex [dict get $array units] 0] bbox] 1]
    set second [lindex [dict get [lindex [dict get $array units] 1] bbox] 1]
    expr {$first > $second}
} -result 1

test array-mirrored-values {a mirror flag other than 0 or 1 is refused by name} -body {
    errorOf {ladder::array {rows 2 mirrored {0 2}}}
} -match glob -result "*mirrored must give 0 or 1 for each of the 2 rows, got '0 2'*"

test array-mirrored-count {one mirror flag for two rows is refused} -body {
    errorOf {ladder::array {rows 2 mirrored {1}}}
} -match glob -result "*mirrored must give 0 or 1 for each of the 2 rows, got '1'*"

# In a mirrored row unit 0 lies right of unit 1, so unit 0's B jumper must
# meet unit 1's A jumper on unit 0's left edge.
test array-mirrored-jumpers {a mirrored row runs right to left and its jumpers still meet} -body {
    set array [ladder::array {rows 1 columns 2 mirrored {1} origin {0 100000} prefix mirror_}]
    set units [dict get $array units]
    lassign [dict get [lindex $units 0] ports B] b0 b1 b2 b3
    lassign [dict get [lindex $units 1] ports A] a0 a1 a2 a3
    list [expr {[lindex [dict get [lindex $units 0] bbox] 0] > [lindex [dict get [lindex $units 1] bbox] 0]}] \
        [expr {$b0 == $a2}] [expr {$b1 == $a1 && $b3 == $a3}] \
        [dict get [lindex [dict get $array rows] 0] start] [dict get [lindex [dict get $array rows] 0] end]
} -result {1 1 1 right left}

test leaf-pads {each unit port has a pad that holds its label and reaches across the head} -body {
    set info [ladder::leaf res_unit]
    set found {}
    foreach port {A B} {
        lassign [dict get $info labels $port] l0 l1 l2 l3
        lassign [dict get $info pads $port] p0 p1 p2 p3
        lappend found [expr {$p0 <= $l0 && $p1 <= $l1 && $p2 >= $l2 && $p3 >= $l3 && ($p2 - $p0) > 4 * ($l2 - $l0)}]
    }
    set found
} -result {1 1}

# RING
test ring-unknown-key {an unknown parameter is named} -body {
    errorOf {ladder::ring {box {0 0 100 100} segments ring_seg}}
} -match glob -result "*unknown parameter 'segments'*"

test ring-short-box {a box of three numbers is refused} -body {
    errorOf {ladder::ring {box {0 0 100}}}
} -match glob -result "*box must be four integers, got '0 0 100'*"

test ring-empty-box {a box with its corners swapped is refused} -body {
    errorOf {ladder::ring {box {100 100 0 0}}}
} -match glob -result "*box '100 100 0 0' is empty*"

test ring-missing-segment {a segment leaf that is missing is named} -body {
    errorOf {ladder::ring {box {0 0 100 100} segment ring_nosuchseg}}
} -match glob -result "*leaf 'ring_nosuchseg' not found*"

test ring-bad-corner {a corner that does not match the segment depth is refused} -body {
    errorOf {ladder::ring {box {0 0 100 100} corner res_unit}}
} -match glob -result "*corner 'res_unit' is not a square of the segment depth*"

test ring-encloses {the ring's inner box holds the box and is a whole number of segments} -body {
    lassign [dict get [ladder::leaf ring_seg] bbox] x0 y0 x1 y1
    set length [expr {$x1 - $x0}]
    set ring [ladder::ring [list box {100000 0 100333 777} prefix probe]]
    lassign [dict get $ring inner] i0 i1 i2 i3
    list [expr {$i0 <= 100000 && $i1 <= 0 && $i2 >= 100333 && $i3 >= 777}] \
        [expr {($i2 - $i0) % $length}] [expr {($i3 - $i1) % $length}]
} -result {1 0 0}

test place-duplicate {an instance name used twice in one cell is refused} -body {
    ladder::array {rows 1 columns 1 origin {0 60000} prefix twice_}
    errorOf {ladder::array {rows 1 columns 1 origin {0 80000} prefix twice_}}
} -match glob -result "*instance name 'twice_dummy_bottom_0' is already used*"

# PINS
test pins-empty {an empty pin list is refused} -body {
    errorOf {ladder::pins {}}
} -match glob -result "*pins must be name*"

test pins-layer {a pin on a layer that is not metal is refused by name} -body {
    errorOf {ladder::pins {T1 {poly 0 0 10 10}}}
} -match glob -result "*pin 'T1' is on 'poly'*"

test pins-shape {a pin without four coordinates is refused} -body {
    errorOf {ladder::pins {T1 {metal1 0 0 10}}}
} -match glob -result "*pin 'T1' needs a layer and four integers*"

test pins-name {a pin name with a slash is refused} -body {
    errorOf {ladder::pins {a/b {metal1 0 0 10 10}}}
} -match glob -result "*bad pin name 'a/b'*"

cleanupTests
exit
