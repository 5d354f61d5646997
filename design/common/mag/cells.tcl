# Leaf cells and their floorplans (kit-neutral). Device sizes come from the
# schematics (design/<kit>/xschem) through ::lay::sizes; nets follow the
# schematics' pin names. See lay.tcl for the cell architecture.
namespace eval cells {}

# inv: M1 (P) out in vdd, M2 (N) out in vss
proc cells::inv {} {
    lay::leaf inv {
        width 4
        cols {
            {slot 2 p {m M1 g in l vdd r out} n {m M2 g in l vss r out}}
        }
        tracks {out}
        pins {in {slot 2 pad {{0 p}}} out {slot 3}}
    }
}

# nand2: M1, M2 (P, parallel) y-vdd; M3 (N, gate a) y-m, M4 (N, gate b) m-vss
proc cells::nand2 {} {
    lay::leaf nand2 {
        width 6
        cols {
            {slot 2 p {m M1 g a l vdd r y} n {m M3 g a l m r y}}
            {slot 4 p {m M2 g b l y r vdd} n {m M4 g b l vss r m}}
        }
        tracks {y m}
        pins {a {slot 2 pad {{0 p}}} b {slot 4 pad {{1 p}}} y {slot 3}}
    }
}

# nor2: M1 (P, gate a) vdd-m, M2 (P, gate b) m-y; M3, M4 (N, parallel) y-vss
proc cells::nor2 {} {
    lay::leaf nor2 {
        width 6
        cols {
            {slot 2 p {m M1 g a l vdd r m} n {m M3 g a l vss r y}}
            {slot 4 p {m M2 g b l m r y} n {m M4 g b l vss r y}}
        }
        tracks {m y}
        pins {a {slot 2 pad {{0 p}}} b {slot 4 pad {{1 p}}} y {slot 5}}
    }
}

# stage4t: M1 (P, gate in) c-out, M2 (N, gate in) cb-out: the inverter on rails C, /C;
# M3 (P, gate c) out-in, M4 (N, gate cb) out-in: the pass pair.
proc cells::stage4t {} {
    lay::leaf stage4t {
        width 6
        cols {
            {slot 2 p {m M1 g in l c r out} n {m M2 g in l cb r out}}
            {slot 4 p {m M3 g c l out r in} n {m M4 g cb l out r in}}
        }
        tracks {c out in cb}
        pins {in {slot 2 pad {{0 p}}} c {slot 4 pad {{1 p}}} cb {slot 5 pad {{1 n}}} out {slot 3}}
    }
}

# dummy4t: the stage's four devices, every terminal on its rail (gates tied off)
proc cells::dummy4t {} {
    lay::leaf dummy4t {
        width 6
        cols {
            {slot 2 p {m M1 g vdd l vdd r vdd} n {m M3 g vss l vss r vss}}
            {slot 4 p {m M2 g vdd l vdd r vdd} n {m M4 g vss l vss r vss}}
        }
        tracks {}
        pins {}
    }
}

# ring4t: the 25-stage ring of the schematic design/common/xschem/ring4t.sch in one
# row: enable inverter, loop NAND + inverter, then per stage k its /C driver
# (NAND2 of ch[k], en), C driver (NOR2 of /C, /en) and the 4T stage, then the
# output buffer. Stage k drives n[k+1]; n[0] = en AND n[25].
proc cells::ring4t {{n 25}} {
    set items {}
    lappend items {inv xen {in en out enb}}
    lappend items [list nand2 xa [list a en b n\[$n\] y na]]
    lappend items {inv xai {in na out n[0]}}
    for {set k 0} {$k < $n} {incr k} {
        set k1 [expr {$k + 1}]
        lappend items [list nand2 xdb_$k [list a ch\[$k\] b en y cb\[$k\]]]
        lappend items [list nor2 xdc_$k [list a cb\[$k\] b enb y c\[$k\]]]
        lappend items [list stage4t xs_$k [list in n\[$k\] c c\[$k\] cb cb\[$k\] out n\[$k1\]]]
    }
    lappend items [list inv xbuf [list in n\[$n\] out out]]
    set ports {en}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend ports ch\[$k\] }
    lappend ports out vdd vss
    lay::row ring4t $items $ports
}

