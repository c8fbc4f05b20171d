Design review
=============

The architecture was reviewed before any design work by reviewers who had only the requirements and the plan. Each row below is a failing case that a reviewer showed, with the fix that the architecture took and the test or run that covers it here. Where the part is not built yet, the row names the ``signoff/pending`` row that holds it. Row 13 comes from a review of the plan that worked cases by reading alone, and rows 14 to 18 from a second round on FAx1, non-ramp inputs and RC loads, which worked cases on this machine.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - An arc that missed was dropped by the build. BUFx8 with its Miller coupling zeroed loses its only arc and leaves the library, and neither signoff's ``arcs`` check nor an own check of written arcs sees it.
     - high
     - The arcs to leave out are an input, the rows of ``signoff/pending``. The writer leaves out exactly those and stops on a failed arc that is not listed.
     - tests ``pending-liberty-1`` to ``pending-liberty-6``; the unseen-point check in CI (``make check``), which fails on a miss by an unlisted arc and on a listed arc that passes: tests ``study-judge-1`` to ``study-judge-10``, and ``gate-clean-1``, ``gate-listed-1``, ``gate-listed-2`` and ``gate-unlisted-1``, which apply the patches in ``tests/faults`` to a copy; the ``[[fault]]`` entries ``xor2_transposed_axes`` and ``bufx8_zero_miller`` of ``signoff/cellmodel.toml``, run by ``signoff run`` in CI, with their shifts in ``reports/faults.txt``
   * - 2
     - ``write_path_spice`` with the per-cell netlist stops with Error 1605, so the timed path cannot run.
     - high
     - A flattened single-subcircuit copy of each cell, renamed for OSDI, with the ``PM_`` contents inlined.
     - tests ``path-flat-1`` to ``path-flat-3``; the timed-path check in CI (``make path``), whose four decks and their lumped runs play the flattened cells in ngspice
   * - 3
     - The ``write_path_spice`` deck holds side inputs at ground where ``report_checks`` timed another state (FAx1 A to SN switches the other way, AOI22 runs 23.5 ps against 28.6 ps).
     - high
     - Side inputs of the chain tied to ports and held by ``set_case_analysis`` at each stage's ``when`` state.
     - the side-source check of every deck in ``make path``; test ``path-sides-1`` (a side input set the other way and one without a source are found)
   * - 4
     - Couplings with no layout capacitance between their nodes read slightly negative (BUFx8 A to Y -0.004 to -0.021 fF) and stopped their arcs.
     - high
     - A coupling below 0.05 fF or 1% of the smaller node total is written as zero. Only a negative value above that floor stops an arc. The spread over bias is recorded, not a stop rule.
     - tests ``extract-caps-1`` to ``extract-caps-11``; ``stage-floor-1`` and ``stage-floor-2``, which ramp the BUFx8 and XOR2 A to Y pairs in ngspice and find them written as zero
   * - 5
     - A coupling read from the held source with the ramped-source formula gives the NAND2 Miller capacitance with the wrong sign, and the ground capacitance twice its value.
     - medium
     - Held source (i_up - i_down) / (2 dV/dt), ramped source (i_down - i_up) / (2 dV/dt).
     - tests ``extract-difference-1`` to ``extract-difference-3`` (a plain 1 fF capacitor read as +1 fF from both ends) and ``extract-nand2-3``
   * - 6
     - Every switching net was taken as a model node, so the NAND2 stack node became a node that no table kind fits.
     - medium
     - Model nodes are stage outputs only: nets a stage drives that gate another stage, and output ports.
     - tests ``netlist-stages-1`` to ``netlist-stages-5``, ``arcs-classify-1`` to ``arcs-classify-7``, ``stage-arcs-1`` to ``stage-arcs-3``, and ``stage-fax1-1`` to ``stage-fax1-3``, which check the FAx1 functions and every ``when`` and sense against truth tables and find exactly the six SN arcs in which CON switches two-stage
   * - 7
     - A shoulder held at 50% of VDD makes the pin's crossing a tie that moves the delay by the whole hold time.
     - medium
     - Shoulder at 60% of the swing, at least 5% of VDD from every threshold, and one measurement procedure for model and transistor waveforms.
     - tests ``waveform-crossing-1`` to ``waveform-crossing-7`` (each generator crosses 50% exactly once on both edges) and ``waveform-shoulder-1`` to ``waveform-shoulder-9`` (0.549 of the swing against a 50% threshold fails, 0.551 passes); the measurement procedure: tests ``measure-*``; the shoulder cases of the non-ramp check in CI
   * - 8
     - Bilinear lookup between the kit's grid points was outside the error budget (NAND2 at 240 ps and 0.54 fF).
     - high
     - Intervals whose lookup misses the CSM at their midpoint by more than a quarter of the bound are split, up to 13 points per axis, and the unseen-point check compares the table lookup too.
     - tests ``refine-select-1`` to ``refine-select-bend-4``, ``refine-share-1`` to ``refine-share-7`` and ``refine-cap-1`` to ``refine-cap-4``; the table prediction of the unseen-point check in CI; ``reports/grid_refinement.txt``
   * - 9
     - Six stages each allowed the 2 ps floor with the same sign use more than the timed path's 10%.
     - high
     - The signed mean error per arc class is reported with a design target of 1% or 0.3 ps, and the chain uses typical wire lengths.
     - the bias table of ``reports/unseen_points.txt``, printed by CI; tests ``study-bias-1`` to ``study-bias-4`` and ``study-target-1`` to ``study-target-5``; the timed-path check in CI (``make path``), whose report ``reports/timed_path.txt`` gives the arrival at every stage pin against ngspice
   * - 10
     - The runner could not tell a failed run: a non-blocking ``close`` returns success, a ``wrdata`` of a missing vector exits 0, and a reused folder hands over old output.
     - medium
     - Standard error to a per-run log, blocking ``close``, expected outputs deleted first, and acceptance only on exit 0, fresh files of the right shape without NaN and a clean log.
     - tests ``spice-run-1`` to ``spice-run-8``
   * - 11
     - The BUFx8 Miller fault aimed at A to Y moves the delay by about 0.1 ps, so it could never be caught.
     - medium
     - The fault zeroes the n to Y coupling of the output stage, and its shift is measured before the entry is relied on.
     - ``reports/faults.txt`` from ``make faults``; the ``[[fault]]`` entry ``bufx8_zero_miller``, whose copy fails signoff's ``arcs`` check
   * - 12
     - A three-point B-source hat goes negative outside its support, and a 25 mV three-axis deck is 1 MB and slow.
     - medium
     - Five-point hats with flat ends, and three-axis tables played on a 50 mV pin axis that must still meet the bound. As built, the first two axes of a three-axis table are at 50 mV (0.9 MB, 2.3 s for NAND2xp5 A_Y_Bh against 1.7 MB and about 10 s with one), and the hats of the two end lines of each grid follow the end interval past it.
     - tests ``playback-hat-*`` (the hats sum to one inside the grid, a three-point hat goes negative and a five-point hat does not), ``playback-op-1`` and ``playback-op-2``, ``playback_check-second-1`` to ``-3``; the playback check in CI with ``reports/playback.txt``
   * - 13
     - No gate tests the CSM driving a resistive load. A load builder that halves every resistance, or puts a pi network's far capacitor at the driver, passes every gate of the plan, because the Liberty and the unseen and non-ramp points use capacitor loads and the stage-delay row only reports.
     - high
     - The CSM part of the stage-delay check gates CI at 5% or 2 ps, on a SPEF net and on a pi load whose resistance clearly moves the delay.
     - tests ``csm-pi-1`` to ``csm-pi-5`` (NAND2xp5 with a pi load against ngspice at 5% or 2 ps, and the far capacitor at the driver missing by more than the bound); the pi and SPEF cases of the non-ramp check on every written arc in CI, and test ``gate-nonramp-net-1`` (patch ``net_caps_at_driver``); the chain stands in ``check:stage_delays``
   * - 14
     - FAx1's nested ``.dc`` sweeps do not converge: A to CON, CI to CON and A to SN fail gmin and source stepping, fall back to a transient operating point and were still running after 120 to 600 s. A 1e12 ohm shunt rescued only one. The pool would wait until CI's time runs out.
     - high
     - One serpentine ``.dc`` per table, each point started from its neighbour's solution, on every cell. Every deck turns the transient operating point off, so a point that Newton, gmin and source stepping cannot reach within ngspice's iteration counts fails its run and its arc.
     - tests ``stage-fax1-5`` (all 24 FAx1 sweeps converge on a coarse grid), ``stage-fax1-6`` (a sweep with a node of no DC solution stops on its counts and is rejected), ``extract-nand2-4`` (the sweep order), ``spice-run-16`` and ``spice-run-17``; the FAx1 characterization in CI
   * - 15
     - At the decks' 0.1 ps maximum step the unseen-point runs alone cost about 30 CPU minutes (FAx1 21.6), and CI needs over 80 CPU minutes with the other checks, more than 60 minutes on two cores.
     - high
     - A 1 ps maximum step, shown within 0.05 ps of a 0.1 ps run on each cell's slowest and fastest point; integrations on the worker pool; the two-core wall time measured and reported.
     - tests ``step-1`` to ``step-3`` and ``csm-pool-1``; ``reports/simulation_cost.txt``, which gives the wall time of a two-core ``.ci/run``
   * - 16
     - The CSM timed an RC-filtered edge from the ideal source and the transistor deck from the pin, 32.17 against 21.32 ps on NAND2 A, and timing both from the pin hides the pin capacitance.
     - high
     - Both sides timed from the source and from the pin, with R and C chosen so that a 30% pin-capacitance change moves the source-referenced delay past the bound.
     - tests ``nonramp-rc-1`` to ``nonramp-rc-5``; the rc cases of the non-ramp check in CI, with the 30% shift in ngspice and the model in ``reports/non_ramp.txt``; test ``gate-nonramp-pin-1`` (patch ``rc_input_pin_open``)
   * - 17
     - A non-ramp miss could only be listed as ``arc:``, which the Liberty writer leaves out, so an arc whose tables pass would vanish, and INVx1 with it.
     - medium
     - Own-check misses under their check's key (``non_ramp:``, ``rc_load:``), read only by that check and the B-source writer.
     - tests ``pending-own-1`` to ``pending-own-4`` (the reader with both key kinds) and ``gate-nonramp-listed-1`` (patch ``non_ramp_listed_pass``: the writer keeps the arc, the check fails naming it); the B-source writer stands in ``command:playback``
   * - 18
     - One pi load (1 fF, 2 kohm, 4 fF) for every cell cannot tell BUFx8's far capacitor from a lumped one (18.02 against 19.48 ps, inside 2 ps).
     - medium
     - Pi loads and SPEF nets sized per cell from its load grid, and each arc confirms that resistive and lumped delays differ by more than the bound.
     - the pi and SPEF cases of the non-ramp check in CI, each against its capacitance lumped at the output in ngspice, with every case that stays within the bound printed in ``reports/non_ramp.txt``

