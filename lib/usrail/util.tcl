# Small helpers shared by every job file.

namespace eval usrail {}

# A failure the user must act on: one line, no traceback.
proc usrail::fail {message} {
    return -code error -errorcode {USRAIL} "usrail: $message"
}

# Report lines go to stdout, or into usrail::captured while a test captures them.
proc usrail::say {message} {
    variable capture
    if {[info exists capture] && $capture} {
        append usrail::captured $message\n
        return
    }
    puts $message
    flush stdout
}

proc usrail::read_text {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

proc usrail::write_text {path text} {
    writable [file dirname $path] {
        file mkdir [file dirname $path]
        set fd [open $path w]
        puts -nonewline $fd $text
        close $fd
    }
}

# A fresh run folder: one run, one folder, nothing left from an earlier run.
proc usrail::fresh_dir {path} {
    writable $path {
        file delete -force $path
        file mkdir $path
    }
    return $path
}

# Runs a script that writes under folder; a folder that cannot be written (read-only,
# no such parent, a file in the way) is the user's to fix: one line, not a traceback.
proc usrail::writable {folder script} {
    try {
        uplevel 1 $script
    } on error {msg opts} {
        if {[lindex [dict get $opts -errorcode] 0] ne "POSIX" &&
            ![regexp {can't create directory|error deleting|couldn't open|error creating} $msg]} {
            return -options $opts $msg
        }
        fail "cannot write the build folder $folder: [string trim [lindex [split $msg :] end]] (set USRAIL_BUILD to a folder you can write)"
    }
}

# Runs go under build/ of the repository, or under $USRAIL_BUILD (tests use a scratch one).
proc usrail::build_dir {cell args} {
    set base [file join $usrail::root build]
    if {[info exists ::env(USRAIL_BUILD)] && $::env(USRAIL_BUILD) ne ""} { set base $::env(USRAIL_BUILD) }
    return [file join $base $cell {*}$args]
}

# Every step leaves its figures in result.tcl of its run folder: a list of dicts
# {row ID view VIEW corner CORNER value NUMBER note TEXT mc RUN}; check reads them all.
# mc is the Monte Carlo run number, empty for a corner run.
# inputs: what the run read (lib/usrail/inputs.tcl); a figure without them is never judged.
proc usrail::write_figures {dir figures {inputs {}}} {
    set lines [lmap f $figures {dict merge $f [dict create inputs $inputs]}]
    write_text [file join $dir result.tcl] [join $lines \n]\n
}

proc usrail::figure {row value args} {
    set fig [dict create row $row view - corner - value $value note "" mc ""]
    return [dict merge $fig $args]
}

proc usrail::read_figures {path} {
    return [lmap line [split [string trim [read_text $path]] \n] {
        dict merge {view - corner - note "" mc "" inputs {}} $line
    }]
}

# Options after the cell name: --name value pairs checked against a default dict.
proc usrail::parse_options {argv defaults} {
    set opts $defaults
    while {[llength $argv]} {
        set argv [lassign $argv key]
        set name [string range $key 2 end]
        if {![string match --* $key] || ![dict exists $defaults $name]} {
            fail "unknown option '$key' (known: [join [lmap k [dict keys $defaults] {string cat -- --$k}] {, }])"
        }
        if {![llength $argv]} { fail "option $key needs a value" }
        set argv [lassign $argv value]
        dict set opts $name $value
    }
    return $opts
}

proc usrail::core_count {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}
