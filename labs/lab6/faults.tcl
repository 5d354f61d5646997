# Lab 6 planted faults: Magic Tcl edits of the drawn PUF pair (applied after the
# reference layout is drawn, before it is saved and checked), handed to the Lab 6
# grader. Each names the check that must fail; CHECKS= keeps a fault's run to the
# checks it is aimed at (the cut spacing runs both DRC tools).

fault::declare lab6_short_net {
    lab    lab6
    what   "shorted net: a metal3 bar bridges the challenge lines ch[3] and ch[4] above ring A"
    args   {CHECKS=lvs}
    design {cell puf_pair edit {layout {
        lassign [lay::anchor line_ch\[3\]] a1 b1 a2 b2
        lassign [lay::anchor line_ch\[4\]] c1 d1 c2 d2
        set y [expr {$b2 - [lay::r pair_margin] / 2.0}]
        set w [lay::r m3_w]
        lay::rect m3 [expr {min($a1, $c1)}] [expr {$y - $w/2}] [expr {max($a2, $c2)}] [expr {$y + $w/2}]
    }}}
    expect {what "puf_pair LVS"}
}

fault::declare lab6_open_net {
    lab    lab6
    what   "opened net: the challenge line ch[5] cut between the rings (ring B's stage 5 driver loses its input)"
    args   {CHECKS=lvs}
    design {cell puf_pair edit {layout {
        lassign [lay::anchor line_ch\[5\]] x1 y1 x2 y2
        lassign [lay::anchor gap] g1 gy1 g2 gy2
        lay::erase_rect m3 $x1 $gy1 $x2 $gy2
    }}}
    expect {what "puf_pair LVS"}
}

fault::declare lab6_cut_spacing {
    lab    lab6
    what   "cut spacing: the vdd strap's edge moved to half the metal3 spacing from the vss strap"
    args   {CHECKS=magic,klayout}
    design {cell puf_pair edit {layout {
        lassign [lay::anchor strap_vdd] x1 y1 x2 y2
        lassign [lay::anchor strap_vss] u1 v1 u2 v2
        lay::rect m3 $x2 [expr {max($y1, $v1)}] [expr {$u1 - [lay::r m3_s] / 2.0}] [expr {min($y2, $v2)}]
    }}}
    expect {all {{what "puf_pair Magic DRC"} {what "puf_pair KLayout DRC"}}}
}

fault::declare lab6_no_guard_ring {
    lab    lab6
    what   "removed guard ring: ring A's p+ guard ring erased (diffusion, contacts, metal1)"
    args   {CHECKS=rules}
    design {cell puf_pair edit {layout {
        lassign [lay::anchor guard_A] x1 y1 x2 y2
        set t [lay::r tap_h]
        set layers {ptap ptapc m1 v1}
        if {[lay::k has_li]} { lappend layers li lic }
        foreach band [list [list [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] $y1] \
                           [list [expr {$x1 - $t}] $y2 [expr {$x2 + $t}] [expr {$y2 + $t}]] \
                           [list [expr {$x1 - $t}] $y1 $x1 $y2] [list $x2 $y1 [expr {$x2 + $t}] $y2]] {
            foreach l $layers { lay::erase_rect $l {*}$band }
        }
    }}}
    expect {what "layout rule: guard"}
}

fault::declare lab6_no_dummy {
    lab    lab6
    what   "removed dummy: the dummy at the right end of ring A deleted"
    args   {CHECKS=rules}
    design {cell puf_pair edit {layout {
        select cell xdum_ar
        delete
    }}}
    expect {what "layout rule: dummies"}
}

# The dummy cell's M1 (P, gate on vdd) is tied to the n-tap strip by a metal1 line
# from its gate contact; the edit cuts that line between the contact and the strip,
# in the cell dummy4t itself (an edit of a cell reaches each of its instances: every
# dummy's M1 gate floats). The dummies' shape, place and devices are unchanged, so
# of the layout rules only the dummy-tie rule sees it (LVS sees it too; the fault's
# run is kept to the layout rules).
fault::declare lab6_dummy_floating_gate {
    lab    lab6
    what   "floating dummy gate: the tie of the dummy cell's M1 gate (P) to the n-tap cut"
    ci     {sky130A}
    args   {CHECKS=rules}
    design {cell puf_pair edit {layout {
        set m1 [lsearch -inline -index 0 [dict get $lay::cells dummy4t devices] M1]
        lassign $m1 - type w l x oy
        set G [lay::devdef $type $w $l top]
        lassign [dict get $G gpad] gx1 - gx2 -
        lassign [lay::gate_reach $G $type] - - far
        set F [lay::frame]
        lay::edit dummy4t
        lay::erase_rect m1 [expr {$x + $gx1}] [expr {$oy + $far}] [expr {$x + $gx2}] \
            [expr {[dict get $F yNtap] - [lay::r tap_m1] / 2.0}]
        lay::edit puf_pair
    }}}
    expect {what "layout rule: dummy ties"}
}
