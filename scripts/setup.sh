#!/usr/bin/env bash
# usrail set-up. Checks each tool's version against the minimum the README names and
# prints one line per tool (version found, path). Installs only what a package registry
# serves: tcllib from Debian, and the klayout Python module into a virtual environment
# (build/venv), never into the system Python. Magic, netgen, OpenVAF and the sky130A kit
# come with the machine image and no registry serves them: for each one missing it prints
# one line (what, and where it is expected) and exits 1. Nothing is done where all is
# present.
#
# Environment: PATH, PDK_ROOT, PDK, PYTHON_EXE as for usrail; USRAIL_VENV, the venv folder
# (default build/venv); USRAIL_SETUP_DRY=1 (or --dry-run) prints what it would install
# instead of installing. Exit 0: all present (or, dry, only installable things missing).
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
dry=${USRAIL_SETUP_DRY:-0}
[ "${1:-}" = "--dry-run" ] && dry=1
venv=${USRAIL_VENV:-$root/build/venv}
image="comes with the machine image (/usr/local/bin there)"
noreg="no package registry serves it"
stops=0

say()  { echo "setup: $*"; }
# One line per thing missing, on stderr.
stop() { echo "$*" >&2; stops=$((stops + 1)); }

# ver_ge A B: version A >= B, compared number by number (1.5.300 > 1.5.299, 45 > 44.2).
ver_ge() {
    local IFS=.
    local -a a b
    read -r -a a <<<"$1"
    read -r -a b <<<"$2"
    local i x y
    for ((i = 0; i < ${#a[@]} || i < ${#b[@]}; i++)); do
        x=${a[i]:-0} y=${b[i]:-0}
        [[ $x =~ ^[0-9]+$ && $y =~ ^[0-9]+$ ]] || return 1
        ((10#$x > 10#$y)) && return 0
        ((10#$x < 10#$y)) && return 1
    done
    return 0
}

# Output of a tool asked for its version: stdin closed, at most 30 s.
ask() { timeout 30 "$@" </dev/null 2>&1; }

# Runs (or, dry, shows) an install command; apt-get through sudo when not root.
apt_install() {
    local sudo=""
    [ "$(id -u)" -eq 0 ] || sudo="sudo "
    if [ "$dry" = 1 ]; then
        say "would run: ${sudo}apt-get install -y $*"
        return 0
    fi
    if ! command -v apt-get >/dev/null 2>&1; then
        stop "setup: $* missing and there is no apt-get: install $* from your system's packages"
        return 1
    fi
    if [ -n "$sudo" ] && ! command -v sudo >/dev/null 2>&1; then
        stop "setup: $* missing: run as root, or install sudo, so set-up can apt-get install $*"
        return 1
    fi
    say "installing from Debian: $*"
    ${sudo}apt-get update -qq && ${sudo}apt-get install -y -qq "$@" >/dev/null
}

# ---- ngspice 45: the spec's figures were measured with it; Debian 13 serves only 44.2.
ngspice_need=45
if p=$(command -v ngspice); then
    v=$(ask ngspice -v | sed -n 's/.*ngspice-\([0-9][0-9.]*\).*/\1/p' | head -n 1)
    if [ -z "$v" ]; then
        stop "setup: ngspice at $p printed no version (ngspice -v): ngspice $ngspice_need $image; Debian serves only 44.2"
    elif ! ver_ge "$v" "$ngspice_need"; then
        stop "setup: ngspice $v at $p is older than $ngspice_need, the version the spec's figures were measured with: ngspice $ngspice_need $image; Debian serves only 44.2"
    else
        say "ngspice $v at $p (needs $ngspice_need or newer)"
    fi
else
    stop "setup: ngspice $ngspice_need not found on PATH: it $image; Debian serves only 44.2, too old"
fi

# ---- Magic 8.3.411: the kit's sky130A.tech says "requires magic-8.3.411". No registry.
magic_need=8.3.411
if p=$(command -v magic); then
    v=$(ask magic --version | grep -o -m 1 '[0-9][0-9]*\.[0-9][0-9]*\.[0-9][0-9]*' | head -n 1)
    if [ -z "$v" ]; then
        stop "setup: magic at $p printed no version (magic --version): Magic 8.3 $image; $noreg"
    elif ! ver_ge "$v" "$magic_need"; then
        stop "setup: magic $v at $p is older than $magic_need, which the kit's sky130A.tech requires: Magic 8.3 $image; $noreg"
    else
        say "magic $v at $p (needs $magic_need or newer)"
    fi
else
    stop "setup: magic 8.3 not found on PATH: it $image; $noreg"
fi

# ---- the KLayout program 0.28: the independent twins of the layout checks run the kit's
# own KLayout DRC and LVS decks (tests/xcheck_layout.test), written for 0.28 and later.
klayout_need=0.28.0
if p=$(command -v klayout); then
    v=$(ask klayout -v | sed -n 's/^KLayout \([0-9][0-9.]*\).*/\1/p' | head -n 1)
    if [ -z "$v" ]; then
        stop "setup: klayout at $p printed no 'KLayout x.y' line (klayout -v): KLayout $image"
    elif ! ver_ge "$v" "$klayout_need"; then
        stop "setup: klayout $v at $p is older than $klayout_need, which the kit's KLayout decks need: KLayout $image"
    else
        say "klayout $v at $p (needs $klayout_need or newer)"
    fi
else
    stop "setup: klayout (the program) not found on PATH: the kit's KLayout decks run with it; it $image"
fi

# ---- netgen 1.5.300: usrail's LVS verdict reads netgen's report.json, whose pin lists
# disagreed with the text report where ports are tied until 1.5.255 fixed it (netgen issue
# #78); usrail is verified with 1.5.321 only. Debian 13's package netgen-lvs is 1.5.133 and
# installs the command netgen-lvs; Debian's package netgen is a mesh generator. No registry
# serves a netgen that would do.
netgen_need=1.5.300
netgen_why="usrail decides LVS from netgen's report.json, fixed as late as 1.5.255 (netgen issue #78: pin lists wrong where ports are tied); verified with 1.5.321 only"
netgen_version() { ask "$1" -batch quit | sed -n 's/^Netgen \([0-9][0-9.]*\).*/\1/p' | head -n 1; }
if p=$(command -v netgen); then
    v=$(netgen_version netgen)
    if [ -z "$v" ]; then
        stop "setup: netgen at $p printed no 'Netgen 1.5.x' line (netgen -batch quit): not the LVS netgen (Debian's netgen is a mesh generator); netgen $netgen_need+ $image; $noreg"
    elif ! ver_ge "$v" "$netgen_need"; then
        stop "setup: netgen $v at $p is older than $netgen_need: $netgen_why; netgen 1.5.3xx $image; $noreg"
    else
        say "netgen $v at $p (needs $netgen_need or newer)"
    fi
elif p=$(command -v netgen-lvs); then
    v=$(netgen_version netgen-lvs)
    if [ -n "$v" ] && ver_ge "$v" "$netgen_need"; then
        stop "setup: netgen not found on PATH, only netgen-lvs $v at $p (Debian's name): usrail runs 'netgen'; put a link named netgen to it on PATH"
    else
        stop "setup: netgen not found on PATH, only netgen-lvs ${v:-(no version)} at $p (Debian's name, too old): usrail runs 'netgen' $netgen_need or newer ($netgen_why); netgen 1.5.3xx $image; $noreg"
    fi
else
    stop "setup: netgen $netgen_need+ not found on PATH: it $image; $noreg (Debian's netgen-lvs is 1.5.133)"
fi

# ---- OpenVAF: compiles the behavioural view's model, cells/rclamp/veriloga/rclamp.va
# (lib/usrail/beh.tcl: openvaf --target_cpu generic). No minimum version is checked:
# OpenVAF-reloaded prints no version number ("OpenVAF-reloaded unknown"), so the check is
# that it runs and names itself. No registry serves the compiler (PyPI's openvaf-py is
# Python bindings of its interpreter, not the compiler).
if p=$(command -v openvaf); then
    v=$(ask openvaf --version | tr -d '\r' | grep -m 1 '^OpenVAF')
    if [ -z "$v" ]; then
        stop "setup: openvaf at $p printed no line starting 'OpenVAF' (openvaf --version): not the OpenVAF compiler the behavioural view's model (cells/rclamp/veriloga) compiles with; it $image; $noreg"
    else
        say "openvaf ($v) at $p"
    fi
else
    stop "setup: openvaf not found on PATH: the behavioural view's model (cells/rclamp/veriloga) compiles with it; it $image; $noreg"
fi

# ---- tclsh 8.6 with tcllib: the packages lib/usrail and tests require. Debian serves both.
tcl_need=8.6
tcl_probe='puts [info patchlevel]
foreach p {json fileutil math::statistics tcltest} {
    if {[catch {package require $p} v]} { puts "nopkg $p" } else { puts "pkg $p $v" }
}'
tcl_check() {
    tcl_out=$(printf '%s\n' "$tcl_probe" | timeout 30 tclsh 2>/dev/null)
    tcl_v=$(printf '%s\n' "$tcl_out" | head -n 1)
    tcl_missing=$(printf '%s\n' "$tcl_out" | sed -n 's/^nopkg //p' | paste -sd' ' -)
    tcl_have=$(printf '%s\n' "$tcl_out" | sed -n 's/^pkg //p' | paste -sd, - | sed 's/,/, /g')
}
tcl_verify() {
    local p
    p=$(command -v tclsh)
    tcl_check
    if ! [[ $tcl_v =~ ^[0-9]+\.[0-9]+ ]]; then
        stop "setup: tclsh at $p printed no version (info patchlevel): Debian serves tclsh $tcl_need (apt-get install tcl tcllib)"
        return
    elif ! ver_ge "$tcl_v" "$tcl_need"; then
        stop "setup: tclsh $tcl_v at $p is older than $tcl_need: Debian serves $tcl_need (apt-get install tcl tcllib); put it first on PATH"
        return
    fi
    if [ -n "$tcl_missing" ]; then
        apt_install tcllib || return
        [ "$dry" = 1 ] && return
        tcl_check
        if [ -n "$tcl_missing" ]; then
            stop "setup: tclsh $tcl_v at $p lacks tcllib's $tcl_missing after installing Debian's tcllib"
            return
        fi
    fi
    say "tclsh $tcl_v at $p (needs $tcl_need or newer) with tcllib: $tcl_have"
}
if command -v tclsh >/dev/null 2>&1; then
    tcl_verify
elif apt_install tcl tcllib && [ "$dry" != 1 ]; then
    if command -v tclsh >/dev/null 2>&1; then tcl_verify
    else stop "setup: tclsh $tcl_need not found on PATH after installing Debian's tcl"; fi
fi

# ---- KLayout's Python module, in the Python usrail runs it with (lib/usrail/guardring.tcl):
# $PYTHON_EXE, else the venv, else python3. Where none has it: a venv from PyPI.
kl_version() { timeout 60 "$1" -c 'import klayout, klayout.db; print(klayout.__version__)' </dev/null 2>/dev/null; }
if [ -n "${PYTHON_EXE:-}" ]; then
    if v=$(kl_version "$PYTHON_EXE"); then
        say "klayout $v (Python module) in $PYTHON_EXE (\$PYTHON_EXE)"
    else
        stop "setup: \$PYTHON_EXE ($PYTHON_EXE) does not import klayout.db, and usrail runs KLayout with it: unset PYTHON_EXE to let set-up make $venv, or install klayout into that Python"
    fi
elif [ -x "$venv/bin/python" ] && v=$(kl_version "$venv/bin/python"); then
    say "klayout $v (Python module) in $venv/bin/python"
elif [ ! -x "$venv/bin/python" ] && v=$(kl_version python3); then
    say "klayout $v (Python module) in $(command -v python3)"
elif ! command -v python3 >/dev/null 2>&1; then
    stop "setup: python3 not found on PATH: Debian serves it (apt-get install python3 python3-venv); set-up then puts the klayout module in $venv"
else
    if [ ! -x "$venv/bin/python" ] && ! python3 -c 'import venv, ensurepip' >/dev/null 2>&1; then
        apt_install python3-venv
    fi
    if [ "$dry" = 1 ]; then
        [ -x "$venv/bin/python" ] || say "would run: python3 -m venv $venv"
        say "would run: $venv/bin/python -m pip install klayout"
    else
        say "installing the klayout Python module from PyPI into $venv"
        { [ -x "$venv/bin/python" ] || python3 -m venv "$venv"; } \
            && "$venv/bin/python" -m pip install -q --disable-pip-version-check klayout
        if v=$(kl_version "$venv/bin/python"); then
            say "klayout $v (Python module) in $venv/bin/python"
        else
            stop "setup: the klayout Python module could not be installed into $venv (python3 -m venv, then pip install klayout from PyPI)"
        fi
    fi
fi

# ---- the sky130A kit at $PDK_ROOT/$PDK, the files lib/usrail/kit.tcl reads. No registry.
kit_where="the sky130A kit comes with the machine image (PDK_ROOT=/opt/pdk, PDK=sky130A there); $noreg"
if [ -z "${PDK_ROOT:-}" ] || [ -z "${PDK:-}" ]; then
    unset_var=PDK_ROOT; [ -n "${PDK_ROOT:-}" ] && unset_var=PDK
    stop "nokit: environment variable $unset_var is not set (looked for the sky130A kit at \$PDK_ROOT/\$PDK): $kit_where"
elif [ ! -d "$PDK_ROOT/$PDK" ]; then
    stop "nokit: no kit directory $PDK_ROOT/$PDK (from \$PDK_ROOT/\$PDK): $kit_where"
else
    tech=$PDK_ROOT/$PDK/libs.tech
    gone=""
    for f in combined/sky130.lib.spice combined/spinit "magic/$PDK.magicrc" "netgen/${PDK}_setup.tcl"; do
        [ -r "$tech/$f" ] || gone="$gone${gone:+, }$tech/$f"
    done
    if [ -n "$gone" ]; then
        stop "nokit: kit files missing: $gone: $kit_where"
    else
        say "kit $PDK at $PDK_ROOT/$PDK"
    fi
fi

if [ "$stops" -gt 0 ]; then
    exit 1
fi
[ "$dry" = 1 ] && say "dry run: nothing installed" || say "tools and kit present"
exit 0