Two-stage arcs
--------------

The two-stage build departs from the architecture in three places: each coupling is kept in the direction it was read and the integrator uses a non-symmetric charge matrix, the DC sweep decks carry ``.option rshunt=1e10``, and the XOR2xp5 transposed-axes fault stops the characterization instead of reaching the accuracy checks. A reviewer who had no part in the change, with the architecture and the change only, worked cases on this machine (ngspice with the kit netlists, one thread a run). The charge matrix came out well-posed and stable on every two-stage arc (no eigenvalue of C^-1 J in the right half plane at 6,859 bias points), BUFx8 with a 10 fF, 200 ohm, 40 fF pi load stayed within 0.54 ps of ngspice, and the shunt moved no delay by more than 0.01 ps. The rows below are the faults it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - The XOR2xp5 transposed-axes fault was caught only by the integrator's limit of 8 window extensions. The transposed table puts the DC point of n at -1.985 V on A_Y_Bl, far off the table grid, where the lookup extrapolated without a message, and the entry's message would match any two failed integrations.
     - medium
     - Every node a current table reads must stay on that table's grid at both DC solutions and at every accepted step, and a run that leaves it fails with the node and its voltage. The ``[[fault]]`` entry expects that message. Three MAJIxp5 arcs, whose models overshoot past the 0.8 V top of their tables at the fastest slews, now fail this way and stand in ``signoff/pending`` with the voltage reached, in place of their unseen-point figures.
     - tests ``integrate-range-1`` to ``integrate-range-3``; the ``[[fault]]`` entry ``xor2_transposed_axes``; ``reports/faults.txt``
   * - 20
     - The coupling floor zeroed a real directed reading. AOI22xp5 A1_Y_A2h_B1h_B2l reads 0.047 fF from Y into A1, under the 0.05 fF floor, while the reading from A1 into Y is well above it, so the model's pin charge on that arc came out 10.6% under a direct ngspice run (0.4746 fF against 0.5306 fF).
     - low
     - A pair is written as zero only where both its readings are under the floor. A small reading whose reverse is above the floor is kept, unless it is negative.
     - tests ``extract-caps-2``, ``extract-caps-3`` and ``extract-caps-11``
   * - 21
     - The written pin capacitance lies under the charge drawn from an ideal pin ramp in a direct run by up to 6.4% (AOI22xp5 B2 0.5595 fF against 0.5975 fF, NAND2xp5 B 0.4844 fF against 0.5153 fF). The architecture's form does better on those two pins and far worse on NAND2xp5 A (+16%) and AOI22xp5 A1 (+29%).
     - low
     - None. The specification states no bound for pin capacitance beyond signoff's comparison, which every written pin passes.
     - signoff's ``arcs`` check, capacitance items
   * - 22
     - ``reports/faults.txt`` was not committed with the ``[[fault]]`` entries, and the BUFx8 zero-Miller fault moves the CSM delay by only 0.84 to 1.25 of the bound at some points.
     - low
     - ``make faults`` writes the report, which is committed. The entry relies on signoff's ``arcs`` check, whose failing item the report of the faults check names, and the unseen-point check misses the faulty BUFx8 by more than three times the bound on the fall slew.
     - ``reports/faults.txt``; the faults check of ``signoff run``

