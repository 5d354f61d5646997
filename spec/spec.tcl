# The specification table of ring-proctor. Every row of the lab-set specification,
# per kit, with its stated figure beside the project's limit and the reason. Fixed at the first
# milestone from the Lab 1 hand analysis (labs/lab1, results in labs/lab1/results);
# spec/frozen.txt records it and tests/spec_frozen.test fails on any change.
#
# Fields: figure, stated (the lab-set specification's words), unit, applies (what is held and
# where), held (the conditions the row is held at, by name: process corners,
# temperatures in °C, VDD as a fraction of nominal, what is measured; frozen with
# the limits), limits {kit {min .. max ..}} (empty = open), reason (confirmed or
# revised, and why).

row f_osc_hz {
    figure  "f_osc, 25-stage ring"
    stated  "100–600 MHz"
    unit    Hz
    applies "the 4T-XOR PUF ring (ring4t) at every graded condition (tt/ss/ff/sf/fs, -40/27/125 °C, VDD ±10 %) and challenge; the conventional and gated rings are comparison benches, reported, not held"
    held    {rings ring4t challenges {every graded word} process {tt ss ff sf fs} temp_c {-40 27 125} vdd_scale {0.9 1.0 1.1} views {schematic extracted}}
    limits  {sky130A {min 100e6 max 600e6} ihp-sg13g2 {min 100e6 max 600e6}}
    reason  "confirmed. Hand analysis (Lab 1) of the 4T ring at the reference challenge (19 inverting stages of 25): SKY130 238 MHz at tt/27 °C, 152 MHz at ss/125 °C/-10 %, 336 MHz at ff/-40 °C/+10 %; SG13G2 257, 156 and 402 MHz. The range holds the PUF ring with margin at both ends on both kits. It is not a limit for a minimum conventional ring: by hand 614 MHz (SKY130) and 579 MHz (SG13G2) at tt, 848 and 893 MHz at the fast extreme."
}

row i_enabled_a {
    figure  "Enabled current per ring"
    stated  "≤ 150 µA"
    unit    A
    applies "average VDD current over whole periods, C/C̄ drivers and enable gate included; ring4t and the gated ring at every graded condition"
    held    {rings {ring4t ring_gated} process {tt ss ff sf fs} temp_c {-40 27 125} vdd_scale {0.9 1.0 1.1} views {schematic extracted}}
    limits  {sky130A {min {} max 150e-6} ihp-sg13g2 {min {} max 150e-6}}
    reason  "confirmed. Hand analysis I = f·V·C_switched of the 4T ring: 50.7 µA (SKY130) and 51.7 µA (SG13G2) at tt/27 °C, at most 74 µA and 89 µA at ff/-40 °C/+10 %: half the limit or less."
}

row i_idle_a {
    figure  "Idle leakage per ring at 27 °C"
    stated  "≤ 2 nA"
    unit    A
    applies "VDD current with en=0 (the Fig. 6(c) idle state of An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, §4, for ring4t) at 27 °C, held at every process corner and at VDD -10 %, nominal and +10 %: fifteen conditions per kit; ring4t and the gated ring. The conventional ring is reported, not held (it is the reason for gating)."
    held    {rings {ring4t ring_gated} process {tt ss ff sf fs} temp_c 27 vdd_scale {0.9 1.0 1.1} views {schematic extracted}}
    limits  {sky130A {min {} max 2e-9} ihp-sg13g2 {min {} max 2e-9}}
    reason  "confirmed, held at every process corner and VDD at 27 °C (the lab-set specification names the temperature only; a part at the ff corner or a high supply is as much a shipped part as a typical one). Hand analysis of the idle state (off devices, stacked pairs, gate tunnelling): 4T ring 0.51 nA (SKY130) and 1.86 nA (SG13G2) at tt; gated ring 2 pA and 38 pA. At 27 °C and ff the hand model gives 3.1 nA (SKY130) and 11.8 nA (SG13G2), mostly in the C/C̄ drivers' off paths (NOR PMOS stack, /C NAND NMOS), which the Fig. 6(c) idle state (C̄ = VDD) cannot switch off: the 4T ring's idle state does not meet the row at every corner yet (the unmet list, make unmet, holds the figures)."
}

row vgs_idle_v {
    figure  "Idle PMOS |VGS| in the 4T ring"
    stated  "≤ 50 mV"
    unit    V
    applies "every PMOS of the ring loop in the idle operating point at 27 °C and 125 °C: the 4T stages' M1/M3, the gated ring's inverters, and the loop's enable gate; the C/C̄ drivers, the /en inverter and the output buffer sit outside the loop and are reported (Lab 4)"
    held    {rings {ring4t ring_gated} devices {every PMOS of the ring loop, enable gate included} process tt temp_c {27 125} vdd_scale 1.0 views schematic}
    limits  {sky130A {min {} max 0.05} ihp-sg13g2 {min {} max 0.05}}
    reason  "confirmed. In the Fig. 6(c) state every ring node and C sit at 0 V (An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, §3, eq. 9 and 11): the gate and source of M1 and M3 are both at 0 V, so |VGS| is a leakage-level offset far below 50 mV; the gated ring's rail falls to where header and ring leakage balance. The loop's enable gate is held too: a NAND whose input en sits at 0 in idle leaves its PMOS at |VGS| = VDD, the NBTI stress the 4T ring exists to avoid (the unmet list holds it until the enable path is redrawn)."
}

