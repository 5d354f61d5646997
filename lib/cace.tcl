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

# A CACE project folder in dir for cell: the cell's schematic and symbol (a
# DESIGN override of the cell itself, else the reference, with the override's
# folder first on the library path so a replaced leaf cell is used), an xschemrc,
# and the committed datasheet and template from srcdir. Returns the datasheet path.
#   design: "" or a DESIGN=... schematic; extra_lib: a folder put in front of the
#   library path (a leaf cell handed in that the cell's own resolution does not see)
proc cace::prepare {dir cell design srcdir yaml template {extra_lib ""}} {
    file delete -force $dir
    file mkdir [file join $dir xschem] [file join $dir cace]
    lassign [netlist::resolve_design $cell $design] sch override
    if {$override eq "" && $extra_lib ne ""} { set override $extra_lib }
    file copy $sch [file join $dir xschem $cell.sch]
    set sym [file rootname $sch].sym
    if {![file exists $sym]} { set sym [file rootname [netlist::reference_sch $cell]].sym }
    file copy $sym [file join $dir xschem $cell.sym]
    set libs [join [netlist::search_path $override] :]
    rp::write_file [file join $dir xschem xschemrc] \
        "source [kit::path xschemrc]\nset XSCHEM_LIBRARY_PATH \"$libs:\$XSCHEM_LIBRARY_PATH\"\n"
    file copy [file join $srcdir $yaml] [file join $dir cace]
    if {$template ne ""} { file copy [file join $srcdir $template] [file join $dir cace] }
    return [file join $dir cace $yaml]
}

proc cace::exe {} {
    set c [file join $::rp::root .venv bin cace]
    if {![file executable $c]} { rp::fail TOOL_MISSING "cace is not in .venv (run bash setup/install.sh)" }
    return $c
}

# Run the cace CLI on a prepared datasheet (schematic source, no progress bar,
# one run folder), its output in cace.log beside the project. Returns {rc log run}:
# cace's exit status (2: a spec failed), the log, and the run folder ("" if none).
proc cace::run {yaml {extra {}}} {
    set dir [file dirname [file dirname $yaml]]
    set log [file join $dir cace.log]
    set envs [list PDK_ROOT=$::env(PDK_ROOT) PDK=[kit::key]]
    set args [list $yaml -s schematic -j [rp::cores] --no-progress-bar --max-runs 1 {*}$extra]
    set rc [catch {exec env {*}$envs [cace::exe] {*}$args >& $log} msg opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set runs [lsort [glob -nocomplain -directory [file join $dir runs] -type d *]]
    list $rc $log [expr {[llength $runs] ? [lindex $runs end] : ""}]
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
