CONFIG := signoff/tispor.toml
RUN := build/signoff/tispor.sim.powerup/spec/powerup/tt/run.log

.PHONY: all powerup test tolerance clean

all: powerup

powerup:
	signoff sim $(CONFIG) powerup --corner tt
	@grep '^event' $(RUN)

test:
	signoff run $(CONFIG)

# every bench at tt with the configured options and again with reltol=1e-4 and a quarter of each maximum step
tolerance:
	@benches="$$(tclsh scripts/tolerance.tcl prepare)" && \
	for bench in $$benches; do \
	  echo "$(CONFIG) $$bench default"; \
	  echo "build/tolerance/tispor_tight.toml $$bench tight"; \
	done | xargs -P 4 -L 1 sh -c 'signoff sim $$0 $$1 --corner tt --samples 0 > build/tolerance/$$1.$$2.log 2>&1' && \
	tclsh scripts/tolerance.tcl report $$benches | tee build/tolerance/report.txt

clean:
	rm -rf build