FAx1 and the sweep form
-----------------------

The FAx1 build departs from the architecture in five places. The DC sweep is one serpentine ``.dc`` with ngspice's transient operating point turned off in every deck (row 14). The grid spans -0.15 to 0.85 V instead of -0.1 to 0.8 V, because FAx1's unloaded CON passes 0.8 V at a 5 ps slew. A negative coupling into the pin is written as zero. Output crossings are read through a cubic, so that the 1 ps step holds at the fastest points (row 15). The sweep and logic decks set ``abstol`` to 10 pA. A reviewer who had no part in the change, with the architecture and the change only, worked cases on this machine. Sweeps run in reverse order matched within 0.15% of the local current (three FAx1 and XOR2 tables), so the serpentine order leaves no path in the tables. ``abstol`` moved no table current by more than 0.1%. The 1 ps step with the cubic reading stayed within 0.036 ps of a 0.1 ps run at 226 points, the whole NAND2xp5 grid among them, where a linear reading missed by up to 0.12 ps. The rows below are the faults it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - The 0.85 V grid top leaves little margin on MAJIxp5. At 5 ps and 0.36 fF, B_Y_Ah_Cl peaks at 0.844 V in a direct run and B_Y_Al_Ch reaches -0.135 V, and with the exponential input of the non-ramp check the model of B_Y_Ah_Cl leaves the grid where the transistor peaks at 0.836 V.
     - medium
     - Each axis is sized from its own node's excursion in the transistor runs plus 50 mV (row 27). B_Y_Ah_Cl's output axis now reaches 0.893 V and B_Y_Al_Ch's -0.185 V, and both arcs have models. The range check still fails an integration that leaves its grid, with the node and its voltage.
     - tests ``integrate-range-1`` to ``integrate-range-3``, ``stage-fax1-7`` and ``stacks-nand2-3``; the MAJIxp5 characterization in CI; the exponential input stands in ``check:non_ramp_inputs``
   * - 24
     - Keeping a negative coupling into the pin made the pin capacitance worse. On FAx1 CI_CON_Al_Bh and CI_CON_Ah_Bl the model gave 1.1966 and 1.1881 fF against 1.2584 to 1.2696 fF drawn by a 5 ps ramp at CI in a direct run with 0.72 fF on CON, 4.9 to 6.4% low. With the coupling at zero it gave 1.2585 and 1.2523 fF.
     - low
     - A negative coupling into the pin is written as zero at any size. The Liberty value of CI comes from CI_SN_Ah_Bh and was not changed by it.
     - test ``extract-caps-12``; the direct runs were made in the review and are not repeated in CI
   * - 25
     - The plan's budget no longer holds. The DC sweeps of the seven cells took 1,217 CPU s and the ramps 583 CPU s in the characterization the review read (ramps at 0.2 ps, eight jobs), against about 5 minutes planned, most of it FAx1 (three-axis sweeps of 68,921 points at 107 to 120 s each).
     - low
     - Ramps at a 1 ps step, which reads every capacitance of NAND2xp5 within 0.002 fF of the 0.2 ps step. In the two-core ``.ci/run`` that made ``reports/simulation_cost.txt`` all ngspice runs of the characterization took 917 CPU s and the table integrations 902 CPU s, and the whole run 2,137 s wall, inside CI's 60 minutes.
     - test ``extract-ramp-1``; ``reports/simulation_cost.txt``

