# Idle-state study of the 4T ring: netlists of the candidate rings, written in
# the kit's devices with the same pins, loop node names and instance names as
# design/common/xschem/ring4t.sch, so the project's benches (ringbench::deck,
# ringbench::idle_deck, lab4::idle_deck, lab4::loop) take them unchanged.
#
# A candidate is a dict (study::cfg): the idle state of the drivers (c6: paper
# 000 Fig. 6(c), C = 0 and C̄ = VDD; zero: C = C̄ = 0), the enable path (nand:
# the reference NAND + inverter; nor: two NOR2 gates driven by /en), the output
# gate, shared header/footer, and every size.
namespace eval study {}

# Reference sizes per kit (design/README.md), W/L in µm.
proc study::ref_sizes {kit} {
    if {$kit eq "sky130A"} {
        return {
            l 0.15 wmin 0.42
            stage {p 1.05 n 0.53}
            inv {wp 0.84 lp 0.15 wn 0.42 ln 0.15}
            nand_en {wpa 0.84 wpb 0.84 lp 0.15 wna 0.84 wnb 0.84 ln 0.15}
            cbdrv {wpa 0.42 wpb 0.42 lp 0.15 wna 3.36 wnb 3.36 ln 0.15 lnb 0.15 nnb 1}
            cdrv {wpa 6.72 wpb 6.72 lp 0.15 lpa 0.15 lpb 0.15 npa 1 wna 0.42 wnb 0.42 ln 0.15}
        }
    }
    return {
        l 0.13 wmin 0.15
        stage {p 0.84 n 0.42}
        inv {wp 0.84 lp 0.13 wn 0.42 ln 0.13}
        nand_en {wpa 0.15 wpb 0.84 lp 0.13 wna 0.84 wnb 0.84 ln 0.13}
        cbdrv {wpa 0.15 wpb 0.15 lp 0.13 wna 6.3 wnb 1.05 ln 0.13 lnb 0.13 nnb 1}
        cdrv {wpa 4.8 wpb 4.8 lp 0.18 lpa 0.18 lpb 0.18 npa 1 wna 0.15 wnb 0.15 ln 0.13}
    }
}

# One device line (the kit layer's format; SKY130 diffusion areas as the xschem
# symbol's formulas).
proc study::dev {type name d g s b w l} {
    kit::device $type $name $d $g $s $b $w $l
}

# Cells. Every driver cell has pins vp (PMOS source rail: vdd or a header's
# virtual rail) and vn (NMOS source rail: vss or a footer's rail); bulks on
# vdd/vss.
proc study::cell {name pins dirs devs} {
    set t ".subckt $name [join $pins { }]\n*.PININFO [join [lmap p $pins d $dirs {string cat $p : $d}] { }]\n"
    foreach d $devs { append t [study::dev {*}$d] \n }
    append t ".ends\n"
}

proc study::stage_cell {S} {
    set l [dict get $S l]
    set p [dict get $S stage p]
    set n [dict get $S stage n]
    study::cell stage4t {in c cb out vdd vss} {I I I O B B} [list \
        [list p M1 out in c vdd $p $l] [list n M2 out in cb vss $n $l] \
        [list p M3 out c in vdd $p $l] [list n M4 out cb in vss $n $l]]
}

# inverter: PMOS wp/lp from vp, NMOS wn/ln to vn
proc study::inv_cell {name P} {
    dict with P {}
    study::cell $name {in out vdd vss vp vn} {I O B B B B} [list \
        [list p M1 out in vp vdd $wp $lp] [list n M2 out in vn vss $wn $ln]]
}

# nand2: PMOS parallel (a: wpa, b: wpb); NMOS a at the output, b (nnb devices
# in series, length lnb) at vn
proc study::nand_cell {name P} {
    set P [dict merge {lnb ""} $P]
    dict with P {}
    if {$lnb eq ""} { set lnb $ln }
    if {![info exists nnb]} { set nnb 1 }
    set devs [list [list p M1 y a vp vdd $wpa $lp] [list p M2 y b vp vdd $wpb $lp] [list n M3 y a m1 vss $wna $ln]]
    for {set i 1} {$i <= $nnb} {incr i} {
        set bot [expr {$i == $nnb ? "vn" : "m[expr {$i + 1}]"}]
        lappend devs [list n M4$i m$i b $bot vss $wnb $lnb]
    }
    study::cell $name {a b y vdd vss vp vn} {I I O B B B B} $devs
}

