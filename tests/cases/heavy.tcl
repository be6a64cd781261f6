# heavy design choices
#
# Each statement is a key, its values and a reason. nunsize plan reads the
# limits and corners from the limits file and sizes everything else from here.

limits tests/cases/heavy.limits.toml {fdota's corners and rows, with gbw at least 10 MHz and slew at least 5 V/us for the heavier load.}
load 5e-12 {A heavier load of 5 pF on each output.}
ibias 10e-6 {Every testbench drives 10 uA into ibias.}
margin 0.15 {Aimed for on every binding row at its worst corner after extraction.}

# Extraction of fdota's layout, from its sign-off run of commit 069ea85. This spec has
# no layout of its own, so every wiring and loss statement is fdota's.
wiring first_stage 72e-15 {fdota's wiring on each first-stage output (sign-off run of 069ea85), kept because this spec has no layout of its own.}
wiring output 190e-15 {fdota's wiring on each output (sign-off run of 069ea85), kept because this spec has no layout of its own.}
wiring tail 254e-15 {fdota's wiring on the tail, vbnc and rb2 (sign-off run of 069ea85), kept because this spec has no layout of its own.}
wiring cascode 16e-15 {fdota's wiring on each cascode node (sign-off run of 069ea85), kept because this spec has no layout of its own.}
wiring mirror 113e-15 {fdota's wiring on vcmfb (sign-off run of 069ea85), kept because this spec has no layout of its own.}
loss slew 0.17 {fdota's slew loss to extraction beyond the relation (sign-off run of 04d943c, 12.53 against 12.70 V/us at fs_2v97_m40_rchigh), kept because this spec has no layout of its own.}
loss cmfb_pm 10 {fdota's CMFB phase margin loss to extraction (DR19), kept because this spec has no layout of its own.}
loss gbw 0.46 {fdota's GBW loss to extraction (sign-off run of 069ea85 at ss_2v97_125), kept because this spec has no layout of its own.}
loss dc_gain 0.44 {fdota's dc_gain loss to extraction (sign-off run of 069ea85 at fs_2v97_125_rclow), kept because this spec has no layout of its own.}

# Current mirrors
mirror nfet {device MB1 width 5 L 1 fingers 2} {The unit finger of every nfet source. L 1 keeps the sinks and the tail at their current at 3.63 V (DR10).}
mirror pfet {device MB3 width 4 L 2 fingers 4} {The unit finger of every pfet source, long for output resistance of the loads.}
copies {MB2 2 MB5 2 ME0 2 MB6 2 MX 3 ME2A 4} {Fixed bias branches in unit fingers: 10 uA each, 5 uA for the cascode bias, 7.5 uA for the start-up threshold.}

# Common-mode loop
cmfb {gain 2 share 0.5 margin 0.3} {M8 copies ME2A twice. At balance ME1A takes half of ME0. Both ends of the CMFB range keep 30 % of their current at every corner (DR17).}

# Signal path
pair {L 1 nf 8 step 0.5 gmid {10 22}} {The offset_sigma row sets the area of the pair (DR18). At L 0.5 um the gm/ID range caps its width short of that area, at L 1 um it is reached.}
cascode nfet {L 1 gmid 14 nf 4 bias_nf 2} {M3 and its bias copy MB7 at one current density, so VDS of the pair equals the drop on RB2.}
cascode pfet {L 1 gmid 12 nf 4 bias_nf 2} {M5 with MB4 and MB3C at one current density, so VSD of the loads equals the drop on RB1.}
stage2 {L 0.5 gmid {7 10} nf 4} {Short second-stage pfet for a high p2, its gm/ID searched over this range. Its sink uses the nfet unit finger.}
bias {vds_pair 0.3 vsd_load 0.4} {Drops on RB2 and RB1: saturation margin for the pair and the loads at the slow cold corners.}

# Compensation and sense
cc {min 1.0e-12 max 6.0e-12 step 0.5} {MIM Cc range, square plates on a 0.5 um grid of the side. The 5 pF load lowers p2, so Cc may need more than one 30 um plate (about 1.8 pF each).}
rz {ratio 1.7 least 1.3} {Rz is 1.7/gm2 at its worst corner, and never below 1.3/gm2 (DR4).}
sense {ratio 10 capacitor {W 7 L 7}} {Each sense resistor at least ten times the second-stage output resistance. Its bypass MIM puts the sense zero near 1.6 MHz.}

# Testbench of the slew row
step {feedback 30e3 drive 2} {tb_step: gain -1 with 30 kohm resistors, a 2 V differential step.}

# Devices that no relation sets
size ME1A {W 20 L 1 nf 2} {CMFB pair, gm about 90 uS at 5 uA.}
size ME1B {W 20 L 1 nf 2} {Matches ME1A.}
size MCN {W 2 L 1 nf 1} {Clamp, off within a threshold of vcm.}
size MCP {W 2 L 1 nf 1} {Clamp, off within a threshold of vcm.}
size MSA {W 4 L 1 nf 1} {Start-up pull-up, on only while ve2 falls.}
size MSB {W 4 L 1 nf 1} {Matches MSA.}
