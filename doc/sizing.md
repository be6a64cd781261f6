# Sizing of fdota

Every size of fdota is chosen by `nunsize plan` from the spec file `spec/fdota.tcl`, the limits file and the device tables of `nunsize char`, and written into `xschem/fdota.sch` by `nunsize emit`. This note describes how the plan sizes the block, so that you can follow a size back to the relation and the choice that set it. The relations are those of the two-stage fully differential amplifier reference (Two-stage fully differential high-gain amplifier: a design reference, section 2.1), with the corrections of the design review (Design review of fdota, findings DR1, DR4, DR6, DR9, DR10, DR17 and DR18).

Every figure in this note names the run that made it. The plan's figures come from `make plan` in the CI run of commit 2232c08 (the sizes and `build/plan/fdota.expect` that `make test` wrote there), and the sign-off figures from `signoff run` in the same CI run, on the rc-extracted netlist of the layout at all 85 corners.

## Topology

| Part | Devices | Job |
|---|---|---|
| Bias | MB1 to MB7, MB3C, RB1, RB2 | every bias voltage from the 10 uA at `ibias` |
| First stage | M0, M1A/B, M3A/B, M5A/B, M7A/B, M8A/B | telescopic cascode with NMOS input |
| Second stage | M9A/B, M11A/B | PMOS common source with NMOS sink |
| Compensation | RZA/B, CCA/B | Rz in series with Cc from each first-stage output to the output of the same side |
| Common-mode sense | RSA/B, CSA/B | res_xhigh_po from each output to `cmsense`, each bypassed by a MIM |
| CMFB amplifier | ME0, ME1A/B, ME2A, MX | compares `cmin` with `vcm` and drives M8A/B, a part of the first-stage load |
| Start-up | MSA/B, MX | pull the outputs up while the sensed common mode is far below `vcm` |
| Sense clamps | MCN, MCP | hold `cmsense` within a threshold voltage of `vcm` |

