# The 6T SRAM bitcell floorplan of ring-proctor Lab 7 (Magic Tcl), kit-neutral.
# A kit's layout script (design/<kit>/mag/sram6t.tcl) sources this file inside a
# batch Magic started with the kit's magicrc; the lab's preamble has set
#   ::sram::K      the kit item 'sram_layout' (kits/<kit>.tcl): device generators
#                  and their arguments, the layer of each routing role, rule values
#   ::sram::sizes  inst -> {type w l} from the schematic netlist (one source of sizes)
# Coordinates are micrometres; Magic's internal unit is 5 nm on both kits.
#
# Cells drawn:
#   sram6t_cell  the bitcell, tapless like every SRAM cell; its boundary is the area
#   sram6t_tap   the well/substrate strap that sits beside a row of cells
#   sram6t       the block graded by DRC and LVS: one cell and its strap, with pins
#
# Floorplan (x across, y up; gates vertical; every device has the pass-gate width
# W, so neighbours share identical source/drain contacts):
#   N1 strip:  bl |M5 wl| q |M2a qb| vss |M4a q| qb |M6 wl| blb
#   N2 strip:            q |M2b qb| vss |M4b q| qb            (second finger of each PD)
#   P strip:             q |M1  qb| vdd |M3  q| qb
#   gates g0..g3 at x = 0, p, 2p, 3p (p = contacted pitch), contacts c0..c4 between.
# The pull-down of the schematic (W = 2 W(PG)) is drawn as two parallel fingers;
# LVS merges parallel devices and compares the summed width.
# Routing roles (K layers): local (sky130 li, sg13g2 Metal1) joins contacts and
# carries wl; m1 (metal1 / Metal2) carries the vss rail (bottom) and the vdd rail
# (top) and joins qb of N2 and P; m2 (metal2 / Metal3) carries bl and blb.
# Cross-coupling: g2 (gate of M4/M3 = q) is contacted between N2 and P and joined
# to the q column in local; g1 (gate of M2/M1 = qb) is contacted above P and joined
# to the qb contact of P in local.
# Tiling: the boundary is the pitch at which the cell is placed, rows mirrored about
# x (the n-well shared by the rows above and below a vdd edge); columns as drawn or
# mirrored about y. A shape either stays half its spacing rule inside the boundary
# or reaches it where its neighbour's mirror image meets it: the rails and the
# n-well across, the bit lines up, and the layers the kit generates from the drawing
# (K hints: Magic mask-hint layers) where they would leave a slot at a seam.
namespace eval sram {
    variable K
    variable sizes
    variable geom
    variable hints {}
}

