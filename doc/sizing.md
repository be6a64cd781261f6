# Sizing of fdota

Every size of fdota is chosen by `nunsize plan` from the spec file `spec/fdota.tcl`, the limits file and the device tables of `nunsize char`, and written into `xschem/fdota.sch` by `nunsize emit`. This note describes how the plan sizes the block, so that you can follow a size back to the relation and the choice that set it. The relations are those of the two-stage fully differential amplifier reference (Two-stage fully differential high-gain amplifier: a design reference, section 2.1), with the corrections of the design review (Design review of fdota, findings DR1, DR4, DR6, DR9, DR10, DR17 and DR18).

Every figure in this note names the run that made it. The plan's figures come from `make plan` in the CI run of commit 498f8ba (the sizes and `build/plan/fdota.expect` that it wrote), the sign-off figures from `signoff run` in the same CI run, on the rc-extracted netlist of the layout at all 85 corners, and the schematic figures of the step testbench from `make relation-check` in the same run.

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
| copy of MB1 | the table's current density of the copy at the VGS of MB1 and the copy's own VDS, times its width |
| Vth of each device | the table's, moved by the corner's shift of Vth for the width of one finger against the table's unit device |
| PMOS reference MB3 | the current of MB2 |
| tail node | vcm - VGS(M1), solved with the body effect of M1 |
| VDS of the pair | I(MB6) R(RB2) |
| VSD of the loads M7, M8 | I(MB5) R(RB1) |
| first-stage output | vdd - VSG(M9) |
| current of M8 | half the pair current less the current of M7 |

## Relations

