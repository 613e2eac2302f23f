#!/usr/bin/env bash
# Installs, by name, whatever usrail needs and this machine lacks; does nothing where all
# is present. Debian packages for the tools, PyPI for the klayout Python module.
set -eu
missing=()
need() { command -v "$1" >/dev/null 2>&1 || missing+=("$2"); }
need tclsh   tcl
need ngspice ngspice
need magic   magic
need netgen  netgen-lvs
echo 'package require json; package require fileutil; package require tcltest' | tclsh >/dev/null 2>&1 \
    || missing+=(tcllib)
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing from Debian: ${missing[*]}"
    sudo=""; [ "$(id -u)" -eq 0 ] || sudo=sudo
    $sudo apt-get update -qq && $sudo apt-get install -y -qq "${missing[@]}"
fi
python="${PYTHON_EXE:-python3}"
if ! "$python" -c 'import klayout.db' >/dev/null 2>&1; then
    echo "setup: installing the klayout Python module from PyPI"
    "$python" -m pip install -q klayout
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "${PDK_ROOT}/${PDK:-sky130A}" ]; then
    echo "setup: nokit: the sky130A kit is not at \$PDK_ROOT/\$PDK (set PDK_ROOT and PDK=sky130A)" >&2
    exit 1
fi
echo "setup: tools and kit present"
