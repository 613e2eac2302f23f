# ngspice benches: one run folder per (view, bench, corner), one thread per run.
# A bench is cells/CELL/bench/NAME.spice; its header line "* usrail feeds: ROW ..." names
# the spec rows its measurements feed, and each measurement is named after its row.

namespace eval usrail::ngspice {}

proc usrail::ngspice::feeds {bench_file} {
    foreach line [split [usrail::read_text $bench_file] \n] {
        if {[regexp {^\*\s*usrail feeds:\s*(.+)$} $line -> rows]} { return [string trim $rows] }
    }
    usrail::fail "bench $bench_file has no '* usrail feeds: ROW ...' header line"
}

proc usrail::ngspice::bench_file {cell bench} {
    set f [file join [usrail::cell::dir $cell] bench $bench.spice]
    if {![file exists $f]} {
        usrail::fail "cell $cell has no bench '$bench' (known: [join [usrail::cell::benches $cell] {, }])"
    }
    return $f
}

# Writes the run folder and returns its job dict.
proc usrail::ngspice::prepare {cell bench view corner_name corner netlist} {
    set dir [usrail::fresh_dir [usrail::build_dir $cell sim $view $bench $corner_name]]
    set spinit [usrail::read_text [usrail::kit::get spinit]]
    usrail::write_text [file join $dir .spiceinit] "$spinit\nset num_threads=1\n"
    usrail::write_text [file join $dir setup.spice] [join [list \
        "* usrail setup: $cell $view at $corner_name" \
        ".lib \"[usrail::kit::get spice_lib]\" [dict get $corner lib]" \
        ".temp [dict get $corner temp]" \
        ".include \"$netlist\""] \n]\n
    file copy [bench_file $cell $bench] [file join $dir bench.spice]
    return [dict create name "$view/$bench/$corner_name" dir $dir \
        cmd [list ngspice -b bench.spice] view $view corner $corner_name \
        feeds [feeds [bench_file $cell $bench]]]
}

# Figures from one finished run. A crash, an ngspice error, a failed .meas or a missing
# figure is an error naming the run; ngspice's own exit code is not trusted.
proc usrail::ngspice::parse {output feeds} {
    set problems {}
    set figures {}
    set note ""
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|\mfailed\M|fatal|aborted|timestep too small} $line]} {
            lappend problems [string trim $line]
        }
        if {[regexp {condition met:\s*stop\s+when} $line]} {
            set note "stopped by runaway guard: lower bound"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> name value]} {
            if {$name in $feeds} { dict set figures $name $value }
        }
    }
    foreach row $feeds {
        if {![dict exists $figures $row]} { lappend problems "figure $row missing" }
    }
    return [dict create figures $figures problems $problems note $note]
}
