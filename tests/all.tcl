# usrail test suite: unit tests of the parsers and the check, the command line, and the
# rclamp sign-off itself. Prints "N passed, N failed" last and exits non-zero on a failure.
package require tcltest 2
namespace import tcltest::*

set ::tests_dir [file dirname [file normalize [info script]]]
set ::repo [file dirname $::tests_dir]
set ::usrail_root $::repo
# everything the tests write goes under the build folder: build/ of the repository, or
# $USRAIL_BUILD (as for usrail itself)
set ::build_base [expr {[info exists ::env(USRAIL_BUILD)] && $::env(USRAIL_BUILD) ne ""
    ? [file normalize $::env(USRAIL_BUILD)] : [file join $::repo build]}]

# The tally line is the suite's last word, whatever happened before it.
proc tally {passed failed} {
    set line "$passed passed, $failed failed"
    puts $line
    catch {usrail::write_text [file join $::build_base tests.out] "$line\n"}
    exit [expr {$failed > 0 || $passed == 0}]
}

# Every file of the repository outside build/ and .git/: the tests must leave it as is.
proc repo_files {} {
    set out {}
    set dirs [list $::repo]
    while {[llength $dirs]} {
        set dirs [lassign $dirs d]
        foreach f [glob -nocomplain -directory $d * .*] {
            set tail [file tail $f]
            if {$tail in {. ..} || ($d eq $::repo && $tail in {build .git})} { continue }
            if {[file isdirectory $f] && [file type $f] ne "link"} { lappend dirs $f } else { lappend out $f }
        }
    }
    return [lsort $out]
}

if {[catch {
    source [file join $::repo lib usrail main.tcl]
    # the small cells the test tables name (tests/cases/cells/demo)
    set usrail::cell::extra_dirs [list [file join $::tests_dir cases cells]]
    file mkdir [file join $::build_base test_tmp]
    configure -verbose {body error} -tmpdir [file join $::build_base test_tmp] {*}$argv
} msg]} {
    puts "==== the test suite could not start: $msg"
    tally 0 1
}

# A scratch folder of a test, fresh: under the build folder, never the repository.
proc scratch {args} {
    set dir [file join $::build_base test_tmp {*}$args]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Runs body with usrail's build folder at dir (what USRAIL_BUILD does for the tool).
proc with_build {dir body} {
    set saved [expr {[info exists ::env(USRAIL_BUILD)] ? $::env(USRAIL_BUILD) : ""}]
    set ::env(USRAIL_BUILD) $dir
    try { uplevel 1 $body } finally { set ::env(USRAIL_BUILD) $saved }
}

proc case {args} { return [file join $::tests_dir cases {*}$args] }
proc case_text {args} { return [usrail::read_text [case {*}$args]] }

# Runs bin/usrail; returns {exitcode output}.
proc usrail_cli {args} {
    return [usrail_cli_env {} {*}$args]
}

# The same with the environment changed for that run only: {VAR value ...}, an empty
# value unsets VAR.
proc usrail_cli_env {changes args} {
    set envcmd {}
    foreach {var value} $changes {
        lappend envcmd {*}[expr {$value eq "" ? [list -u $var] : [list $var=$value]}]
    }
    set code 0
    if {[catch {exec env {*}$envcmd [file join $::repo bin usrail] {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $code $out]
}

set files [lsort [glob -directory $::tests_dir *.test]]
if {[info exists ::env(USRAIL_TESTS)]} {
    set files [lmap f $files {expr {[file rootname [file tail $f]] in $::env(USRAIL_TESTS) ? $f : [continue]}}]
}
# A test file that does not even load counts as one failure, never as a pass.
set ::suite_broken 0
set ::suite_files_before [repo_files]
foreach f $files {
    puts "---- [file tail $f]"
    if {[catch {source $f} msg]} {
        puts "==== [file tail $f] could not be loaded: $msg"
        incr ::suite_broken
    }
}
# a test that wrote into the repository (outside build/) is a failure of the suite
set ::suite_files_after [repo_files]
set ::suite_added [lmap f $::suite_files_after {expr {$f in $::suite_files_before ? [continue] : $f}}]
set ::suite_removed [lmap f $::suite_files_before {expr {$f in $::suite_files_after ? [continue] : $f}}]
if {[llength $::suite_added] || [llength $::suite_removed]} {
    puts "==== the tests changed the repository outside build/: added {$::suite_added} removed {$::suite_removed}"
    incr ::suite_broken
}
tally $tcltest::numTests(Passed) [expr {$tcltest::numTests(Failed) + $::suite_broken}]
