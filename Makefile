# Parvane ADC driver

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/parvane.toml
CORNER ?= tt

.PHONY: all levels layout layout-plot model setup run test measure-test signoff sim crossings linearity startup-plot wake-plot plots clean

# Generated files are committed. "all" writes fresh copies under build/,
# which the sign-off run compares with them; "levels" renews the committed one.
all: build/generated/function_levels.spice layout model

build/generated/function_levels.spice: benches/function_levels.tcl
	tclsh $< $@

levels:
	tclsh benches/function_levels.tcl

# drawn leaves, from the kit's device generators in batch Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES := ota bias divider mode

layout: $(LEAVES:%=build/gds/parvane_%.gds) build/gds/parvane.gds

# Magic exits 0 when a script stops on an error, so the old GDS goes first
# and the test below catches a script that never reached its write.
build/gds/parvane_%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout/$* build/gds
	rm -f $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null
	test -s $@

# the macro from the leaves' GDS, with its LEF abstract
build/gds/parvane.gds: layout/parvane.tcl layout/draw.tcl $(LEAVES:%=build/gds/parvane_%.gds)
	mkdir -p build/layout/parvane build/gds build/lef
	rm -f $@ build/lef/parvane.lef
	cd build/layout/parvane && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/parvane.tcl </dev/null
	test -s $@ && test -s build/lef/parvane.lef

# amplifier model for the model bench
model: build/model/parvane_amp.osdi

build/model/parvane_amp.osdi: model/parvane_amp.va
	mkdir -p build/model
	openvaf $< -o $@

# pictures of the drawn core and of the macro for the layout notes
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/parvane_ota.gds doc/layout.png 900
	$(PYTHON_EXE) layout/plot.py build/gds/parvane.gds doc/macro.png 900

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

# Short benches at the crossings, outside CI, two simulations at a time: the
# extracted core in one configuration, and the operating-point rows, which
# read devices by name, on the schematic in another. The tables are written
# even when a row misses, and make then fails.
CROSSINGS := build/signoff/crossings

crossings:
	mkdir -p $(CROSSINGS)
	$(SIGNOFF) run sweeps/crossings.toml -j 2; status=$$?; \
	$(SIGNOFF) run sweeps/crossings_headroom.toml -j 2 || status=1; \
	{ tclsh sweeps/crossings_table.tcl build/signoff/crossings/spec/values.csv sweeps/crossings.limits.toml && echo && \
	  tclsh sweeps/crossings_table.tcl build/signoff/crossings_headroom/spec/values.csv sweeps/crossings_headroom.limits.toml; } \
		> $(CROSSINGS)/table.rst && cat $(CROSSINGS)/table.rst && exit $$status

# Linearity through the ADC's sampling, outside CI: full mode at three
# frequencies and LP mode at 78.9 kHz at every corner, then full mode at
# 394.5 kHz at the crossings. A full-mode run takes three to four minutes and
# an LP run, five times as long a record, about five times that.
LINEARITY := build/signoff/linearity
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSING_CORNERS := fn_sp_cold_1v62,fn_sp_cold_1v98,fn_sp_hot_1v62,fn_sp_hot_1v98,sn_fp_cold_1v62,sn_fp_cold_1v98,sn_fp_hot_1v62,sn_fp_hot_1v98,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high

linearity: all
	$(SIGNOFF) sim $(CONFIG) linearity --corner $(CORNERS) --at lp=0 --at fin_k=13,51,101 \
		-j 4 --out $(LINEARITY)
	$(SIGNOFF) sim $(CONFIG) linearity --corner $(CORNERS) --at lp=1 --at fin_k=101 \
		-j 4 --out $(LINEARITY)_lp
	$(SIGNOFF) sim sweeps/crossings.toml linearity --corner $(CROSSING_CORNERS) --at lp=0 --at fin_k=101 \
		-j 4 --out $(LINEARITY)_crossings
	tclsh doc/sndr_plot.tcl $(LINEARITY)/spec/linearity doc/sndr_full.png

# start-up waveforms at ss_cold for the failure notes
STARTUP := build/signoff/parvane.sim.startup/spec/startup

startup-plot:
	$(SIGNOFF) sim $(CONFIG) startup --corner ss_cold
	tclsh doc/waveform_plot.tcl startup doc/startup_ss_cold.png \
		$(STARTUP)/ss_cold_lp_0/startup.dat $(STARTUP)/ss_cold_lp_1/startup.dat

# wake-up waveforms at ss_cold for the datasheet
WAKE := build/signoff/parvane.sim.wake/spec/wake

wake-plot:
	$(SIGNOFF) sim $(CONFIG) wake --corner ss_cold
	tclsh doc/waveform_plot.tcl wake doc/wake_ss_cold.png \
		$(WAKE)/ss_cold_lp_0/wake.dat $(WAKE)/ss_cold_lp_1/wake.dat

# Datasheet curves at tt in both modes, from one run of their benches with
# nominal devices. The gain_sigma row would otherwise add 30 mismatch runs of
# closed_loop to each mode, which curves.tcl cannot tell from the nominal one.
CURVES := build/signoff/parvane.curves

plots: all
	$(SIGNOFF) sim $(CONFIG) loop closed_loop settle noise_density psrr --corner tt --at lp=0,1 --samples 0 -j 2 --out $(CURVES)
	tclsh doc/curves.tcl $(CURVES)/spec tt doc

clean:
	rm -rf build spec