**Slew rate (DR1, DR21).** With the pair fully steered each Cc carries half the pair's own current, so each output slews at Ipair/(2 (Cc + Cgd2)) at most. The pair's own current is the tail less the branch of MB6, MB7 and RB2. The plan predicts both edges of the gain -1 step of tb_step (30 kohm resistors, a 2 V differential step, from the spec's `step`) and takes the slower one, which is the rising edge at every corner of fdota. The relation holds these parts.

| Part | What it does to the edges |
|---|---|
| Tail capacitance | The on gate jumps by a quarter of the drive and the tail follows it less the growth of the pair's VGS. The cascode bias of M3 is built on the tail (MB6 into MB7 and RB2), so vbnc, rb2 and the on side's cascode node ride with it. Their capacitance to still nodes, from the tables and the wiring of the spec, is charged through the on side at the step and given back while the tail falls with the on gate at half the falling output's rate, which slows the rising edge. |
| Common-mode kick | The charge of the riding nodes, the off cascode node (which rises until M3B is off and stays there) and the step of both first-stage outputs to the VSG of M9 at the slewing currents lift the output common mode at the step, with the time constant of the input network. |
| CMFB | The CMFB takes the kick back through both loads, which slows the rising output and speeds the falling one. Its transconductance is gm(ME1A) times the M8 to ME2A ratio over 2, and it lags by the pole of vcmfb (the gates of M8A, M8B and ME2A over gm(ME2A)). |
| Second stage | Each output pulls its first-stage output along through the output conductance, the sense resistor and the feedback network, so each edge is slowed by 1/(1 + gout/gm9), gm9 at that edge's current. A falling output goes no faster than the sink discharges it with M9 off. |

The common-mode loop is a linear system of the output common mode and the loads' extra current, which the plan steps exactly in 1 ns steps (`exact_step`) and reads the 20 and 80 % crossings of each output from. Its parts are held against hand solutions by plan-14.1 to plan-14.7.

**GBW and phase margin (DR4, DR9).** The loop gain of the half circuit is computed from its nodal equations at each frequency: gm1 into the first-stage output (R1, C1), Rz in series with Cc and Cgd of M9 across the second stage, gm2 into the output (R2, C2), and the pole of the cascode node below M3. C1 holds the gate of M9, the drains of M3 and M5 and the first-stage wiring of the spec. C2 holds the load, the drains of M9 and M11, the sense capacitor, the output wiring of the spec and the gate of M1, which the output drives in the feedback-factor-1 loop. Every capacitance comes from the tables. The 0 dB crossing and the phase there are found on the computed curve, not from gm1/(2 pi Cc). The unit test plan-8.1 holds this curve against an ngspice AC run of the same half circuit.

**Rz (DR4).** Rz is the shortest res_high_po that gives 1.7/gm2 at every corner, so the zero stays in the left half-plane where 1/gm2 rises and Rz falls.

**Gain (DR6).** The first stage gives gm1 R1, with R1 the parallel of (gm3 + gmb3) ro3 ro1 and (gm5 + gmb5) ro5 (ro7 || ro8). The second stage gives gm2 R2, with R2 the parallel of ro9, ro11 and the sense resistor. The sense resistor is the shortest res_xhigh_po that is ten times ro9 || ro11 at every corner.

**Supply current (DR10).** The supply current is the sum of every branch at every corner. Each nfet copy carries the table's current at the VGS of MB1 and its own VDS, and each pfet copy its ratio of MB2's current. The tail and the sinks take the nfet unit finger at L = 1 um.

**Common-mode split (DR17).** M7 takes the fingers that leave M8 with the CMFB's share at typical: ME1A at half of ME0, which gives no static common-mode error. At every corner the plan holds the split that the currents give, and requires ME1A to stay 30 % of the CMFB range away from both ends: the start-up threshold, where ME1B would carry more than MX, and the whole of ME0. The static error that the split leaves is printed as 2 (I(ME1A) - I(ME0)/2)/gm(ME1).

**Offset (DR18).** The offset sigma of the pair and its loads is sqrt(2 An^2/(W1 L1) + 2 (Ap gm7/gm1)^2/(W7 L7) + 2 (Ap gm8/gm1)^2/(W8 L8)), with the threshold mismatch constants of the kit (An = 8.2 mV um, Ap = 12 mV um). The pair takes the area that meets the offset aim (2 mV with the margin of the spec), as long as its gm/ID at typical stays within the spec's range.

**Current densities.** The cascodes M3 and M5 take the gm/ID of the spec at typical. MB7 takes the density of M3, so that VDS of the pair equals the drop on RB2, and MB4 and MB3C take the density of M5, so that VSD of the loads equals the drop on RB1. M9 takes a gm/ID of the spec's range at the sink current, which the search picks. RB1 and RB2 give the drops of the spec at typical.

**Extraction.** The spec carries the wiring capacitance of the first-stage outputs (72 fF), the outputs (190 fF), the tail with vbnc and rb2 (254 fF, to nets that stay still), each cascode node (16 fF) and vcmfb (113 fF) from the sign-off run of commit 069ea85, and takes off what that run lost against the plan beyond that wiring at the worst corner of each row: 0.46 MHz of GBW and 0.44 dB of gain (the phase margin lost nothing). The slew rate loses 0.17 V/us, what the sign-off run of commit 04d943c fell short of the relation with the wiring at fs_2v97_m40_rchigh. Every predicted figure below is after these losses.

**Saturation.** VDS - VDSAT of M0, M1, M3, M5, M7, M9 and M11 is printed at every corner, and a plan with a device in triode fails.

## The search

The plan tries candidates over the second stage's gm/ID (the spec's range in steps of 1 /V) and every Cc option of the spec's range: a square plate on a 0.5 um grid of the side up to the 30 um that Magic's device generator draws, and two or more equal plates in parallel above one plate's value. For each, the tail starts where the slew relation's shortfall against Ipair/(2 Cc), taken from a first run, puts the slew aim, and grows in proportion while the slew row misses its aim. The sink grows by the fingers that the last step suggests while the phase margin misses its aim, until it stops rising. A falling edge that the sink limits raises the sink. A candidate whose relations fail (no current left for M7 in the common-mode split, for example) is rejected and the search goes on, a split failure with a larger tail. Candidates are judged on the typical corner and the two worst corners of each row and check, and the one chosen is then evaluated at all 85 corners. A corner that misses an aim there joins the screening set, and the search runs again.

