#!/usr/bin/env bash
# Everything ring-proctor needs on a fresh machine. Idempotent: a second run
# only checks. Tools come first from the machine image (/usr/local/bin), else
# from Debian's packages; the Python venv (.venv) holds cace and numpy.
set -euo pipefail
top=$(cd "$(dirname "$0")/.." && pwd)
cd "$top"

apt_updated=0
apt_install() {
    if [ "$apt_updated" = 0 ]; then apt-get update -qq; apt_updated=1; fi
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$@"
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
    apt_install "$pkg"
}
need tclsh     tcl8.6
need ngspice   ngspice
need xschem    xschem
need netgen    netgen-lvs
need magic     ""
need klayout   klayout
need iverilog  iverilog
need python3   python3
python3 -c 'import venv, ensurepip' 2>/dev/null || apt_install python3-venv
# cace's command line imports matplotlib's Tk backend: Debian's python3 has no
# tkinter without python3-tk (the venv takes it from the python3 it is made from)
python3 -c 'import tkinter' 2>/dev/null || apt_install python3-tk

# process kits: read from $PDK_ROOT, never copied
: "${PDK_ROOT:=/opt/pdk}"
for kit in sky130A ihp-sg13g2; do
    if [ ! -d "$PDK_ROOT/$kit" ]; then
        echo "setup: kit $kit not found under PDK_ROOT=$PDK_ROOT" >&2
        exit 1
    fi
done

# Python: cace drives the datasheets, numpy computes statistics
# (a venv made before python3-tk was there is made again: cace's command line must start)
if [ ! -x .venv/bin/python ] || ! .venv/bin/python -c 'import cace.cace_cli, numpy' 2>/dev/null; then
    echo "setup: creating .venv with $(tr '\n' ' ' < setup/requirements.txt)"
    rm -rf .venv
    python3 -m venv .venv
    .venv/bin/pip install -q --upgrade pip
    .venv/bin/pip install -q -r setup/requirements.txt
fi
echo "setup: ok (PDK_ROOT=$PDK_ROOT, $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), cace $(.venv/bin/python -c 'import importlib.metadata as m; print(m.version("cace"))'))"
