# Calculated rows. A row with `bench calc` and `calc {NAME ARG ...}` has no run of its
# own: `check` derives its figures from the judged lines of the other rows of the same
# cell. Each calculation is a namespace usrail::calc::NAME with two procs:
#   check ROWS ARG ...   refuses arguments that name no row of the cell (an error)
#   rows ARG ...         the rows of the cell it reads by name ({} when it reads a view)
#   derive CTX ARG ...   CTX {lines JUDGED params PARAMS}; returns {figures F expected
#                        CORNERS stale REASON why REASON drift REASON}: figures in the
#                        row's unit, the corners it must have a figure at, why its inputs
#                        are stale ("" when fresh), why it fails ("" to let the limit say),
#                        and the drift of a line it reads from its calibration ("" when
#                        none: the row then fails with that line's reason)
# A new kind of calculation is a new namespace here, not a branch in the report.

namespace eval usrail::calc {}

proc usrail::calc::known {} {
    return [lsort [lmap ns [namespace children ::usrail::calc] {namespace tail $ns}]]
}

proc usrail::calc::check {calc rows} {
    set args [lassign $calc name]
    if {$name ni [known]} { error "unknown calculation '$name' (known: [join [known] {, }])" }
    ${name}::check $rows {*}$args
}

# The rows a calculation reads by name (a fault's catcher is measured through them).
proc usrail::calc::rows {calc} {
    set args [lassign $calc name]
    return [${name}::rows {*}$args]
}

proc usrail::calc::derive {calc ctx} {
    set args [lassign $calc name]
    return [dict merge {figures {} expected {} stale "" why "" drift ""} [${name}::derive $ctx {*}$args]]
}

# The judged lines of one view of the cell's binding rows, corner and mismatch lines
# alike ({ID VIEW} and {ID "VIEW mm"}).
proc usrail::calc::view_lines {lines view} {
    return [dict filter $lines script {key j} {expr {[lindex $key 1] in [list $view "$view mm"]}}]
}

# The rows of lines whose figures are stale, for a reason line.
proc usrail::calc::stale_rows {lines} {
    set rows [lsort -unique [lmap {key j} $lines {
        expr {[llength [dict get $j stale]] ? [lindex $key 0] : [continue]}
    }]]
    return [join $rows {, }]
}

# ---- all_pass VIEW: 1 when every binding line of VIEW passes ---------------------------
# (pex_meets: the extracted clamp meets its rows). No figure while none of them was
# measured; 0 when any misses or lacks a figure.
namespace eval usrail::calc::all_pass {}

proc usrail::calc::all_pass::check {rows view args} {
    if {[llength $args] || $view ni $usrail::spec::views} {
        error "expected 'all_pass VIEW' with VIEW one of: $usrail::spec::views"
    }
}

proc usrail::calc::all_pass::rows {view} {
    return {}
}

proc usrail::calc::all_pass::derive {ctx view} {
    # binding lines only (stretch statuses are lower case: they gate nothing)
    set lines [dict filter [usrail::calc::view_lines [dict get $ctx lines] $view] script {key j} {
        expr {[dict get $j status] in {PASS FAIL UNMET}}
    }]
    set old [usrail::calc::stale_rows $lines]
    set stale [expr {$old eq "" ? "" : "$view figures of $old"}]
    set measured [dict filter $lines script {key j} {expr {[dict get $j status] ne "UNMET" || [llength [dict get $j stale]]}}]
    if {![dict size $measured]} { return [dict create stale $stale] }
    set misses [lsort -unique [lmap {key j} $lines {expr {[dict get $j status] eq "PASS" ? [continue] : [lindex $key 0]}}]]
    set ok [expr {![llength $misses]}]
    return [dict create figures [list [usrail::figure - $ok view $view]] stale $stale \
        why [expr {$ok ? "" : "$view view misses [join $misses {, }]"}]]
}

# ---- rel_diff A B: |A - B| / |B| in %, corner by corner ---------------------------------
# An operand is ROW (a row judged as one line: a step's figure), ROW/VIEW (one view of a
# simulated row, its corner runs) or param:NAME (a cell parameter, in SI units). The
# corners are B's (A's when B is a parameter): a corner of B that A lacks is missing.
namespace eval usrail::calc::rel_diff {}

proc usrail::calc::rel_diff::check {rows a b args} {
    if {[llength $args]} { error "expected 'rel_diff A B'" }
    foreach op [list $a $b] {
        if {[string match param:* $op]} {
            if {$op eq $a} { error "A must be a row's figure, not a parameter" }
            continue
        }
        lassign [split $op /] id view
        if {![dict exists $rows $id]} { error "no row '$id' of this cell" }
        set row [dict get $rows $id]
        if {[dict get $row bench] eq "calc"} { error "row $id is itself calculated" }
        set sim [usrail::spec::is_sim_row $row]
        if {$sim && $view eq ""} { error "$id is simulated: name its view, $id/VIEW" }
        if {!$sim && $view ne ""} { error "$id has no views (bench [dict get $row bench])" }
        if {$sim && $view ni [dict get $row views]} {
            error "row $id has no view '$view' (its views: [dict get $row views])"
        }
    }
}

proc usrail::calc::rel_diff::rows {a b} {
    return [lsort -unique [lmap op [list $a $b] {
        expr {[string match param:* $op] ? [continue] : [lindex [split $op /] 0]}
    }]]
}

# The corner figures of one operand: {CORNER VALUE ...}; stale: the operand's stale rows;
# drift: its line's drift from its calibration ("" when none).
proc usrail::calc::rel_diff::operand {ctx op} {
    if {[string match param:* $op]} {
        set name [string range $op 6 end]
        if {![dict exists $ctx params $name]} { error "no cell parameter '$name'" }
        return [dict create param [dict get $ctx params $name] values {} stale "" drift ""]
    }
    lassign [split $op /] id view
    if {$view eq ""} { set view - }
    set key [list $id $view]
    if {![dict exists $ctx lines $key]} { return [dict create values {} stale "" drift ""] }
    set j [dict get $ctx lines $key]
    set values {}
    foreach f [dict get $j figs] { dict set values [dict get $f corner] [dict get $f value] }
    set stale [expr {[llength [dict get $j stale]] ? $op : ""}]
    set drift [expr {[dict exists $j drift] ? [dict get $j drift] : ""}]
    return [dict create values $values stale $stale drift $drift]
}

proc usrail::calc::rel_diff::derive {ctx a b} {
    set A [operand $ctx $a]
    set B [operand $ctx $b]
    set stale [join [lmap o [list $A $B] {expr {[dict get $o stale] eq "" ? [continue] : [dict get $o stale]}}] {, }]
    set drift [join [lsort -unique [lmap o [list $A $B] {expr {[dict get $o drift] eq "" ? [continue] : [dict get $o drift]}}]] "; "]
    set ref [expr {[dict exists $B param] ? [dict get $A values] : [dict get $B values]}]
    set figures {}
    dict for {corner -} $ref {
        if {![dict exists $A values $corner]} { continue }
        set av [dict get $A values $corner]
        set bv [expr {[dict exists $B param] ? [dict get $B param] : [dict get $B values $corner]}]
        if {$bv == 0} { continue }
        lappend figures [usrail::figure - [expr {100.0 * abs($av - $bv) / abs(double($bv))}] corner $corner]
    }
    return [dict create figures $figures expected [dict keys $ref] \
        stale [expr {$stale eq "" ? "" : "figures of $stale"}] drift $drift]
}