Stack nodes and the other output
--------------------------------

The third round reviewed the change that makes one series stack net of each single-stage arc a model node, loads every other output of a multi-output cell like the timed one, and sizes each DC axis from measured excursions. Its reviewer had the requirements, the plan and the built project, and worked cases on this machine (ngspice with the prepared netlists, one thread a run; OpenSTA 3.1.0 for the path deck). Rows 26 to 29 are its rows. Rows 30 to 35 are the project's own, found while the change was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - With node x free the window never closes. A stack node settles through subthreshold current: NAND2xp5 A_Y_Bh with the output rising at 5 ps and 0.36 fF still has x 2.4 mV from its DC level at 100 ns, and the 0.5 mV rule with 8 window doublings ends at 8.8 ns.
     - high
     - The window closes on the output and the stage outputs within 0.5 mV, and on x when its charge still to move is under 1% of the charge the output moved.
     - tests ``integrate-slow-1`` to ``integrate-slow-3`` and ``stacks-window-1`` (both pin edges of NAND2xp5 A_Y_Bh at 5 ps and 0.36 fF complete); the stack-node arcs of ``make models`` in CI
   * - 27
     - A grid span from the output's overshoot is too narrow for x: on NAND2xp5 A_Y_Bh the pin's gate coupling kicks x to 0.823 V while the output peaks at 0.756 V.
     - medium
     - Each axis is sized from its own node's excursion in transistor runs that record every model node, plus 50 mV, and never narrower than -0.15 to 0.85 V.
     - tests ``stacks-nand2-3``, ``stacks-span-1`` to ``stacks-span-4``, ``stacks-grid-1`` to ``stacks-grid-3`` and ``extract-serpentine-3`` (a sweep with axes of unequal point counts)
   * - 28
     - The stack-node sweeps break the budget: a DC point costs 1.55 to 1.6 ms on FAx1 whatever the sweep form, so whole-cell three-axis sweeps of every stack-node arc take characterization to about 2,400 CPU s, and three-node integrations add about 1,000 CPU s.
     - high
     - Stage-only sweeps, 50 mV pin and x axes and a faster integrator were the next change, and rows 36, 39 and 43 give what each brought. This change sweeps the whole cell at 25 mV. In the eight-processor ``.ci/run`` of ``reports/simulation_cost.txt`` (1,593 s wall for the whole run) the ngspice runs of the characterization took 2,007 CPU s, FAx1's 1,493, and the table integrations 1,523 CPU s, against 917 and 902 CPU s before node x, and the characterization 708 s wall with 8 jobs.
     - ``reports/simulation_cost.txt``
   * - 29
     - The timed path through FAx1 A to SN compares two loadings: ``write_path_spice`` leaves CON open while the SN table assumes CON loaded like SN.
     - high
     - The chain times FAx1 through A to CON.
     - stage 5 of ``sta/chain.v`` (FAx1 A_CON_Bl_CIh, SN left open); the timed-path check in CI (``make path``)
   * - 30
     - 8 window doublings are too few for the charge rule of row 26. MAJIxp5 B_Y_Al_Ch with the pin falling in 5 ps into 0.36 fF reaches the 1% bound on x (15 mV, with 0.33 fF on x) after about 70 ns, and A_Y_Bl_Ch with the pin rising after about 10 ns, where 8 doublings of the 35 ps window end at 8.9 ns. Three MAJIxp5 arcs failed their table integration on it.
     - medium
     - 12 doublings, 143 ns for a 5 ps edge. A doubling costs a few steps, because the step grows as the nodes settle.
     - tests ``integrate-limits-1``, ``integrate-limits-4`` and ``integrate-limits-5``; the MAJIxp5 arcs of ``make models``
   * - 31
     - The final DC solution, found by Newton iteration from the starting one, diverges on NAND2xp5 A_Y_Bh with the pin falling: from x and the output at 0 V with the pin at 0 V, the damped steps carry x past the top of its grid to 9.5 V in 200 iterations, where the lookup extrapolates.
     - medium
     - The final DC solution starts from the levels of the other state in the logic run, as the starting one does from its own state.
     - test ``stacks-window-1``; every stack-node arc of ``make models``
   * - 32
     - One capacitance ramp deck that forced every stack net of the FAx1 SN stage at once was still running after 6 minutes. With the nets ramped in turn in one deck, the 21 instances of B_SN_Al_CIl took over 4 minutes, because one instance needs 10 s alone where the others take 0.4 s and the deck steps at the pace of its slowest instance.
     - medium
     - For the charge rule each stack net and the output are ramped in a deck of their own, with the pin and the output held and the other nets free.
     - the sizing round of ``make models`` in CI; ``reports/simulation_cost.txt``
   * - 33
     - The sweep decks' ``rshunt=1e10`` pulls down a free net that only leakage holds. In the DC runs of ``reports/stack_nodes.txt`` 14 of the 74 stack nets start 2% of VDD or more from their transient level, FAx1 B_SN_Ah_CIh net 17 at 2 mV against 657 mV without the shunt.
     - low
     - None. A characterization of MAJIxp5 and XOR2xp5 without the shunt converged on every sweep in the serpentine form and moved no unseen-point figure by more than 0.04 of the bound, and the three MAJIxp5 misses stayed. The charge rule reads DC levels from the logic run, which has no shunt.
     - the stack-node report; the run without the shunt was made while the change was built and is not repeated in CI
   * - 34
     - Forcing stack nets failed FAx1 arcs in the runner. With net 7 forced at the source of an NMOS whose drain is VSS, the ramps of A_CON_Bl_CIh and B_CON_Al_CIh logged singular-matrix warnings at that transistor's internal drain node, and the ramp of net 16 on B_SN_Ah_CIh, with the other stack nets free and no shunt, found no operating point. The three-axis sweeps of A_CON_Bl_CIh, B_CON_Ah_CIl and B_CON_Al_CIh log singular-matrix warnings at an internal node of an SN-stage transistor, after which gmin stepping goes on, and which sweeps do so moves with the sub-node that forces x.
     - medium
     - A stack net is forced at the terminal of a transistor whose other channel terminal is not a supply, where there is one, and the ramp deck carries the sweep deck's ``rshunt=1e10``, whose DC current cancels in the up and down difference. That cleared the ramps. The stage-only sweeps of row 36 later cleared the three sweeps. Before them the three were not cleared: a grid half a step off the rails ran one of them clean with its output axis moved by 1 mV, but in a whole characterization it left the same three failing and stopped the sweep of B_SN_Ah_CIh at its first point, so it was not kept. With the stage-only sweeps A_CON_Bl_CIh passes the unseen-point check, and B_CON_Al_CIh and B_CON_Ah_CIl characterize and stand in ``signoff/pending`` as misses of that check.
     - tests ``netlist-stack-1`` to ``netlist-stack-3``; the FAx1 characterization in CI
   * - 35
     - The stack node and SN of FAx1 CI_SN_Al_Bl, A_SN_Bl_CIl and B_SN_Al_CIl read -0.050 to -0.051 fF from x into SN and -0.056 to -0.059 fF from SN into x, just over the floor, so the arcs stopped. Per bias the readings go from +0.03 fF at 10% of VDD to -0.15 to -0.21 fF at 90%, where the transistor between x and SN conducts, both ways alike: the transcapacitance of its channel.
     - medium
     - A pair of nodes other than the pin that reads negative both ways is kept in the charge matrix. At the kit grid's unseen points of the three arcs, kept against written as zero, the worst share of the bound was 0.87 against 1.23, 0.44 against 0.93 and 1.77 against 1.05, in a comparison made while the change was built. A negative reading whose reverse is positive still stops the arc.
     - tests ``extract-caps-13`` to ``extract-caps-15``; the unseen-point check of the three arcs in CI

