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
#               values) of both sides: equal on the good layout, and equal to the census
#               the sign-off's LVS schematic asks for (read from it, per variant: the MOS
#               cap adds an nfet, the drawn MOM no device); on the `width` fault the deck
#               fails on the discharge device alone, a tenth of its fingers and width
#               short (48 fingers, 240 um).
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
# It runs after signoff.test, for each variant of the clamp (rclamp_mim, rclamp_mos,
# rclamp_mom: they differ in the detector, the twins and their faults are the same), and
# reads what the sign-off left: the GDS of the cell and of each fault, the fault's marked
# place, the schematic LVS compared with, and the sign-off's figures (result.tcl). All
# twin runs of all cells go side by side (every core, up to 8) under build/CELL/twin/.

usrail::kit::paths

namespace eval xc {
    variable cells {rclamp_mim rclamp_mos rclamp_mom}
    variable kit [usrail::kit::get root]
    variable drc_deck [file join $kit libs.tech klayout drc [usrail::kit::get name]_mr.drc]
    variable lvs_deck [file join $kit libs.tech klayout lvs sky130.lvs]
    variable script [file join $::repo lib usrail ktwin.py]
    # The rule groups of Magic's drc(full) that stand for the guard ring: latch-up
    # distances, tap rules, and "every tap contacted".
    variable ring_rules {^(LU\.|diff/tap\.|licon\.16$)}
    variable lu_faults {guardring ring_far ring_ntap}
    variable ring_faults {guardring ringgap ring_float ring_far ring_ntap}
    # runs at once: every core, up to 8 (the budget: 90 s wall on 8 cores)
    variable jobs [expr {min(8, [usrail::core_count])}]
    # the device classes of the kit's LVS deck, by the model the schematic calls (MOS and
    # poly resistors keep their own name; ktwin.py writes the MIM cap as the deck's model)
    variable mim_class SKY130_FD_PR__MODEL__CAP_MIM
}

proc xc::gds {cell {fault ""}} {
    if {$fault eq ""} { return [usrail::build_dir $cell layout $cell.gds] }
    return [usrail::build_dir $cell faults $fault layout $cell.gds]
}

# The schematic the sign-off's LVS compared the layout with (the drawn MOM is wiring
# there, not a device).
proc xc::schematic {cell} {
    set f [usrail::build_dir $cell lvs $cell.schematic_lvs.spice]
    if {![file exists $f]} { error "no LVS schematic of the sign-off: $f missing (run the sign-off first)" }
    return $f
}

proc xc::signoff_figure {cell step row} {
    set path [usrail::build_dir $cell $step result.tcl]
    if {![file exists $path]} { error "no sign-off figure $row: $path missing (run the sign-off first)" }
    foreach f [usrail::read_figures $path] {
        if {[dict get $f row] eq $row} { return [dict get $f value] }
    }
    error "no figure $row in $path"
}

# A twin run's folder, fresh, and its job name: CELL/WHAT/WHICH.
proc xc::home {cell name} {
    return [list [join [list $cell {*}$name] /] [usrail::fresh_dir [usrail::build_dir $cell twin {*}$name]]]
}

# The twin runs, as jobs: {name dir cmd}.
proc xc::ktwin_job {cell name what gds args} {
    variable script
    lassign [home $cell $name] job dir
    set cmd [list [usrail::guardring::python] $script $what $gds $cell]
    if {$what eq "lvs"} { lappend cmd [schematic $cell] }
    return [dict create name $job dir $dir cmd [list {*}$cmd $dir {*}$args]]
}

proc xc::ring_job {cell name gds} {
    variable script
    lassign [home $cell $name] job dir
    return [dict create name $job dir $dir cmd [list [usrail::guardring::python] $script \
        ring $gds $cell --lu-dist [usrail::guardring::lu_distance] --net VSS --vdd VDD]]
}

