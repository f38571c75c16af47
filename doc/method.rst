Method
======

accord-twin measures each arc of a cell on the kit's own transistor netlist with ngspice and reduces the measurements to the quantities of the thesis "Optimum Design of Subquarter-micrometer-gate CMOS/SOI Circuits for High-speed and Low-power Operation" (Sections 3.2.1, 4.2.1 to 4.2.3) and of the gate-array paper "Comparison of 1/4-Micron-Gate Fully-Depleted CMOS/SIMOX and Bulk Gate Arrays for Low-Voltage, Low-Power Applications" (Section 4). The sky130_fd_sc_hd cells are read from the kit's SPICE netlist. The sky130_fd_sc_hdll kit ships only a CDL netlist, which is converted by prefixing device instances with ``X`` and models with ``sky130_fd_pr__``, dropping ``topography``, ``area`` and ``perim`` and keeping ``m``, ``mult``, ``sa``, ``sb`` and ``sd``. Device models come from ``libs.tech/combined/sky130.lib.spice`` with the corner's section. ngspice runs with no compatibility mode selected, and the figures hold in that mode. The kit's own ngspice initialisation sets ``ngbehavior=hsa``, which evaluates pfet_01v8_hvt differently at ss_n40C_1v44 and ff_100C_1v95 and puts the hdll PMOS, whose L of 0.18 um lies on the edge of two model bins, in the other bin. Under ``hsa`` the hdll inv_1 sample at ss_n40C_1v44 fails the unseen-point bound on its rising edge.

Arcs
----

Arcs are derived from the ``function`` string of the shipped Liberty. Every side-input state in which the output depends on an input is one arc, with its sense taken from the Boolean difference and its ``when`` string written as a product term. The side inputs are therefore always non-controlling. Edges are named by the output.

The cell deck
-------------

A worker process loads one deck per cell, written from ``accord/decks/cell.sp``. The deck holds 10 instances: the ring instances of stages 1 to 5 (``x0`` to ``x4``) and one load bank per stage (``x5`` to ``x9``). A bank is an instance of a copy of the cell's subcircuit under the name ``CELL_bank``, with every device line unchanged. Its pins reach the same nets as the ring instance of its stage, and its output drives only its own node, as the fanout loads of a standard FO-n ring do.

For fanout n the multiplier ``m`` of every innermost model device of each bank (for example ``@m.x6.x0.msky130_fd_pr__nfet_01v8[m]``) is set with ``alter`` to n - 1 times the value that ngspice built from the netlist, so one bank carries the gate charge and current of n - 1 separate cells. ngspice reads every such multiplier as 0 until an analysis has set the devices up, so the deck runs one ``op`` before it reads them, and it refuses a value that differs from the netlist's own ``m`` (1 in hd, 1 to 8 in hdll). A multiplier on the cell's own instance line would scale its current but not its gate charge, and a bank set to n - 1 instead of n - 1 times the netlist's ``m`` is 30 % fast on hdll a21oi_2 and 62 % on hdll inv_8 at fanout 4. At fanout 1 the banks keep their netlist value and their inputs are switched to ground. For every bench other than the ring and the stage chain a bank holds one cell.

Every input pin of every instance reaches four nets through resistor switches (1 mOhm on, 1 POhm off). An open switch of 1 TOhm would pass 1.8 pA at VDD, which is as much as the leakage of inv_1, so the open value and ``gmin`` (1e-15 S) are set a thousand times lower than usual to keep Iddq the cell's own.

.. list-table::
   :header-rows: 1

   * - switch
     - connects the pin to
   * - ``rr``
     - the output of the previous stage's ring instance (the ring net)
   * - ``rh``, ``rl``
     - the side levels at VDD and ground
   * - ``rs``
     - the instance's own PWL source

