# The specification table (spec/usrail.spec): corners, corner sets, bench conditions,
# Monte Carlo settings, the milestones and the release mark, and the rows: each cell
# folder's datasheet (`datasheet FOLDER FILE`), whose rows bind every cell of the folder
# (its variants), so rows are keyed by cell: a row of cells/rclamp's datasheet is a row of
# rclamp_mim, of rclamp_mos and of rclamp_mom, each judged on its own figures.
# Parsed in safe interpreters so a spec or datasheet can only declare, never run code.

namespace eval usrail::spec {
    variable ops     {<= >= ==}
    variable kinds   {binding stretch}
    # what measures a row besides a bench: a sign-off step, a calculation over other
    # rows' figures (lib/usrail/calc.tcl), or none yet
    variable steps   {layout drc lvs guardring pex faults wire momcap calc none}
    # the simulated views: the transistor netlist (schematic), its RC extraction
    # (extracted), and the Verilog-A model with its parameters fitted per corner
    # (behavioural, lib/usrail/beh.tcl)
    variable views   {schematic extracted behavioural}
    # the views mismatch runs are made in: the behavioural model has one set of
    # parameters per corner and no mismatch
    variable mismatch_views {schematic extracted}
    variable units   {V 1 mV 1e-3 A 1 mA 1e-3 uA 1e-6 nA 1e-9 pA 1e-12
                      s 1 us 1e-6 ns 1e-9 mm2 1 um2 1e-6 % 1 count 1 bool 1 Ohm 1 mOhm 1e-3
                      pF 1e-12 fF 1e-15}
    # a row's cells: the datasheet's (all cells of its folder), narrowed by `cells`; a row
    # written in the spec itself names them with `cell` or `cells`
    variable required {text brief limit unit kind bench}
    variable optional {cell cells reason measure corners views conditions mismatch calc}
    # corner keys: the kit's FET section, its R/C set (the kit's ll hh hl lh naming:
    # first letter resistors, second capacitors; tt = nominal), temperature, and the
    # Magic extraction style the extracted view of that corner is simulated on
    variable corner_keys {fet rc temp rcx}
    variable fet_sections {tt ff ss sf fs}
    variable rc_sets {tt ll hh hl lh}
    variable rcx_styles {nom hrhc lrlc hrlc lrhc}
}

proc usrail::spec::default_file {} {
    return [file join $usrail::root spec usrail.spec]
}

proc usrail::spec::bad {file message} {
    return -code error -errorcode {USRAIL SPEC} "usrail: spec $file: $message"
}

# Returns {released B milestones {N ..} frozen {ROW LIMIT ..} montecarlo {runs R seed S}
#          conditions {..} corners {NAME {fet F rc R temp T rcx X}} cornersets {NAME {..}}
#          rows {CELL {ID ROW ..} ..}}; every row carries `cell`, the cell it binds.
proc usrail::spec::load {{file ""}} {
    if {$file eq ""} { set file [default_file] }
    if {![file readable $file]} { bad $file "cannot read the file" }
    variable parsed [dict create released 0 milestones {} frozen {} \
        montecarlo {runs 0 seed 0} conditions {} corners {} cornersets {} rows {}]
    variable seen {}
    variable declared {}
    declare_file $file {corner cornerset row released milestone montecarlo conditions datasheet} {}
    set state $parsed
    dict for {name members} [dict get $state cornersets] {
        foreach c $members {
            if {![dict exists $state corners $c]} { bad $file "cornerset $name: unknown corner '$c'" }
        }
    }
    foreach d $declared {
        lassign $d where cell id row
        dict set state rows $cell $id [check_row $where $id [dict set row cell $cell] $state]
    }
    # a calculation names other rows of its cell: checked once all are in
    foreach d $declared {
        lassign $d where cell id
        set row [dict get $state rows $cell $id]
        if {[dict get $row bench] eq "calc"} { check_calc $where $cell $id $row [dict get $state rows $cell] }
    }
    check_milestone $file $state
    return $state
}

