# Lab 7 planted faults: defective bitcells and rows handed to the Lab 7 grader.
#
# The lab-set specification's fault: the 6T pull-down shrunk to a beta ratio of 1. The reference
# cell has beta = (W/L)PD / (W/L)PG = 2 on both kits (PD 0.84 um over PG 0.42 um on
# SKY130, 0.30 um over 0.15 um on SG13G2, one L), so halving the width of the
# pull-down M2 gives beta = 1 exactly on the q side. The read SNM row must fail
# (the mismatch population at the worst corner falls below the limit).
# The power-up study and the layout are not needed to catch it and are skipped, and
# so are the benches the row is not computed from (PARTS=snm: the Monte Carlo at tt,
# the write-trip population and the pattern test); the cell at every corner, which
# names the worst corner, and the Monte Carlo there run as in the short form.
fault::declare lab7_beta1 {
    lab    lab7
    what   "6T pull-down M2 shrunk to beta = 1 (W x 0.5)"
    args   {ENTROPY=0 LAYOUT=0 PARTS=snm}
    design {cell sram6t edit {resize M2 0.5}}
    expect {row read_snm_v}
}

# Array faults: defects of one cell of the row (design/common/xschem/sram_row8), so
# column 3 of all eight rows carries it; the cell and its layout stay the
# reference, so only the 8x8 pattern test can see them, in both views (the
# extracted cell is placed in the same faulty rows). PARTS=pattern runs just that
# test. A defect is drawn as resistors wired into the row: a bridge of the storage
# node q to a rail (stuck-at), or an open ground contact whose node floats.
namespace eval lab7_faults {
    # a storage node bridged to a rail holds it whatever is written: 10 ohm is a
    # hard short against a minimum pull-up or pull-down (tens of kilo-ohms on)
    variable r_short 10
    # an open ground contact leaves the cell's ground node floating, held only by
    # leakage: the bit lines' leakage through the pass gates lifts it, the
    # substrate's pulls it down; modelled as 50 Mohm to vdd and 100 Mohm to vss, so
    # it rests near 2/3 VDD. The cell still writes and holds (its ground carries
    # no current but leakage and a read's), but a read can draw only the charge
    # that lifts the node the rest of the way: under a tenth of VDD on the bit line
    variable r_float_vdd 5e7
    variable r_float_vss 1e8
    # each view of the pattern test must fail: the schematic array and the array
    # of the extracted cell
    variable caught_by {all {{what "8x8 pattern test (schematic)"} {what "8x8 pattern test (extracted cell)"}}}
}

# The xschem text of a resistor between nets a and b, drawn below the row at x with
# wires to a label at each end.
proc lab7_faults::resistor {name r a b {x 0}} {
    format "C {res.sym} %d 200 0 0 {name=%s value=%s m=1}\nN %d 170 %d 140 {lab=%s}\nC {lab_pin.sym} %d 140 0 0 {name=l%sa lab=%s}\nN %d 230 %d 260 {lab=%s}\nC {lab_pin.sym} %d 260 0 0 {name=l%sb lab=%s}\n" \
        $x $name $r $x $x $a $x $name $a $x $x $b $x $name $b
}

# A faulty copy of the row: the defect's text added after the header line, and
# further {OLD NEW} replacements.
proc lab7_faults::row_edit {defect args} {
    dict create cell sram_row8 edit [list subst [list "E {}\n" "E {}\n$defect" {*}$args]]
}

# (Built with dict create: the edit's text is computed.)
foreach {bit rail} {0 vss 1 vdd} {
    fault::declare lab7_stuck$bit [dict create \
        lab    lab7 \
        what   "stuck-at-$bit column: cell 3 of the row has its storage node q bridged to $rail (10 ohm)" \
        args   {ENTROPY=0 PARTS=pattern} \
        design [lab7_faults::row_edit [lab7_faults::resistor Rq $lab7_faults::r_short {q[3]} $rail]] \
        expect $lab7_faults::caught_by]
}

fault::declare lab7_weak_read [dict create \
    lab    lab7 \
    what   "faint column: cell 3 of the row has its ground contact open (the node floats, 50 Mohm to vdd, 100 Mohm to vss): it is written and holds, and reads back the right value under the sense margin" \
    args   {ENTROPY=0 PARTS=pattern} \
    design [lab7_faults::row_edit \
        "[lab7_faults::resistor Rup $lab7_faults::r_float_vdd vss_c3 vdd 0][lab7_faults::resistor Rdn $lab7_faults::r_float_vss vss_c3 vss 200]" \
        "{name=l7 lab=vss}" "{name=l7 lab=vss,vss,vss,vss,vss_c3,vss,vss,vss}"] \
    expect $lab7_faults::caught_by]