Stage-only sweeps and a cheaper model
-------------------------------------

The fourth round reviewed the change that runs the stack-node sweeps on one stage, generates the integration loop per circuit, measures brute force per cell on the written grid and cuts the runner's own overhead. Its reviewer had the requirements, the plan and the built change, and worked cases on this machine. The generated integrator gave the same step count at all 8,558 written points of the 41 arcs as the integrator before it, with delays within 1e-10 ps, and the same traces within 3.3e-16 V on hand-made tables with uneven axes, starts on grid points, breakpoints inside the first step, a rejected first step and RC ladders of up to five segments. The brute-force measurement was not reviewed. Rows 36 to 45 are the project's own, found while the change was built, and rows 46 and 47 are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 36
     - The plan's 400 CPU s for the characterization's ngspice runs assumed stage-only sweeps with 50 mV pin and x axes. With 50 mV rejected (row 39), the stage-only sweeps at 25 mV bring FAx1's ten stack-node sweeps from 971 to 334 CPU s in runs made while the change was built. In the eight-processor ``.ci/run`` of ``reports/simulation_cost.txt`` the characterization's ngspice runs took 1,667 CPU s, FAx1's 1,172, against 2,007 and 1,493 before.
     - medium
     - Stage-only sweeps for stack-node arcs. The target is not met, and ``reports/simulation_cost.txt`` names every cell whose model takes more than a third of its brute force, with the part that dominates.
     - ``reports/simulation_cost.txt``
   * - 37
     - A gate net held midway between its logic levels sits where the whole cell does not put it. On FAx1 A_SN_Bl_CIl at A 0.55 V, x 0.2 V and SN 0.675 V, CON is 25 uV lower in the whole cell, where the shunts and the SN stage's gate current load it, and a transistor gated by CON carries 5.76 nA into x against 13.74 nA stage-only. Over the full 25 mV grid the SN-stage tables differ by up to 80% of a 10 nA floor, and the XOR2xp5 Y stage by up to 16% at 1.1 nA.
     - low
     - None. Every entry of the written library stayed within 0.017 ps of the committed sample (FAx1 CI SN ``(!A * !B)`` fall_transition at 160 ps and 46.08 fF).
     - tests ``stage-only-3`` and ``stage-only-5`` (kept failing case); the comparison of the library with the sample, made while the change was built
   * - 38
     - The CON tables of FAx1's six two-stage SN arcs on the CON stage alone agree with the whole cell's within 0.1% point by point, yet moved those arcs' delays by -0.10 to -0.12 ps (A_SN_Bh_CIl at 10 ps and 46.08 fF, 669.76 against 669.66 ps), where CON carries the whole load.
     - medium
     - Sweeps of the kinds ``two`` and ``two3`` stay on the whole cell.
     - test ``stage-cut-2``
   * - 39
     - With 50 mV pin and x axes the unseen-point figures of NAND2xp5 and MAJIxp5 move by up to -0.575 and -0.591 ps in delay and +0.935 and +1.037 ps in slew (A_Y_Bh and C_Y_Al_Bh, pin fall at 280 ps), and MAJIxp5 C_Y_Al_Bh misses at 1.041 of the bound.
     - medium
     - The pin and x axes stay at 25 mV (``dc_step3_pin_x``).
     - tests ``extract-step-1`` and ``extract-step-2``; the two studies were made while the change was built and are not repeated in CI
   * - 40
     - A nested ``.dc`` where it converges costs as much or more than the serpentine form: 0.098 to 0.134 against 0.092 to 0.116 ms a point on NAND2xp5 B_Y_Ah, 1.61 to 1.67 against 0.77 to 0.81 ms on FAx1 A_SN_Bh_CIl's n sweep, and on FAx1 CI_CON_Ah_Bl it restarted in gmin stepping 115 times and logged four singular-matrix warnings.
     - low
     - Every sweep stays serpentine, with ``itl1=100`` and ``itl2=200``.
     - the timings, made with each deck run alone twice while the change was built
   * - 41
     - A stage-only sweep loses the gate current of the stage that the swept output feeds, because the kit's model cards set ``igcmod=1``: 0.090% on FAx1 CI_CON_Al_Bh at CI -0.1 V and CON 0.85 V.
     - low
     - None.
     - test ``stage-only-2``
   * - 42
     - A swept net that another stage drives carries that stage's current in the whole cell: the SN table of A_SN_Bl_CIh on the SN stage alone with CON swept is off by 0.5 uA at A -0.15 V, CON 0.35 V and SN 0.15 V, 170% of the local current.
     - medium
     - A sweep that has such a net on an axis runs on the whole cell.
     - tests ``stage-only-4``, which shows the miss, and ``stage-cut-1`` to ``stage-cut-5``
   * - 43
     - The table integrations took 1,523 CPU s in the characterization of row 28, 126 to 141 ms a point on stack-node arcs. A forcing evaluation took about 55 us, of which a trilinear lookup took about 20 us a table, three binary searches among it, and each step evaluated it about 3.3 times, 2.3 Newton iterations and once more at the accepted point. Every crossing measured checked the whole waveform again, and the cubic was a procedure call at each of 60 bisection steps, 4.8 ms a point in all.
     - high
     - The integration loop generated per circuit, as the manual describes under Integration, and the measurement's waveforms checked once an arc. In the ``.ci/run`` of ``reports/simulation_cost.txt`` the table integrations took 199 CPU s.
     - ``reports/bench.txt``; tests ``integrate-lookup-1`` to ``integrate-lookup-9``, ``integrate-reuse-1``, ``integrate-ladder-1``, ``integrate-solve-1`` to ``integrate-solve-3``, ``integrate-cache-1`` to ``integrate-cache-3`` and ``bench-*``
   * - 44
     - The parent ``tclsh`` of the pool parsed every output file word by word to judge it: 1.6 s for one 11 MB FAx1 sweep file, 22% of the wall time of a NAND2xp5 characterization pool and 5.3% of FAx1's at 3 jobs.
     - medium
     - A file in the exact form of ngspice's ``wrdata`` lines is checked by one regular expression, and any other is parsed as before. 2.1% and 0.6% after. On a pool of only the shortest transients, about 0.06 s each, the parent still takes 9.4%, about 2.2 ms a run over launch, judging and finish.
     - tests ``spice-read-10`` to ``spice-read-15``, ``spice-run-18`` to ``spice-run-20``, ``spice-own-1`` and ``spice-own-2``
   * - 45
     - Brute force was estimated from NAND2xp5's mean transient on the kit grid, where the model fills the refined grid: FAx1 CI_CON_Al_Bh takes 1.7 to 2.1 s a transient against NAND2xp5's 0.08 s.
     - medium
     - Each cell's written arc with the most written points is run in full on its written grid, and its mean counts for the cell's written points.
     - tests ``cost-*``; ``reports/simulation_cost.txt``
   * - 46
     - The benchmark's speed-up could not be reproduced to its own threshold. It timed each integrator in a process of its own at another moment, and over six runs on the same models with other work on the machine XOR2xp5 A_Y_Bl ranged from 3.86 to 7.78, under the 4 asked for in one run, and each integrator's own CPU a point moved by a factor of 1.6.
     - medium
     - One process an arc loads both libraries into child interpreters and integrates a slew row at a time with the two taking turns to go first, in three passes, and the report gives the least and the greatest speed-up of the passes.
     - tests ``bench-script-1``, ``bench-script-2``, ``bench-report-1`` to ``bench-report-5`` and ``bench-passes-1``; ``reports/bench.txt``
   * - 47
     - Test ``stage-only-1`` shows the stage-only tables of FAx1 A_SN_Bh_CIh within 0.1% of the whole cell's on a 100 mV lattice, and its name said at every point. On the 25 mV lattice of the models they differ by up to 3.8% (SN table at pin 0.7 V, x 0.425 V and SN 0.15 V, 12.15 against 11.68 nA) and 2.4% on the x table, where the currents are a few nA. The arc's delays move by 0.0017 ps at most.
     - low
     - The tests name the lattice they sample, and row 37 gives the differences on the full grid and their effect on the written tables.
     - tests ``stage-only-1`` and ``stage-only-2``