# nor2: PMOS a (npa devices in series, length lpa) at vp, PMOS b (lpb) at the
# output; NMOS parallel; optional clamp: NMOS wcl from the inner node to vss,
# gate a (holds the inner node at 0 while a is high)
proc study::nor_cell {name P} {
    set P [dict merge {npa 1 wcl 0 lpa "" lpb ""} $P]
    dict with P {}
    if {$lpa eq ""} { set lpa $lp }
    if {$lpb eq ""} { set lpb $lp }
    set devs {}
    for {set i 1} {$i <= $npa} {incr i} {
        set top [expr {$i == 1 ? "vp" : "m[expr {$i - 1}]"}]
        lappend devs [list p M1$i m$i a $top vdd $wpa $lpa]
    }
    # npa 0: no PMOS on a (the cell sits on a header's rail that a already cuts)
    set inner [expr {$npa == 0 ? "vp" : "m$npa"}]
    lappend devs [list p M2 y b $inner vdd $wpb $lpb] [list n M3 y a vn vss $wna $ln] [list n M4 y b vn vss $wnb $ln]
    if {$wcl > 0 && $npa > 0} { lappend devs [list n M5 m$npa a vss vss $wcl $ln] }
    study::cell $name {a b y vdd vss vp vn} {I I O B B B B} $devs
}

# Default candidate: the reference (Fig. 6(c), NAND enable path).
proc study::cfg {kit args} {
    set S [study::ref_sizes $kit]
    set l [dict get $S l]
    set wmin [dict get $S wmin]
    set c [dict create kit $kit idle c6 enable nand enable_rail vdd out inv header {} footer {} S $S \
        nor_en [dict create wpa [expr {2 * 0.84}] wpb [expr {2 * 0.84}] lp $l lpa $l lpb $l wna 0.42 wnb 0.42 ln $l wcl 0] \
        nor_out [dict create wpa [expr {2 * 0.84}] wpb [expr {2 * 0.84}] lp $l lpa $l lpb $l wna 0.42 wnb 0.42 ln $l wcl 0] \
        adrv [dict create wpa $wmin wpb $wmin lp $l wna $wmin wnb $wmin ln $l nnb 1] \
        cbnor [dict create wpa $wmin wpb $wmin lp $l lpa $l lpb $l wna $wmin wnb 1.0 ln $l wcl 0] \
        cinv {} ]
    foreach {k v} $args {
        # k may be a path a.b: nested dict key
        dict set c {*}[split $k .] $v
    }
    return $c
}