# Evaluates one spec or datasheet file in a safe interpreter that knows only `commands`;
# cells: the cells a datasheet's rows bind ({} in the spec itself).
proc usrail::spec::declare_file {file commands cells} {
    set interp [interp create -safe]
    foreach cmd $commands {
        interp alias $interp $cmd {} usrail::spec::declare_$cmd $file $cells
    }
    try {
        $interp eval [usrail::read_text $file]
    } trap {USRAIL} {msg opts} {
        return -options $opts $msg
    } on error {msg} {
        bad $file $msg
    } finally {
        interp delete $interp
    }
}

# `datasheet FOLDER FILE`: the rows of FILE (beside the spec) bind every cell of the cell
# folder FOLDER; a datasheet declares rows and nothing else.
proc usrail::spec::declare_datasheet {file - folder path} {
    set cells [usrail::cell::of_folder $folder]
    if {![llength $cells]} {
        bad $file "datasheet $folder: no cell folder cells/$folder (known cells: [join [usrail::cell::known] {, }])"
    }
    set sheet [file join [file dirname $file] $path]
    if {![file readable $sheet]} { bad $file "datasheet $folder: cannot read $sheet" }
    declare_file $sheet row $cells
}

# A statement that sets one thing for the whole table may appear once: a second one
# would silently win over the first.
proc usrail::spec::once {file what} {
    variable seen
    if {$what in $seen} { bad $file "'$what' declared twice" }
    lappend seen $what
}

proc usrail::spec::declare_released {file - value} {
    variable parsed
    once $file released
    if {![string is boolean -strict $value]} { bad $file "released must be yes or no, not '$value'" }
    dict set parsed released [string is true $value]
}

# `milestone N RECORD`: the limits fixed at milestone N, in the file RECORD beside the
# spec (lines `ROW {OP VALUE}`); from then on no limit in force may differ from it. A
# later milestone records the rows added since (new blocks, new gates), never a limit
# moved: a row recorded twice must keep its limit.
proc usrail::spec::declare_milestone {file - number record} {
    variable parsed
    once $file "milestone $number"
    if {![string is integer -strict $number] || $number < 1} {
        bad $file "milestone must be a positive integer, not '$number'"
    }
    set path [file join [file dirname $file] $record]
    if {![file readable $path]} { bad $file "milestone $number: no record file $path" }
    set frozen [dict get $parsed frozen]
    foreach line [split [usrail::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[catch {llength $line} n] || $n != 2} { bad $file "milestone record $path: bad line '$line'" }
        lassign $line id limit
        if {[dict exists $frozen $id] && [dict get $frozen $id] ne $limit} {
            bad $file "milestone $number: row $id recorded again at $limit, fixed before at [dict get $frozen $id]"
        }
        dict set frozen $id $limit
    }
    dict lappend parsed milestones $number
    dict set parsed frozen $frozen
}

proc usrail::spec::declare_montecarlo {file - args} {
    variable parsed
    once $file montecarlo
    if {[llength $args] != 4 || [lindex $args 0] ne "runs" || [lindex $args 2] ne "seed"} {
        bad $file "expected 'montecarlo runs N seed S'"
    }
    lassign $args - runs - seed
    foreach v [list $runs $seed] {
        if {![string is integer -strict $v] || $v < 1} { bad $file "montecarlo: '$v' is not a positive integer" }
    }
    dict set parsed montecarlo [dict create runs $runs seed $seed]
}

# Bench conditions every template may use (supply, pulse, ramp); a row overrides some.
proc usrail::spec::declare_conditions {file - body} {
    variable parsed
    once $file conditions
    if {[catch {dict size $body}] || [llength [lsort -unique [dict keys $body]]] != [llength $body] / 2} {
        bad $file "conditions: not a list of name value pairs, each name once"
    }
    dict set parsed conditions $body
}

proc usrail::spec::declare_corner {file - name args} {
    variable parsed
    variable corner_keys
    variable fet_sections; variable rc_sets; variable rcx_styles
    if {[dict exists $parsed corners $name]} { bad $file "corner $name: declared twice" }
    if {[catch {dict size $args}] || [lsort [dict keys $args]] ne [lsort $corner_keys]} {
        bad $file "corner $name: expected 'corner NAME fet F rc RC temp DEGC rcx STYLE'"
    }
    foreach {key known} [list fet $fet_sections rc $rc_sets rcx $rcx_styles] {
        if {[dict get $args $key] ni $known} {
            bad $file "corner $name: $key '[dict get $args $key]' is not one of: $known"
        }
    }
    if {![string is double -strict [dict get $args temp]]} {
        bad $file "corner $name: temp '[dict get $args temp]' is not a number"
    }
    dict set parsed corners $name $args
}

