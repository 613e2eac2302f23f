# The tests must notice when the tool is broken: tests/mutate applies each break of
# tests/cases/mutate/breaks.txt to its own scratch copy and runs the test files the break
# names there. Every break must be caught, against an unbroken copy that passes.

test mutate-all {every listed break is caught by the tests, and the unbroken copy passes} -body {
    set code 0
    if {[catch {exec env USRAIL_BUILD=$::build_base tclsh [file join $::tests_dir mutate] 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    set lines [split [string trim $out] \n]
    set missed [lmap l $lines {expr {[regexp {NOT CAUGHT|FAILS} $l] ? $l : [continue]}}]
    set caught [llength [lmap l $lines {expr {[regexp {^\S+\s+caught by } $l] ? 1 : [continue]}}]]
    if {$code} { puts $out }
    list $code $missed $caught [lindex $lines end]
} -result {0 {} 21 {22 passed, 0 failed}}

test mutate-refuses-stale-break {a break whose text is no longer in the code is an error of the list, never a silent pass} -body {
    set dir [scratch mutate_list]
    # a copy of the script beside a list with one break that matches nothing
    file mkdir [file join $dir tests cases mutate]
    usrail::write_text [file join $dir tests cases mutate breaks.txt] \
        "== gone lib/usrail/report.tcl report\n-- old\nno such line anywhere\n-- new\nx\n"
    foreach d {lib bin cells spec tests} {
        if {![file exists [file join $dir $d]]} { file copy [file join $::repo $d] [file join $dir $d] }
    }
    file copy -force [file join $::tests_dir mutate] [file join $dir tests mutate]
    set code 0
    if {[catch {exec env USRAIL_BUILD=[file join $dir build] tclsh [file join $dir tests mutate] 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    list $code [string trim $out]
} -result {1 {usrail: break gone: its old text is found 0 times in lib/usrail/report.tcl, not once: fix the break}}
