# Lab 4, part 2: the NBTI model of paper 000, eq. (1) (stress) and eq. (2)
# (recovery), one set of constants for both kits; the oxide of each kit comes
# from the kit layer (kits/<kit>.tcl, item nbti_oxide, read from the kit's
# model files) and its PMOS threshold from a constant-current bench on the
# kit's model. The reasons for each constant are in labs/lab4/README.md.
#
#   dVth_stress = A * tox * sqrt(Cox * Vov) * exp(Vov / (tox * E0) - Ea / (k T)) * t_stress^0.25   (1)
#   dVth        = dVth_stress * (1 - sqrt(eta * t_rec / (t_stress + t_rec)))                       (2)
#
# Vov is the stress overdrive. Eq. (1) is written for a PMOS whose gate sits at
# -VDD (Vov = VDD - Vt); a device of the idle state sits at its own |VGS|, often
# far below Vt, where the inversion charge Cox * Vov is exponentially small: Vov
# is the smooth (EKV) interpolation  Vov = n phi_t ln(1 + exp((|VGS| - Vt) / (n phi_t))),
# equal to |VGS| - Vt in strong inversion and about 0 at |VGS| = 0, so a device
# with |VGS| ~ 0 ages ~ 0.
namespace eval lab4::nbti {
    # physical constants
    variable k_ev   8.617333e-5      ;# Boltzmann, eV/K
    variable q      1.602177e-19     ;# C
    variable eps0   8.854188e-12     ;# F/m
    # constants of eq. (1)-(2) (README, "The NBTI model"): E0 and Ea of the
    # reaction-diffusion model of Bhardwaj et al. (CICC 2006), the model eq. (1)
    # is taken from (paper 000 ref. [23]); Ea here is that paper's 0.49 eV taken
    # to the 1/4 power of the t^0.25 law; eta of paper 000.
    variable E0_v_per_nm 0.335
    variable Ea_ev       0.1225
    variable eta         0.35
    variable t_exp       0.25
    variable slope_n     1.5
    # the PUF is enabled about 10 % of its life (paper 000, Sect. 2.1); the idle
    # state holds the rest: stress at the idle |VGS| for 90 % of the time, the
    # active 10 % counted as recovery in eq. (2)
    variable active_frac 0.10
    variable year_s      3.15576e7
    # A_NBTI, in V / (m * (F/m^2 * V)^0.5 * s^0.25), fixed once from the anchor
    # below (README): a PMOS of SG13G2 (the kit nearer the paper's node) held at
    # |VGS| = VDD without recovery for one year at 125 °C shifts by 15 % of its
    # |Vt| (paper 000, Sect. 1: "up to 15 % due to BTI during one year", its ref. [18]).
    variable A_nbti 3.122e+07
    variable anchor {kit ihp-sg13g2 temp_c 125 years 1.0 frac 0.15}
    # threshold by constant current: |ID| = 100 nA * W/L at |VDS| = 50 mV
    variable vt_icrit_a 100e-9
    variable vt_vds_v   0.05
    variable vt_w_um    0.84
}

# Oxide of the loaded kit: {tox_m .. cox .. source ..}
proc lab4::nbti::oxide {} {
    variable eps0
    set o [kit::get nbti_oxide]
    set tox [dict get $o tox_m]
    dict create tox_m $tox cox [expr {[dict get $o epsr] * $eps0 / $tox}] source [dict get $o source]
}

# Stress overdrive (V) at gate-source stress v (V, >= 0) and threshold vt (V, > 0).
proc lab4::nbti::vov {v vt temp_c} {
    variable k_ev
    variable slope_n
    set nphi [expr {$slope_n * $k_ev * ($temp_c + 273.15)}]
    set x [expr {($v - $vt) / $nphi}]
    if {$x > 30} { return [expr {$v - $vt}] }
    expr {$nphi * log1p_(exp($x))}
}
proc tcl::mathfunc::log1p_ {x} { expr {$x < 1e-8 ? $x : log(1.0 + $x)} }

# Eq. (1): threshold shift after t_s seconds of stress at v, temperature temp_c.
proc lab4::nbti::stress {v vt temp_c t_s {A ""}} {
    variable E0_v_per_nm
    variable Ea_ev
    variable k_ev
    variable t_exp
    variable A_nbti
    if {$A eq ""} { set A $A_nbti }
    set o [lab4::nbti::oxide]
    set tox [dict get $o tox_m]
    set vov [lab4::nbti::vov $v $vt $temp_c]
    set field [expr {$vov / ($tox * 1e9 * $E0_v_per_nm)}]
    expr {$A * $tox * sqrt([dict get $o cox] * $vov) * exp($field - $Ea_ev / ($k_ev * ($temp_c + 273.15))) * pow($t_s, $t_exp)}
}

