# The candidates of the idle-state study: name -> study::cfg arguments, per kit.
#   ref      the reference (paper 000 Fig. 6(c), NAND enable gate)
#   c1       idle C = C̄ = 0, every driver line held by an NMOS: a = NAND(ch, en),
#            C = NOR(a, /en), C̄ = NOR(/en, C); enable path two NOR2 on /en
#   c2       Fig. 6(c) kept; the drivers' off paths lengthened (C driver /en
#            PMOS) or stacked (C̄ NAND en NMOS, SG13G2); enable path as c1
#   c3f      every driver and the loop's enable gates on one shared PMOS header
#            (gate /en): chb = INV(ch), C = INV(chb), C̄ = INV(C); in idle the rail
#            is cut and every driver line falls to near 0 (C = C̄ = 0);
#            the enable gates are NOR2 whose /en PMOS is the header itself
proc study::candidate {kit name} {
    set sky [expr {$kit eq "sky130A"}]
    if {$sky} {
        set l 0.15; set wm 0.42
        # a PMOS off at full VDS in idle: L 0.25 (pfet_01v8 leaks 4.4 nA/µm at ff, L 0.15;
        # 2 pA at L 0.25, the junction's gmin), W x 1.73 for the same drive
        set nor_vdd [dict create wpa 2.9 lpa 0.25 wpb 1.68 lpb $l wna $wm wnb 0.42 ln $l npa 1]
        set nor_vh  [dict create npa 0 wpb 0.84 lpb $l lp $l wna $wm wnb 0.42 ln $l wpa 0 lpa $l]
        set adrv [dict create wpa $wm wpb $wm lp $l wna $wm wnb $wm ln $l nnb 1]
        set cbnor [dict create wpa $wm lpa 0.5 wpb $wm lpb $l lp $l wna $wm wnb 1.68 ln $l]
        set cdrv_long [dict create lpb 0.25 wpb 11.6]
        set hdr {11.6 0.25 1}
        set chbinv {wp 0.42 lp 0.15 wn 0.42 ln 0.15}
        set cinv {wp 6.72 lp 0.15 wn 0.42 ln 0.15}
        set cbinv {wp 0.42 lp 0.15 wn 1.68 ln 0.15}
        set cbdrv_c2 {}
    } else {
        set l 0.13; set wm 0.15
        # lv PMOS: Ion/Ioff best near L 0.35 (x4 at ff against 0.13); lv NMOS leaks
        # more at a longer L, so NMOS off paths are stacked instead
        set nor_vdd [dict create wpa 4.6 lpa 0.35 wpb 1.68 lpb $l wna $wm wnb 0.42 ln $l npa 1]
        set nor_vh  [dict create npa 0 wpb 0.84 lpb $l lp $l wna $wm wnb 0.42 ln $l wpa 0 lpa $l]
        set adrv [dict create wpa $wm wpb $wm lp $l wna $wm wnb $wm ln $l nnb 1]
        set cbnor [dict create wpa $wm lpa 0.35 wpb $wm lpb $l lp $l wna $wm wnb 1.05 ln $l]
        set cdrv_long [dict create lpb 0.35 wpb 8.8]
        set hdr {8.8 0.35 1}
        set chbinv {wp 0.15 lp 0.13 wn 0.15 ln 0.13}
        set cinv {wp 3.2 lp 0.13 wn 0.15 ln 0.13}
        set cbinv {wp 0.15 lp 0.13 wn 1.05 ln 0.13}
        set cbdrv_c2 {nnb 2 wnb 2.1}
    }
    set S [study::ref_sizes $kit]
    set nor_vdd_cl [dict merge $nor_vdd [dict create wcl $wm]]
    set chold [dict create npa 0 wpa 0 lpa $l wpb [dict get $cinv wp] lpb [dict get $cinv lp] lp $l wna $wm wnb [dict get $cinv wn] ln $l]
    set cbhold [dict create npa 0 wpa 0 lpa $l wpb [dict get $cbinv wp] lpb [dict get $cbinv lp] lp $l wna $wm wnb [dict get $cbinv wn] ln $l]
    set base [lindex [split $name +] 0]
    switch -- $base {
        ref     { set c [study::cfg $kit] }
        c1 {
            set c [study::cfg $kit idle zero enable nor out nor nor_en $nor_vdd_cl nor_out $nor_vdd_cl adrv $adrv cbnor $cbnor]
            dict set c S cdrv [dict merge [dict get $S cdrv] $cdrv_long]
        }
        c2 {
            set c [study::cfg $kit enable nor out nor nor_en $nor_vdd_cl nor_out $nor_vdd_cl]
            dict set c S cdrv [dict merge [dict get $S cdrv] $cdrv_long]
            dict set c S cbdrv [dict merge [dict get $S cbdrv] $cbdrv_c2]
        }
        c3f {
            set c [study::cfg $kit idle hdr enable nor enable_rail vh out nor nor_en $nor_vh nor_out $nor_vh \
                header $hdr chbinv $chbinv cinv $cinv cbinv $cbinv clamp [list $wm $l]]
        }
        c3 - c4 - c4a {
            set c [study::cfg $kit idle hdr enable nor enable_rail vh out nor nor_en $nor_vh nor_out $nor_vh \
                header $hdr chbinv $chbinv cinv $chold cbinv $cbhold clamp [list $wm $l]]
            if {$base in {c4 c4a}} { dict set c node_clamp [list $wm $l] }
            # c4: the drivers sized back to the reference's speed (the loop-node clamps load
            # every node); the C̄ pull-down and C pull-up are off with VDS = 0 in idle, free
            if {$base eq "c4"} {
                if {$sky} {
                    dict set c cbinv wnb 3.36
                    dict set c cinv wpb 8.4
                    dict set c header {14.5 0.25 1}
                } else {
                    dict set c cbinv wnb 2.1
                }
            }
        }
        default { error "unknown candidate $name" }
    }
    # variants: NAME+key=value+key.sub=value
    foreach kv [lrange [split $name +] 1 end] {
        lassign [split $kv =] k v
        dict set c {*}[split $k .] $v
    }
    return $c
}
