# Carvolt

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
CLOCK ?= power
RELEASE ?= fall
# Keep the simulation settings out of the tools' environment, where TEMP names a temporary folder
unexport CORNER VDD TEMP CLOCK RELEASE

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := carray holdcal hvswitch dacdrv preamp latch

.PHONY: all sim test layout wells pictures model records plots flow clean

all: rtl

include rtl/rtl.mk

# Whole converter at one corner
sim: rtl
	tclsh scripts/sim.tcl $(CORNER) $(VDD) $(TEMP) $(CLOCK) $(RELEASE)

# Drawn cells, each with DRC, well nets, LVS and extraction, Magic's own output in build/layout/CELL.log
# Magic exits with 0 when a script stops on an error, so the closing line must be there too.
# The switch's well junctions are then written from its drawn wells and must equal the committed file.
layout:
	@mkdir -p build/layout
	@failed=0; \
	for cell in $(LAYOUT_CELLS); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		status=$$?; \
		grep '^layout:' build/layout/$$cell.log; \
		if [ $$status -ne 0 ] || ! grep -qx "layout: $$cell passed" build/layout/$$cell.log; then \
			echo "make layout: $$cell failed, see build/layout/$$cell.log" >&2; failed=$$((failed + 1)); \
		fi; \
	done; \
	if ! tclsh scripts/wells.tcl hvswitch_wells "VIN BP VSS" build/layout/hvswitch_wells.txt build/layout/hvswitch_wells.sp; then \
		failed=$$((failed + 1)); \
	elif ! cmp -s build/layout/hvswitch_wells.sp circuits/hvswitch_wells.sp; then \
		echo "make layout: circuits/hvswitch_wells.sp differs from the drawn wells, see make wells" >&2; failed=$$((failed + 1)); \
	fi; \
	echo "layout: $(words $(LAYOUT_CELLS)) cells, $$failed failed"; \
	[ $$failed -eq 0 ]

# Switch well junctions from the drawn wells, committed as circuits/hvswitch_wells.sp
wells:
	-@$(MAKE) -s layout > /dev/null
	tclsh scripts/wells.tcl hvswitch_wells "VIN BP VSS" build/layout/hvswitch_wells.txt circuits/hvswitch_wells.sp

# Pictures of the drawn cells for the notes, committed as doc/*.png
pictures: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/carray.gds -rd png=doc/carray.png -rd width=900 -rd height=660
	klayout -zz -r layout/picture.py -rd gds=build/layout/holdcal.gds -rd png=doc/holdcal.png -rd width=500 -rd height=400
	klayout -zz -r layout/picture.py -rd gds=build/layout/hvswitch.gds -rd png=doc/hvswitch.png -rd width=1000 -rd height=440
	klayout -zz -r layout/picture.py -rd gds=build/layout/preamp.gds -rd png=doc/preamp.png -rd width=600 -rd height=1000
	klayout -zz -r layout/picture.py -rd gds=build/layout/latch.gds -rd png=doc/latch.png -rd width=640 -rd height=960
	klayout -zz -r layout/picture.py -rd gds=build/layout/dacdrv.gds -rd png=doc/dacdrv.png -rd width=1000 -rd height=500

# Sign-off, pending list and the project's own tests
test: rtl layout
	@passed=0; failed=0; \
	for config in $(CONFIGS); do \
		echo "test: signoff run $$config"; \
		if signoff run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "test: open items in signoff/pending"; \
	cat signoff/pending; \
	tclsh tests/run.tcl $$passed $$failed

# Frontend bench stimulus, checked against its generator by the script tests
benches/frontend_codes.inc: scripts/frontend_codes.tcl
	tclsh scripts/frontend_codes.tcl $@

# Model parameters from the block benches at one corner, and the model's SNDR
model: rtl layout
	signoff sim signoff/carvolt.toml model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	@echo "make model: parameters in build/model/$(CORNER)/spec/model/$(CORNER)/parameters.txt"

# Long model records at every corner, committed as tables in doc/records
records: rtl layout
	tclsh model/records.tcl tt ss ff

# Datasheet plots from the records, committed as doc/*.png (needs gnuplot)
plots:
	tclsh scripts/plots.tcl

# Controller through the stock OpenROAD flow, with timing at both corners and its power
flow:
	tclsh scripts/flow.tcl build/flow

clean:
	rm -rf build
