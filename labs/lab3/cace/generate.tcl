# Write the CACE datasheet and testbench template of each kit from
# labs/lab3/cace.tcl (limits from spec/spec.tcl, bench from lib/population.tcl).
#   tclsh labs/lab3/cace/generate.tcl
source [file join [file dirname [info script]] .. .. .. lib rp.tcl]
source [file join [file dirname [info script]] .. lab.tcl]
rp::main {
    spec::load
    foreach kit [kit::known] {
        kit::load $kit
        lab3cace::write_sources
        rp::say "wrote [lab3cace::yaml_name] and [lab3cace::template_name]"
    }
}
