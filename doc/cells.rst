keel_hv cells
=============

The cells below are drawn on the row template of doc/row_template.rst, 5.46 um high on a 0.48 um site. Input A drives the device next to the output and the last input drives the device at the rail. A is the fastest input of a stack only for sharp input edges; from an input slew of about 0.3 ns the order reverses on the edge that the chain drives (doc/characterisation.rst).

Drawn cells
-----------

Areas are the figures of ``signoff run signoff/keel_hv.toml`` (``make signoff``) on the layouts that ``make cells`` draws. The goals are those of the locked specification. The kit's figures are the areas of sg13g2_stdcell in its typ_1p20V_25C Liberty, a 1.2 V library on a 3.78 um row, and are given for scale only.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - sites
     - area (um2)
     - goal (um2)
     - kit cell, area (um2)
     - widths (um)
   * - keel_hv_inv_1
     - Y = !A
     - 3
     - 7.8624
     - 7.87
     - sg13g2_inv_1, 5.4432
     - NMOS 0.80, PMOS 1.80
   * - keel_hv_buf_1
     - X = A
     - 5
     - 13.104
     - none
     - sg13g2_buf_1, 7.2576
     - first stage NMOS 0.50, PMOS 1.10, output stage NMOS 0.80, PMOS 1.80
   * - keel_hv_nand3_1
     - Y = !(A & B & C)
     - 7
     - 18.346
     - 18.35
     - sg13g2_nand3_1, 9.072
     - NMOS chain 1.20, 1.135, 1.07 from VSS (alpha = 0.945), PMOS 1.80 each
   * - keel_hv_nand4_1
     - Y = !(A & B & C & D)
     - 9
     - 23.587
     - 23.59
     - sg13g2_nand4_1, 10.8864
     - NMOS chain 1.20, 1.145, 1.095, 1.05 from VSS (alpha = 0.956), PMOS 1.80 each
   * - keel_hv_nor3_1
     - Y = !(A | B | C)
     - 7
     - 18.346
     - 18.35
     - sg13g2_nor3_1, 9.072
     - PMOS chain 2.70, 2.485, 2.285 from VDD (alpha = 0.92), NMOS 0.80 each
   * - keel_hv_tie_1
     - HI = 1, LO = 0
     - 3
     - 7.8624
     - none
     - sg13g2_tiehi and sg13g2_tielo, 7.2576 each
     - PMOS 0.30 from VDD to HI, gate on LO; NMOS 0.30 from VSS to LO, gate on HI
   * - keel_hv_spare_1
     - Y1 = !(A1 & B1 & C1), Y2 = !(A2 | B2 | C2), Y3 = !A3
     - 17
     - 44.554
     - none
     - none
     - as keel_hv_nand3_1, keel_hv_nor3_1 and keel_hv_inv_1, each chain at its own alpha (0.945 and 0.92)
   * - keel_hv_tap_1
     - NWell and substrate ties
     - 2
     - 5.2416
     - none
     - none
     - ptap and ntap
   * - keel_hv_fill_1
     - filler
     - 1
     - 2.6208
     - none
     - sg13g2_fill_1, 1.8144
     - no device
   * - keel_hv_fill_2
     - filler
     - 2
     - 5.2416
     - none
     - sg13g2_fill_2, 3.6288
     - no device
   * - keel_hv_decap_4
     - capacitance between the rails
     - 4
     - 10.483
     - none
     - sg13g2_decap_4, 7.2576
     - NMOS 1.20 x 1.03 gate on VDD, PMOS 2.70 x 0.88 gate on VSS
   * - keel_hv_decap_8
     - capacitance between the rails
     - 8
     - 20.966
     - none
     - sg13g2_decap_8, 12.7008
     - NMOS 1.20 x 2.95 gate on VDD, PMOS 2.70 x 2.80 gate on VSS
   * - keel_hv_antenna_1
     - dantenna diode on A
     - 4
     - 10.483
     - none
     - sg13g2_antennanp, 5.4432
     - dantenna 0.52 x 0.52 from VSS to A
   * - keel_hv_dff_1
     - Q = D at the rising edge of CLK
     - 25
     - 65.52
     - 68.1 (ours)
     - sg13g2_dfrbpq_1, 48.99
     - see Flip-flop below

