# The process kit: where each tool's files for sky130A live. Everything is found from
# $PDK_ROOT and $PDK; a missing piece stops usrail with a message starting "nokit:".

namespace eval usrail::kit {
    variable cache {}
}

proc usrail::kit::nokit {what} {
    return -code error -errorcode {USRAIL NOKIT} "nokit: $what"
}

proc usrail::kit::paths {} {
    variable cache
    if {[dict size $cache]} { return $cache }
    foreach var {PDK_ROOT PDK} {
        if {![info exists ::env($var)] || $::env($var) eq ""} {
            nokit "environment variable $var is not set (looked for the sky130A kit at \$PDK_ROOT/\$PDK)"
        }
    }
    set kit [file join $::env(PDK_ROOT) $::env(PDK)]
    if {![file isdirectory $kit]} {
        nokit "no kit directory $kit (from \$PDK_ROOT/\$PDK)"
    }
    set tech [file join $kit libs.tech]
    set files [dict create \
        spice_lib [file join $tech combined sky130.lib.spice] \
        spinit    [file join $tech combined spinit] \
        magicrc   [file join $tech magic $::env(PDK).magicrc] \
        magic_tech [file join $tech magic $::env(PDK).tech] \
        netgen    [file join $tech netgen $::env(PDK)_setup.tcl]]
    dict for {name path} $files {
        if {![file readable $path]} { nokit "kit file missing: $path ($name)" }
    }
    set cache [dict merge [dict create root $kit name $::env(PDK)] $files]
    return $cache
}

proc usrail::kit::get {key} {
    return [dict get [paths] $key]
}
