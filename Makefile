# the drawn core: one Magic script a block, each run in a folder of its own
DRAWN := tispor_vref tispor_sense tispor_comp tispor_bias
CONFIG := signoff/tispor.toml
# the drawn blocks' own configurations run first, the whole macro last
CONFIGS := $(DRAWN:%=signoff/%.toml) $(CONFIG)
RUN := build/signoff/tispor.sim.powerup/spec/powerup/tt/run.log

# Icarus model bench, parameters as -P options (MODEL_FLAGS='-Ptb_tispor.VREF_V=0.5')
IVERILOG := iverilog -g2012 -Wall -Imodel
MODEL_FLAGS :=

# ngspice runs at once in the latch charge decks
LATCH_JOBS := 8

# the model bench runs without the kit
ifneq ($(filter-out model-test calc-test edges-test clean,$(or $(MAKECMDGOALS),all)),)
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
endif
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all powerup test model-test calc calc-test edges-test tolerance layout plots clean

all: powerup

powerup: layout
	signoff sim $(CONFIG) powerup --corner tt
	@grep '^event' $(RUN)

# tests of the model bench's fit script, then the Icarus bench, which must pass and must fail on
# every planted fault in model/faults
model-test:
	@command -v iverilog >/dev/null && command -v vvp >/dev/null && command -v patch >/dev/null \
	  || { echo "model-test needs iverilog, vvp and patch on the PATH" >&2; exit 1; }
	@rm -rf build/model && mkdir -p build/model/faults
	tclsh scripts/tests/model_fit.test
	$(IVERILOG) $(MODEL_FLAGS) -o build/model/tb_tispor.vvp model/tispor.sv model/tb_tispor.sv
	@vvp -n build/model/tb_tispor.vvp > build/model/tb_tispor.log 2>&1; status=$$?; \
	cat build/model/tb_tispor.log; \
	if [ $$status -ne 0 ] || ! grep -q '^tb_tispor PASS' build/model/tb_tispor.log; then \
	  echo "model bench did not pass, see build/model/tb_tispor.log" >&2; exit 1; \
	fi
	@patches=$$(ls model/faults/*.patch 2>/dev/null); \
	[ -n "$$patches" ] || { echo "no planted faults in model/faults" >&2; exit 1; }; \
	for patch in $$patches; do \
	  name=$$(basename $$patch .patch); copy=build/model/faults/$$name; \
	  mkdir -p $$copy/model && cp model/tispor.sv $$copy/model/ && \
	  patch -s -p1 -F0 --no-backup-if-mismatch -d $$copy < $$patch \
	    || { echo "fault $$name: patch does not apply" >&2; exit 1; }; \
	  $(IVERILOG) $(MODEL_FLAGS) -o $$copy/tb_tispor.vvp $$copy/model/tispor.sv model/tb_tispor.sv \
	    > $$copy/compile.log 2>&1 || { cat $$copy/compile.log; echo "fault $$name: does not compile" >&2; exit 1; }; \
	  vvp -n $$copy/tb_tispor.vvp > $$copy/tb_tispor.log 2>&1; status=$$?; \
	  summary=$$(grep '^tb_tispor FAIL:' $$copy/tb_tispor.log); \
	  if [ $$status -eq 0 ] || [ -z "$$summary" ]; then \
	    echo "fault $$name: the bench did not report it, see $$copy/tb_tispor.log" >&2; exit 1; \
	  fi; \
	  echo "fault $$name caught: $$summary"; \
	done

# every configuration runs, and the target fails if any of them neither passes nor stays open
test: model-test calc-test latch-charge edges-test layout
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

edges-test:
	tclsh tests/scripts/edges.test

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/common.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 < /dev/null
	@grep '^magic drc' build/layout/$*/magic.log
	@test -s build/layout/$*/$*.gds || { echo "no GDS from layout/$*.tcl, see build/layout/$*/magic.log" >&2; exit 1; }
	cp build/layout/$*/$*.gds $@

plots: layout
	$(PYTHON_EXE) scripts/layout_png.py $(DRAWN:%=build/gds/%.gds) doc/plots

clean:
	rm -rf build

# datasheet plots at tt with the core extracted, the thresholds from the values.csv of a signoff run
VALUES := build/signoff/tispor/spec/values.csv

.PHONY: datasheet-plots
datasheet-plots: layout
	signoff sim $(CONFIG) powerup --corner tt --samples 0
	signoff sim $(CONFIG) wake --corner tt --samples 0
	signoff sim $(CONFIG) ramp --corner tt --samples 0 --at tramp=10u
	tclsh scripts/datasheet_plots.tcl $(VALUES) doc/plots

# records: the model at every corner, fitted by the model bench, and the transistors at tt
RECORD_CORNERS := tt ss_cold ff_hot ss_cross ff_cross

.PHONY: records records-fit records-model records-macro records-reference

records: records-model records-macro records-reference
	@tclsh scripts/records.tcl compare > build/records/compare.txt; status=$$?; cat build/records/compare.txt; exit $$status

# one corner at a time, because every run of the model bench shares one folder
# A non-zero exit can come from the model_agreement row alone, so it is printed and the
# parameters are judged from command.log, which records.tcl requires complete.
records-fit: layout
	@for corner in $(RECORD_CORNERS); do \
	  rm -rf build/records/model/$$corner build/signoff/tispor.sim.model/spec/model/$$corner; \
	  mkdir -p build/records/model/$$corner; \
	  echo "signoff sim $(CONFIG) model --corner $$corner"; \
	  signoff sim $(CONFIG) model --corner $$corner > build/records/model/$$corner/sim.log 2>&1; \
	  status=$$?; \
	  if [ $$status -ne 0 ]; then cat build/records/model/$$corner/sim.log; echo "signoff sim exited $$status at $$corner"; fi; \
	  for file in command.log header.spice; do \
	    cp build/signoff/tispor.sim.model/spec/model/$$corner/$$file build/records/model/$$corner/ \
	      || { echo "no $$file from the model bench at $$corner" >&2; exit 1; }; \
	  done; \
	done

records-model: records-fit
	@tclsh scripts/records.tcl model $(RECORD_CORNERS) > build/records/model.txt; status=$$?; cat build/records/model.txt; exit $$status

records-macro:
	@mkdir -p build/records/macro
	ngspice -b records/ramp_droop.sp > build/records/macro/ramp_droop.log 2>&1 \
	  || { tail -n 20 build/records/macro/ramp_droop.log; exit 1; }
	@tclsh scripts/records.tcl macro > build/records/macro.txt; status=$$?; cat build/records/macro.txt; exit $$status

records-reference:
	@mkdir -p build/records/reference
	@tclsh scripts/records.tcl reference > build/records/reference.txt; status=$$?; cat build/records/reference.txt; exit $$status

# 10 fC in 1 ns into every latch node with the enables closed, at every corner, under
# ngspice's defaults and the project's options, with 2 us and 10 us maximum steps
.PHONY: latch-charge
latch-charge:
	tclsh tests/scripts/latch_charge.test
	tclsh scripts/latch_charge.tcl -jobs $(LATCH_JOBS)

# 30 ms rises from 0 V on the ramp bench at the five corners, two runs at a time, outside CI
# signoff's exit status is printed and not judged, because the rows of the ramp bench may fail on
# a rise this slow; every corner must still leave its rise table.
RISE30_CORNERS := tt ss_cold ff_hot ss_cross ff_cross

.PHONY: rise30
rise30: layout
	@rm -rf build/rise30 && mkdir -p build/rise30
	@printf '%s\n' $(RISE30_CORNERS) | xargs -P 2 -I{} sh -c \
	  'signoff sim $(CONFIG) ramp --corner {} --at t1=30m --at tramp=10u -j 1 --out build/rise30/{} \
	     > build/rise30/{}.log 2>&1; \
	   echo "signoff sim ramp --corner {} --at t1=30m exited $$?"'
	@{ echo "| corner | nRST rises | nRST falls | BOD rises | BOD falls | nRST or BOD while READY is low (% of VDD) |"; \
	  echo "|---|---|---|---|---|---|"; \
	  for corner in $(RISE30_CORNERS); do \
	    table=$$(ls build/rise30/$$corner/spec/ramp/*/rise.txt 2>/dev/null | head -n 1); \
	    tclsh scripts/edges.tcl -row $$corner "$$table" || exit 1; \
	  done; } > build/rise30/edges.md; status=$$?; cat build/rise30/edges.md; \
	for corner in $(RISE30_CORNERS); do \
	  grep -h 'Total analysis time' build/rise30/$$corner/spec/ramp/*/run.log | sed "s/^/$$corner: /"; \
	done; exit $$status