proc sram::r {name} { variable K; dict get $K rules $name }
proc sram::L {role} { variable K; dict get $K layers $role }
proc sram::iu {v} { expr {int(round($v * 200.0))} }
proc sram::sbox {x1 y1 x2 y2} {
    magic::box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
}
# paint a rectangle on a routing role (or a raw Magic layer prefixed with =)
proc sram::paint {role x1 y1 x2 y2} {
    set layer [expr {[string index $role 0] eq "=" ? [string range $role 1 end] : [L $role]}]
    sbox $x1 $y1 $x2 $y2
    magic::paint $layer
}
proc sram::cpaint {role x y w h} { paint $role [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] }
proc sram::label {text role x y w h port} {
    cpaint $role $x $y $w $h
    sbox [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
    magic::label $text c [L $role]
    if {$port > 0} { port make $port }
}

# A device from the kit's generator; returns the cell definition name.
proc sram::devdef {type w l} {
    variable K
    set gen [dict get $K gen $type]
    if {[lsearch -exact [cellname list allcells] sram_scratch] < 0} { cellname create sram_scratch }
    load sram_scratch
    magic::box values 0 0 0 0
    magic::gencell $gen sram_tmp {*}[dict get $K gen_args] w $w l $l
    units internal
    set def [instance list celldef sram_tmp]
    select cell sram_tmp
    delete
    return $def
}
proc sram::place {def name x y {orient 0}} {
    magic::box values [iu $x] [iu $y] [iu $x] [iu $y]
    set i [getcell $def $orient child 0 0 parent [iu $x] [iu $y]]
    select cell $i
    identify $name
    select clear
}

# Poly contact centred at (x, y) with its poly and local pads.
proc sram::pc {x y} {
    cpaint poly $x $y [r pc_poly_w] [r pc_poly_h]
    cpaint pc $x $y [r pc_draw] [r pc_draw]
    cpaint local $x $y [r pc_local_w] [r pc_local_h]
}
# A poly contact on the cell's bottom edge, reach below its centre, as a cell of
# its own (a hint is one rectangle per cell) that carries the poly-contact cut
# (npc) down to the boundary, where the mirrored row's cut meets it; left: how far
# the cut reaches left of the contact beyond its own. Placed as drawn for the wl
# contacts, mirrored about x for g1's contact on the top edge.
proc sram::pcedge_def {name reach {left 0}} {
    cellname create $name
    load $name
    pc 0 0
    set ne [expr {[r pc_draw]/2 + [r npc_e]}]
    hint npc [expr {-$ne - $left}] -$reach $ne $ne
    hints_save
    save $name
    return $name
}
# local -> m1 contact with an m1 pad of at least the minimum area, grown along y
# (grow: c centred, up, down: away from a rail or towards the strip it joins);
# xmin/xmax cut a wide local pad short of a cell side.
proc sram::ct1 {x y {grow c} {pad 1} {xmin ""} {xmax ""}} {
    cpaint ct1 $x $y [r ct1_draw] [r ct1_draw]
    set w [r ct1_m1_w]
    set h0 [r ct1_m1_h]
    set h [expr {max($h0, ceil(200.0 * [r m1_area] / $w) / 200.0)}]
    switch -- $grow {
        up      { paint m1 [expr {$x - $w/2}] [expr {$y - $h0/2}] [expr {$x + $w/2}] [expr {$y - $h0/2 + $h}] }
        down    { paint m1 [expr {$x - $w/2}] [expr {$y + $h0/2 - $h}] [expr {$x + $w/2}] [expr {$y + $h0/2}] }
        default { cpaint m1 $x $y $w $h }
    }
    # local under the contact: a wide pad (also the minimum area), or without it the
    # least enclosure (pad 0: the contact sits on a local strip)
    if {$pad && [r ct1_local_w] > 0} {
        set x1 [expr {$x - [r ct1_local_w]/2}]
        set x2 [expr {$x + [r ct1_local_w]/2}]
        if {$xmin ne ""} { set x1 [expr {max($x1, $xmin)}] }
        if {$xmax ne ""} { set x2 [expr {min($x2, $xmax)}] }
        if {$x1 > $x - [r ct1_local_min]/2 + 1e-9 || $x2 < $x + [r ct1_local_min]/2 - 1e-9} {
            error "sram6t floorplan: a local pad cut to $x1 .. $x2 no longer encloses its contact at $x"
        }
        # a pad cut short grows in y to keep the minimum area (by 0.01: it stays centred on the grid)
        set h [expr {max([r ct1_local_h], ceil(100.0 * [r local_area] / ($x2 - $x1) - 1e-9) / 100.0)}]
        paint local $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}]
    } else {
        cpaint local $x $y [r ct1_local_min] [r ct1_local_min_h]
    }
}
# m1 -> m2 contact with its pads
proc sram::ct2 {x y} {
    cpaint ct2 $x $y [r ct2_draw] [r ct2_draw]
    cpaint m1 $x $y [r ct2_m1_w] [r ct2_m1_h]
    cpaint m2 $x $y [r ct2_m2_w] [r ct2_m2_h]
}