# puf_pair: two ring4t rows mirrored about the horizontal axis between them (ring B
# is ring A upside down: stage k of both rings at the same x), each row closed by a
# dummy4t at both ends and enclosed by its own p+ guard ring tied to vss. The
# challenge lines ch[k] and en run vertically (metal3) through both rows, so both
# rings see the same wiring; outa leaves at the top, outb at the bottom.
proc cells::puf_pair {{n 25}} {
    set F [lay::frame]
    set H [dict get $F H]
    set R [dict get $lay::cells ring4t]
    set D [dict get $lay::cells dummy4t]
    set Rw [dict get $R w]; set Dw [dict get $D w]
    set th [lay::r tap_h]; set gg [lay::r gr_gap]; set ig [lay::r gr_between]
    set m3w [lay::r m3_w]; set g [lay::r g]; set rw [lay::r rail_w]
    set sw [lay::r strap_w]
    set margin [lay::r pair_margin]
    # x: straps | guard | dummy ring dummy | guard | straps
    set sx_vdd [expr {$margin + $sw/2}]
    set sx_vss [expr {$sx_vdd + $sw + [lay::r m3_s] + 0.1}]
    set gx1 [expr {$sx_vss + $sw/2 + 0.5}]
    set bx0 [expr {$gx1 + $th + $gg}]
    set bx1 [expr {$bx0 + 2*$Dw + $Rw}]
    set gx2 [expr {$bx1 + $gg}]
    set rx_vss [expr {$gx2 + $th + 0.5 + $sw/2}]
    set rx_vdd [expr {$rx_vss + $sw + [lay::r m3_s] + 0.1}]
    set Wp [expr {$rx_vdd + $sw/2 + $margin}]
    # y: guard B, ring B (flipped), guard B, gap, guard A, ring A, guard A
    set yB [expr {$margin + $th + $gg}]
    set yA [expr {$yB + $H + $gg + $th + $ig + $th + $gg}]
    set Yt [expr {$yA + $H + $gg + $th + $margin}]
    lay::edit puf_pair
    set xr [expr {$bx0 + $Dw}]
    lay::place dummy4t xdum_al $bx0 $yA
    lay::place ring4t xa $xr $yA
    lay::place dummy4t xdum_ar [expr {$xr + $Rw}] $yA
    lay::place dummy4t xdum_bl $bx0 [expr {$yB + $H}] v
    lay::place ring4t xb $xr [expr {$yB + $H}] v
    lay::place dummy4t xdum_br [expr {$xr + $Rw}] [expr {$yB + $H}] v
    # guard rings (inner edge gg away from the row block)
    foreach {ring y0} [list A $yA B $yB] {
        set box [list [expr {$bx0 - $gg}] [expr {$y0 - $gg}] [expr {$bx1 + $gg}] [expr {$y0 + $H + $gg}]]
        lay::guard_ring ptap {*}$box
        lay::anchor guard_$ring {*}$box
    }
    # rails: extend to the straps, tie the guard ring at both sides, strap A to B
    set rails [dict create]
    foreach {ring y0 flip} [list A $yA 0 B $yB 1] {
        foreach net {vdd vss} {
            set yl [dict get $F [expr {$net eq "vdd" ? "yVDD" : "yVSS"}]]
            set y [expr {$flip ? $y0 + $H - $yl : $y0 + $yl}]
            dict set rails $ring $net $y
            set xl [expr {$net eq "vdd" ? $sx_vdd : $sx_vss}]
            set xh [expr {$net eq "vdd" ? $rx_vdd : $rx_vss}]
            lay::rect m2 [expr {$xl - $sw/2}] [expr {$y - $rw/2}] $bx0 [expr {$y + $rw/2}]
            lay::rect m2 $bx1 [expr {$y - $rw/2}] [expr {$xh + $sw/2}] [expr {$y + $rw/2}]
            lay::via v2 $xl $y
            lay::via v2 $xh $y
            if {$net eq "vss"} {
                lay::via v1 [expr {$bx0 - $gg - $th/2}] $y
                lay::via v1 [expr {$bx1 + $gg + $th/2}] $y
            }
        }
    }
    set idx 1
    set lmin [expr {ceil(200.0 * [lay::r area_m3] / $m3w) / 200.0 + 0.05}]
    # the pins' metal3 lines
    set ports {en}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend ports ch\[$k\] }
    set rp [dict get $R pins]
    foreach net $ports {
        set x [expr {$xr + [lindex [dict get $rp $net] 0]}]
        lay::rect m3 [expr {$x - $m3w/2}] 0 [expr {$x + $m3w/2}] $Yt
        lay::anchor line_$net [expr {$x - $m3w/2}] 0 [expr {$x + $m3w/2}] $Yt
        lay::label $net m3 [expr {$x - $m3w/2}] [expr {$Yt - $lmin}] [expr {$x + $m3w/2}] $Yt $idx
        incr idx
    }
    lassign [dict get $rp out] ox oy1 oy2
    set x [expr {$xr + $ox}]
    lay::rect m3 [expr {$x - $m3w/2}] [expr {$yA + $oy1}] [expr {$x + $m3w/2}] $Yt
    lay::label outa m3 [expr {$x - $m3w/2}] [expr {$Yt - $lmin}] [expr {$x + $m3w/2}] $Yt $idx; incr idx
    lay::rect m3 [expr {$x - $m3w/2}] 0 [expr {$x + $m3w/2}] [expr {$yB + $H - $oy1}]
    lay::label outb m3 [expr {$x - $m3w/2}] 0 [expr {$x + $m3w/2}] $lmin $idx; incr idx
    # power straps: left ones carry the pins up to the top edge
    foreach {net xl xh} [list vdd $sx_vdd $rx_vdd vss $sx_vss $rx_vss] {
        set yb [dict get $rails B $net]; set ya [dict get $rails A $net]
        lay::rect m3 [expr {$xl - $sw/2}] [expr {$yb - 0.3}] [expr {$xl + $sw/2}] $Yt
        lay::rect m3 [expr {$xh - $sw/2}] [expr {$yb - 0.3}] [expr {$xh + $sw/2}] [expr {$ya + 0.3}]
        lay::anchor strap_$net [expr {$xl - $sw/2}] [expr {$yb - 0.3}] [expr {$xl + $sw/2}] $Yt
        lay::label $net m3 [expr {$xl - $sw/2}] [expr {$Yt - $lmin}] [expr {$xl + $sw/2}] $Yt $idx
        incr idx
    }
    lay::anchor pair 0 0 $Wp $Yt
    lay::anchor gap $bx0 [expr {$yB + $H + $gg + $th}] $bx1 [expr {$yA - $gg - $th}]
    lay::anchor row_A $bx0 $yA $bx1 [expr {$yA + $H}]
    lay::anchor row_B $bx0 $yB $bx1 [expr {$yB + $H}]
    property FIXED_BBOX "0 0 [lay::iu $Wp] [lay::iu $Yt]"
    dict set lay::cells puf_pair [dict create w $Wp h $Yt]
    return puf_pair
}
