# Write the CACE datasheet and testbench template of each kit from
# labs/lab2/cace.tcl (limits from spec/spec.tcl, bench from lib/ringbench.tcl).
#   tclsh labs/lab2/cace/generate.tcl
source [file join [file dirname [info script]] .. .. .. lib rp.tcl]
source [file join [file dirname [info script]] .. cace.tcl]
rp::main {
    spec::load
    foreach kit [kit::known] {
        kit::load $kit
        lab2cace::write_sources
        rp::say "wrote [lab2cace::yaml_name] and [lab2cace::template_name]"
    }
}