Each instance has its own supply source, an output switch to a common DC sweep source through its own ammeter, and a load capacitor behind a switch. The ring nets are held at VDD/2 (stage 1's input at VDD/2 + 10 mV) by voltage-controlled switches until a set release time. Between analyses only ``alter`` is used, because ``reset`` instantiates every device again. An idle instance costs as much as a busy one in a transient, so ELR sweeps, step discharges and pin-capacitance edges run one arc and edge per instance of the cell, 10 to a pass (9 where stage 5 is the inverter), in as many passes as the cell needs.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - configuration
     - measured
   * - ELR
     - one instance per arc and edge, side inputs at the ``when`` state, input held at the rail that turns the pull-down or pull-up on, every output on the sweep source; ``dc`` in 1 mV steps
     - output current against output voltage
   * - step
     - the same instances, input stepped in 1 ps, each output loaded with 50 pF
     - time from the held level to the middle of the swing
   * - pincap
     - one instance per arc and input edge, side inputs at the ``when`` state, the pin ramped rail to rail by its own source, the output loaded with 10 fF; ``tran`` with gear
     - charge drawn from the source over the input's swing and until the end of the run
   * - array
     - ring opened before stage 1, whose input is held at either rail; ``op``
     - V_H, V_L and Iddq of the measured stages (2 to 4, or 2 and 3 for a positive-unate arc)
   * - array frequency
     - the ring at fanout n opened before stage 1, whose input is a square wave at a half, a quarter and an eighth of the fanout-n ring's frequency with the ring's own edges; ``tran`` with trapezoidal integration
     - supply current of the measured stages over one whole period at each frequency, after one warm-up period
   * - grid
     - one instance per point-edge, side inputs at the ``when`` state, the pin ramped once from its DC state by its own source, the output on its own load capacitor; ``tran`` with trapezoidal integration at the largest step of the point's rung (NLDM grid and model), up to ten point-edges of one rung a transient
     - delay and output slew at a table slew and load
   * - ring
     - 5 stages at fanout n = 1 to 4 (each stage's bank at n - 1 on the ring net); ``tran`` with trapezoidal integration
     - period, per-stage delay and slew per edge, per-stage supply current
   * - stage
     - ring opened, fanout 3 everywhere (banks at 2), stage 1 driven by 50 ps ramps at the period of the arc's fanout-3 ring (two whole pulses), then once more from the other rail; ``tran`` and ``meas``
     - both output edges of stage 3 on their second occurrence, and its first transition of each edge from rest

The stage bench repeats the ring's switching history. Its stage 1 is driven at the period of the arc's fanout-3 ring, or at the mean of the fanout-2 and fanout-4 periods in the ``signoff`` bench, which runs no fanout-3 ring, and the gated delay of each edge is its second occurrence. Stage 3 has then switched once before, as every ring stage has. From a low start stage 3 rests high behind three inverting stages and low behind three positive-unate ones. Its first transition, and the first of the other edge in a second run that starts from the other rail, are transitions from rest. There the inner nodes of a series stack hold the charge of the DC operating point, which no ring stage sees.

The two differ only on a stack that discharges through inner nodes. In ``runs/first-cells.md`` the nand3_1 C fall (the input next to ground) from rest is 4.4 % slower than in steady switching at tt_025C_1v80 and 5.7 % (hd) and 5.1 % (hdll) slower at ss_n40C_1v44, while inv_1 and the A arcs agree within 0.1 %. T0 and T1 therefore describe a stage in steady switching, as the ring measures it. The from-rest delay and its error against T0 + 3 * T1 are reported beside the gated figures and are never gated. Each arc and corner whose from-rest error passes 5 % or 2 ps is listed in ``signoff/pending`` with its figure, so that a gate sizer knows where the first switching after idle is slower than the effort model.

Rings start from VDD/2, which lies above the stages' own trip point (an ``op`` of the closed hd inv_1 ring rests at 0.604 V against 0.72 V at ss_n40C_1v44, and at 0.797 V against 0.90 V at tt_025C_1v80). The ring first settles towards the trip point, and only the 10 mV offset of stage 1 starts the oscillation, which grows slowly at the slow corner. In the run of ``runs/first-cells.md`` the rings at ss_n40C_1v44 first crossed VDD/2 between 9.5 and 23 periods after their release (23 for hdll inv_1 at fanout 4), against under one period at tt_025C_1v80 and ff_100C_1v95. Start-up is therefore counted apart from cycles. Edges are the rising VDD/2 crossings of stage 3's output, and cycles are counted from the first edge.

.. list-table::
   :header-rows: 1

   * - rule
     - count
   * - integration
     - trapezoidal, with a step limit of a two-hundredth of the estimated period
   * - first run, after the release
     - S estimated periods of start-up and 7 cycles, with S = 1 for the cell's first ring and 1.3 times the measured start-up of the ring run before it otherwise (the arc's previous fanout, or the previous arc's fanout 1)
   * - a run with no edge
     - run again twice as long at the same step, up to 128 estimated periods after the release, then the arc fails
   * - a run with one to three edges
     - run again to at least twice the time after the first edge, and to at least 8 estimated periods after it; with three edges, an estimate shorter than the second interval is replaced by it
   * - the measured period
     - the median of the intervals between edges after the first interval, which still belongs to the start-up
   * - a measured period under 0.9 of the estimate
     - run again at the measured period, so that no accepted run has a step coarser than P/180
   * - acceptance
     - three consecutive periods agree within 0.1 %, searched over the first 40 cycles
   * - settled periods after the accepted one
     - at least 3, or whatever the 40th cycle leaves
   * - runs per ring
     - at most 8

Every period after the first agrees with the next within 6e-5, so three accepted periods are enough, and delays, slews and Idda are averaged over all accepted periods. At ss_n40C_1v44 the first ring of a cell still takes three runs (8.5, 17 and 34 estimated periods), because the start-up of 13.5 to 23 periods is unknown until then. Start-up grows with fanout, by 13 to 23 % a step on hdll inv_1 at ss_n40C_1v44, which the factor 1.3 covers.

Crossings in a ring record are found on the cubic through the four samples around each crossing. At a step of P/200 linear interpolation put the hd inv_1 delays at ss_n40C_1v44 and fanout 4 0.13 % and 0.14 % off a tight reference (gear, step P/1600, reltol 1e-5). With the cubic the four rings of ``test_ring_settings_agree_with_a_tight_reference`` agree with that reference within 0.04 % in delay, 0.02 % in period and Idda, and 0.31 % in slew (the fall's 20 % and 80 % crossings). Trapezoidal integration makes the supply current zigzag from one time point to the next, so only its average over whole periods is read. Every other bench stays on gear with the ``.options`` of the deck.

The first estimate at fanout 1 is 10 * 0.69 * R * 4 fF * W / 1.65 um, with R the mean ELR of the two edges and W the gate width (with ``m``) that the arc's pin drives, 1.65 um on hd inv_1. Without the width, inv_8 and o21ai_4 were guessed 8 to 13 times short and took four or five runs at tt_025C_1v80 and failed at ss_n40C_1v44. In the run of ``runs/tt-reference.md`` (commit 3535955) the guesses came out at 0.08 (hdll buf_2, whose pin, like buf_1's, drives only its small input stage) to 0.82 of the measured period. A guess that is too short keeps its finer step until three edges give a better one. The estimate for fanout n is the period at the fanout m before it times (n + 1) / (m + 1). A positive-unate arc cannot close a ring of its own. Stages 1 to 4 are then the arc's cell in its ``when`` state and stage 5 is the same cell on the same pin in the side state of the first inverting arc of that pin (xor2_1 A with B high behind four stages with B low, mux2i_1 S with A0 low and A1 high behind four with A0 high and A1 low). A cell whose pins have no inverting state (buf_1) gets the library's inv_1 as the ring instance of stage 5 in its deck, with the inv_1 netlist read from the kit (also in the ``signoff`` bench, whose netlist holds only the bench's cell), and its ELR and step benches use the other nine instances. A cell with pins of both kinds is refused, because its stage 5 can hold only one of the two. Every bank is the arc's cell in the arc's state, so stage 4 drives stage 5 and the bank of its own cell. Stage 4 is then not a stage of the arc, and stage 5 loads it differently (inv_1 has about 10 % more input capacitance than buf_1), so only stages 2 and 3 are measured. In a positive-unate stage a rising input gives a rising output, and each delay runs from the input edge of the same direction.

Ceff (ring) of a cell with an internal node (buf_1, and xor2_1 with its inner stage) counts every charge that the stage draws from its supply in a period, including the internal node's, and not only the output's. It is reported as measured, so it is larger than the load that the output switches.

The side loads of a ring stage drive nothing, as in a standard FO-n ring, so their outputs swing faster than those of gates in a loaded path, and the Miller charge of their gate-drain capacitance loads the stage more. ``runs/side_loads.py`` measured this once on the stage bench at tt_025C_1v80 and commit fdbc908, on the reference data committed then: each bank of two cells was given a capacitor of 2 * 3 * C_in, C_in being the arc pin's input capacitance taken as the mean step of Ceff (ring) per added fanout.

.. list-table::
   :header-rows: 1

   * - library
     - cell and pin
     - C_in (fF)
     - fall, bare / loaded (ps)
     - fall change
     - rise, bare / loaded (ps)
     - rise change
   * - sky130_fd_sc_hd
     - inv_1 A
     - 2.060
     - 52.19 / 47.66
     - -8.7 %
     - 75.61 / 72.43
     - -4.2 %
   * - sky130_fd_sc_hd
     - nand3_1 C
     - 1.996
     - 85.65 / 84.61
     - -1.2 %
     - 122.38 / 119.60
     - -2.3 %
   * - sky130_fd_sc_hdll
     - inv_1 A
     - 2.258
     - 59.14 / 54.18
     - -8.4 %
     - 80.21 / 77.24
     - -3.7 %
   * - sky130_fd_sc_hdll
     - nand3_1 C
     - 2.191
     - 97.11 / 96.02
     - -1.1 %
     - 130.35 / 126.52
     - -2.9 %

A stage whose side loads drive their own fanout-3 load is therefore up to 8.7 % faster (inv_1 fall, whose side loads rise through their weak pull-up) than the stage that T0 + 3 * T1 describes, and 1.1 % to 2.9 % faster on nand3_1 C. A gate sizer that reads T0 and T1 as the delay of a gate in a loaded path overestimates it by that much. The delay split is kept on the standard ring, because the fanout-3 gate and the thesis's method are defined on it.

The revision from 20 instances to 10 changed no delay by more than 0.05 %. ``tests/cases/before-ten-instance-deck/`` holds the reference data of inv_1 and nand3_1 from the last run of the 20-instance deck (commit 3a99e26, gear at P/400, linear crossings), and ``test_first_cells_agree_with_the_twenty_instance_deck`` holds every ring delay, slew and period and both stage delays of the committed data within 0.1 % of it. T0, the intercept of the fit, moved by up to 0.13 % (0.009 ps on hd inv_1 fall), and Iddq by 2 % to 5 %, which lies at the current tolerance of ngspice (row ``accord:figure:iddq-resolution``).

Thresholds and the slew derate are read from the shipped Liberty header of the same library and corner. hd has ``slew_derate_from_library : 1.0`` and hdll has 0.75, both with 20 % and 80 % slew thresholds and 50 % delay thresholds. A reported slew is the time between the slew thresholds divided by the derate.

Extraction
----------

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - ELR
     - k times the trapezoidal integral of dv / abs(i) over the window; k = 5/8 for 10 to 90 % of the swing, 5/4 for 50 to 100 %
   * - 50 to 100 % window
     - pull-down from (V_L + V_H)/2 to V_H, pull-up from V_L to (V_L + V_H)/2
   * - t_pd
     - mean over the measured stages (2 to 4, or 2 and 3 for a positive-unate arc) of the delay per edge in the accepted periods
   * - Idda
     - mean supply current of the measured stages over the accepted periods
   * - Iddq
     - the same stages' current in the array held at either rail, averaged over both rails; below about 1 pA this is at ngspice's current tolerance
   * - Ceff (ring)
     - (Idda - Iddq) * P / VDD per stage, at each fanout
   * - T0, T1
     - least-squares line t_pd = T0 + n * T1 through fanouts 1, 2 and 4
   * - tau
     - T1 of the library's inv_1 for the same output edge
   * - g, p
     - logical effort T1 / tau and parasitic delay T0 / tau per arc and edge, with the mean of the two edges

An integration that meets a zero current inside its window fails. A window may end up to half a sweep step beyond the first or last point of the sweep, with the current there taken as the end point's, because V_H comes from an operating point a few nanovolts above the sweep's last point (1.4399999999999522 V at ss_n40C_1v44). One step beyond is refused. The logic levels themselves must lie within 1 uV of the rails (V_L at least -1 uV, V_H at most VDD + 1 uV), or the arc fails. The ELR tolerance is 2 %, and the step bench must take C times the 50 to 100 % integral within it.

The step bench is the second simulation of the integral. Each pull-down and pull-up, with the side inputs at the arc's state, has its input stepped rail to rail in 1 ps and its output loaded with 50 pF, and the time from the middle of the input step to the middle of the output swing is compared with 50 pF times the integral from the held level to the middle. The measured time is C times the integral plus a fixed part, which holds the inner stage's transition of a two-stage arc, the cell's own output capacitance and half the input step. The load is chosen so that the fixed part stays below a fifth of the bound, and the check then times one pull-down or pull-up discharging a load that dwarfs the cell's own, from a gate that is already on. With 1 pF the fixed part put xor2_1 with the other input low 3.09 % to 3.46 % past the integral and hdll o21ai_4 A1 2.04 % past it in the reference data measured at d5bbe04 (tt_025C_1v80), and hd xor2_1 A with B low 6.44 % past it at ss_n40C_1v44 in the review of the positive-unate rings. In the review of the step-load check (doc/design_review.rst) the fixed part was at most 317.8 ps over the nine cells of both libraries at the three corners (hd xor2_1 A with B low, fall, at ss_n40C_1v44), which is 6.5 % of the time at 1 pF, 0.32 % at 20 pF and 0.13 % at 50 pF, and the slope of the time against the load matched the integral within 0.0025 %. At 50 pF the output moves at most 1.21 mV, 0.17 % of the window, before the cell's current comes within 1 % of its DC current. ``runs/step_loads.py`` splits the time of every arc and edge into slope and fixed part from runs at 1 pF and at the bench's load. At commit 6170c49 it gave the same worst case for xor2_1, mux2i_1 and buf_1 of both libraries at ss_n40C_1v44, 318.9 ps or 0.130 % at 50 pF, with every slope within 0.0021 % of the integral. In the run of ``runs/tt-reference.md`` (commit 3535955) every arc and edge of both libraries lies within 0.14 % of 50 pF times its integral (worst hdll buf_2 A, fall, 0.130 %, and hdll xor2_1 A with B low, fall, 0.069 % among the cells of the specification), and in the run of ``runs/first-cells.md`` inv_1 and nand3_1 lie within 0.01 % at each of the three corners.

The check therefore proves the integral, its window and the bench's wiring, but not the window's coefficient, which ``tests/test_measure.py`` holds, nor the inner stage's delay and the cell's own output capacitance, which are real at the loads of a ring. A swapped pull-up and pull-down reads -56 % and +129 % on inv_1, but only 2.5 % to 2.9 % on nand3_1, whose two networks are nearly equal, so it is caught there with little margin. ``accord prove`` applies the tolerance to every arc and edge and fails on a miss, and ``accord check-published`` fails a committed row whose step, recomputed from its load and its ELR, misses it.

Logical effort
--------------

The delay split is restated in the units of logical effort. Because n in T0 + n * T1 counts copies of the arc's own pin, g is the delay that one more such copy adds, over the delay that one more inv_1 adds to an inv_1, and p is the unloaded part in the same unit. Each library is normalised to its own inv_1, and each output edge to its own tau, so inv_1 reads g = 1 on both edges by construction and a swapped edge shows as g away from 1. The committed-data check refits T1 of the arc and of inv_1 from their written ring delays and recomputes g, p and the edge means from them. In the run of ``runs/tt-reference.md`` tau is 22.55 ps (rise) and 15.18 ps (fall) in hd and 24.09 ps and 17.08 ps in hdll, and over the negative-unate arcs of the other cells the edge mean of g runs from 1.10 (hd o21ai_4 B1 with A1 and A2 high) to 3.34 (hdll mux2i_1 S with A0 low and A1 high). inv_8 reads g = 1 in both libraries, because its rings load it with copies of itself and its devices scale together.

Pin capacitance
---------------

The input capacitance of a pin is the charge that its source delivers for the input's swing divided by the swing. Every input pin of every characterised cell is measured in each sensitising state of its arcs, for both input edges, at one fixed point for both libraries: a table slew of 100 ps and an output load of 10 fF. Each instance has its side inputs at the arc's ``when`` state, its pin on its own source and its output on the load capacitor. The transient starts from the DC operating point with the source at the start rail. At 20 ps the source ramps once from rail to rail over the full-swing ramp of the table slew (167 ps in hd and 125 ps in hdll, whose derate is 0.75). Integration is gear with a step limit of a two-hundredth of the ramp. The charge is the integral of the current leaving the source from the ramp's start to the end of the run, when the output has settled, and dividing it by V_end - V_start makes both edges positive. The charge within the ramp alone is reported beside it as the swing window.

The capacitance takes the whole charge because the charge within the ramp misses the Miller charge that flows after the ramp has ended. In the review of the pin-capacitance bench (doc/design_review.rst, M1) the swing window read 15 % to 20 % below the ring's Ceff increment per load copy on hd inv_1 and hd and hdll nand3_1 A, and 14 % above it on hdll xor2_1 B, while the settled charge lay within 0.3 % of it. Used for the electrical effort of a chain stage, the swing window put hd nand3_1 A driving inv_1 13 % high.

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - ``pin_rise_ff``, ``pin_fall_ff``
     - charge from the start of the input's rise or fall ramp until the output has settled, divided by the swing, per arc (the pin in that arc's state)
   * - ``pin_swing_rise_ff``, ``pin_swing_fall_ff``
     - the same charge within the ramp alone, reported and not used
   * - ``rise_capacitance_ff``, ``fall_capacitance_ff``
     - the greatest ``pin_rise_ff`` or ``pin_fall_ff`` over the pin's states, written as Liberty's ``rise_capacitance`` and ``fall_capacitance``
   * - ``capacitance_ff``
     - the greater of the two, Liberty's ``capacitance``, so that a load computed from it is never short

A run lasts the longest ramp of its pass and then ten times the longer of that ramp and the greatest estimated output transition, which is the 50 to 100 % ELR of the output edge times the load. In a probe run of the nine cells of both libraries at the three corners, every output came within 1 % of VDD of its final rail no later than 7.2 of these times after its ramp (hd xor2_1 A with B low, input fall, at ss_n40C_1v44). An output that ends further than 1 % of VDD from its rail fails the cell with the arc and edge named. On arcs with an inner stack node the charge still creeps after the output has settled, because the node keeps charging. In the same probe it moved by up to about 1 % between the output's settling and 6 ns (hdll o21ai_4 A2 input fall at ss_n40C_1v44, 7.563 against 7.647 fF), so the figure belongs to the run length above.

``runs/pin_loads.py`` ran the bench on inv_1 and nand3_1 of both libraries at tt_025C_1v80 and commit ea30fbc (``.venv/bin/python runs/pin_loads.py --corner tt_025C_1v80 --jobs 2``), at the fixed point and at a slew of 500 ps into 2 fF. The capacitance moves by at most 0.28 %, on the falls of nand3_1 B and C, whose inner stack nodes still draw charge after the output has settled. The swing window grows by 5.6 % to 23 % at the slower, lighter point, because more of the output's transition, and of the Miller charge through the gate-drain capacitance, falls within the slower ramp.

.. list-table::
   :header-rows: 1

   * - library
     - cell and pin
     - swing rise / fall, 100 ps and 10 fF (fF)
     - swing rise / fall, 500 ps and 2 fF (fF)
     - rise / fall, 100 ps and 10 fF (fF)
     - rise / fall, 500 ps and 2 fF (fF)
   * - sky130_fd_sc_hd
     - inv_1 A
     - 1.888 / 1.749
     - 2.056 / 2.052
     - 2.057 / 2.056
     - 2.057 / 2.056
   * - sky130_fd_sc_hd
     - nand3_1 A
     - 1.669 / 1.744
     - 2.052 / 2.052
     - 2.057 / 2.056
     - 2.057 / 2.056
   * - sky130_fd_sc_hd
     - nand3_1 B
     - 1.812 / 1.739
     - 2.027 / 1.986
     - 2.030 / 1.999
     - 2.030 / 2.005
   * - sky130_fd_sc_hd
     - nand3_1 C
     - 1.918 / 1.734
     - 2.026 / 1.979
     - 2.027 / 1.994
     - 2.027 / 1.999
   * - sky130_fd_sc_hdll
     - inv_1 A
     - 2.039 / 1.882
     - 2.253 / 2.247
     - 2.255 / 2.254
     - 2.255 / 2.254
   * - sky130_fd_sc_hdll
     - nand3_1 A
     - 1.847 / 1.877
     - 2.249 / 2.247
     - 2.255 / 2.254
     - 2.255 / 2.254
   * - sky130_fd_sc_hdll
     - nand3_1 B
     - 2.000 / 1.873
     - 2.223 / 2.176
     - 2.227 / 2.194
     - 2.227 / 2.199
   * - sky130_fd_sc_hdll
     - nand3_1 C
     - 2.105 / 1.870
     - 2.222 / 2.167
     - 2.223 / 2.188
     - 2.223 / 2.193

The capacitance runs between the same two DC states as the charge that a load copy of a ring stage draws from its supply in a period, so it is compared with the ring's Ceff increment from fanout 2 to 3. In the runs ``accord run --build build/pincap --corner CORNER --cells inv_1 nand3_1 --jobs 2`` at commit ea30fbc the rise capacitance of inv_1 lies 0.20 % below the increment at tt_025C_1v80 in both libraries (hd 2.057 fF against 2.061 fF), and ``tests/test_cell_benches.py`` holds the two within 1 % there. At ss_n40C_1v44 it lies 0.14 % (hd) and 0.13 % (hdll) above, and at ff_100C_1v95 2.8 % (hd) and 1.6 % (hdll) below, for a reason that no run has isolated. The same test holds the input rise of hd inv_1 above its fall in the swing window, because the rising input turns on the stronger pull-down, so a swapped edge is caught. The second simulation replaces the cell with a linear capacitor from the pin to ground and an ideal inverter on the output. 2 fF and 20 fF read back within 1e-7 and, in the swing window, within 0.03 %, for both edges, against the 1 % that ``tests/test_pincap.py`` allows. The same test puts 2 fF behind 10 kOhm, which lags the 167 ps ramp by 20 ps, and requires the capacitance within 1 % and the swing window more than 5 % low, so a bench that stopped at the ramp's end would fail it. Two runs of inv_1 and nand3_1 of both libraries at tt_025C_1v80 and commit ea30fbc agree exactly in both windows.

Leak extension and effective capacitance
----------------------------------------

The leak current is separated from the dynamic current with the open array of the thesis (Sections 4.2.2 and 4.2.3). For each arc and fanout n the ring at fanout n is opened before stage 1, whose input is driven by a square wave at a half, a quarter and an eighth of the fanout-n ring's frequency, so every frequency lies below the fanout-1 ring's and the three span a factor of 4. The ramps of the square wave are the full-swing ramps of the ring's own rise and fall slews, and stage 1 hands stage 2 an edge made by the cell. One transient runs the three frequencies from high to low with trapezoidal integration at a step of a two-hundredth of the ring period. Each frequency runs one warm-up period and then one measured period, because the first period after rest differs from the steady one by up to 1.3 % in the review of the array frequency bench. A probe run on hd o21ai_4 A1, nand3_1 C and xor2_1 A at tt_025C_1v80 and on nand3_1 C and hdll inv_1 at ss_n40C_1v44 found one warm-up enough (a second moved C_L by at most 0.002 % and I_L by at most 1.1 %) and every frequency in need of its own: with a warm-up before the first frequency only, I_L on arcs with a floating inner node moved by up to 11 %. A window opens as a rising ramp starts, when the stages are quiet. The supply currents of the measured stages are averaged over each window and summed.

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - C_L (array), I_L
     - the least-squares line I = a f + b through the three points; C_L = a / ((V_H - V_L) N) and I_L = b / N, with N the measured stages (3, or 2 for a positive-unate arc) (thesis, Equation 4.7)
   * - residual
     - the greatest distance of a point from the line over its own current; above 1 % the arc fails in its worker
   * - ring model
     - t_pd = C_L (R_up + R_down) / 2 against the mean of the ring's rise and fall delays, and I_R = (V_H - V_L) / (R_up + R_down) + 5 I_L against the summed supply current of the ring's five stages (thesis, Equations 3.12 and 4.8), with R_up and R_down the ELRs of the rise and fall edges in each window, at each fanout
   * - k_AC
     - t_pd of an edge over C_L times that edge's bare integral of dv / abs(i) in the window, at each fanout; the edge mean divides the mean delay by C_L times the mean integral, which is the form of the thesis's Figure 4.10
   * - Idsn, Idsp
     - the arc's pull-down current at v_O = VDD and pull-up current at v_O = 0 V, read at the end points of the ELR sweeps, whose input is at the rail that turns the network on and whose side inputs are at the ``when`` state; for a stack this is the current of the whole series path
   * - CL0, CL1
     - the edge mean of T0 or T1 times (Idsn + Idsp) / (2 VDD), one value per arc (gate-array paper, Section 4.B)
   * - leak share, Iddq share
     - 5 I_L and 5 Iddq over the ring's whole current, at each fanout

The ring's whole current is summed over its five stages, because stage 5 of a positive-unate ring is another state or inv_1 and draws less (hd buf_1 at fanout 1: 9.47 uA against about 18 uA for the others). For a ring of identical stages the current error follows from the delay error and the ratio of C_L to Ceff (ring), so the two errors are one check there.

In the run of ``runs/tt-reference.md`` (commit 3535955) C_L (array) agrees with Ceff (ring) within 2.4 % on every arc and fanout of both libraries (worst hd mux2i_1 A1 with ``!A0&S`` at fanout 1, 2.3 %), and within 0.7 % on inv_1 at the three corners of ``runs/first-cells.md`` (hdll inv_1 at ff_100C_1v95 and fanout 1). Every line fits within 0.26 % (hd a21oi_2 A2 at fanout 1). Two second simulations of ``tests/test_cell_benches.py`` hold the bench on hd inv_1 at tt_025C_1v80. A 5 fF capacitor on every measured output, with the frequencies and ramps slowed by (C_L + 5 fF) / C_L so that the windows still open on quiet stages, raises C_L by 1.5 % more than 5 fF at fanout 1 and 0.8 % more at fanout 4, from the short-circuit charge of the slower edges. A 10 MOhm resistor from every measured output to ground raises I_L by V_H / (2 * 10 MOhm) within 0.05 %.

I_L is the intercept of the line and is reported with the intercept's standard error. It is not the DC leakage. On inv_1, inv_8, buf_1, buf_2, nand3_1 A, nand2_1 A, nor2_1 B, a21oi_2 B1 with A1 low and o21ai_4 B1 with A2 high it lies at the resolution of the bench, from -26 to +1153 pA per stage at fanout 1 and from -655 to +1153 pA over fanouts 1 to 4, against an Iddq of 0.2 to 7 pA, and the standard error of three points understates that scatter. On the other arcs it is 2.8 to 126 nA per stage at fanout 1 in both libraries. Each of these arcs leaves an inner node of its pull-down or pull-up network tied to the output through a conducting device and cut from its rail by the switching one, so the node keeps charging through subthreshold current for the rest of the half period and the charge drawn per cycle grows with the period. The attribution rests on which arcs show the intercept, and no separate run isolated the node. This is the time-dependent load capacitance for which the thesis prefers the frequency sweep to a DC leak measurement. At tt_025C_1v80 5 I_L is at most 0.28 % of the ring current (hd a21oi_2 A2) and 5 Iddq at most 3e-5 %, so the leak term changes no ring-model figure by a visible amount there. ``tests/cases/leak-share/ring-model.toml`` therefore holds the leak term at 30 % of the ring current in closed form, and the leak-term fault is caught on it.

In the run of ``runs/tt-reference.md`` (commit 3535955) the ring model predicts the ring delay short by a median of 20 % (hd) and 22 % (hdll) in either window for single-stage arcs, and the ring current long by a median of 26 % (hd) and 29 % to 30 % (hdll). Over every single-stage arc and fanout of that run the edge-mean k_AC has a median of 0.785 (hd) and 0.806 (hdll) against 5/8 in the 10 to 90 % window, and 1.567 (hd) and 1.603 (hdll) against 5/4 in the 50 to 100 % window, 25 % to 29 % above the thesis's coefficients, with (greatest - least) / median of 38 % to 41 %. The mux2i_1 S arcs, whose select reaches the output also through the cell's own inverter, give the least values (0.543 and 1.083 in hd). Per edge, the median k_AC of the fall is 1.5 to 1.6 times that of the rise. An edge whose input is the slower edge of the stage before it starts late against its ELR, and in most cells the rise, through the weaker pull-up, is the slower edge. nand3_1, whose three-high pull-down stack is the weaker network, shows the reverse (hd A: rise 0.905, fall 0.746 in the 10 to 90 % window at fanout 1). Two-stage (positive-unate) arcs are summarised apart, with edge-mean medians of 0.769 and 1.544 (hd) and 0.789 and 1.580 (hdll). buf_2, whose input stage drives an output stage several times its size, gives the greatest (up to 1.77 and 3.58 in hd).

The three capacitances of inv_1 are compared at each fanout as Ceff (ring), C_L (array) and CL0 + n CL1, and per added fanout as the slopes of the first two through fanouts 1, 2 and 4 against CL1. The spread is (greatest - least) / median. It is measured, not bounded.

.. list-table::
   :header-rows: 1

   * - corner
     - sky130_fd_sc_hd, fanout 1 / per fanout
     - sky130_fd_sc_hdll, fanout 1 / per fanout
   * - tt_025C_1v80
     - 3.8 % / 9.5 %
     - 1.5 % / 6.2 %
   * - ss_n40C_1v44
     - 56.2 % / 69.8 %
     - 29.5 % / 38.9 %
   * - ff_100C_1v95
     - 4.4 % / 2.4 %
     - 7.2 % / 3.5 %

Ceff (ring) and C_L (array) agree within 0.7 % in every row, so the spread is that of CL0 and CL1. They turn delay into capacitance with the saturation currents at abs(Vgs) = abs(Vds) = VDD, which a switching stage never carries for a whole edge: its input is still ramping when the output starts to move, and the conducting device leaves saturation as the output nears the far rail. At ss_n40C_1v44, with 1.44 V at -40 C, the ramping input spends a larger share of the edge near threshold, so CL1 overstates the load by 70 % (hd) and 39 % (hdll).

Accuracy gates
--------------

A gate fails CI when it is missed and is never placed on the pending list. A cell, arc or corner that misses is left out of the written library and listed by name with its measured error. No gate has a wider bound for any class of arc, whatever the reason.

.. list-table::
   :header-rows: 1

   * - gate
     - compared
     - bound
   * - fanout-3
     - T0 + 3 * T1 against the stage bench, per arc and edge
     - 5 % or 2 ps, the larger
   * - unseen points
     - the refined table of each arc, looked up bilinearly, against direct grid runs at 16 points per arc, each for both output edges, on delay and slew
     - 5 % or 2 ps, the larger
   * - timed paths
     - OpenSTA path delay against ngspice on chains of 5 to 8 cells
     - 10 %
   * - effort playback
     - the sum of (g * h + p) * tau against ngspice on inverting chains of 5 to 8 stages, per chain and path edge
     - 10 %
   * - kit tables
     - Liberty against the kit's tables (``signoff`` reference)
     - median 25 % on plain netlists

The fanout-3 gate runs in ``accord prove`` on every characterised arc and, through each cell's ``[[bench]]``, inside ``signoff run`` at every corner. ``accord prove`` judges the raw measurements. It recomputes every reference row from the ``raw.json`` of each cell of the runs, refitting T0 and T1 from the ring delays, and refuses a ``reference.csv`` whose figures differ from the recomputation in their written six digits, a cell of the runs without complete raw data, and any value that is not a number. The unseen-point gate runs in ``accord check-models`` (NLDM grid and model), the timed-path gate in ``accord timed`` (Timed paths) and the kit-table median in ``signoff`` (Written library).

The reference data of every characterised cell at tt_025C_1v80, and of inv_1 at ss_n40C_1v44 and ff_100C_1v95, is committed as ``runs/reference/LIBRARY.CORNER.csv``, written by ``accord publish`` with the command and commit of its runs in its first lines and with every line ending in LF. A table of more than one run ends each run line with the cells that the run made (``for CELL ...``). Publishing a build replaces the rows of the cells that it holds and keeps every other committed cell with its own run line, and the tau, g and p of the kept cells are recomputed from their written T0 and T1 against the inv_1 of the table. At tt_025C_1v80 a cell of the specification that is not committed must stand as ``accord:cell:LIBRARY/CELL`` in ``signoff/pending``. At another corner one row ``accord:corner:LIBRARY/CORNER`` may stand for them instead, and its reason must name each absent cell. A cell with any arc past the fanout-3 bound is marked ``withheld`` there, stays out of the release data and must be listed in ``signoff/pending`` with its measured error.

``accord check-published``, which ``make test`` runs, covers every column of the committed tables. A table of the published columns in ``accord/published.py`` names each column once, as an identity column, a measured column with its tolerance against a fresh build, or a derived column with the function that recomputes it, and ``accord publish`` refuses a column that is not in it. The identity columns of each row must give the library and corner of the file and the sense that the cell's ``function`` gives, and each committed cell must have one row for every arc and edge. Every derived column (Ceff, T0, T1, the fanout-3 prediction, error and ratio and their counterparts from rest, the step expected from the ELR and its error, CL0, CL1, the leak and Iddq shares, the ring model's delay and current errors, and k_AC) is recomputed from the measured columns of its row or arc with the functions of the extraction. It must agree within the rounding of six written digits, which is the sum of how far each input moves the result when moved either way by half its last digit, plus half the last digit of the column itself. CL0, CL1 and the step error are recomputed from the ring delays and the ELR rather than from the written T0, T1 and expected step, so an edit within one column's tolerance moves no other. A column that describes the arc rather than the edge (levels, Iddq, periods, Idda, Ceff, C_L, I_L and its error, the residual, the ring current, the shares, Idsn, Idsp, CL0, CL1, the ring model's errors, and the pincap settings and pin capacitances, whose rise and fall are the input's edges) must read the same in both edge rows. The fanout-3 gate is judged on the recomputed ratio.

With ``--build`` the measured columns of the CI sample just built are compared with its committed rows within the tolerances below. Slews, the standard error of I_L and the array residual enter no derived column, so their values are compared only here, and only for the cells of the CI sample. The tolerances rest on two comparisons. The runs of the reference data at commits d5bbe04 and 50683da, whose benches differ only in the step load, agree exactly on the levels, Iddq, ELR, Idda, stage delays, Idsn and Idsp of the 112 rows of both libraries, within 9.7e-6 on delays, slews, periods, C_L and the ring current, within 12.8 pA on I_L and its standard error, and within 0.00024 points on the array residual. The run of ``runs/first-cells.md`` at tt_025C_1v80 and the run of the reference data, both at 50683da, agree exactly on every column of inv_1 and nand3_1.

.. list-table::
   :header-rows: 1

   * - measured columns
     - tolerance against a fresh build
     - basis
   * - ELR (both windows), step, t_pd, slew, period, Idda, stage delays (steady and from rest), Idsn, Idsp, C_L (array), ring current
     - 0.1 %
     - a hundred times the largest difference between the runs at d5bbe04 and 50683da (9.7e-6 on hdll a21oi_2 B1 t_pd at fanout 2), for a host whose libm rounds otherwise
   * - step load, pincap slew and load
     - 1e-6
     - a setting of the bench, which admits only the written digits
   * - pin capacitance (both windows, both input edges)
     - 0.1 %
     - two runs of inv_1 and nand3_1 of both libraries at tt_025C_1v80 and commit ea30fbc agree exactly, and 0.1 % is the margin of the other columns
   * - V_H, V_L
     - 1 uV
     - the distance from the rails within which the array accepts the logic levels
   * - Iddq
     - 1 pA
     - the current tolerance of ngspice (``abstol``), at which Iddq lies
   * - I_L and its standard error
     - 1.2 nA
     - the resolution of the array's intercept, -644 to +1155 pA over fanouts 1 to 4 on the arcs with no floating inner node, against 12.8 pA between the two runs
   * - array residual
     - 0.01 percentage points
     - a twenty-fifth of the widest residual (0.255 %), against 0.00024 points between the two runs

A problem fails the check with exit code 1: an edited value, a released arc past the fanout-3 bound, a missing or repeated row, a row of no arc, a wrong sense, a cell of the specification that is neither committed nor listed, or a table whose runs were made with measurement files (benches, deck, measure, characterise, netlists, simulator) that differ from the checkout's. A file that cannot be checked is an error with exit code 2, with or without ``--build``: a missing, empty or truncated table, an undecodable byte, a CR in any line ending, a blank or text value where a number belongs, a missing, extra or repeated column, the header twice, a cell that the kit does not hold, an unreadable ``signoff/pending``, a git that cannot compare the run's commit, or an unset ``PDK_ROOT``. Every message names the file, the line and, for a row or the header, the column.

Effort playback
---------------

The playback checks that the logical effort g and the parasitic delay p of the arcs add up along a path. Each library has inverting chains of 5 to 8 stages, and every stage is a negative-unate arc of a committed cell. The model of a chain is the sum over its stages of (g * h + p) * tau, which equals T0 + T1 * h, with each stage taken on its own output edge as the edges alternate along the chain. It is compared with the path delay that ngspice gives for the same chain on the kit netlists.

A chain case is a TOML file in ``tests/cases/chains/``. Its committed delays are written beside it as ``NAME.delays.csv``.

.. list-table::
   :header-rows: 1

   * - key
     - holds
   * - ``library``, ``corner``
     - the library of every stage and the corner of the reference data (tt_025C_1v80)
   * - ``driver_copies``
     - the number of dangling copies of stage 1 on the output of the driving inv_1
   * - ``[[stage]]``, 5 to 8 of them
     - ``cell``, ``pin`` and ``when`` of a negative-unate arc as the reference table writes them, and ``copies``, the number of dangling loads on the stage's output

Stage i drives the pin of stage i + 1 and ``copies`` dangling copies of stage i + 1 (the same cell, pin and side state, with the output left open, as the load bank of a ring does). The last stage drives ``copies`` copies of its own pin, at least one. Side inputs are tied to the rails by the arc's ``when``. The unit load of T1 is one copy of the stage's own pin in its own state, because that is what one added fanout of its ring adds. For an output edge e the electrical effort is therefore h = (1 + copies) * C_next(e) / C_own(e), with C the arc-wide pin capacitance of the reference table for an input edge e (``pin_rise_ff`` for a rising output), and h = copies for the last stage. The driving inv_1 follows the same rule. It carries stage 1 and ``driver_copies`` copies of it, so its h is (1 + driver_copies) * C_1(e) / C_inv_1(e), and its g is 1. A case is refused when g * h of either edge of any stage, or of the driver, lies outside 2 to 6. ``accord design-chain`` writes a case from a list of arcs with the least copies that put both edges of each stage and of the driver in that range, or names each stage for which no count does. No count serves a small gate driving inv_8 (nand2_1 into inv_8 gives g * h of 9.3 and 10.1 in hd) or inv_1 driving inv_8, so inv_8 follows o21ai_4 or ends a chain. Every committed case was written that way, and its first line says so.

The chain deck is written from ``accord/decks/chain.sp`` with the models, options and kit subcircuits of the cell deck. A PWL source with 50 ps ramps drives an inv_1 of the same library, which is loaded by stage 1 and its copies and is not counted. Every instance has its supplies on the rail. The source is a square wave whose period P is the longest committed fanout-4 ring period among the chain's arcs, so every stage switches at least as far apart as in its own fanout-4 ring. Each run goes on after the last source edge for twice the modelled path delay, and at least half a period. The transient runs with gear at a fixed largest step of P/2000 and one ngspice thread. ``runs/chain_steps.py`` ran hd-4 and hdll-4 at P/8000 at commit 8034a27, and no path delay moved by more than 0.042 ps (0.007 %) nor any stage delay by more than 0.021 ps against the committed ones.

Delays run from the crossing of stage 1's input through the library's input threshold to the crossing of the last stage's output through the output threshold, and every net must cross its threshold once per source edge. The path edges are named by the last stage's output.

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - use
   * - gated
     - from a low start, four source edges; the second occurrence of each input edge, once every stage has switched once, as in a ring
     - judged against the model
   * - first from DC
     - the first input edge of the same run, and the first of a second run from a high start
     - reported beside the gated figure, never judged

The gate is abs(model - gated) / gated within 10 % for every chain and both path edges. A miss names the chain, its stages and the error, and each stage is then shown with T0 + T1 * h against its own delay in the same wave, measured from its input's threshold crossing to its output's. With ``--stages`` every chain is shown that way. Single stages are further off than whole paths, because a stage in a chain takes the edge of the stage before it and not the edge of its own ring, so no stage can be named as the one that misses. Every cell of a chain that misses is therefore left out of the effort model and must stand in ``signoff/pending`` as ``accord:effort:LIBRARY/CELL`` with the chain's error. A miss with a cell not so listed fails ``accord playback`` with exit code 1, and so does a listed cell that no chain past the bound uses. The chain stays committed as a listed miss.

The delays files hold the gated and first-from-DC delays of the path and of every stage, with the command and commit that wrote them, the stages and the period of the run. ``accord playback`` recomputes the model from the committed reference tables and judges the committed delays of every case in ``tests/cases/chains/``. A delays file of other stages, or a file that is missing or garbled, stops the command with exit code 2, and one made at another period than the reference data now gives fails it with exit code 1. Run over the whole folder, it also fails unless each library has at least four chains that together use every released cell with a negative-unate arc. With ``--simulate`` the named chains are run afresh, at most ``--jobs`` at a time, and every delay must repeat its committed value within 0.1 %. ``--simulate --write`` writes the delays files instead, and only from a checkout without uncommitted changes.

The committed chains at tt_025C_1v80 are the same four arc sequences in both libraries, found so that together they take every negative-unate arc once or more. Their delays were written by ``accord playback --simulate --write --jobs 4`` at commit ad29fd3.

.. list-table::
   :header-rows: 1

   * - chains
     - stages, as cell pin and ``when``
   * - hd-1, hdll-1
     - nor2_1 B ``!A``, a21oi_2 B1 ``!A1&!A2``, o21ai_4 A2 ``!A1&B1``, xor2_1 B ``A``, inv_1 A, a21oi_2 A1 ``A2&!B1``, mux2i_1 S ``!A0&A1``, nand3_1 A ``B&C``
   * - hd-2, hdll-2
     - nand2_1 B ``A``, xor2_1 A ``B``, mux2i_1 A0 ``A1&!S``, nand2_1 B ``A``, a21oi_2 A2 ``A1&!B1``, nand2_1 A ``B``, o21ai_4 B1 ``A1&A2``, inv_8 A
   * - hd-3, hdll-3
     - o21ai_4 B1 ``A1&!A2``, mux2i_1 A1 ``A0&S``, a21oi_2 B1 ``!A1&A2``, o21ai_4 A1 ``!A2&B1``, nand2_1 B ``A``, o21ai_4 B1 ``!A1&A2``, nand3_1 B ``A&C``, a21oi_2 B1 ``A1&!A2``
   * - hd-4, hdll-4
     - xor2_1 B ``A``, nand3_1 C ``A&B``, mux2i_1 A0 ``!A1&!S``, mux2i_1 A1 ``!A0&S``, nor2_1 A ``!B``, inv_1 A

.. list-table::
   :header-rows: 1

   * - chain
     - path edge
     - model (ps)
     - gated (ps)
     - error
     - first from DC (ps)
     - error from DC
   * - hd-1
     - rise
     - 647.39
     - 628.55
     - +3.00 %
     - 639.22
     - +1.28 %
   * - hd-1
     - fall
     - 708.44
     - 709.47
     - -0.15 %
     - 711.36
     - -0.41 %
   * - hd-2
     - rise
     - 631.71
     - 618.34
     - +2.16 %
     - 625.75
     - +0.95 %
   * - hd-2
     - fall
     - 650.57
     - 646.09
     - +0.69 %
     - 652.72
     - -0.33 %
   * - hd-3
     - rise
     - 707.34
     - 716.99
     - -1.35 %
     - 722.88
     - -2.15 %
   * - hd-3
     - fall
     - 602.81
     - 566.66
     - +6.38 %
     - 572.07
     - +5.37 %
   * - hd-4
     - rise
     - 481.99
     - 450.27
     - +7.04 %
     - 451.99
     - +6.64 %
   * - hd-4
     - fall
     - 529.68
     - 564.56
     - -6.18 %
     - 576.61
     - -8.14 %
   * - hdll-1
     - rise
     - 716.45
     - 694.53
     - +3.16 %
     - 706.31
     - +1.44 %
   * - hdll-1
     - fall
     - 775.31
     - 780.04
     - -0.61 %
     - 782.28
     - -0.89 %
   * - hdll-2
     - rise
     - 668.32
     - 657.25
     - +1.68 %
     - 665.38
     - +0.44 %
   * - hdll-2
     - fall
     - 691.87
     - 699.09
     - -1.03 %
     - 706.22
     - -2.03 %
   * - hdll-3
     - rise
     - 764.75
     - 777.88
     - -1.69 %
     - 784.24
     - -2.49 %
   * - hdll-3
     - fall
     - 659.15
     - 615.35
     - +7.12 %
     - 621.06
     - +6.13 %
   * - hdll-4
     - rise
     - 538.75
     - 497.77
     - +8.23 %
     - 499.89
     - +7.77 %
   * - hdll-4
     - fall
     - 584.89
     - 627.41
     - -6.78 %
     - 640.85
     - -8.73 %

Every chain passes on both edges, the worst being hdll-4 at +8.23 % on its rising edge. The first switching from DC is 0.27 % to 2.14 % slower than the gated one on every chain and edge (the most on the falling edge of hdll-4). Over the 16 chains and edges a stage's T0 + T1 * h lies from -28.5 % (hdll-4 inv_1 fall) to +41.6 % (hdll-4 mux2i_1 A0 with ``!A1&!S``, fall) of its own delay, and the errors of neighbouring stages partly cancel. Stage 1 lies within -12.4 % to +19.5 % of its own delay. In ``test_fresh_chain_switches_as_a_fanout4_ring``, five hd inv_1 stages each loaded by the next and three copies, behind a driver with three copies, give stages 2 to 4 within 0.1 % of the fanout-4 ring's delays and stage 1 within 5.4 %.

Before the driver carried copies, the same cases were simulated at commit a7bf920 with the driver loaded by stage 1 alone. Stage 1 then took a sharper edge than any ring gives and was modelled slow in 14 of the 16 chains and edges, by up to +79.5 %, and hd-4 and hdll-4 missed on their rising edge by +10.65 % and +11.84 %. The design review of the chains (doc/design_review.rst, M3) had found the same on its own chains before these were written.

NLDM grid and model
-------------------

Every arc gets a delay surface and a slew surface for each output edge, fitted through direct grid runs and written out as a table that STA interpolates bilinearly. The training points are the index of the shipped timing group of the same cell, related pin and corner: ``index_1`` (input transition) by ``index_2`` (output load) of ``cell_rise``, which must equal the indices of the other three timing tables within 1e-6 and whose template must name ``input_net_transition`` and ``total_output_net_capacitance`` in that order. hd ships one unconditional group per pin, which trains every ``when`` state of the pin, and on xor2_1 and mux2i_1 one such group per timing sense. hdll ships one group per state, matched by evaluating its ``when`` over the arc's side pins. Every grid of the 22 characterised cells is 7 x 7, slews from 10 ps to 1.5 ns and loads from 0.5 fF to between 45 fF (hdll mux2i_1) and 1035 fF (hd inv_8).

The grid bench runs on the cell deck. Each point-edge takes one instance with its side inputs at the arc's state, its pin on its own source and its output on its own capacitor. The source rests at the rail from which its input edge starts, and at 20 ps it ramps once to the other rail over the full-swing ramp of the table slew, so the transient starts every instance from its own DC operating point. Up to ten point-edges of one cell and one largest step share a transient (nine where the deck's fifth ring instance is the library's inv_1), in the order of their shipped runs below, and the transient ends with its longest run. Delay runs from the input's threshold crossing to the output's only crossing of its threshold after the ramp starts, so a slow edge into a small load gives a negative delay, which is kept. Slew is the time between the output's slew thresholds divided by the derate. An output that starts away from its rail, crosses its threshold more than once or in the wrong direction, or gives a slew of zero or less fails the cell.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - integration
     - trapezoidal, reltol 1e-6
   * - largest step
     - 0.25 ps times the largest power of two that fits 200 times into the shipped run
   * - shipped run
     - 20 ps, the ramp, and twice the delay plus transition of the kit's own Liberty at the point, bilinear in its index
   * - stop time
     - a whole number of largest steps, at least 200
   * - crossings
     - linear on the input's ramp, on the cubic through four samples on the output
   * - run length
     - 20 ps, the ramp, and twice the expected delay and slew
   * - expected delay and slew
     - the delay and slew lines below for a training point, the fitted surfaces for an unseen point
   * - an output short of its far slew threshold at the end
     - run again at twice the length, at most three times, then the cell fails

The largest step follows the run because half or more of a run is the quiet margin after the edge, where a fixed step costs as much as in the edge. It is taken from the kit's tables rather than from the build's lines, which may move by 1e-5 from host to host. The kit's values choose only the step, and none of them enters a model. A step from the lines could put a point on either side of a rung boundary on two hosts, and with it the point's neighbours in a transient, whereas the kit reads the same everywhere, so the lines set only the stop time (``test_a_change_of_1e_4_in_the_expected_runs_moves_no_point_and_no_batch``). Each ramp ends on a whole step of its rung, because a ramp that ended between steps has made ngspice stop on a time step too small at the end of the run (hd inv_1 at 3762.301 ps, ss_n40C_1v44). The stop time is never less than 200 steps, because ngspice takes its first step from the stop time of a shorter run. A point-edge without a shipped run, such as a probe's, runs at a fixed 1 ps.

The rule was chosen by ``runs/grid_step.py`` on every training point of hd inv_1, hd o21ai_4 and hd buf_1 (a two-stage arc) at the three corners. Every delay and slew must lie within a tenth of the unseen-point bound (0.5 % or 0.2 ps) of a run at a fixed 0.25 ps, and a second run of every point in other batches (the points shuffled with a fixed seed and run in three parts) must repeat the first within the committed-model tolerance below (0.1 % or 0.05 ps on delay, 0.5 % or 0.1 ps on slew). The worst point reached 0.760 of the tenth (buf_1 A rise slew at 1775 ps and 0.5 fF, ss_n40C_1v44, 0.18 ps above the 0.25 ps run), 0.842 in the second run, and the worst repeat 0.371 of the tolerance (o21ai_4 A2 fall delay at 1.5 ns and 0.5 fF, tt_025C_1v80). The grid ran 1.4 to 2.0 times faster than the committed fixed 1 ps step at tt_025C_1v80 and ff_100C_1v95, and 3.8 to 4.0 times at ss_n40C_1v44. 400 steps to the run gained little (0.612), and reltol 1e-7 moved o21ai_4 delays by up to 0.73 ps with the batch, 5.9 times the repeat tolerance. The study ran as ``python runs/grid_step.py study`` on an uncommitted tree at commit 2d867d5, with reference data of inv_1, o21ai_4 and buf_1 made for it at ss_n40C_1v44 and ff_100C_1v95 (``runs/grid-step.md``). Gear, the deck's own method, failed an earlier probe at a fixed 1 ps (hd inv_1 at ss_n40C_1v44 moved by 1.25 times the step bound from 1 ps to 0.5 ps), so the grid integrates with the trapezoidal rule.

A stack edge from DC is the measurement that ``signoff`` and the usual characterisers make, and it differs from an edge that follows another (Design review, L1). ``test_a_stack_edge_in_the_bench_matches_its_own_deck_from_dc`` times hd nand3_1 C fall at 282.311 ps and 0.5 fF once in the bench beside nine other point-edges and once in a deck of its own (``accord/decks/point.sp``, one cell instance, its own model load), and requires both delay and slew within 0.1 ps. The two agree within 1e-4 ps (66.3263 ps).

Each surface is an interpolating bicubic spline (scipy's ``RectBivariateSpline``, cubic on both axes, no smoothing) in the natural logarithm of the slew and the cube root of the load, through the direct values at every training point, so the surface reproduces the training values exactly. The file keeps the specification's form of a line plus a correction. The delay line is T0 + T1 * C / C_in, with T0 and T1 the arc's delay split for the output edge in the committed reference data and C_in the arc pin's capacitance for the input edge equal to that output edge, because in a ring each stage's output edge is the next stage's input edge. The slew line takes the least-squares line of the ring slews at fanouts 1, 2 and 4 in place of T0 and T1. The spline interpolates the direct values minus the line. A cubic in the cube root of the load holds a term linear in the load exactly, so the line drops out of the surface (to 1.3e-15 of the largest value in the design review, J1). It still sets the length of every training run and ties each model to the reference data. At fast input slews it lies 48 % to 127 % above the 181 fF end of hd inv_1, and -3 % at a 1.5 ns rise.

The load axis was ln load until hd inv_1 at ss_n40C_1v44 missed the unseen-point gate by 4.2 % of the bound in that form (Design review, K1). Delay and slew grow nearly linearly with a large load, which a cubic in ln load follows only as an exponential across the shipped index's steps of 2.7 to 3.6. The cube root was chosen over the square root on fresh points of every committed arc (J2, J3).

The written table starts from the training grid and holds the model at every index pair. One shared index pair per arc serves its four surfaces. A cell of the table is past the target when, at its geometric centre, the model and the table's bilinear lookup differ by more than 1 % or 0.5 ps on any surface. The worst such cell is split at the geometric middle of its slew interval if either midpoint of its slew-direction sides is past the target, of its load interval likewise, and of both if only the centre is past. An axis that holds 25 points takes no more, and the refinement ends when no cell past the target can be split. This is a target for the table, not a gate.

Each arc then gets 16 unseen points, each simulated for both output edges. Eight are the centres of the refined cells with the largest bend, the greatest ratio over the four surfaces of the centre's lookup error to 5 % or 2 ps, and eight are log-uniform over the training ranges of slew and load, drawn from numpy's ``default_rng`` seeded with ``SeedSequence(20261219)`` and keyed by the CRC-32 of the library, cell and arc name. The gate looks each point up bilinearly in the refined table, per edge, on delay and on slew, and allows 5 % of the direct value or 2 ps, whichever is larger.

Each worker of ``accord run`` writes one model file per cell and corner (``build/CORNER/LIBRARY/CELL/model.json``) beside its raw data, after it has extracted its own rows and run the grid on the deck that it already holds, so the device models are loaded once per cell. ``accord grid`` is the same grid stage alone, on a build's reference data or with ``--reference`` on a checkout's committed table. The file names the command and commit of its run, with ``with uncommitted changes`` where the checkout had them, and ``accord publish-models`` copies files to ``libs/models/LIBRARY/CORNER/CELL.json`` only from a run at a commit. A file holds for every arc and edge the delay and slew lines, the training grid, the direct training values, the spline's knots and coefficients, the refined grid, the 16 unseen points with their direct values, the gate's worst point, and the grid bench's cost. ``accord check-models``, which ``make test`` runs, reads every committed file again.

* Each spline is refitted from the stored training values and must repeat the stored knots and coefficients within 1e-9, the lines must equal those of the committed reference data, and the training grid must be the shipped index.
* The refinement and the choice of unseen points are repeated and must give the stored grid and points.
* The gate is recomputed from the stored direct values and must match the stored result.
* Every cell of the committed reference data must have a model file, every file a cell, and every file a run whose measurement files (those of the reference data and ``accord/grid_bench.py``) are those of the checkout.
* A cell with any arc past the gate is left out of the written library and must be listed as ``accord:liberty:LIBRARY/CELL`` in ``signoff/pending``, with the arc and its error. A listing whose cell passes fails.

``make run`` makes the models of the CI sample (inv_1, nand3_1, nand2_1 and buf_1 of both libraries) in the main job, and ``make corners`` those of inv_1 at ss_n40C_1v44 and ff_100C_1v95. These choose their unseen points afresh, which for an unchanged cell gives the committed points on this machine, bit for bit. A rounding in the last digit of a training value on another host could move a bend centre to its neighbour (Design review, G5), and the comparison would then fail loudly. ``make grid`` runs hd xor2_1, which the sample's run leaves out, on its committed rows with ``--repeat``, which simulates the committed unseen points in place of choosing them. Every fresh training and unseen value must repeat its committed value within the committed-model tolerance (0.1 % or 0.05 ps on delay, 0.5 % or 0.1 ps on slew).

Without ``--build`` the committed values are checked only against each other. Every training value is held twice, as itself and through the spline's knots and coefficients, and the refined grid, the unseen points and the stored gate are recomputed from them. Of the unseen direct values only the arc's worst is held twice, in the stored gate, so an edit is found only where it changes that point, its ratio or the verdict, or puts another point past it. A value raised by 1 % at a point that is not the arc's worst therefore passes. Unseen values are compared with a fresh run only for the CI sample and hd xor2_1, through ``--build`` in ``make grid`` and ``make corners``, and those of every other committed cell only when that cell is run again. An edited value fails with exit code 1 and names the file, arc, edge, quantity and point. ``accord publish-models`` applies the same checks to every model file of the build and writes none unless all of them pass.

In the run of the committed models (``runs/grid-tt.md``, the main job at commit 41fa2b2) every arc of the 22 cells passes at tt_025C_1v80. The refinement ended with 10 to 21 slews and 7 to 24 loads, and no axis reached 25. The worst unseen point is hd nor2_1 A delay, 4.12 % below its direct run (0.748 of the bound), and on hdll a21oi_2 B1 slew, 2.90 % above (0.520). The median absolute error is 0.21 % to 0.54 % on delay and 0.11 % to 0.50 % on slew per cell. Against the committed models of the fixed 1 ps step, no training value moved by more than 0.163 ps and no shared unseen value by more than 0.094 ps (``runs/grid-renewal.md``), within the tenth of the gate that the step rule must hold. Where a slow input ramp drives a light load the delay is small or negative, and there the 2 ps part of the bound governs. inv_1 of both libraries is committed at ss_n40C_1v44 and ff_100C_1v95 too (``runs/grid-ss.md`` and ``runs/grid-ff.md``), with its worst point at 0.400 of the bound at ss_n40C_1v44 (hdll rise slew) and 0.481 at ff_100C_1v95 (hd delay). The main job of all 22 cells at ss_n40C_1v44 (commit 41fa2b2, not committed) passed every gate, with its worst point at 0.784 (hd xor2_1).

Written library
---------------

``accord liberty`` writes one NLDM Liberty file per library and corner, ``build/CORNER/LIBRARY.lib``, and ``accord run`` ends by writing it from the models that its workers made, leaving out a cell that failed. ``accord liberty`` alone takes each cell from its model file, the build's own where there is one and the committed one in ``libs/models/`` otherwise, and a cell with neither is named and left out. The shipped Liberty of the same library and corner gives the header and each cell's structure, and nothing else of the shipped file is carried over.

.. list-table::
   :header-rows: 1

   * - item
     - written from
   * - library name
     - the shipped name with ``_accord`` appended, so that both can be read together
   * - ``technology``, ``delay_model : "table_lookup"``
     - fixed
   * - units, thresholds, ``slew_derate_from_library``, ``operating_conditions``, ``default_operating_conditions``, ``nom_process``, ``nom_temperature``, ``nom_voltage``, every ``voltage_map``
     - the shipped header, as written there
   * - ``lu_table_template``
     - one per table size used, ``del_1_N_M`` with the shipped variables ``input_net_transition`` and ``total_output_net_capacitance``
   * - cell ``area``, ``pg_pin`` groups, pin ``direction``, ``function``, ``related_power_pin``, ``related_ground_pin``
     - the shipped cell group
   * - ``rise_capacitance``, ``fall_capacitance``, ``capacitance``
     - per input pin, the greatest C_in of the pin's effort lines over its arcs for a rising and a falling input, and the greater of the two
   * - ``max_transition`` (inputs), ``max_capacitance`` (output)
     - the last slew and load index of the pin's written tables
   * - one ``timing`` group per arc, with ``related_pin``, ``timing_sense``, ``timing_type : "combinational"``, ``when``, ``sdf_cond``
     - the arc and its state, ``when`` as a product term (``A2&!B1``) and ``sdf_cond`` as ``A2==1'b1&&B1==1'b0``, both left out for an arc without side pins
   * - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
     - the fitted surfaces on the arc's refined grid, in the shipped units (ns and pF) to 7 significant digits

Conditional arcs are written as hdll ships them, one group per sensitising state and no unconditional group, on hd too. OpenSTA takes the slowest state when no case is set. The pin capacitances of the effort lines are the committed pin figures of each state and input edge, so the written values equal the committed ``rise_capacitance_ff`` and ``fall_capacitance_ff`` (``test_capacitance_equals_the_committed_greatest_over_states``). hdll's ``driver_model : "snps_predriver"`` and its ``define`` are left out, because the grid's input edges are straight ramps. Power, leakage, wire loads and the hd ``normalized_driver_waveform`` are not written.

When any arc of a cell misses a gate at any corner, the whole cell is left out of the Liberty of every corner, and the failing arc is printed with its measured error. A cell without its slowest conditional arc would let OpenSTA time every path through the fast state with no warning. The writer recomputes the unseen-point gate of the model that it writes and of the committed model of every other corner, and reads the fanout-3 gate from the committed reference data of every corner. A cell that is left out must stand as ``accord:liberty:LIBRARY/CELL`` in ``signoff/pending``, and a listed cell must be left out, or the command exits with 1. A cell listed as ``accord:timed:LIBRARY/CELL`` after a missed timed path is left out too (Timed paths). ``--every-cell`` writes every named cell whatever the rule says, which only the wrong-sense fault's configuration uses.

The committed libraries ``libs/tt_025C_1v80/LIBRARY.lib`` hold every committed cell that passes and are written by ``accord publish-liberty`` from the committed models alone, with the command and commit in their first line. ``accord check-liberty``, which ``make test`` runs, writes each again with that command and commit and requires every word to agree and every number within 1e-6. ``make liberty`` writes the sample's Liberty with ``--fresh``, which takes every model from the build and fails where the build has none, so that CI never writes the sample from the committed models. The sample's Liberty of the last ``make liberty`` is committed in ``libs/sample/CORNER/`` by ``make sample``, and ``signoff``'s ``[[rebuilt]]`` compares it with the one that CI writes.

.. list-table::
   :header-rows: 1

   * - configuration
     - cells
     - corners
     - Liberty judged
   * - ``signoff/hd.toml``, ``signoff/hdll.toml``
     - the CI sample: inv_1, nand3_1, nand2_1, buf_1, and hd xor2_1, with the fanout-3 benches of inv_1, nand3_1 and hd xor2_1
     - tt_025C_1v80
     - written afresh by CI from the sample's fresh models
   * - ``signoff/hd-corners.toml``, ``signoff/hdll-corners.toml``
     - inv_1, with the fanout-3 benches of inv_1, nand3_1 and hd xor2_1
     - ss_n40C_1v44, ff_100C_1v95
     - written afresh by CI from inv_1's fresh models
   * - ``signoff/hd-library.toml``, ``signoff/hdll-library.toml``
     - every written cell
     - tt_025C_1v80
     - ``libs/tt_025C_1v80/LIBRARY.lib``
   * - ``signoff/hd-sense.toml``
     - hd a21oi_2
     - tt_025C_1v80
     - written by ``make sense`` from the committed model, for the wrong-sense fault

nand2_1 and buf_1 belong to the sample because ABC cannot map a library without a two-input NAND or NOR and a buffer (status 6 and B), and the sample's own Liberty is mapped. The sample is built at ss_n40C_1v44 and ff_100C_1v95 for inv_1 alone (row ``accord:release:sample-corners``). A corner whose kit median misses would leave its configuration and be listed with its median.

In the run of ``runs/liberty.md`` (commit ebb952e, the models of the main job) every configuration ends in SIGNOFF PASS, with every arcs item of ``signoff``'s own points within 5 % or 2 ps. The median error against the kit's tables is 9.70 % (hd) and 12.21 % (hdll) for the committed libraries at tt_025C_1v80, and 20.07 % and 13.29 % (hd) and 13.06 % and 9.67 % (hdll) for inv_1 at ss_n40C_1v44 and ff_100C_1v95, against the 25 % of plain netlists.

Yosys maps ``synth/datapath.v``, a 4-bit adder with a comparator and an inverted select, with ``abc -liberty`` on each written library, and ``accord synth`` proves the mapped netlist equivalent to the design with ``miter`` and ``sat`` over the cell models that ``read_liberty`` builds from the written ``function`` strings. The mapping depends on nand2_1 or nor2_1 and on buf_1 or buf_2, which the command names, and ``make synth`` also maps a copy of each committed library without nand2_1, which maps through nor2_1.

Timed paths
-----------

OpenSTA times explicit chains of 5 to 8 cells on every written library, and ngspice simulates the same chains on the kit netlists. Each chain is a TOML file in ``sta/`` that gives its library, corner, input transition (``transition_ps``, in the library's own slew measure), output load (``load_ff``) and stages. A stage is an arc of a cell, named by its pin and side state as the catalogue names it, with a count of dangling copies of the next stage's pin on its output (of its own pin on the last stage). ``accord timed --write-scripts`` writes from it a structural Verilog netlist and an OpenSTA script beside it. The netlist gives every side pin of every stage its own input port, and the script reads the Liberty named by ``LIBERTY``, sets the input transition and the output load, fixes each side port with ``set_case_analysis`` to the stage's state, reports the paths to both output edges with ``report_checks -unconstrained -format full``, and runs ``report_check_types -max_slew -max_capacitance -violators``. Both files say that they are generated, and ``accord timed`` fails when either differs from what the chain gives.

The ngspice expansion holds the kit subcircuit of every cell, an ideal input ramp as OpenSTA's input port has it, every side pin tied to its rail, each stage's output wired to the next stage's pin and to its copies, and a capacitor of the output load on the last net. Each stage is therefore loaded by the transistors of what follows it and not by the written pin capacitance, so the path also proves the written capacitances. Each output edge is its own transient from the DC state, trap with a fixed 1 ps step and reltol 1e-4. The ramp's full swing is the transition times the header's derate over the span of its slew thresholds (0.75 on hdll), and it ends on a whole step. The run lasts the ramp and 2 ns, and is doubled, at most three times, while the output has not passed its far slew threshold. Every net must cross its threshold exactly once. The path delay runs from the input's threshold to the output's, and the stage delays and the output slew are kept beside it.

.. list-table::
   :header-rows: 1

   * - chain
     - corner
     - transition, load
     - stages
   * - hd-1
     - tt_025C_1v80
     - 50 ps, 5 fF
     - nand3_1 C, xor2_1 A when !B, inv_1 (two copies), buf_1, nand2_1 B, xor2_1 B when A, inv_1
   * - hdll-1
     - tt_025C_1v80
     - 50 ps, 5 fF
     - nand3_1 C, inv_1 (two copies), buf_1, nand2_1 B, nand3_1 A (one copy), inv_1
   * - hd-2, hdll-2
     - tt_025C_1v80
     - 200 ps, 20 fF
     - a21oi_2 B1 when !A1&!A2, o21ai_4 A1 (one copy), inv_8 (four copies), mux2i_1 S when A0&!A1, nor2_1 A, xor2_1 B when A, buf_2, mux2i_1 A0 when !A1&!S
   * - hd-3, hdll-3
     - tt_025C_1v80
     - 800 ps, 60 fF
     - inv_1 (three copies), nor2_1 B, a21oi_2 A1 when A2&!B1, buf_2 (one copy), o21ai_4 B1 when A1&A2, xor2_1 A when !B, inv_8
   * - hd-ss, hdll-ss
     - ss_n40C_1v44
     - 300 ps, 10 fF
     - five inv_1 with 1, 2, 3, 1 and 0 copies
   * - hd-ff, hdll-ff
     - ff_100C_1v95
     - 30 ps, 3 fF
     - five inv_1 with 0, 2, 1, 3 and 0 copies

Chains 1 hold only the CI sample's cells, so that they are also timed on the sample's library that CI writes. Across the chains every written cell appears, and buf_1, buf_2, xor2_1 and mux2i_1 through a positive-unate arc. The ngspice delays are committed beside each chain as ``NAME.delays.csv`` by ``accord timed --simulate --write``, with the command, commit, chain and deck in their first lines. ``make timed`` times every chain from the committed delays on the committed libraries (``--liberty``) and on the sample's libraries just written at the three corners (``--sample``), and then simulates hd-1 and hdll-1 afresh, which must repeat their committed values within the committed-model tolerance (0.1 % or 0.05 ps on delay, 0.5 % or 0.1 ps on slew).

OpenSTA's output is read line by line against the full path report: the four header lines, the column line, one row for the external delay, the input port, every stage's input and output pin in the chain's order and the output port, each with its edge as the stage senses give it and a time equal to the time before plus its delay, then the arrival line and ``(Path is unconstrained)``, for each edge, and a closing line that the script prints. A warning, an error, ``No paths found.``, a violation report, any other line, a non-zero exit code or a word on stderr fails the check with exit code 2.

The gate is OpenSTA's path delay within 10 % of ngspice's for every chain and edge. A committed library must time every chain of its library and corner, and a chain whose cell the library lacks is timed on a library written from every committed model of that corner instead (``build/timed/CORNER/LIBRARY.lib``), so every chain is judged whatever the whole-cell rule left out. Every cell of each given library must be in a timed chain, through a positive-unate arc where it has one. When a chain misses, every cell of it must stand as ``accord:timed:LIBRARY/CELL`` in ``signoff/pending`` with a reason that gives the miss as ``CHAIN EDGE +12.00 %``, and the writer leaves such a cell out of every written library. A row whose cell is in no missed chain fails.

In the run of ``runs/timed.md`` (delays of commit bccc1c8) every one of the 24 chain edges lies within 5.50 % (hd-3 fall, +5.50 %), and the hdll chains within 4.61 % (hdll-3 rise). OpenSTA is slower than ngspice on every path at tt_025C_1v80 through the larger cells and faster on the inv_1 chains of ss_n40C_1v44 and ff_100C_1v95 (-0.92 % to -3.70 %). Single stages lie from -16.2 % to +21.4 % of ngspice inside paths that pass, and the errors of neighbouring stages largely cancel (hd-2 fall: stages from -3.8 % to +21.4 %, path +2.80 %). OpenSTA's output slew at a light load is up to 16 % below ngspice's (hd-ss fall, 70.5 against 83.9 ps), for a reason that no run here has isolated.

OpenSTA merges the output slew of a pin over every arc from the same input, whatever its ``when`` state and the case constants, so a path through a cell with several states of one pin takes the slew of the slowest state and comes out slower than that state's own tables give. The gate compares what OpenSTA reports, and ``runs/timed.md`` gives the output slews of both tools and the range of each path's stage errors, which are not gated.

Error histograms
----------------

``accord histograms`` draws one figure per library and corner into ``runs/histograms/LIBRARY.CORNER.png``. Its first two panels count the unseen-point errors of delay and slew, per output edge, over every arc of the committed models, recomputed as ``accord check-models`` gates them and given as the signed error over the gate's bound (5 % or 2 ps). The third panel counts the written library's errors against the kit's tables, (own - kit) / kit in percent for the delay and transition tables, from ``signoff``'s ``models/reference.CORNER.csv`` of the configuration that judges the library at that corner (``hd-library`` and ``hdll-library`` at tt_025C_1v80, ``hd-corners`` and ``hdll-corners``, inv_1 alone, at ss_n40C_1v44 and ff_100C_1v95). The bins are fixed (0.1 of the bound, 5 %), and values past the outer edges are counted apart and printed. A kit delay at or below zero has no relative error and is counted and printed as left out. ``make histograms``, which ``make test`` runs after ``make signoff``, draws them into ``build/histograms/``. The PNG files say in their metadata what wrote them.

Faults
------

Each fault of the specification is a ``[[fault]]`` entry that ``signoff`` plants in a copy of the project. The patch begins by saying that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - doubled length
     - ``tests/faults/doubled_length.patch`` doubles L of the A pull-down nfet in the fixture copy of the hdll nand3_1 subcircuit
     - ``make check-fixture``: the fixture's fall ELR differs from the kit netlist's by more than 2 % (``signoff/hdll.toml``)
   * - T0 and T1 exchanged
     - ``tests/faults/t0_t1_exchanged.patch`` swaps the two values where the fit returns them
     - ``make extract prove`` on the raw data already built: the fanout-3 gate misses (``signoff/hd.toml``)
   * - leak term dropped
     - ``tests/faults/leak_term_dropped.patch`` removes I_L * N from the ring-current model
     - ``make check-model``: the case of ``tests/cases/leak-share/ring-model.toml``, whose leak term is 30 % of the ring current, reads 140 uA against the case's 200 uA (``signoff/hdll.toml``)
   * - wrong sense
     - ``tests/faults/wrong_sense.patch`` makes the writer give every arc of a21oi_2 ``positive_unate``, and ``make sense`` writes hd a21oi_2 again
     - ``signoff``'s liberty check: the senses go against the function (``signoff/hd-sense.toml``)

The fixture ``tests/fixtures/sky130_fd_sc_hdll__nand3_1.cdl`` is written by ``tests/fixtures/make_fixtures.sh`` from the kit's CDL.
