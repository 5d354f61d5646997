# Kit layer: IHP SG13G2 (ihp-sg13g2). Everything kit-specific lives here.
# Paths are relative to $PDK_ROOT/ihp-sg13g2 unless absolute.
::kit::define ihp-sg13g2 {
    vdd_v         1.2
    unit_scale    1e-6
    lmin_um       0.13
    wmin_um       0.15
    nmos          sg13_lv_nmos
    pmos          sg13_lv_pmos
    xschem_nmos   sg13g2_pr/sg13_lv_nmos.sym
    xschem_pmos   sg13g2_pr/sg13_lv_pmos.sym
    model_lib     cornerMOSlv.lib
    model_fmt     {.lib %s %s}
    corners       {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
    # mos_tt_stat is global process variation, not mismatch: a PUF needs mismatch
    mm_corners    {tt mos_tt_mismatch ss mos_ss_mismatch ff mos_ff_mismatch sf mos_sf_mismatch fs mos_fs_mismatch}
    # the kit's .spiceinit loads the PSP OSDI models and sets the model search path;
    # it needs PDK set in the environment
    spiceinit     libs.tech/ngspice/.spiceinit
    spice_env     {PDK ihp-sg13g2}
    xschemrc      libs.tech/xschem/xschemrc
    magicrc       libs.tech/magic/ihp-sg13g2.magicrc
    netgen_setup  libs.tech/netgen/ihp-sg13g2_setup.tcl
    klayout_drc   libs.tech/klayout/tech/drc/run_drc.py
    stdcell_spice libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    stdcell_inv   {sg13g2_inv_1 {Y A VDD VSS}}
}

# One device line in the kit's unit style: the lv fets are subcircuits, SI units.
proc ::kit::ihp-sg13g2::device {type name d g s b w_um l_um} {
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    format "X%s %s %s %s %s %s w=%gu l=%gu ng=1 m=1" $name $d $g $s $b $model $w_um $l_um
}
