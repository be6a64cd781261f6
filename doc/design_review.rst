Design review of fdota
======================

This table takes its findings from Design review of the plan, numbered DR1 to DR14 as there, DR15 to DR19 from its section Review of the first block as built, and DR20 to DR23 from its section Review of the re-sized block. That document states that the plan was changed for each finding and that no requirement was eased. What the review itself did is described there, not here.

A finding is open until the test or run that covers it exists in the project. Covered means that the run exists. Whether it passes is shown by ``signoff`` and by the open items in ``signoff/pending``. The status column gives the status after the common-mode step testbench and the Rz sweep were added to fdota as planned by ``nunsize plan`` and written by ``nunsize emit`` (the sizes of commit 1e57451, planned again unchanged in commit 498f8ba). Unless a row names another run, its sign-off figures come from ``signoff run`` in the CI run of commit 8968cab (``.ci/run`` on a clean clone with an empty home folder, pinned to 2 cores), where drc, lvs, pex and faults passed and the testbenches dc, diffloop, cmloop, step and cmstep ran at all 85 corners on the extracted netlist: supply_current at most 275.3 uA, dc_gain at least 102.3 dB, gbw at least 29.40 MHz, pm at least 63.20 deg, cmfb_pm at least 56.16 deg, slew at least 11.37 V/us and cm_step at most 11.01 mV, all met.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 7 30 12 28 13 10

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - DR1
     - When the pair is fully steered, each Cc carries half the tail current, so each output slews at Itail/(2 Cc) and not at Itail/Cc. A block budgeted at Itail/Cc reaches about half its expected slew rate, and the proof would be off by a factor of 2 at every corner.
     - Breaks the slew row and the proof.
     - The single-ended rate is budgeted and predicted. The plan's relation starts from Ipair/(2 (Cc + Cgd2)) of each output and takes off what the gain -1 step of tb_step costs the slower edge (finding DR21).
     - slew row at 85 corners, ``nunsize proof``, plan relation
     - covered (the step testbench measures both edges of both outputs at 85 corners, 11.37 V/us at worst at fs_2v97_m40_rchigh. ``make relation-check`` holds the plan's single-ended prediction against it at the worst corner on the schematic and on the extracted netlist, and ``nunsize proof`` fails a factor of 2 at any corner. The proof of gm1 and gm2 at every corner is not built)
   * - DR2
     - In the feedback-factor-1 testbenches the block has a second stable state with the outputs at 0 V, the pair and the second stage off and the first-stage outputs at vdd. The CMFB can only lower the load current, so it cannot leave that state. The supply row still passes while gain, GBW, phase margin and cm_step fail.
     - Breaks binding rows.
     - A start-up branch leaves the all-off state and carries no current in normal operation. In this design it pulls the outputs up (MSA, MSB) while the CMFB amplifier is fully steered towards vcm, which the current-source load MX of its vcm side detects. No testbench sets ``.ic`` or ``.nodeset``, and the dc and diffloop testbenches fail a run whose output common mode lies more than 300 mV from vcm or whose outputs lie more than 300 mV apart. The specification has a startup row.
     - startup row at 85 corners
     - covered (tb_startup ramps vdd, vcm and the reference current up from zero over 10 us and runs 30 us from the all-zero operating point, with no ``.ic``, ``.nodeset``, ``optran`` or ``uic``, at all 85 corners on the extracted netlist in every sign-off run. In scratch runs on commit a831c5b (the sizes of commit 0e56b5a) the startup row was met at all 85 corners, 7.83 mV at worst at fs_2v97_125_rchigh (``signoff sim``), and without MSA and MSB the block stayed all off at 85 of 85 corners on the schematic and on the extracted netlist (``make no-startup``: 1483.8 to 1814.4 mV from vcm, 45.1 to 48.9 uA of supply); a scratch ``signoff run --only faults`` caught the fault no_startup, which removes them, by the startup row at 85 of 85 corners. In the CI run of commit dd92a01 the startup row is met at all 85 corners, 7.83 mV at worst at fs_2v97_125_rchigh, and no_startup is caught at 85 of 85 corners (1483.8 to 1814.3 mV). tests/startup.test holds the bench's window, ramp-end and rail limits and its all-zero refusal, and startup-6.1 shows the all-off block reported, not refused. The 300 mV refusal of the dc and diffloop testbenches is tested just past its limit, on both sides, by the unit tests benches-5.1, 5.2, 5.7 and 5.8)
   * - DR3
     - If ``nunsize emit`` wrote the sizes on every netlist build, a fault build would restore Cc and the sink width, and cc_halved and m2_width_third would never be planted.
     - Breaks the faults check.
     - ``nunsize emit`` is a designer command that writes the committed schematic. ``make netlist`` runs xschem only, and every fault build uses it. CI runs ``nunsize emit -check`` against a fresh plan.
     - sign-off faults check, emit check in CI
     - covered (``make netlist`` runs xschem only, and every fault build runs it. ``make test``, which CI runs, runs ``nunsize emit -check`` against a fresh plan, and emit-3.x of the unit tests show it naming each changed size. In the CI run of commit dd92a01 the faults check caught cc_halved, m2_width_third, cmfb_inverted and no_startup on their own builds. The fault outputs_shorted is not built)
   * - DR4
     - The phase-margin rule left out the first-stage node capacitance C1 and the drift of Rz. With a second-stage device over 200 um wide, p2 falls to about 1.25 GBW (about 54 deg at tt). At fs_2v97_125_rclow the zero moves into the right half-plane (about 50 deg).
     - Breaks the pm row.
     - p2 is computed as gm2 Cc / (C1 C2 + Cc (C1 + C2)), with C2 holding the load, the sense network and the drains. Rz stays at 1.3/gm2 or more at the slowest hot low-resistor corner (the sizing note of fdota gives about 1.6/gm2 there). The phase margin is sized to 60 deg at the worst corner.
     - pm row at 85 corners, Rz sweep (``make rzsweep``, tb_rzsweep), ``nunsize proof``, plan relation
     - open (``nunsize plan`` computes the loop gain of the half circuit with C1 and C2 from the tables' capacitances, the wiring of the spec, Cgd of the second stage and Rz in series with Cc, and holds Rz at 1.7/gm2 or more at every corner. The pm row runs. The loop model is held against an ngspice AC run of the same circuit by plan-8.1. ``make rzsweep`` sweeps Rz from 0.5 to 2 times 1/gm2 on the extracted netlist at tt_3v30_27 and at the worst corner of the pm row, and holds the plan's phase margin within 2 deg at both ends and at the planned Rz. In its run on commit 82b4349 the phase margin went from 38.9 to 70.7 deg at tt_3v30_27 and from 38.9 to 67.2 deg at ss_2v97_125_rclow, and the plan lay 0.58 deg from it at most. The proof is not built)
   * - DR5
     - Every node of the CMFB loop lies inside fdota, and a probe inside the block would be an ideal element. The cmloop bench had no place to break the loop, so cmfb_pm could never be measured.
     - Breaks a binding row.
     - fdota has the pins cmsense and cmin, which every testbench and every parent strap together. The cmloop bench places its probe between them.
     - cmfb_pm row, LVS ports
     - covered (LVS checks both ports. tb_cmloop places Tian's probe between them and measures cmfb_pm at all 85 corners on the extracted netlist, 56.16 deg at worst at ss_3v63_125_rclow)
   * - DR6
     - With 90 to 120 uA in the second stage and an uncascoded first stage, gain and phase margin exclude each other. A second stage at L = 1 um makes C1 too large, and at L = 0.5 um the two stages give about 78 dB against 80 dB.
     - Breaks dc_gain or pm.
     - The first stage is a telescopic cascode (NMOS input, NMOS cascodes, cascoded PMOS load) with at least 55 dB at 125 C. The second stage stays short. Saturation margins are checked at every corner.
     - dc_gain row at 85 corners
     - covered
   * - DR7
     - The combined library of the PDK has no section for most crossings of a process corner with a passive corner (ss_2v97_125_rchigh for example). Reading the corner's section gave wrong predictions at 40 of the 85 corners without any error.
     - Silently breaks the own checks.
     - Each corner is built from the process section and the rescap files of its passive corner. An unknown process or passive value fails with a clear error.
     - unit tests, ``nunsize proof`` at 85 corners
     - open (``nunsize char`` takes the process sections of the combined library and refuses a section that it lacks, as char-2.4 tests. The corners that cross a process corner with a passive corner are built by a later step, which is not written yet)
   * - DR8
     - The CACE datasheet over 10 testbenches at 85 corners on two netlists, with a 5 s ``.lib`` load per run, takes about 85 minutes on 2 cores against the 60 minutes allowed for CI.
     - Breaks the CI budget.
     - The full datasheet runs in ``make datasheet`` with the corner files that nunsize builds. CI runs ``nunsize verify`` at the typical corner only, and the README records the measured CI time.
     - measured CI time
     - open (the CI run of commit dd92a01 took 1650 s on 2 cores, of which ``signoff run`` took 1013 s, measured without the CACE datasheet and ``nunsize verify``, which are not built)
   * - DR9
     - GBW was sized by gm1/(2 pi Cc) but is measured at the 0 dB crossing, which lies near 0.88 of it when p2 is 1.6 GBW. A block sized to the formula reads about 17.6 MHz at ss_2v97_125_rchigh.
     - Erodes margin, and breaks the gbw row if sized to the formula.
     - The crossing is predicted from the pole-zero model and sized to at least 22 MHz at the slow hot high-capacitance corners.
     - gbw row at 85 corners, ``nunsize proof``, plan relation
     - open (``nunsize plan`` predicts the 0 dB crossing of its pole-zero model at every corner, and plan-8.1 holds that crossing against an ngspice AC run of the same circuit. The gbw row runs. The proof is not built)
   * - DR10
     - The supply current was budgeted at typical only. Sinks at L = 0.5 um carry 29 % more at 3.63 V, which turns 355 uA at typical into about 425 uA.
     - Breaks supply_current.
     - The tail and the sinks have L of 1 um or more. The budget is held at 3.63 V, ff and -40 C.
     - supply_current row at 85 corners, plan relation
     - covered (the tail and the sinks have L = 1 um, ``nunsize plan`` predicts the supply current at every corner with the early voltage of each copy, and the supply_current row runs at 85 corners)
   * - DR11
     - ``alter`` of L inside one ngspice process keeps the model bin chosen when the device line was parsed. A pfet parsed at 0.5 um and altered to 2 um is 163 mV off in threshold.
     - Wrong tables, sizes and headroom.
     - The table deck has one instance for each L (or uses ``alterparam`` with ``reset``).
     - table spot check at every L
     - covered (``nunsize char`` places one instance for each L. The unit tests char-6.1 to char-6.4 hold the tables of ``make char`` against a separate ngspice deck at every L of both devices. char-7.5 plants a deck that alters L, and char refuses it on the "no model available" error that ngspice 45 prints. char-7.4 also patches out that refusal, and the spot check then fails the table at L = 2 um)
   * - DR12
     - Halving Cc doubles the slew rate of each output, so the slew row can never catch cc_halved. A fault entry that catches nothing fails sign-off.
     - Breaks the flow if the fault expects the slew row.
     - None for the slew row, because it is out of reach by physics. cc_halved is one fault entry that must fail the pm row.
     - sign-off faults check (pm)
     - covered (the fault cc_halved fails spec:pm, 39.11 deg at ss_2v97_125_rclow with 66 of 85 corners under 55 deg. No fault entry expects the slew row)
   * - DR13
     - An input pair drawn ABBA over BAAB maps A onto A under a mirror about the vertical axis. The first-stage outputs then cannot be routed as mirror images, and the 2 % symmetry check could pass only by tuning wires.
     - Minor, own check.
     - The pair is ABAB over BABA with dummies (or a cross-quad), so that the vertical mirror swaps A and B.
     - output symmetry check
     - open (the pair is drawn ABAB over BABA, the symmetry check is not built)
   * - DR14
     - A gain -1 testbench with its sources at 0 V puts the input common mode near 0.75 V, where the NMOS pair is off at ss and -40 C.
     - Breaks step, cmstep and swing.
     - The sources of every gain -1 testbench are centred on vcm.
     - step, cmstep and swing testbenches
     - open (tb_step and tb_cmstep centre both drives on vcm and run at all 85 corners. tb_cmstep steps the drives 200 mV above and below vcm. The swing bench is not built)

   * - DR15
     - With the CMFB loop broken between cmsense and cmin in a circuit that feeds the outputs back to the inputs, the broken loop has a right-half-plane pole through the tail. T(1 Hz) sits at -180 deg with 35 to 44 dB at every corner, so a bench written like tb_diffloop stops on its phase check, and one that skips the check prints a margin that does not apply.
     - Breaks cmfb_pm as measured.
     - The cmloop bench holds the input common mode at vcm and feeds back only the differential part with ideal testbench sources. The closed loop of the real circuit is shown stable in the time domain by the cmstep and startup benches.
     - cmloop bench and its unit test, cmstep and startup rows
     - open (tb_cmloop holds the inputs at vcm with ideal sources that feed back only the differential part and keeps its phase check at 1 Hz. cmloop-4.1 shows that the loop with the outputs fed straight back is refused at -180 deg, and cmloop-3.1 holds the probe against an inductor-broken loop. In the CI run of commit 8968cab the closed loop of the gain -1 circuit settles after every edge of tb_cmstep at all 85 corners on the extracted netlist, each kick decaying with 0.91 to 1.25 times 1/(2 pi UGF) of tb_cmloop at the same corner, and in scratch runs on commit a831c5b the closed loop powers up in tb_startup at all 85 corners on the extracted netlist)
   * - DR16
     - vbp follows vdd, so the current of MB2 and of M7 moves with vdd as a common-mode current, and MB6 adds a vdd-dependent current to the tail. The CMFB corrects it only through gm(ME1A). PSRR at 1 kHz is 43 to 47 dB on the schematic.
     - Breaks the psrr stretch row by 23 to 27 dB.
     - Cascode MB2, MB5 and MB6 and raise the CMFB transconductance at least twofold.
     - rejection bench at 85 corners
     - open (the bias devices are not cascoded yet and the rejection bench is not built)
   * - DR17
     - The common-mode operating point balances only when (I(M0) - I(MB6))/2 - I(M7) is about the CMFB's share, and the start-up branch fires once ME1B carries more than I(MX). No relation knew this split, and a schematic typed from its own size table would undo every size that ``nunsize emit`` writes.
     - Breaks cm_step and startup once the tool moves the tail.
     - ``nunsize plan`` sets M7 so that ME1A takes half of ME0 at typical, and checks at every corner that the split keeps 30 % of the CMFB range to both ends (the start-up threshold I(MX) and the whole of ME0). The schematic writer keeps no size table.
     - plan tests, cmstep and startup rows
     - open (the plan holds the split at every corner and ``xschem/draw_fdota.tcl`` takes its sizes from a sizes file. The cm_step row is met at all 85 corners on the extracted netlist, 11.01 mV at worst at fs_2v97_125_rchigh in the CI run of commit 8968cab, and the startup row, 7.83 mV at worst at fs_2v97_125_rchigh in scratch runs on commit a831c5b)
   * - DR18
     - The thick-oxide nfet mismatch of the kit is 8.2 mV um per device, so a 20 um2 pair gives 2.6 mV of offset sigma, and 30 samples at tt gave 2.74 mV.
     - Breaks the offset_sigma stretch row.
     - The pair grows, and the plan predicts offset sigma from the kit's mismatch constants. The phase margin is checked again with the larger pair.
     - offset bench (30 samples), plan prediction
     - open (``nunsize plan`` reads the constants from the kit, predicts the pair and its loads, and sizes the pair to 64 um2 at L = 1 um, which the plan of commit 2232c08 predicts at 1.64 mV. plan-10.1 holds the prediction against a hand calculation. The offset bench is not built)
   * - DR19
     - The static output common-mode error is +0.9 mV at tt on the schematic and -10.9 mV on the extracted netlist, so the layout takes up to 15 of the 20 mV of the cm_step and startup rows. Extraction also costs 8 to 10 deg of CMFB phase margin and 1.2 to 1.6 V/us of slew rate.
     - Erodes binding margins.
     - Trace the static error to the layout and mend it there. The plan carries the extracted wiring capacitance of the first-stage outputs, the outputs, the tail and the nodes that ride on it, the cascode nodes and the CMFB mirror node, with the run named, into its predictions.
     - cmstep and startup rows, plan predictions against sign-off, ``make layout-check``, ``make relation-check`` and tests/extraction.test
     - open (the spec carries the wiring capacitances and the losses, each naming its run, and Sizing of fdota sets the predictions beside the sign-off figures. The layout is mended as Layout of fdota describes, and ``make layout-check`` holds the wiring's share of the static output common-mode error within 3 mV at all 85 corners. cmfb_pm and slew are measured on the extracted netlist at all 85 corners, and the slew relation with the extracted wiring reads within 5 % of the step testbench there (DR21). The cm_step row, which includes the static error, is met at all 85 corners, 11.01 mV at worst in the CI run of commit 8968cab, and the startup row, 7.83 mV at worst in scratch runs on commit a831c5b)
   * - DR20
     - Mismatch alone moves the static output common mode past the 20 mV of the cm_step and startup rows: 30 fixed-seed samples of dc on the extracted netlist gave -20.1 to +14.6 mV at tt_3v30_27 and -26.3 to +11.2 mV at fs_2v97_125_rchigh, 4 of 30 past 20 mV. The CMFB corrects an imbalance of the separate mirrors only through gm(ME1A), about 90 uS.
     - Breaks cm_step and startup in about one part in eight.
     - Raise the CMFB transconductance about threefold and enlarge the mirror references and copies that set the balance. The plan predicts the sigma of the common-mode error, and rows of the sign-off configuration hold it over 30 samples.
     - common-mode error over 30 samples, plan prediction, cm_step and startup rows
     - open (the CMFB and the mirrors are as before, and no row or prediction holds the common mode over mismatch. The start-up issue built a re-sized CMFB, but it is not in the project: on every re-sized block that the plan chose, the slew relation read more than 5 % above tb_step on the schematic, and ``make relation-check`` failed. In scratch runs of ``signoff sim signoff/fdota.toml dc --samples 30`` on the extracted netlist of commit 0e56b5a, 3 of 30 samples at tt_3v30_27 and 8 of 30 at fs_2v97_125_rchigh lay past 20 mV. The cm_step and startup rows are judged on nominal devices only)
   * - DR21
     - The plan's slew relation read high: 11.52 V/us predicted at fs_2v97_m40_rchigh where the step testbench measured 9.989 V/us after extraction. The tail node's capacitance makes the rising edge 13 to 18 % slower than the falling one, and for another load the relation read 9 to 20 % high on the schematic.
     - Breaks the slew row.
     - The plan predicts both edges of the gain -1 step from the pair's own current, the capacitance of the tail and of the nodes that ride on it (vbnc, rb2 and the cascode nodes), the common-mode kick of the step and the CMFB that takes it back through a lag, the first-stage outputs and the second stage's finite gain, and takes the slower. fdota is re-planned with it.
     - slew row at 85 corners, ``make relation-check``, plan-14.x, proof-1.x
     - covered (``make relation-check`` holds the relation within 5 % of tb_step at its worst corner on the schematic, 12.78 against 12.20 V/us at sf_2v97_m40_rchigh (+4.74 %), and on the extracted netlist, 11.61 against 11.37 V/us at fs_2v97_m40_rchigh (+2.06 %). The slew row is met at all 85 corners and ``fdota:spec:slew`` is dropped from the open items)
   * - DR22
     - A second specification (a heavier load and a lower slew limit) stopped the plan on the common-mode split at the smallest tail, could not use more than one MIM plate, and fitted only with the second stage's gm/ID changed by hand.
     - The tool fits one block.
     - A relation that fails for a candidate rejects it and the search goes on over the second stage's gm/ID range of the spec, the Cc options on one or more equal plates, the tail and the sink. A spec that no candidate meets ends in a line that starts with ``infeasible:`` and names the row that misses most first. The layout generator draws several plates in parallel and refuses a side past 30 um.
     - plan tests with two specifications of the project's own, plan-15.x, layout_sizes-3.6 to 3.9
     - covered (tests/specs.test plans the specifications heavy (5 pF) and light (1 pF), emits each into a scratch copy and holds its rows on the schematic at the plan's worst corners. plan-15.6 plans a spec whose smallest tails fail the split. Light's slew at typical reads 10.5 % low against ngspice, the listed miss specs-6.2)
   * - DR23
     - ``nunsize emit`` wrote the load and the reference current into tb_dc and tb_diffloop only, so a plan for another load signed off cmfb_pm and slew at the wrong load, and a plain emit reverted a changed size without naming it.
     - Silently wrong figures.
     - Every testbench of the cell takes ``{cload}`` and ``{iref}`` from a PLAN block that emit writes from the plan's testbench lines, and emit names every value that it changes.
     - emit tests over every testbench
     - covered (emit-4.1 emits a plan for 5 pF and 12 uA into a scratch copy with a testbench added and netlists every testbench, and emit-4.2 shows a changed size and a changed testbench value named with and without -check)
Notes for the designers
-----------------------

The tail has only 0.26 to 0.40 V of VDS at ss_2v97_m40, and a 100 mV drop of the input common mode brings it near triode, so the cmstep testbench must be checked at that corner. tb_cmstep's third edge is that drop (the drives fall from vcm to 200 mV below it, the inputs 100 mV). In the CI run of commit 8968cab it left 3.81 mV of error at ss_2v97_m40 (3.62 and 3.99 mV at its passive extremes) against 0.88 mV with the drives on vcm. In a scratch run of the extracted block at that corner the tail fell from 0.385 V to 0.305 V on that edge, and in one of the schematic the VDS of M0 fell from 0.386 V to 0.310 V with 213 mV over its VDSAT at the least. The meaning of sf and fs must be read from the model parameters, because a file's header comment is not reliable.
