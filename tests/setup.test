# Set-up on a fresh machine (setup/install.sh): it says "ok" only when the cace
# command itself starts, and stops with the reason named when what the command
# needs cannot be had. Debian's own python3 has no tkinter without python3-tk, and
# cace's command line imports matplotlib's Tk backend: the module imports, the
# command dies.
#
# Each case runs a copy of the set-up script in a folder of its own, with stand-ins
# first on PATH for python3 (tkinter present only once a mark file exists; its venv
# holds stand-ins for python, pip and cace) and for apt-get (logs every call; may
# install python3-tk, fail, or install it to no effect). The EDA tools and the kits
# are the machine's own: they are installed, so set-up only checks them.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib rp.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

set base [rp::build_dir test setup]
file delete -force $base
file mkdir $base

# python3: $STUB/tk is tkinter; `-m venv .venv` makes a venv of stand-ins whose cace
# starts only with tkinter there (and never where $STUB/cace_broken exists)
set python3 {#!/bin/bash
case "$*" in
    "-c import venv, ensurepip") exit 0 ;;
    "-c import tkinter") [ -e "$STUB/tk" ] && exit 0
        echo "ModuleNotFoundError: No module named 'tkinter'" >&2; exit 1 ;;
    "-V") echo "Python 3.13.5"; exit 0 ;;
    "-m venv .venv")
        mkdir -p .venv/bin
        printf '#!/bin/bash\ncase "$*" in *importlib*) echo 2.13.0 ;; esac\nexit 0\n' > .venv/bin/python
        printf '#!/bin/bash\necho "pip $*" >> "$STUB/pip.log"\nexit 0\n' > .venv/bin/pip
        printf '#!/bin/bash\n[ -e "$STUB/tk" ] && [ ! -e "$STUB/cace_broken" ] && exit 0\necho "Traceback (most recent call last):" >&2\necho "ModuleNotFoundError: No module named '"'"'tkinter'"'"'" >&2\nexit 1\n' > .venv/bin/cace
        chmod +x .venv/bin/python .venv/bin/pip .venv/bin/cace
        echo "venv" >> "$STUB/venv.log"
        exit 0 ;;
esac
echo "stand-in python3: unexpected arguments: $*" >&2
exit 3
}
# apt-get: $STUB/apt is what an install of python3-tk does: ok, fail or noeffect
set aptget {#!/bin/bash
echo "$*" >> "$STUB/apt.log"
case "$*" in
    *update*) exit 0 ;;
    *install*python3-tk*)
        case "$(cat "$STUB/apt" 2>/dev/null)" in
            ok) touch "$STUB/tk"; exit 0 ;;
            noeffect) exit 0 ;;
        esac
        echo "E: Unable to locate package python3-tk" >&2; exit 100 ;;
esac
echo "stand-in apt-get: unexpected: $*" >&2
exit 100
}

# A fresh folder holding a copy of set-up: marks {tk apt cace_broken}, and an
# old venv (whose module imports but whose cace command dies) where old_venv is 1.
proc fresh {name marks {old_venv 0}} {
    set top [file join $::base $name]
    set stub [file join $top stub]
    file mkdir [file join $top setup] $stub
    foreach f {install.sh requirements.txt} {
        file copy [file join $::rp::root setup $f] [file join $top setup $f]
    }
    rp::write_file [file join $stub python3] $::python3
    rp::write_file [file join $stub apt-get] $::aptget
    file attributes [file join $stub python3] -permissions 0755
    file attributes [file join $stub apt-get] -permissions 0755
    dict for {k v} $marks {
        if {$k eq "apt"} { rp::write_file [file join $stub apt] $v } elseif {$v} { rp::write_file [file join $stub $k] "" }
    }
    if {$old_venv} {
        file mkdir [file join $top .venv bin]
        rp::write_file [file join $top .venv bin python] "#!/bin/bash\nexit 0\n"
        rp::write_file [file join $top .venv bin cace] "#!/bin/bash\necho \"ModuleNotFoundError: No module named 'tkinter'\" >&2\nexit 1\n"
        file attributes [file join $top .venv bin python] -permissions 0755
        file attributes [file join $top .venv bin cace] -permissions 0755
    }
    return $top
}

# Run the copy: {exit-status output apt-calls venvs-made}.
proc setup_run {top} {
    set stub [file join $top stub]
    set keep $::env(PATH)
    set ::env(PATH) $stub:$keep
    set ::env(STUB) $stub
    try {
        set rc [catch {exec bash [file join $top setup install.sh] 2>@1} out]
    } finally {
        set ::env(PATH) $keep
        unset ::env(STUB)
    }
    set apt [expr {[file exists [file join $stub apt.log]] ? [string trim [rp::read_file [file join $stub apt.log]]] : ""}]
    set venvs [expr {[file exists [file join $stub venv.log]] ? [llength [split [string trim [rp::read_file [file join $stub venv.log]]] \n]] : 0}]
    list $rc $out $apt $venvs
}

test setup-tk-installed {python3 without tkinter: set-up installs python3-tk, makes the venv, and says ok only once the cace command starts} -body {
    lassign [setup_run [fresh tk_installed {apt ok}]] rc out apt venvs
    list $rc [regexp {install -y -qq python3-tk} $apt] $venvs [regexp {setup: ok \(} $out]
} -result {0 1 1 1}

test setup-tk-refused {python3 without tkinter and python3-tk not to be had: set-up stops, naming the package and why, makes no venv and never says ok} -body {
    lassign [setup_run [fresh tk_refused {apt fail}]] rc out apt venvs
    list $rc [regexp {could not install Debian's python3-tk \(tkinter for the cace command\)} $out] $venvs [regexp {setup: ok} $out]
} -result {1 1 0 0}

test setup-tk-no-effect {python3-tk installed but this python3 still has no tkinter (not Debian's own): set-up stops, naming the python3} -body {
    lassign [setup_run [fresh tk_noeffect {apt noeffect}]] rc out apt venvs
    list $rc [regexp {still has no tkinter after Debian's python3-tk} $out] [regexp {Python 3\.13\.5} $out] $venvs [regexp {setup: ok} $out]
} -result {1 1 1 0 0}

test setup-old-venv {a venv whose module imports but whose cace command dies is made again} -body {
    lassign [setup_run [fresh old_venv {tk 1} 1]] rc out apt venvs
    list $rc $apt $venvs [regexp {creating \.venv} $out] [regexp {setup: ok \(} $out]
} -result {0 {} 1 1 1}

test setup-cace-dies {the venv is made and the cace command still does not start: set-up stops with the command's own last words} -body {
    lassign [setup_run [fresh cace_dies {tk 1 cace_broken 1}]] rc out apt venvs
    list $rc $venvs [regexp {the cace command does not start: ModuleNotFoundError: No module named 'tkinter'} $out] [regexp {setup: ok} $out]
} -result {1 1 1 0}

test setup-sound {a sound venv and python3 with tkinter: set-up only checks (no package, no venv made)} -body {
    set top [fresh sound {tk 1}]
    setup_run $top
    lassign [setup_run $top] rc out apt venvs
    list $rc $apt $venvs [regexp {^setup: ok \(} $out]
} -result {0 {} 1 1}

cleanupTests
