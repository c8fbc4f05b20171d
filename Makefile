CORNER ?= tt
JOBS ?= 0
CELLS ?= NAND2xp5_ASAP7_75t_R AOI22xp5_ASAP7_75t_L
LIBERTY = build/liberty/$(CORNER)/igwave_asap7_$(CORNER).lib

.PHONY: models characterize liberty sample test signoff clean

models: liberty

characterize:
	bin/igwave-cellmodel characterize -corner $(CORNER) -jobs $(JOBS) $(CELLS)

liberty: characterize
	bin/igwave-cellmodel liberty -corner $(CORNER) $(CELLS)

sample: liberty
	cp $(LIBERTY) liberty/igwave_asap7_$(CORNER).lib

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/cellmodel.toml

clean:
	rm -rf build
