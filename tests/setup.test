# The set-up (scripts/setup.sh): each tool's version against the README's minimum, one line
# per thing missing and exit 1, installs shown by its dry run only (nothing is installed).
# Fake tools (tests/cases/setup/) stand alone on a PATH built under build/test_tmp/setup/
# with /usr/bin and /bin; a fake kit there holds the files lib/usrail/kit.tcl reads. Each
# failing case has a passing twin just inside the minimum.

set ::setup_tmp [file join [tcltest::temporaryDirectory] setup]
file delete -force $::setup_tmp
file mkdir $::setup_tmp
# the Python that imports klayout here, by its full path (the fake PATH may hide it)
set ::setup_python [lindex [auto_execok [usrail::guardring::python]] 0]
set ::setup_kit [file join $::setup_tmp kit]
foreach f {combined/sky130.lib.spice combined/spinit magic/sky130A.magicrc netgen/sky130A_setup.tcl} {
    set path [file join $::setup_kit sky130A libs.tech {*}[split $f /]]
    file mkdir [file dirname $path]
    usrail::write_text $path "* stands in for the kit's file in tests/setup.test\n"
}

# build/test_tmp/setup/NAME/bin with the fakes {tool fake ...} over the good ones
# (ngspice 45, magic 8.3.411, netgen 1.5.300, klayout 0.28.0, openvaf as OpenVAF-reloaded
# prints it); a fake "" leaves the tool out.
proc setup_bin {name tools} {
    set bin [file join $::setup_tmp $name bin]
    file delete -force $bin
    file mkdir $bin
    set all [dict merge {ngspice ngspice-45 magic magic-8.3.411 netgen netgen-1.5.300 klayout klayout-0.28.0 openvaf openvaf-reloaded} $tools]
    dict for {tool fake} $all {
        if {$fake ne ""} { file copy [case setup $fake] [file join $bin $tool] }
    }
    return $bin
}

