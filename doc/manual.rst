igwave-cellmodel reference manual
=================================

igwave-cellmodel builds a current-source model (CSM) for each timing arc of an ASAP7 cell from a few ngspice runs on the kit's BSIM-CMG netlist at the TT corner (0.7 V, 25 C), and writes NLDM Liberty whose every table entry is an integration of that model. The method follows the waveform-based cell models of Cell and IP Modeling, section 4.3.2 (Cell Delay Models for Static Timing Analysis). An arc is reduced to a voltage-controlled current source at each of its stage outputs, read from DC sweeps, and capacitances of its nodes, read from triangle ramps, constant but for an output that gates another stage of the cell (FAx1's CON), whose total is a table over its own voltage and the pin's.

This release characterizes NAND2xp5_ASAP7_75t_R, AOI22xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_R, XOR2xp5_ASAP7_75t_SL, FAx1_ASAP7_75t_L, BUFx8_ASAP7_75t_SL and INVx1_ASAP7_75t_R at tt and checks every arc at points between the grid points against direct transistor runs. The arcs that miss that check or the sign-off's comparison, and the own checks not built yet, stand in ``signoff/pending``.

Kit and netlists
----------------

The kit is found through ``$PDK_ROOT`` and ``$FLOW_HOME``. Nothing is copied from it into the repository.

========================  =========================================================
item                      source
========================  =========================================================
device models             ``models/ngspice/7nm_TT.pm`` and ``models/osdi/bsimcmg.osdi``
cell netlists             ``netlist/asap7sc7p5t_28_{R,L,SL}.sp`` with RC parasitics
reference Liberty         ``lib/NLDM/asap7sc7p5t_*_TT_nldm_*.lib(.gz)`` of the platform
cell area                 ``SIZE`` of the cell's MACRO in the platform's LEF
========================  =========================================================

For each cell a netlist file is written that holds the cell's subcircuit and its ``PM_`` parasitic subcircuits only. Each transistor is renamed from ``M...`` to ``NM...`` and its ``W=`` is dropped, as the OSDI model needs. The reference Liberty supplies the header that the written library repeats (units, thresholds, slew derate, ``nom_*``, ``voltage_map`` and operating conditions) and each cell's index grid. No table value is read from it. The supply voltage and temperature of the corner are read from its ``nom_voltage`` and ``nom_temperature``. A missing or garbled reference Liberty, netlist or LEF stops the run with an error naming the file.

Logic and arcs
--------------

One ngspice run per cell takes an operating point at every input vector. An output or internal stage output reads as 1 above VDD/2, and a level between 10% and 90% of VDD is an error. Each output's function is written as a minimal sum of products (Quine-McCluskey with a minimal cover), for example ``(!A) + (!B)``.

An arc is a related pin, an output and a full side state under which toggling the pin toggles the output. Its ``when`` names the whole side state in pin order, for example ``(A2 * !B1 * !B2)``, and ``sdf_cond`` says the same in SDF syntax. Its sense is ``positive_unate`` where the output follows the pin and ``negative_unate`` otherwise. No arc without a ``when`` is written for a cell with side inputs, so each table belongs to exactly one simulated state.

The netlist is flattened, nets joined by parasitic resistors are merged, and transistors sharing a source or drain net other than a supply form a stage. A stage output is a net that a stage drives and that gates another stage, or an output port. The stage outputs that switch between the two values of the related pin, ordered from pin to output, are the arc's model nodes, and each has a current table over the model nodes that gate its stage. Where the output gates the stage of another output of the cell that switches with it, that output follows the output as node o (FAx1's SN in the six CON arcs). A single-stage arc also takes one series stack net of its stage as node x, by the charge rule below, as the multi-port CSM of Amin et al. (DAC 2006) does:

=========================================  =============  ==========================================
arc kind                                   model nodes    current tables
=========================================  =============  ==========================================
single stage whose stack nets move little  pin, out       I_out(V_pin, V_out)
charge (INVx1, NAND2xp5 B_Y_Ah)
single stage with a stack node (NAND2xp5   pin, x, out    I_x(V_pin, V_x, V_out),
A_Y_Bh, AOI22xp5, MAJIxp5, CON of FAx1                    I_out(V_pin, V_x, V_out)
and its single-stage SN arcs, XOR2xp5
with the side input at 1)
two stages, the output stage gated by the  pin, n, out    I_n(V_pin, V_n), I_out(V_n, V_out)
internal node only (BUFx8)
two stages, the output stage gated by      pin, n, out    I_n(V_pin, V_n), I_out(V_pin, V_n, V_out)
both (XOR2xp5 with the side input at 0,
FAx1 SN where CON switches)
single stage with a second stack node      pin, x, y,     I_x, I_y and I_out, each over
(MAJIxp5 B_Y_Al_Ch, B_Y_Ah_Cl, C_Y_Ah_Bl,  out            (V_pin, V_x, V_y, V_out)
FAx1 B_SN_Al_CIl, CI_SN_Ah_Bh)
an output that gates the stage of another  o after out    I_o(V_pin, V_out, V_o) besides the
output (FAx1 CON, with or without x)                      tables of its kind
=========================================  =============  ==========================================

Without node x the charge of a stack net is taken to follow its DC value at every instant. That fails at small loads, where the stack net holds a large share of the charge the output moves: before x, every single-stage arc through a series stack missed the unseen-point check at the midpoint of the first load interval, with the transistor output starting late and then moving faster than the model. ``reports/stack_nodes.txt`` gives the stack nets of those arcs against their DC levels in transistor runs at the points where they missed.

The candidates are the internal nets of the stage that drives the output, neither a supply nor a stage output. The charge that a candidate moves is its total capacitance, read from a ramp of the net with the pin and the output held at 10%, 50% and 90% of VDD and the other nets free, times the larger of two swings: the change of its DC level between the arc's two states in the logic run, and the span of its excursion in the sizing round's transient runs. The excursion counts because a net can swing far within an edge and settle where it started: MAJIxp5 B_Y_Al_Ch net 10 dips from 0.7 V to 0.25 V while moving 0.003 fC between the DC states. The candidate with the largest charge becomes node x when that charge is at least 10% of the charge the output moves into the first load index and its own capacitance. A second candidate above a quarter of the charge of node x is named in the report, because the model leaves it out. NAND2xp5 A_Y_Bh takes net 6, at 0.110 fC against the output's 0.506 fC, and B_Y_Ah stays a plain single stage, because its stack net sits at VSS in both states and its excursion moves under a tenth of the output's charge (tests ``stacks-select-*``, ``stacks-nand2-1`` and ``stacks-nand2-2``, and the charge rule table of ``reports/stack_nodes.txt``). In the ``.ci/run`` of f309883, which counts the excursion, each of the 29 arcs with a node x takes the same net as in the ``.ci/run`` of 81dd448, which did not. Two-stage arcs keep their model, because node x there would need four-axis tables.

FAx1 CI_CON_Al_Bh and CI_CON_Ah_Bl stay plain single stages. Their largest stack nets move 6.9% and 6.8% of the output's charge by the rule above, and in a characterization of FAx1 and AOI22xp5 with the share lowered to 5%, made in a separate build folder from the sources of this change before its second stack node, they took nets 12 and 15 as node x and still missed the unseen-point check at 1.332 and 1.125 of the bound (against 1.415 and 1.194 without it), while AOI22xp5 B2_Y_A1h_A2l_B1h, which the lower share also gave a node x, passed either way. The 10% share therefore stays. Each CON arc takes SN as node o. Before it did, SN's stage, which CON gates, was left to the capacitances read from CON's ramp with SN open and unloaded, and the CON arcs missed at slow slews into their first load index: the written ``cell_rise`` of CI_CON_Al_Bh read 42.636 ps against ngspice's 40.359 ps with CI falling in 160 ps into 0.72 fF (1.127 of the bound), and the ``rise_transition`` of A_CON_Bh_CIl 37.824 ps against 40.083 ps with A falling in 80 ps (1.127), in the unseen-point check of a ``make models`` of 0f999ec with those points added. With o, SN's load and its coupling to CON act as SN switches, and the ramps hold SN as they hold every other node. In scratch integrations of the models of that build with o added, against its transistor runs, every CON arc met the bound at every unseen point, at seven slews from 5 to 320 ps on its first load index and in every non-ramp case, but A_CON_Bh_CIl: with o and its second stack node y it came 1.5 to 2.3 ps fast at slow slews and missed its rc case at 1.201 of the bound, and y forced to its transistor waveform brought the delay within 0.24 ps. With o and node x alone it met the bound everywhere in those integrations, so it keeps x alone. In the ``.ci/run`` of 8b70356 every CON arc is written and passes the unseen-point, non-ramp and playback checks, the worst CI_CON_Al_Bh at 0.903 of the bound at CI rising in 320 ps into 0.72 fF (``reports/unseen_points.txt``).

