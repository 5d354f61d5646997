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

# Layout (Lab 6): Magic device generators, layer names and the rule values the
# kit-neutral generator (design/common/mag/lay.tcl) draws with, in um. Rules are
# the kit's (Magic tech file / KLayout deck); a few margins are noted.
#   v1 v2 v3: {contact size, lower metal enclosure all sides, + along its direction,
#              upper metal enclosure all sides, + along its direction}
::kit::extend sky130A {
    layout {
        gen      {n sky130::sky130_fd_pr__nfet_01v8 p sky130::sky130_fd_pr__pfet_01v8}
        gen_args {nf 1 guard 0 full_metal 1}
        has_li   1
        tracks   4
        guard    {diff {psubdiff psubdiffcont} metal {metal1 viali via1}}
        layers   {nwell nwell poly poly li locali lic viali m1 metal1 m1all metal1,viali m2 metal2 m3 metal3 m4 metal4
                  v1 via1 v2 via2 v3 via3 ptap psd ptapc psc ntap nsd ntapc nsc}
        rules {
            g 0.64
            v1 {0.26 0 0.03 0 0.03}
            v2 {0.28 0 0.045 0.025 0}
            v3 {0.32 0 0.03 0.005 0}
            m1_s 0.14 m2_s 0.14 m3_s 0.30 m4_s 0.30
            m2_w 0.14 m3_w 0.34 m4_w 0.34
            area_m1 0.083 area_m2 0.0676 area_m3 0.24 area_m4 0.24
            tap_h 0.41 tap_e 0.18 tap_c 0.17 tap_c_inset 0.12 tap_li 0.17 li_e 0.08 tap_m1 0.23
            rail_w 0.26 tie_w 0.26 track_p 0.46 ext_min 0.30 m2_edge 0.07
            ndiff_nw_s 0.34 nw_pdiff_e 0.18 nw_ntap_e 0.18
            poly_tap_s 0.25 diff_tap_s 0.27
            m4_p 0.64 m4_edge 0.25 gr_gap 0.60 gr_between 1.00 strap_w 0.80 pair_margin 0.50 row_gap 0
        }
    }
    # how the layout flow runs on this kit: Magic extraction style command, the KLayout
    # DRC command (@DECK@ @GDS@ @TOP@ @DIR@ @REPORT@ are filled in; every rule group on),
    # the KLayout layer properties for renders
    layout_flow {
        extract_style {extract style ngspice()}
        klayout_cmd {klayout -b -r @DECK@ -rd input=@GDS@ -rd top_cell=@TOP@ -rd report=@REPORT@ -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2}
        klayout_lyp libs.tech/klayout/tech/sky130A.lyp
    }
}

# Monte Carlo (Lab 3): how a drawn per-device mismatch is read back in ngspice. A
# device of the kit is a subcircuit; its model instance inside is named below
# (%s = the subcircuit instance path, lower case). The tt_mm section draws the
# threshold offset per instance (AGAUSS) into the instance parameter delvto.
::kit::extend sky130A {
    mm_probe {n m.%s.msky130_fd_pr__nfet_01v8 p m.%s.msky130_fd_pr__pfet_01v8 params {delvto}}
}

# NBTI (Lab 4): gate oxide of the core PMOS, read from the kit's model file:
# libs.tech/combined/continuous/models_fet.spice, .subckt sky130_fd_pr__pfet_01v8,
# every bin of .model pshort_model.N: toxe = 4.23E-9 (m), epsrox = 3.9.
::kit::extend sky130A {
    nbti_oxide {tox_m 4.23e-9 epsr 3.9 source "libs.tech/combined/continuous/models_fet.spice: sky130_fd_pr__pfet_01v8 (pshort_model.*), toxe = 4.23E-9, epsrox = 3.9"}
}

