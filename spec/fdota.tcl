# fdota design choices
#
# Each statement is a key, its values and a reason. nunsize plan reads the
# limits and corners from the limits file and sizes everything else from here.

limits signoff/fdota.limits.toml {The rows and corners are the specification's own.}
load 2e-12 {The statement of work loads each output with 2 pF.}
ibias 10e-6 {Every testbench drives 10 uA into ibias.}
margin 0.15 {Aimed for on every binding row at its worst corner after extraction.}

# Extraction, from the sign-off run of commit 069ea85 (rc extraction, wiring capacitance of each net to nets that stay still)
wiring first_stage 72e-15 {Wiring on each first-stage output in the sign-off run of 069ea85.}
wiring output 190e-15 {Wiring on each output in the sign-off run of 069ea85.}
wiring tail 254e-15 {Wiring on the tail, vbnc and rb2, which move with the tail, in the sign-off run of 069ea85.}
wiring cascode 16e-15 {Wiring on each cascode node in the sign-off run of 069ea85.}
wiring mirror 113e-15 {Wiring on vcmfb, the CMFB mirror node, in the sign-off run of 069ea85.}
loss slew 0.17 {V/us that the sign-off run of 04d943c fell short of the slew relation at the worst slew corner, fs_2v97_m40_rchigh (12.53 against 12.70).}
loss cmfb_pm 10 {Degrees of CMFB phase margin lost to extraction, scratch cmloop bench of the design review (DR19).}
loss gbw 0.46 {MHz that the sign-off run of 069ea85 fell short of the plan at the worst gbw corner, ss_2v97_125 (26.50 against 26.96).}
loss dc_gain 0.44 {dB that the sign-off run of 069ea85 fell short of the plan at the worst dc_gain corner, fs_2v97_125_rclow (101.88 against 102.32).}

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
cc {min 1.0e-12 max 2.6e-12 step 0.5} {MIM Cc range, square plates on a 0.5 um grid of the side, more than one plate above about 1.8 pF.}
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
