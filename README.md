# igwave-cellmodel

igwave-cellmodel characterizes ASAP7 standard cells as current-source models (CSM). Each timing arc is reduced to tables of the current into each of its stage outputs over the voltages that gate it, taken from ngspice DC sweeps of the kit's BSIM-CMG netlist, and a few capacitances, taken from triangle ramps, constant but for an output that gates another stage of the cell (FAx1's CON), whose total is a table over voltage. The model is integrated in Tcl against an input waveform and a load, and the NLDM Liberty that OpenSTA and Yosys read is written from those integrations. The method and its limits are described in the reference manual, `doc/manual.rst`.

## Set-up and use

The machine must have tclsh 8.6, ngspice with the kit's `bsimcmg.osdi`, OpenSTA (`sta`), Yosys and the sign-off command `signoff`, with the ASAP7 kit in `$PDK_ROOT` and the flow platform in `$FLOW_HOME`. Two commands do the rest on a fresh clone:

    make models          # characterize the default cells at tt and write the Liberty
    tclsh tests/all.tcl  # run the tests; the last line is 'N passed, N failed'

`make models` writes `build/liberty/tt/igwave_asap7_tt.lib` for NAND2xp5, AOI22xp5, MAJIxp5, XOR2xp5, FAx1, BUFx8 and INVx1, less what `signoff/pending` lists. `make sample` copies it to the committed sample `liberty/igwave_asap7_tt.lib`. `make check` runs the unseen-point, non-ramp and playback checks on that library (`make playback` the last alone), `make path` the timed path, `make report` writes the cost, grid and stack-node reports, `make faults` measures the planted faults against the last check, and `make reports` runs these and copies the reports into `reports/`. `make histogram` writes the kit histogram from the reference check of the last sign-off run (`make signoff`, see below). `make bench` times the integrator against that of the stack-node landing, whose library it takes from the project's history.

The command line is `bin/igwave-cellmodel`:

