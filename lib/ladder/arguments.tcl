namespace eval ladder {}

# Merges the caller's parameters over the defaults and refuses unknown keys.
proc ladder::parameters {procName defaults given} {
    if {[catch {llength $given} length] || $length % 2 != 0} {
        error "$procName: parameters must be a dict of key value pairs, got '$given'"
    }
    foreach {key value} $given {
        if {![dict exists $defaults $key]} {
            error "$procName: unknown parameter '$key'"
        }
    }
    return [dict merge $defaults $given]
}

# Tcl reads NaN and Inf as numbers, so both are refused here.
proc ladder::number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}
