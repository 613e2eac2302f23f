# Guard-ring rule check: lib/usrail/guardring.py (KLayout) on the cell's GDS.

namespace eval usrail::guardring {}

proc usrail::guardring::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    return python3
}

# Returns {pass 0|1 line TEXT}.
proc usrail::guardring::check {cell gds dir} {
    set script [file join $usrail::libdir guardring.py]
    lassign [usrail::jobs::run_one "guardring $cell" $dir [list [python] $script $gds $cell]] code output
    return [verdict $code $output]
}

proc usrail::guardring::verdict {code output} {
    if {![regexp -line {^GUARDRING (PASS|FAIL)\M.*$} $output line word]} {
        usrail::fail "guard-ring check gave no verdict (exit $code): [string trim [string range $output 0 300]]"
    }
    set pass [expr {$word eq "PASS" && $code == 0}]
    if {$word eq "PASS" && $code != 0} { set line "$line (but exit code $code)" }
    return [dict create pass $pass line $line]
}
