# A stand-in lab that a named failure stops before its verdicts (rp::main: exit 2).
source [file join [file dirname [info script]] .. .. .. lib rp.tcl]
rp::main {
    puts "a stand-in lab, stopping"
    rp::fail SIM_ERROR "the simulator stopped with an error in a stand-in deck"
}
