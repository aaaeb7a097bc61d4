Demonstrator block
==================

The demonstrator block shows that the keel_hv cells work in a real block. It is a 4-bit magnitude comparator with a parity output, written as a structural netlist of keel_hv cells (flow/demo/comparator.v), placed and routed by OpenROAD-flow-scripts on our own platform (flow/platform/keel_hv/), and judged by the routed check of ``signoff run`` on every landing.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - a[3:0], b[3:0]
     - input
     - the two operands
   * - gt
     - output
     - a > b
   * - lt
     - output
     - a < b
   * - eq
     - output
     - a = b
   * - par
     - output
     - XOR of all eight input bits

The netlist is taken by the flow as written (SYNTH_NETLIST_FILES), without ABC mapping, because yosys-abc stops on this cell set (review R4). A two-input NAND is a keel_hv_nand3_1 with two inputs tied, until keel_hv_nand2_1 exists. Every output is driven by keel_hv_buf_1. The netlist holds one keel_hv_fill_1, one keel_hv_fill_2, one keel_hv_tie_1, one keel_hv_spare_1 and one keel_hv_antenna_1 with ``(* keep *)``. The block needs no antenna repair, so the diode stands on differ[2], a routed net with six loads, and OpenROAD's repair_antennas would take the same master by its LEF class. The flow's tie insertion never runs on a netlist given through SYNTH_NETLIST_FILES (review R13), so the spare cell's seven inputs are routed nets from the tie cell: A1, B1, C1 and A3 from LO and A2, B2 and C2 from HI. Its outputs are left open, ready for a metal-only repair. flow/demo/keep.tcl, the pre-floorplan hook, connects the supplies and then sets dont_touch on the fillers, the tie, spare and antenna cells and the four output buffers (review R5). Timing-driven placement would otherwise remove the output buffers, and global_connect passes over instances that are already dont_touch. tests/test_block_netlist.py simulates the netlist with the cell models in Icarus Verilog over all 256 input vectors.

Flow
----

``make block`` runs flow/block.sh, which merges lef/ into one LEF, copies the kit's sg13g2.lyt, sg13g2.lyp and sg13g2.map into build/block/platform/, and runs the flow to the final GDS in build/block/. It then checks that the router left no violation, that every cell of [library] cells is placed (``python -m keel.placed``, which reads the final odb) unless signoff/pending holds a routed row for it, which keel_hv_dff_1 has until the block is registered, writes the timing report at tt and ss, with hold at ff, checks the Liberty sum of the worst path (below) and draws build/block/comparator.png with KLayout. The PNG is not committed.

- The platform uses the kit's technology LEF and RC settings where they lie in $FLOW_HOME/platforms/ihp-sg13g2, our LEF, lib/keel_hv_tt.lib (lib/keel_hv_ss.lib as the slow library) and build/gds/.
- Tracks: Metal1 horizontal at 0.42 um from y = 0, Metal2 vertical at 0.48 um from x = 0.24 um, so that they lie on the cells' rails and pin columns. The core starts on a whole site and a whole row.
- Power: Metal1 follow-pins on the cells' 0.44 um rails, and a TopMetal1 and TopMetal2 ring around the core.
- Taps: flow/platform/keel_hv/tapcell.tcl places keel_hv_tap_1 at the start of every row, every 36 um along it, and at its end where the last stretch is over 18 um, so no cell lies more than 18 um from a tap in its row (doc/row_template.rst). OpenROAD's ``tapcell -distance 18`` left three rows with a single tap 35.5 um from the row start, which is why the platform places its own columns.
- Fillers: keel_hv_decap_8, keel_hv_decap_4, keel_hv_fill_2 and keel_hv_fill_1, widest first, each master of its own width (review R2).
- Constraints (flow/demo/comparator.sdc): a virtual clock of 10 ns, 2 ns input and output delays, keel_hv_buf_1 as the driving cell of every input, and 26 fF on every output (four keel_hv_inv_1 inputs and 5 fF of wire).

Results
-------

