Design review findings
======================

The plan had one design review before any design work, with nine findings (R1 to R9), and two later rounds added R10 to R14 and R15 to R22. We keep each one here with the test or run that covers it and where that stands.

The project now builds the row template and the thirteen row cells of the first release (keel_hv_inv_1, keel_hv_buf_1, keel_hv_nand3_1, keel_hv_nand4_1, keel_hv_nor3_1, keel_hv_tie_1, keel_hv_spare_1, keel_hv_tap_1, keel_hv_fill_1, keel_hv_fill_2, keel_hv_decap_4, keel_hv_decap_8 and keel_hv_antenna_1, every chain at the taper study's pick), with schematics, LEF, Verilog models, Liberty at tt, ss and ff from our own characterisation, the taper geometry check (``make check-taper``) with the reversed-taper fault, and the taper study (``make study``, doc/taper_results.rst). CI routes the demonstrator block (``make block``, doc/block.rst) and runs ``signoff run signoff/keel_hv.toml``. Where the test of a finding comes with a later part, the status names the signoff/pending key that lists it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 7 24 24 18 23

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status now
   * - R1
     - high
     - The planted reversed taper changed only the layout. LVS then failed and ``signoff extract`` wrote no netlist, so a geometry check that read the extracted netlist could only report a missing file.
     - One width table (keel/stack.py) feeds the schematic and the layout, and the patch reverses that table, so LVS stays clean. The geometry check reads the drawn GDS with KLayout.
     - the reversed-taper [[fault]] (build = "make cells", command = "make check-taper") and the check's unit tests
     - Covered now. ``make check-taper`` (keel/check_taper.py) reads each chain's gate widths from the drawn GDS and holds them to W_0 alpha^i, which it works out from the table's w0 and alpha and not from the list that feeds the generators. tests/faults/reversed_taper.patch reverses that list, and in ``signoff run`` the faults check passes with the fault caught: ``make check-taper`` exits non-zero and prints "reversed chain, widths rise from" for all three chains. A reversed copy built with ``make cells views`` was clean in ``signoff run --only drc,lvs,abutment``, so only the geometry check catches it. tests/test_taper_extract.py compares the widths that the check reads with the w= of ``signoff extract`` on the same layouts. The check also traces each chain gate to its pin label, so a chain wired in reverse in both views (which LVS accepts) fails, and it refuses a GDS older than the generator's sources (tests/test_check_taper.py).
   * - R2
     - high
     - fill_4 and decap_4, and fill_8 and decap_8, had equal widths. OpenROAD's filler placement only uses the first master of each width, so the routed block could never use every row cell.
     - Filler masters of distinct widths only (fill_1, fill_2, decap_4, decap_8), with one instance of each in the block's netlist.
     - ``signoff`` routed, its item for each cell
     - Covered now. The four masters (1, 2, 4 and 8 sites) are drawn and signed off, the platform lists them widest first, and the routed block uses every one (24, 28, 14 and 17 instances), as the routed check's items report.
   * - R3
     - high
     - Magic leaves diffusion capacitance to the device model. An inner node of the extracted chain carried about 0.02 fF of wiring against about 1.2 fF of junction capacitance, so C_L = r C_0 taken from the extraction was almost zero.
     - C_0 is measured by simulation of the extracted untapered chain (charge over swing at the Region 1 bias) and compared with equation (3).
     - a study unit test with a factor-of-2 bound
     - Measured now. ``make study`` measures C_0 on each untapered bare chain at the Region 1 bias (2.56 fF on the NMOS chains and 4.15 fF on the PMOS chain at tt), and the loads of the category sweep are r times that figure. The junctions alone come to about 0.35 fF on the NMOS node, not 1.2 fF, and they agree with equation (3) within 2 % (tests/test_taper_c0.py). The whole Region 1 figure is 7.3 times equation (3), because the node also holds the gate overlaps and the channel charge of its two conducting devices, so that comparison is a strict expected failure in the same test and is listed as keel:study:c0-eq3.
   * - R4
     - high
     - yosys-abc stopped on an assertion when it had only inverters, NAND3, NAND4 and NOR3 to map onto, so no routed block could be made.
     - The first block is a structural keel_hv netlist that the flow takes without ABC. keel_hv_nand2_1 and keel_hv_nor2_1 come first after the release, with a synthesised copy of the block.
     - ``make block`` in CI and ``signoff`` routed
     - Covered for the first block. flow/demo/comparator.v goes to the flow through SYNTH_NETLIST_FILES, ``make block`` runs in CI, and the routed check passes (doc/block.rst). The synthesised copy is listed as keel:block:synth.
   * - R5
     - high
     - Yosys opt_clean and the flow's eliminate_dead_logic remove cells whose outputs drive nothing, so the antenna and spare instances would be lost and the routed check would miss them.
     - ``(* keep *)`` on those instances and set_dont_touch in a pre-floorplan hook.
     - ``signoff`` routed, its items for the antenna and spare cells
     - Covered for the two fillers, the tie, spare and antenna cells and the output buffers, which carry ``(* keep *)`` and dont_touch from flow/demo/keep.tcl and are placed in the routed block (tests/test_block_netlist.py, keel.placed in ``make block``, ``signoff`` routed). The spare cell has signal ports now (second review, case 1), with its outputs left open and the instance kept. keel_hv_antenna_1 stands in the block the same way, on the routed net differ[2].
   * - R6
     - medium
     - Sixteen row cells give 16 x 33 = 528 junctions, and a landing run lays at most 500.
     - At most 15 row cells while we can. Past that, the documentation names the junctions that only a release run lays.
     - ``signoff`` abutment, which notes any junction it did not lay
     - Covered now. The eight row cells (six logic and tap cells and the two fillers) give 8 x (2 x 8 + 1) = 136 junctions, well under 500, and the abutment check of ``signoff run`` reports no violation on 136 side-by-side junctions, so every landing run lays them all.
   * - R7
     - medium
     - The 2-core column of the CI budget was not derived from the 8-core one. With far more jobs than cores, the total on 2 cores passed 60 minutes.
     - The budget is kept in core-minutes (at most 100), and each stage is measured on this machine and under ``taskset -c 0,1``.
     - the measured times in doc/ci_budget.rst, renewed when a stage changes
     - See doc/ci_budget.rst.
   * - R8
     - medium
     - A change of alpha did not have to reach every view. The schematics were written over their committed copies and never compared, the report could not hold the hash of its own commit, nothing tied the library's alpha to the study's pick, and the spare cell holds two chains with different alphas.
     - Schematics are built into build/schematic/ and held to cells/\*.spice by [[rebuilt]]. The report names its command and a digest of its inputs. Alpha is recorded per chain, and a test holds each chain's alpha to the study's pick.
     - ``signoff`` rebuilt, and the study test
     - Covered now. [[rebuilt]] holds cells/\*.spice, cells/\*.v, lef/, lib/, doc/taper_results.rst and keel/alpha.toml, each Liberty cell carries its chain's alpha as the user attribute keel_nmos_alpha or keel_pmos_alpha, and the report names its command and a digest of its inputs. tests/test_alpha.py reads each chain's widths from the committed cells/CELL.spice and holds them to W_0 alpha^i with the alpha read from keel/alpha.toml itself, within half the 5 nm grid. A pick moved by +0.02 or -0.05 fails it, as does a chain with its rail and output widths swapped.
   * - R9
     - medium
     - The NOR3 chain drives the rising edge, but the score used the 90 % to 10 % fall time. That edge runs through the parallel NMOS and did not move with alpha (129.7 ps against 130.2 ps for the inverter).
     - Every metric is taken on the edge that the chain drives, the fall for an NMOS chain and the rise for a PMOS chain.
     - a study unit test on the edge chosen for each stack
     - Covered now. keel/taper/bench.py takes the chain's edge from the chain's kind (the output fall for NMOS, the rise for PMOS). tests/test_taper_bench.py runs the bench on keel_hv_nand3_1_a100 and keel_hv_nor3_1_a100 and compares every figure with a plain deck's fall and rise, and the same bench with the edges swapped fails that comparison.

Second round
------------

The review of the taper study and the row cells added the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 15 15

   * - finding
     - severity
     - failing case
     - fix
     - covered by
     - status now
   * - R10
     - high
     - A committed study configuration named a fixed list of variants, so a refinement variant (nand4 at 0.825, say) was refused by ``signoff extract`` and ``make study`` failed.
     - The study writes build/taper/taper_study.toml on each pass, listing that pass's variants.
     - a study run with a refinement pass in CI
     - Covered now. Every ``make study`` writes build/taper/taper_study.toml for its first pass (15 variants), again for each step of the pick's search (one variant of each stack whose bracket is still open, 21 variants over 8 steps in the run that picked the present alphas) and for the bare chains, and extracts each through it.
   * - R11
     - high
     - ``make study`` wrote the report and the pick over their committed copies, so [[rebuilt]] compared each file with itself.
     - The study writes only build/taper/. ``make views`` copies the report to doc/taper_results.rst, and [[rebuilt]] holds the committed copy to the one just built.
     - ``signoff`` rebuilt, and the alpha test (R8)
     - Covered now. ``make views`` copies the report to doc/ and the pick to keel/alpha.toml, which keel/stack.py reads, and [[rebuilt]] holds both to the ones just built. The alpha test is the one of R8.
   * - R13
     - high
     - The block's netlist goes to the flow through SYNTH_NETLIST_FILES, so the flow never reaches hilomap, the only step that inserts tie cells, and a spare input written as a constant would get no keel_hv_tie_1.
     - flow/demo/comparator.v instantiates keel_hv_tie_1 and wires HI and LO to the spare cell's inputs by routed nets. The platform names keel_hv_tie_1 in TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT for later synthesised blocks.
     - keel.placed in ``make block``, and ``signoff`` routed
     - Covered now. tests/test_block_netlist.py holds every spare input to a net of the tie cell and no constant, keel.placed fails a committed DEF case that lacks keel_hv_tie_1 (tests/test_placed.py), and the routed block places one tie and one spare cell.
   * - R12
     - high
     - The spread was divided by the reference's spread, which can be a few ps at 0.3 ns, so the spread term of every tapered variant grew without limit and decided the pick alone.
     - The spread is divided by the reference's 50 % delay at the same corner, slew and load.
     - a score test with a zero reference spread
     - Covered now. keel/taper/score.py divides the spread by the alpha = 1 delay. tests/test_taper_score.py scores a variant with a 0.02 ns spread against a reference whose spread is zero and gets the finite 0.2 x 0.1 term.

The logic check of ``signoff run`` simulates each cell's transistors against its Verilog model and passes for all five logic cells at tt, ss and ff. The liberty and arcs checks read lib/keel_hv_tt.lib, lib/keel_hv_ss.lib and lib/keel_hv_ff.lib, which ``make lib`` writes (doc/characterisation.rst), and pass for all five logic cells at all three corners.

Second review
-------------

The second review of the plan (issue 4) gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 12 24

   * - case
     - failing case
     - fix
     - covered by
     - status now
   * - 1
     - The spare cell has no signal ports, so its spare gates can never be used. A block that places keel_hv_spare_1 and later needs its NAND3 for a metal-only repair cannot have it. The inputs are wired inside the cell to its own tie devices, so the netlist cannot name the gate's pins, the LEF turns the gate's metal into OBS, and Liberty has neither function nor arcs. The cell still passes DRC, LVS, abutment, its stated bench and placement. The case held for the plan, whose cells table says "no signal ports".
     - Each spare gate (NAND3, NOR3 and inverter) gets input and output pins, with its logic and arcs in every view. Its unused inputs are held from keel_hv_tie_1 through routed nets of the block, so a repair changes only metal.
     - ``signoff`` lef, logic and arcs on the spare cell
     - Covered now. keel_hv_spare_1 has the pins A1 B1 C1 Y1, A2 B2 C2 Y2 and A3 Y3, with their functions and arcs in the Verilog, Liberty and LEF views, and ``signoff run`` passes lef, logic and arcs on it at tt, ss and ff. In the block its inputs come from keel_hv_tie_1 by routed nets (R13).

Third round
-----------

The third round read the plan's sections on sequential cells, domino gates, the CI budget and the order of work from item 8 (R15 to R18), and second simulations of the built study, written apart from keel/taper, gave R19 to R22. R15 to R18 concern cells and a block that are not built yet, so their status names what will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 7 24 24 18 23

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status now
   * - R15
     - high
     - Setup and hold tables on the eight-slew index of keel/characterise/grid.py at three corners would take about 39 core-minutes, against 8 budgeted.
     - Constraint tables have their own index of three D slews by three CLK slews, eight bisection steps, and a budget of 12 core-minutes.
     - the flip-flop's stage times in doc/ci_budget.rst
     - Covered now. keel_hv_dff_1's setup and hold tables are three D slews by three CLK slews (5 ps, 0.3 ns, 3 ns), each value by eight bisection steps inside one ngspice job, and its characterisation took 502 s of ngspice CPU over the three corners (8.4 core-minutes) in the ``make lib`` run of the commit that added it, against the 12 budgeted.
   * - R16
     - medium
     - keel_hv_dfrtp_1 added after the registered block would have nothing that instantiates it, so the routed check would fail on its landing.
     - keel_hv_dfrtp_1 lands with a RESET_B port on the block and some registers of that kind.
     - ``signoff`` routed
     - Open. keel_hv_dfrtp_1 is not built yet (signoff/pending, keel:cell:later).
   * - R17
     - medium
     - The plan placed domino chains in the paper's first category, while the study's sweep then found category 1 only for the four-high chain.
     - The claim is removed, and each domino chain's category is measured at its own node load.
     - the domino gates' study run
     - Open, as no domino gate is built. The study now finds category 1 for every bare chain (R20), below r = 0.43 for the three-high NMOS chain at tt, which a dynamic node with an inverter on it (r of about 2) does not reach.
   * - R18
     - low
     - This flow reads CTS_BUF_LIST, not CTS_BUF_CELL, so a platform that set only CTS_BUF_CELL would leave the clock tree's buffers to the tool.
     - The platform sets CTS_BUF_LIST, and the block report prints the masters in the tree.
     - the block report
     - Open. The block has no clock yet, and the platform sets neither variable.
   * - R19
     - high
     - Rescored from the study's figures with each weight moved by 0.05, the worst score rose strictly as alpha fell for every stack, so the best tapered alpha was always the measured alpha nearest 1 (0.95 after one refinement pass, 0.975 after two).
     - Each chain takes the smallest alpha whose worst score is at most 5 % above the untapered chain's, found by bisection over the drawn layouts with a fixed number of steps.
     - tests/test_taper_score.py (a rising score table, searched from two different starting sets to the same answer), and the study run
     - Covered now. ``make study`` bisects in at most 8 steps from the bracket of the first pass (1, 0.9, 0.85, 0.8, 0.7) and ends on neighbouring layouts for every stack: nand3 takes 0.9437 (worst score 5.00 % above alpha = 1, the next layout 0.943 outside), nand4 0.956 (4.93 %) and nor3 0.92 (4.95 %). The report gives the alphas that 3 % and 8 % would give by interpolation between measured alphas (0.965 and 0.914 for nand3), and states that every measured worst score rises as alpha falls across the limit. The library, its extraction, Liberty and block were rebuilt at these picks. The step-rule repair (R26) moved the nand3 pick to 0.945, where 0.9437 scored 5.02 % above alpha = 1.
   * - R20
     - high
     - The chain bench swept r from 0.5, so the listed misses of category 1 for the three-high chains described the sweep and not the chains.
     - r from 0.02 to 20, with each load also given on the paper's scale, (C_L + C_out) / C_0 of equation (3).
     - tests/test_taper_chains.py and tests/test_taper_c0.py (range, paper scale at one point, C_out against its junction figures), and the study run
     - Covered now. Categories 1, 2 and 3 appear for nand3, nand4 and nor3 at tt and ss, so the two category-1 rows left signoff/pending. The 1 to 2 boundary lies at r = 0.43 and 0.41 (nand3, tt and ss), 0.52 and 0.50 (nand4) and 0.13 and 0.053 (nor3), which is 5.6, 4.7, 6.1, 5.2, 2.7 and 2.1 on the paper's scale. On that scale our lightest load is already 2.1 to 2.6, because C_out is 0.81 to 1.80 fF against an equation (3) C_0 of 0.35 to 0.98 fF, so the paper's 0.87 and 1.2 lie below our range. The nor3 chain's category 1 rests on gains of 0.43 % (tt) and 0.16 % (ss) in delay at r = 0.02, against 4 % (nand3) and 8 % (nand4).
   * - R21
     - medium
     - The short-circuit energy took off a 1 ps stepped input's charge, which leaves a negative figure at a fanout of one inverter, where the score stops.
     - The energy is VDD times the integral of the smaller of the load inverter's two source currents, each clipped at zero in the direction from VDD to VSS. The stepped figure is kept as the second method.
     - tests/test_taper_bench.py (one inverter and no wire on the output), tests/test_taper_cross.py (both methods at one point)
     - Covered now. At one keel_hv_inv_1 with no wire on the output (nand3 at alpha = 1, input A, tt, 20 ps) the figure is 0.112 fJ, where the stepped method gives -3.00 fJ. At the rated load (input A, tt, 0.3 ns) the two give 14.33 and 14.45 fJ, within the test's 5 %, and the stepped one lies 0.7 % from the supply energy less C V^2.
   * - R22
     - medium
     - alpha_min took the narrowest device as 0.26 um, but the drawn output contact needs 0.30 um of Activ, so alpha 0.78 on a seven-high chain passed the check and then failed to draw.
     - alpha_min from the narrowest width that the layout contacts, TEMPLATE.narrowest_device (Cont and 0.07 um of Activ on each side), which keel/cells/draw.py also reads.
     - tests/test_stack.py and tests/test_template.py (0.295 and 0.30 um, and the seven-high chain at 0.78, 0.7937 and 0.7938)
     - Covered now. alpha_min is 0.500 for the three-high NMOS chains, 0.630 for the four-high and 0.333 for the PMOS chain, and every alpha of the study lies above it.

The fourth round (R23 to R27) read the plan's step-rule repair and profiled the characteriser's and the study's own decks. R24 and R25 concern the synthesised block and the drives issue, which will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 7 24 24 18 23

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status now
   * - R23
     - high
     - A step-reference bench over the whole grid at a 0.25 ps step costs about 46 core-minutes, and the ramp_only_step fault reruns the step test in a copy, so the repair would break the CI budget.
     - CI runs the reference at fixed points of each corner; the whole grid is a named target run when the rule changes.
     - tests/test_step_reference.py, ``make step-reference``, doc/characterisation.rst (Step reference)
     - Covered now. The CI test runs 24 points (three a corner of keel_hv_inv_1 and keel_hv_nand3_1 A to Y at tt, ss and ff, and of keel_hv_nor3_1 C to Y and keel_hv_nand4_1 D to Y at ss) for 203.5 s of ngspice CPU, and every point passes, the closest at 0.54 of the bound. The whole-grid target passed all 224 points of inv_1 and nand3_1 A to Y at tt and ss, the worst at 0.37 of the bound. The fault still runs only tests/test_characterise_step.py, and the patched rule reads the keel_hv_buf_1 fall transition 3.1 % long there.
   * - R24
     - high
     - keel_hv's Liberty states no max_fanout, and RESET_B into every reset flip-flop is left unbuffered.
     - Every corner's Liberty states default_max_fanout 8; the block's SDC sets it too.
     - the drives issue's Liberty test and the synthesised block's sign-off
     - Open, with those issues.
   * - R25
     - high
     - The block sign-off reruns the bench about 60 times, which would take CI near 70 minutes on 2 cores.
     - The bench is bounded by cycle counts to about 4 s for all runs, and ``--only function`` is measured before the block enters CI.
     - the synthesised block's stage times
     - Open, with the synthesised block.
   * - R26
     - medium
     - The settle check passed with 1 % of the swing still to come, up to 10.8 fJ at ss and 120 fF.
     - Each window ends on a settle tolerance from the energy bound, and its length comes from long-window runs at every corner.
     - tests/test_characterise.py (just inside and just past the tolerance, the tolerance at three loads), the long-window runs in doc/characterisation.rst (Time step), the step-reference bench
     - Covered now. The output must end each window within 0.1 fJ / (vdd (C_L + 5 fF)) of its rail, 0.27 mV at 120 fF and 3.0 V. The window is the ramp plus 1.5 ns plus 105 ns per pF, from runs of every logic cell over the whole grid at tt, ss and ff (slowest: the NOR3s at ss, 11.83 ns at 120 fF). The flip-flop, the gate bench and the chain bench have windows of their own, chosen the same way.
   * - R27
     - medium
     - The flip-flop's searches ran every trial at a fixed 20 ps step, and a second simulation found one ff hold 1.5 to 2.3 ps optimistic.
     - One step a search, from its reference run, for the reference and every trial, held by a 1 ps scan at the tt middle point and at the ff point.
     - tests/test_characterise_flop.py (the step rule, the replay's checks of the step), tests/test_dff_cross.py (the two scans)
     - Partly covered. Every search now runs at a twentieth of its reference's Q transition (3.7 to 8.3 ps). The tt middle setup is 58.43 ps against 58 ps by the scan. The ff hold stays 117.66 ps against 120 ps by the scan, a listed miss: the same search at a 1 ps step also gives 117.66 ps, so the step is not its cause, and the two benches start the master keeper's inner node at different levels. The searches now cost 1.4 to 1.9 times more time points than at the fixed 20 ps step, and keel_hv_dff_1 takes about 3 core-minutes a corner at ff (doc/ci_budget.rst).