Where an arc still misses, the forced-waveform diagnosis of ``reports/stack_nodes.txt`` finds the cause at its worst point. A transistor run records the pin, the output and every stack net of the stage. The model is integrated free and with its middle node forced to the transistor run's own waveform (the integrator holds a forced node to its waveform in place of its charge balance). Each net that the model leaves out is held, in a second transistor run, at the DC level it takes with the pin, the output and the middle node forced to the first run's voltages at 81 times over the edge, which is what the model assumes of it. These DC runs have no shunt to ground, unlike the sweeps, because the shunt pulls a net that only leakage holds (NAND2xp5 A_Y_Bh net 6 read 0.620 V with it, in a first run of test ``diagnose-held-2`` while the DC deck still had the shunt, and reads 0.666 V without it and in the transient, as that test now checks). A left-out net whose hold brings the missed figure within the bound is named as the cause first, then the forced middle node, because its transistor waveform carries the effect of every net that acts through it. A miss that neither mends lies in the output's table and capacitances, and a table miss whose CSM is within the bound lies in the lookup (tests ``diagnose-cause-*``). Holding a net at its own transient waveform reproduces the free run within 0.2 ps (test ``diagnose-held-1``), and the forced integrator meets the hand solution of an RC driven by a forced ramp and the same ladder driven by the source (tests ``integrate-forced-*``).

On models equal to those of the ``.ci/run`` of 81dd448, the diagnosis named a left-out net on six arcs, and on FAx1 A_CON_Bh_CIl, whose table missed over a CSM at 0.979 of the bound, the hold of net 12 brought the CSM to 0.394. Each of these arcs but A_CON_Bh_CIl, whose y gave way to node o (see above), takes that net as a second stack node y:

=========================  ====  =============  ====================  ====================
arc                        x     y (held net)   missed, free model    with y held at DC
=========================  ====  =============  ====================  ====================
MAJIxp5 B_Y_Al_Ch          7     10             1.313 of the bound    0.841
MAJIxp5 B_Y_Ah_Cl          6     9              1.040                 0.871
MAJIxp5 C_Y_Ah_Bl          6     10             1.109                 0.098
FAx1 A_CON_Bh_CIl          8     12             0.979                 0.394
FAx1 B_SN_Al_CIl           10    17             1.914                 0.756
FAx1 B_SN_Ah_CIh           11    13             1.236                 0.661
FAx1 CI_SN_Ah_Bh           11    17             1.273                 0.848
=========================  ====  =============  ====================  ====================

