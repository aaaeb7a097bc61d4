Characterisation
================

Every logic cell of keel_hv is characterised by our own ngspice runs on the netlist that ``signoff extract signoff/keel_hv.toml`` writes (build/extracted/CELL.spice), which is the netlist that the arcs check of ``signoff run`` simulates again. ``make extract`` writes those netlists and ``make lib`` runs keel/characterise, writes build/lib/keel_hv_tt.lib, keel_hv_ss.lib and keel_hv_ff.lib with keel/liberty.py, and writes the Verilog models with their specify delays from the tt Liberty. ``make views`` copies them into lib/ and cells/, and [[rebuilt]] holds the committed copies to the ones just built.

Corners
-------

The characteriser reads its corners from signoff/keel_hv.toml, merged by name with the locked signoff/keel_hv.limits.toml that it includes. The locked specification names tt and ss, and our configuration adds ff, the fast corner at which the block is timed for hold. ``signoff run`` judges the logic and arcs of every cell at all three.

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - temperature
     - MOS models
     - Liberty
   * - tt
     - 3.3 V
     - 25 C
     - cornerMOShv.lib, section mos_tt
     - lib/keel_hv_tt.lib
   * - ss
     - 3.0 V
     - 125 C
     - cornerMOShv.lib, section mos_ss
     - lib/keel_hv_ss.lib
   * - ff
     - 3.6 V
     - -40 C
     - cornerMOShv.lib, section mos_ff
     - lib/keel_hv_ff.lib

These three corners are the only conditions at which the library is characterised and judged. Other pairings of process, supply and temperature within their span, such as fast devices at 3.6 V and 125 C, are not covered by any of the three Liberty files.

The Liberty process figure (nom_process and the process of the operating conditions) is 1 at every corner, as in the kit's own sg13g2_stdcell Liberty files. The corner is named by the library (keel_hv_ff) and its operating conditions.

ngspice runs with PDK=ihp-sg13g2 and a copy of the kit's .spiceinit in each run folder, so that the models and the PSP OSDI files are found.

Measurements
------------

Every input-to-output arc is its own job, with the other inputs at the levels under which the output follows the switching input. The levels are found from the cell's Liberty function, so a NAND holds its side inputs high and a NOR holds them low. Where a function allows more than one side state, every state is simulated and each grid point takes the slowest one. Each input position of a stack is its own arc.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - how it is measured
   * - delay
     - cell_rise, cell_fall
     - 50 % of the input to 50 % of the output
   * - transition
     - rise_transition, fall_transition
     - 20 % to 80 % of the output swing (slew_derate_from_library 1)
   * - internal energy
     - rise_power, fall_power (pJ)
     - supply charge over the edge's window times vdd, less the static supply current times the window, less C_L vdd^2 when the output rises
   * - pin capacitance
     - rise_capacitance, fall_capacitance
     - charge drawn from the input source over the edge's window, over the swing, at the middle grid point (0.3 ns, 15 fF), the largest over the pin's arcs
   * - output capacitance (cells with no input)
     - capacitance of the output pin
     - the imaginary part of the pin's admittance at 1 MHz over 2 pi 1 MHz, with the pin held at its level by a source; the job fails unless the pin is held through at least 1 uS and rests within 1 % of vdd of its level
   * - input capacitance (cells with no output)
     - capacitance, rise_capacitance, fall_capacitance of the input pin
     - the charge over the swing from 0 to vdd, integrated by the trapezoid rule from the pin's small-signal capacitance (as for an output) at 33 evenly spaced levels; the job fails unless the capacitance is positive at every level
   * - leakage
     - leakage_power with when, cell_leakage_power
     - supply current times vdd at the operating point of every input state, and their mean; a cell with no output adds the power of its input sources, which is where its diode's current comes from

