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

# Layout (Lab 6): Magic device generators, layer names and the rule values the
# kit-neutral generator (design/common/mag/lay.tcl) draws with, in um (the kit's
# Magic tech file and KLayout deck). Devices are drawn with metal1 only on their
# terminals (viasrc/viadrn/viagate 0) and without port labels (doports 0).
#   v1 v2 v3: {via size, lower metal enclosure all sides, + along its direction,
#              upper metal enclosure all sides, + along its direction}
::kit::extend ihp-sg13g2 {
    layout {
        gen      {n sg13g2::sg13_lv_nmos p sg13g2::sg13_lv_pmos}
        gen_args {nf 1 guard 0 doports 0 full_metal 1 viasrc 0 viadrn 0 viagate 0}
        has_li   0
        tracks   4
        guard    {diff {psubdiff psubdiffcont} metal {metal1 via1 psubdiffcont}}
        layers   {nwell nwell poly poly m1 metal1 m1all metal1,pc,ndc,pdc m2 metal2 m3 metal3 m4 metal4
                  v1 via1 v2 via2 v3 via3 ptap psd ptapc psc ntap nsd ntapc nsc}
        rules {
            g 0.54
            v1 {0.20 0.005 0.045 0 0.045}
            v2 {0.20 0 0.045 0 0.045}
            v3 {0.20 0 0.045 0 0.045}
            m1_s 0.18 m2_s 0.21 m3_s 0.21 m4_s 0.21
            m2_w 0.20 m3_w 0.20 m4_w 0.20
            area_m1 0.09 area_m2 0.144 area_m3 0.144 area_m4 0.144
            tap_h 0.30 tap_e 0.24 tap_c 0.16 tap_c_inset 0.07 tap_li 0 li_e 0 tap_m1 0.26
            rail_w 0.20 tie_w 0.26 track_p 0.48 ext_min 0.30 m2_edge 0.11
            ndiff_nw_s 0.31 nw_pdiff_e 0.31 nw_ntap_e 0.24
            poly_tap_s 0.25 diff_tap_s 0.33
            m4_p 0.45 m4_edge 0.25 gr_gap 0.60 gr_between 1.00 strap_w 0.80 pair_margin 0.50 row_gap 0.24
        }
    }
    # how the layout flow runs on this kit: the ngspice() extraction style (the
    # kit's README: the style for the magic/netgen flow); run_drc.py with the full
    # rule set and the antenna rules; density is a finished tile's check, not a
    # block's (--no_density)
    layout_flow {
        extract_style {extract style ngspice()}
        klayout_cmd {/opt/eda/bin/python @DECK@ --path=@GDS@ --topcell=@TOP@ --run_dir=@DIR@ --no_density --antenna --mp=2}
        klayout_lyp libs.tech/klayout/tech/sg13g2.lyp
    }
}

# Monte Carlo (Lab 3): how a drawn per-device mismatch is read back in ngspice. A
# device of the kit is a subcircuit around a PSP (OSDI) instance named below
# (%s = the subcircuit instance path, lower case). The mos_<c>_mismatch sections
# draw a threshold offset (delvto) and a mobility factor (factuo) per instance.
::kit::extend ihp-sg13g2 {
    mm_probe {n n.%s.nsg13_lv_nmos p n.%s.nsg13_lv_pmos params {delvto factuo}}
}

# NBTI (Lab 4): gate oxide of the lv PMOS, read from the kit's model files:
# libs.tech/ngspice/models/sg13g2_moslv_parm.lib, .model sg13g2_lv_pmos_psp:
# toxo = 1.9704e-09*sg13g2_lv_pmos_toxo, epsroxo = 3.9; cornerMOSlv.lib, .LIB mos_tt:
# sg13g2_lv_pmos_toxo = 1.0000.
::kit::extend ihp-sg13g2 {
    nbti_oxide {tox_m 1.9704e-9 epsr 3.9 source "libs.tech/ngspice/models/sg13g2_moslv_parm.lib: sg13g2_lv_pmos_psp, toxo = 1.9704e-09*sg13g2_lv_pmos_toxo, epsroxo = 3.9 (cornerMOSlv.lib mos_tt: sg13g2_lv_pmos_toxo = 1.0)"}
}

