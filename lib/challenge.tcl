# Challenges of the configurable ring: 25-bit words, MSB (ch[24]) first,
# "1" = inverting stage. Only odd-parity words make an odd number of inverting
# stages and so a ring that oscillates; every other word is refused before any
# simulation.
#
# Generator: a 25-bit Fibonacci LFSR, polynomial x^25 + x^22 + 1 (maximal length,
# period 2^25 - 1), seed 0x0ACE1F5 unless stated. The state after every 25 shifts
# is one candidate word;
# even-parity states are skipped, and with ones=K so is every word without K ones.
namespace eval challenge {
    variable width 25
    variable taps {25 22}
    variable default_seed 0x0ACE1F5
}

proc challenge::check {word} {
    challenge::check_form $word
    set ones [challenge::ones $word]
    if {$ones % 2 == 0} {
        rp::fail BAD_INPUT "challenge $word has $ones ones (even parity): an even number of inverting stages cannot oscillate"
    }
    return $word
}

# Length and alphabet only (a 25-character binary word), parity not checked: the
# form every word fed to a bench must have, even one that bypasses the parity rule.
proc challenge::check_form {word} {
    variable width
    if {[string length $word] != $width} {
        rp::fail BAD_INPUT "challenge '$word' has [string length $word] bits, not $width"
    }
    if {![regexp {^[01]+$} $word]} { rp::fail BAD_INPUT "challenge '$word' is not a binary word" }
    return $word
}

proc challenge::ones {word} { llength [lsearch -all [split $word ""] 1] }

# Next LFSR state: feedback = xor of the tap bits (1-based from the LSB end).
proc challenge::lfsr_next {state} {
    variable width
    variable taps
    set fb 0
    foreach t $taps { set fb [expr {$fb ^ (($state >> ($width - $t)) & 1)}] }
    expr {(($state >> 1) | ($fb << ($width - 1))) & ((1 << $width) - 1)}
}

proc challenge::word {state} {
    variable width
    set w ""
    for {set b [expr {$width - 1}]} {$b >= 0} {incr b -1} { append w [expr {($state >> $b) & 1}] }
    return $w
}

# n valid challenges from the LFSR; ones="" accepts any odd count.
proc challenge::generate {n {ones ""} {seed ""}} {
    variable default_seed
    variable width
    if {![string is integer -strict $n] || $n < 1} { rp::fail BAD_INPUT "challenge count '$n' must be a positive integer" }
    if {$seed eq ""} { set seed $default_seed }
    if {![string is integer -strict $seed] || $seed <= 0 || $seed >= (1 << $width)} {
        rp::fail BAD_INPUT "LFSR seed '$seed' must be a non-zero $width-bit integer"
    }
    if {$ones ne "" && (![string is integer -strict $ones] || $ones % 2 == 0 || $ones < 1 || $ones > $width)} {
        rp::fail BAD_INPUT "ones=$ones: a valid challenge has an odd number of ones between 1 and $width"
    }
    set out {}
    set state $seed
    set steps 0
    while {[llength $out] < $n} {
        # 25 shifts per word: every candidate is 25 fresh LFSR bits, not a shifted copy
        for {set i 0} {$i < $width} {incr i} { set state [challenge::lfsr_next $state] }
        if {[incr steps] > 2000000} { rp::fail BAD_INPUT "LFSR found too few words with $ones ones" }
        set w [challenge::word $state]
        set k [challenge::ones $w]
        if {$k % 2 == 0} continue
        if {$ones ne "" && $k != $ones} continue
        lappend out $w
    }
    return $out
}
