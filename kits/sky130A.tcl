# Kit layer: SkyWater SKY130 (open_pdks sky130A). Everything kit-specific lives here.
# Paths are relative to $PDK_ROOT/sky130A unless absolute.
::kit::define sky130A {
    vdd_v         1.8
    unit_scale    1
    lmin_um       0.15
    wmin_um       0.42
    nmos          nfet_01v8
    pmos          pfet_01v8
    xschem_nmos   sky130_fd_pr/nfet_01v8.sym
    xschem_pmos   sky130_fd_pr/pfet_01v8.sym
    # combined lib loads several times faster than libs.tech/ngspice
    # the combined lib loads several times faster than libs.tech/ngspice; .option scale=1u: W/L in um
    model_lib     libs.tech/combined/sky130.lib.spice
    model_fmt     {.lib "%s" %s}
    corners       {tt tt ss ss ff ff sf sf fs fs}
    mm_corners    {tt tt_mm ss ss_mm ff ff_mm sf sf_mm fs fs_mm}
    spiceinit     libs.tech/ngspice/spinit
    spice_env     {}
    xschemrc      libs.tech/xschem/xschemrc
    magicrc       libs.tech/magic/sky130A.magicrc
    netgen_setup  libs.tech/netgen/sky130A_setup.tcl
    klayout_drc   libs.tech/klayout/drc/sky130A_mr.drc
    stdcell_spice libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    stdcell_inv   {sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y}}
}

# One device line in the kit's unit style (SKY130 instance names need the X prefix:
# the fets are subcircuits). Source/drain areas follow the xschem symbol formulas
# (0.29 um diffusion length), which move f_osc by about 8 %.
proc ::kit::sky130A::device {type name d g s b w_um l_um} {
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set a [expr {$w_um * 0.29}]
    set p [expr {2.0 * ($w_um + 0.29)}]
    format "X%s %s %s %s %s %s L=%g W=%g nf=1 ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g sa=0 sb=0 sd=0 m=1" \
        $name $d $g $s $b $model $l_um $w_um $a $a $p $p [expr {0.29/$w_um}] [expr {0.29/$w_um}]
}