We take the input capacitance of a cell with no output quasi-statically, because a transient through the kit's dantenna stalls in ngspice. The model's current steps at -3 vt, where it changes from the forward branch to the reverse one with its soft breakdown term (nbv = 48.9), and its 0.7 us transit time turns that step into charge. At tt a 0.5 ns ramp took 5.8 million time points and gave a falling-edge charge 32 times under the rising one's, and at ss the run was stopped after ten minutes. For a quasi-static model the integrated capacitance is the charge that an edge would draw.

The thresholds (50 % for delays, 20 % and 80 % for transitions) are set once in keel/characterise/grid.py, and both the decks and the Liberty header take them from there. The input is a straight ramp from rail to rail in slew / 0.6, so its 20 % to 80 % time is the table's slew, as ``signoff`` assumes by default. Each job applies a rising and then a falling input edge at every grid point, in one transient per point. Each edge has a window of the ramp plus 1.5 ns plus 105 ns per pF of load, and a job fails unless the output has settled at the end of every window (Time step, below).

Flip-flops
~~~~~~~~~~

keel_hv_dff_1 is characterised by keel/characterise/flop.py, with 52 ngspice jobs at each corner on the extracted netlist. The stored state of every run is set with ``.nodeset`` on the master and slave nets (m, mb, s, sb), and each run checks that Q starts at the intended level. A netlist without those nets fails before any job starts.

