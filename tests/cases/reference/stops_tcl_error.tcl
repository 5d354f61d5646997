# A stand-in lab whose own code fails (a Tcl error no part of the flow names).
source [file join [file dirname [info script]] .. .. .. lib rp.tcl]
rp::main {
    set d [dict create]
    dict get $d no_such_key
}