Every chain takes the alpha that the taper study picks (keel/alpha.toml, doc/taper_results.rst): the smallest alpha whose worst score is at most 5 % above the untapered chain's, which is 0.9437 for keel_hv_nand3_1, 0.956 for keel_hv_nand4_1 and 0.92 for keel_hv_nor3_1. At the rated load the untapered chain scores best, so the taper is bought with delay. Against alpha = 1 the picks add 5.3 to 6.7 % of delay and 9.9 to 13.6 % of short-circuit energy and save 5.2 % (nand3), 6.1 % (nand4) and 7.3 % (nor3) of the chain's Activ, in the ``make study`` run of the commit that picked them. The cells keep their sites, so every area goal holds as before. The NOR3 chain starts from the full PMOS band (2.70 um) at VDD, because three PMOS devices in series are the slow side of that cell, and its strips hang from the top of the band so that the VDD-side edge stays straight. The NOR3 input pins lie over the PMOS chain, which has no contacts between its gates, and the NMOS drains meet on a Metal1 bar below them. keel_hv_buf_1 has its output stage equal to keel_hv_inv_1 and a first stage about 0.6 of it, which keeps its input capacitance under that of the inverter. The two stages share the rail contacts, and where a contact lies between gates of unequal width its cut sits 0.14 um from the narrower gate, so that the Activ step stays Gat.d (0.07 um) clear of that gate and the cut stays Cnt.c (0.07 um) inside the wider Activ. keel_hv_tap_1 is two sites wide because a one-site tap broke Act.b, pSD.b, pSD.c1 and pSD.k where two taps abut. keel_hv_fill_1 and keel_hv_fill_2 carry only the row's rails, NWell, pSD, ThickGateOx and DigiBnd, continuous with their neighbours, and their stated bench (benches/fill.sp) bounds the DC current between the rails (at most 0.01 nA) and the capacitance that each adds (at most 1 fF) at every corner.

Taper check
-----------

``make check-taper`` (keel/check_taper.py) reads every chain of the width table from its layout in build/gds. A chain is the run of gates on one Activ strip with no contact between them, taken from the end whose Metal1 reaches the rail. Each gate's width must lie within 2.5 nm of W_0 alpha^i. Each gate is also traced through GatPoly, Cont and Metal1 to its pin label, and the pins from the rail must follow the table's order, with the last input at the rail. This catches a chain wired in reverse in both the schematic and the layout, which LVS accepts, and the messages name the pins as drawn. A cell may hold one chain of each kind, as keel_hv_spare_1 will. A GDS older than any of its sources (keel/build.py, keel/cells/ and the keel modules they import) is refused, so a failed ``make cells`` cannot leave an old layout to be passed. No cell is drawn in fingers yet, and the check does not read them. A chain in two parallel fingers shows as two series chains and a device in two fingers as an extra device in series, and both fail.

Input position
--------------

The taper study (doc/taper_results.rst, from ``make study``) switches each input of a stack alone into the rated load, four keel_hv_inv_1 inputs and 5 fF of wire. On the edge that the chain drives, the slowest input depends on the input slew:

.. list-table::
   :header-rows: 1

   * - stack
     - slowest input, 20 ps slew
     - slowest input, 0.3 ns slew
   * - nand3
     - C (at VSS) at tt and ss
     - A (at Y) at tt and ss
   * - nand4
     - D (at VSS) at tt and ss
     - A (at Y), except C at ss for alpha = 1 and 0.956
   * - nor3
     - C (at VDD) at tt and ss
     - A (at Y) at tt and ss

These hold at every alpha of the study. With a sharp edge the device at the output switches first and only its own node is left to discharge, so A is fastest. With a slow edge the device at the rail has its source at the rail and turns on once its gate passes a threshold, while the device at the output waits for its gate to pass the inner node's voltage plus a threshold, so the rail input is fastest. A late signal should therefore go to A where it arrives with a sharp edge (the usual rule), and to the rail input (C, or D for keel_hv_nand4_1) where it arrives slowly, from a weak driver or a long wire. On the worst path of the demonstrator block at tt the input slews run from 83 ps to 360 ps (build/block/timing.rpt of the ``make block`` run in doc/block.rst), so there the second case is the common one.

Tie and spare cells
-------------------

keel_hv_tie_1 holds HI and LO each through its own device, with no gate on a rail: the PMOS from VDD drives HI with its gate on LO, and the NMOS from VSS drives LO with its gate on HI. Both devices are 0.30 um wide, the narrowest that holds one contact, which keeps the gate load and leakage small. The cell is three sites wide because pSD must reach 0.40 um past the PMOS gate on both sides (pSD.i1), which two sites cannot hold. Its Liberty gives each output's own capacitance, measured as the imaginary part of the pin's admittance at 1 MHz with the pin held at its level: 1.85 fF on HI and 1.56 fF on LO at tt.