- CLK to Q. One deck holds two instances on the same CLK edge, one whose Q rises and one whose Q falls, with D set up long before the edge. The grid is the delay tables' CLK slew by Q load, and the time step follows the Q transition as for the gates.
- Setup and hold of D against the rising CLK, for D rising and D falling, on their own index of three D slews by three CLK slews (5 ps, 0.3 ns and 3 ns, the first, middle and last of the delay tables' slews), review R15.
- Minimum pulse width of CLK high and low at the same three CLK slews. Each value is the wider of the two stored levels. A pulse shorter than the CLK ramp is a runt that still crosses 50 % at both of its times.
- Energy. One deck toggles CLK with D held and Q equal to D, which gives the clock-only energy that a clock tree pays every cycle and the CLK capacitance. Another toggles D with CLK low and with CLK high, for the D energy and capacitance. Q's energy is the whole edge less the clock's own rising-edge energy, so that a timer adding the two gets the edge. The CLK power table carries no ``when`` and is the mean of the two held states. The DC leakage of the starting state is taken off each energy, not the current at the end of the window, because the keeper stacks still draw about 11 nA 1 ns after an edge.
- Leakage in all eight stored states of CLK, D and Q, from one operating point that holds eight instances.

Each constraint is a bisection of the offset that runs whole inside one ngspice job: a reference run with a long setup, both ends of the bracket, and then exactly eight midpoints. keel/characterise/search.py replays the search from the job's log with the same rule, checks every offset and judges each run again, and a mismatch, a bracket whose ends do not differ or a garbled line fails the job. A run passes when Q ends within 1 % of the new rail, does not cross back over half the swing, and its CLK to Q delay is at most 10 % above the reference run's. For hold, Q must keep D's level from before its edge. The pulse width takes the same criterion, because a pulse that stores and holds the value without pushing CLK to Q out by more than 10 % is one that a timer can use on the same terms as a setup. The Liberty value is the passing end of the bisection, with no margin added, because ``signoff run`` requires the cell to work at each constraint and to be disturbed 30 % short of it.

The setup and hold brackets are centred on the race that the reference run measures (D to the master node less CLK to clkn for a rising D, or to clkp for a falling D), moved by +0.12 ns for setup and -0.04 ns for hold, with a half-width of 0.128 ns plus a sixteenth of the D and CLK ramps, about 1.5 ps a step at the middle point. Pulse brackets run from 0.02 ns to the CLK ramp plus 1 ns. Brackets of a fixed width did not hold the constraint once the extracted netlist replaced the schematic. The margins of the race-centred bracket were set on this layout at tt.

Time step
~~~~~~~~~

ngspice's meas interpolates linearly between the time points of the run, and the cells take a step close to the largest allowed through a smooth edge. An output edge that spans only two or three steps therefore reads long. With a step set by the input ramp alone, keel_hv_buf_1 at tt (0.3 ns, 3 fF) had a 46.44 ps rise transition in the Liberty against 41.69 ps from a fixed 0.25 ps step. A step set by the input ramp is also the costly one: it ran the whole window of the sharpest slews at 1 ps or less, where the output edge is 95 to 680 ps long. The step of every point therefore follows the output edge (keel/characterise/deck.py, ``stepped_transient``):

- The input ramp is a PWL source of 20 equal straight pieces, followed by flat corners 1, 2, 4 and so on to 128 ps after its end. Every corner is a breakpoint, so ngspice takes at least 20 points on the ramp at any step, and the charge drawn by the input and the inner nodes' answer to a sharp edge are resolved.
- The point runs first at the 20 ps ceiling. Where a twentieth of the shorter of the two measured output transitions is finer, the point runs again at the same ceiling with a PWL source of its own for each output edge, whose corners lie that fine step apart from 40 ps before the edge's first threshold crossing to 40 ps after its second. The solver takes a point at every corner, so the edge gets the fine step and the rest of the window keeps the ceiling. The figures are taken from the second run.
- A job fails if any transition in its tables spans fewer than 10 steps, or if ngspice stops a transient short ("Timestep too small"). The step of every point is printed with its figures, so the check reads what was run.

The flat corners after the ramp were added once keel_hv_nor3_1 B to Y at ff (5 ps, 60 fF) read a fall energy 0.22 fJ from the reference at the 20 ps ceiling, and 0.05 fJ with them. The breakpoint sources replaced a second run with the fine step as the ceiling of the whole window, which took 19 % more time points on the thirteen cells other than the flip-flop (5.88 million against 4.94 million, at tt, ss and ff). The chain bench of the taper study keeps that older second run, because its plateau is read from the waveform after Y's edge.

Each window ends on a settle tolerance taken from the energy bound: the output must be within 0.1 fJ / (vdd (C_L + 5 fF)) of its rail, the level at which the charge still to move on the load and on the cell's own output is worth 0.1 fJ. That is 0.27 mV at 120 fF and 3.0 V, and 5.1 mV at 1 fF and 3.3 V. The window's allowance after the ramp, 1.5 ns plus 105 ns per pF, comes from long-window runs of every logic cell over the whole grid at tt, ss and ff, which recorded the last time the output lay outside the tolerance. The slowest tail is the NOR3 (keel_hv_nor3_1 and the NOR3 of keel_hv_spare_1) at ss with a 5 ps falling input, which needs 0.66 ns at 1 fF, 1.72 ns at 15 fF and 11.83 ns at 120 fF. The constant part is longer than the output needs, because the inner nodes of a stack keep drifting after the output has settled: with an allowance of 0.8 ns plus 105 ns per pF, the keel_hv_nor3_1 C to Y rise delay at ss (5 ps, 1 fF) read 122.3 ps against 123.3 ps with the earlier 1.7 ns window, and its fall energy was 0.5 fJ lower. The earlier check passed with 1 % of the swing still to come, up to 10.8 fJ at ss and 120 fF (review R26).

The taper study's gate and chain benches and the flip-flop's CLK to Q deck use the same rule.

Flip-flop step and windows
~~~~~~~~~~~~~~~~~~~~~~~~~~

keel_hv_dff_1 follows the same rule in keel/characterise/flop.py, with windows and searches of its own.

- CLK to Q. The CLK ramp has 20 pieces, and ``stepped_transient`` takes the step from both Q edges after the CLK edge. Each window is the ramp plus 1.2 ns plus 42 ns per pF, and the job fails unless Q ends it within the settle tolerance of its rail.
- Clock and data energy. Nothing switches Q, so both benches run at the 20 ps ceiling with 20-piece ramps and a window of the ramp plus 1.5 ns. The job fails unless Q ends each window within the settle tolerance for its 15 fF, and each driven net (clkn, clkp, dn, m, mb, s, sb) within the tolerance of a node of 5 fF alone (6.1 mV at 3.3 V) of a rail. The inner nodes of the keeper stacks float between two devices that are off, so they are not checked.
- Constraint searches. The reference run goes first at the 20 ps ceiling, and again at a twentieth of Q's 20 % to 80 % transition where that is finer. Every trial then runs at that step, because a failing trial has no Q edge to follow (review R27). The log gives the step and both transitions in a ``keel step`` line and the step of every run. keel/characterise/search.py fails the job unless the step is the rule's, the transition spans 10 steps or more and every run took the search's step. The steps came out at 5.1 to 5.4 ps at tt, 7.7 to 8.3 ps at ss and 3.7 to 3.9 ps at ff.

The allowances come from long-window runs of the CLK to Q deck (4 ns plus 150 ns per pF) and of both energy benches (4 ns) over the whole grid at tt, ss and ff, which recorded the last time Q or a driven net lay outside its tolerance. The slowest Q edge is the rise at ss after a 5 ps CLK slew, at 0.86 ns after the ramp at 1 fF, 1.21 ns at 15 fF and 5.82 ns at 120 fF. The slave nets settle later than Q at small loads (1.06 ns at ss and 1 fF), so the constant covers them too. In the energy benches the master's held node is the slowest, 1.30 ns after a sharp rising CLK at ss. Against the long windows, no CLK to Q delay or transition moved by more than 0.03 ps, and the supply charge differs by at most 0.23 fJ (ff, 120 fF), under 0.02 % of that edge's energy.

A trial rests until its first edge starts at 20 ps, and it ends 0.2 ns after the time at which Q of a run pushed out by the allowed 10 % would have settled within 1 %. That time is counted from the trial's last 50 % point of CLK or D, as the reference's Q settled from its own CLK edge. The reference keeps its long setup and its full window. With the margin at 3 ns, every one of the 144 constraints at tt, ss and ff came out the same, as it did with 0.15 ns. The D and CLK edges of a search are plain straight ramps, since a search measures no charge. With 20 pieces, three searches at ff took 11 to 18 % more time points and moved by 0.09 ps at most.

The figures below are from ``python -m keel.characterise keel_hv_dff_1 --corners tt ss ff --workers 2`` at commit 47e9d36 on 2026-12-23 under ``taskset -c 2,3``, against the job records of the earlier rule on the same machine (four cores). The ngspice CPU of one time point varied by about 15 % between runs of the same decks on this machine, so the ff corner, at 177.3 s, holds the 180 s budget with little to spare.

.. list-table::
   :header-rows: 1

   * - corner
     - earlier rule: time points, ngspice CPU (s)
     - this rule: time points, ngspice CPU (s)
   * - tt
     - 244,452, 91.1
     - 416,219, 163.9
   * - ss
     - 231,234, 82.6
     - 324,669, 124.6
   * - ff
     - 255,855, 96.5
     - 512,850, 177.3

Against the committed Liberty of the earlier rule, no CLK to Q delay moved by more than 0.50 ps (ff cell_fall, 0.3 ns, 120 fF) and no transition by more than 0.13 ps. The largest constraint moves are the ff high pulse at a 5 ps CLK slew (178.29 ps to 182.15 ps), the ss hold of a rising D at 5 ps D and 3 ns CLK slews (331.88 ps to 328.65 ps) and the tt hold of a falling D at 3 ns D and 5 ps CLK slews (-286.26 ps to -283.18 ps). Each is within one halving of its bracket. 25 of the 126 constraint figures moved by more than 0.5 ps.

tests/test_dff_cross.py holds two constraints against a deck of its own, which stores the old level with a sharp CLK pulse and applies the same pass criterion on a 1 ps grid of offsets at a 1 ps step, 5 ps each side of the search's figure:

.. list-table::
   :header-rows: 1

   * - constraint
     - search
     - scan
   * - tt setup of a rising D, 0.3 ns D and CLK slews (the middle of the table)
     - 58.43 ps
     - 58 ps
   * - ff hold of a rising D, 0.3 ns D slew, 3 ns CLK slew
     - 117.66 ps
     - 120 ps, a listed miss

The ff hold is the point of review R27 (117.74 ps listed, 119.3 ps by a second simulation). The step is not its cause, since the same search at a 1 ps step also gives 117.66 ps. The two benches start from different states. The master keeper's inner node mkn lies between two devices that are off. The search's operating point (set with ``.nodeset``) leaves it at its DC level of 1.63 V, while after the scan's storing CLK pulse it sits at -0.28 V, and still does 10 ns later. A rest of 0.8, 3 or 10 ns before the capturing edge left the scan's boundary at 120 ps. We take the start of mkn, which meets m once clkp rises, to be the cause, but no run has set mkn alone. The search's bench is unchanged in this step, and the miss stays listed.

Step reference
~~~~~~~~~~~~~~

The step rule is held against a reference of our own in keel/characterise/reference.py. The reference runs the same arc deck in one pass at a fixed 0.25 ps step over the earlier long windows (the ramp plus 1.5 ns plus 200 ns per pF). Both sides go through the characteriser's own table code, so the figures compared are the Liberty figures. Every delay, transition and internal energy of both edges is compared at every point, and a figure passes within either of its two limits:

.. list-table::
   :header-rows: 1

   * - figure
     - bound, from the reference
   * - delay, transition
     - 0.5 ps or 0.5 %
   * - internal energy
     - 0.2 fJ or 1 %

A missing or garbled run of either side, or an output that has not settled, fails the comparison.

tests/test_step_reference.py runs three fixed points of each arc in CI: the 5 ps slew at 1 fF and at 120 fF, and the 3 ns slew at 120 fF. The arcs are keel_hv_inv_1 and keel_hv_nand3_1 A to Y at tt, ss and ff, and keel_hv_nor3_1 C to Y and keel_hv_nand4_1 D to Y at ss. C and D are the inputs at the rail, whose edge moves the charge of every inner node of the stack, and they have the longest delays of their cells at 5 ps (1 fF and 120 fF) in the ss Liberty. A point past the bound is kept as a listed miss with its figures. In a run of ``python -m pytest -q -s tests/test_step_reference.py`` at commit d5e67e6 on 2026-12-23, under ``taskset -c 0,1``, the 24 points cost 4.3 s of ngspice CPU for the characteriser's decks (43,866 time points) and 199.2 s for the reference (3.71 million), and the file took 110 s. Every point passed. The closest point is keel_hv_nor3_1 C to Y at ss (5 ps, 120 fF), whose fall energy is 3.406 fJ against 3.513 fJ, 0.54 of the bound.

``make step-reference`` compares the whole grid of keel_hv_inv_1 and keel_hv_nand3_1 A to Y at tt and ss, or the arcs and corners given with ``ARGS="--arc CELL PIN OUTPUT --corners CORNER..."``. It writes build/step_reference/report.txt with the worst figure of each point, the worst overall and the CPU of both sides, and fails if any point is past the bound. It is run whenever the step rule or the windows change. Each arc is one job a side, as in ``make lib``.

The run recorded here is ``python -m keel.characterise.reference`` (the command of ``make step-reference``) at commit d5e67e6 on 2026-12-23, under ``taskset -c 4-7`` with four workers, 7.2 minutes of wall time. No point lies past the bound, out of 224 points and 1344 figures. The worst figure is the keel_hv_inv_1 fall energy at tt (0.3 ns, 1 fF), 16.569 fJ against 16.495 fJ (+0.074 fJ), 0.37 of the bound.

.. list-table::
   :header-rows: 1

   * - arc
     - characteriser: ngspice CPU (s), time points
     - reference: ngspice CPU (s), time points
   * - keel_hv_inv_1 A to Y at tt
     - 3.2, 92,087
     - 119.7, 4,259,352
   * - keel_hv_nand3_1 A to Y at tt
     - 7.5, 90,215
     - 278.0, 4,259,352
   * - keel_hv_inv_1 A to Y at ss
     - 3.0, 82,427
     - 121.7, 4,259,352
   * - keel_hv_nand3_1 A to Y at ss
     - 6.7, 79,254
     - 276.0, 4,259,352
   * - all four
     - 20.4, 343,983
     - 795.5, 17,037,408

An earlier run of the same target at commit 1557039, before the flat corners after the ramp and the breakpoint sources, also had no point past the bound (worst 0.48 of it, a keel_hv_inv_1 rise transition at tt). Only inv_1 and nand3_1 were run over the whole grid. The other arcs are held at the CI points alone, and at ff only those of inv_1 and nand3_1 are.

Energy
~~~~~~

The internal energy of an output fall is negative where the input edge is sharp and the load small. When the input rises, the charge on the PMOS gate flows back into VDD and is paid for by the input source, and the matching share appears in the rise energy. For keel_hv_inv_1 at a 20 ps slew and 1 fF, the fall energy is -13.4 fJ at tt, -9.3 fJ at ss and -17.5 fJ at ff (build/characterise/CORNER.json of the ``make lib`` run below). The arcs check compares the sum of the rise and fall energy.

Grid
----

.. list-table::
   :header-rows: 1

   * - index
     - values
     - range the characteriser accepts
   * - input slew (ns)
     - 0.005, 0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.0
     - 0.004 to 3.2
   * - load (pF)
     - 0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.12
     - 0.0005 to 0.2

The loads run from a short wire (1 fF) to 120 fF, which is about twenty inputs of 5 to 7 fF, or a fanout of four with a long wire. The slews run from 5 ps to 3 ns. The cells' own transitions run from 11.5 ps (keel_hv_inv_1, output fall at ff, 5 ps and 1 fF) to 2.39 ns (keel_hv_nor3_1 A and the NOR3 of keel_hv_spare_1, output rise at ss, 3 ns and 120 fF), so every transition that a keel_hv cell drives within max_capacitance lies inside the slew index, and no table is read below its range. The characteriser fails a corner where any transition of its tables lies outside the slew index. The demonstrator block is checked against these ranges when it is routed. Each input pin carries max_transition and each output pin max_capacitance at the end of its index.

Runs
----

Each job is one ngspice process (``set num_threads=1``) in its own folder, build/characterise/CORNER/CELL/PIN_OUTPUT, and each cell has one more job per corner for its leakage. A cell with outputs and no inputs (keel_hv_tie_1) has one more job per corner, CORNER/CELL/outputs, for its outputs' capacitance. A cell with inputs and no output (keel_hv_antenna_1) has one job per input and corner, CORNER/CELL/PIN_capacitance. A pool of as many workers as the process may use CPUs runs the 102 jobs, 34 at each corner. keel_hv_spare_1 gives its leakage in all 128 states of its seven inputs. Nothing depends on wall-clock time. The last line of ``make lib`` gives the core use, the sum of the ngspice CPU times over the wall time times the workers.

.. list-table::
   :header-rows: 1

   * - run of ``make lib`` in the CI runs of doc/ci_budget.rst
     - wall, whole make lib (s)
     - wall, ngspice pool (s)
     - ngspice CPU (s)
     - core use
   * - ``taskset -c 2-7``, 6 workers
     - 321.5
     - 313.8
     - 1688.2
     - 90 %
   * - ``taskset -c 0,1``, 2 workers
     - 867.6
     - 860.0
     - 1661.4
     - 97 %

Results at the middle grid point
--------------------------------

Delays at an input slew of 0.3 ns and a load of 15 fF, from build/characterise/tt.json, ss.json and ff.json of the ``make lib`` run at the picked alphas of 0.9437 (nand3), 0.956 (nand4) and 0.92 (nor3) (ps, rise and fall of the output). That run predates the step-rule repair, which moved the nand3 pick to 0.945, and the table was not run again. The committed lib/ files hold the present figures.

.. list-table::
   :header-rows: 1

   * - cell
     - input
     - tt rise
     - tt fall
     - ss rise
     - ss fall
     - ff rise
     - ff fall
   * - keel_hv_inv_1
     - A
     - 165.1
     - 146.7
     - 210.5
     - 200.8
     - 136.1
     - 114.8
   * - keel_hv_buf_1
     - A
     - 205.8
     - 228.3
     - 293.6
     - 307.0
     - 156.3
     - 184.3
   * - keel_hv_nand3_1
     - A
     - 173.7
     - 192.0
     - 225.2
     - 274.3
     - 139.8
     - 146.6
   * - keel_hv_nand3_1
     - B
     - 186.0
     - 175.0
     - 238.8
     - 264.7
     - 151.8
     - 129.1
   * - keel_hv_nand3_1
     - C
     - 197.5
     - 156.7
     - 251.2
     - 251.9
     - 163.2
     - 108.9
   * - keel_hv_nand4_1
     - A
     - 177.0
     - 230.2
     - 231.5
     - 334.3
     - 140.0
     - 175.9
   * - keel_hv_nand4_1
     - B
     - 189.0
     - 221.1
     - 245.1
     - 336.7
     - 151.2
     - 163.5
   * - keel_hv_nand4_1
     - C
     - 200.0
     - 210.6
     - 257.3
     - 336.6
     - 161.7
     - 149.5
   * - keel_hv_nand4_1
     - D
     - 208.6
     - 200.6
     - 266.5
     - 334.2
     - 170.3
     - 135.9
   * - keel_hv_nor3_1
     - A
     - 254.7
     - 156.1
     - 342.3
     - 217.0
     - 203.4
     - 117.5
   * - keel_hv_nor3_1
     - B
     - 238.9
     - 173.5
     - 336.2
     - 234.9
     - 184.5
     - 135.0
   * - keel_hv_nor3_1
     - C
     - 224.2
     - 187.3
     - 328.5
     - 248.7
     - 167.2
     - 149.5
   * - keel_hv_spare_1
     - A1
     - 173.8
     - 192.2
     - 225.4
     - 274.6
     - 139.9
     - 146.8
   * - keel_hv_spare_1
     - B1
     - 186.2
     - 175.2
     - 239.1
     - 265.0
     - 151.9
     - 129.2
   * - keel_hv_spare_1
     - C1
     - 197.7
     - 156.9
     - 251.4
     - 252.2
     - 163.3
     - 109.1
   * - keel_hv_spare_1
     - A2
     - 255.1
     - 156.4
     - 343.0
     - 217.4
     - 203.7
     - 117.7
   * - keel_hv_spare_1
     - B2
     - 239.3
     - 173.8
     - 336.9
     - 235.2
     - 184.8
     - 135.3
   * - keel_hv_spare_1
     - C2
     - 224.6
     - 187.6
     - 329.2
     - 249.0
     - 167.5
     - 149.7
   * - keel_hv_spare_1
     - A3
     - 165.1
     - 146.7
     - 210.5
     - 200.8
     - 136.1
     - 114.8

Pin capacitances are 4.2 fF (keel_hv_buf_1) to 7.0 fF (keel_hv_nor3_1 A) at tt, and 4.0 to 6.7 fF at ss and 4.3 to 7.2 fF at ff. In the mean over the input states, leakage is 0.3 to 1.7 pW per cell at tt, 37 to 253 pW at ss and 0.9 to 5.7 pW at ff, the largest being keel_hv_spare_1 with its three gates. keel_hv_tie_1 leaks at the solver's floor, because no junction or channel in it has a voltage across it, and its outputs' own capacitance is 1.85 fF (HI) and 1.56 fF (LO) at tt.

Input position
--------------

On the edge that the chain drives, input A (next to the output) is the fastest only for sharp input edges. At a 20 ps slew and 1 fF the NAND3 output falls 43 ps after A and 60 ps after C, but at 0.3 ns A is the slowest (81 ps against 60 ps at 1 fF), and at 3 ns the output crosses 50 % before C does. The NOR3 rise behaves the same way. A slow edge on the device at the output turns it on only once its gate passes the inner node's voltage plus a threshold, while the device at the rail has its source at the rail, and the device at the output is also the narrowest of the tapered chain. On the edge of the parallel devices, A is the fastest input at every grid point at tt. This is a finding for the taper study and for the pin order, not something the characterisation hides.

Cross-checks
------------

``signoff run`` re-simulates one grid point of every delay and transition table, the pin capacitances, the leakage states and each pin's rise plus fall energy. In the sign-off run at the picked alphas of 0.9437, 0.956 and 0.92 (build/signoff/keel_hv/report.json of the ``make signoff`` run that passed with them), the largest difference in 240 delay and transition items over the three corners was 1.13 % (1.3 ps, keel_hv_nor3_1 B to Y rise delay at ss, 50 ps and 1 fF) among delays over 10 ps, and 7 ps (0.43 %) in absolute terms (keel_hv_nand3_1 C to Y fall transition at ss, 50 ps and 120 fF), against the check's 5 % or 2 ps.

tests/test_characterise_cross.py compares each kind of figure with a second measurement, on the inverter at tt with a 2 x 3 grid:

.. list-table::
   :header-rows: 1

   * - figure
     - characteriser
     - second measurement
     - bound
   * - delay, 0.2 ns and 1 fF
     - rise 56.84 ps, fall 43.32 ps
     - plain .tran deck with .meas: 56.85 ps, 43.34 ps
     - 3 %, and rise and fall must differ by over 10 %, so a swapped edge fails
   * - delay, 20 ps and 15 fF
     - rise 82.2 ps, fall 84.3 ps
     - 0.69 R C with R from the measured on-current: 67.2 ps, 70.7 ps
     - a ratio of 0.5 to 2
   * - internal energy, 10 fF added inside the cell on Y
     - rise energy up by 0.1124 pJ, fall by 0.0033 pJ
     - C vdd^2 = 0.1089 pJ
     - rise within 5 %, fall under 10 % of C vdd^2
   * - pin capacitance
     - 5.264 fF both edges
     - gate area times the kit's oxide capacitance (toxo of sg13g2_moshv_parm.lib), with overlap and wiring: 3.66 to 7.51 fF
     - the band, which half or twice the figure leaves
   * - pin capacitance
     - 5.264 fF
     - slow-ramp deck, source current integrated: 5.264 fF
     - 1 %

tests/test_characterise_step.py holds the transitions where the time step matters most against a plain deck with a fixed 0.25 ps step:

.. list-table::
   :header-rows: 1

   * - point
     - characteriser
     - fixed 0.25 ps step
     - bound
   * - keel_hv_buf_1 A to X at tt, 0.3 ns and 3 fF (the short edge of the review)
     - rise 41.74 ps, fall 40.86 ps
     - 41.69 ps, 40.79 ps
     - 2 %, and each figure nearer its own edge than the other, so a swapped edge fails
   * - the shortest transition in lib/ (keel_hv_inv_1 A to Y fall at ff, 5 ps and 1 fF)
     - 11.51 ps
     - 11.51 ps
     - 2 %

The fault ramp_only_step of signoff/keel_hv.toml applies tests/faults/ramp_only_step.patch, which brings back the step set by the input ramp alone, and the first test then fails: the buf_1 rise reads 46.44 ps, 11.4 % long. The shortest transition still passes under that patch, because its 5 ps input slew already gives the 1 ps floor step, about eleven steps on the edge.

The figures in these tables come from one run of the tests on 2026-12-22, after the step rule above. The tests hold the bounds, not the numbers.

Not covered yet
---------------

- Mismatch is not characterised.
- keel_hv_tap_1 has no logic and no arcs. Its stated bench (benches/tap.sp) bounds the DC current between the rails (at most 0.01 nA) and the capacitance that it adds (at most 1 fF) at every corner. The extracted netlist holds only wiring capacitance, so the well and substrate ties of the tap cannot be seen there. The routed check of ``signoff run`` judges them in the block.
