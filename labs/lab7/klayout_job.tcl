# KLayout DRC of the Lab 7 block as a job of its own, so that the lab can run it
# while its simulations run: tclsh klayout_job.tcl KIT DIR GDS TOP RESULT
# Writes RESULT: a Tcl list {ok count rules} or {fail NAME message}.
source [file join [file dirname [info script]] .. .. lib rp.tcl]
lassign $argv key dir gds top result
if {[catch {
    kit::load $key
    set r [layout::klayout_drc $dir $gds $top]
    rp::write_file $result [list ok {*}$r]
} msg opts]} {
    rp::write_file $result [list fail [rp::failure_name [dict get $opts -errorcode]] $msg]
}
