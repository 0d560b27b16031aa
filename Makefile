# Drytick: build, simulate and sign off.
#   make build            the calibration logic as a d_cosim library (ngspice vlnggen, Verilator)
#   make sim CORNER=typ   the whole macro from supply ramp to calibrated clock at one corner
#   make sim CORNER=all   every corner, then the fixed-seed mismatch run
#   make sim-randinit     the whole macro once more with the logic's flops at seeded random values
#   make layout           the bias core's leaves, the ring and the buffer drawn (layout/dt_bias.py,
#                         layout/dt_osc.py), drc, lvs, pex, the macro's top level (make layout-top),
#                         then startup at typ on the extracted core
#   make layout-top       the five leaves in one outline (layout/dt_top.py) with Magic's LEF abstract,
#                         the top cell's drc, lvs, pex and lef, and each inter-leaf net's wiring
#   make layout-png       the pictures of the drawn bias core, ring and whole macro in doc/
#   make test             build, pytest, then `signoff run` on each configuration in signoff/
#   make crossings        each block's shortest bench once at the crossings (not run by CI)
#   make flow             the calibration and converter logic through the stock OpenROAD flow, routed and timed
#   make yield            calibrated error over 1,000 mismatch draws a corner and energy per wake-up
#   make plots            the datasheet's curves in doc/, from make model's runs and startup at typ
#   make mc               trim_mc's ten mismatch samples at slow and fast, recorded in doc/mc.md
#   make mc-drift         each trim_mc sample's held-code drift at -10 and 80 C, doc/mc_drift.md
#   make unit-sigma       the trim unit's current mismatch, 1,000 units at each process and temperature end
#   make tempco-codes     held-code drift at codes 10, 30 and 50 at five temperatures, doc/tempco_codes.md
#   make model            the model's parameters at every corner, from its bench's block simulations
SHELL := /bin/bash
PY ?= python3
CORNER ?= typ
BUILD := build
SO := $(BUILD)/rtl/dt_cal_cosim.so
SO_RAND := $(BUILD)/rtl/dt_cal_cosim_rand.so
CONFIGS := $(wildcard signoff/*.toml)
# the top level has no row of its own, so its drawn checks run in make layout-top, outside CI
TOP_CONFIG := layout/drytick_top.toml
TOP_CHECKS := drc,lvs,pex,lef
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

PYTHON_EXE ?= python3

.PHONY: build sim sim-randinit test pytest signoff clean layout layout-gds layout-extract layout-top layout-top-gds layout-top-deck layout-png crossings flow model yield plots mc mc-drift tempco-codes unit-sigma

build: $(SO) $(SO_RAND)

$(SO): rtl/dt_cal_cosim.v rtl/dt_cal.sv
	mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen ../../rtl/dt_cal_cosim.v ../../rtl/dt_cal.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@

$(SO_RAND): tb/dt_cal_cosim_rand.v rtl/dt_cal.sv
	mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen ../../tb/dt_cal_cosim_rand.v ../../rtl/dt_cal.sv > vlnggen_rand.log 2>&1 \
	  || { cat vlnggen_rand.log; exit 1; }
	test -f $@

ifeq ($(CORNER),all)
sim: build
	signoff sim signoff/drytick.toml startup --corner typ,slow,fast
	signoff sim signoff/drytick.toml trim_mc --corner typ --samples 10
else
sim: build
	signoff sim signoff/drytick.toml startup --corner $(CORNER)
endif

# Review finding R4: the whole macro once more, the logic's flops started at seeded random values
# (tb/dt_cal_cosim_rand.v). It reruns the deck that `make sim CORNER=typ` left, with the random
# wrapper's library in place of the product's, and measures it with the same post-processing.
RAND_SRC := $(BUILD)/signoff/drytick.sim.startup/spec/startup/typ
RAND_DIR := $(BUILD)/randinit
sim-randinit: build
	@test -f $(RAND_SRC)/run.sp || { echo "sim-randinit: run 'make sim CORNER=typ' first"; exit 1; }
	rm -rf $(RAND_DIR) && mkdir -p $(RAND_DIR)
	cp $(RAND_SRC)/cells.spice $(RAND_DIR)/
	cp tb/spiceinit $(RAND_DIR)/.spiceinit
	sed 's#/dt_cal_cosim.so#/dt_cal_cosim_rand.so#' $(RAND_SRC)/run.sp > $(RAND_DIR)/run.sp
	grep -q dt_cal_cosim_rand.so $(RAND_DIR)/run.sp
	cd $(RAND_DIR) && ngspice -b run.sp > run.log 2>&1
	grep "flops started at seeded random values" $(RAND_DIR)/run.log
	SIGNOFF_DIR=$(RAND_DIR) SIGNOFF_VDD=1.2 $(PY) -m drytick.post startup | tee $(RAND_DIR)/figures.txt

layout-gds:
	$(PYTHON_EXE) layout/dt_bias.py
	$(PYTHON_EXE) layout/dt_osc.py

# Magic's netlists with each array's parallel units merged: the benches simulate these
# The ring and the buffer have no unit arrays and no resistor bodies, so theirs are Magic's own.
LEAVES := dt_ptat dt_vthref dt_trim
OSC_LEAVES := dt_ring dt_buf
layout-extract: layout-gds
	signoff extract -D merged= signoff/dt_bias.toml $(LEAVES)
	mkdir -p $(BUILD)/extracted/merged
	for c in $(LEAVES); do \
	  $(PY) layout/merge_parallel.py $(BUILD)/extracted/$$c.spice $(BUILD)/extracted/merged/$$c.spice || exit 1; \
	done
	signoff extract signoff/dt_osc.toml $(OSC_LEAVES)

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout-top-gds: layout-gds
	$(PYTHON_EXE) layout/dt_top.py
	mkdir -p $(BUILD)/lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/top_lef.tcl > $(BUILD)/lef/drytick.log 2>&1 \
	  || { cat $(BUILD)/lef/drytick.log; exit 1; }

# the wiring that the top level adds to each inter-leaf net: the top cell's extraction less the
# leaves' own (the figures behind the wire capacitors in cells/dt_bias.spice and cells/dt_analog.spice)
layout-top: layout-top-gds layout-extract
	signoff run $(TOP_CONFIG) --only $(TOP_CHECKS)
	signoff extract $(TOP_CONFIG) drytick
	$(PY) layout/top_wiring.py
	$(PY) layout/merge_parallel.py $(BUILD)/extracted/drytick.spice $(BUILD)/extracted/merged/drytick.spice

# the start-up deck with the flat macro in place of dt_analog and its two levels
layout-top-deck:
	mkdir -p $(BUILD)/decks
	sed -e '1s/.*/Drytick startup on the whole macro as drawn, extracted flat (written from benches\/startup.sp)/' \
	  -e '/^\.include cells\/dt_bias\.spice$$/d' -e '/^\.include cells\/dt_analog\.spice$$/d' \
	  -e 's/^\(Xa vdd 0 pd_a d0 d1 d2 d3 d4 d5 clk\) dt_analog$$/\1 drytick/' \
	  benches/startup.sp > $(BUILD)/decks/startup_top.sp
	grep -q '^Xa .* drytick$$' $(BUILD)/decks/startup_top.sp

layout: layout-extract layout-top layout-top-deck
	signoff run signoff/dt_bias.toml --only drc,lvs,pex
	signoff run signoff/dt_osc.toml --only drc,lvs,pex
	signoff sim $(TOP_CONFIG) startup_top --corner typ --out $(BUILD)/signoff/drytick_top_startup

layout-png:
	$(PYTHON_EXE) layout/dt_bias.py --png doc/dt_bias_layout.png
	$(PYTHON_EXE) layout/dt_osc.py --png doc/dt_osc_layout.png
	$(PYTHON_EXE) layout/dt_top.py --png doc/drytick_layout.png

pytest:
	$(PY) -m pytest -q tests

yield: layout-extract
	signoff sim signoff/drytick.toml blockmc --corner typ,slow,fast --samples 10 --out $(BUILD)/signoff/yield
	signoff sim signoff/drytick.toml power --corner typ,slow,fast --out $(BUILD)/signoff/yield_power \
	  > $(BUILD)/signoff/yield_power.log
	$(PY) -m drytick.yieldrun report $(BUILD)/signoff/yield $(BUILD)/signoff/yield_power.log doc/yield.md

plots: build layout-extract
	test -f $(BUILD)/signoff/plot_startup/spec/startup/typ/startup.txt || \
	  signoff sim signoff/drytick.toml startup --corner typ --out $(BUILD)/signoff/plot_startup
	$(PY) -m drytick.plots $(BUILD)/signoff/model $(BUILD)/signoff/plot_startup/spec/startup/typ/startup.txt doc

mc: build layout-extract
	signoff sim signoff/drytick.toml trim_mc --corner slow,fast --samples 10 --out $(BUILD)/signoff/mc
	$(PY) -m drytick.record mc $(BUILD)/signoff/mc doc/mc.md

mc-drift: build layout-extract
	signoff sim signoff/drytick.toml tempco --corner typ --samples 10 --out $(BUILD)/signoff/mc_drift
	$(PY) -m drytick.record mc_drift $(BUILD)/signoff/mc_drift doc/mc_drift.md

unit-sigma:
	$(PY) -m drytick.unitsigma

tempco-codes: build layout-extract
	signoff sim signoff/drytick.toml tempco_codes --corner typ --out $(BUILD)/signoff/tempco_codes
	$(PY) -m drytick.record tempco_codes $(BUILD)/signoff/tempco_codes doc/tempco_codes.md

model: layout-extract
	signoff sim signoff/drytick.toml model --corner typ,slow,fast --out $(BUILD)/signoff/model
	$(PY) -m drytick.modelbench gather $(BUILD)/signoff/model/spec/model/typ \
	  $(BUILD)/signoff/model/spec/model/slow $(BUILD)/signoff/model/spec/model/fast

flow:
	bash flow/run.sh
	bash flow/run.sh dt_temp

signoff: layout-extract
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	  echo "== wall and CPU time of every run"; $(PY) -m drytick.benchtime $(BUILD)/signoff; exit $$rc

test: build pytest
	@echo "== signoff/pending"; cat signoff/pending
	$(MAKE) signoff

# two ngspice runs at once at most; a failed bench does not stop the others
CROSSINGS := crossings/drytick_crossings.toml
CROSSING_CORNERS := ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs,ss_bcs_cold,ff_wcs_hot
CROSSING_BENCHES := bias_start loop trim ring power wake core_start
crossings:
	@rc=0; for b in $(CROSSING_BENCHES); do \
	  echo "== $$b"; \
	  signoff sim $(CROSSINGS) $$b --corner $(CROSSING_CORNERS) -j 2 --out $(BUILD)/crossings/$$b || rc=1; \
	done; exit $$rc

clean:
	rm -rf $(BUILD)
