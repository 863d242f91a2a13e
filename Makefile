# the drawn core: one Magic script a block, each run in a folder of its own
DRAWN := tispor_vref tispor_sense tispor_comp tispor_bias
CONFIG := signoff/tispor.toml
# the drawn blocks' own configurations run first, the whole macro last
CONFIGS := $(DRAWN:%=signoff/%.toml) $(CONFIG)
RUN := build/signoff/tispor.sim.powerup/spec/powerup/tt/run.log

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all powerup test calc calc-test tolerance layout plots clean

all: powerup

powerup: layout
	signoff sim $(CONFIG) powerup --corner tt
	@grep '^event' $(RUN)

# every configuration runs, and the target fails if any of them neither passes nor stays open
test: calc-test layout
	@mkdir -p build/test; failed=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/test/$$name.log 2>&1; \
	  cat build/test/$$name.log; \
	  case "$$(tail -n 1 build/test/$$name.log)" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) failed="$$failed $$name" ;; \
	  esac; \
	done; \
	if [ -n "$$failed" ]; then echo "not passed:$$failed" >&2; exit 1; fi

# every bench at tt with the configured options and again with reltol=1e-4 and a quarter of each maximum step
tolerance: layout
	@benches="$$(tclsh scripts/tolerance.tcl prepare)" && \
	for bench in $$benches; do \
	  echo "$(CONFIG) $$bench default"; \
	  echo "build/tolerance/tispor_tight.toml $$bench tight"; \
	done | xargs -P 4 -L 1 sh -c 'signoff sim $$0 $$1 --corner tt --samples 0 > build/tolerance/$$1.$$2.log 2>&1' && \
	tclsh scripts/tolerance.tcl report $$benches | tee build/tolerance/report.txt

# hand-calculation sheet against the operating point after a power-up at tt
calc:
	tclsh calc/fit.tcl
	tclsh calc/run.tcl
	tclsh calc/tispor_calc.tcl build/calc/tispor.op build/calc/constants.txt > build/calc/sheet.txt
	@cat build/calc/sheet.txt

calc-test:
	tclsh calc/tests/all.tcl

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/common.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null
	@grep '^magic drc' build/layout/$*/magic.log
	@test -s build/layout/$*/$*.gds || { echo "no GDS from layout/$*.tcl, see build/layout/$*/magic.log" >&2; exit 1; }
	cp build/layout/$*/$*.gds $@

plots: layout
	$(PYTHON_EXE) scripts/layout_png.py $(DRAWN:%=build/gds/%.gds) doc/plots

clean:
	rm -rf build
