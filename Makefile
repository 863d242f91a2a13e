CONFIG := signoff/tispor.toml
RUN := build/signoff/tispor.sim.powerup/spec/powerup/tt/run.log

.PHONY: all powerup test corners clean

all: powerup

powerup:
	signoff sim $(CONFIG) powerup --corner tt
	@grep '^event' $(RUN)

test:
	signoff run $(CONFIG)

clean:
	rm -rf build
