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

# A Magic run as a job for usrail::jobs (several can run at once); `finish` checks it.
proc usrail::magic::job {name dir body} {
    usrail::write_text [file join $dir run.tcl] [wrap $body]
    return [dict create name $name dir $dir cmd [command run.tcl]]
}

proc usrail::magic::finish {name dir} {
    set output [usrail::read_text [file join $dir run.out]]
    if {[regexp -line {^USRAIL_ERROR (.*)$} $output -> err]} {
        usrail::fail "$name: Magic script error: $err (see [file join $dir run.out])"
    }
    return $output
}

proc usrail::magic::run {name dir body} {
    set j [job $name $dir $body]
    usrail::jobs::run_one $name $dir [dict get $j cmd]
    return [finish $name $dir]
}

proc usrail::magic::value {output key dir} {
    if {![regexp -line "^USRAIL_$key (.*)\$" $output -> value]} {
        usrail::fail "no $key reported by Magic (see [file join $dir run.out])"
    }
    return [string trim $value]
}

# Builds the cell from its layout script; returns the bounding box {x0 y0 x1 y1} in um.
proc usrail::magic::build {info dir fault} {
    set j [build_job $info $dir $fault]
    usrail::jobs::run_one [dict get $j name] $dir [dict get $j cmd]
    return [build_result [dict get $info name] $dir]
}

# The layout build as a job (a sweep builds several at once).
proc usrail::magic::build_job {info dir fault} {
    set cell [dict get $info name]
    set script [file join [usrail::cell::dir $cell] layout [dict get $info folder].tcl]
    if {![file exists $script]} { usrail::fail "cell $cell has no layout script $script" }
    usrail::fresh_dir $dir
    set params [dict merge [dict get $info params] [dict create fault $fault]]
    set lib [file join $usrail::root lib layout]
    return [job "layout $cell ($fault)" $dir [string map [list @P@ [list $params] @S@ [list $script] @C@ $cell @L@ [list $lib]] {
set ::layout_param @P@
set ::layout_lib @L@
source @S@
load @C@
select top cell
units microns
puts "USRAIL_BBOX [box values]"
if {[info exists ::layout_fault_mark]} { puts "USRAIL_FAULT_MARK $::layout_fault_mark" }
if {[info exists ::layout_detector_box]} { puts "USRAIL_DETECTOR_BOX $::layout_detector_box" }
cellname delete (UNNAMED)
writeall force
gds write @C@.gds
}]]
}

# Where the layout script planted its fault, {x0 y0 x1 y1} in um, or {} if it gave none.
proc usrail::magic::fault_mark {cell dir} {
    set mark {}
    regexp -line {^USRAIL_FAULT_MARK (.*)$} [finish "layout $cell" $dir] -> mark
    return [string trim $mark]
}

# The detector's own box {x0 y0 x1 y1} (um), where the layout script named one, or {}.
proc usrail::magic::detector_box {cell dir} {
    set box {}
    regexp -line {^USRAIL_DETECTOR_BOX (.*)$} [finish "layout $cell" $dir] -> box
    return [string trim $box]
}

proc usrail::magic::build_result {cell dir} {
    set output [finish "layout $cell" $dir]
    set bbox [value $output BBOX $dir]
    if {![file exists [file join $dir $cell.gds]]} { usrail::fail "layout $cell wrote no GDS in $dir" }
    return $bbox
}

# Full-deck DRC on the flattened cell (hierarchical counts show errors inside generated
# cells that the parent fixes). Magic keeps its old style when asked for one it does not
# know, and drc(fast) misses LU.2, so the style in force is read back and must be the
# one asked for. Returns {count N why {TEXT COUNT ...} boxes {{X0 Y0 X1 Y1 TEXT} ...}}
# with boxes in um.
namespace eval usrail::magic { variable drc_style drc(full) }