proc xc::magic_job {cell name gds} {
    lassign [home $cell $name] job dir
    # The GDS read back, not the Magic database the sign-off's DRC loads.
    return [usrail::magic::job $job $dir [string map [list @G@ [list $gds] @C@ $cell] {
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

# Runs every twin of every cell once, longest first (measured, 3 at a time: KLayout LVS
# 11-16 s, KLayout DRC 9-11 s, Magic drc(full) 6-9 s, the ring check 2-3 s); returns
# {NAME {code C output TEXT}}, NAME as CELL/WHAT/WHICH.
proc xc::results {} {
    variable results
    variable cells
    variable drc_deck
    variable lvs_deck
    variable lu_faults
    variable ring_faults
    variable jobs
    if {[info exists results]} { return $results }
    set by {lvs {} drc {} latchup {} ring {}}
    foreach cell $cells {
        set missing [lmap f [list [gds $cell] [gds $cell spacing] [gds $cell width] {*}[lmap f $ring_faults {gds $cell $f}]] {
            expr {[file exists $f] ? [continue] : $f}
        }]
        if {[llength $missing]} { error "no GDS from the sign-off: [join $missing {, }]" }
        dict lappend by lvs [ktwin_job $cell {lvs good} lvs [gds $cell] --deck $lvs_deck] \
            [ktwin_job $cell {lvs width} lvs [gds $cell width] --deck $lvs_deck]
        dict lappend by drc [ktwin_job $cell {drc good} drc [gds $cell] --deck $drc_deck] \
            [ktwin_job $cell {drc spacing} drc [gds $cell spacing] --deck $drc_deck]
        dict lappend by latchup [magic_job $cell {latchup good} [gds $cell]]
        foreach f $lu_faults { dict lappend by latchup [magic_job $cell [list latchup $f] [gds $cell $f]] }
        dict lappend by ring [ring_job $cell {ring good} [gds $cell]]
        foreach f $ring_faults { dict lappend by ring [ring_job $cell [list ring $f] [gds $cell $f]] }
    }
    set all [concat {*}[dict values $by]]
    set t0 [clock milliseconds]
    set cpu0 [usrail::profile::child_cpu]
    set codes [usrail::jobs::run_all $all $jobs]
    variable seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    variable cpu [expr {[usrail::profile::child_cpu] - $cpu0}]
    set results {}
    foreach j $all {
        set name [dict get $j name]
        dict set results $name [dict create code [dict get $codes $name] \
            output [usrail::read_text [file join [dict get $j dir] run.out]] dir [dict get $j dir]]
    }
    foreach cell $cells { summary $cell $results }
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

# The census the schematic itself asks for, read from the file the sign-off compared
# with: per device class, devices as the deck counts them (parallel devices joined: a
# MOS with the same gate, bulk, L and source/drain pair, a MIM cap with the same plates),
# gate fingers (nf, MOS only), total W (MOS), top-plate area (MIM) or width (resistor),
# and the L values; {CLASS {devices N fingers N size S l L1,L2,..}}, in the census's form.
proc xc::expected_census {cell} {
    variable mim_class
    set text [usrail::read_text [schematic $cell]]
    regsub -all {\n\+} $text { } text
    set inside 0
    set acc {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} { set inside [expr {[lindex $words 1] eq $cell}]; continue }
        if {[string tolower [lindex $words 0]] eq ".ends"} { set inside 0; continue }
        if {!$inside || ![regexp {^[Xx]} [lindex $words 0]]} { continue }
        set params {}
        set nets {}
        foreach w [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $w -> k v]} { dict set params [string tolower $k] $v } else { lappend nets $w }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set p [dict merge {nf 1 w 0 l 0} $params]
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            lassign $nets d g s b
            set cls [string toupper $model]
            set key [list [lsort [list $d $s]] $g $b [dict get $p l]]
            set fingers [dict get $p nf]
            set size [dict get $p w]
            set l [dict get $p l]
        } elseif {[regexp {^sky130_fd_pr__cap_mim_m3_1$} $model]} {
            set cls $mim_class
            set key $nets
            set fingers 0
            set size [expr {[dict get $p w] * [dict get $p l]}]
            set l ""
        } elseif {[regexp {^sky130_fd_pr__res_x?high_po_(\d+)p(\d+)$} $model -> a b]} {
            set cls [string toupper $model]
            set key [list [lsort [lrange $nets 0 1]] [dict get $p l]]
            set fingers 0
            set size $a.$b
            set l [dict get $p l]
        } else {
            error "$cell: no device class for $model in [schematic $cell]"
        }
        dict set acc $cls keys $key 1
        dict set acc $cls fingers [expr {([dict exists $acc $cls fingers] ? [dict get $acc $cls fingers] : 0) + $fingers}]
        dict set acc $cls size [expr {([dict exists $acc $cls size] ? [dict get $acc $cls size] : 0) + $size}]
        if {$l ne ""} { dict set acc $cls ls [format %g $l] 1 }
    }
    set out {}
    dict for {cls a} $acc {
        set ls [expr {[dict exists $a ls] ? [join [lsort -real [dict keys [dict get $a ls]]] ,] : "-"}]
        dict set out $cls [dict create devices [dict size [dict get $a keys]] fingers [dict get $a fingers] \
            size [format %.6g [dict get $a size]] l $ls]
    }
    return $out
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
proc xc::signoff_ring_line {cell} {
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

# One line per figure into build/CELL/twin/layout_figures.txt (and stdout): what the
# README quotes.
proc xc::summary {cell results} {
    variable seconds
    variable cpu
    variable jobs
    variable lu_faults
    variable ring_faults
    set lines [list [format "%s: twin runs of all cells: %d, %.1f s wall, %.1f s CPU, %d at a time" \
        $cell [dict size $results] $seconds $cpu $jobs]]
    foreach name {{drc good} {drc spacing}} {
        set n $cell/[join $name /]
        if {[catch {kdrc $n} d]} { lappend lines "$n: $d"; continue }
        lappend lines "KLayout DRC [lindex $name 1]: [dict get $d total] errors [dict get $d rules]"
    }
    foreach name {{lvs good} {lvs width}} {
        set n $cell/[join $name /]
        if {[catch {klvs $n} d]} { lappend lines "$n: $d"; continue }
        lappend lines "KLayout LVS [lindex $name 1]: [dict get $d verdict]"
        dict for {cls c} [dict get $d census] { lappend lines "  [census_line $cls $c]" }
        foreach p [dict get $d pairs] { lappend lines "  pair $p" }
    }
    foreach f [list good {*}$lu_faults] {
        if {[catch {mdrc $cell/latchup/$f} d]} { lappend lines "latchup/$f: $d"; continue }
        lappend lines "Magic drc(full) $f: [dict get $d ring] LU/tap rule markers (all rules: [dict get $d count] errors[expr {[dict size [dict get $d rules]] ? ", markers [dict get $d rules]" : ""}])"
    }
    foreach f [list good {*}$ring_faults] {
        if {[catch {kring $cell/ring/$f} d]} { lappend lines "ring/$f: $d"; continue }
        lappend lines "ktwin ring $f: [string range [dict get $d line] 11 end]"
    }
    usrail::write_text [usrail::build_dir $cell twin layout_figures.txt] [join $lines \n]\n
    foreach l $lines { puts "  $l" }
}

# ---- the tests, for each cell

foreach cell $xc::cells {
    set p [dict get [usrail::cell::load $cell] params]
    set nf [dict get $p discharge_nf]
    set w [dict get $p discharge_w]
    # the width fault draws 9 of each 10 discharge fingers (cells/rclamp/cell.tcl)
    set dropped [expr {$nf / 10}]
    set w_fault [expr {$w * ($nf - $dropped) / double($nf)}]

    # ---- drc_clean

    test xcheck-drc-good-$cell "$cell: KLayout's kit deck on the sign-off GDS: every group ran, 0 errors, as Magic's drc_clean" -body {
        set d [xc::kdrc $cell/drc/good]
        set ran [lmap g {feol beol offgrid} {expr {[dict get $d groups $g] > 0}}]
        list $ran [dict get $d total] [xc::signoff_figure $cell drc drc_clean]
    } -result {{1 1 1} 0 0}

    test xcheck-drc-spacing-$cell "$cell: the spacing fault: KLayout finds m1.2 at the place the layout marked" -body {
        set d [xc::kdrc $cell/drc/spacing]
        set mark [usrail::magic::fault_mark $cell [file dirname [xc::gds $cell spacing]]]
        set at 0
        foreach b [dict get $d boxes] {
            if {[lindex $b 0] eq "m1.2" && [usrail::faults::boxes_touch [lrange $b 1 4] $mark]} { incr at }
        }
        list [expr {[dict get $d total] > 0}] [dict exists $d rules m1.2] [expr {$at > 0}]
    } -result {1 1 1}

    # ---- lvs_match

    test xcheck-lvs-good-$cell "$cell: KLayout's kit LVS deck: the sign-off GDS matches the schematic, census equal per class" -body {
        set d [xc::klvs $cell/lvs/good]
        set unequal {}
        dict for {cls c} [dict get $d census] {
            if {[dict get $c layout] ne [dict get $c schematic]} { lappend unequal [xc::census_line $cls $c] }
        }
        set classes [expr {[lsort [dict keys [dict get $d census]]] eq [lsort [dict keys [xc::expected_census $cell]]]}]
        list [dict get $d verdict] $classes $unequal [dict get $d pairs] [xc::signoff_figure $cell lvs lvs_match]
    } -result {match 1 {} {} 1}

    # Both sides' census against the one the sign-off's schematic asks for: the discharge
    # device's fingers and width, the MOS cap's nfet (rclamp_mos), no device for the MOM.
    test xcheck-lvs-census-$cell "$cell: the census of both sides is the schematic's own, class by class" -body {
        set d [xc::klvs $cell/lvs/good]
        set want [xc::expected_census $cell]
        set off {}
        dict for {cls e} $want {
            foreach side {layout schematic} {
                if {![dict exists $d census $cls $side]} { lappend off "$cls $side: none"; continue }
                set got [dict get $d census $cls $side]
                dict for {k v} $e {
                    if {[dict get $got $k] ne $v} { lappend off "$cls $side $k: [dict get $got $k], schematic asks $v" }
                }
            }
        }
        set off
    } -result {}

    test xcheck-lvs-width-$cell "$cell: the width fault: the deck fails on XMD alone, $dropped fingers and [expr {$w - $w_fault}] um short" -body {
        set d [xc::klvs $cell/lvs/width]
        set c [dict get $d census SKY130_FD_PR__NFET_01V8]
        set others {}
        dict for {cls x} [dict get $d census] {
            if {$cls ne "SKY130_FD_PR__NFET_01V8" && [dict get $x layout] ne [dict get $x schematic]} { lappend others $cls }
        }
        set pair [format {schematic=MD params=L:%g/%g,W:%g/%g$} [dict get $p discharge_l] [dict get $p discharge_l] $w_fault $w]
        list [dict get $d verdict] [llength [dict get $d pairs]] [regexp $pair [lindex [dict get $d pairs] 0]] \
            [expr {[dict get $c schematic fingers] - [dict get $c layout fingers]}] \
            [format %.2f [expr {[dict get $c schematic size] - [dict get $c layout size]}]] $others
    } -result [list mismatch 1 1 $dropped [format %.2f [expr {$w - $w_fault}]] {}]

    # ---- guard_ring

    test xcheck-ring-good-$cell "$cell: Magic's latch-up and tap rules on the sign-off GDS: none, as guardring.py passes" -body {
        set d [xc::mdrc $cell/latchup/good]
        list [dict get $d ring] [dict get $d count] [xc::signoff_figure $cell guardring guard_ring]
    } -result {0 0 1}

    test xcheck-ring-faults-magic-$cell "$cell: guardring, ring_far, ring_ntap: Magic's LU.2 fires on each" -body {
        lmap f $xc::lu_faults {
            set d [xc::mdrc $cell/latchup/$f]
            expr {[dict get $d ring] > 0 && [dict exists $d rules LU.2]}
        }
    } -result {1 1 1}

    test xcheck-ring-geometric-$cell "$cell: the second ring check passes the good layout, at guardring.py's largest distance, every discharge finger found" -body {
        set d [xc::kring $cell/ring/good]
        set line [xc::signoff_ring_line $cell]
        regexp {max_dist_um=(\S+)} $line -> theirs
        set ours [dict get $d fields worst_um]
        list [dict get $d verdict] [lindex $line 1] [dict get $d fields fingers] [dict get $d fields outside] \
            [dict get $d fields beyond] [expr {abs($ours - $theirs) <= 0.02}]
    } -result [list PASS PASS $nf 0 0 1]

    test xcheck-ring-geometric-faults-$cell "$cell: the second ring check fails every ring fault" -body {
        lmap f $xc::ring_faults { dict get [xc::kring $cell/ring/$f] verdict }
    } -result {FAIL FAIL FAIL FAIL FAIL}
}

test xcheck-layout-runtime {the layout twins of all three cells take under 90 s wall at 8 at a time (scaled when fewer cores run them)} -body {
    xc::results
    set bound [expr {90.0 * 8 / $xc::jobs}]
    if {$xc::seconds >= $bound} { error [format "%.1f s wall, over %.0f s at %d at a time" $xc::seconds $bound $xc::jobs] }
    return ok
} -result ok
