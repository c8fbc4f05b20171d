CORNER ?= tt
JOBS ?= 0
CELLS ?= NAND2xp5_ASAP7_75t_R AOI22xp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_SL FAx1_ASAP7_75t_L BUFx8_ASAP7_75t_SL INVx1_ASAP7_75t_R
LIBERTY = build/liberty/$(CORNER)/igwave_asap7_$(CORNER).lib
REPORTS = build/reports/$(CORNER)

.PHONY: models characterize liberty sample check playback path report faults reports histogram bench test signoff clean

models: liberty

characterize:
	bin/igwave-cellmodel characterize -corner $(CORNER) -jobs $(JOBS) $(CELLS)

liberty: characterize
	bin/igwave-cellmodel liberty -corner $(CORNER) $(CELLS)

sample: liberty
	cp $(LIBERTY) liberty/igwave_asap7_$(CORNER).lib

check:
	bin/igwave-cellmodel study -corner $(CORNER) -jobs $(JOBS) $(CELLS)

playback:
	bin/igwave-cellmodel study -check playback -corner $(CORNER) -jobs $(JOBS) $(CELLS)

path:
	bin/igwave-cellmodel path -corner $(CORNER) -jobs $(JOBS)

report:
	bin/igwave-cellmodel report -corner $(CORNER) -jobs $(JOBS) $(CELLS)

faults:
	bin/igwave-cellmodel faults -corner $(CORNER) -jobs $(JOBS)

reports: check path report faults
	cp $(REPORTS)/unseen_points.txt $(REPORTS)/non_ramp.txt $(REPORTS)/playback.txt $(REPORTS)/timed_path.txt \
		$(REPORTS)/simulation_cost.txt $(REPORTS)/grid_refinement.txt $(REPORTS)/stack_nodes.txt $(REPORTS)/faults.txt reports/

histogram:
	bin/igwave-cellmodel histogram -corner $(CORNER)

bench:
	bin/igwave-cellmodel bench -corner $(CORNER) -jobs $(JOBS)

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/cellmodel.toml

clean:
	rm -rf build