From ``make block`` on 2026-12-23 (commit "keel_hv_decap_4, keel_hv_decap_8 and keel_hv_antenna_1: drawn ...").

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 61.44 x 65.52 um
   * - core
     - 38.40 x 43.68 um, 8 rows of 80 sites, 1677.3 um2
   * - cells in the core
     - 964.5 um2 (logic 880.6 um2, taps 83.9 um2), 58 % of the core, and 482.2 um2 of decaps in the gaps
   * - instances
     - 157
   * - router
     - no violation

.. list-table::
   :header-rows: 1

   * - master
     - placed
   * - keel_hv_inv_1
     - 14
   * - keel_hv_buf_1
     - 4
   * - keel_hv_nand3_1
     - 27
   * - keel_hv_nand4_1
     - 6
   * - keel_hv_nor3_1
     - 1
   * - keel_hv_tie_1
     - 1
   * - keel_hv_spare_1
     - 1
   * - keel_hv_antenna_1
     - 1
   * - keel_hv_tap_1
     - 16
   * - keel_hv_decap_8
     - 19
   * - keel_hv_decap_4
     - 8
   * - keel_hv_fill_2
     - 29 (one from the netlist)
   * - keel_hv_fill_1
     - 30 (one from the netlist)

``signoff run`` judged the routed block: every row cell used as now drawn, LVS with 339 devices matching, and no violation in the kit's KLayout DRC deck. It does not judge the block's timing, antennas or metal density, and metal fill is off.

Timing
------

OpenSTA in flow/demo/timing.tcl times the routed block at tt and ss, and for hold at ff, with our Liberty and the flow's RCX parasitics. There is only the one extraction, with typical RC, so the ss and ff figures have slow or fast devices and typical wires.

The worst path at both corners runs from a[2] through invert_a2, less2, differ2, upper_both, upper_right, upper_merge, par_both, par_right, par_merge and par_buffer to par. It leaves the 2 ns input delay at 2 ns and arrives at 3.672 ns at tt (slack 4.328 ns) and at 4.564 ns at ss (slack 3.436 ns). The slowest stage is differ2, which drives six inputs and the antenna diode (38 fF): 0.283 ns at tt and 0.448 ns at ss. The shortest path at ff, the hold check, runs from b[2] through less_term2, lt_merge and lt_buffer to lt and arrives at 2.365 ns, 4.365 ns after the output's hold requirement. These figures come from build/block/timing.rpt of the ``make block`` run in a clean clone of the commit that added keel_hv_dff_1 to the library (the block does not place it yet), with the picks of 0.9437, 0.956 and 0.92. At the earlier pick of 0.95 for every chain the tt path arrived at 3.693 ns, and at alpha = 0.85, before the tie, spare, decap and antenna cells, at 3.731 ns.

``python -m keel.pathsum`` looks up each cell of that path in the Liberty tables at the input slew and load that the report gives (bilinear, inside the index ranges) and adds them up. Every line between the path's header and its data arrival time must be read, and a Liberty table whose index does not rise, has one point or holds a value that is not finite fails the run, as does a library whose time_unit is not 1ns or whose capacitive_load_unit is not 1 pF (pathsum takes the report's loads as pF).

.. list-table::
   :header-rows: 1

   * - corner
     - OpenSTA path
     - through the cells
     - Liberty sum
     - difference from the path
   * - tt
     - 1.672 ns
     - 1.567 ns
     - 1.567 ns
     - -6.3 %
   * - ss
     - 2.564 ns
     - 2.407 ns
     - 2.403 ns
     - -6.3 %

The path is counted from the input's external delay, so it holds the input port's drive by keel_hv_buf_1 (0.105 ns at tt) and the wires, which the Liberty sum of the path's own cells leaves out. Through the cells alone the two agree within 0.2 %. ``make block`` fails if the tt sum is more than 20 % off the path.

Run time
--------

.. list-table::
   :header-rows: 1

   * - run of ``make block``
     - wall (s)
   * - 8 cores (the flow on 4 threads)
     - 30.6
   * - ``taskset -c 0,1`` (the flow on 2 threads)
     - 27.7

The flow itself takes 24 to 26 s. CTS runs and warns that there is no clock net, because the flow has no switch to leave it out.
