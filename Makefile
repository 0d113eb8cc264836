# Parvane ADC driver

SIGNOFF ?= signoff
CONFIG := signoff/parvane.toml
CORNER ?= tt

.PHONY: all setup run test measure-test signoff sim clean

all: benches/function_levels.spice

benches/function_levels.spice: benches/function_levels.tcl
	tclsh $<

# tools and kit
setup:
	bash .ci/setup

# main job: the whole circuit sampling into the ADC at one corner, both modes
run: all
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

test: all
	tclsh tests/run.tcl

measure-test:
	tclsh tests/all.tcl

signoff: all
	$(SIGNOFF) run $(CONFIG)

# one bench at one corner, for example: make sim BENCH=loop CORNER=ss_hot
sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