All devices are thick-oxide (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`). Every nfet body is on vss and every pfet body on vdd. The start-up branch, the clamps and the sense network work as described in the architecture of the block. Their sizes are choices of the spec file, because no relation sets them.

## The operating point at each corner

The plan evaluates the block at every corner of the limits file. A corner's process and temperature select the table and its temperature, its supply sets the bias, and its passive extremes select the resistor and MIM values. The plan measures those with a small ngspice deck of its own at each passive extreme and temperature (res_high_po, res_xhigh_po and cap_mim_m3_1 at two sizes each), so that every passive value is the kit's.

Each device is looked up by its current density, `nunsize::table::at_current`, at the bias below.

| Node or current | Value |
|---|---|
| input and output common mode | vdd/2 |
| unit current of an nfet source | 10 uA over the two fingers of MB1 |
| copy of MB1 | I(MB1) W/W(MB1) (1 + VDS/VA)/(1 + VGS(MB1)/VA), VA = (gm/gds)/(gm/ID) of MB1 |
| PMOS reference MB3 | the current of MB2 |
| tail node | vcm - VGS(M1), solved with the body effect of M1 |
| VDS of the pair | I(MB6) R(RB2) |
| VSD of the loads M7, M8 | I(MB5) R(RB1) |
| first-stage output | vdd - VSG(M9) |
| current of M8 | half the pair current less the current of M7 |

## Relations

**Slew rate (DR1).** With the pair fully steered each Cc carries half the tail, so each output slews at Itail/(2 (Cc + Cgd2)). The tail fingers are the fewest that give the slew aim (10 V/us with the 15 % margin of the spec) plus the extraction loss of the spec (1.6 V/us) at the high-capacitance corners.

**GBW and phase margin (DR4, DR9).** The loop gain of the half circuit is computed from its nodal equations at each frequency: gm1 into the first-stage output (R1, C1), Rz in series with Cc and Cgd of M9 across the second stage, gm2 into the output (R2, C2), and the pole of the cascode node below M3. C1 holds the gate of M9, the drains of M3 and M5 and the first-stage wiring of the spec. C2 holds the load, the drains of M9 and M11, the sense capacitor, the output wiring of the spec and the gate of M1, which the output drives in the feedback-factor-1 loop. Every capacitance comes from the tables. The 0 dB crossing and the phase there are found on the computed curve, not from gm1/(2 pi Cc). The unit test plan-8.1 holds this curve against an ngspice AC run of the same half circuit.

**Rz (DR4).** Rz is the shortest res_high_po that gives 1.7/gm2 at every corner, so the zero stays in the left half-plane where 1/gm2 rises and Rz falls.

**Gain (DR6).** The first stage gives gm1 R1, with R1 the parallel of (gm3 + gmb3) ro3 ro1 and (gm5 + gmb5) ro5 (ro7 || ro8). The second stage gives gm2 R2, with R2 the parallel of ro9, ro11 and the sense resistor. The sense resistor is the shortest res_xhigh_po that is ten times ro9 || ro11 at every corner.

**Supply current (DR10).** The supply current is the sum of every branch with the early voltage of each copy, at every corner. The tail and the sinks take the nfet unit finger at L = 1 um.

**Common-mode split (DR17).** M7 takes the fingers that leave M8 with the CMFB's share at typical: ME1A at half of ME0, which gives no static common-mode error. At every corner the plan holds the split that the currents give, and requires ME1A to stay 30 % of the CMFB range away from both ends: the start-up threshold, where ME1B would carry more than MX, and the whole of ME0. The static error that the split leaves is printed as 2 (I(ME1A) - I(ME0)/2)/gm(ME1).

**Offset (DR18).** The offset sigma of the pair and its loads is sqrt(2 An^2/(W1 L1) + 2 (Ap gm7/gm1)^2/(W7 L7) + 2 (Ap gm8/gm1)^2/(W8 L8)), with the threshold mismatch constants of the kit (An = 8.2 mV um, Ap = 12 mV um). The pair takes the area that meets the offset aim (2 mV with the margin of the spec), as long as its gm/ID at typical stays within the spec's range.

**Current densities.** The cascodes M3 and M5 take the gm/ID of the spec at typical. MB7 takes the density of M3, so that VDS of the pair equals the drop on RB2, and MB4 and MB3C take the density of M5, so that VSD of the loads equals the drop on RB1. M9 takes the gm/ID of the spec at the sink current. RB1 and RB2 give the drops of the spec at typical.

**Extraction.** The spec carries the wiring capacitance of the first-stage outputs (67.7 fF) and the outputs (158 fF) from the sign-off run of commit 58e746d, and takes off what the sign-off run of commit fab431c lost against the plan beyond that wiring at the worst corner of each row: 2.6 deg of phase margin, 1.5 MHz of GBW and 0.5 dB of gain. The slew rate loses the 1.2 to 1.6 V/us that the scratch step bench of the design review measured (finding DR19), taken at 1.6 V/us. Every predicted figure below is after these losses.

**Saturation.** VDS - VDSAT of M0, M1, M3, M5, M7, M9 and M11 is printed at every corner, and a plan with a device in triode fails.

## The search

The plan tries every square Cc plate on a 0.5 um grid of the side within the spec's range, up to the 30 um that Magic's device generator draws. For each, the tail comes from the slew relation, and the sink grows until the phase margin and GBW aims are met. Candidates are judged on the typical corner and the three worst corners of each row, and the one chosen is then evaluated at all 85 corners. A corner that misses an aim there joins the screening set, and the search runs again. Of the candidates that meet every aim the plan takes the one with the least supply current. A plan that misses a limit fails and names the row, its best figure and its corner.

## Sizes

The plan of commit 2232c08 gives these sizes, with each device's current at the typical corner (tt, 3.3 V, 27 C) as the plan computes it. The currents of MCN, MCP, MSA and MSB are zero in normal operation.

| Device | W (um) | L (um) | nf | Current at typical (uA) |
|---|---|---|---|---|
| MB1 | 10 | 1 | 2 | 10.00 |
| MB2 | 10 | 1 | 2 | 10.35 |
| MB5 | 10 | 1 | 2 | 10.32 |
| ME0 | 10 | 1 | 2 | 9.92 |
| M0 | 60 | 1 | 12 | 59.41 |
| M11A | 85 | 1 | 17 | 87.01 |
| M11B | 85 | 1 | 17 | 87.01 |
| MB7 | 6 | 1 | 2 | 5.17 |
| M1A | 64 | 1 | 8 | 27.12 |
| M1B | 64 | 1 | 8 | 27.12 |
| M3A | 32 | 1 | 4 | 27.12 |
| M3B | 32 | 1 | 4 | 27.12 |
| ME1A | 20 | 1 | 2 | 4.85 |
| ME1B | 20 | 1 | 2 | 5.07 |
| MCN | 2 | 1 | 1 | 0.00 |
| MB3 | 16 | 2 | 4 | 10.35 |
| MB6 | 8 | 2 | 2 | 5.17 |
| MX | 12 | 2 | 3 | 5.07 |
| ME2A | 16 | 2 | 4 | 4.85 |
| M7A | 28 | 2 | 7 | 18.11 |
| M7B | 28 | 2 | 7 | 18.11 |
| M8A | 32 | 2 | 8 | 9.01 |
| M8B | 32 | 2 | 8 | 9.01 |
| MB4 | 19 | 1 | 2 | 10.32 |
| MB3C | 19 | 1 | 2 | 10.35 |
| M5A | 54 | 1 | 4 | 27.12 |
| M5B | 54 | 1 | 4 | 27.12 |
| M9A | 32 | 0.5 | 4 | 87.01 |
| M9B | 32 | 0.5 | 4 | 87.01 |
| MCP | 2 | 1 | 1 | 0.00 |
| MSA | 4 | 1 | 1 | 0.00 |
| MSB | 4 | 1 | 1 | 0.00 |

| Device | W (um) | L (um) | Value at typical |
|---|---|---|---|
| RB1 | | 39 | 39.77 kohm |
| RB2 | | 59.5 | 60.16 kohm |
| RZA | | 12.5 | 3.157 kohm |
| RZB | | 12.5 | 3.157 kohm |
| RSA | | 88.5 | 652.6 kohm |
| RSB | | 88.5 | 652.6 kohm |
| CCA | 30 | 30 | 1.818 pF |
| CCB | 30 | 30 | 1.818 pF |
| CSA | 7 | 7 | 0.1022 pF |
| CSB | 7 | 7 | 0.1022 pF |

Against the hand sizes of the first layout, the plan moves the second stage from 110 to 85 uA a side, the tail from 50 to 60 uA, Cc from 27 um to 30 um a side and the pair from 40 um x 0.5 um to 64 um x 1 um, and it sets MB4, MB3C and MB7 by current density. The signed-off supply current at its worst corner falls from 312.6 uA (the sign-off run of commit 58e746d) to 272.1 uA.

## A hand calculation at typical

The pair carries 27.12 uA a side in 64 um at L = 1 um, so its current density is 0.4238 A/m. At the bias of the typical corner (VDS 0.31 V, VSB 0.6 V) the table gives that density at gm/ID = 16.64 /V:

    bin/nunsize lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds 0.31 -vsb 0.6 -gmid 16.65

prints id_w = 0.4228 A/m, and gm/ID 16.6 gives 0.4285 A/m. So gm1 = 16.64 /V x 27.12 uA = 451.3 uS, against 451.4 uS in the plan's print, and gm1/(2 pi Cc) with Cc = 1.818 pF is 39.5 MHz. The plan's 0 dB crossing at typical is 37.58 MHz before the 1.5 MHz loss of the spec (0.95 of the formula, because p2 at 41.6 MHz and the zero of Rz shape the crossing), and 36.08 MHz after it. The sign-off run measured 35.78 MHz at tt_3v30_27.


## Predictions against sign-off

The plan's figures and the sign-off figures of the CI run of commit 2232c08, at typical and at each row's worst corner. The last column gives the plan's figure at the corner where sign-off found the worst.

| Row | Limit | Plan, typical | Plan, worst | Signed off, typical | Signed off, worst | Plan at that corner |
|---|---|---|---|---|---|---|
| supply_current | at most 400 uA | 274 | 278.8 (sf_3v63_125_rchigh) | 268.5 | 272.1 (sf_3v63_125_rclow) | 278.8 |
| dc_gain | at least 80 dB | 112.6 | 101.7 (ff_2v97_125_rclow) | 113.4 | 102.3 (fs_2v97_125_rclow) | 101.9 |
| gbw | at least 20 MHz | 36.08 | 25.29 (ss_2v97_125_rchigh) | 35.78 | 25.46 (ss_2v97_125_rchigh) | 25.29 |
| pm | at least 55 deg | 77.53 | 63.73 (ss_2v97_125_rclow) | 77.14 | 63.8 (ss_2v97_125_rclow) | 63.73 |

Over all 85 corners the signed-off figure lies within these distances of the plan's: dc_gain from 1.2 dB below to 3.2 dB above, GBW from 4.2 % below to 1.4 % above, phase margin from 2.2 deg below to 0.5 deg above, and the supply current 4.5 to 6.9 uA below (the plan is pessimistic there). At the worst corner of each row the two are within 0.6 dB, 0.7 %, 0.1 deg and 6.7 uA. These agreements include the losses that the spec takes from the sign-off run of commit fab431c, whose sizes differ from these in the second stage, Rz and the sense resistors.

The plan predicts 11.52 V/us at fs_2v97_m40_rchigh after the 1.6 V/us loss. The step testbench measured 9.99 V/us there in the CI run of commit d722f85, the one corner of 85 below the 10 V/us limit (the row stays open in `signoff/pending`). The relation reads high, because about 5 uA of M0's current comes from the bias branch of MB6, MB7 and RB2 and never reaches the pair, and because the tail node's capacitance supplies part of M0's current while an output rises, so the rising edges are 13 to 18 % slower than the falling ones. On the schematic at tt the relation gives 16.23 V/us against 12.22 V/us measured on the rising edge and 14.11 V/us on the falling one (tests/step.test). The plan's slew relation has not been corrected yet.

The static output common-mode error (the cm_error_mv figure of the dc testbench, which is not a row) lies between -19.04 and -10.05 mV over the 85 corners of the same run, against -15.3 to -7.6 mV for the hand sizes in the design review. The plan predicts -2.4 mV at typical on the schematic, where the hand sizes gave +0.9 mV, because the nearest whole number of M7 fingers leaves M8 about 1 uA short of the CMFB's share. The rest of the error comes from the layout (finding DR19), whose repair is a separate issue. The cm_step and startup rows (20 mV) are not measured yet.


## Predictions for the hand sizes

`nunsize plan spec/fdota.tcl -sizes tests/cases/plan_hand.spice` predicts the hand sizes of the first layout with the same spec, so with the same extraction losses. Their own sign-off (the run of commit 58e746d, 63.39 deg) lost less phase margin against the plan than the planned sizes did, so the hand column reads about 2 deg of phase margin low.

| Row | Limit | Hand sizes, worst | Planned sizes, worst |
|---|---|---|---|
| supply_current | at most 400 uA | 321.2 uA (sf_3v63_125_rchigh) | 278.8 uA (sf_3v63_125_rchigh) |
| dc_gain | at least 80 dB | 97.71 dB (ff_2v97_125_rclow) | 101.7 dB (ff_2v97_125_rclow) |
| gbw | at least 20 MHz | 26.28 MHz (ss_2v97_125_rchigh) | 25.29 MHz (ss_2v97_125_rchigh) |
| pm | at least 55 deg | 61.16 deg (ss_2v97_125_rclow) | 63.73 deg (ss_2v97_125_rclow) |
| slew | at least 10 V/us | 11.60 V/us (fs_2v97_m40_rchigh) | 11.52 V/us (fs_2v97_m40_rchigh) |
| dc_gain_stretch | at least 90 dB | 97.71 dB | 101.7 dB |
| offset_sigma | at most 2 mV | 2.704 mV (typical) | 1.643 mV (typical) |
| CMFB range margin | 30 % (the spec's choice) | 34.0 % | 31.9 % |
| static common-mode error | not a row | +0.9 mV typical, -5.5 to +11.1 mV | -2.4 mV typical, -11.5 to +6.3 mV |

The planned sizes lose 1 MHz of GBW (31.4 % to 26.5 % over the limit), 0.08 V/us of slew rate (16.0 % to 15.2 %), 2 points of the CMFB range margin, and 3.3 mV of static common-mode error at typical. They gain on every other row.
