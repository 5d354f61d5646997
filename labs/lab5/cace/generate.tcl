# Write the CACE datasheet and testbench template of each kit from
# labs/lab5/cace.tcl (limits from spec/spec.tcl, bench from labs/lab5/lab.tcl and
# lib/population.tcl).
#   tclsh labs/lab5/cace/generate.tcl
source [file join [file dirname [info script]] .. .. .. lib rp.tcl]
source [file join [file dirname [info script]] .. lab.tcl]
rp::main {
    spec::load
    foreach kit [kit::known] {
        kit::load $kit
        lab5cace::write_sources
        rp::say "wrote [lab5cace::yaml_name] and [lab5cace::template_name]"
    }
}
