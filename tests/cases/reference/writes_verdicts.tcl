# A stand-in lab that writes a given verdict table, and its report beside it as a
# lab does (FROM.md, where there is one), and exits as told:
#   tclsh writes_verdicts.tcl FROM.tsv TO.tsv EXIT
lassign $argv from to code
file mkdir [file dirname $to]
file copy -force $from $to
set md [file rootname $from].md
if {[file exists $md]} { file copy -force $md [file join [file dirname $to] report.md] }
puts "a stand-in lab, verdicts written"
exit $code
