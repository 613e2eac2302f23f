# Magic runs: layout build, full-deck DRC, LVS extraction, RC extraction.
# Each run is a generated Tcl script in its own folder; results come back as
# USRAIL_* lines on stdout, and a script error prints USRAIL_ERROR.

namespace eval usrail::magic {}

proc usrail::magic::command {script} {
    return [list magic -dnull -noconsole -rcfile [usrail::kit::get magicrc] $script]
}

# Wraps a body so any Tcl error in it is reported, and Magic always quits.
proc usrail::magic::wrap {body} {
    return [string cat \
        "if {\[catch {\n" $body "\n} err\]} { puts \"USRAIL_ERROR \$err\" }\n" \
        "quit -noprompt\n"]
}

proc usrail::magic::run {name dir body} {
    usrail::write_text [file join $dir run.tcl] [wrap $body]
    lassign [usrail::jobs::run_one $name $dir [command run.tcl]] code output
    if {[regexp -line {^USRAIL_ERROR (.*)$} $output -> err]} {
        usrail::fail "$name: Magic script error: $err (see [file join $dir run.out])"
    }
    return $output
}

proc usrail::magic::value {output key dir} {
    if {![regexp -line "^USRAIL_$key (.*)\$" $output -> value]} {
        usrail::fail "no $key reported by Magic (see [file join $dir run.out])"
    }
    return [string trim $value]
}

# Builds the cell from its layout script; returns the bounding box {x0 y0 x1 y1} in um.
proc usrail::magic::build {info dir fault} {
    set cell [dict get $info name]
    set script [file join [usrail::cell::dir $cell] layout $cell.tcl]
    if {![file exists $script]} { usrail::fail "cell $cell has no layout script $script" }
    set params [dict merge [dict get $info params] [dict create fault $fault]]
    set output [run "layout $cell ($fault)" $dir [string map [list @P@ [list $params] @S@ [list $script] @C@ $cell] {
set ::layout_param @P@
source @S@
load @C@
select top cell
units microns
puts "USRAIL_BBOX [box values]"
cellname delete (UNNAMED)
writeall force
gds write @C@.gds
}]]
    set bbox [value $output BBOX $dir]
    if {![file exists [file join $dir $cell.gds]]} { usrail::fail "layout $cell wrote no GDS in $dir" }
    return $bbox
}

# Full-deck DRC on the flattened cell (hierarchical counts show errors inside generated
# cells that the parent fixes). Returns {count N why {TEXT COUNT ...}}.
proc usrail::magic::drc {cell layout_dir dir} {
    set output [run "drc $cell" $dir [string map [list @L@ [list $layout_dir] @C@ $cell] {
addpath @L@
load @C@
flatten @C@_drcflat
load @C@_drcflat
select top cell
drc style drc(full)
drc check
drc catchup
puts "USRAIL_DRC_COUNT [drc list count total]"
foreach {why boxes} [drc listall why] { puts "USRAIL_DRC_WHY [llength $boxes] $why" }
}]]
    return [parse_drc $output]
}

proc usrail::magic::parse_drc {output} {
    if {![regexp -line {^USRAIL_DRC_COUNT\s+(\d+)\s*$} $output -> count]} {
        usrail::fail "DRC count missing from Magic output"
    }
    set why {}
    foreach {- n text} [regexp -all -inline -line {^USRAIL_DRC_WHY (\d+) (.*)$} $output] {
        lappend why $text $n
    }
    return [dict create count $count why $why]
}

# Extraction for LVS (devices and connectivity, no parasitics); returns the netlist path.
proc usrail::magic::extract_lvs {cell layout_dir dir} {
    run "extract $cell" $dir [string map [list @L@ [list $layout_dir] @C@ $cell] {
addpath @L@
load @C@
extract path .
extract all
ext2spice lvs
ext2spice -o @C@.lvs.spice
}]
    return [file join $dir $cell.lvs.spice]
}

# RC extraction of the flattened cell (hierarchically extresist meshes nets no device
# touches); the subcircuit is renamed back to the cell so benches load either view.
proc usrail::magic::extract_rc {cell layout_dir dir} {
    run "pex $cell" $dir [string map [list @L@ [list $layout_dir] @C@ $cell] {
addpath @L@
load @C@
flatten @C@_pex
load @C@_pex
select top cell
extract path .
extract do resistance
extract all
extresist all
ext2spice subcircuit top on
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o @C@_pex.raw.spice
}]
    set raw [file join $dir ${cell}_pex.raw.spice]
    if {![file exists $raw]} { usrail::fail "pex $cell: Magic wrote no netlist in $dir" }
    set text [usrail::read_text $raw]
    set n [regsub -all -line "^(\\.subckt|\\.ends)\\s+${cell}_pex\\M" $text "\\1 $cell" text]
    if {$n == 0} { usrail::fail "pex $cell: no subcircuit ${cell}_pex in $raw" }
    # Magic marks capacitors to the substrate net "**FLOATING"; ngspice reads that
    # trailer as a parameter. The substrate here is VSS (p-taps), so the value stands.
    regsub -all -line {\s+\*\*FLOATING\s*$} $text {} text
    set out [file join $dir $cell.pex.spice]
    usrail::write_text $out $text
    return $out
}
