Design review
=============

The architecture was reviewed before any design work by reviewers who had only the requirements and the plan. Each row below is a failing case that a reviewer showed, with the fix that the architecture took and the test or run that covers it here. Where the part is not built yet, the row names the ``signoff/pending`` row that holds it. Rows 13 and on come from a second review of the plan, which worked cases by reading alone.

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
     - tests ``pending-liberty-1`` to ``pending-liberty-6``; the unseen-point check in CI (``make check``), which fails on a miss by an unlisted arc and on a listed arc that passes: tests ``study-judge-1`` to ``study-judge-10``, and ``gate-clean-1``, ``gate-listed-1``, ``gate-listed-2`` and ``gate-unlisted-1``, which apply the patches in ``tests/faults`` to a copy; the ``[[fault]]`` entries stand in ``fault:xor2_transposed_axes`` and ``fault:bufx8_zero_miller``
   * - 2
     - ``write_path_spice`` with the per-cell netlist stops with Error 1605, so the timed path cannot run.
     - high
     - A flattened single-subcircuit copy of each cell, renamed for OSDI, with the ``PM_`` contents inlined.
     - not built: ``check:timed_path``
   * - 3
     - The ``write_path_spice`` deck holds side inputs at ground where ``report_checks`` timed another state (FAx1 A to SN switches the other way, AOI22 runs 23.5 ps against 28.6 ps).
     - high
     - Side inputs of the chain tied to ports and held by ``set_case_analysis`` at each stage's ``when`` state.
     - not built: ``check:timed_path``
   * - 4
     - Couplings with no layout capacitance between their nodes read slightly negative (BUFx8 A to Y -0.004 to -0.021 fF) and stopped their arcs.
     - high
     - A coupling below 0.05 fF or 1% of the smaller node total is written as zero. Only a negative value above that floor stops an arc. The spread over bias is recorded, not a stop rule.
     - tests ``extract-caps-1`` to ``extract-caps-6``; the BUFx8 and XOR2 A to Y pairs stand in ``cell:BUFx8_ASAP7_75t_SL/tt`` and ``cell:XOR2xp5_ASAP7_75t_SL/tt``
   * - 5
     - A coupling read from the held source with the ramped-source formula gives the NAND2 Miller capacitance with the wrong sign, and the ground capacitance twice its value.
     - medium
     - Held source (i_up - i_down) / (2 dV/dt), ramped source (i_down - i_up) / (2 dV/dt).
     - tests ``extract-difference-1`` to ``extract-difference-3`` (a plain 1 fF capacitor read as +1 fF from both ends) and ``extract-nand2-3``
   * - 6
     - Every switching net was taken as a model node, so the NAND2 stack node became a node that no table kind fits.
     - medium
     - Model nodes are stage outputs only: nets a stage drives that gate another stage, and output ports.
     - tests ``netlist-stages-1`` and ``arcs-classify-1`` to ``arcs-classify-7``
   * - 7
     - A shoulder held at 50% of VDD makes the pin's crossing a tie that moves the delay by the whole hold time.
     - medium
     - Shoulder at 60% of the swing, at least 5% of VDD from every threshold, and one measurement procedure for model and transistor waveforms.
     - the measurement procedure: tests ``measure-*``; the waveforms stand in ``check:non_ramp_inputs``
   * - 8
     - Bilinear lookup between the kit's grid points was outside the error budget (NAND2 at 240 ps and 0.54 fF).
     - high
     - Intervals whose lookup misses the CSM at their midpoint by more than a quarter of the bound are split, up to 13 points per axis, and the unseen-point check compares the table lookup too.
     - tests ``refine-select-1`` to ``refine-select-bend-4``, ``refine-share-1`` to ``refine-share-7`` and ``refine-cap-1`` to ``refine-cap-4``; the table prediction of the unseen-point check in CI; ``reports/grid_refinement.txt``
   * - 9
     - Six stages each allowed the 2 ps floor with the same sign use more than the timed path's 10%.
     - high
     - The signed mean error per arc class is reported with a design target of 1% or 0.3 ps, and the chain uses typical wire lengths.
     - the bias table of ``reports/unseen_points.txt``, printed by CI; tests ``study-bias-1`` to ``study-bias-4`` and ``study-target-1`` to ``study-target-5``; the chain stands in ``check:timed_path``
   * - 10
     - The runner could not tell a failed run: a non-blocking ``close`` returns success, a ``wrdata`` of a missing vector exits 0, and a reused folder hands over old output.
     - medium
     - Standard error to a per-run log, blocking ``close``, expected outputs deleted first, and acceptance only on exit 0, fresh files of the right shape without NaN and a clean log.
     - tests ``spice-run-1`` to ``spice-run-8``
   * - 11
     - The BUFx8 Miller fault aimed at A to Y moves the delay by about 0.1 ps, so it could never be caught.
     - medium
     - The fault zeroes the n to Y coupling of the output stage, and its shift is measured before the entry is relied on.
     - not built: ``fault:bufx8_zero_miller``
   * - 12
     - A three-point B-source hat goes negative outside its support, and a 25 mV three-axis deck is 1 MB and slow.
     - medium
     - Five-point hats with flat ends, and three-axis tables played on a 50 mV pin axis that must still meet the bound.
     - not built: ``check:playback`` and ``command:playback``
   * - 13
     - No gate tests the CSM driving a resistive load. A load builder that halves every resistance, or puts a pi network's far capacitor at the driver, passes every gate of the plan, because the Liberty and the unseen and non-ramp points use capacitor loads and the stage-delay row only reports.
     - high
     - The CSM part of the stage-delay check gates CI at 5% or 2 ps, on a SPEF net and on a pi load whose resistance clearly moves the delay.
     - tests ``csm-pi-1`` to ``csm-pi-5`` (NAND2xp5 with a pi load against ngspice at 5% or 2 ps, and the far capacitor at the driver missing by more than the bound); the SPEF net and the chain stand in ``check:stage_delays``
