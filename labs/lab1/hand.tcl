# Lab 1 hand analysis as code.
#
#   f_osc = 1 / (2 * sum of stage delays)  ->  1 / (2 n tp) for n equal stages
#   tp    = (tpHL + tpLH)/2,  tpXX = C_L * V / (2 * I_eff,X)      (current-source model)
#   I_eff = (I_H + I_L)/2,  I_H = Id(Vgs=V, Vds=V/2), I_L = Id(Vgs=V/2, Vds=V)
#                                                (effective drive current, Na et al., IEDM 2002)
#   a run of m pass gates after a driver adds the Elmore delay 0.69 * sum_j R_tg * C_downstream(j)
#   R_tg  = R_n || R_p,  R_x = 0.75 * V / I_on,x  (I_on = Id(Vgs=Vds=V))
#   I_enabled = f_osc * V_swing * C_switched  (every node charges once per period)
#   I_idle    = sum of off-device, stacked-pair and gate-tunnelling leakage from VDD
#
# Every device figure comes from single-device DC and AC simulations of the
# design's own sizes (char_deck), never from a ring simulation.
namespace eval hand {
    variable supply_fracs {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    variable f_ac_hz 1e7
}

# Sizes the hand model needs, from the netlisted design: cell -> {inst {type w l}}.
proc hand::sizes {devices} {
    set need {inv {XM1 XM2} nand2 {XM1 XM2 XM3 XM4} cbdrv {XM1 XM2 XM3 XM4} nor2 {XM1 XM2 XM3 XM4}
              stage4t {XM1 XM2 XM3 XM4} header {XM1}}
    set s [dict create]
    dict for {cell insts} $need {
        if {![dict exists $devices $cell]} continue
        foreach i $insts { dict set s $cell.$i [netlist::device $devices $cell $i] }
    }
    return $s
}

proc hand::size_key {dev} { lassign $dev t w l; format "%s_%g_%g" $t $w $l }

# One deck measures every distinct device size: currents at fixed biases (op),
# an I_eff table over reduced supplies (for the gated ring), the header's
# source-follower current, two-stack leakage, and gate/drain capacitance (ac).
proc hand::char_deck {sizes cond} {
    variable supply_fracs
    variable f_ac_hz
    set V [expr {[dict get $cond vdd_scale] * [kit::vdd_v]}]
    set uniq [lsort -unique [lmap {k d} $sizes {set d}]]
    set lines [list "Vrail rail 0 $V" "Vhalf half 0 [expr {$V/2}]"]
    set lets {}
    set keys {}
    set idx 0
    foreach dev $uniq {
        lassign $dev t w l
        set i [hand::size_key $dev]
        # n: source at 0; p: mirrored, source at the rail. "on" gate level, "off" level.
        if {$t eq "n"} { set S 0; set on rail; set off 0 } else { set S rail; set on 0; set off rail }
        set mid half
        # I_H, I_L, I_on, I_off: drain through its own zero-volt ammeter
        foreach {tag g dnode} [list H $on half L $mid [expr {$t eq "n" ? "rail" : "0"}] \
                                    ON $on [expr {$t eq "n" ? "rail" : "0"}] OFF $off [expr {$t eq "n" ? "rail" : "0"}]] {
            lappend lines "Vm${tag}_$i d${tag}_$i $dnode 0" [kit::device $t ${tag}_$i d${tag}_$i $g $S $S $w $l]
            lappend lets "let i${tag}_$i = abs(i(Vm${tag}_$i))"
            lappend keys i${tag}_$i
        }
        # two stacked off devices, full V across the pair
        set mid2 s2_$i
        lappend lines "VmST_$i dST_$i [expr {$t eq "n" ? "rail" : "0"}] 0" \
            [kit::device $t STa_$i dST_$i $off $mid2 $S $w $l] [kit::device $t STb_$i $mid2 $off $S $S $w $l]
        lappend lets "let iST_$i = abs(i(VmST_$i))"
        lappend keys iST_$i
        # gate tunnelling of an on device: gate at the on level, channel at the source rail
        lappend lines "VgG_$i gG_$i $on 0" [kit::device $t G_$i $S gG_$i $S $S $w $l]
        lappend lets "let iG_$i = abs(i(VgG_$i))"
        lappend keys iG_$i
        # I_eff over reduced supplies v: I_H(v), I_L(v)
        foreach fr $supply_fracs {
            set v [expr {$fr * $V}]
            set j [string map {. p} $fr]
            if {$t eq "n"} {
                lappend lines "VsH_${i}_$j gsH_${i}_$j 0 $v" "VdH_${i}_$j dsH_${i}_$j 0 [expr {$v/2}]" \
                    [kit::device $t sH_${i}_$j dsH_${i}_$j gsH_${i}_$j 0 0 $w $l] \
                    "VsL_${i}_$j gsL_${i}_$j 0 [expr {$v/2}]" "VdL_${i}_$j dsL_${i}_$j 0 $v" \
                    [kit::device $t sL_${i}_$j dsL_${i}_$j gsL_${i}_$j 0 0 $w $l]
            } else {
                # source at v, bulk at the rail (as in the gated ring's n-well)
                lappend lines "VrH_${i}_$j srH_${i}_$j 0 $v" "VdH_${i}_$j dsH_${i}_$j 0 [expr {$v/2}]" \
                    [kit::device $t sH_${i}_$j dsH_${i}_$j 0 srH_${i}_$j srH_${i}_$j $w $l] \
                    "VrL_${i}_$j srL_${i}_$j 0 $v" "VsL_${i}_$j gsL_${i}_$j 0 [expr {$v/2}]" "VdL_${i}_$j dsL_${i}_$j 0 0" \
                    [kit::device $t sL_${i}_$j dsL_${i}_$j gsL_${i}_$j srL_${i}_$j srL_${i}_$j $w $l]
            }
            lappend lets "let iHv_${i}_$j = abs(i(VdH_${i}_$j))" "let iLv_${i}_$j = abs(i(VdL_${i}_$j))"
            lappend keys iHv_${i}_$j iLv_${i}_$j
            # n source follower (header): Id(Vg=Vd=V, Vs=v), bulk at 0
            if {$t eq "n"} {
                lappend lines "VfS_${i}_$j fs_${i}_$j 0 $v" "VfD_${i}_$j fd_${i}_$j 0 $V" \
                    [kit::device $t F_${i}_$j fd_${i}_$j rail fs_${i}_$j 0 $w $l]
                lappend lets "let iF_${i}_$j = abs(i(VfD_${i}_$j))"
                lappend keys iF_${i}_$j
            }
        }
        # capacitance: 1 V ac on the gate (gate-to-all) or the drain (drain junction + overlap)
        foreach {tag bias} [list 0 $off 1 $on] {
            lappend lines "VcG${tag}_$i cg${tag}_$i $bias ac 1" [kit::device $t CG${tag}_$i $S cg${tag}_$i $S $S $w $l]
            lappend lets "let cG${tag}_$i = abs(imag(i(VcG${tag}_$i)))/(2*pi*$f_ac_hz)"
            lappend keys cG${tag}_$i
        }
        # gate-drain overlap: ac on the gate of an off device, current read at the drain
        lappend lines "VcGD_$i cgd_$i $off ac 1" "VmGD_$i gdd_$i $S 0" [kit::device $t GD_$i gdd_$i cgd_$i $S $S $w $l]
        lappend lets "let cGD_$i = abs(imag(i(VmGD_$i)))/(2*pi*$f_ac_hz)"
        lappend keys cGD_$i
        foreach {tag bias} [list 0 $S 1 [expr {$t eq "n" ? "rail" : "0"}]] {
            lappend lines "VcD${tag}_$i cd${tag}_$i $bias ac 1" [kit::device $t CD${tag}_$i cd${tag}_$i $S $S $S $w $l]
            lappend lets "let cD${tag}_$i = abs(imag(i(VcD${tag}_$i)))/(2*pi*$f_ac_hz)"
            lappend keys cD${tag}_$i
        }
    }
    set op_lets [lsearch -all -inline -not -regexp $lets {imag}]
    set ac_lets [lsearch -all -inline -regexp $lets {imag}]
    set c ".control\n[spice::preset $keys]op\n[join $op_lets \n]\nac lin 1 $f_ac_hz $f_ac_hz\n[join $ac_lets \n]\n"
    append c [spice::emit $keys] [spice::end_marker] ".endc"
    spice::deck "lab1 device characterisation [ringbench::cond_name $cond]" $cond {} [join [concat $lines [list $c]] \n]
}

# Device figures from the characterisation run: dict sizekey -> {I_H I_L I_eff ...}.
proc hand::figures {result sizes cond} {
    variable supply_fracs
    set V [expr {[dict get $cond vdd_scale] * [kit::vdd_v]}]
    set figs [dict create]
    foreach dev [lsort -unique [lmap {k d} $sizes {set d}]] {
        set i [hand::size_key $dev]
        set f [dict create]
        foreach k {H L ON OFF ST G} { dict set f I_$k [spice::value $result i${k}_$i] }
        dict set f I_eff [expr {([dict get $f I_H] + [dict get $f I_L]) / 2.0}]
        dict set f C_g [expr {([spice::value $result cG0_$i] + [spice::value $result cG1_$i]) / 2.0}]
        dict set f C_d [expr {([spice::value $result cD0_$i] + [spice::value $result cD1_$i]) / 2.0}]
        dict set f C_gd [spice::value $result cGD_$i]
        dict set f R_eq [expr {0.75 * $V / [dict get $f I_ON]}]
        set tab {}
        set ftab {}
        foreach fr $supply_fracs {
            set j [string map {. p} $fr]
            lappend tab [expr {$fr * $V}] [expr {([spice::value $result iHv_${i}_$j] + [spice::value $result iLv_${i}_$j]) / 2.0}]
            if {[lindex $dev 0] eq "n"} { lappend ftab [expr {$fr * $V}] [spice::value $result iF_${i}_$j] }
        }
        dict set f I_eff_table $tab
        dict set f I_follower_table $ftab
        dict set figs $i $f
    }
    return $figs
}

# Linear interpolation in a flat {x y x y ...} table (x ascending).
proc hand::interp {tab x} {
    set px ""; set py ""
    foreach {tx ty} $tab {
        if {$x <= $tx} {
            if {$px eq ""} { return $ty }
            return [expr {$py + ($ty - $py) * ($x - $px) / ($tx - $px)}]
        }
        set px $tx; set py $ty
    }
    return $py
}

# Figure f of the device at cell.inst.
proc hand::fig {figs sizes where f} {
    dict get $figs [hand::size_key [dict get $sizes $where]] $f
}

# Sum of one figure over devices of a cell.
proc hand::sum {figs sizes cell insts f} {
    set c 0.0
    foreach i $insts { set c [expr {$c + [hand::fig $figs $sizes $cell.$i $f]}] }
    return $c
}

# Gate-input and drain capacitance of a whole cell, for node sums. The gate-drain
# overlap sits between nodes that swing in opposite directions: by the Miller
# effect it counts twice, once in C_g / C_d as measured and once more here.
proc hand::cg {figs sizes cell insts} {
    set c 0.0
    foreach i $insts { set c [expr {$c + [hand::fig $figs $sizes $cell.$i C_g] + [hand::fig $figs $sizes $cell.$i C_gd]}] }
    return $c
}
proc hand::cd {figs sizes cell insts} {
    set c 0.0
    foreach i $insts { set c [expr {$c + [hand::fig $figs $sizes $cell.$i C_d] + [hand::fig $figs $sizes $cell.$i C_gd]}] }
    return $c
}

# Delay of one transition pair driving C through pull-down n and pull-up p currents.
proc hand::tp_s {C V In Ip} {
    expr {0.5 * ($C * $V / (2.0 * $In) + $C * $V / (2.0 * $Ip))}
}

# A device fed from a control line of capacitance C_line driven through I_drv,
# moving the charge of C_load: the share C_line/(C_line+C_load) comes from the
# line alone, the rest through device and driver in series.
proc hand::line_fed {i_dev i_drv c_line c_load} {
    set w [expr {$c_line / ($c_line + $c_load)}]
    expr {$w * $i_dev + (1.0 - $w) * [hand::series $i_dev $i_drv]}
}

# Two current-limiting devices in series: their equivalent resistances add.
proc hand::series {i1 i2} { expr {1.0 / (1.0 / $i1 + 1.0 / $i2)} }

# ---- conventional ring: NAND(en, n[24]) -> n[0], 24 inverters, output buffer on n[24]
proc hand::predict_ring_conv {figs sizes V} {
    set Cin_inv [hand::cg $figs $sizes inv {XM1 XM2}]
    set Cd_inv  [hand::cd $figs $sizes inv {XM1 XM2}]
    set In [hand::fig $figs $sizes inv.XM2 I_eff]
    set Ip [hand::fig $figs $sizes inv.XM1 I_eff]
    # NAND: input b (n[24]) drives M2 (p) and M4 (n, the lower of the stack)
    set Cin_nand_b [hand::cg $figs $sizes nand2 {XM2 XM4}]
    set Cd_nand [expr {[hand::cd $figs $sizes nand2 {XM1 XM2 XM3}]}]
    set In_nand [expr {[hand::fig $figs $sizes nand2.XM3 I_eff] / 2.0}]   ;# two in series
    set Ip_nand [hand::fig $figs $sizes nand2.XM2 I_eff]
    set C_inv [expr {$Cd_inv + $Cin_inv}]                 ;# n[1]..n[23]
    set C_last [expr {$Cd_inv + $Cin_nand_b + $Cin_inv}]  ;# n[24]: NAND and output buffer
    set C_n0 [expr {$Cd_nand + $Cin_inv}]
    set sum [expr {23 * [hand::tp_s $C_inv $V $In $Ip] + [hand::tp_s $C_last $V $In $Ip] + [hand::tp_s $C_n0 $V $In_nand $Ip_nand]}]
    set f [expr {1.0 / (2.0 * $sum)}]
    set C_sw [expr {23 * $C_inv + $C_last + $C_n0 + $Cd_inv}]
    # idle (en=0): n[0]=1, n[k] alternate; each inverter has one off device across V
    # and one on device whose gate tunnels (p gates tunnel from VDD; n gates are fed
    # from VDD by the previous stage)
    set Ioff_n [hand::fig $figs $sizes inv.XM2 I_OFF]
    set Ioff_p [hand::fig $figs $sizes inv.XM1 I_OFF]
    set Ig_n [hand::fig $figs $sizes inv.XM2 I_G]
    set Ig_p [hand::fig $figs $sizes inv.XM1 I_G]
    set idle [expr {12 * ($Ioff_p + $Ig_n) + 12 * ($Ioff_n + $Ig_p)
        + [hand::fig $figs $sizes nand2.XM3 I_OFF] + [hand::fig $figs $sizes nand2.XM4 I_G] + [hand::fig $figs $sizes nand2.XM1 I_G]
        + $Ioff_p + $Ig_n}]
    dict create f_osc_hz $f i_enabled_a [expr {$f * $V * $C_sw}] i_idle_a $idle stages 25 tp_s [expr {$sum / 25.0}]
}

# ---- gated ring: 25 inverters on vvdd behind an NMOS header (source follower)
proc hand::predict_ring_gated {figs sizes V} {
    set Cin_inv [hand::cg $figs $sizes inv {XM1 XM2}]
    set Cd_inv  [hand::cd $figs $sizes inv {XM1 XM2}]
    set C_node [expr {$Cd_inv + $Cin_inv}]
    set C_sw [expr {25 * $C_node + $Cin_inv}]   ;# ring nodes and the output buffer, all on vvdd
    set tabn [hand::fig $figs $sizes inv.XM2 I_eff_table]
    set tabp [hand::fig $figs $sizes inv.XM1 I_eff_table]
    set tabh [hand::fig $figs $sizes header.XM1 I_follower_table]
    # the ring at rail v runs at f(v) and draws f(v) C v; the header supplies I_hdr(v):
    # bisect on the rail voltage where the two meet
    set lo [expr {0.2 * $V}]; set hi $V
    for {set it 0} {$it < 40} {incr it} {
        set v [expr {($lo + $hi) / 2.0}]
        set f [expr {1.0 / (2.0 * 25 * [hand::tp_s $C_node $v [hand::interp $tabn $v] [hand::interp $tabp $v]])}]
        if {[hand::interp $tabh $v] > $f * $C_sw * $v} { set lo $v } else { set hi $v }
    }
    # idle: the off header in series with the ring's off devices acts as a stack of two
    set idle [hand::fig $figs $sizes header.XM1 I_ST]
    dict create f_osc_hz $f i_enabled_a [expr {$f * $C_sw * $v}] i_idle_a $idle stages 25 \
        tp_s [expr {1.0 / (2.0 * 25 * $f)}] vvdd_v $v
}

# ---- 4T ring: drivers (the AND's NAND and inverter, and every inverting stage)
# each drive a run of nodes joined by the pass gates of the buffer stages after them.
proc hand::predict_ring4t {figs sizes V challenge} {
    set bits [lreverse [split $challenge ""]]   ;# bits(k) = ch[k]
    # Node capacitance by mode. M1/M2 (gate = in, drain = out): in an inverting
    # stage in and out swing opposite and their gate-drain overlap counts twice
    # (Miller); in a buffer stage in and out swing together and it counts zero.
    # M3/M4 overlap to the static C lines, once; an on pass pair adds half its
    # channel to each side.
    set Cgd12 [hand::sum $figs $sizes stage4t {XM1 XM2} C_gd]
    set Cd_out [hand::sum $figs $sizes stage4t {XM1 XM2 XM3 XM4} C_d]
    set Cg_in [expr {[hand::sum $figs $sizes stage4t {XM1 XM2} C_g] + [hand::sum $figs $sizes stage4t {XM3 XM4} C_d]}]
    set Cch_pass [expr {[hand::sum $figs $sizes stage4t {XM3 XM4} C_g] / 2.0}]
    # node k in 0..25: capacitance by its neighbours
    for {set k 0} {$k <= 25} {incr k} {
        set c 0.0
        if {$k > 0} {   ;# output of stage k-1
            set inv [lindex $bits [expr {$k-1}]]
            set c [expr {$c + $Cd_out + ($inv ? $Cgd12 : -$Cgd12 + $Cch_pass)}]
        } else {        ;# output of the AND's inverter
            set c [expr {$c + [hand::cd $figs $sizes inv {XM1 XM2}]}]
        }
        if {$k < 25} {  ;# input of stage k
            set inv [lindex $bits $k]
            set c [expr {$c + $Cg_in + ($inv ? $Cgd12 : -$Cgd12 + $Cch_pass)}]
        } else {        ;# NAND input b and the output buffer
            set c [expr {$c + [hand::cg $figs $sizes nand2 {XM2 XM4}] + [hand::cg $figs $sizes inv {XM1 XM2}]}]
        }
        set Cn($k) $c
    }
    set Rn [hand::fig $figs $sizes stage4t.XM4 R_eq]
    set Rp [hand::fig $figs $sizes stage4t.XM3 R_eq]
    set Rtg [expr {$Rn * $Rp / ($Rn + $Rp)}]
    # an inverting stage's rails are the C and /C lines: its pull-up current also
    # flows through the C driver's two series PMOS and its pull-down through the
    # /C driver's two series NMOS; series resistances add
    # An inverting stage's rails are the C and /C lines. The charge a transition
    # moves comes first from the line's own capacitance (through the stage device
    # alone) and the rest through the driver too (series resistances add):
    # the effective current is the charge-weighted mix of the two.
    set Cnode_avg 0.0
    for {set k 0} {$k <= 25} {incr k} { set Cnode_avg [expr {$Cnode_avg + $Cn($k) / 26.0}] }
    set C_cline [expr {[hand::sum $figs $sizes nor2 {XM2 XM3 XM4} C_d] + [hand::fig $figs $sizes stage4t.XM1 C_d] + [hand::fig $figs $sizes stage4t.XM3 C_g]}]
    set C_cbline [expr {[hand::sum $figs $sizes cbdrv {XM1 XM2 XM3} C_d] + [hand::fig $figs $sizes stage4t.XM2 C_d] + [hand::fig $figs $sizes stage4t.XM4 C_g]}]
    set In_st [hand::line_fed [hand::fig $figs $sizes stage4t.XM2 I_eff] [expr {[hand::fig $figs $sizes cbdrv.XM3 I_eff] / 2.0}] $C_cbline $Cnode_avg]
    set Ip_st [hand::line_fed [hand::fig $figs $sizes stage4t.XM1 I_eff] [expr {[hand::fig $figs $sizes nor2.XM1 I_eff] / 2.0}] $C_cline $Cnode_avg]
    # drivers: node they drive first, pull-down and pull-up currents
    set drivers [list [list 0 [hand::fig $figs $sizes inv.XM2 I_eff] [hand::fig $figs $sizes inv.XM1 I_eff]]]
    for {set k 0} {$k < 25} {incr k} {
        if {[lindex $bits $k]} { lappend drivers [list [expr {$k+1}] $In_st $Ip_st] }
    }
    set sum 0.0
    set ndrv [llength $drivers]
    foreach d $drivers {
        lassign $d start In Ip
        # run: start, then every node behind a buffer stage, up to the next driver's input
        set run [list $start]
        set k $start
        while {$k < 25 && ![lindex $bits $k]} { incr k; lappend run $k }
        set Crun 0.0
        foreach n $run { set Crun [expr {$Crun + $Cn($n)}] }
        set elmore 0.0
        for {set j 1} {$j < [llength $run]} {incr j} {
            set down 0.0
            foreach n [lrange $run $j end] { set down [expr {$down + $Cn($n)}] }
            set elmore [expr {$elmore + 0.69 * $Rtg * $down}]
        }
        set sum [expr {$sum + [hand::tp_s $Crun $V $In $Ip] + $elmore}]
    }
    # the AND's NAND drives the internal node na (its inverter's input)
    set C_na [expr {[hand::cd $figs $sizes nand2 {XM1 XM2 XM3}] + [hand::cg $figs $sizes inv {XM1 XM2}]}]
    set sum [expr {$sum + [hand::tp_s $C_na $V [expr {[hand::fig $figs $sizes nand2.XM3 I_eff]/2.0}] [hand::fig $figs $sizes nand2.XM2 I_eff]]}]
    set f [expr {1.0 / (2.0 * $sum)}]
    set C_sw $C_na
    for {set k 0} {$k <= 25} {incr k} { set C_sw [expr {$C_sw + $Cn($k)}] }
    set C_sw [expr {$C_sw + [hand::cd $figs $sizes inv {XM1 XM2}]}]   ;# output node
    # idle (en=0, all stages buffers, every ring node 0, cb=VDD, c=0, enb=VDD, na=VDD)
    set ig_n_st [hand::fig $figs $sizes stage4t.XM4 I_G]
    set per_stage [expr {[hand::fig $figs $sizes stage4t.XM2 I_OFF] + $ig_n_st
        + [hand::fig $figs $sizes nor2.XM1 I_ST] + [hand::fig $figs $sizes nor2.XM3 I_G] + [hand::fig $figs $sizes nor2.XM4 I_G]
        + [hand::fig $figs $sizes cbdrv.XM2 I_G]}]
    set idle [expr {25 * $per_stage}]
    foreach b $bits {   ;# the /C driver (cbdrv): one off device (ch=1), or an off pair and its on ch-PMOS's gate (ch=0)
        set idle [expr {$idle + ($b ? [hand::fig $figs $sizes cbdrv.XM4 I_OFF] : [hand::fig $figs $sizes cbdrv.XM3 I_ST] + [hand::fig $figs $sizes cbdrv.XM1 I_G])}]
    }
    set idle [expr {$idle
        + [hand::fig $figs $sizes inv.XM2 I_OFF] + [hand::fig $figs $sizes inv.XM1 I_G]
        + [hand::fig $figs $sizes nand2.XM3 I_ST] + 2 * [hand::fig $figs $sizes nand2.XM1 I_G]
        + [hand::fig $figs $sizes inv.XM1 I_OFF] + [hand::fig $figs $sizes inv.XM2 I_G]
        + [hand::fig $figs $sizes inv.XM2 I_OFF] + [hand::fig $figs $sizes inv.XM1 I_G]}]
    dict create f_osc_hz $f i_enabled_a [expr {$f * $V * $C_sw}] i_idle_a $idle stages $ndrv \
        tp_s [expr {$sum / $ndrv}]
}

proc hand::predict {ring figs sizes cond challenge} {
    set V [expr {[dict get $cond vdd_scale] * [kit::vdd_v]}]
    switch -- $ring {
        ring4t     { hand::predict_ring4t $figs $sizes $V $challenge }
        ring_conv  { hand::predict_ring_conv $figs $sizes $V }
        ring_gated { hand::predict_ring_gated $figs $sizes $V }
        default    { rp::fail BAD_INPUT "no hand model for ring '$ring'" }
    }
}