Of the candidates that meet every aim the plan takes the one with the least supply current. Without such a candidate it takes the largest least margin to the aims among those that meet every limit. Without that either it fails with a line that starts with `infeasible:`, from the candidate that misses the fewest limits by the least, and names its misses, the one that misses most first. The checks beside the rows are the CMFB range (30 % of the range at every corner is the aim, 0 the limit), the saturation margin of every device and Rz against 1/gm2.

## Sizes

The plan of commit 498f8ba gives these sizes, with each device's current at the typical corner (tt, 3.3 V, 27 C) as the plan computes it. W is the total width of the nf fingers. The currents of MCN, MCP, MSA and MSB are zero in normal operation. The search tried 492 candidates and rejected none.

| Device | W (um) | L (um) | nf | Current at typical (uA) |
|---|---|---|---|---|
| MB1 | 10 | 1 | 2 | 10.00 |
| MB2 | 10 | 1 | 2 | 10.25 |
| MB5 | 10 | 1 | 2 | 10.25 |
| ME0 | 10 | 1 | 2 | 9.89 |
| M0 | 60 | 1 | 12 | 59.26 |
| M11A, M11B | 85 | 1 | 17 | 86.67 |
| MB7 | 6 | 1 | 2 | 5.12 |
| M1A, M1B | 64 | 1 | 8 | 27.07 |
| M3A, M3B | 30 | 1 | 4 | 27.07 |
| ME1A | 20 | 1 | 2 | 4.91 |
| ME1B | 20 | 1 | 2 | 4.97 |
| MCN, MCP | 2 | 1 | 1 | 0.00 |
| MB3 | 16 | 2 | 4 | 10.25 |
| MB6 | 8 | 2 | 2 | 5.12 |
| MX | 12 | 2 | 3 | 4.97 |
| ME2A | 16 | 2 | 4 | 4.91 |
| M7A, M7B | 28 | 2 | 7 | 17.94 |
| M8A, M8B | 32 | 2 | 8 | 9.13 |
| MB4, MB3C | 19 | 1 | 2 | 10.25 |
| M5A, M5B | 54 | 1 | 4 | 27.07 |
| M9A, M9B | 48 | 0.5 | 4 | 86.67 |
| MSA, MSB | 4 | 1 | 1 | 0.00 |

| Device | Type | W (um) | L (um) | Value at typical |
|---|---|---|---|---|
| RB1 | res_high_po_0p35 | 0.35 | 39 | 39.77 kohm |
| RB2 | res_high_po_0p35 | 0.35 | 59.5 | 60.16 kohm |
| RZA, RZB | res_high_po_1p41 | 1.41 | 10.5 | 2.696 kohm |
| RSA, RSB | res_xhigh_po_0p35 | 0.35 | 86.5 | 637.8 kohm |
| CCA, CCB | cap_mim_m3_1, one plate | 28 | 28 | 1.585 pF |
| CSA, CSB | cap_mim_m3_1, one plate | 7 | 7 | 0.1022 pF |

Against the plan of commit 2232c08, the corrected relation keeps the tail (12 fingers) and the sink (17 fingers), takes Cc from 30 to 28 um a side, so that each output slews faster, and widens M9 from 32 to 48 um to keep the phase margin. The supply current is about the same.

## The slew relation against the step testbench

