# Write labs/lab8/cace/puf_pair_<kit>.yaml and its testbench template puf_pair_tb_<kit>.sch
# for both kits from labs/lab8/cace.tcl.
source [file join [file dirname [info script]] .. .. .. lib rp.tcl]
source [file join [file dirname [info script]] .. cace.tcl]
lab8cace::write_sources
