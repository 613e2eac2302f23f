# Guard-ring rule check: lib/usrail/guardring.py (KLayout) on the cell's GDS.

namespace eval usrail::guardring {}

# The Python that runs KLayout's module: $PYTHON_EXE, else the venv scripts/setup.sh makes
# (build/venv, or $USRAIL_VENV), else python3.
proc usrail::guardring::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    set venv [file join $usrail::root build venv]
    if {[info exists ::env(USRAIL_VENV)] && $::env(USRAIL_VENV) ne ""} { set venv $::env(USRAIL_VENV) }
    set py [file join $venv bin python]
    if {[file executable $py]} { return $py }
    return python3
}

# The latch-up distance comes from the layout's rule table (LU.2), the one place it is
# written; the ring must be on the ground net.
namespace eval usrail::guardring { variable ring_net VSS }

proc usrail::guardring::lu_distance {} {
    if {![namespace exists ::layout::rules]} {
        source [file join $usrail::root lib layout sky130_rules.tcl]
    }
    return [::layout::rules::get lu.ptap.dist]
}

# Returns {pass 0|1 line TEXT}.
proc usrail::guardring::check {cell gds dir} {
    variable ring_net
    set script [file join $usrail::libdir guardring.py]
    set cmd [list [python] $script $gds $cell --lu-dist [lu_distance] --net $ring_net]
    lassign [usrail::jobs::run_one "guardring $cell" $dir $cmd] code output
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