proc usrail::spec::declare_cornerset {file - name members} {
    variable parsed
    if {[dict exists $parsed cornersets $name]} { bad $file "cornerset $name: declared twice" }
    if {![llength $members]} { bad $file "cornerset $name: empty" }
    dict set parsed cornersets $name $members
}

# `row ID {key value ...}`, once per cell: for each cell it binds (the datasheet's, or
# those `cells` narrows it to; in the spec itself `cell` or `cells` names them).
proc usrail::spec::declare_row {file sheet_cells id body} {
    variable declared
    if {[catch {dict size $body}]} { bad $file "row $id: body is not a list of key value pairs" }
    set cells [row_cells $file $id $body $sheet_cells]
    foreach cell $cells {
        if {[llength [lsearch -all -inline -index 1 [lsearch -all -inline -index 2 $declared $id] $cell]]} {
            bad $file "row $id: declared twice[expr {[llength $cells] > 1 || [llength $sheet_cells] ? " for cell $cell" : ""}]"
        }
        lappend declared [list $file $cell $id [dict remove $body cell cells]]
    }
}

proc usrail::spec::row_cells {file id body sheet_cells} {
    if {[dict exists $body cell] && [dict exists $body cells]} { bad $file "row $id: give 'cell' or 'cells', not both" }
    set named [expr {[dict exists $body cells] ? [dict get $body cells]
        : [dict exists $body cell] ? [list [dict get $body cell]] : {}}]
    if {![llength $sheet_cells]} {
        if {![llength $named]} { bad $file "row $id: missing 'cell'" }
        # a typo in the cell would drop the row from that cell's check and sign-off
        foreach cell $named {
            if {$cell ni [usrail::cell::known]} {
                bad $file "row $id: cell '$cell' has no folder cells/$cell (known: [join [usrail::cell::known] {, }])"
            }
        }
        return $named
    }
    if {![llength $named]} { return $sheet_cells }
    foreach cell $named {
        if {$cell ni $sheet_cells} {
            bad $file "row $id: cell '$cell' is not a cell of this datasheet ([join $sheet_cells {, }])"
        }
    }
    return $named
}

# Checks one row and returns it with its corner sets expanded to corner lists.
proc usrail::spec::check_row {file id row state} {
    variable required; variable optional; variable kinds; variable units; variable views
    foreach key $required {
        if {![dict exists $row $key]} { bad $file "row $id: missing '$key'" }
    }
    foreach key [dict keys $row] {
        if {$key ni [concat $required $optional]} { bad $file "row $id: unknown key '$key'" }
    }
    if {[dict get $row kind] ni $kinds} { bad $file "row $id: kind must be one of $kinds" }
    if {![dict exists $units [dict get $row unit]]} {
        bad $file "row $id: unknown unit '[dict get $row unit]' (known: [dict keys $units])"
    }
    check_limits $file $id $row
    if {([dict get $row bench] eq "calc") != [dict exists $row calc]} {
        bad $file "row $id: 'calc {NAME ARG ...}' goes with 'bench calc', and only there"
    }
    if {![is_sim_row $row]} { return $row }
    foreach key {measure corners views} {
        if {![dict exists $row $key]} { bad $file "row $id: bench [dict get $row bench] needs '$key'" }
    }
    dict set row corners [expand_corners $file $id $state [dict get $row corners]]
    if {[dict exists $row mismatch]} {
        dict set row mismatch [expand_corners $file $id $state [dict get $row mismatch]]
    }
    foreach v [dict get $row views] {
        if {$v ni $views} { bad $file "row $id: unknown view '$v' (known: $views)" }
    }
    if {[dict exists $row conditions]} {
        if {[catch {dict size [dict get $row conditions]}]} { bad $file "row $id: conditions must be name value pairs" }
        foreach name [dict keys [dict get $row conditions]] {
            if {![dict exists $state conditions $name]} {
                bad $file "row $id: unknown condition '$name' (the spec's conditions: [join [dict keys [dict get $state conditions]] {, }])"
            }
        }
    }
    check_bench $file $id $row
    return $row
}