# A generated layer (K hints: role -> the kit's mask-hint layer, e.g. SKY130 nsdm)
# drawn over a rectangle as well: the cell's MASKHINTS_<layer> property, which
# Magic ORs into the layer it writes; a kit without the role draws nothing. One
# rectangle per layer and cell: of a hint set with the property command, Magic 8.3
# (rev. 629) keeps only the first rectangle in all but the first cell of a session
# that gets one, so a second rectangle is an error here rather than a silent slot.
# (The hint is not written back to the .mag file either: it lives in the GDS.)
proc sram::hint {role x1 y1 x2 y2} {
    variable K
    variable hints
    if {![dict exists $K hints $role]} return
    set layer [dict get $K hints $role]
    if {[dict exists $hints $layer]} { error "sram6t floorplan: a second $layer hint in one cell (Magic keeps one)" }
    dict set hints $layer [list [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]]
}
proc sram::hints_save {} {
    variable hints
    dict for {layer box} $hints { property MASKHINTS_$layer [join $box " "] }
    set hints [dict create]
}

proc sram::build {} {
    variable sizes
    variable geom
    set p [r pitch]
    set w [dict get $sizes M5 w]
    set l [dict get $sizes M5 l]
    foreach {inst wm} [list M5 1 M6 1 M2 2 M4 2 M1 1 M3 1] {
        if {abs([dict get $sizes $inst w] - $wm * $w) > 1e-6 || abs([dict get $sizes $inst l] - $l) > 1e-6} {
            error "sram6t floorplan: drawn for W(PD) = 2 W(PG), W(PU) = W(PG), one L; the schematic has [list $sizes]"
        }
    }
    set ndef [devdef n $w $l]
    set pdef [devdef p $w $l]

    set dh [expr {[r diff_h] / 2.0}]    ;# half height of a device's diffusion at its contacts
    set cl [r pc_draw]
    # y levels: wl contacts at 0; N1, N2, P device centres; g2 contact (yb); g1 contact (ya)
    set yw 0.0
    set yN1 [expr {$yw + [r pc_ndiff_s] + $dh}]
    set yN2 [expr {$yN1 + 2*$dh + [r diff_s]}]
    # N2 - P gap: the contact of g2 between them, and the n-well (the generator draws
    # it around the whole p device) off N2
    set gapP [expr {max([r pc_ndiff_s] + [r pc_pdiff_s], [r ndiff_nwell_s] + [r nwell_dev_e])}]
    set yP [expr {$yN2 + 2*$dh + $gapP}]
    set yb [expr {$yN2 + $dh + [r pc_ndiff_s]}]
    set ya [expr {$yP + $dh + [r pc_pdiff_s]}]
    set ybot [expr {$yw - [r pc_poly_h]/2 - [r poly_s]/2}]
    set ytop [expr {$ya + [r pc_poly_h]/2 + [r poly_s]/2}]
    # x: gates g(k) = k*p, contacts c(k) = (k - 0.5)*p
    set dx [expr {$l/2 + [r diff_ext]}]
    set xl [expr {-$dx - [r diff_s]/2}]
    set xr [expr {3*$p + $dx + [r diff_s]/2}]
    foreach k {0 1 2 3} { set g$k [expr {$k * $p}] }
    foreach k {0 1 2 3 4} { set c$k [expr {($k - 0.5) * $p}] }
    set lw [r local_w]
    set pe [r poly_end]      ;# poly end of a device beyond its centre
    set m1w [r ct1_m1_w]
    # the wl contacts sit as far above the bottom as g1's below the top
    if {abs(($yw - $ybot) - ($ytop - $ya)) > 1e-6} { error "sram6t floorplan: the edge contacts' reaches differ" }
    # g1's cut reaches back over g0, where in rows tiled unmirrored the wl contact
    # of the row above meets it (their cuts would stand a gate pitch less the
    # contacts' apart)
    set pcdef [pcedge_def sram6t_pcedge [expr {$yw - $ybot}]]
    set pc1def [pcedge_def sram6t_pcedge_top [expr {$yw - $ybot}] $p]

    # ---------------------------------------------------------------- bitcell
    cellname create sram6t_cell
    load sram6t_cell
    place $ndef M5 $g0 $yN1
    place $ndef M2a $g1 $yN1
    place $ndef M4a $g2 $yN1
    place $ndef M6 $g3 $yN1
    place $ndef M2b $g1 $yN2
    place $ndef M4b $g2 $yN2
    place $pdef M1 $g1 $yP
    place $pdef M3 $g2 $yP
    # poly: g1/g2 joined from N1 through N2 to P; g0/g3 (wl) down to their contacts
    foreach g [list $g1 $g2] {
        paint poly [expr {$g - $l/2}] [expr {$yN1 + $pe - 0.01}] [expr {$g + $l/2}] [expr {$yN2 - $pe + 0.01}]
        paint poly [expr {$g - $l/2}] [expr {$yN2 + $pe - 0.01}] [expr {$g + $l/2}] [expr {$yP - $pe + 0.01}]
    }
    foreach g [list $g0 $g3] {
        paint poly [expr {$g - $l/2}] $yw [expr {$g + $l/2}] [expr {$yN1 - $pe + 0.01}]
    }
    place $pcdef xpc0 $g0 $yw
    place $pcdef xpc3 $g3 $yw
    # wl: local between the two pass-gate contacts
    paint local $g0 [expr {$yw - $lw/2}] $g3 [expr {$yw + $lw/2}]
    # g2 (q) contacted between N2 and P, joined to the q column
    pc $g2 $yb
    paint local $c1 [expr {$yb - $lw/2}] $g2 [expr {$yb + $lw/2}]
    # q column c1: N1 - N2 - P in local
    paint local [expr {$c1 - $lw/2}] $yN1 [expr {$c1 + $lw/2}] $yP
    # vss column c2: N1 - N2 in local
    paint local [expr {$c2 - $lw/2}] $yN1 [expr {$c2 + $lw/2}] $yN2
    # qb column c3: N1 - N2 in local, N2 - P in m1 (the contact on the P side sits
    # qb_via_dy below the P strip, on a local stub, to keep its pad off the vdd rail)
    paint local [expr {$c3 - $lw/2}] $yN1 [expr {$c3 + $lw/2}] $yN2
    set yqv [expr {$yP - [r qb_via_dy]}]
    ct1 $c3 $yN2 up
    ct1 $c3 $yqv down 0
    paint local [expr {$c3 - $lw/2}] $yqv [expr {$c3 + $lw/2}] $yP
    paint m1 [expr {$c3 - $m1w/2}] $yN2 [expr {$c3 + $m1w/2}] $yqv
    # g1 (qb) contacted above P, joined to the qb contact of P
    paint poly [expr {$g1 - $l/2}] [expr {$yP + $pe - 0.01}] [expr {$g1 + $l/2}] $ya
    place $pc1def xpc1 $g1 $ya v
    paint local $g1 [expr {$ya - $lw/2}] [expr {$c3 + $lw/2}] [expr {$ya + $lw/2}]
    paint local [expr {$c3 - $lw/2}] $yP [expr {$c3 + $lw/2}] $ya
    # rails: vss along the bottom, vdd along the top (m1), joined to c2 of N1 and P
    set rh [r rail_h]
    paint m1 $xl [expr {$yw - $rh/2}] $xr [expr {$yw + $rh/2}]
    paint m1 $xl [expr {$ya - $rh/2}] $xr [expr {$ya + $rh/2}]
    ct1 $c2 $yN1 down
    paint m1 [expr {$c2 - $m1w/2}] $yw [expr {$c2 + $m1w/2}] $yN1
    ct1 $c2 $yP up
    paint m1 [expr {$c2 - $m1w/2}] $yP [expr {$c2 + $m1w/2}] $ya
    # bit lines: m2 verticals over c0 and c4 (their vias bl_via_dy above N1, on a
    # local stub, to keep the m1 pads off the vss rail); a wide local pad stops half
    # the local spacing short of the cell's side (the neighbour's pad, its bit line
    # another net, is its mirror or its copy across the seam)
    set m2w [r bl_w]
    set ybv [expr {$yN1 + [r bl_via_dy]}]
    set edge [expr {[r local_s]/2}]
    foreach {c xmin xmax} [list $c0 [expr {$xl + $edge}] "" $c4 "" [expr {$xr - $edge}]] {
        paint local [expr {$c - $lw/2}] $yN1 [expr {$c + $lw/2}] $ybv
        ct1 $c $ybv up 1 $xmin $xmax
        ct2 $c $ybv
        paint m2 [expr {$c - $m2w/2}] $ybot [expr {$c + $m2w/2}] $ytop
    }
    # the n implant of N1 (the only diffusion near the cell's sides) across the
    # whole width: it would stop short of the side seams (the edge contacts carry
    # the poly-contact cut's hint, sram::pcedge_def)
    set ie [r impl_e]
    hint nimp $xl [expr {$yN1 - $dh - $ie}] $xr [expr {$yN1 + $dh + $ie}]
    # n-well over the P strip, to the cell's top and both sides (joins the strap's)
    paint =[L nwell] $xl [expr {$yP - $dh - [r nwell_dev_e]}] $xr $ytop
    # everything drawn must lie inside the boundary that the area counts
    select top cell
    set drawn [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    property FIXED_BBOX "[iu $xl] [iu $ybot] [iu $xr] [iu $ytop]"
    hints_save
    save sram6t_cell

    # ---------------------------------------------------------------- strap
    cellname create sram6t_tap
    load sram6t_tap
    set tw [r tap_w]
    set ts [r tap_s]
    set x1 [expr {2*$ts + $tw}]
    set xc [expr {$x1 / 2.0}]
    # substrate tap on the vss rail, raised until its diffusion keeps half the
    # diffusion spacing from the boundary (mirrored rows meet tap to tap there) and
    # the p-tap to n-well spacing (unmirrored rows meet the n-well of the row below),
    # its p implant drawn down to the boundary to meet the mirrored tap's; well tap
    # in the n-well at the P strip's height
    set ie [r impl_e]
    set ypt [expr {max($yw, $ybot + $tw/2 + max([r diff_s]/2, $ie, [r ptap_nwell_s]))}]
    hint pimp [expr {$xc - $tw/2 - $ie}] $ybot [expr {$xc + $tw/2 + $ie}] [expr {$ypt + $tw/2 + $ie}]
    foreach {diff ct yc} [list ptap ptapc $ypt ntap ntapc $yP] {
        cpaint $diff $xc $yc $tw $tw
        cpaint $ct $xc $yc [r tapc_draw] [r tapc_draw]
        cpaint local $xc $yc [r tapc_local_w] [r tapc_local_h]
        ct1 $xc $yc up
    }
    paint m1 [expr {$xc - $m1w/2}] $yP [expr {$xc + $m1w/2}] $ya
    paint m1 0 [expr {$yw - $rh/2}] $x1 [expr {$yw + $rh/2}]
    paint m1 0 [expr {$ya - $rh/2}] $x1 [expr {$ya + $rh/2}]
    paint =[L nwell] 0 [expr {$yP - $dh - [r nwell_dev_e]}] $x1 $ytop
    property FIXED_BBOX "0 [iu $ybot] [iu $x1] [iu $ytop]"
    hints_save
    save sram6t_tap

    # ---------------------------------------------------------------- block
    cellname create sram6t
    load sram6t
    place sram6t_cell xcell 0 0
    place sram6t_tap xtap $xr 0
    # pins: labels on geometry painted in this cell over the cell's own
    set n 0
    set s [r pin]
    label wl local [expr {($g0 + $g3) / 2}] $yw $s $s [incr n]
    foreach {pin c} [list bl $c0 blb $c4] { label $pin m2 $c [expr {$ytop - $s}] $s $s [incr n] }
    label q local $c1 $yb $s $s [incr n]
    label qb local $c3 $ya $s $s [incr n]
    label vdd m1 $c2 $ya $s $s [incr n]
    label vss m1 $c2 $yw $s $s [incr n]
    save sram6t
    set geom [dict create xl $xl xr $xr ybot $ybot ytop $ytop drawn $drawn]
    return [list [expr {$xr - $xl}] [expr {$ytop - $ybot}]]
}