# Lab 7 bitcell layout (design/common/mag/sram6t_floorplan.tcl): device generators,
# the layer of each routing role (no li: Metal1 is the local layer), rule values in
# um (Magic's ihp-sg13g2 tech and the KLayout deck; 'draw' sizes are Magic's contact
# areas). pitch = contacted gate pitch at which neighbours' contacts coincide (the
# generator puts a contact 0.14 off the gate and ends the diffusion 0.07 beyond it);
# taps are 0.44 wide so that their pSD reaches 0.25 um2 (pSD.k).
# Tiling (the cell placed by abutment, labs/lab7/tiling.tcl): local_s = Metal1
# spacing (M1.b): the bit lines' Metal1 pads stop half of it short of the cell's
# sides (they were 0.03 off: 0.06 from the neighbour's), local_area = Metal1 area
# (M1.d) that a pad cut short keeps; the strap's pSD (impl_e = 0.03 beyond a tap's
# Activ) is drawn to the seam as a Magic mask hint (ihp-sg13g2-cifout.tech
# 'mask-hints PSD'); ptap_nwell_s = p-tap to n-well (NW.f); no poly-contact cut.
::kit::extend ihp-sg13g2 {
    sram_layout {
        gen      {n sg13g2::sg13_lv_nmos p sg13g2::sg13_lv_pmos}
        gen_args {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 doports 0}
        layers   {local metal1 pc pc m1 metal2 ct1 via1 m2 metal3 ct2 via2 poly poly nwell nwell
                  ptap psd ptapc psc ntap nsd ntapc nsc}
        hints    {pimp PSD}
        rules {
            pitch 0.57 diff_h 0.30 diff_s 0.21 diff_ext 0.37 poly_end 0.255 poly_s 0.18
            pc_ndiff_s 0.22 pc_pdiff_s 0.22 ndiff_nwell_s 0.31 nwell_dev_e 0.31
            pc_draw 0.16 pc_poly_w 0.30 pc_poly_h 0.30 pc_local_w 0.26 pc_local_h 0.16 local_w 0.16
            ct1_draw 0.20 ct1_m1_w 0.29 ct1_m1_h 0.29 ct1_local_w 0.45 ct1_local_h 0.22
            ct1_local_min 0.22 ct1_local_min_h 0.30 m1_area 0.144 qb_via_dy 0.12 bl_via_dy 0.135
            ct2_draw 0.20 ct2_m1_w 0.29 ct2_m1_h 0.29 ct2_m2_w 0.29 ct2_m2_h 0.29 bl_w 0.29
            rail_h 0.26 tap_w 0.44 tap_s 0.30 tapc_draw 0.16 tapc_local_w 0.16 tapc_local_h 0.26 pin 0.16
            local_s 0.18 local_area 0.09 impl_e 0.03 npc_e 0 ptap_nwell_s 0.24
        }
    }
}

# Supply rejection (Lab 5). The supply rail is drawn in Metal1, the standard-cell row
# rail; its sheet resistance is the kit's typical parasitic technology file
# (libs.tech/parasitics/itf/sg13g2_typ.itf: "CONDUCTOR Metal1 ... RPSQ=0.110").
# The aggressor is a kit standard cell, instantiated from stdcell_spice (pins in the
# cell's order, each named by its role). The decap is design/ihp-sg13g2/xschem/decap.sch:
# sg13_lv_nmos MOS capacitors (gate on vdd, channel on vss); its capacitance and
# gate leakage are measured by the Lab 5 rail bench.
::kit::extend ihp-sg13g2 {
    rail_metal   {layer Metal1 rsheet_ohm 0.110 source "libs.tech/parasitics/itf/sg13g2_typ.itf: CONDUCTOR Metal1 RPSQ=0.110 (Ohm/sq)"}
    stdcell_aggressor {cell sg13g2_inv_4 pins {Y out A in VDD vdd VSS vss}}
    decap        {cell decap device sg13_lv_nmos w_um 5 l_um 2 mult 24 area_um2 240 cox_fF_um2 ""}
}
