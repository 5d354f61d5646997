# The reference flow's check of one lab's verdicts in an interpreter that has not
# loaded the specification table (as bin/reference.tcl is started): prints the
# judge's {figures failed word problems}.
source [file join [file dirname [info script]] .. .. .. lib rp.tcl]
source [file join $::rp::root bin reference.tcl]
lassign $argv tsv rc
puts [reference::judge $tsv $rc "" 1]
