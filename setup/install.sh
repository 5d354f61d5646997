#!/usr/bin/env bash
# Everything ring-proctor needs on a fresh machine. Idempotent: a second run
# only checks. Tools come first from the machine image (/usr/local/bin), else
# from Debian's packages; the Python venv (.venv) holds cace and numpy.
set -euo pipefail
top=$(cd "$(dirname "$0")/.." && pwd)
cd "$top"

apt_updated=0
# apt_install WHY PKG...: a package that cannot be installed stops set-up, named
apt_install() {
    local why=$1; shift
    if [ "$apt_updated" = 0 ]; then apt-get update -qq || true; apt_updated=1; fi
    if ! DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$@"; then
        echo "setup: could not install Debian's $* ($why); install it, then run set-up again" >&2
        exit 1
    fi
}

# tool -> Debian package that provides it (empty: not packaged, must be on the image)
need() {
    local tool=$1 pkg=$2
    if command -v "$tool" >/dev/null 2>&1; then return 0; fi
    if [ -z "$pkg" ]; then
        echo "setup: '$tool' is not installed and has no Debian package; install it (see README, Requirements)" >&2
        exit 1
    fi
    echo "setup: installing $pkg for $tool"
    apt_install "the command $tool" "$pkg"
}
need tclsh     tcl8.6
need ngspice   ngspice
need xschem    xschem
need netgen    netgen-lvs
need magic     ""
need klayout   klayout
need iverilog  iverilog
need python3   python3
python3 -c 'import venv, ensurepip' 2>/dev/null || apt_install "python3's venv module" python3-venv
# cace's command line imports matplotlib's Tk backend: Debian's python3 has no
# tkinter without python3-tk, and the venv takes it from the python3 it is made from
if ! python3 -c 'import tkinter' 2>/dev/null; then
    echo "setup: installing python3-tk: $(command -v python3) has no tkinter, which the cace command needs"
    apt_install "tkinter for the cace command" python3-tk
    if ! python3 -c 'import tkinter' 2>/dev/null; then
        echo "setup: $(command -v python3) ($(python3 -V 2>&1)) still has no tkinter after Debian's python3-tk" \
             "(that package serves Debian's own python3 only); the cace command cannot start:" \
             "put a python3 with tkinter first on PATH, then run set-up again" >&2
        exit 1
    fi
fi

# process kits: read from $PDK_ROOT, never copied
: "${PDK_ROOT:=/opt/pdk}"
for kit in sky130A ihp-sg13g2; do
    if [ ! -d "$PDK_ROOT/$kit" ]; then
        echo "setup: kit $kit not found under PDK_ROOT=$PDK_ROOT" >&2
        exit 1
    fi
done

# Python: cace drives the datasheets, numpy computes statistics. The venv is
# sound when the cace command itself starts (the module alone imports without
# tkinter; the command does not) and numpy imports; else it is made again.
venv_sound() {
    [ -x .venv/bin/python ] && [ -x .venv/bin/cace ] &&
        .venv/bin/python -c 'import numpy' 2>/dev/null &&
        .venv/bin/cace --help >/dev/null 2>&1
}
if ! venv_sound; then
    echo "setup: creating .venv with $(tr '\n' ' ' < setup/requirements.txt)"
    rm -rf .venv
    python3 -m venv .venv
    .venv/bin/pip install -q --upgrade pip
    .venv/bin/pip install -q -r setup/requirements.txt
    if ! venv_sound; then
        why=$( { .venv/bin/python -c 'import numpy' 2>&1 && .venv/bin/cace --help 2>&1 >/dev/null; } | grep -v '^\s*$' | tail -1 || true)
        echo "setup: the venv was made but the cace command does not start: ${why:-no output}" >&2
        exit 1
    fi
fi
echo "setup: ok (PDK_ROOT=$PDK_ROOT, $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), cace $(.venv/bin/python -c 'import importlib.metadata as m; print(m.version("cace"))'))"
