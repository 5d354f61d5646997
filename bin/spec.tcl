# make spec: print the specification table (brief figure, limit per kit, reason)
# and check it against its frozen revision.
source [file join [file dirname [info script]] .. lib rp.tcl]
rp::main {
    rp::options $argv {}
    spec::load
    spec::print
    spec::check_frozen
    rp::say "The table matches its frozen revision (spec/frozen.txt)."
}
