# Lab 7 6T SRAM bitcell on sky130A (Magic Tcl): the kit-neutral floorplan of
# design/common/mag/sram6t_floorplan.tcl drawn with this kit's generators, layers and
# rule values (kits/sky130A.tcl, item sram_layout). labs/lab7/layout.tcl sources this file
# inside batch Magic after setting ::sram::K and ::sram::sizes, then calls sram::build,
# which draws sram6t_cell (the bitcell), sram6t_tap (its strap) and sram6t (the block).
source [file join [file dirname [file normalize [info script]]] .. .. common mag sram6t_floorplan.tcl]