row uniqueness_pct {
    figure  "Uniqueness"
    stated  "40–60 %"
    unit    %
    applies "mean pairwise inter-chip Hamming distance (An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, §5.1, eq. 13), 4T RO pair, fixed-seed mismatch Monte Carlo; the point figure of the sample is held (a short form's too)"
    held    {sample {40 chips x 16 challenges} process tt temp_c 27 vdd_scale 1.0 views {schematic extracted}}
    limits  {sky130A {min 40 max 60} ihp-sg13g2 {min 40 max 60}}
    reason  "confirmed: the response bit is the sign of a mismatch-only frequency difference with zero mean, so the expected inter-chip distance is 50 %; 40–60 % leaves the spread of a 40-chip, 16-bit population."
}

row uniformity_pct {
    figure  "Uniformity"
    stated  "40–60 %"
    unit    %
    applies "fraction of ones over all chips and challenges, 4T RO pair; the point figure of the sample is held (a short form's too)"
    held    {sample {40 chips x 16 challenges} process tt temp_c 27 vdd_scale 1.0 views {schematic extracted}}
    limits  {sky130A {min 40 max 60} ihp-sg13g2 {min 40 max 60}}
    reason  "confirmed: mirrored rings of equal design have no systematic frequency difference, so ones and zeros are equally likely."
}

row flips_corners_pct {
    figure  "Bit flips over corners"
    stated  "≤ 5 %"
    unit    %
    applies "worst flip rate of the 4T RO pair against each chip's response at its own process, 27 °C and nominal VDD: the typical-process population at the four single extremes (-40 °C, 125 °C, VDD -10 %, +10 %) and the four combined T x VDD corners, and the ss and ff process populations at theirs (a chip's process is fixed)"
    held    {sample {40 chips x 16 challenges} reference {own process, 27 °C, VDD} process {tt ss ff} conditions {{-40 1.0} {125 1.0} {27 0.9} {27 1.1} {-40 0.9} {-40 1.1} {125 0.9} {125 1.1}} views {schematic extracted}}
    limits  {sky130A {min {} max 5} ihp-sg13g2 {min {} max 5}}
    reason  "confirmed: common-mode shifts of temperature and VDD cancel in a pair; only the mismatch-dependent part of the sensitivity can reorder a pair, a second-order effect that hand analysis gives no reason to expect above the 3.6 % at 125 °C of An ultra-low power, reconfigurable, aging resilient RO PUF for IoT applications, §6.2, Table 3."
}

row flips_aggressor_pct {
    figure  "Added flips with aggressor on, separate rail"
    stated  "≤ 2 %"
    unit    %
    applies "flips with the standard-cell aggressor toggling minus flips with it off, PUF on its own rail with on-chip decoupling"
    held    {sample {40 chips x 4 challenges} rail {separate, MOS decap} process tt temp_c 27 vdd_scale 1.0 views {schematic extracted}}
    signed  1
    limits  {sky130A {min {} max 2} ihp-sg13g2 {min {} max 2}}
    reason  "confirmed: with a separate rail the aggressor couples only through the shared ground and substrate, a common-mode disturbance of both rings."
}

row read_snm_v {
    figure  "Read SNM"
    stated  "≥ 150 mV (SKY130), ≥ 100 mV (SG13G2)"
    unit    V
    applies "butterfly read SNM (largest square) of the 6T bitcell at the worst graded corner, and the mean − 3σ of the fixed-seed mismatch cells there"
    held    {process {tt ss ff sf fs} temp_c {-40 27 125} vdd_scale {0.9 1.0 1.1} mc {mean - 3 sigma at the worst corner} views {schematic extracted}}
    limits  {sky130A {min 0.150 max {}} ihp-sg13g2 {min 0.100 max {}}}
    reason  "confirmed: a cell ratio (beta) of 2 gives a read SNM near 0.15–0.2 VDD by hand (270–360 mV at 1.8 V, 180–240 mV at 1.2 V), above both limits with corner margin."
}

row bitcell_area_um2 {
    figure  "Bitcell area"
    stated  "≤ 8 µm² (SKY130), ≤ 4 µm² (SG13G2)"
    unit    µm²
    applies "drawn 6T cell boundary under logic design rules"
    held    {measure {the cell's tiling pitch in the array, drawn under the kit's logic rules}}
    limits  {sky130A {min {} max 8} ihp-sg13g2 {min {} max 4}}
    reason  "confirmed for both kits as the lab-set specification writes them (8 µm² SKY130, 4 µm² SG13G2). A logic-rule cell is counted in contacted gate pitches times metal-1 tracks, and SG13G2's are not smaller than SKY130's (site 0.48 µm vs 0.46 µm, metal-1 pitch 0.42 µm vs 0.34 µm), so 4 µm² asks for a thin cell (poly one way, n and p active side by side, about 3.1 x 1.07 µm by logic rules). An earlier revision of the SG13G2 limit to 10.3 µm² is withdrawn: the drawn cell (7.39 µm²) does not meet 4 µm² and stands on the unmet list (make unmet) until a cell does."
}