# Lab 7 bitcell layout (design/common/mag/sram6t_floorplan.tcl): device generators,
# the layer of each routing role, rule values in um (Magic's sky130A tech and the
# KLayout deck; 'draw' sizes are Magic's contact areas). Derived distances:
# pitch = contacted gate pitch at which neighbours' source/drain contacts coincide;
# pc_ndiff_s / pc_pdiff_s = poly-contact centre to n/p diffusion (licon.14, licon.9 +
# psdm.5a); nwell_dev_e = n-well the generator draws beyond a device's diffusion.
# Tiling (the cell placed by abutment, labs/lab7/tiling.tcl): hints names the
# Magic mask-hint layers (sky130A.tech cifoutput 'mask-hints') that the floorplan
# draws to a seam: nsdm (generated impl_e = 0.125 beyond n diffusion, it stopped
# 0.01 inside the cell's sides: a 0.02 slot between neighbours, nsdm.1), npc
# (npc_e = 0.10 beyond a poly contact, it stopped 0.085 inside the bottom and top:
# 0.17 from the next row's, npc.2) and the strap's psdm; local_s = li spacing (li.3),
# local_area = li area (li.6); ptap_nwell_s = p-tap to n-well (difftap.11).
::kit::extend sky130A {
    sram_layout {
        gen      {n sky130::sky130_fd_pr__nfet_01v8 p sky130::sky130_fd_pr__pfet_01v8}
        gen_args {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0}
        layers   {local li pc pc m1 m1 ct1 mcon m2 m2 ct2 via1 poly poly nwell nwell
                  ptap ptap ptapc psc ntap ntap ntapc nsc}
        hints    {nimp NSDM pimp PSDM npc NPC}
        rules {
            pitch 0.44 diff_h 0.42 diff_s 0.27 diff_ext 0.29 poly_end 0.34 poly_s 0.21
            pc_ndiff_s 0.275 pc_pdiff_s 0.32 ndiff_nwell_s 0.34 nwell_dev_e 0.31
            pc_draw 0.17 pc_poly_w 0.27 pc_poly_h 0.33 pc_local_w 0.33 pc_local_h 0.17 local_w 0.17
            ct1_draw 0.17 ct1_m1_w 0.23 ct1_m1_h 0.29 ct1_local_w 0 ct1_local_h 0
            ct1_local_min 0.17 ct1_local_min_h 0.17 m1_area 0.083 qb_via_dy 0 bl_via_dy 0
            ct2_draw 0.26 ct2_m1_w 0.26 ct2_m1_h 0.32 ct2_m2_w 0.26 ct2_m2_h 0.32 bl_w 0.26
            rail_h 0.30 tap_w 0.41 tap_s 0.27 tapc_draw 0.17 tapc_local_w 0.17 tapc_local_h 0.33 pin 0.17
            local_s 0.17 local_area 0.0561 impl_e 0.125 npc_e 0.10 ptap_nwell_s 0.13
        }
    }
}

# Supply rejection (Lab 5). The supply rail is drawn in metal1, the standard-cell row
# rail; its sheet resistance is the Magic tech file's extraction value
# (libs.tech/magic/sky130A.tech: "resist (allm1)/metal1 125", in mOhm/sq).
# The aggressor is a kit standard cell, instantiated from stdcell_spice (pins in the
# cell's order, each named by its role). The decap is design/sky130A/xschem/decap.sch:
# nfet_01v8 MOS capacitors (gate on vdd, channel on vss); oxide capacitance from
# the model's tox = 4.148 nm: 3.9 eps0 / tox = 8.3 fF/um2.
::kit::extend sky130A {
    rail_metal   {layer met1 rsheet_ohm 0.125 source "libs.tech/magic/sky130A.tech: resist (allm1)/metal1 125 (mOhm/sq)"}
    stdcell_aggressor {cell sky130_fd_sc_hd__inv_4 pins {A in VGND vss VNB vss VPB vdd VPWR vdd Y out}}
    decap        {cell decap device nfet_01v8 w_um 5 l_um 2 mult 24 area_um2 240 cox_fF_um2 8.3}
}