The spare gates of keel_hv_spare_1 must be usable in a metal-only repair. Each gate therefore has its own input and output pins (A1 B1 C1 to Y1, A2 B2 C2 to Y2, A3 to Y3), with its function and arcs in the Verilog, Liberty and LEF views, and the cell holds no tie devices of its own. The three parts are drawn by the same routines as keel_hv_nand3_1, keel_hv_nor3_1 and keel_hv_inv_1 and placed side by side on whole sites (7 + 7 + 3). Each chain takes the pick of its library cell (keel_hv_nand3_1.nmos and keel_hv_nor3_1.pmos), and ``make check-taper`` reads both against their own table entries. A block holds the unused inputs from keel_hv_tie_1 through routed nets, so a repair changes only metal (doc/block.rst). The plan's cells table gave the spare cell no signal ports, and the second review of the plan (issue 4, case 1) showed that its gates could then never be used.

Flip-flop
---------

keel_hv_dff_1 is a static master-slave flip-flop that stores D at the rising edge of CLK. CLK drives one inverter in the cell (clkn), and a second inverter gives clkp, so the pin sees one gate load and the two phases cannot be skewed from outside. D enters through an inverter (dn). A transmission gate passes dn to the master node m while CLK is low, and a clocked inverter from mb = !m holds m while CLK is high. A second transmission gate passes mb to the slave node s while CLK is high, and a clocked inverter from sb = !s holds s while CLK is low. Q is driven by an inverter from sb, so a load on Q never reaches the stored nodes. The 24 devices are listed in keel/circuits.py (``dff``) with their widths from the width table.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - NMOS (um)
     - PMOS (um)
   * - clock inverters (clkn, clkp)
     - 4
     - 0.50
     - 1.10
   * - input inverter (dn)
     - 2
     - 0.50
     - 1.10
   * - transmission gates
     - 4
     - 0.50
     - 1.10
   * - latch inverters (mb, sb)
     - 4
     - 0.50
     - 1.10
   * - keepers, two-high stacks
     - 8
     - 0.30
     - 0.30
   * - output inverter (Q)
     - 2
     - 0.80
     - 1.80

The keepers only hold a node, so their stacks take the narrowest contacted width and are not tapered. They stand in the width table as chains with alpha = 1 that do not read keel/alpha.toml (stack.UNTAPERED), with the data device at the rail and the clock device at the held node, and ``make check-taper`` reads all four as untapered chains and fails one drawn with unequal widths.

The cell is 25 sites wide (12.00 um, 65.52 um2), against our own goal of 68.1 um2 in signoff/keel_hv.toml. The input inverter, the master and the slave sit on one pair of strips with the same device order in both bands, and the clock inverters and the output inverter follow as strips of their own. Wiring is Metal1 and GatPoly only, with nine Metal1 tracks between the bands crossing the gate poly. The pins are D at x = 0.72 um, CLK at 8.88 um and Q at 11.76 um, each on a Metal2 track. The four nets that drive the keepers carry text on the kit's TEXT layer (63/0), which the taper check reads to tell the chains apart. The nine-track plan holds while every core and clock device is at most 0.50 um (NMOS) and 1.10 um (PMOS), so wider devices would need a new plan.

.. list-table:: keel_hv_dff_1 at tt (3.3 V, 25 C), from build/characterise/tt.json of the ``make lib`` run of the commit that added the cell
   :header-rows: 1

   * - figure
     - value
   * - CLK to Q at 0.3 ns CLK slew and 15 fF, Q rise / fall
     - 535.4 / 609.0 ps
   * - Q transition there, rise / fall
     - 104.7 / 101.9 ps
   * - setup at 0.3 ns D and CLK slews, D rise / fall
     - 58.5 / -51.8 ps
   * - hold there, D rise / fall
     - 0.8 / 112.1 ps
   * - minimum CLK pulse at 5 ps, 0.3 ns and 3 ns, high
     - 240.1 / 343.8 / 720.8 ps
   * - the same, low
     - 247.8 / 372.7 / 1071.2 ps
   * - clock-only energy at 0.3 ns, rise + fall of CLK
     - 165.6 + 210.8 = 376.5 fJ
   * - pin capacitance, D / CLK
     - 3.56 / 3.84 fF
   * - leakage over the eight stored states
     - 2.6 to 3.9 pW