# Runs scripts/setup.sh with the environment changed as for usrail_cli_env. Returns
# {exitcode stdout stderr}, with the scratch folder written TMP.
proc setup_exec {changes} {
    set unset {}
    set assign {}
    foreach {var value} $changes {
        if {$value eq ""} { lappend unset -u $var } else { lappend assign $var=$value }
    }
    set envcmd [concat $unset $assign]
    set errfile [file join $::setup_tmp stderr.txt]
    set code 0
    if {[catch {exec env {*}$envcmd bash [file join $::repo scripts setup.sh] 2> $errfile} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    set err [string trimright [usrail::read_text $errfile] \n]
    return [string map [list $::setup_tmp TMP] [list $code $out $err]]
}

# The dry run with the fakes of setup_bin first on PATH, the fake kit, the Python that has
# klayout and a venv folder of the case's own; then the changes.
proc setup_run {name tools {changes {}}} {
    set bin [setup_bin $name $tools]
    set base [list PATH $bin:/usr/bin:/bin PDK_ROOT $::setup_kit PDK sky130A \
        PYTHON_EXE $::setup_python USRAIL_VENV [file join $::setup_tmp $name venv] \
        USRAIL_SETUP_DRY 1]
    return [setup_exec [dict merge $base $changes]]
}

# {exitcode stderr}: what a failing case says.
proc setup_fails {name tools {changes {}}} {
    lassign [setup_run $name $tools $changes] code out err
    return [list $code $err]
}

# ---- the good fakes pass, with one line per tool and nothing to install
test setup-good {ngspice 45, magic 8.3.411, netgen 1.5.300, an OpenVAF: all pass, nothing to install} -body {
    lassign [setup_run good {}] code out err
    list $code $err [lrange [split $out \n] 0 4] [regexp {would run} $out] [lindex [split $out \n] end]
} -result {0 {} {{setup: ngspice 45 at TMP/good/bin/ngspice (needs 45 or newer)} {setup: magic 8.3.411 at TMP/good/bin/magic (needs 8.3.411 or newer)} {setup: klayout 0.28.0 at TMP/good/bin/klayout (needs 0.28.0 or newer)} {setup: netgen 1.5.300 at TMP/good/bin/netgen (needs 1.5.300 or newer)} {setup: openvaf (OpenVAF-reloaded unknown) at TMP/good/bin/openvaf}} 0 {setup: dry run: nothing installed}}

# ---- too old: one line, exit 1 (the twins just inside pass in setup-good)
test setup-ngspice-old {ngspice 44.2 (Debian 13's) is refused} -body {
    setup_fails ngspice44 {ngspice ngspice-44.2}
} -result {1 {setup: ngspice 44.2 at TMP/ngspice44/bin/ngspice is older than 45, the version the spec's figures were measured with: ngspice 45 comes with the machine image (/usr/local/bin there); Debian serves only 44.2}}

test setup-magic-old {magic 8.3.410 is refused: the kit's tech file requires 8.3.411} -body {
    setup_fails magic410 {magic magic-8.3.410}
} -result {1 {setup: magic 8.3.410 at TMP/magic410/bin/magic is older than 8.3.411, which the kit's sky130A.tech requires: Magic 8.3 comes with the machine image (/usr/local/bin there); no package registry serves it}}

test setup-klayout-old {the KLayout program 0.27 is refused: the kit's decks need 0.28} -body {
    setup_fails klayout027 {klayout klayout-0.27.13}
} -result {1 {setup: klayout 0.27.13 at TMP/klayout027/bin/klayout is older than 0.28.0, which the kit's KLayout decks need: KLayout comes with the machine image (/usr/local/bin there)}}

test setup-netgen-old {netgen 1.5.299 is refused} -body {
    setup_fails netgen299 {netgen netgen-1.5.299}
} -result {1 {setup: netgen 1.5.299 at TMP/netgen299/bin/netgen is older than 1.5.300: usrail decides LVS from netgen's report.json, fixed as late as 1.5.255 (netgen issue #78: pin lists wrong where ports are tied); verified with 1.5.321 only; netgen 1.5.3xx comes with the machine image (/usr/local/bin there); no package registry serves it}}

test setup-tclsh-old {tclsh 8.5 is refused} -body {
    setup_fails tcl85 {tclsh tclsh-8.5.19}
} -result {1 {setup: tclsh 8.5.19 at TMP/tcl85/bin/tclsh is older than 8.6: Debian serves 8.6 (apt-get install tcl tcllib); put it first on PATH}}

# ---- missing, or under another name
test setup-magic-missing {no magic: no registry serves it} -body {
    setup_fails nomagic {magic {}}
} -result {1 {setup: magic 8.3 not found on PATH: it comes with the machine image (/usr/local/bin there); no package registry serves it}}

test setup-netgen-missing {no netgen at all} -body {
    setup_fails nonetgen {netgen {}}
} -result {1 {setup: netgen 1.5.300+ not found on PATH: it comes with the machine image (/usr/local/bin there); no package registry serves it (Debian's netgen-lvs is 1.5.133)}}

test setup-netgen-lvs-1 {only netgen-lvs 1.5.133 (Debian's): named, and too old} -body {
    setup_fails netgenlvs {netgen {} netgen-lvs netgen-1.5.133}
} -result {1 {setup: netgen not found on PATH, only netgen-lvs 1.5.133 at TMP/netgenlvs/bin/netgen-lvs (Debian's name, too old): usrail runs 'netgen' 1.5.300 or newer (usrail decides LVS from netgen's report.json, fixed as late as 1.5.255 (netgen issue #78: pin lists wrong where ports are tied); verified with 1.5.321 only); netgen 1.5.3xx comes with the machine image (/usr/local/bin there); no package registry serves it}}

test setup-netgen-lvs-2 {netgen-lvs beside a good netgen does no harm} -body {
    lrange [setup_run netgenboth {netgen-lvs netgen-1.5.133}] 0 0
} -result 0

test setup-netgen-lvs-3 {a new enough netgen-lvs alone: only the name is wrong} -body {
    setup_fails netgenlvs300 {netgen {} netgen-lvs netgen-1.5.300}
} -result {1 {setup: netgen not found on PATH, only netgen-lvs 1.5.300 at TMP/netgenlvs300/bin/netgen-lvs (Debian's name): usrail runs 'netgen'; put a link named netgen to it on PATH}}

test setup-netgen-mesh {a netgen that is not the LVS tool (Debian's mesh generator)} -body {
    setup_fails netgenmesh {netgen netgen-mesh}
} -result {1 {setup: netgen at TMP/netgenmesh/bin/netgen printed no 'Netgen 1.5.x' line (netgen -batch quit): not the LVS netgen (Debian's netgen is a mesh generator); netgen 1.5.300+ comes with the machine image (/usr/local/bin there); no package registry serves it}}

test setup-openvaf-missing {no openvaf: no registry serves it} -body {
    setup_fails noopenvaf {openvaf {}}
} -result {1 {setup: openvaf not found on PATH: the behavioural view's model (cells/rclamp/veriloga) compiles with it; it comes with the machine image (/usr/local/bin there); no package registry serves it}}

test setup-openvaf-other {an openvaf that does not name itself OpenVAF (no version number is checked: OpenVAF-reloaded prints none)} -body {
    setup_fails openvafother {openvaf openvaf-other}
} -result {1 {setup: openvaf at TMP/openvafother/bin/openvaf printed no line starting 'OpenVAF' (openvaf --version): not the OpenVAF compiler the behavioural view's model (cells/rclamp/veriloga) compiles with; it comes with the machine image (/usr/local/bin there); no package registry serves it}}

test setup-several {one line per missing thing, all of them} -body {
    lassign [setup_fails several {ngspice ngspice-44.2 magic {}} {PDK nokit}] code err
    list $code [lmap line [split $err \n] {lindex [split $line :] 0}]
} -result {1 {setup setup nokit}}

# ---- the kit: a one-line nokit error; the twin is every run above, with PDK=sky130A
test setup-nokit-1 {PDK=nokit: one line naming $PDK_ROOT/$PDK} -body {
    setup_fails nokit1 {} {PDK nokit}
} -result {1 {nokit: no kit directory TMP/kit/nokit (from $PDK_ROOT/$PDK): the sky130A kit comes with the machine image (PDK_ROOT=/opt/pdk, PDK=sky130A there); no package registry serves it}}

test setup-nokit-2 {PDK unset: one nokit line} -body {
    setup_fails nokit2 {} {PDK {}}
} -result {1 {nokit: environment variable PDK is not set (looked for the sky130A kit at $PDK_ROOT/$PDK): the sky130A kit comes with the machine image (PDK_ROOT=/opt/pdk, PDK=sky130A there); no package registry serves it}}

test setup-nokit-3 {a kit folder without the files usrail reads: one nokit line naming them} -setup {
    file mkdir [file join $::setup_tmp emptykit sky130A libs.tech]
} -body {
    lassign [setup_fails nokit3 {} [list PDK_ROOT [file join $::setup_tmp emptykit]]] code err
    list $code [llength [split $err \n]] [string match "nokit: kit files missing: TMP/emptykit/sky130A/libs.tech/combined/sky130.lib.spice, *netgen/sky130A_setup.tcl: *" $err]
} -result {1 1 1}

test setup-nokit-usrail {PDK=nokit: bin/usrail sim stops with the same one-line nokit error} -body {
    lassign [usrail_cli_env [list PDK_ROOT $::setup_kit PDK nokit] sim rclamp_mos] code out
    list $code [string map [list $::setup_tmp TMP] $out]
} -result {1 {nokit: no kit directory TMP/kit/nokit (from $PDK_ROOT/$PDK)}}

# ---- what a registry serves: shown by the dry run, not installed
test setup-tcllib-1 {a tclsh without tcllib: tcllib from Debian} -body {
    lassign [setup_run notcllib {tclsh tclsh-notcllib}] code out err
    list $code $err [regexp -line {^setup: would run: (sudo )?apt-get install -y tcllib$} $out] \
        [regexp {setup: tclsh } $out]
} -result {0 {} 1 0}

test setup-tcllib-2 {the real tclsh has tcllib's json, fileutil, math::statistics, tcltest} -body {
    lassign [setup_run tcllib {}] code out err
    list $code [regexp {would run} $out] \
        [regexp -line {^setup: tclsh 8\.6\.\d+ at /usr/bin/tclsh \(needs 8\.6 or newer\) with tcllib: json [\d.]+, fileutil [\d.]+, math::statistics [\d.]+, tcltest 2[\d.]+$} $out]
} -result {0 0 1}

test setup-klayout-1 {no Python with klayout: a venv of the case's own, from PyPI} -body {
    lassign [setup_run noklayout {python3 python3-noklayout} {PYTHON_EXE {}}] code out err
    list $code $err [lsearch -all -inline [split [string map {{sudo apt-get} apt-get} $out] \n] {setup: would run:*}]
} -result {0 {} {{setup: would run: apt-get install -y python3-venv} {setup: would run: python3 -m venv TMP/noklayout/venv} {setup: would run: TMP/noklayout/venv/bin/python -m pip install klayout}}}

test setup-klayout-2 {once the venv has klayout, nothing to install (and usrail uses it)} -setup {
    set venv [file join $::setup_tmp venvmade venv]
    file mkdir [file join $venv bin]
    usrail::write_text [file join $venv bin python] "#!/bin/sh\nexec $::setup_python \"\$@\"\n"
    file attributes [file join $venv bin python] -permissions 0755
} -body {
    lassign [setup_run venvmade {python3 python3-noklayout} {PYTHON_EXE {}}] code out err
    list $code $err [regexp {would run} $out] \
        [regexp -line {^setup: klayout [\d.]+ \(Python module\) in TMP/venvmade/venv/bin/python$} $out]
} -result {0 {} 0 1}

test setup-klayout-3 {a PYTHON_EXE without klayout is named: usrail would run it} -body {
    setup_fails badpython {} [list PYTHON_EXE [case setup python3-noklayout]]
} -match glob -result {1 {setup: $PYTHON_EXE (*/tests/cases/setup/python3-noklayout) does not import klayout.db, and usrail runs KLayout with it: unset PYTHON_EXE to let set-up make TMP/badpython/venv, or install klayout into that Python}}

test setup-python-order {usrail's Python: $PYTHON_EXE, then the venv, then python3} -setup {
    set saved {}
    foreach var {PYTHON_EXE USRAIL_VENV} {
        if {[info exists ::env($var)]} { lappend saved $var $::env($var) }
    }
    set venv [file join $::setup_tmp order venv]
    file mkdir [file join $venv bin]
    usrail::write_text [file join $venv bin python] "#!/bin/sh\n"
    file attributes [file join $venv bin python] -permissions 0755
} -body {
    set ::env(PYTHON_EXE) /x/python
    set ::env(USRAIL_VENV) $venv
    set a [usrail::guardring::python]
    unset ::env(PYTHON_EXE)
    set b [string map [list $::setup_tmp TMP] [usrail::guardring::python]]
    set ::env(USRAIL_VENV) [file join $::setup_tmp order none]
    list $a $b [usrail::guardring::python]
} -cleanup {
    unset -nocomplain ::env(PYTHON_EXE) ::env(USRAIL_VENV)
    array set ::env $saved
} -result {/x/python TMP/order/venv/bin/python python3}

# ---- this machine: its own tools, from its own PATH and kit, pass as they are
test setup-machine {the machine image's tools and kit pass, nothing to install} -body {
    lassign [setup_exec [list USRAIL_SETUP_DRY 1 USRAIL_VENV [file join $::setup_tmp machine venv]]] code out err
    list $code $err [regexp {would run} $out] [regexp -all -line {^setup: (ngspice|magic|netgen|openvaf|tclsh|klayout|kit) } $out]
} -result {0 {} 0 8}
