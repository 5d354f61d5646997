# CACE plumbing shared by the labs' datasheets. A lab generates its datasheet
# (.yaml) and xschem testbench template (.sch) from Tcl, commits them under
# labs/labN/cace/, and runs them in a project folder it prepares in build/:
#   xschem/<cell>.sch + .sym (the block under test, reference or DESIGN),
#   xschem/xschemrc (the kit's, then the design folders), cace/<yaml> <template>.
# Nothing of the kits is copied: templates name the models through CACE{PDK_ROOT}.
namespace eval cace {}

# xschem escapes braces inside attribute values: a CACE placeholder in a template.
proc cace::ph {name} { return "CACE\\{$name\\}" }

# Escape a code block for an xschem attribute value.
proc cace::attr {text} { string map {\" \\\"} $text }

proc cace::num {v} { return [format %g $v] }

# Write the committed sources: files is {name text ..}, into dir.
proc cace::write_sources {dir files} {
    foreach {name text} $files { rp::write_file [file join $dir $name] $text }
}

# Are the committed sources what the generator writes now? A missing or stale
# file is BAD_INPUT naming the command that regenerates it.
proc cace::check_sources {dir files generator} {
    foreach {name text} $files {
        set f [file join $dir $name]
        if {![file exists $f]} { rp::fail BAD_INPUT "CACE source $f is missing (tclsh $generator)" }
        if {[rp::read_file $f] ne $text} {
            rp::fail BAD_INPUT "CACE source $f is stale: regenerate with tclsh $generator"
        }
    }
}

# The schematic side of a CACE project in dir: xschem/<cell>.sch + .sym (the
# reference, or DESIGN's) and an xschemrc that puts the design folders (the
# override first) on xschem's library path after the kit's.
#   extra_lib: a folder put first when the design replaces a cell the block
#   does not resolve by name (Lab 5's decap cell)
proc cace::schematic_folder {dir cell design {extra_lib ""}} {
    file mkdir [file join $dir xschem]
    lassign [netlist::resolve_design $cell $design] sch override
    if {$override eq "" && $extra_lib ne ""} { set override $extra_lib }
    file copy -force [netlist::reference_sch $cell] [file join $dir xschem $cell.sch]
    if {$override ne "" && [file normalize $sch] ne [file normalize [netlist::reference_sch $cell]]} {
        file copy -force $sch [file join $dir xschem $cell.sch]
    }
    set sym [file rootname $sch].sym
    if {![file exists $sym]} { set sym [file rootname [netlist::reference_sch $cell]].sym }
    file copy -force $sym [file join $dir xschem $cell.sym]
    set libs [join [netlist::search_path $override] :]
    rp::write_file [file join $dir xschem xschemrc] \
        "source [kit::path xschemrc]\nset XSCHEM_LIBRARY_PATH \"$libs:\$XSCHEM_LIBRARY_PATH\"\n"
}

# A CACE project folder in dir for cell (schematic side as above) with the
# committed datasheet and template from srcdir; template_text, if given,
# replaces the committed template (a test's or a planted fault's stimulus).
# Returns the datasheet path.
proc cace::prepare {dir cell design srcdir yaml template {extra_lib ""} {template_text ""}} {
    file delete -force $dir
    file mkdir [file join $dir cace]
    cace::schematic_folder $dir $cell $design $extra_lib
    file copy [file join $srcdir $yaml] [file join $dir cace]
    if {$template_text ne ""} {
        rp::write_file [file join $dir cace $template] $template_text
    } elseif {$template ne ""} {
        file copy [file join $srcdir $template] [file join $dir cace]
    }
    return [file join $dir cace $yaml]
}

proc cace::exe {} {
    set c [file join $::rp::root .venv bin cace]
    if {![file executable $c]} { rp::fail TOOL_MISSING "cace is not in .venv (run bash setup/install.sh)" }
    return $c
}

# Run the cace CLI on a prepared datasheet, its output in a log beside the
# project. opts: source (schematic|layout), params (default all), log (file
# name), jobs, timeout_s, plot (0: --no-plot). Returns {rc log run}: cace's exit
# status (2: a spec failed), the log, and the run folder this call made ("" if none).
proc cace::run {yaml {opts {}}} {
    set o [dict merge {source schematic params {} log cace.log jobs "" timeout_s "" plot 1} $opts]
    set dir [file dirname [file dirname $yaml]]
    set log [file join $dir [dict get $o log]]
    set jobs [expr {[dict get $o jobs] eq "" ? [rp::cores] : [dict get $o jobs]}]
    set envs [list PDK_ROOT=$::env(PDK_ROOT) PDK=[kit::key]]
    set args [list $yaml -s [dict get $o source] -j $jobs --no-progress-bar --max-runs 1]
    if {![dict get $o plot]} { lappend args --no-plot }
    if {[llength [dict get $o params]]} { lappend args -p {*}[dict get $o params] }
    set pre [expr {[dict get $o timeout_s] eq "" ? {} : [list timeout [dict get $o timeout_s]]}]
    set before [glob -nocomplain -directory [file join $dir runs] -type d *]
    set rc [catch {exec env {*}$envs {*}$pre [cace::exe] {*}$args >& $log} msg eopts]
    if {$rc} {
        set ec [dict get $eopts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    # timeout_s guards against a cace that hangs: a run it stops (timeout's exit 124)
    # is SIM_ERROR, never a datasheet's figures or its exit status, so the bound
    # never passes or fails a parameter by how fast the machine is
    if {$pre ne {} && $rc == 124} {
        rp::fail SIM_ERROR "cace timed out after [dict get $o timeout_s] s (log: $log)"
    }
    set run ""
    foreach r [lsort [glob -nocomplain -directory [file join $dir runs] -type d *]] {
        if {$r ni $before} { set run $r }
    }
    list $rc $log $run
}

# The values a parameter's testbench wrote, one dict {name value ..} per
# simulation (Monte Carlo iteration or condition), in run order; a file whose
# word count is not that of names is left out.
proc cace::values {run param names} {
    set out {}
    if {$run eq ""} { return $out }
    foreach f [lsort -dictionary [glob -nocomplain [file join $run parameters $param run_0 * *.data] \
                                      [file join $run parameters $param run_0 *.data]]] {
        set w [regexp -all -inline {\S+} [rp::read_file $f]]
        if {[llength $w] != [llength $names]} continue
        set d [dict create]
        foreach n $names v $w { dict set d $n $v }
        lappend out $d
    }
    return $out
}

# The head of a Monte Carlo testbench's setup block over lib/population.tcl: the
# kit's mismatch model section with the kit path left to CACE, the DUT, the
# temperature, the seed of chip (iteration - 1), and the population's bench
# sources and starting-state switches (challenge sources on the symbol's bus nets).
proc cace::population_setup {spec title seed_base} {
    set mm [kit::model_line tt 1]
    set lib [kit::get model_lib]
    if {[file pathtype $lib] ne "absolute" && [string first / $lib] >= 0} {
        set mm [format [kit::get model_fmt] "[cace::ph PDK_ROOT]/[cace::ph PDK]/$lib" [dict get [kit::get mm_corners] tt]]
    }
    set t [list "* $title: chip = iteration - 1" $mm ".include [cace::ph DUT_path]" ".temp 27" \
        ".option seed=CACE\[CACE\\{mc_iter\\} + [expr {$seed_base - 1}]\]"]
    foreach line [population::bench_sources $spec] {
        if {[regexp {^Vch(\d+) ch\d+ (.*)$} $line -> k rest]} { set line "Vch$k ch\[$k\] $rest" }
        lappend t $line
    }
    return $t
}
