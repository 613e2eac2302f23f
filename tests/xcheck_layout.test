# Independent twins of the sign-off's layout figures (issue 7): each figure measured a
# second time by another tool on the same GDS, so that a wrong figure shows up as a
# disagreement, and each twin must also see the planted fault its figure exists for.
#
#   drc_clean   Magic drc(full) = 0  <->  the kit's KLayout DRC deck (sky130A_mr.drc),
#               front-end, back-end and off-grid/angle groups: 0 on the good layout, and
#               on the `spacing` fault an m1.2 marker at the planted place.
#               Left out, with the reason: the seal-ring group (no seal ring in a cell),
#               the floating-metal group (optional, no rule of the manual), and the
#               density deck (met_min_ca_density.lydrc: chip-level windows after fill,
#               meaningless on a 48 x 98 um cell). All other rules of the deck run; it
#               finds nothing on the good layout, so no rule had to be left out of the
#               comparison as one Magic implements differently.
#   lvs_match   Magic extraction + netgen  <->  the kit's KLayout LVS deck (sky130.lvs):
#               its own extraction and comparison against the same schematic, and a
#               device census per class (devices, gate fingers, total W or MIM area, L
#               values) of both sides: equal on the good layout; on the `width` fault
#               the deck fails on the discharge device alone, 48 fingers and 240 um short.
#   guard_ring  guardring.py (KLayout netlist extraction, Minkowski sums of the cuts)
#               <->  two twins:
#               - Magic's own latch-up and tap rules (LU.*, diff/tap.*, licon.16) of
#                 drc(full), on the GDS read back: none on the good layout, some on
#                 `guardring`, `ring_far` and `ring_ntap` (`ringgap` and `ring_float` keep
#                 the substrate tapped within 15 um: Magic cannot see them).
#               - ktwin.py ring, written apart from guardring.py: nets grown from the port
#                 labels shape by shape (no netlist extractor), rings tied where a VSS
#                 licon sits on them, the largest distance from a discharge diffusion to
#                 a tied contact by a branch-and-bound search. PASS on the good layout
#                 with the same largest distance as guardring.py (within 0.02 um), FAIL
#                 on all five ring faults.
#
# It runs after signoff.test and reads what the sign-off left: the GDS of the cell and of
# each fault, the fault's marked place, and the sign-off's figures (result.tcl). All twin
# runs go side by side (3 at a time) under build/rclamp/twin/.

usrail::kit::paths

namespace eval xc {
    variable cell rclamp
    variable kit [usrail::kit::get root]
    variable drc_deck [file join $kit libs.tech klayout drc [usrail::kit::get name]_mr.drc]
    variable lvs_deck [file join $kit libs.tech klayout lvs sky130.lvs]
    variable script [file join $::repo lib usrail ktwin.py]
    # The rule groups of Magic's drc(full) that stand for the guard ring: latch-up
    # distances, tap rules, and "every tap contacted".
    variable ring_rules {^(LU\.|diff/tap\.|licon\.16$)}
    variable lu_faults {guardring ring_far ring_ntap}
    variable ring_faults {guardring ringgap ring_float ring_far ring_ntap}
}

proc xc::gds {{fault ""}} {
    variable cell
    if {$fault eq ""} { return [usrail::build_dir $cell layout $cell.gds] }
    return [usrail::build_dir $cell faults $fault layout $cell.gds]
}

proc xc::signoff_figure {step row} {
    variable cell
    set path [usrail::build_dir $cell $step result.tcl]
    if {![file exists $path]} { error "no sign-off figure $row: $path missing (run the sign-off first)" }
    foreach f [usrail::read_figures $path] {
        if {[dict get $f row] eq $row} { return [dict get $f value] }
    }
    error "no figure $row in $path"
}

# The twin runs, as jobs: {name dir cmd}.
proc xc::ktwin_job {name what gds args} {
    variable cell
    variable script
    set dir [usrail::fresh_dir [usrail::build_dir $cell twin {*}$name]]
    set cmd [list [usrail::guardring::python] $script $what $gds $cell]
    if {$what eq "lvs"} {
        # the schematic as the sign-off renders it for netgen
        lappend cmd [usrail::cell::schematic [usrail::cell::load $cell] $dir]
    }
    return [dict create name [join $name /] dir $dir cmd [list {*}$cmd $dir {*}$args]]
}

proc xc::ring_job {name gds} {
    variable cell
    variable script
    set dir [usrail::fresh_dir [usrail::build_dir $cell twin {*}$name]]
    return [dict create name [join $name /] dir $dir cmd [list [usrail::guardring::python] $script \
        ring $gds $cell --lu-dist [usrail::guardring::lu_distance] --net VSS --vdd VDD]]
}