# A simulated row's bench is a template of its cell that makes the row's measurement.
proc usrail::spec::check_bench {file id row} {
    set cell [dict get $row cell]
    set bench [dict get $row bench]
    set path [file join [usrail::cell::dir $cell] bench $bench.spice]
    if {![file readable $path]} {
        bad $file "row $id: cell $cell has no bench '$bench' (known: [join [usrail::cell::benches $cell] {, }])"
    }
    if {[catch {usrail::ngspice::measures $path} have]} { set have none }
    if {[dict get $row measure] ni $have} {
        bad $file "row $id: bench $bench does not measure '[dict get $row measure]' (its header: $have)"
    }
}

# A corner list may name corner sets; the result keeps the spec's corner order.
proc usrail::spec::expand_corners {file id state names} {
    if {[catch {resolve_corners $state $names} got]} { bad $file "row $id: unknown corner '$got'" }
    return $got
}

# Corner and corner-set names to corners in the spec's order; an unknown name is
# raised as the error's message.
proc usrail::spec::resolve_corners {spec names} {
    set want {}
    foreach n $names {
        if {[dict exists $spec cornersets $n]} {
            lappend want {*}[dict get $spec cornersets $n]
        } elseif {[dict exists $spec corners $n]} {
            lappend want $n
        } else {
            error $n
        }
    }
    return [in_spec_order $spec $want]
}

# Corners (a run plan's, a row's) cut to a selection ({} = all of them).
proc usrail::spec::pick {corners selection} {
    if {![llength $selection]} { return $corners }
    return [lmap c $corners {expr {$c in $selection ? $c : [continue]}}]
}

proc usrail::spec::in_spec_order {spec corners} {
    return [lmap c [dict keys [dict get $spec corners]] {expr {$c in $corners ? $c : [continue]}}]
}

# A limit is {OP VALUE}; `none` only for stretch rows. The limit in force may differ from
# the brief only with a written reason and by a factor of 2 at most.
proc usrail::spec::check_limits {file id row} {
    variable ops
    set stretch [expr {[dict get $row kind] eq "stretch"}]
    foreach key {brief limit} {
        set lim [dict get $row $key]
        if {$lim eq "none" && $stretch} { continue }
        if {[llength $lim] != 2 || [lindex $lim 0] ni $ops || ![string is double -strict [lindex $lim 1]]} {
            bad $file "row $id: $key must be {OP VALUE} with OP in $ops, not '$lim'"
        }
    }
    set brief [dict get $row brief]
    set limit [dict get $row limit]
    if {$brief eq $limit} { return }
    if {![dict exists $row reason] || [string trim [dict get $row reason]] eq ""} {
        bad $file [expr {$brief eq "none" ? "row $id: a target where the brief sets none needs a 'reason'"
            : "row $id: limit differs from the brief without a 'reason'"}]
    }
    # a stretch row the brief gives no figure for may carry a design target
    if {$brief eq "none"} { return }
    if {[lindex $brief 0] ne [lindex $limit 0]} { bad $file "row $id: limit changes the comparison" }
    set b [lindex $brief 1]; set l [lindex $limit 1]
    if {$b == 0 || $l == 0 || max($b/double($l), $l/double($b)) > 2.0} {
        bad $file "row $id: limit $l moves more than a factor of 2 from the brief's $b"
    }
}

# A calculation's arguments name rows of the same cell; the calculation checks them.
proc usrail::spec::check_calc {file cell id row rows} {
    if {[catch {usrail::calc::check [dict get $row calc] $rows} msg]} {
        bad $file "row $id of $cell: calc [dict get $row calc]: $msg"
    }
}

# After a milestone every binding row's limit is one recorded at a milestone; a stretch
# row that was recorded keeps its limit too.
proc usrail::spec::check_milestone {file state} {
    set ms [dict get $state milestones]
    if {![llength $ms]} { return }
    set frozen [dict get $state frozen]
    set at [expr {[llength $ms] > 1 ? "milestones [join $ms {, }]" : "milestone $ms"}]
    dict for {cell rows} [dict get $state rows] {
        dict for {id row} $rows {
            if {![dict exists $frozen $id]} {
                if {[dict get $row kind] eq "binding"} {
                    bad $file "row $id: binding row not in the $at record"
                }
                continue
            }
            if {[dict get $frozen $id] ne [dict get $row limit]} {
                bad $file "row $id: limit [dict get $row limit] differs from [dict get $frozen $id] fixed at $at"
            }
        }
    }
}