proc usrail::magic::drc {cell layout_dir dir {style ""}} {
    variable drc_style
    if {$style eq ""} { set style $drc_style }
    set output [run "drc $cell" $dir [string map [list @L@ [list $layout_dir] @C@ $cell @S@ [list $style]] {
addpath @L@
load @C@
flatten @C@_drcflat
load @C@_drcflat
units microns
select top cell
drc style @S@
puts "USRAIL_DRC_STYLE [drc list style]"
drc check
drc catchup
puts "USRAIL_DRC_COUNT [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "USRAIL_DRC_WHY [llength $boxes] $why"
    foreach b $boxes { puts "USRAIL_DRC_BOX $b $why" }
}
}]]
    return [parse_drc $output]
}

proc usrail::magic::parse_drc {output} {
    variable drc_style
    if {![regexp -line {^USRAIL_DRC_STYLE\s+(\S+)\s*$} $output -> style]} {
        usrail::fail "DRC style not reported by Magic"
    }
    if {$style ne $drc_style} {
        usrail::fail "DRC ran in style $style, not $drc_style (Magic keeps the old style when asked for an unknown one)"
    }
    if {![regexp -line {^USRAIL_DRC_COUNT\s+(\d+)\s*$} $output -> count]} {
        usrail::fail "DRC count missing from Magic output"
    }
    set why {}
    foreach {- n text} [regexp -all -inline -line {^USRAIL_DRC_WHY (\d+) (.*)$} $output] {
        lappend why $text $n
    }
    set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set boxes {}
    foreach {- x0 y0 x1 y1 text} [regexp -all -inline -line "^USRAIL_DRC_BOX ($num) ($num) ($num) ($num) (.*)\$" $output] {
        lappend boxes [list $x0 $y0 $x1 $y1 $text]
    }
    return [dict create count $count why $why boxes $boxes]
}

# Extraction for LVS (devices and connectivity, no parasitics) of the GDS read back
# into Magic, so LVS judges the file handed over, pins included; returns the netlist
# path. The read-back netlist must still have the cell's ports.
proc usrail::magic::extract_lvs {cell layout_dir dir ports} {
    run "extract $cell" $dir [string map [list @G@ [list [file join $layout_dir $cell.gds]] @C@ $cell] {
gds read @G@
load @C@
extract path .
extract all
ext2spice lvs
ext2spice -o @C@.lvs.spice
}]
    set netlist [file join $dir $cell.lvs.spice]
    if {![file exists $netlist]} { usrail::fail "extract $cell: Magic wrote no netlist in $dir" }
    set have [subckt_ports [usrail::read_text $netlist] $cell]
    set lost [lmap p $ports {expr {$p in $have ? [continue] : $p}}]
    if {[llength $lost]} {
        usrail::fail "LVS of $cell: the GDS read back has lost port(s) [join $lost {, }] (ports: $have)"
    }
    return $netlist
}

# Port names of a subcircuit in a SPICE netlist (continuation lines joined).
proc usrail::magic::subckt_ports {text cell} {
    regsub -all {\n\+} $text { } text
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} { return {} }
    return [lmap p $ports {expr {[string match *=* $p] ? [continue] : $p}}]
}

# RC extraction of the flattened cell in one extraction style (hierarchically extresist
# meshes nets no device touches), as a job; rc_netlist renames the subcircuit back to
# the cell so benches load either view.
proc usrail::magic::rc_job {cell layout_dir dir style} {
    return [job "pex $cell $style" $dir [string map [list @L@ [list $layout_dir] @C@ $cell @S@ $style] {
addpath @L@
load @C@
flatten @C@_pex
load @C@_pex
select top cell
extract style @S@
puts "USRAIL_STYLE_READBACK"
extract style
extract path .
extract do resistance
extract all
extresist all
ext2spice subcircuit top on
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o @C@_pex.raw.spice
}]]
}

proc usrail::magic::rc_netlist {cell dir style} {
    set output [finish "pex $cell $style" $dir]
    # Magic keeps the old style when asked for one it does not know: read it back.
    set got ""
    regexp {USRAIL_STYLE_READBACK\s*\nThe current style is "([^"]*)"} $output -> got
    if {$got ne $style} {
        usrail::fail "pex $cell: extraction style $style not in force (see [file join $dir run.out])"
    }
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