# Eq. (1)+(2): mean threshold shift after `years` of life, a fraction
# active_frac of it enabled (recovery), the rest idle at stress v.
proc lab4::nbti::shift {v vt temp_c years {active ""}} {
    variable year_s
    variable eta
    variable active_frac
    if {$active eq ""} { set active $active_frac }
    set t [expr {$years * $year_s}]
    set ts [expr {(1.0 - $active) * $t}]
    set tr [expr {$active * $t}]
    if {$ts <= 0} { return 0.0 }
    expr {[lab4::nbti::stress $v $vt $temp_c $ts] * (1.0 - sqrt($eta * $tr / ($ts + $tr)))}
}

# A_NBTI from the anchor (README): used once to fix A_nbti, and by a check that
# the constant still reproduces its anchor on the anchor kit.
proc lab4::nbti::calibrate {vt} {
    variable anchor
    variable year_s
    set t [expr {[dict get $anchor years] * $year_s}]
    set unit [lab4::nbti::stress [kit::vdd_v] $vt [dict get $anchor temp_c] $t 1.0]
    expr {[dict get $anchor frac] * $vt / $unit}
}

# Mean impact of one charged interface trap on Vt: a sheet charge q over the
# gate area, eta0 = q / (Cox W L) (V); w, l in um.
proc lab4::nbti::trap_impact {w_um l_um} {
    variable q
    expr {$q / ([dict get [lab4::nbti::oxide] cox] * $w_um * 1e-6 * $l_um * 1e-6)}
}

# Device-to-device variability of the shift (README): the number of charged
# traps is Poisson with mean dV/eta0 and each trap moves Vt by an exponential
# amount of mean eta0 (so var(dV) = 2 eta0 <dV>). Traps arrive along the mean
# count, so one device's later shift contains its earlier traps: the shifts of
# a device over the years are drawn together, increasing. means: mean shifts
# (V) in increasing order. Uses Tcl's rand(), seeded by the caller.
proc lab4::nbti::draw {means eta0} {
    set out {}
    set total 0.0
    set u 0.0
    set last [lindex $means end]
    if {$last <= 0} { return [lrepeat [llength $means] 0.0] }
    set m_end [expr {$last / $eta0}]
    set arrivals {}
    while 1 {
        set u [expr {$u - log(1.0 - rand())}]
        if {$u > $m_end} break
        lappend arrivals $u [expr {-$eta0 * log(1.0 - rand())}]
    }
    foreach m $means {
        set lim [expr {$m / $eta0}]
        set s 0.0
        foreach {a x} $arrivals { if {$a <= $lim} { set s [expr {$s + $x}] } else break }
        lappend out $s
    }
    return $out
}

# Threshold of the kit's PMOS by constant current, at each temperature: a deck.
proc lab4::nbti::vt_deck {temps} {
    variable vt_icrit_a
    variable vt_vds_v
    variable vt_w_um
    set l [kit::get lmin_um]
    set vdd [kit::vdd_v]
    set ic [expr {$vt_icrit_a * $vt_w_um / $l}]
    set L [list "Vd d 0 -$vt_vds_v" "Vg g 0 0" [kit::device p mvt d g 0 0 $vt_w_um $l]]
    set C [list .control [spice::preset [lmap t $temps { format vt_%d [expr {int($t)}] }]]]
    foreach t $temps {
        set k vt_[expr {int($t)}]
        lappend C "option temp=$t" "dc vg 0 -$vdd -0.0005" "let ida = abs(i(vd))" \
            "meas dc vgx_$k find v(g) when ida=$ic" "let $k = -vgx_$k" "echo \"@RP $k \$&$k\"" "destroy all"
    }
    lappend C [string trimright [spice::end_marker] \n] .endc
    lappend L [join $C \n]
    spice::deck "PMOS threshold by constant current ([format %.3g $ic] A at |VDS| = $vt_vds_v V)" \
        [dict create corner tt temp_c [lindex $temps 0]] {} [join $L \n]
}

proc lab4::nbti::read_vt {result temps} {
    set out [dict create]
    foreach t $temps {
        set v [spice::value $result vt_[expr {int($t)}]]
        if {$v <= 0 || $v >= [kit::vdd_v]} { rp::fail MEAS_FAILED "PMOS threshold at $t °C is $v V" }
        dict set out $t $v
    }
    return $out
}
