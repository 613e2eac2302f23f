# netgen LVS with the kit's setup. netgen exits 0 on a mismatch, so the verdict comes
# from its report and JSON: a pass needs "Circuits match uniquely", no property errors,
# no "Netlists do not match", and no badnets, badelements or properties in the JSON.

package require json

namespace eval usrail::netgen {}

proc usrail::netgen::lvs {cell layout_netlist schematic dir} {
    set cmd [list netgen -batch lvs [list $layout_netlist $cell] [list $schematic $cell] \
        [usrail::kit::get netgen] report.out -json]
    usrail::jobs::run_one "lvs $cell" $dir $cmd
    foreach f {report.out report.json} {
        if {![file exists [file join $dir $f]]} { usrail::fail "lvs $cell: netgen wrote no $f in $dir" }
    }
    return [verdict [usrail::read_text [file join $dir report.out]] \
        [usrail::read_text [file join $dir report.json]]]
}

# Returns {match 0|1 topology 0|1 property_errors 0|1 reasons {...}
#          property_devices {..} property_text {..}}: the schematic devices netgen
# found property errors on, and each error as "DEVICE: name layout/schematic".
proc usrail::netgen::verdict {report json_text} {
    set reasons {}
    set uniquely [regexp {Circuits match uniquely} $report]
    set props [regexp {Property errors were found} $report]
    set nomatch [regexp {Netlists do not match} $report]
    if {!$uniquely} { lappend reasons "circuits do not match uniquely" }
    if {$nomatch} { lappend reasons "netlists do not match" }
    if {$props} { lappend reasons "property errors" }
    if {[catch {json::json2dict $json_text} data]} {
        lappend reasons "unreadable report.json"
        set data {}
    }
    set json_props 0
    set devices {}
    set texts {}
    foreach circuit $data {
        foreach key {badnets badelements properties} {
            if {[dict exists $circuit $key] && [llength [dict get $circuit $key]]} {
                lappend reasons "$key in report.json"
                if {$key eq "properties"} { set json_props 1 }
            }
        }
        if {[dict exists $circuit properties]} {
            foreach pair [dict get $circuit properties] {
                lassign [property_pair $pair] device text
                lappend devices $device
                lappend texts $text
            }
        }
    }
    set topology [expr {$uniquely && !$nomatch}]
    set property_errors [expr {$props || $json_props}]
    return [dict create match [expr {[llength $reasons] == 0}] topology $topology \
        property_errors $property_errors reasons [lsort -unique $reasons] \
        property_devices [lsort -unique $devices] property_text $texts]
}

# One entry of report.json's properties: {{LAYOUT_DEV {{NAME VALUE}..}} {SCHEM_DEV {..}}}.
# Returns {SCHEMATIC_DEVICE "SCHEMATIC_DEVICE: NAME LAYOUT/SCHEMATIC ..."}.
proc usrail::netgen::property_pair {pair} {
    lassign $pair layout schematic
    lassign $layout - lprops
    lassign $schematic device sprops
    set diffs {}
    foreach p $sprops {
        lassign $p name value
        set lv "-"
        foreach q $lprops { if {[lindex $q 0] eq $name} { set lv [lindex $q 1] } }
        lappend diffs "$name $lv/$value"
    }
    return [list $device "$device: [join $diffs {, }]"]
}