| command | what it does |
|---|---|
| `characterize ?CELL ...?` | logic runs, DC sweeps and capacitance ramps in ngspice, a model per arc in `build/models/CORNER/CELL/ARC.csm`, and the cell's NLDM tables |
| `liberty ?CELL ...?` | the library of the corner, less the arcs and cells that `signoff/pending` lists |
| `study ?CELL ...?` | the own checks against direct transistor runs: the unseen-point check (the CSM and the written tables at fixed points between the grid points, `build/reports/tt/unseen_points.txt`) and the non-ramp check (the CSM under exponential, shoulder and RC-filtered inputs and under pi and SPEF loads on every written arc, `build/reports/tt/non_ramp.txt`) and the playback check (each B-source deck in ngspice against the transistor netlist, `build/reports/tt/playback.txt`); fails on a miss by an arc that `signoff/pending` does not list and on a listed arc that passes |
| `playback ?CELL ...?` | a B-source deck of every written arc that `signoff/pending` does not list as a non-ramp or RC-load miss, `build/playback/tt/CELL/ARC.sp`: one subcircuit with the cell's pins as ports, a B-source per current table, plain capacitors, and a correction source where the two readings of a coupling differ |
| `predict CELL ARC` | delay and slew of one characterized arc under the input of `-input` and the load of `-load`, for both pin edges or the one `-edge` names; with an RC-filtered input also the delay from the ideal source and the pin's slew; `-wave FILE` writes the output waveform as time and volts |
| `report ?CELL ...?` | `build/reports/tt/simulation_cost.txt` (the model's CPU seconds per cell in DC runs, ramps and table integrations against brute force on the written grid, measured on one arc of each cell run in full, and the wall time of the last `characterize`, split into ngspice runs and table integrations), `build/reports/tt/grid_refinement.txt` and `build/reports/tt/stack_nodes.txt` (the charge rule of node x on every single-stage arc, the stack nets against their DC levels in transistor runs at the points where the single-stage model missed, and the forced-waveform diagnosis of each arc that missed the unseen-point check) |
| `path` | the timed path: the six-stage chain of `sta/chain.v` (NAND2xp5, AOI22xp5, XOR2xp5, MAJIxp5, FAx1 A to CON, BUFx8) with its two RC nets in a SPEF written from the flow platform's layer RC, timed in OpenSTA by `sta/chain.tcl` on the written library and run in ngspice from its `write_path_spice` decks, at 20 and 80 ps for a rising and a falling input; each deck's side sources, net capacitances and stage slews checked against the session, the decks run again with the RC nets lumped, the other delay calculators and the path with every edge enabled reported, and the SDF read back; `build/reports/tt/timed_path.txt`; fails where the arrival at `out` misses ngspice's delay by more than 10% of it, on any OpenSTA warning or error, and on a deck that ngspice rejects |
| `faults` | applies the patch of each `[[fault]]` entry of `signoff/cellmodel.toml` to a copy of the project in `build/faults/NAME`, characterizes its cell there and writes `build/reports/tt/faults.txt`, the shift of every prediction at the points of the last `study` |
| `bench` | `build/reports/tt/bench.txt`: CPU milliseconds a point of the integrator on four fixed arcs over their written grids, against the integrator of the stack-node landing on the same models, with the speed-up and the largest differences of delay and slew; a benchmark, run by `make bench`, not by CI |
| `histogram` | `build/reports/tt/kit_histogram.txt` from `models/reference.tt.csv` of a sign-off run: per arc class the entry count, the median signed and absolute percent error against the kit's tables, a text histogram and the worst entry |
| `pending` | prints `signoff/pending`, and fails where a row stands in for a built accuracy gate |

| option | default | meaning |
|---|---|---|
| `-kit NAME` | asap7 | process kit |
| `-corner NAME` | tt | corner |
| `-jobs N` | processor count | ngspice runs at once |
| `-build DIR` | build | build folder |
| `-pending FILE` | signoff/pending | list of what is not met |
| `-signoff DIR` | build/signoff/cellmodel | sign-off run that `histogram` reads |
| `-check NAME` | all | `study`: `unseen`, `non_ramp`, `playback` or `all` |
| `-input SPEC` | | `predict`: `ramp:SLEW`, `exponential:SLEW`, `shoulder:SLEW:HOLD` (ps), `rc:SLEW:R1:C1:R2` (ps, ohm, fF, ohm) or `pwl:FILE` (seconds and volts a line) |
| `-load SPEC` | | `predict`: `c:FF`, `pi:NEAR:OHMS:FAR` (fF, ohm, fF), `ladder:COUNT:OHMS:FF` or `spef:FILE` with an optional `:NET`, its receivers at the pin capacitances of the library that `-output` names |
| `-others LIST` | the load's total | `predict`: `PORT=FF,...`, capacitors on the cell's other outputs |
| `-edge EDGE` | both | `predict`: the pin edge, `rise` or `fall` |
| `-wave FILE` | | `predict`: the output waveform of `-edge` |
| `-help` | | usage |

A progress line goes to standard error. Any failure ends the command with a one-line reason and a non-zero exit.

## Sign-off

The project needs the sign-off command `signoff`, a tool of the machine. `signoff run signoff/cellmodel.toml` reads the written library in OpenSTA and Yosys, simulates the cells again in ngspice and compares delays, slews, capacitances and the kit's tables. It also plants the two faults of its `[[fault]]` entries, each a patch of `tests/faults` applied to a copy, and expects each to be caught. Only a run whose last line begins with `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

`signoff/pending` is the list of everything not met or not built yet, a row each, with its reason. The Liberty writer reads it: an arc listed as `arc:CELL/ARC/CORNER` is left out of the library, and a cell listed as `cellmodel:liberty:CELL/CORNER/present` is left out whole. Rows keyed `non_ramp:CELL/ARC/CORNER` and `rc_load:CELL/ARC/CORNER` are misses of the model in the non-ramp check, read by that check and the deck writer, which leaves those arcs out of playback, and rows keyed `playback:CELL/ARC/CORNER` are misses of the playback check; none of them leaves an arc out of the library. `signoff/cellmodel.limits.toml` is a locked copy of the specification's limits and is never edited here.

## Continuous integration

`.ci/run` installs what it uses, runs the tests, builds the models afresh, runs `signoff run signoff/cellmodel.toml` whole, writes the kit histogram from that sign-off run, runs the unseen-point, non-ramp and playback checks, the timed path and the reports, prints the eight reports of that run, adds its own wall time from the tests to the last report to `simulation_cost.txt`, and prints `signoff/pending`. It fails when the tests fail, when the verdict is neither `SIGNOFF PASS` nor `SIGNOFF OPEN`, when the unseen-point, non-ramp, playback or timed-path check fails, when a report is not written, or when a row of the list stands in for a built accuracy gate.