The fifth round reviewed the change that adds the exponential, shoulder, RC-filtered and PWL inputs, the pi, ladder and SPEF loads, the sparse node solve, ``predict`` and the non-ramp check. Its reviewer had the requirements, the plan and the built change at commit 674e3f3, and worked cases on this machine. The sparse solve without pivoting matched a dense pivoted solve within 1.2e-10 ps on 126 arc edges, among them XOR2xp5, FAx1 and BUFx8 two-stage arcs, rc inputs with R2 up to 1 Mohm and C1 of 1e-3 fF, pi loads and one-segment ladders, and within 2.1e-13 ps on a SPEF net with two loops. On ten cases away from the check's points, a looped SPEF net and a one-segment ladder among them, the model stayed within 0.60 of the bound of ngspice. The model and the transistor decks were found to hold the same elements, units, node names and pin capacitance. Rows 48 to 56 are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 48
     - ``predict -others CON=20`` on FAx1 A_SN_Bh_CIl (pin rise, 100 ps, 1 fF on SN) printed 42.486 ps, as with no option, where the model given 20 fF on CON gives 161.567 ps and ngspice 160.192 ps. The model holds CON as the internal net that its sweeps force, and the load was looked up by that net's name.
     - high
     - The load of another output is looked up by the port of its model node, which the arc's stage nodes name, and ``predict`` fails on an output that the model does not hold as a node. An open output (0 fF) is accepted.
     - test ``csm-circuit-7``
   * - 49
     - Transistor runs of the non-ramp check have no bound of their own. FAx1 B_SN_Al_CIh with the pin rising on the exponential edge at 280 ps into 0.9 fF took 155.8 s of CPU, with 14,763 of its 17,905 steps under 10 fs near 1.69 ns, long after the output settled, and its rc case with the pin falling took 37.7 s with the ``.nodeset`` against 0.70 s without it. Stopped at 1.6 ns the first took 3.49 s.
     - medium
     - Not changed. The stop time and the ``.nodeset`` stay, and ngspice bounds a run only by its own step control. The report gives the count of transistor runs, their CPU seconds in all and the three longest.
     - ``reports/non_ramp.txt``
   * - 50
     - An arc listed as a miss of the non-ramp check passed the check whatever its error and under every waveform: an exponential delay of 60 ps against 40 ps passed on an arc whose row recorded an rc slew at 1.585 of the bound, and 13 of the 34 written arcs are listed.
     - medium
     - A row gives the case of its miss and its share of the bound, and a listed arc fails the check on a miss of another case or on a share more than 0.1 above the row's.
     - tests ``nonramp-judge-7`` and ``nonramp-judge-8``
   * - 51
     - ``predict`` with an rc input of 1 ohm resistors (``rc:100:1:0.5:1``) stopped with a singular node matrix, and with 1.0000001 ohm gave 35.858 ps. The generated code wrote the conductance 1.0 as ``1``, and ``expr`` divided integers (1 / -2 = -1) in the DC elimination.
     - low
     - Constants of the generated code are written as doubles.
     - tests ``integrate-number-1`` and ``nonramp-predict-8``
   * - 52
     - The kernel's code grows with the square of the node count: a 1,000-segment ladder took 13.2 s and 533 MB to build, 3,000 segments 120 s and 4.4 GB, and a net of a million segments ended the process.
     - low
     - The integrator refuses a circuit of more than 400 free nodes with a message. A 40-segment ladder costs about 0.1 s a point.
     - test ``integrate-limits-6``
   * - 53
     - ``predict -input pwl:FILE`` without ``-edge`` failed, because both pin edges ran and the file holds one, and ``shoulder:SLEW:0`` was refused although the generator takes a zero hold.
     - low
     - A PWL input runs the edge of its file, and a zero hold is accepted.
     - tests ``nonramp-predict-9`` and ``nonramp-predict-10``
   * - 54
     - ``predict`` printed figures of listed misses without a word, for example a 52.028 ps slew of MAJIxp5 C_Y_Al_Bh under ``rc:280...`` where ngspice gives 48.208 ps, as its row says.
     - low
     - ``predict`` prints every row of ``signoff/pending`` that names the arc.
     - test ``nonramp-predict-11``
   * - 55
     - The report's 40-segment ladder cost was one integration read on a CPU clock of 10 ms ticks, 160 ms in one run and 90 ms in the next.
     - low
     - The median of five runs after one that compiles the kernel.
     - ``reports/non_ramp.txt``
   * - 56
     - The non-ramp check makes 1,156 transistor runs (17 an arc edge on 68 arc edges), where the budget counted 704, and no report gave its cost.
     - low
     - The report gives the count and CPU seconds of the check's transistor runs, and ``reports/simulation_cost.txt`` the wall time of the whole ``.ci/run``.
     - ``reports/non_ramp.txt``

