# A stand-in lab that writes a given verdict table and exits as told:
#   tclsh writes_verdicts.tcl FROM.tsv TO.tsv EXIT
lassign $argv from to code
file mkdir [file dirname $to]
file copy -force $from $to
puts "a stand-in lab, verdicts written"
exit $code