proc xc::magic_job {name gds} {
    variable cell
    set dir [usrail::fresh_dir [usrail::build_dir $cell twin {*}$name]]
    # The GDS read back, not the Magic database the sign-off's DRC loads.
    return [usrail::magic::job [join $name /] $dir [string map [list @G@ [list $gds] @C@ $cell] {
gds read @G@
load @C@
flatten @C@_twin
load @C@_twin
select top cell
drc style drc(full)
puts "XC_STYLE [drc list style]"
drc check
drc catchup
puts "XC_COUNT [drc list count total]"
foreach {why boxes} [drc listall why] { puts "XC_WHY [llength $boxes] $why" }
}]]
}

# Runs every twin once; returns {NAME {code C output TEXT}}.
proc xc::results {} {
    variable results
    variable drc_deck
    variable lvs_deck
    variable lu_faults
    variable ring_faults
    if {[info exists results]} { return $results }
    set missing [lmap f [list [gds] [gds spacing] [gds width] {*}[lmap f $ring_faults {gds $f}]] {
        expr {[file exists $f] ? [continue] : $f}
    }]
    if {[llength $missing]} { error "no GDS from the sign-off: [join $missing {, }]" }
    set jobs [list \
        [ktwin_job {drc good} drc [gds] --deck $drc_deck] \
        [ktwin_job {drc spacing} drc [gds spacing] --deck $drc_deck] \
        [ktwin_job {lvs good} lvs [gds] --deck $lvs_deck] \
        [ktwin_job {lvs width} lvs [gds width] --deck $lvs_deck] \
        [magic_job {latchup good} [gds]]]
    foreach f $lu_faults { lappend jobs [magic_job [list latchup $f] [gds $f]] }
    lappend jobs [ring_job {ring good} [gds]]
    foreach f $ring_faults { lappend jobs [ring_job [list ring $f] [gds $f]] }
    set t0 [clock milliseconds]
    set codes [usrail::jobs::run_all $jobs [expr {min(3, [usrail::core_count])}]]
    variable seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set results {}
    foreach j $jobs {
        set name [dict get $j name]
        dict set results $name [dict create code [dict get $codes $name] \
            output [usrail::read_text [file join [dict get $j dir] run.out]] dir [dict get $j dir]]
    }
    summary $results
    return $results
}

proc xc::output {name} {
    set r [dict get [results] $name]
    set out [dict get $r output]
    if {[regexp -line {^(KTWIN_ERROR|USRAIL_ERROR) (.*)$} $out line]} {
        error "$name: $line (see [dict get $r dir])"
    }
    return $out
}

# ---- parsed figures

# KLayout DRC: {groups {feol N ..} total N rules {RULE COUNT ..} boxes {{RULE X0 Y0 X1 Y1} ..}}
proc xc::kdrc {name} {
    set out [output $name]
    if {![regexp -line {^KTWIN_DRC_TOTAL (\d+)$} $out -> total]} { error "$name: no KTWIN_DRC_TOTAL" }
    regexp -line {^KTWIN_DRC_GROUPS (.*)$} $out -> g
    set groups [dict create {*}[string map {= " "} $g]]
    set rules {}
    foreach {- rule n} [regexp -all -inline -line {^KTWIN_DRC_RULE (\S+) (\d+) .*$} $out] {
        dict set rules $rule $n
    }
    set boxes [lmap {- b} [regexp -all -inline -line {^KTWIN_DRC_BOX (.*)$} $out] { set b }]
    return [dict create groups $groups total $total rules $rules boxes $boxes]
}

# KLayout LVS: {verdict match|mismatch census {CLASS {layout {..} schematic {..}}} pairs {LINE ..}}
proc xc::klvs {name} {
    set out [output $name]
    if {![regexp -line {^KTWIN_LVS_VERDICT (\S+) } $out -> verdict]} { error "$name: no KTWIN_LVS_VERDICT" }
    set census {}
    foreach {- cls side n f size l} [regexp -all -inline -line \
            {^KTWIN_LVS_CENSUS (\S+) side=(\S+) devices=(\d+) fingers=(\d+) size=(\S+) l=(\S+)$} $out] {
        dict set census $cls $side [dict create devices $n fingers $f size $size l $l]
    }
    set pairs [lmap {- p} [regexp -all -inline -line {^KTWIN_LVS_PAIR (.*)$} $out] { set p }]
    return [dict create verdict $verdict census $census pairs $pairs]
}