Each clock phase carries 8 to 9 fF of wiring in the extraction, and clkp lags clkn by about 165 ps. That makes CLK to Q about 35 % longer than on the schematic netlist, where a development run of keel/characterise/flop.py gave 398 / 410 ps and about 0.4 times the clock energy, and it gives the 112 ps hold of a falling D, because the master's PMOS pass device turns off late. A wider clkp inverter or shorter clock wiring would shorten all three, and the sizes are left as they are for now. The clock-only energy lies 8.4 % above the hand calculation from the extracted phases (31.9 fF times VDD squared, tests/test_dff_cross.py, bound 30 %), and the setup of a rising D at the middle point is 58.5 ps by bisection against 58 ps from a scan on a 1 ps grid (bound 2 ps).

Antenna cell
------------

keel_hv_antenna_1 holds one dantenna, the kit's N+ diode in the substrate, with its anode on VSS and its cathode on A, and no other device. The diode is 0.52 x 0.52 um (0.2704 um2), above the 0.16 um2 that the kit's antenna rules ask of a protection diode, and the LEF gives ANTENNADIFFAREA 0.27 on A with CLASS CORE ANTENNACELL. OpenROAD's repair_antennas takes the first such cell with a diffusion area, so the flow needs no name for it. Pin A covers both Metal2 tracks over the diode (x = 0.72 and 1.20 um). The Verilog model has input A and no logic, and the Liberty gives A its capacitance and no arc.

Magic extracts a dantenna only outside ThickGateOx, so the diode sits in a 1.06 x 1.06 um opening of ThickGateOx, under Recog.diode (99/31). The opening must be 0.86 um across (TGO.e) and 0.27 um clear of the diode (TGO.b). The ThickGateOx around it must stay 0.86 um wide (TGO.f) where two antenna cells abut or meet across VSS, and where the cell ends a row. The opening therefore keeps 0.43 um from each side, with ThickGateOx 0.43 um past the side edges, and 0.56 um from the bottom edge, which takes four sites. A three-site trial with the kit's least dantenna (0.48 um) failed TGO.b and TGO.e between taps, and TGO.b, TGO.e and TGO.f in abutment.

DigiBnd leaves out exactly the diode's Activ. Where the diode's substrate lies in DigiBnd, Magic gives it the w and l of a square as large as the substrate under it (1.94 um for the cell's lower half), and LVS failed on the area. With DigiBnd cut around the diode Magic measures the diode, which is square so that Magic's w and l equal the drawn ones.

The kit's dantenna model leaks through its soft breakdown term, which does not grow with the diode's area. The stated bench (benches/antenna.sp) gives a reverse current of 0.46 nA at tt, 2.13 nA at ss and 0.10 nA at ff with A at vdd, against a bound of 3.0 nA. A diode on a net held high therefore costs 1.5 nW at tt and 6.4 nW at ss, more than the leakage of any logic cell of the library, and the Liberty gives this as the leakage of state A. The pin capacitance is 0.583 fF at tt, 0.910 fF at ss and 0.503 fF at ff, of which 0.27 fF is the wiring of A. At tt it lies 1 % under the hand figure of tests/test_antenna.py (0.590 fF), made of the depletion charge of the diode's area (0.182 fF) and perimeter (0.037 fF), the charge of the model's 0.7 us transit time on the breakdown current (0.096 fF) and the extracted wiring.

Decap cells
-----------

keel_hv_decap_4 and keel_hv_decap_8 each hold one NMOS capacitor (gate on VDD, source, drain and body on VSS) and one PMOS capacitor (gate on VSS, source, drain and body on VDD), each as wide as its band and as long as the cell allows. The block's filler placement puts them in the gaps, widest first, with the fillers (review R2). Their stated bench (benches/decap.sp) gives the DC current between the rails (at most 0.01 nA, as for the tap and fillers) and the capacitance between the rails as the supply's susceptance at 1 MHz at the corner's vdd. The hand figure is the drawn gate area times the kit's oxide capacitance (4.650 and 4.972 fF/um2 from toxo): 17.56 fF and 54.05 fF. The bench gives 16.67 and 51.83 fF at tt, 16.04 and 49.84 fF at ss and 17.30 and 53.79 fF at ff on the extracted netlists, and the limits are 0.85 of the hand figure (14.9 and 45.9 fF), which covers the 4 % thicker oxide at ss and the depletion of the gate.

Cells still to come
-------------------

The first release's row cells are all drawn. The cells after it (keel_hv_nand2_1, keel_hv_nor2_1, the flip-flop, the clock gate, the domino gates and the level shifters) stand on signoff/pending until they are drawn and signed off.