`make relation-check` holds the relation against tb_step at the worst corner of the step testbench, within 5 %, on the schematic as drawn (`nunsize plan -sizes -schematic`, no wiring and no loss) and on the extracted netlist of the sign-off run (the plan's own prediction). In the CI run of commit 498f8ba:

| Netlist | Worst corner | Relation (rise, fall) | tb_step (rise, fall) | Slower edge apart |
|---|---|---|---|---|
| schematic | sf_2v97_m40_rchigh | 12.78 V/us, the slower edge | 12.20, 14.04 V/us | +4.74 % |
| extracted | fs_2v97_m40_rchigh | 11.78, 14.09 V/us before the 0.17 V/us loss, 11.61 after | 11.37, 13.94 V/us | +2.06 % |

A scratch evaluation of the plan of commit 498f8ba at fs_2v97_m40_rchigh, printing the inputs of its slew relation, gives these parts: the pair's own current 52.79 uA, Cc + Cgd2 1.789 pF, so Ipair/(2 (Cc + Cgd2)) is 14.75 V/us; 506 fF ride with the tail (116 fF on the tail itself, 103 fF on vbnc and rb2, 33 fF on the cascode node, 254 fF of wiring), 88 fF on the off cascode node, a tail jump of 0.373 V; a CMFB transconductance of 113 uS lagging by 7.6 ns; and the second stage's factors 0.958 on the rising and 0.928 on the falling edge. The relation reads high by 5 to 8 % at the cold and typical corners of the schematic (40 of 85 corners lie more than 5 % away, all but one of them high), and on the extracted netlist it reads low by more than 5 % at 14 hot corners, which are not the worst. The step testbench, not the relation, signs the row off.

## A hand calculation at typical

The pair carries 27.07 uA a side in 64 um at L = 1 um, so its current density is 0.4230 A/m. At the bias of the typical corner (VDS 0.31 V, VSB 0.6 V) the table gives that density at gm/ID = 16.66 /V:

    bin/nunsize lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds 0.31 -vsb 0.6 -gmid 16.65

prints id_w = 0.4228 A/m. So gm1 = 16.66 /V x 27.07 uA = 451.0 uS, against 450.8 uS in the plan's figures, and gm1/(2 pi Cc) with Cc = 1.585 pF is 45.3 MHz. The plan's 0 dB crossing at typical is 40.77 MHz after the 0.46 MHz loss of the spec (0.91 of the formula, because p2 and the zero of Rz shape the crossing), and the sign-off run measured 41.99 MHz at tt_3v30_27.

## Predictions against sign-off

The plan's figures and the sign-off figures of the CI run of commit 498f8ba, at typical and at each row's worst corner. The last column gives the plan's figure at the corner where sign-off found the worst.

| Row | Limit | Plan, typical | Plan, worst | Signed off, typical | Signed off, worst | Plan at that corner |
|---|---|---|---|---|---|---|
| supply_current | at most 400 uA | 273.0 | 275.6 (sf_3v63_125_rchigh) | 272.3 | 275.3 (sf_3v63_125_rclow) | 275.6 |
| dc_gain | at least 80 dB | 113.1 | 101.9 (ff_2v97_125_rclow) | 113.3 | 102.3 (fs_2v97_125_rclow) | 101.9 |
| gbw | at least 20 MHz | 40.77 | 28.79 (ss_2v97_125_rchigh) | 41.99 | 29.40 (ss_2v97_125_rchigh) | 28.79 |
| pm | at least 55 deg | 75.92 | 63.31 (ss_2v97_125_rclow) | 75.81 | 63.20 (ss_2v97_125_rclow) | 63.31 |
| slew | at least 10 V/us | 13.02 | 11.61 (fs_2v97_125_rchigh) | 13.16 | 11.37 (fs_2v97_m40_rchigh) | 11.61 |

The plan aimed at 15 % over every limit at the worst corner and predicted 16.1 % for slew. The sign-off run measured 13.7 %, because this block lost 0.39 V/us to extraction beyond the relation, where the block of commit 04d943c, whose loss the spec carries, lost 0.17 V/us. A plan with the larger loss (commit 749f256, a tail of 13 fingers and Cc of 28.5 um) left the transient operating point of tb_cmloop unfinished at some extracted corners, so the block stays at these sizes. cmfb_pm is 56.16 deg at worst (ss_3v63_125_rclow), which the plan does not predict. The static output common-mode error of the dc testbench (not a row) lies between -7.83 and +0.35 mV over the 85 corners of the extracted netlist.

## Rz sweep

Rz sets the zero of the Miller compensation, and the plan holds it at 1.7/gm2 or more at every corner (DR4). `make rzsweep` measures what Rz does to the phase margin and GBW of the extracted block. It runs tb_rzsweep, which is tb_diffloop with the length of XRZA and XRZB as the parameter `rz_length`, on a copy of the extracted netlist of the last sign-off run in which the two Rz lines take that parameter. gm2 is the plan's `gm2_us` at the corner, and Rz steps from 0.5 to 2 times 1/gm2 in nine points evenly spaced on a log scale, with the planned Rz (L = 10.5 um) as a tenth point. The length of each point is taken from a small ngspice deck of res_high_po_1p41 alone on the corner's models and temperature, and the Rz in the tables is that deck's value at the length, so it is the kit's value at the corner. Every point is one ngspice run on the corner's models, temperature and supply, as signoff builds them. The sweep runs at tt_3v30_27 and at ss_2v97_125_rclow, where the sign-off run found the least phase margin (63.20 deg).

The figures below come from `make rzsweep` on commit 82b4349 after `make plan` on the same commit, on the extracted netlist and values of the sign-off run of commit 1e57451, whose schematic and layout commit 82b4349 keeps. The plot is a generated file, drawn by `nunsize rzsweep` (`lib/nunsize/rzsweep.tcl`) in that run and copied from `build/rzsweep/rzsweep.png`. Each open circle is the planned Rz. `make rzsweep` in the CI run of commit 8968cab, on that run's own sign-off, gave the same tables and comparisons to the printed digits.

![Phase margin and GBW against Rz gm2](rzsweep.png)

At tt_3v30_27 (gm2 866.8 uS, so 1/gm2 is 1.154 kohm):

| L (um) | Rz (kohm) | Rz gm2 | GBW (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| 1.298 | 0.5768 | 0.500 | 35.31 | 38.90 |
| 1.772 | 0.6860 | 0.595 | 35.19 | 41.22 |
| 2.335 | 0.8157 | 0.707 | 35.11 | 43.92 |
| 3.006 | 0.9702 | 0.841 | 35.08 | 47.06 |
| 3.803 | 1.1538 | 1.000 | 35.16 | 50.67 |
| 4.750 | 1.3719 | 1.189 | 35.42 | 54.83 |
| 5.877 | 1.6314 | 1.414 | 35.99 | 59.57 |
| 7.218 | 1.9402 | 1.682 | 37.06 | 64.87 |
| 8.812 | 2.3074 | 2.000 | 38.97 | 70.71 |
| 10.5, planned | 2.6961 | 2.337 | 41.99 | 75.81 |

At ss_2v97_125_rclow (gm2 726.9 uS, so 1/gm2 is 1.376 kohm):

| L (um) | Rz (kohm) | Rz gm2 | GBW (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| 2.151 | 0.6878 | 0.500 | 29.46 | 38.85 |
| 2.781 | 0.8181 | 0.595 | 29.38 | 40.89 |
| 3.529 | 0.9727 | 0.707 | 29.32 | 43.29 |
| 4.419 | 1.1567 | 0.841 | 29.31 | 46.07 |
| 5.478 | 1.3756 | 1.000 | 29.37 | 49.28 |
| 6.737 | 1.6359 | 1.189 | 29.54 | 52.97 |
| 8.234 | 1.9454 | 1.414 | 29.91 | 57.19 |
| 10.015 | 2.3136 | 1.682 | 30.59 | 61.96 |
| 10.5, planned | 2.4139 | 1.755 | 30.82 | 63.20 |
| 12.132 | 2.7513 | 2.000 | 31.77 | 67.21 |

The phase margin rises steadily with Rz over the whole range, by about 32 deg at tt and 28 deg at ss_2v97_125_rclow, and it reaches the 55 deg of the pm row at ss_2v97_125_rclow between 1.19 and 1.41 times 1/gm2. The GBW stays within 1 % below Rz = 1/gm2 and rises above it. At 2/gm2 it lies 11 % (tt) and 8 % (ss_2v97_125_rclow) above its value at 1/gm2, because the zero then lies in the left half-plane and lifts the loop gain near the crossing. The planned Rz lies at 2.34/gm2 at tt, past the swept range, and at 1.75/gm2 at ss_2v97_125_rclow, which is also the corner of the plan's least Rz gm2 (1.77 in the plan's own figures). The plan puts Rz at 2.433 kohm there, 0.8 % above the kit's 2.414 kohm, because the plan's passive deck takes the transistor parameters of tt, and those of ss widen the poly of the resistor (`sw_polycd`). A scratch run of the Rz deck of this corner with the tt parameters in place of the ss ones gave 2.4326 kohm, the plan's value.

`make rzsweep` also holds the sweep against two other methods and fails on a miss. The plan's loop model is evaluated at the same Rz by `nunsize plan spec/fdota.tcl -sizes` on a copy of `build/netlist/fdota.spice` with XRZA and XRZB at the point's length (the layout's figures, with the spec's wiring), at both ends of the sweep, and read from `build/plan/fdota.expect` at the planned Rz. The limit is 2 deg.

| Corner | Rz gm2 | Phase margin, sweep (deg) | Phase margin, plan (deg) | Apart (deg) |
|---|---|---|---|---|
| tt_3v30_27 | 0.500 | 38.90 | 38.32 | +0.58 |
| tt_3v30_27 | 2.000 | 70.71 | 70.23 | +0.48 |
| tt_3v30_27 | 2.337, planned | 75.81 | 75.92 | -0.11 |
| ss_2v97_125_rclow | 0.500 | 38.85 | 38.90 | -0.05 |
| ss_2v97_125_rclow | 1.755, planned | 63.20 | 63.31 | -0.11 |
| ss_2v97_125_rclow | 2.000 | 67.21 | 67.47 | -0.26 |

The planned point is the circuit of tb_diffloop, and it is held against tb_diffloop's figures in the values of the sign-off run, within 0.1 deg and 0.5 %. Both corners agree to the printed digits (75.812 deg and 41.988 MHz at tt_3v30_27, 63.200 deg and 30.819 MHz at ss_2v97_125_rclow).

## Start-up

With its outputs fed back to its inputs, fdota has a second stable state besides the working one (DR2). The pair is off, the first-stage outputs sit at vdd, M9A/B are off and M11A/B hold both outputs at 0 V. The CMFB can only take current out of the first-stage load, so it cannot leave that state. The start-up branch leaves it. When the sensed common mode lies far below vcm, ME1B carries the whole of ME0's current, more than its load MX can supply, so `ve2` falls and MSA and MSB pull the outputs up. In normal operation ME1B carries about half of ME0, less than MX, so `ve2` sits near vdd and MSA/B are off.

tb_startup ramps vdd, vcm and the reference current up from zero over 10 us and reads the output common mode between 28 and 30 us of a 30 us run that starts from the all-zero solution. The fault no_startup (`tests/faults/no_startup.patch`) removes MSA and MSB from the schematic and from the layout's floorplan. `make no-startup` builds that fault in a copy of your working tree and runs tb_startup on it at all 85 corners, on the schematic and on the extraction of the faulted layout. The figures below come from `make no-startup` on commit a831c5b, pinned to 2 cores, and from `signoff sim signoff/fdota.toml startup` on the complete block of the same commit at all 85 corners, with and without `--schematic`. The sizes are those that commit a831c5b keeps from commit 0e56b5a.

| Block | Netlist | Corners all off | error_mv | idd_ua |
|---|---|---|---|---|
| without MSA and MSB | schematic | 85 of 85 | 1483.86 to 1814.41 | 45.08 to 48.88 |
| without MSA and MSB | extracted | 85 of 85 | 1483.77 to 1814.31 | 45.11 to 48.89 |
| complete | schematic | none | 0.063 to 11.01 (sf_3v63_125_rchigh) | 264.96 to 279.35 |
| complete | extracted | none | 0.012 to 7.83 (fs_2v97_125_rchigh) | 269.10 to 275.26 |

Without MSA and MSB the block ends all off at every corner on both netlists. Each output common mode ends within 2 mV of 0 V, so the error is vdd/2 less at most 2 mV, and the block draws only its bias branches. The complete block comes up at every corner, and its output common mode stays within 20 mV of vcm from 6.06 to 8.53 us on the extracted netlist (`settle_us`), before the ramp ends. By 28 us the output common mode is flat, so the figure is the static output common-mode error. `signoff sim signoff/fdota.toml dc` on the extracted netlist of the same commit gave the same `cm_error_mv` within 0.001 mV at the three corners compared (-2.776 mV at tt_3v30_27, -7.829 mV at fs_2v97_125_rchigh and +0.347 mV at sf_2v97_m40_rclow). The start-up branch is therefore needed at every corner, and the sign-off file holds the fault no_startup to the startup row. A change of the CMFB's sizes moves the start-up threshold I(MX) against ME0, so run `make no-startup` again after it.

## Two more specifications

`tests/cases/heavy.tcl` (5 pF load, slew at least 5 V/us, GBW at least 10 MHz) and `tests/cases/light.tcl` (1 pF load, GBW at least 40 MHz) are fdota's spec with another load, Cc range and limits file, and fdota's wiring and losses. tests/specs.test plans each, emits it into a scratch copy of the schematics, netlists it and runs dc, diffloop, cmloop and step on the schematic at typical and at the plan's worst corner of each row. In the CI run of commit 498f8ba every row was met at every corner run.

| | heavy | light |
|---|---|---|
| Cc | 27.5 um a side on 2 plates, 3.06 pF at typical | 24.5 um, 1 plate, 1.22 pF |
| Tail, sink | 11 and 16 fingers | 14 and 19 fingers |
| M9 | 34 um at gm/ID 8.9 | 42 um at gm/ID 9.0 |
| supply_current | 260.3 uA planned at sf_3v63_125, 256.3 simulated | 306.2 uA planned at sf_3v63_125_rchigh, 301.2 simulated |
| gbw | 12.96 MHz planned at ss_2v97_125_rchigh, 13.85 simulated | 47.11 MHz planned at ss_2v97_125_rchigh, 51.08 simulated |
| pm | 63.33 deg planned at ss_2v97_125_rclow, 64.91 simulated | 64.15 deg planned at ss_2v97_125_rclow, 67.44 simulated |
| slew | 5.94 V/us planned at fs_2v97_125_rchigh, 6.21 simulated | 17.25 V/us planned at fs_2v97_m40_rchigh, 19.40 simulated |

At typical the plan's gm1, gm2, GBW, phase margin and slew lie within 10 % of ngspice for heavy (-1.5, -3.3, -5.6, -2.9 and -0.3 %). For light the slew reads 10.5 % low (19.25 against 21.50 V/us) and the rest lie within 10 % (-2.0, -3.5, -8.8 and -5.4 %), so specs-6.2 is a listed miss.

## Predictions for the hand sizes

`nunsize plan spec/fdota.tcl -sizes tests/cases/plan_hand.spice` predicts the hand sizes of the first layout with the same spec (a scratch run on commit 498f8ba).

| Row | Limit | Hand sizes, worst | Planned sizes, worst |
|---|---|---|---|
| supply_current | at most 400 uA | 317.2 uA (ff_3v63_125_rchigh) | 275.6 uA (sf_3v63_125_rchigh) |
| dc_gain | at least 80 dB | 97.79 dB (ff_2v97_125_rclow) | 101.9 dB (ff_2v97_125_rclow) |
| gbw | at least 20 MHz | 27.13 MHz (ss_2v97_125_rchigh) | 28.79 MHz (ss_2v97_125_rchigh) |
| pm | at least 55 deg | 63.27 deg (ss_2v97_125_rclow) | 63.31 deg (ss_2v97_125_rclow) |
| slew | at least 10 V/us | 10.36 V/us (fs_2v97_125_rchigh) | 11.61 V/us (fs_2v97_125_rchigh) |
| offset_sigma (stretch) | at most 2 mV | 2.704 mV (typical) | 1.643 mV (typical) |