Only FAx1 B_SN_Al_CIl would have qualified by the charge rule's half of node x's charge (net 17 at 72%), so the second nets are listed by arc in ``lib/igwave/stacks.tcl`` from the diagnosis instead. The model nodes are then pin, x, y and out, and one four-axis sweep forces all four and records the currents into x, y and out, with the pin, x and the output at 25 mV and y at 50 mV. The sweep runs in slices of four pin points, each a job of the pool, and the arc's model is read from the slices in its table job, so that neither a single sweep of 1.4 to 1.9 million points nor the reading of its tables sets the critical path. Its deck has no shunt to ground, because y is a net that only leakage holds between edges: MAJIxp5 B_Y_Al_Ch net 10 sits at 0.671 V before the edge in the transient and in a DC run without the shunt, at 0.667 V with 1 Tohm, at 0.541 V with 100 Gohm and at 0.096 V with the sweeps' 10 Gohm (the diagnosis's DC deck of this arc, run by hand with each shunt while this change was made), and with the shunt of 10 Gohm the model's y was kicked off its grid by the pin's coupling. A four-axis model file is 65 to 85 MB of text and takes about a second to read. FAx1 B_SN_Ah_CIh keeps node x alone: without the shunt the sweeps with net 13 and with net 14 (0.744 of the bound held) as y found no operating point in the slice of pin 0.75 to 0.85 V, and with 1 Tohm the sweep of net 13 failed within that slice at pin 0.8 V, x -0.15 V, y 0.7 V and out 0.35 V. ``reports/unseen_points.txt`` gives the figures of the five arcs with y, and ``reports/simulation_cost.txt`` the CPU of their slices. FAx1 CI_SN_Ah_Bh misses with y as well, and with y at 25 mV it missed at 1.110 against 1.106 at 50 mV, in a characterization of FAx1 alone with that arc's sweep the only four-axis one, made in another build folder while the output's capacitance table was built, so y stays at 50 mV. In the ``.ci/run`` of f309883 the 30 slices of MAJIxp5 took 1744 CPU s (the longest 99.6 s) and the 30 of FAx1 2658 CPU s (the longest 197.8 s), which puts MAJIxp5's model at 8.4 and FAx1's at 1.9 times the CPU of brute force on the written grid, against 1.13 and 0.57 in the ``.ci/run`` of 81dd448.

A cell with several outputs is characterized with every other output loaded by the same capacitance as the timed output, which is how the kit's tables were made. On FAx1 CI to SN with A at 1 and B at 0, at 320 ps and 23.04 fF, the transistor delay is 424.6 ps with CON loaded and 186.5 ps with CON open. In the model the other output is node n of the six two-stage SN arcs and node o of the six CON arcs, and the load is added to it. Every transistor deck of the own checks loads every other output in the same way.

An arc with more than one switching internal stage output stops with an error. The internal node n is driven in every run by a voltage source on its hierarchical name in the instance, on the first drain or source sub-node of the merged net (``xdut.N_M0_d`` in both BUFx8 and XOR2xp5). A stack net is driven at the terminal of a transistor whose other channel terminal is not a supply, where there is one (``xdut.N_M1_s`` on NAND2xp5, ``xdut.N_M3_d`` on FAx1 net 7), because with a source at the terminal of a transistor that ends on a supply the FAx1 ramps logged singular-matrix warnings (design review, row 34). ngspice makes a new floating node of a hierarchical name it does not know, so names are only ever taken from the flattened netlist. The logic level of n before each pin edge comes from the logic run.

Characterization runs
---------------------

Every run is a deck made from a template in ``decks/`` and is run in batch by a pool of workers, each in its own folder ``build/run/wK`` whose ``.spiceinit`` sets one thread and loads the OSDI model. The table integrations of each arc run on the same pool as child ``tclsh`` processes, one arc a job. Every run is timed by bash's ``time`` builtin, and its user and system seconds are kept for the cost report.

================  =================  =========================================================
template          analysis           recorded
================  =================  =========================================================
``logic.sp``      ``op`` per vector  output and internal stage-output levels, and the voltage of
                                     every stack net
``dcsweep.sp``    serpentine         current into a stage output, or into node x and the output,
                  ``.dc``            from its forcing source over two axes in 10 mV steps or over
                                     three axes in 25 mV steps; for node x on the stage alone;
                                     into node o over the pin, the output and o, on the
                                     whole cell
``capramp.sp``    ``.tran``          currents of the ramped and the held sources; for the charge
                                     rule, one ramped stack net or output a deck
``transient.sp``  ``.tran``          pin, output and chosen sub-nodes of a direct transistor run,
                                     every other output loaded like the timed one
================  =================  =========================================================

The runs of each arc come in two rounds on the pool. The sizing round runs, for every arc, a transistor run of each pin edge at the fastest slew and the smallest load of the cell's grid that records every model node and every stack net, and, for a single-stage arc with stack nets, their capacitance ramps. From these the charge rule picks node x and each axis gets its span. The model round then runs the DC sweeps and the capacitance ramps of the model nodes.

ngspice prints model warnings on standard error for every run of this model card and exits 0 when a ``wrdata`` names a missing vector, so neither the exit code nor the log alone tells a good run. Standard error goes to a log per run, and the pipe is made blocking before ``close`` so the exit status comes back. Expected outputs are deleted before the run. A run is accepted only when it exited 0, each expected file is fresh with the expected column count and row count and no NaN, and the log holds no ``Error``, ``singular matrix``, ``timestep too small`` or ``Transient op started``. A rejected run fails its arc and is never run again with looser options.

Every deck turns off ngspice's last way to an operating point, a transient from the initial state, with ``optran 1 1 1 0 0 0`` in its control section. That leaves Newton iteration, gmin stepping and source stepping, each bounded by ngspice's iteration counts, so an operating point that cannot be found stops the run with an error instead of running for minutes, and its end state is never taken for a DC solution. The test decks ``spice_no_solution.sp`` and ``spice_transient_op.sp`` show both cases on a node with no DC solution. The sweep and logic decks set ``abstol=1e-11``, because at the default of 1 pA the first operating point of the FAx1 logic deck fails every step (test ``stage-fax1-8``), where only leakage flows in the supplies. 10 pA is five orders under the currents of the tables.

Current tables
~~~~~~~~~~~~~~

Each DC sweep forces the nodes of one table with voltage sources while the side pins sit on the rails. The sweep is one ``.dc`` of an index source ``vsweep`` from 0 to the point count less one. Each axis voltage is a B source of that index alone, which counts through the grid in reflected order: the inner axis runs up and then down, and each outer step comes at the end of a row, so that every point differs from the one before it by one step on one axis and starts from its solution. An axis runs backward while the count of the axes outside it is odd, whatever its own point count (test ``extract-serpentine-3`` visits every point of a 3 by 4 by 5 sweep once, each a step on one axis from the one before). A nested ``.dc`` starts every row from a fresh operating point. On FAx1 the sweeps of A and CI to CON and A to SN failed those restarts in gmin and source stepping and fell back to the transient operating point, so that they ran for 120 to 600 s where the other cells finish in seconds (design review, row 14). In the serpentine form every FAx1 sweep converges, and the test ``stage-fax1-5`` runs all 24 of them on a coarse grid. A point that needs more than the Newton count from its neighbour falls back to gmin stepping from zero. The sweeps allow 200 iterations a point (``itl2``), because with 50 the CI_SN_Ah_Bh sweep failed at CI 0.15 V and SN -0.15 V in a ``bin/igwave-cellmodel characterize`` run of FAx1, and ``stage-fax1-6`` shows that a sweep with a node of no DC solution stops on those counts and is rejected.

The nested ``.dc`` is no cheaper where it converges. Each deck run alone twice on this machine, a sweep of 10,201 points took 0.092 to 0.116 ms a point in the serpentine form against 0.098 to 0.134 ms nested on NAND2xp5 B_Y_Ah, and 0.83 to 0.99 against 1.54 to 1.74 ms on the whole FAx1 cell for CI_CON_Ah_Bl, where the nested form also restarted in gmin stepping 115 times and logged four singular-matrix warnings. Every sweep therefore stays in the serpentine form (design review, row 40).

The three-axis sweep of a stack-node arc runs on the stage that drives the output alone, because in DC the other stages draw only gate current at the forced nodes. The stage netlist keeps the stage's transistors and the whole parasitic network of every net they touch, with the couplings among those nets. The cut is taken where both recorded nodes lie on the stage's channel and every gate net of the stage is a pin or the output of another stage that keeps its logic level between the arc's two states. Such a net is held midway between its two logic-run voltages, at its port or its forcing sub-node as before, and a forced sub-node that the stage netlist does not hold stops the run. Every other sweep runs on the whole cell. The stage-only form cleared the singular-matrix warnings of the three FAx1 CON arcs of row 34, where the whole cell's SN stage is gone from the deck, and cut FAx1's ten stack-node sweeps from 971 to 334 CPU s in the runs of row 36. Test ``stage-only-1`` finds the stage-only tables of FAx1 A_SN_Bh_CIh within 0.084% of the whole cell's on a coarse grid, with differences under 10 nA counted against that floor. The CON tables of FAx1's two-stage SN arcs agree as well on the CON stage alone, yet moved those arcs' delays by up to 0.12 ps at 46 fF, where CON carries the whole load, so two-stage sweeps stay on the whole cell (row 38). The pin and x axes stay at 25 mV: at 50 mV the unseen-point figures of NAND2xp5 and MAJIxp5 moved by up to 0.59 ps in delay and 1.04 ps in slew, past the 0.05 ps allowed, and MAJIxp5 C_Y_Al_Bh then missed (row 39).

The pin is held at 0 V where it is a model node off the table's axes, and the output and node o are left open where they are. ngspice gives the current into the positive terminal of a source, which for a stage output's forcing source is the current that the cell delivers into that node. The reader places each row by its voltages, so the table holds that current indexed by its axes in order, whatever the order of the sweep, and a row off the grid, a repeated point or a missing one fails. Each axis spans the rails plus the largest excursion of its own node in the sizing round's transistor runs, plus 50 mV, and never less than -0.15 V to 0.85 V, on the lattice of 10 or 25 mV steps from -0.15 V. Miller overshoot kicks a stack node further than the output: on NAND2xp5 A_Y_Bh with A rising in 5 ps into 0.36 fF, x reaches about 0.81 V while the output peaks at 0.75 V (test ``stacks-nand2-3``), and MAJIxp5 B_Y_Al_Ch takes an output axis from -0.185 to 0.86 V. At the 0.1 V margin first used, FAx1 B_SN_Al_CIh at a 5 ps slew drove its unloaded CON past 0.8 V in a transistor run (test ``stage-fax1-7``), and the integration of its model left the grid.

The sweep decks carry ``.option rshunt=1e10``, a 100 pS conductance from every node to ground. In a characterization of XOR2xp5 without it, in the nested sweep form used before the serpentine one, the B sweeps were rejected on one or two warnings of a singular matrix each at the internal drain node of a transistor held off, which the runner rejects. The shunt pulls down a free net that only leakage holds: in the DC runs of ``reports/stack_nodes.txt`` 14 of the 74 stack nets start 2% of VDD or more from their transient level (FAx1 B_SN_Ah_CIh net 17 reads 2 mV against 657 mV without the shunt). A characterization of MAJIxp5 and XOR2xp5 without the shunt, in the serpentine form, converged on every sweep and moved no unseen-point figure by more than 0.04 of the bound (design review, row 33). The shunt passes at most 85 pA (0.85 V over 10 Gohm), six orders under the peak table currents of about 100 uA (XOR2xp5 B_Y_Al reads 122.7 uA into n and 183.9 uA into Y in the tables of ``make models`` in the eight-processor ``.ci/run`` of ``reports/simulation_cost.txt``).

Capacitances
~~~~~~~~~~~~

The ramp decks carry the sweep decks' ``rshunt=1e10``, whose DC current cancels in the difference below. Each model node is ramped in turn, 0 V to VDD in 200 ps and back, while the other model nodes are held at 10%, 50% and 90% of VDD, one cell instance per case in a single deck. At the same voltage the DC current is equal on the rising and falling halves, so it cancels in their difference with no table lookup. With the slope dV/dt of the ramp:

===================  =======================================
reading              formula
===================  =======================================
ramped node total    (i_down - i_up) / (2 dV/dt)
coupling to a held   (i_up - i_down) / (2 dV/dt), from the held source
===================  =======================================

Each reading is the mean over 33 voltages between 10% and 90% of the swing, and each capacitance the mean over the three bias points. The per-bias readings are kept in the model as the spread.

Where the output gates another stage of the cell, which of the seven cells is FAx1's CON, whose load is the gates of the SN stage, the output's total is also kept as a table over the pin's voltage and its own: a row for each of the three biases, at which the pin and every other model node were held, and the reading at each of the 33 levels of the output's ramp, interpolated bilinearly and held flat past the ends of both axes. CON's capacitance follows the stage that it drives as well as its own: FAx1 CI_CON_Al_Bh, in a ramp run of its ``make models`` deck on the models of the ``.ci/run`` of aec00a6, reads 0.85 to 1.0 fF on CON above 0.5 V, 1.1 to 1.2 fF under 0.15 V and up to 1.8 fF near 0.35 V, where the open SN stage switches, against its constant total of 1.23 fF. Every other output keeps the constant total. In scratch integrations of the models of a ``make models`` of 0f999ec with the table on every arc, at the 800 points of its unseen-point check against that check's transistor runs, seven FAx1 SN arcs that pass with the constant missed, up to CI_SN_Al_Bh at 2.058 of the bound, and XOR2xp5 A_Y_Bh at 1.089. On the output stages that pins alone gate (NAND2xp5, AOI22xp5, MAJIxp5 and INVx1) the table took AOI22xp5 A2_Y_A1h_B1l_B2l at A2 rising in 320 ps into 0.36 fF from 1.016 to 0.824 of the bound, but in the non-ramp check of the ``.ci/run`` of a39c98c it grew MAJIxp5 C_Y_Al_Bh's rc slew, a listed miss, from 1.585 to 1.869 of the bound, so AOI22xp5 A2_Y_A1h_B1l_B2l stands in ``signoff/pending`` with its figure. The other totals and the couplings stay constant. Tests ``extract-levels-*`` read a capacitor of 1 fF times (1 + V / 0.7) at its levels, ``extract-table-*`` check the table's layout and that a reading that is not a positive number fails, ``stage-fax1-9`` that of the FAx1, XOR2xp5 and BUFx8 arcs only the six CON arcs keep it, and ``stage-gated-1`` that the NAND2xp5 arcs do not.

The two readings of a pair are not equal. A transistor's channel charge moves with its gate, so the current that a gate ramp pushes into the drain is larger than the one a drain ramp pushes into the gate: BUFx8 reads 2.28 fF from n into Y and 1.19 fF from Y into n, against a Y total of 1.50 fF, in the capacitance ramps of ``make models`` in ``.ci/run``. Both are kept, each in the direction it was read, and the model uses them as the rows of its charge matrix (see Integration). No ground part is formed, because with the larger reading it would come out negative on BUFx8's Y. Couplings to side pins and supplies are part of the totals, because those nodes do not move.

The floor of a pair is 0.05 fF or 1% of the smaller of its two node totals, whichever is larger. A pair whose two readings are both below the floor is written as zero. This is the case of pairs with no layout capacitance between them, such as pin and output of BUFx8 (-0.025 to -0.058 fF read from the pin ramp in the same run) and of XOR2xp5 with B at 0. A reading below the floor is kept where the other reading of its pair is above it, because the pair then has real capacitance (AOI22xp5 A1_Y_A2h_B1h_B2l reads 0.047 fF from Y into A1 and 0.209 fF from A1 into Y in the same run), unless it is negative. A node total or a coupling into a free node that is negative above the floor stops the arc's characterization with an error, unless the pair is of two nodes other than the pin and reads negative both ways. That is the transcapacitance of a channel between them: FAx1 CI_SN_Al_Bl reads -0.050 fF from x into SN and -0.059 fF from SN into x, from +0.03 fF at 10% of VDD to -0.15 and -0.21 fF at 90%, where the transistor between them conducts, and such a pair is kept (design review, row 35). A negative coupling into the pin is written as zero at any size, because it enters only the pin capacitance. FAx1 CI_CON_Al_Bh and CI_CON_Ah_Bl read -0.062 and -0.064 fF from CON into CI while SN was free in their ramps, because the open SN output, which CI also gates, moved against CON. Kept, those readings put the pin capacitance of the two arcs 4.9 to 6.4% under the charge that a 5 ps ramp at CI draws in a direct run with 0.72 fF on CON, and written as zero within 1.4% of it (design review, row 24).

Integration
-----------

The integrator solves the node equations of the arc model with its input source and its load::

    C dV/dt = I(V, v_in(t)) + G V + C_in dv_in/dt

V holds the internal node or node x, the output and the nodes of an RC load. C is the charge matrix: its diagonal holds each node's total, the load capacitors and, on the other output of a two-output cell, the same load, and the entry of row i and column j is minus the coupling read into node i from a ramp of node j. C_in holds, likewise, the couplings read into each node from the pin's ramp. Where the output has a capacitance table, its diagonal entry is the table less the constant total, added to the constant, taken in each step at the mean of the step's two voltages of the output and of its gate, with its slope in the output's voltage in the Newton matrix (tests ``integrate-varying-*``: a node of C0 + kV charged through R reaches half the swing at R ((C0 + 0.7 k) ln 2 - 0.35 k) within 0.5%). I is the table current by bilinear lookup, or trilinear on a three-axis table, and G the conductance of the load. Every node that a current table reads must stay on that table's grid at the starting DC solution, at the final one and at every accepted step, and a run that leaves it fails, because past the grid the lookup would extrapolate currents that no sweep measured. Steps use the trapezoidal rule with Newton iterations on the table slopes, and the step is sized so that no node and not the source moves more than 5 mV in a step. A run fails at 20,000 steps, at 20 Newton iterations in one step, or when the waveform has not settled after 12 doublings of the window, which starts at twice the input's end plus 20 ps. The output and every stage output settle within 0.5 mV of their final DC values. Node x settles through subthreshold current over nanoseconds, so it counts as settled once the charge it has still to move, its capacitance times its distance from the final value, is under 1% of the charge the output moved. On MAJIxp5 B_Y_Al_Ch with the pin falling in 5 ps into 0.36 fF that takes about 70 ns, past the 8.9 ns of 8 doublings (design review, row 30). The starting point is the DC solution at the initial input, found from each node's level in the logic run, and the final DC solution is found from the levels of the other state, because Newton iteration from the starting point sent x of NAND2xp5 A_Y_Bh off its grid (row 31).

The integration loop is written out as Tcl code for each circuit and compiled once. Every node is a scalar, the constants of the charge and conductance matrices are inline, and each table lookup is unrolled. An axis is located from its even spacing, which is exact on the sweep lattice, with a walk to the right interval on any other axis, and a lookup keeps its interval and the coefficients of its cell's multilinear form until a node leaves that interval. Up to three nodes the Newton system is solved in closed form. Above that only the entries that can be non-zero are kept (a charge constant, a conductance or a table slope, and every diagonal), and the system is solved by straight-line LU elimination without pivoting in a minimum-degree order computed once for the kernel, so that the nodes of a ladder or a tree-shaped net are eliminated before the cell's nodes with no fill. A zero pivot stops the run. The DC solutions use the same generated solve. In the ``.ci/run`` of a46e143 a NAND2xp5 A_Y_Bh point with a 40-segment ladder load took 90 ms of CPU, against 13 to 22 ms with a capacitor, a pi load or a SPEF net (``reports/non_ramp.txt``). With the dense list solve a 40-segment ladder on a NAND2-like table took 0.86 to 1.5 s a point, in a scratch timing run made while the sparse solve was written. Newton iteration starts from the straight line through the last two solutions. The forcing at an accepted step is taken from the last iteration's currents and Jacobian, which differs from a new lookup by the square of a correction under the 0.1 uV tolerance. Both pin edges at one load run the same compiled code, so a table of 13 loads compiles 13 times. The measurement checks each waveform once and evaluates its cubic inline.

``bin/igwave-cellmodel bench`` (``make bench``) integrates NAND2xp5 A_Y_Bh, XOR2xp5 A_Y_Bl (two stages), BUFx8 A_Y and FAx1 A_SN_Bl_CIl (node x) over their written grids, both pin edges, with the present integrator and with that of the stack-node landing, the library of commit f47a463 taken from the project's history, on the same models. Each arc is one process that loads both libraries into child interpreters and integrates a slew row at a time, the two integrators taking turns to go first, so that both see the same load on the machine. It makes three passes, each with fresh interpreters, and reads its CPU seconds from ``/proc`` around each row, so that process start and model loading stay out of the figure. It reports the CPU milliseconds a point of each integrator over the passes, the least and the greatest speed-up of the passes, and the largest differences of delay and slew against the landing's integrator and against the committed Liberty tables. The landing's integrator has no capacitance tables and takes the output's constant total, so its differences hold the table's effect as well as the integrators'. Run as one process an integrator at a time, on a machine loaded by other work, the speed-up of XOR2xp5 A_Y_Bl ranged from 3.86 to 7.78 over six runs (design review, row 46). The benchmark gates nothing, and its figures are in ``reports/bench.txt``.

===========  ========================================================================
load         definition
===========  ========================================================================
C            a capacitor at the output
pi           a capacitor at the output and a resistor to a far capacitor
ladder       N equal segments of a total resistance and capacitance, each segment's
             capacitor at its far end
SPEF net     one net of a SPEF file: its resistors and grounded capacitors, the
             driver's node at the output and each receiver's pin capacitance from
             the written Liberty added at its node
===========  ========================================================================

A load is one data structure for the model and the transistor decks alike, so both see the same elements (``lib/igwave/load.tcl``). The SPEF reader takes the units of the header (``*T_UNIT``, ``*C_UNIT``, ``*R_UNIT``, ``*L_UNIT``), the name map, and the ``*CONN``, ``*CAP`` and ``*RES`` sections of one ``*D_NET``. The one driver is the ``*I`` connection of direction O or a ``*P`` port of direction I, and each receiver must carry its cell in a ``*D`` attribute. A coupling capacitor is grounded at its node on the net. An unknown unit, a missing or second driver, a node that no resistor path joins to the driver, a receiver whose cell or pin the library lacks and a line that does not parse each stop the reader with the file and line. Another output of the cell that is a model node carries the load's total capacitance, as the kit's tables were made, unless ``predict -others`` gives it its own.

============  ===============================================================================
input         definition
============  ===============================================================================
ramp          straight ramp, its time between the slew thresholds divided by the derate
              equal to the slew
exponential   ``v = VDD (1 - exp(-t/tau))`` from 1 ps, tau giving the same slew; ngspice's
              ``exp()`` source in the transistor decks, and the input taken as settled at
              ln(10^4) tau
shoulder      the ramp of the slew, held at 60% of the swing for a stated time, then
              completed at the same rate
rc            the ramp of the slew at a source node, through R1, C1 to ground and R2 into
              the pin
PWL           time and voltage points from a file, linear between them
============  ===============================================================================

The shoulder is held at 60% of the swing (0.42 V on a rising edge), and the generator fails where the level lies less than 5% of VDD from any threshold of the edge. A shoulder on the 50% threshold makes the pin's crossing a tie that moves the delay by the whole hold time (design review, row 7). With the rc input the pin is a free node of the model behind the network, loaded by its own total capacitance and the couplings read into it, and its voltage comes out of the integration like any other node's. Both sides of such a case are timed from the pin and from the ideal source. Timing from the pin alone cannot see the pin capacitance (row 16). A PWL file holds two numbers a line, time in seconds and volts, with ``#`` comments, and a line that is not two finite numbers or a time that does not rise stops the reader with its line number.

The ramp input is a straight ramp whose time between the slew thresholds, divided by the derate, is the slew. Delay is measured from the pin's 50% crossing to the output's, and slew between the output's 10% and 90% crossings divided by the derate, with the thresholds of the library header. Where a waveform crosses a threshold more than once, the last crossing in the edge's direction is used. One procedure measures the integrator's waveforms and ngspice's ``wrdata`` vectors alike. The input is read as linear between samples, which is exact for a ramp whose corners are samples. The output is read through the cubic of the two samples on either side of the crossing, where all four move in the edge's direction, and as linear otherwise. The direct transistor runs use a 1 ps maximum step. With a linear reading, the output slew of the fastest kit point at 1 ps missed a 0.1 ps run by up to 0.108 ps (XOR2xp5 A_Y_Bl, pin fall at 5 ps and 0.36 fF, in a run of test ``step-2`` before the cubic was added), and with the cubic the test ``step-2`` finds every cell's slowest and fastest point, both pin edges, within 0.05 ps in delay and slew.

Index grids
~~~~~~~~~~~

Each arc's tables start from the cell's own grid in the reference Liberty (slews 5 to 320 ps, loads 0.36 to 23.04 fF for the xp5 cells, 0.72 to 46.08 fF for INVx1 and FAx1, and 5.76 to 368.64 fF for BUFx8). The model is integrated on the doubled grid, which adds the midpoint of every interval. An interval is split, keeping its midpoint, where the bilinear lookup on the kit grid misses the integration at any doubled point on its midline by more than a quarter of the bound of 5% or 2 ps. A centre point counts for both of its intervals. With seven kit points this allows at most 13 points an axis, and every written value is an integration, never an interpolation. The slews and loads are kept per arc, so arcs of one cell can have different templates. ``reports/grid_refinement.txt`` lists the added points of every arc. The refinement has one level. FAx1 B_SN_Ah_CIh and CI_SN_Ah_Bh, whose worst unseen-point figures were table lookups, stopped under the 13 points (9 by 11 and 10 by 11), but at those points the table is within 0.10 and 0.12 ps of the integration, which itself misses by 1.236 and 1.273 of the bound (the diagnosis table of ``reports/stack_nodes.txt``), so the bound needs no grid point there. A second level, which doubled the refined grid and split by the same rule, was tried in a scratch run on those two arcs and on NAND2xp5 A_Y_Bh, AOI22xp5 B1_Y_A1h_A2l_B2h, XOR2xp5 A_Y_Bh and INVx1 A_Y. It added one slew and one load on B_SN_Ah_CIh and nothing elsewhere, at 2.1 to 2.8 times the CPU of each table job, and was not kept.

Written library
---------------

=====================================  ==============================================  ===========================
output                                 path                                            made by
=====================================  ==============================================  ===========================
models                                 ``build/models/tt/CELL/ARC.csm`` (Tcl dict)     ``characterize``
cell tables                            ``build/models/tt/CELL/cell.dict``              ``characterize``
Liberty                                ``build/liberty/tt/igwave_asap7_tt.lib``        ``liberty``
committed sample                       ``liberty/igwave_asap7_tt.lib``                 ``make sample``
unseen-point figures                   ``build/study/tt/unseen_points.dict``           ``study``
non-ramp figures                       ``build/study/tt/non_ramp.dict``                ``study``
B-source decks                         ``build/playback/tt/CELL/ARC.sp``               ``playback`` and ``study``
playback figures                       ``build/study/tt/playback.dict``                ``study``
timed-path SPEF, sessions and decks    ``build/path/tt/``                              ``path``
reports                                ``build/reports/tt/*.txt``, committed in        ``study`` and ``report``
                                       ``reports/`` by ``make reports``
kit histogram                          ``build/reports/tt/kit_histogram.txt``          ``histogram``, after a
                                                                                       sign-off run
=====================================  ==============================================  ===========================

Every table entry of ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` is the integration at that slew and load with a ramp input and a capacitor load, on the refined grid of the arc. ``max_capacitance`` is the last load index. An input's ``rise_capacitance`` and ``fall_capacitance`` are the charge that the model draws from an ideal source at the pin over a full swing, divided by the swing, taken as the largest over the pin's arcs. With constant capacitances that charge is the pin's total times its swing less each coupling read into the pin times the swing of the node it was read from. ``capacitance`` is the larger of the two.

FAx1's six SN arcs in which CON switches (A_SN_Bl_CIh, A_SN_Bh_CIl, B_SN_Al_CIh, B_SN_Ah_CIl, CI_SN_Al_Bh and CI_SN_Ah_Bl) hold only where CON carries the load of SN. NLDM has no axis for the load of another output, so a timing tool reads them at SN's load alone. They are optimistic where CON carries more, as when it drives the next bit's CI in a ripple-carry adder, and pessimistic where it carries less: on CI_SN_Ah_Bl at 320 ps and 23.04 fF the transistor delay is 424.6 ps with CON loaded like SN and 186.5 ps with CON open (see Logic and arcs). ``predict -others CON=FF`` gives such an arc with CON's own load: on the models of a ``make models`` of 68644c5 it gives 421.7 ps at that point with CON at 23.04 fF and 185.5 ps with CON at 0.001 fF. The CON arcs are written with SN carrying CON's load in the same way, and ``predict -others SN=FF`` gives them with SN's own load.

Each output pin holds its own ``function``, its ``max_capacitance`` and the timing groups of the arcs to it, in the order of the cell's arcs. A cell with two outputs, such as FAx1 with CON and SN, is written the same way, and the tests ``liberty-adder-*`` check it on a cell of that shape written out in the test. The writer stops on an arc to a pin that is not one of the cell's outputs, on an output without a function or a ``max_capacitance``, and on two arcs with the same related pin, output and ``when``. A table template is made for each distinct grid and numbered in the order in which the library first uses it.

The arcs to leave out are an input of the writer, never a result of the build. It leaves out exactly the arcs that ``signoff/pending`` lists as ``arc:CELL/ARC/CORNER`` and the cells listed as ``cellmodel:liberty:CELL/CORNER/present``, and writes every other arc. An arc whose characterization failed and that the list does not name stops the writer, so a regression cannot drop an arc unseen. A cell whose every arc is listed must itself be listed as absent, and the writer stops otherwise.

B-source decks
~~~~~~~~~~~~~~

``bin/igwave-cellmodel playback`` writes a deck for every written arc that ``signoff/pending`` does not list as a miss under a non-ramp input or an RC load. It holds one subcircuit, named ``CELL__ARC``, whose ports are the cell's pins in the kit's order. Its first line names the generator and the model file. The side inputs are ports with nothing inside, and a comment names the ``when`` state that the subcircuit holds. Every voltage is taken against the VSS port, and every ground capacitance goes to it.

Each current table is a B-source that drives its current into its node. A two-axis table is a sum over the grid lines of its first axis of a hat of that axis times a ``pwl()`` of the second, which is bilinear interpolation, and a table of three or four axes adds the hat of each further axis but the last to each term. Each inner hat is a five-point ``pwl()`` with flat zero ends, because ngspice extrapolates ``pwl()`` along its end segments and a three-point hat goes negative outside its support (design review, row 12). The hats of the two lines at each end of a grid follow the end interval past the grid, as the Tcl lookup does. Hats falling to zero at the grid's ends left a free node with neither current nor slope once the operating point's Newton steps carried it past the grid, and ngspice then met a singular matrix in every stack-node and two-stage deck (test ``playback-op-1``). The lines of a table whose currents are all zero are left out.

Each pair of nodes with a coupling is one capacitor, valued by the coupling read into the earlier node of the order pin, internal node, output. Where the reading into the later node differs by more than 1 aF, a B-source adds the difference times the time derivative of the earlier node's voltage into the later node, so that every node holds the charge of the model. Valued by the later node's reading instead, BUFx8 A_Y would be left with -0.78 fF from its output to ground. A node's ground capacitance is its total less its capacitors to other nodes.

An output's capacitance table is a B-source ``bcout`` from the output to VSS of the table less the constant total times ``ddt()`` of the output's voltage, beside the output's constant capacitors, as the integrator adds it. The table is written as the current tables are, hats over the gate's rows times a ``pwl()`` over the output's levels, with a point 10 V beyond each end that repeats the end value, so that it holds flat past its ends. ngspice takes ``ddt()`` as a difference over its last step. At the 1 ps step of the runs, FAx1 CI_CON_Al_Bh at 280 ps and 0.9 fF came 0.37 ps before the integrator with the whole table in the source (0.04 ps with a 0.1 ps step), and 0.10 ps after it with the table less the constant, in single deck runs made while the deck writer was extended. Test ``playback-caps-6`` ramps the output of such a deck from 0 to 0.7 V with the pin between two rows, and its current is the table's value times the slope within 1%, past both ends of the output's axis as well.

Three-axis tables are written with their first two axes thinned to 50 mV, and four-axis tables with their first three, keeping each axis' last point, and the deck holds exactly that thinned model. A second stack node y is named ``node_y`` in the deck, because ngspice does not tell node names apart by case and the output port is often ``Y``. No four-axis deck is played: one of 27.5 MB, on a four-axis model made from NAND2xp5 A_Y_Bh in a scratch script, took 1105 CPU s for a single 40 ps ramp, 846 s of it in reading the deck's B-sources of about 9 MB each, against 2.05 s for the three-axis deck of the same arc. The playback check therefore requires every written four-axis arc to stand in ``signoff/pending`` as ``playback:CELL/ARC/tt`` with a reason that starts with ``not played:``, and fails on one that does not and on such a row for any other arc (tests ``playback_check-unplayed-*``). The test ``playback_check-second-4`` plays a small four-axis deck against the Tcl integration. NAND2xp5 A_Y_Bh played a 40 ps ramp into 2 fF for 300 ps in about 35 s of CPU at 25 mV (3.4 MB), 10 s with its first axis at 50 mV (1.7 MB) and 2.3 s with both at 50 mV (0.9 MB), against 0.05 s for its transistor netlist, with delays of 23.32, 23.29 and 23.33 ps against ngspice's 23.37 ps. These were single runs of a scratch timing script made while the deck writer was built, one ngspice run at a time on a machine with a load average near 5, where repeated CPU figures moved by about 30%. In the ``.ci/run`` of a46e143 a stack-node deck run took 5.4 s on average (``reports/playback.txt``). The plan's 300 KB for a three-axis deck at 50 mV on one axis was not reached.

Checks
------

``signoff run signoff/cellmodel.toml`` is the project's sign-off. It reads the library in OpenSTA and Yosys, compares pins, area and conditions, simulates delay and slew again on and between grid points, compares pin capacitance roughly and compares the median error against the kit's tables. Only a last line of ``SIGNOFF PASS`` is signed off. The project writes none of those checks. Of the own accuracy checks of the design, the unseen-point, non-ramp, playback and timed-path checks are built. ``make check`` runs the first three and ``make path`` the last. The stage delays of the chain stand in ``signoff/pending``. ``bin/igwave-cellmodel pending`` fails when a row of the list would stand in for a built accuracy gate, which is allowed only while the row's reason starts with ``not built yet:``.

Unseen-point check
~~~~~~~~~~~~~~~~~~

``bin/igwave-cellmodel study`` (``make check``) runs every characterized arc at fixed points that no table holds: the midpoints of the first, a middle and the last interval of each axis of the arc's written grid, three slews times three loads, for both edges of the pin. Of n intervals, counted from 0, the middle one is interval n/2 rounded down. At each point a direct ngspice transient of the transistor netlist, with the same ramp and capacitor as the model and the same capacitor on every other output, is compared with two predictions. A point found past the bound between the fixed points on a written arc is added to that arc's set in ``tests/cases/unseen_points_added.txt`` (a row of cell, arc, slew in ps and load in fF), so that every run sees it, and both pin edges are run there. The transient lasts twice the ramp plus 100 ps plus 40 ps a femtofarad of load. At 20 ps a femtofarad, the SN output of FAx1 A_SN_Bl_CIl, rising through its three-transistor pull-up stack, had reached only 0.628 V when the run ended, with the pin falling at 7.5 ps and a 34.56 fF load, and a run whose output does not cross a threshold stops the check with the point named.

==========  ===============================================================
prediction  source
==========  ===============================================================
csm         the integration of the arc's model at the point
table       bilinear lookup in the tables of the written library, read
            back from the Liberty file; an arc left out of the library is
            looked up in the tables that the writer would have written
==========  ===============================================================

The bound is 5% of the transistor figure or 2 ps, whichever is larger, for delay and slew alike. An arc misses when any of its comparisons passes the bound. The check fails on a miss by an arc that ``signoff/pending`` does not list as ``arc:CELL/ARC/CORNER``, on a listed arc that passes at every point, and on an unlisted arc that has no figures. A transistor run that fails stops the check. ``reports/unseen_points.txt`` gives the verdict of each arc with its worst comparison, and for each arc class (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``) and prediction the signed mean error in ps and in percent, with the worst point. The signed mean has a design target of 1% or 0.3 ps, whichever is larger, because six stages of a timed path with errors of one sign add up. The target is printed and does not gate.

Non-ramp check
~~~~~~~~~~~~~~

``bin/igwave-cellmodel study`` runs the non-ramp check after the unseen-point check (``-check non_ramp`` runs it alone). Every written arc is integrated under each input and load of the table below, for both pin edges, and compared with a direct ngspice transient of the transistor netlist under the same source, the same network ahead of the pin and the same load. The figures are delay and slew by the library's thresholds, and with the rc input also the source-referenced delay. The bound is that of the unseen points, 5% or 2 ps, whichever is larger.

=============  ==========================  =====================================================
case           points                      fixed figures
=============  ==========================  =====================================================
exponential    0 and 1                     capacitor load of the point
shoulder       0 and 1                     hold 20 ps at 60% of the swing
rc             0 and 1                     R1 15 kohm, C1 0.5 fF, R2 15 kohm
pi             0, ramp input               20% of the point's load at the output, 80% behind a
                                           resistor of 20 ps over the far capacitance
SPEF net       0, ramp input               ``tests/cases/nonramp_net.spef``, its wire scaled to
                                           the point's load with the time constants kept, then
                                           its resistances doubled
=============  ==========================  =====================================================

Point 0 is the midpoint of the middle interval of both axes of the arc's written grid, and point 1 the midpoint of the last slew interval at the first load interval, where the shape of a slow input matters most against a fast output. All of these figures are set in one place, the settings of ``lib/igwave/nonramp.tcl``, and nothing is drawn at random. The pi load and the SPEF net are thus sized per arc from its own load grid. One pi load of 1 fF, 2 kohm and 4 fF for every cell cannot tell BUFx8's far capacitor from a lumped one (row 18). At the file's own resistances, nine FAx1 edges stayed within the bound of the same capacitance lumped at the driver, in a run of the check before the doubling.

The check also runs the transistor netlist under references that show whether each case can tell a model that ignores it. The exponential and the shoulder are run against a ramp of the same slew, the rc input against a ramp of the slew that its pin showed in the transistor run, and the pi and SPEF loads against their total capacitance at the output. The rc case at point 0 is run again with 30% more capacitance at the pin, added in the model and as a capacitor in the deck. R1 and R2 are chosen so that this change moves the source-referenced delay past the bound. ``reports/non_ramp.txt`` gives how many cases each reference moved past the bound with the largest move, every RC load that stays within the bound of its lumped load, and the pin-capacitance shifts in ngspice and in the model.

A miss of the model is listed as ``non_ramp:CELL/ARC/CORNER`` (exponential, shoulder and rc inputs) or ``rc_load:CELL/ARC/CORNER`` (pi and SPEF loads). These rows are read by this check alone and later by the B-source writer. The Liberty writer does not read them, so an arc whose tables pass stays in the library (row 17). A row gives the case of its miss and its share of the bound, as ``csm rc slew ... (+3.253 ps, 1.087 of the bound)``, and an arc that misses in several cases gives each so (FAx1 CI_CON_Al_Bh misses under the rc, shoulder and exponential inputs; tests ``nonramp-judge-9`` and ``nonramp-judge-10``). The check fails on a miss by an arc that is not listed under its key, on a listed arc that passes, on a listed arc that misses in a case of another kind or by more than 0.1 of the bound over its row's share, on a listed arc that is not a written arc, and on a transistor run that fails or cannot be measured. The network's nodes in the rc transistor decks are set to the source's starting level with ``.nodeset``, because gmin stepping alone failed the first operating point of FAx1 CI_SN_Al_Bh with 0.37 fF added at the pin.

The report also gives the worst comparison per case and per arc class, the CPU milliseconds of a model point by load, the median of five integrations of the first arc's pi load as a 40-segment ladder, and the count and CPU seconds of the check's transistor runs with the three longest. Those runs have no bound of their own beyond ngspice's step control: with the pin rising on the exponential edge at 280 ps into 0.9 fF, FAx1 B_SN_Al_CIh took 155.8 s, most of its steps under 10 fs long after its output had settled (design review, row 49). The integrator takes circuits of up to 400 free nodes, because the code of its kernel grows with the square of the node count.

The tests ``gate-nonramp-*`` apply three patches of ``tests/faults`` to a copy of the project with NAND2xp5 and INVx1 characterized, and run the check on NAND2xp5 there.

=============================  ==============================================  ===========================================
patch                          fault                                           the check fails with
=============================  ==============================================  ===========================================
``non_ramp_listed_pass``       B_Y_Ah listed as a non-ramp miss                the arc listed but passing, while the
                                                                               Liberty writer keeps both arcs
``rc_input_pin_open``          the pin's capacitances left out behind the      both arcs missing by their source-referenced
                               rc network                                      delay
``net_caps_at_driver``         every capacitor of a net load stamped at the    both arcs missing under a resistive load
                               driver in the model
=============================  ==============================================  ===========================================

Playback check
~~~~~~~~~~~~~~

``bin/igwave-cellmodel study -check playback`` (``make playback``, and part of ``make check``) writes the decks and plays each in ngspice against the transistor netlist under the same source and load, through the same runner. The cases of each arc and pin edge are ramps into capacitors at the first, the middle and the last of the unseen points (the first slew and load interval, the middle of both, the last of both), and the exponential edge and the pi load of the non-ramp check at its point 0. Both runs are measured by the one crossing procedure, and the bound is 5% or 2 ps, whichever is larger. A miss is listed as ``playback:CELL/ARC/CORNER`` with its case and share of the bound, read by this check alone. The check fails like the non-ramp check: on a miss by an arc that is not listed, on a listed arc that passes, on a listed arc that misses in another case or by more than 0.1 of the bound over its row, and on every arc whose deck ngspice rejects, with the log line (test ``playback_check-rejected-1``). A transistor run that fails stops the check. ``reports/playback.txt`` gives the deck sizes and the CPU seconds of a deck run and of a transistor run per arc kind, the worst error per arc class and the verdict of every arc.

The tests ``playback_check-second-1`` to ``playback_check-second-3`` play a single-stage, a stack-node and a two-stage deck against the Tcl integration of the model it holds, at a 40 ps ramp, and require 0.5 ps. A deck with its table's axes swapped fails that comparison (``playback_check-swapped-1``).

Timed path
~~~~~~~~~~

``bin/igwave-cellmodel path`` (``make path``) times a six-stage chain on the written library in OpenSTA and runs the same path on the transistor netlists in ngspice. The chain is ``sta/chain.v``:

=====  ========  ====================  ================  =========================
stage  instance  cell                  arc               side inputs
=====  ========  ====================  ================  =========================
1      u1        NAND2xp5_ASAP7_75t_R  A_Y_Bh            B = 1
2      u2        AOI22xp5_ASAP7_75t_L  A1_Y_A2h_B1l_B2l  A2 = 1, B1 = 0, B2 = 0
3      u3        XOR2xp5_ASAP7_75t_SL  A_Y_Bl            B = 0
4      u4        MAJIxp5_ASAP7_75t_R   A_Y_Bl_Ch         B = 0, C = 1
5      u5        FAx1_ASAP7_75t_L      A_CON_Bl_CIh      B = 0, CI = 1
6      u6        BUFx8_ASAP7_75t_SL    A_Y
=====  ========  ====================  ================  =========================

Every side input is a port named after its instance and pin (``u2_B1``), held by ``set_case_analysis`` at the stage's ``when`` state. FAx1's SN output is left open, and the chain times FAx1 through A to CON, whose delay moves by at most 0.5 ps between SN loaded and open, while an SN arc in which CON switches depends on CON's own load (design review, row 29).

Two nets are RC nets: ``n3`` from XOR2xp5 Y to MAJIxp5 A over 25 um of M2, and ``out`` from BUFx8 Y to the port over 150 um of M4, each in ten pi segments, with half of a segment's capacitance at either end. ``igwave::path::spef`` writes their SPEF from the wire length, layer and segment count, and reads the layer's resistance and capacitance at run time from the ``set_layer_rc`` lines of the flow platform's ``setRC.tcl``. Those values are in the platform Liberty's units, kohm and fF a micron, so M2 gives 46.2 ohm and 0.185 fF a micron and the ``n3`` wire 1155.8 ohm and 4.61 fF. The 20 fF receiver is a ``*CAP`` entry at node ``out``, because ``write_path_spice`` drops a load set by ``set_load`` (row 57). The other nets carry their pins' capacitance only. ``tests/cases/chain.spef`` is a copy of the generator's output, which test ``path-spef-2`` holds equal to it.

``sta/chain.tcl`` is plain OpenSTA Tcl. It reads the library, the netlist and the SPEF, sets the case analysis, and disables every edge into a stage output that comes from a side pin, or from the stage pin under a ``when`` that the side values make false, 17 edges on the present library. Case analysis alone leaves those edges in the slew of a stage output, and OpenSTA takes the largest of them (row 58). For input slews of 20 and 80 ps and for a rising and a falling input it writes ``report_checks`` with slew and capacitance, ``report_dcalc`` of each stage, and the ``write_path_spice`` deck of the path. ``write_path_spice`` cannot follow the kit's ``x_PM`` calls (Error 1605), so its ``-lib_subckt_file`` holds each cell as one subcircuit with its parasitic subcircuits inlined, inner nodes and elements named after the call. The file is made at run time from the prepared netlist and never committed. The model file includes the kit's model card and sets ``.temp 25``.

Each deck is checked before it runs:

===============  ==========================================================================
check            what must hold
===============  ==========================================================================
side sources     each side input of each stage is held by a source within 1 mV of its side
                 value
net capacitance  the deck's capacitors on each stage's net and the receiving pin's Liberty
                 capacitance for its edge add up to the Cap column of ``report_checks``,
                 within 0.0005 fF and 0.1% (the rounding of the report and of the deck)
stage slews      each stage's slew in ``report_checks`` is the slew of the ``report_dcalc``
                 arc whose table value is the bilinear lookup of the arc in force at that
                 arc's transition and capacitance, within 0.001 ps
===============  ==========================================================================

Each deck runs on the pool with the runner's acceptance, its ``.print`` line replaced by a ``wrdata`` of every stage pin, and once more with every resistor of the two RC nets set to 0.1 mohm, which puts each net's capacitance at its driver. Delays are measured by the project's crossing procedure from the 50% crossing of ``in``. The check fails where the arrival at ``out`` misses the ngspice delay by more than 10% of it, where a deck check finds a problem, where ngspice rejects a deck, and where an OpenSTA session prints a warning or an error.

The report also gives, for each path, the arrival at every stage pin from both, the shift of the lumped runs, the arrival at ``out`` by ``dmp_ceff_two_pole``, ``arnoldi`` and ``prima`` and with every edge enabled (the figure of a plain STA run), and names each calculator that differs from the default by more than the bound. ``write_sdf`` writes the delays of each slew with four decimals, and a further session reads the SDF, without the SPEF, and must report the main session's arrival at ``out`` within the rounding of both reports (0.001 ps) and of the path's 13 delays (0.00005 ps each).

In the eight-processor ``.ci/run`` of 81dd448 (``reports/timed_path.txt``), ``report_checks`` read 206.5 to 242.1 ps on the four paths against 210.4 to 242.5 ps in ngspice, the worst at 0.185 of the bound (the falling input at 20 ps, 3.9 ps under ngspice). Lumping the two RC nets at their drivers moved the ngspice delay by 72.0 to 72.9 ps, against a hand estimate of 77.4 ps from 0.38 RC of each wire and 0.69 RC of its far-end load, so the check sees the wires at three times its bound. ``dmp_ceff_two_pole`` read 2.5 to 3.3 ps under the default, ``arnoldi`` 6.2 to 6.4 ps over it and ``prima`` the same as the default, none past the bound, and with every edge enabled the path read up to 7.2 ps more than with the chain's edges alone. The eight deck runs took 312.9 CPU s. In single runs of ``ngspice -b`` made while the check was built, a falling-input deck took 77 to 110 s and a rising one 10 to 11 s.

Simulation cost
~~~~~~~~~~~~~~~

``bin/igwave-cellmodel report`` (``make report``) writes ``reports/simulation_cost.txt``, ``reports/grid_refinement.txt`` and ``reports/stack_nodes.txt``. The last gives the charge rule of every single-stage arc (each stack net's capacitance, DC levels, excursion, charge and share of the output's charge, and the net chosen), at each point where the single-stage model missed before node x, a transistor run with the stage's internal nets recorded against a DC run with the pin and output forced to the transient's voltages at 41 times over the edge, and the forced-waveform diagnosis of each arc that missed the unseen-point check in the ``.ci/run`` of 81dd448, at its worst point there.

The cost report gives per cell the model's CPU seconds in three parts: the DC runs (the logic run and the sweeps), the ramps (the capacitance ramps and the sizing transients) and the table integrations, with their run and point counts. A brute-force table takes one direct transient at every written point of every written arc and pin edge. Of each cell the written arc with the most written points, the first of equal ones, is run in full on its written grid in one pool with the settings of the unseen-point runs, and its mean CPU seconds a transient times the cell's written points is the cell's brute force. An arc that failed characterization has no written table and adds no brute-force point, while the CPU of its runs stays in the model's. The report gives the ratio of model to brute force per cell and names every cell above a third with the part of the model that dominates it. A failed or untimed brute-force run, a cell without a written arc or a garbled cost record stops the report. The report also gives the parent ``tclsh``'s own CPU seconds over the brute-force pool, read from ``/proc``, and the wall time of the last ``characterize`` of the same cells, split into the ngspice runs and the table integrations, from ``build/models/tt/wall.dict``, and fails where that record is missing or belongs to other cells. ``.ci/run`` adds a last line with its own wall time from the tests to the last report, the processor count and the commit, so the committed report names the run that made it.

The runner judges each output file in the parent process. It first matches the whole file against the exact form of ngspice's ``wrdata`` lines with one regular expression, in which every value is finite by its form, and only a file that does not match is parsed word by word, with the same verdicts and messages. Before that check the parent used 22% of a NAND2xp5 characterization pool's wall time and 5.3% of FAx1's, and after it 2.1% and 0.6%, in runs of one cell at 3 jobs on a copy of f47a463 with only the runner changed (tests ``spice-read-10`` to ``spice-read-15``, ``spice-run-18`` and ``spice-run-19``).

Kit histogram
~~~~~~~~~~~~~

``bin/igwave-cellmodel histogram`` (``make histogram``) reads ``models/reference.tt.csv`` in the folder of a sign-off run, ``build/signoff/cellmodel`` unless ``-signoff`` names another, and writes ``build/reports/tt/kit_histogram.txt``. The csv is written by signoff's ``reference`` check, so the run must include that check (``signoff run signoff/cellmodel.toml`` whole, or with ``--only reference``). It lists the entries of the written delay and slew tables (``own_ps``) with the kit's value at the same index (``kit_ps``) and holds no error column. The error of an entry is formed here as ``100 (own_ps - kit_ps) / |kit_ps|`` percent, so a positive error is a library value above the kit's.

For each arc class (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``) the report gives the count of entries, the median of the signed error and the median of its magnitude, the worst entry and a text histogram of the signed error. The median is the middle value of the sorted errors, or the mean of the two middle values for an even count. The worst entry has the largest magnitude, and of equal ones the first in the file is kept. It is named by its cell, its arc as the csv writes it (related pin, output and ``when``, for example ``A1-Y@(A2&!B1&!B2)``), its slew and load position in the written table counted from 0, and its line in the csv. The bin edges are -50, -20, -10, -5, -2, 0, 2, 5, 10, 20 and 50 percent, with one bin below the first edge and one from the last edge up. Each bin holds its lower edge. The longest bar of a class is 50 marks, and a bin with any entry shows at least one.

The run is named by its folder, by the signoff version, configuration name, verdict and reference status that its ``report.json`` gives, and by the time of the last change of ``report.json``, which holds no time of its own. Each input that ``report.json`` lists is printed with its sha256 and whether the file in its place now has the same digest, so a library written again after the run is seen.

The columns are found by their header names (``cell``, ``arc``, ``table``, ``index``, ``own_ps`` and ``kit_ps``). Each of these stops the command with one line that names the file and, where there is one, the line, and no report is written:

* a missing file, an empty file, or a header with no entries
* a missing or repeated column
* a row whose field count differs from the header's
* a value that is not a decimal number, or a kit value of zero
* an index that is not a slew and a load position
* an arc class other than the four, or one of the four with no entries
* a missing or unreadable ``report.json``, or one without the reference check

The percent error is large where the kit's delay is close to zero. In the sign-off run of 2026-12-20 02:46 UTC (``--only reference``, signoff 1.6c) on the library of ``make models JOBS=2``, the worst ``cell_fall`` entry is XOR2xp5_ASAP7_75t_SL ``A-Y@(B)`` at slew position 8 and load position 0, 3.947 ps against the kit's 0.191 ps (+1970%), while the median of that class is +4.1%.

Planted faults
~~~~~~~~~~~~~~

Two faults of the design are planted by the ``[[fault]]`` entries of ``signoff/cellmodel.toml``, each a patch in ``tests/faults`` whose first lines say that it is a deliberate test bug. The sign-off command applies the patch to a copy of the project and its build and expects the named check to fail there.

========================  ==========================================  ===========================================
fault                     patch                                       caught by
========================  ==========================================  ===========================================
xor2_transposed_axes      the XOR2xp5 table of the internal stage,    ``bin/igwave-cellmodel characterize``, which
                          I_n(V_pin, V_n), read with its axes         stops on the two side-0 arcs, whose node n
                          transposed                                  leaves the grid of its table
bufx8_zero_miller         the coupling between n and Y of BUFx8,      signoff's ``arcs`` check after the cell is
                          both ways, set to zero                      characterized and the library written again
========================  ==========================================  ===========================================

``bin/igwave-cellmodel faults`` (``make faults``) measures each fault before its entry is relied on. It applies the patch to a copy of the project in ``build/faults/NAME``, characterizes the cell there, and compares the faulty predictions with the clean ones at every point of the last unseen-point study. The largest shift of each arc, in ps and as a share of the bound, and the verdict of the unseen-point check run in the copy go to ``reports/faults.txt``. A fault whose characterization stops is reported with the failed arcs instead.

