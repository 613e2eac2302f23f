# usrail entry point: sources the job files and dispatches the sub-commands.
package require Tcl 8.6

namespace eval usrail {
    variable root $::usrail_root
    variable libdir [file join $root lib usrail]
}

foreach part {util kit spec calc corner cell jobs ngspice magic netgen guardring wire momcap inputs beh calibrate report faults profile flow datasheet} {
    source [file join $usrail::libdir $part.tcl]
}

namespace eval usrail {
    variable usage {usage: usrail COMMAND CELL [options]
  sim CELL [--view schematic|extracted|behavioural] [--corners LIST] [--mc-runs N]
                       the cell's benches at each row's corners (or LIST: corner and
                       corner-set names), with mismatch runs where rows ask for them
                       (none in the behavioural view: its model has no mismatch)
  layout CELL [--fault NAME]  build the layout (Magic Tcl), GDS and area; a planted
                       fault is built in its own folder, build/CELL/faults/NAME/layout
  drc CELL             Magic full-deck DRC on the flattened cell
  lvs CELL             the GDS read back into Magic, extracted, netgen LVS with sizes
  guardring CELL       guard-ring rule check on the GDS
                       (drc, lvs, guardring --fault NAME: on that fault's layout)
  pex CELL [--corners LIST]   RC extraction in each extraction style the corners use
  wire CELL            wiring resistance figures from the nominal RC extraction
  momcap CELL          the drawn MOM: the paper's estimates, its extraction alone, and
                       the capacitance between VX and VSS of the nominal extraction
  faults CELL          build each planted fault and prove its check catches it
  sweep CELL PARAM V1,V2,... [--corners LIST] [--layout yes|no]
                       one cell parameter over values: worst figure per row, and area
  check [CELL]         specification table, then the UNMET list
  signoff CELL [--corners LIST] [--mc-runs N]   all of the above in order, ending with check
  datasheet FOLDER [--out FILE]   the page comparing a folder's detector variants, from
                       their figures (default cells/FOLDER/doc/datasheet.md)
  calibrate FOLDER|CELL [--corners LIST] [--jobs N]  fit the behavioural view's parameters
                       per corner from transistor sweeps of the extracted netlist; writes
                       cells/FOLDER/veriloga/params/CELL/CORNER.spice
  cells: each variant of a folder (rclamp_mim, rclamp_mos, rclamp_mom) is a cell
  options: --jobs N (parallel runs, default: core count)
  runs go to build/CELL/..., or to $USRAIL_BUILD/CELL/... when that is set}
}

proc usrail::main {argv} {
    if {[llength $argv] == 0 || [lindex $argv 0] in {-h --help help}} {
        puts $usrail::usage
        return [expr {[llength $argv] == 0 ? 2 : 0}]
    }
    set argv [lassign $argv command]
    if {[catch {flow::dispatch $command $argv} result options]} {
        return [report_error $result $options]
    }
    return $result
}

# Known failures (errorcode USRAIL ...) print their one-line reason; anything else is a
# bug of the tool and says so, without a traceback unless USRAIL_DEBUG is set.
proc usrail::report_error {message options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "USRAIL"} {
        puts stderr $message
        return 1
    }
    puts stderr "usrail: internal error: $message"
    if {[info exists ::env(USRAIL_DEBUG)]} {
        puts stderr [dict get $options -errorinfo]
    }
    return 3
}
