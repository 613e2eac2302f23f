# Runs external tools, several at once up to --jobs, each in its own run folder with its
# output in DIR/run.out. Exit codes are returned, never trusted alone: callers parse outputs.

namespace eval usrail::jobs {
    variable running 0
    variable status {}
}

# jobs: list of {name NAME dir DIR cmd CMDLIST}. Returns {NAME EXITCODE ...}.
proc usrail::jobs::run_all {jobs limit} {
    variable running 0
    variable status {}
    set queue $jobs
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $limit} {
            set queue [lassign $queue job]
            start $job
        }
        vwait usrail::jobs::running
    }
    return $status
}

proc usrail::jobs::start {job} {
    variable running
    set dir [dict get $job dir]
    set here [pwd]
    cd $dir
    try {
        set pipe [open |[list {*}[dict get $job cmd] < /dev/null 2>@1] r]
    } on error {msg} {
        cd $here
        usrail::fail "cannot start [lindex [dict get $job cmd] 0] in $dir: $msg"
    }
    cd $here
    set mc [expr {[dict exists $job mc] && [llength [dict get $job mc]] ? [dict get $job mc runs] : 0}]
    usrail::profile::run_started [dict get $job cmd] $mc
    set out [open [file join $dir run.out] w]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list usrail::jobs::drain $pipe $out [dict get $job name]]
    incr running
}

proc usrail::jobs::drain {pipe out name} {
    variable running
    variable status
    puts -nonewline $out [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    close $out
    dict set status $name $code
    incr running -1
}

# One job, waited for; returns {code OUTPUT}.
proc usrail::jobs::run_one {name dir cmd} {
    set codes [run_all [list [dict create name $name dir $dir cmd $cmd]] 1]
    return [list [dict get $codes $name] [usrail::read_text [file join $dir run.out]]]
}