proc usrail::spec::is_sim_row {row} {
    variable steps
    return [expr {[dict get $row bench] ni $steps}]
}

# The corners where a row (or a bench plan) is judged on mismatch runs in view: none in a
# view without mismatch.
proc usrail::spec::mismatch_corners {item view} {
    variable mismatch_views
    if {$view ni $mismatch_views || ![dict exists $item mismatch]} { return {} }
    return [dict get $item mismatch]
}

proc usrail::spec::unit_scale {unit} {
    variable units
    return [dict get $units $unit]
}

proc usrail::spec::rows_of_cell {spec cell} {
    return [expr {[dict exists $spec rows $cell] ? [dict get $spec rows $cell] : {}}]
}

# One row of a cell.
proc usrail::spec::row {spec cell id} {
    if {![dict exists $spec rows $cell $id]} { usrail::fail "cell $cell has no row '$id' in the spec" }
    return [dict get $spec rows $cell $id]
}

# The cells that have rows, in the spec's order.
proc usrail::spec::cells {spec} {
    return [dict keys [dict get $spec rows]]
}

proc usrail::spec::corner {spec name} {
    if {![dict exists $spec corners $name]} {
        usrail::fail "unknown corner '$name' (known: [join [dict keys [dict get $spec corners]] {, }])"
    }
    return [dict get $spec corners $name]
}

# --corners accepts corner names and corner-set names, comma separated; "" is every corner.
proc usrail::spec::select_corners {spec text} {
    if {$text eq ""} { return {} }
    if {[catch {resolve_corners $spec [split $text ,]} got]} { corner $spec $got }
    return [lsort $got]
}

# The conditions a row's bench runs under: the spec's, overridden by the row's own.
proc usrail::spec::row_conditions {spec row} {
    set c [dict get $spec conditions]
    if {[dict exists $row conditions]} { set c [dict merge $c [dict get $row conditions]] }
    return $c
}

# The run plan of one simulated row alone (a planted fault is simulated for the row
# that must catch it): {bench B conditions C corners C feeds {ROW MEASURE}}.
proc usrail::spec::row_plan {spec cell id} {
    set row [row $spec $cell $id]
    if {![is_sim_row $row]} { usrail::fail "row $id is not simulated (bench [dict get $row bench])" }
    return [dict create bench [dict get $row bench] conditions [row_conditions $spec $row] \
        corners [in_spec_order $spec [dict get $row corners]] feeds [list $id [dict get $row measure]]]
}

# Runs a cell needs. Rows sharing a bench and its conditions share the run:
# KEY -> {bench B conditions C corners C views V feeds {ROW MEASURE ...} mismatch C}
# KEY is the bench name, with the conditions a row overrides appended (name=value).
proc usrail::spec::bench_plan {spec cell} {
    set plan {}
    dict for {id row} [rows_of_cell $spec $cell] {
        if {![is_sim_row $row]} { continue }
        set bench [dict get $row bench]
        set key $bench
        if {[dict exists $row conditions]} {
            foreach {n v} [dict get $row conditions] { append key .$n=$v }
        }
        dict set plan $key bench $bench
        dict set plan $key conditions [row_conditions $spec $row]
        foreach k {corners views mismatch} {
            set have [expr {[dict exists $plan $key $k] ? [dict get $plan $key $k] : {}}]
            set add [expr {[dict exists $row $k] ? [dict get $row $k] : {}}]
            set both [concat $have $add]
            # corners in the spec's order, as the report prints them
            dict set plan $key $k [expr {$k eq "views" ? [lsort -unique $both] : [in_spec_order $spec $both]}]
        }
        set feeds [expr {[dict exists $plan $key feeds] ? [dict get $plan $key feeds] : {}}]
        dict set plan $key feeds [concat $feeds [list $id [dict get $row measure]]]
    }
    return $plan
}