# The ring netlist of a candidate; returns {file cell pins}.
#   idle c6:   cb = NAND(ch, en) [cbdrv], c = NOR(cb, /en) [cdrv]      (Fig. 6(c))
#   idle zero: a = NAND(ch, en) [adrv], c = NOR(a, /en) [cdrv] or, under a
#              header, c = INV(a) on the header's rail [cinv]; cb = NOR(/en, c) [cbnor]
#   header {w l}: one PMOS (gate /en) feeding the C drivers' PMOS (rail vh)
#   footer {w l}: one NMOS (gate en) under the C̄ (c6) or a (zero) drivers' NMOS (rail vl)
#   enable nand: na = NAND(en, n[25]), n[0] = INV(na)   (the reference)
#   enable nor:  x = NOR(/en, n[25]), n[0] = NOR(/en, x)
#   out inv | nor: out = INV(n[25]) | NOR(/en, n[25])
proc study::netlist {c path} {
    set kit [dict get $c kit]
    set S [dict get $c S]
    set l [dict get $S l]
    set pins {en}
    for {set k 24} {$k >= 0} {incr k -1} { lappend pins ch\[$k\] }
    lappend pins out vdd vss
    set t "* idle-state study: [dict remove $c S]\n"
    append t [study::stage_cell $S]
    append t [study::inv_cell inv [dict merge [dict get $S inv] {}]]
    set hdr [dict get $c header]
    set ftr [dict get $c footer]
    set top {}
    lappend top "*.PININFO en:I ch\[24:0\]:I out:O vdd:B vss:B"
    # supply ammeters per class (0 V): stages, C drivers, C̄ drivers, enable path
    foreach a {s c cb e} { lappend top "Vam_$a vdd vdd_$a 0" }
    lappend top "xen en enb vdd_e vss vdd_e vss inv"
    switch -- [dict get $c enable] {
        nand {
            append t [study::nand_cell nand_en [dict get $S nand_en]]
            lappend top "xa en n\[25\] na vdd_e vss vdd_e vss nand_en" "xai na n\[0\] vdd_e vss vdd_e vss inv"
        }
        nor {
            append t [study::nor_cell nor_en [dict get $c nor_en]]
            set vpe [expr {[dict get $c enable_rail] eq "vh" ? "vh" : "vdd_e"}]
            lappend top "xa enb n\[25\] x vdd_e vss $vpe vss nor_en" "xai enb x n\[0\] vdd_e vss $vpe vss nor_en"
        }
    }
    switch -- [dict get $c out] {
        inv { lappend top "xbuf n\[25\] out vdd_e vss vdd_e vss inv" }
        nor {
            append t [study::nor_cell nor_out [dict get $c nor_out]]
            set vpe [expr {[dict get $c enable_rail] eq "vh" ? "vh" : "vdd_e"}]
            lappend top "xbuf enb n\[25\] out vdd_e vss $vpe vss nor_out"
        }
    }
    for {set k 24} {$k >= 0} {incr k -1} {
        lappend top "xs\[$k\] n\[$k\] c\[$k\] cb\[$k\] n\[[expr {$k + 1}]\] vdd_s vss stage4t"
    }
    set vpc [expr {[llength $hdr] ? "vh" : "vdd_c"}]
    if {[llength $hdr]} {
        lassign $hdr hw hl hn
        if {$hn eq ""} { set hn 1 }
        for {set i 1} {$i <= $hn} {incr i} {
            set hs [expr {$i == 1 ? "vdd_c" : "vhm[expr {$i - 1}]"}]
            set hd [expr {$i == $hn ? "vh" : "vhm$i"}]
            lappend top [study::dev p HD$i $hd enb $hs vdd_c $hw $hl]
        }
        # the rail's clamp: an NMOS (gate /en) that ties the cut rail to 0 in idle
        if {[dict exists $c clamp] && [lindex [dict get $c clamp] 0] > 0} {
            lassign [dict get $c clamp] cw cl
            lappend top [study::dev n HC vh enb vss vss $cw $cl]
        }
    }
    switch -- [dict get $c idle] {
        c6 {
            set vn [expr {[llength $ftr] ? "vl" : "vss"}]
            append t [study::nand_cell cbdrv [dict get $S cbdrv]]
            if {[llength $hdr]} {
                # under the header the C driver is an inverter of cb (cb = VDD holds C at 0 in idle)
                append t [study::inv_cell cinv [dict get $c cinv]]
            } else {
                append t [study::nor_cell cdrv [dict get $S cdrv]]
            }
            for {set k 24} {$k >= 0} {incr k -1} {
                lappend top "xdb\[$k\] ch\[$k\] en cb\[$k\] vdd_cb vss vdd_cb $vn cbdrv"
            }
            for {set k 24} {$k >= 0} {incr k -1} {
                if {[llength $hdr]} {
                    lappend top "xdc\[$k\] cb\[$k\] c\[$k\] vdd_c vss $vpc vss cinv"
                } else {
                    lappend top "xdc\[$k\] cb\[$k\] enb c\[$k\] vdd_c vss vdd_c vss cdrv"
                }
            }
        }
        zero {
            set vn [expr {[llength $ftr] ? "vl" : "vss"}]
            append t [study::nand_cell adrv [dict get $c adrv]]
            append t [study::nor_cell cbnor [dict get $c cbnor]]
            if {[llength $hdr]} {
                append t [study::inv_cell cinv [dict get $c cinv]]
            } else {
                append t [study::nor_cell cdrv [dict get $S cdrv]]
            }
            for {set k 24} {$k >= 0} {incr k -1} {
                lappend top "xda\[$k\] ch\[$k\] en a\[$k\] vdd_cb vss vdd_cb $vn adrv"
            }
            for {set k 24} {$k >= 0} {incr k -1} {
                if {[llength $hdr]} {
                    lappend top "xdc\[$k\] a\[$k\] c\[$k\] vdd_c vss $vpc vss cinv"
                } else {
                    lappend top "xdc\[$k\] a\[$k\] enb c\[$k\] vdd_c vss vdd_c vss cdrv"
                }
            }
            for {set k 24} {$k >= 0} {incr k -1} {
                lappend top "xdb\[$k\] enb c\[$k\] cb\[$k\] vdd_cb vss vdd_cb vss cbnor"
            }
        }
    }
    if {[dict get $c idle] eq "hdr"} {
        # every driver on the header's rail: chb = INV(ch), c = INV(chb), cb = INV(c);
        # en = 0 cuts the rail and every driver line falls to where leakage leaves it (near 0)
        append t [study::inv_cell chbinv [dict get $c chbinv]]
        # a driver given as a NOR (npa 0: no /en PMOS, the header cuts it) holds its
        # line at 0 in idle with its /en NMOS; given as an inverter, the line floats
        foreach {cl inp outp am} {cinv chb c vdd_c cbinv c cb vdd_cb} {
            set P [dict get $c $cl]
            if {[dict exists $P npa]} {
                append t [study::nor_cell $cl $P]
                set hold 1
            } else {
                append t [study::inv_cell $cl $P]
                set hold 0
            }
            dict set holds $cl $hold
        }
        for {set k 24} {$k >= 0} {incr k -1} {
            lappend top "xdi\[$k\] ch\[$k\] chb\[$k\] vdd_cb vss vh vss chbinv"
        }
        foreach {cl inp outp am inst} {cinv chb c vdd_c xdc cbinv c cb vdd_cb xdb} {
            for {set k 24} {$k >= 0} {incr k -1} {
                if {[dict get $holds $cl]} {
                    lappend top "$inst\[$k\] enb $inp\[$k\] $outp\[$k\] $am vss vh vss $cl"
                } else {
                    lappend top "$inst\[$k\] $inp\[$k\] $outp\[$k\] $am vss vh vss $cl"
                }
            }
        }
    }
    # loop-node clamps: an NMOS (gate /en) on each of n[1] .. n[25] holds the node at 0 in idle
    if {[dict exists $c node_clamp] && [llength [dict get $c node_clamp]]} {
        lassign [dict get $c node_clamp] nw nl
        for {set k 1} {$k <= 25} {incr k} {
            lappend top [study::dev n NC$k n\[$k\] enb vss vss $nw $nl]
        }
    }
    if {[llength $ftr]} {
        lassign $ftr fw fl
        lappend top [study::dev n FT vl en vss vss $fw $fl]
    }
    append t ".subckt ring4t [join $pins { }]\n[join $top \n]\n.ends\n"
    rp::write_file $path $t
    list $path ring4t $pins
}

# Device count and total W·L (µm²) of a netlist, by cell instance (flattened).
proc study::area {file} {
    set cells [lab4::cells $file]
    set map [dict create]
    set n 0
    set wl 0.0
    set w 0.0
    foreach d [lab4::walk $cells ring4t r [dict create]] {
        incr n
        set wl [expr {$wl + [dict get $d w] * [dict get $d l]}]
        set w [expr {$w + [dict get $d w]}]
    }
    dict create devices $n wl_um2 $wl w_um $w
}