The sixth round reviewed the sections on the timed path, the mapping, the pin capacitance tables and the carry arcs before they were built. Its reviewer had the requirements, the plan and the built project, and worked cases on this machine with OpenSTA 3.1.0 on the written library, ``write_path_spice`` decks run in ngspice with flattened cells, Yosys, ``predict`` and a B-source deck written in a copy. Rows 57 to 61 are the reviewer's; rows 62 to 64 are the project's own, found while row 61 was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 57
     - ``write_path_spice`` drops a port load set by ``set_load``: every path deck ended at ``out`` with the wire's capacitors alone and read 25 to 31% under ``report_checks``.
     - high
     - The 20 fF receiver is a ``*CAP`` entry at ``out`` in the project's SPEF, with no ``set_load``, and each net's capacitance in every deck is checked against the Cap column of ``report_checks``.
     - the net-capacitance check of every deck in ``make path``; tests ``path-caps-1`` and ``path-caps-2`` (the port's receiver cut to a segment's share, and one segment's capacitor of the XOR2xp5 net removed, are found); ``path-spef-1`` and ``path-spef-2``
   * - 58
     - ``set_case_analysis`` picks the delay arc, but the stage slew is the largest over every edge into the output: XOR2xp5 Y read 57.93 ps from an arc not in force where the arc in force gives 34.55 ps.
     - medium
     - ``sta/chain.tcl`` disables every edge into a stage output that comes from a side pin, or from the stage pin under a ``when`` that the side values make false (18 edges on the library of the review, 17 once FAx1 A_CON_Bh_CIl was left out), and each stage's slew is checked against the arc in force. The figure with every edge enabled is reported beside.
     - the stage-slew check of every deck in ``make path``; tests ``path-slews-1`` (the XOR2xp5 slew of the arc not in force is found) and ``path-slews-2``; the all-edges column of ``reports/timed_path.txt``
   * - 59
     - The stage check loaded each CSM with the receiver's Liberty pin capacitance, which charges the driving arc with the receiver's error (FAx1 A to CON, 22.46 ps into 0.883 fF against 21.17 ps into the real BUFx8).
     - high
     - Each stage's CSM is integrated with the receiving stage's own arc model, after the pin capacitance tables exist, and the receiver shift is reported.
     - not built: ``check:stage_delays``
   * - 60
     - A B-source deck with plain pin capacitors, on MAJIxp5 C_Y_Al_Bh behind the RC-filtered source, gives a 52.87 ps slew against the transistor's 48.20 ps.
     - medium
     - The pin's tables are written as charge B-sources, and the playback check adds the non-ramp check's RC-filtered point.
     - not built: ``design:pin_capacitance_tables``
   * - 61
     - The four-axis cost assumed 50 mV stack axes, which the project rejected. At 25 mV for x and 50 mV for the second net a FAx1 stage sweep is about 700 CPU s and 12 minutes as one run, and two arcs qualify by the charge rule.
     - medium
     - The second node only where the forced-waveform run shows that net to be the cause, the sweep split into pin-axis slices on the pool, and its cost in the cost report. The diagnosis names a left-out net on six arcs, of which only FAx1 B_SN_Al_CIl passes the charge rule's half of node x's charge, so the nets are listed by arc. Five of them take their net as y, as FAx1 A_CON_Bh_CIl did until node o (row 65); FAx1 B_SN_Ah_CIh does not, because its sweeps find no operating point (row 63). With three four-axis arcs FAx1's model costs 1.9 times brute force and MAJIxp5's 8.4 times, in the ``.ci/run`` of f309883, so the review's 0.92 was not held.
     - the forced-waveform diagnosis table of ``reports/stack_nodes.txt`` in ``make report`` of ``.ci/run``, the four-axis slices of ``reports/simulation_cost.txt`` and the unseen-point figures of the six arcs; tests ``diagnose-*``, ``integrate-forced-*``, ``integrate-four-*``, ``extract-four-*`` and ``stacks-slices-*``; the arcs still listed in ``signoff/pending``
   * - 62
     - The four-axis sweep with the sweeps' 10 Gohm shunt put MAJIxp5 B_Y_Al_Ch net 10, which only leakage holds before the edge, 0.575 V under its 0.671 V, and the pin's coupling then drove the model's y off its grid.
     - high
     - The sweep of a second stack node has no shunt. A DC run without it puts net 10 at 0.671 V, as the transient does, and one with 1 Tohm at 0.667 V.
     - test ``extract-four-7``; the unseen-point figures of MAJIxp5 B_Y_Al_Ch in ``reports/unseen_points.txt``
   * - 63
     - Without the shunt, the four-axis sweep of FAx1 B_SN_Ah_CIh with net 13 or net 14 as y finds no operating point in the slice of pin 0.75 to 0.85 V. With 1 Tohm the sweep of net 13 fails later in the same slice, at pin 0.8 V, x -0.15 V, y 0.7 V and out 0.35 V.
     - medium
     - None built. The arc keeps node x alone and stays listed with its figure and the sweep's convergence in its row.
     - ``signoff/pending``
   * - 64
     - The output's constant total, the mean over the biases and over the ramp, put FAx1 CI_CON_Al_Bh 2.83 ps slow at CI rising in 280 ps into 0.9 fF (1.415 of the bound, in the ``.ci/run`` of f309883). CON is loaded by the gates of the SN stage, and its ramp, run alone from its ``make models`` deck on the models of the ``.ci/run`` of aec00a6, reads 0.85 to 1.0 fF above 0.5 V, up to 1.8 fF where the SN stage switches and 1.1 to 1.2 fF near VSS, against the 1.23 fF mean; the transistor run of that point implies 0.85 to 1.0 fF over the first half of the fall. The table moved the CON arcs' figures as ``reports/unseen_points.txt`` of the ``.ci/run`` of 7506aa7 gives them.
     - medium
     - The output's total is a table over the gate of its stage and its own voltage on arcs whose output gates another stage of the cell, integrated at each step's mean voltages with its slope in the Newton matrix and written in the B-source deck as a source of the table less the constant. On outputs that gate nothing, the table moved seven FAx1 SN arcs and XOR2xp5 A_Y_Bh past the bound in a local characterization of the seven cells with the table on every arc, integrated at the unseen points against that check's transistor runs, and they keep the constant.
     - tests ``extract-levels-*``, ``extract-table-*``, ``interp-flat-*``, ``integrate-varying-*``, ``csm-table-*``, ``stage-fax1-9`` and ``playback-caps-5`` to ``playback-caps-7``; the unseen-point figures of the FAx1 CON arcs in ``reports/unseen_points.txt`` and the diagnosis of ``reports/stack_nodes.txt``
   * - 65
     - FAx1 CI_CON_Al_Bh, A_CON_Bh_CIl (1.127) and AOI22xp5 A2_Y_A1h_B1l_B2l (1.016) missed on their first load index (``make models`` of 0f999ec).
     - high
     - SN is node o of the CON arcs; A_CON_Bh_CIl drops y; AOI22xp5 A2_Y_A1h_B1l_B2l stays listed (row 66).
     - added unseen points; ``stage-fax1-10``
   * - 66
     - The output's table on stages gated by pins alone took AOI22xp5 A2_Y_A1h_B1l_B2l to 0.824 but grew MAJIxp5 C_Y_Al_Bh's listed rc slew from 1.585 to 1.869 (``.ci/run`` of a39c98c).
     - medium
     - Undone; the arc stays listed.
     - ``stage-gated-1``; ``signoff/pending``