# Magic drc(full) on the GDS: {count N rules {RULE COUNT ..} ring N}, ring = errors of
# the latch-up and tap rules. The rule id is the last parenthesised word of the text.
proc xc::mdrc {name} {
    variable ring_rules
    set out [output $name]
    if {![regexp -line {^XC_STYLE (\S+)} $out -> style] || $style ne "drc(full)"} {
        error "$name: Magic DRC did not run in drc(full)"
    }
    if {![regexp -line {^XC_COUNT (\d+)} $out -> count]} { error "$name: no DRC count" }
    set rules {}
    set ring 0
    foreach {- n why} [regexp -all -inline -line {^XC_WHY (\d+) (.*)$} $out] {
        set rule ?
        regexp {\(([^()]*)\)\s*$} $why -> rule
        dict incr rules $rule $n
        if {[regexp $ring_rules $rule]} { incr ring $n }
    }
    return [dict create count $count rules $rules ring $ring]
}

# ktwin.py ring: {verdict PASS|FAIL fields {key value ..} line TEXT}
proc xc::kring {name} {
    set out [output $name]
    if {![regexp -line {^KTWIN_RING (PASS|FAIL) (.*)$} $out line verdict rest]} { error "$name: no KTWIN_RING line" }
    regsub {\s*reason=".*$} $rest {} rest
    set fields {}
    foreach kv $rest { lassign [split $kv =] k v; dict set fields $k $v }
    return [dict create verdict $verdict fields $fields line $line]
}

# The sign-off's own guard-ring line (guardring.py on the good layout).
proc xc::signoff_ring_line {} {
    variable cell
    set path [usrail::build_dir $cell guardring run.out]
    if {![file exists $path] || ![regexp -line {^GUARDRING (PASS|FAIL) .*$} [usrail::read_text $path] line]} {
        error "no guard-ring verdict of the sign-off in $path"
    }
    return $line
}

proc xc::census_line {cls c} {
    set l [dict get $c layout]
    set s [dict get $c schematic]
    return [format "%s: %d/%d devices, %d/%d fingers, size %s/%s, L %s/%s" $cls \
        [dict get $l devices] [dict get $s devices] [dict get $l fingers] [dict get $s fingers] \
        [dict get $l size] [dict get $s size] [dict get $l l] [dict get $s l]]
}

# One line per figure into build/rclamp/twin/layout_figures.txt (and stdout): what the
# README quotes.
proc xc::summary {results} {
    variable cell
    variable seconds
    variable lu_faults
    set lines [list [format "twin runs: %d, %.1f s wall" [dict size $results] $seconds]]
    foreach name {{drc good} {drc spacing}} {
        if {[catch {kdrc [join $name /]} d]} { lappend lines "[join $name /]: $d"; continue }
        lappend lines "KLayout DRC [lindex $name 1]: [dict get $d total] errors [dict get $d rules]"
    }
    foreach name {{lvs good} {lvs width}} {
        if {[catch {klvs [join $name /]} d]} { lappend lines "[join $name /]: $d"; continue }
        lappend lines "KLayout LVS [lindex $name 1]: [dict get $d verdict]"
        dict for {cls c} [dict get $d census] { lappend lines "  [census_line $cls $c]" }
        foreach p [dict get $d pairs] { lappend lines "  pair $p" }
    }
    foreach f [list good {*}$lu_faults] {
        if {[catch {mdrc latchup/$f} d]} { lappend lines "latchup/$f: $d"; continue }
        lappend lines "Magic drc(full) $f: [dict get $d ring] LU/tap rule markers (all rules: [dict get $d count] errors[expr {[dict size [dict get $d rules]] ? ", markers [dict get $d rules]" : ""}])"
    }
    variable ring_faults
    foreach f [list good {*}$ring_faults] {
        if {[catch {kring ring/$f} d]} { lappend lines "ring/$f: $d"; continue }
        lappend lines "ktwin ring $f: [string range [dict get $d line] 11 end]"
    }
    usrail::write_text [usrail::build_dir $cell twin layout_figures.txt] [join $lines \n]\n
    foreach l $lines { puts "  $l" }
}

# ---- drc_clean

test xcheck-drc-good {KLayout's kit deck on the sign-off GDS: every group ran, 0 errors, as Magic's drc_clean} -body {
    set d [xc::kdrc drc/good]
    set ran [lmap g {feol beol offgrid} {expr {[dict get $d groups $g] > 0}}]
    list $ran [dict get $d total] [xc::signoff_figure drc drc_clean]
} -result {{1 1 1} 0 0}

test xcheck-drc-spacing {the spacing fault: KLayout finds m1.2 at the place the layout marked} -body {
    set d [xc::kdrc drc/spacing]
    set mark [usrail::magic::fault_mark rclamp [file dirname [xc::gds spacing]]]
    set at 0
    foreach b [dict get $d boxes] {
        if {[lindex $b 0] eq "m1.2" && [usrail::faults::boxes_touch [lrange $b 1 4] $mark]} { incr at }
    }
    list [expr {[dict get $d total] > 0}] [dict exists $d rules m1.2] [expr {$at > 0}]
} -result {1 1 1}

# ---- lvs_match

test xcheck-lvs-good {KLayout's kit LVS deck: the sign-off GDS matches the schematic, census equal per class} -body {
    set d [xc::klvs lvs/good]
    set unequal {}
    dict for {cls c} [dict get $d census] {
        if {[dict get $c layout] ne [dict get $c schematic]} { lappend unequal [xc::census_line $cls $c] }
    }
    list [dict get $d verdict] [dict size [dict get $d census]] $unequal [dict get $d pairs] \
        [xc::signoff_figure lvs lvs_match]
} -result {match 4 {} {} 1}

# nfet_01v8: XMD (480 fingers, 2400 um, L 0.25), XN2 (4, 8 um), XN1 (2 um), XN3 (0.42 um,
# L 3), XNB (0.42 um, L 4: the gate bleed of issue 9's release)
test xcheck-lvs-census {the census counts the discharge device's 480 fingers and 2400 um on both sides} -body {
    set c [dict get [xc::klvs lvs/good] census SKY130_FD_PR__NFET_01V8]
    lmap side {layout schematic} {
        list [dict get $c $side devices] [dict get $c $side fingers] [dict get $c $side size] [dict get $c $side l]
    }
} -result {{5 487 2410.84 0.15,0.25,3,4} {5 487 2410.84 0.15,0.25,3,4}}

test xcheck-lvs-width {the width fault: the deck fails on XMD alone, 48 fingers and 240 um short} -body {
    set d [xc::klvs lvs/width]
    set c [dict get $d census SKY130_FD_PR__NFET_01V8]
    set others {}
    dict for {cls x} [dict get $d census] {
        if {$cls ne "SKY130_FD_PR__NFET_01V8" && [dict get $x layout] ne [dict get $x schematic]} { lappend others $cls }
    }
    list [dict get $d verdict] [llength [dict get $d pairs]] \
        [regexp {schematic=MD params=L:0.25/0.25,W:2160/2400$} [lindex [dict get $d pairs] 0]] \
        [expr {[dict get $c schematic fingers] - [dict get $c layout fingers]}] \
        [format %.2f [expr {[dict get $c schematic size] - [dict get $c layout size]}]] $others
} -result {mismatch 1 1 48 240.00 {}}

# ---- guard_ring

test xcheck-ring-good {Magic's latch-up and tap rules on the sign-off GDS: none, as guardring.py passes} -body {
    set d [xc::mdrc latchup/good]
    list [dict get $d ring] [dict get $d count] [xc::signoff_figure guardring guard_ring]
} -result {0 0 1}

test xcheck-ring-faults-magic {guardring, ring_far, ring_ntap: Magic's LU.2 fires on each} -body {
    lmap f $xc::lu_faults {
        set d [xc::mdrc latchup/$f]
        expr {[dict get $d ring] > 0 && [dict exists $d rules LU.2]}
    }
} -result {1 1 1}

test xcheck-ring-geometric {the second ring check passes the good layout, at guardring.py's largest distance} -body {
    set d [xc::kring ring/good]
    set line [xc::signoff_ring_line]
    regexp {max_dist_um=(\S+)} $line -> theirs
    set ours [dict get $d fields worst_um]
    list [dict get $d verdict] [lindex $line 1] [dict get $d fields fingers] [dict get $d fields outside] \
        [dict get $d fields beyond] [expr {abs($ours - $theirs) <= 0.02}]
} -result {PASS PASS 480 0 0 1}

test xcheck-ring-geometric-faults {the second ring check fails every ring fault} -body {
    lmap f $xc::ring_faults { dict get [xc::kring ring/$f] verdict }
} -result {FAIL FAIL FAIL FAIL FAIL}

test xcheck-runtime {the twins take under 90 s wall} -body {
    xc::results
    expr {$xc::seconds < 90}
} -result 1
