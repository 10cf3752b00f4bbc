PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG = signoff/noovar.toml

.PHONY: all tables test typical signoff fullscale crossings layout reset_level local_loops sine sine_model datasheet release dac_sine vco_sine flop_sampler decimator bit_timing clean

all: tables test

# the three sweeps are independent; make -j3 tables runs them side by side
tables: build/tables/gmid_nmos.txt build/tables/ring_delay.txt build/tables/sampler_delay.txt

build/tables/gmid_nmos.txt: scripts/tables_gmid.py
	$(PYTHON) scripts/tables_gmid.py

build/tables/ring_delay.txt: scripts/tables_ring.py cells/noovar_vco.spice
	$(PYTHON) scripts/tables_ring.py

build/tables/sampler_delay.txt: scripts/tables_sampler.py
	$(PYTHON) scripts/tables_sampler.py

# the ring vco's layout, drawn with the kit's python, which has the klayout module for the pcells
layout:
	$(PYTHON_EXE) layout/noovar_vco.py

test:
	$(PYTHON) -m pytest -q tests

# vint in reset at the three corners and three inputs
reset_level:
	signoff sim $(CONFIG) reset_level --at vin=0.35,0.55,0.85 --at test=0,1 --samples 0 --out build/reset_level

# the v-to-i's booster loops and the integrator's loop in reset at three corners, outside ci (about 15 s a run);
# the record goes to doc/runs/
LOOP_BENCHES = vi_loops ota_reset_loop
LOOP_CORNERS = typical slow_cold fast_hot
local_loops:
	{ echo "Commit $(COMMIT). signoff sim $(CONFIG) BENCH --corner CORNER -j 1 --samples 0 --out build/local_loops/BENCH/CORNER"; \
	  echo "Schematic, with the ring VCO extracted."; \
	  for bench in $(LOOP_BENCHES); do for corner in $(LOOP_CORNERS); do \
	    run=build/local_loops/$$bench/$$corner/spec/$$bench/$$corner; \
	    echo; echo "$$bench at $$corner"; \
	    signoff sim $(CONFIG) $$bench --corner $$corner -j 1 --samples 0 --out build/local_loops/$$bench/$$corner; \
	    grep -E '^(op |refused|[a-z0-9_]+ = )' $$run/run.log; \
	    cat $$run/post.log; \
	  done; done; } 2>&1 | tee doc/runs/local_loops.txt
	test $$(grep -c '^cpu_s = ' doc/runs/local_loops.txt) -eq 6
	test $$(grep -c '^booster_pm_min_deg = ' doc/runs/local_loops.txt) -eq 3
	test $$(grep -c '^ota_reset_pm_deg = ' doc/runs/local_loops.txt) -eq 3
	! grep -q '^refused' doc/runs/local_loops.txt

# whole modulator at typical, one input
typical:
	signoff sim $(CONFIG) dc_codes --corner typical --at vin=0.55

signoff:
	signoff run $(CONFIG)

# full-scale inputs at slow_cold, outside ci; results go to doc/runs/
fullscale:
	{ echo "Commit $(COMMIT). signoff sim $(CONFIG) dc_codes --corner slow_cold --at vin=0.35,0.85 --samples 0"; \
	  echo "Schematic, with the ring VCO extracted."; \
	  signoff sim $(CONFIG) dc_codes --corner slow_cold --at vin=0.35,0.85 --samples 0 -j 2 --out build/fullscale; \
	  for vin in 0.35 0.85; do echo; echo "vin = $$vin V"; \
	    cat build/fullscale/spec/dc_codes/slow_cold_vin_$$vin/command.log; done; } 2>&1 | tee doc/runs/fullscale_slow_cold.txt

# every bench at the crossed corners of benches/crossings.toml, outside ci; the table goes to doc/runs/
# make crossings BENCHES="ota_loop noise" runs some benches only
WORKERS ?= 2
BENCHES ?=
crossings:
	$(PYTHON) benches/crossings.py --workers $(WORKERS) $(BENCHES)

# the commit that a recorded run starts on
COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/runs' || echo ' with uncommitted changes')

# whole modulator with a -3 dBFS sine at typical, outside ci (about 100 cpu minutes); the record goes to doc/runs/
sine:
	{ echo "Commit $(COMMIT). signoff sim $(CONFIG) sine --corner typical --out build/sine"; \
	  echo "Schematic, with the ring VCO extracted."; \
	  signoff sim $(CONFIG) sine --corner typical --out build/sine; \
	  cat build/sine/spec/sine/typical/command.log; } 2>&1 | tee doc/runs/sine_typical.txt
	grep -q '^sndr_db = ' doc/runs/sine_typical.txt

# the model of errors and noise against the sine record, with the record's input and length (the model bench at
# typical, about 6 cpu minutes); PARAMETERS=.../model_parameters.json takes those of an earlier model run instead
PARAMETERS ?=
sine_model:
	$(PYTHON) model/sine_compare.py $(if $(PARAMETERS),--parameters $(PARAMETERS))

# the datasheet's plots from the run folders of signoff, doc/plots/; SPEC may name several spec folders
SPEC ?= build/signoff/noovar/spec
RUN ?=
datasheet:
	$(PYTHON) scripts/datasheet_plots.py $(SPEC) $(if $(RUN),--run "$(RUN)")

# the sampler, xors and dac driven by the sine record's codes, at typical, outside ci (about 18 cpu minutes)
dac_sine:
	$(PYTHON) benches/dac_sine.py

# v-to-i and the extracted ring in open loop with a sine at vint, at typical, outside ci (about 10 cpu minutes).
# signoff extracts the ring for its start-up deck, and the ring's subcircuit is taken from that run's cells.
vco_sine:
	signoff sim $(CONFIG) vco_startup --corner typical -j 1 --samples 0 --out build/vco_sine/extraction
	awk '/^.subckt noovar_vco /{f=1} f{print} f&&/^.ends/{exit}' \
	  build/vco_sine/extraction/spec/vco_startup/typical/cells.spice > build/vco_sine/noovar_vco.spice
	grep -q '^.ends noovar_vco' build/vco_sine/noovar_vco.spice
	VCO_NETLIST=build/vco_sine/noovar_vco.spice SIGNOFF_DIR=build/vco_sine $(PYTHON) benches/vco_sine.py

# the decimator in verilator through d_cosim beside the whole modulator at typical, vin = 0.55 V, outside ci (about
# 20 cpu minutes); the ring's extracted subcircuit comes from signoff's start-up run, and the record goes to doc/runs/
.PHONY: cosim
cosim:
	signoff sim $(CONFIG) vco_startup --corner typical -j 1 --samples 0 --out build/cosim/extraction
	awk '/^.subckt noovar_vco /{f=1} f{print} f&&/^.ends/{exit}' \
	  build/cosim/extraction/spec/vco_startup/typical/cells.spice > build/cosim/noovar_vco.spice
	grep -q '^.ends noovar_vco' build/cosim/noovar_vco.spice
	{ echo "Commit $(COMMIT). python3 benches/decimator_cosim.py at typical, vin = 0.55 V"; \
	  echo "Schematic, with the ring VCO extracted. The decimator runs in Verilator through d_cosim."; \
	  VCO_NETLIST=build/cosim/noovar_vco.spice SIGNOFF_DIR=build/cosim/run $(PYTHON) benches/decimator_cosim.py; } 2>&1 | \
	  tee doc/runs/decimator_cosim.txt
	grep -q '^word_mismatches = ' doc/runs/decimator_cosim.txt

# the real sampler counting the trimmed ring for 512 cycles at typical, outside ci (about an hour of cpu)
flop_sampler:
	{ echo "Commit $(COMMIT). signoff sim $(CONFIG) flop_sampler --corner typical --samples 0"; \
	  echo "Schematic, with the ring VCO extracted."; \
	  signoff sim $(CONFIG) flop_sampler --corner typical --samples 0 -j 1 --out build/flop_sampler; \
	  cat build/flop_sampler/spec/flop_sampler/typical/command.log; } 2>&1 | tee doc/runs/flop_sampler_512.txt
	grep -q '^difference_counts = ' doc/runs/flop_sampler_512.txt

# release phases and full-scale steps at three corners, outside ci (about 50 cpu minutes a corner); each corner
# runs its phases RELEASE_JOBS at a time, and the three corners run side by side
RELEASE_CORNERS = typical slow_cold fast_hot
RELEASE_PHASES = 0.1,0.6,1.1,1.6
RELEASE_JOBS ?= 2
release:
	mkdir -p build/release
	echo "$(COMMIT)" > build/release/commit
	for corner in $(RELEASE_CORNERS); do \
	  signoff sim $(CONFIG) release --corner $$corner --at phase=$(RELEASE_PHASES) --samples 0 -j $(RELEASE_JOBS) \
	    --out build/release/$$corner > build/release/$$corner.log 2>&1 & \
	done; wait
	{ echo "Commit $$(cat build/release/commit). signoff sim $(CONFIG) release --corner CORNER --at phase=$(RELEASE_PHASES) --samples 0"; \
	  echo "Schematic, with the ring VCO extracted."; \
	  for corner in $(RELEASE_CORNERS); do \
	    for phase in $$(echo $(RELEASE_PHASES) | tr , ' '); do \
	      echo; echo "$$corner, release $$phase ns after a clock edge"; \
	      cat build/release/$$corner/spec/release/$${corner}_phase_$$phase/command.log; \
	    done; \
	  done; } 2>&1 | tee doc/runs/release.txt
	test $$(grep -c '^cpu_s = ' doc/runs/release.txt) -eq $$(( $(words $(RELEASE_CORNERS)) * 4 ))

# the decimator through the stock flow at the slow and fast liberty corners, then its power at typical from a
# gate-level simulation of the routed netlist on the model's bitstream (about 4 cpu minutes); benches/decimator_flow.py
# reads the result
DECIMATOR_BUILD = build/decimator
DECIMATOR_FLOW = flow/decimator
DECIMATOR_ODB = $(DECIMATOR_BUILD)/results/ihp-sg13g2/decimator/base/6_final.odb
BITSTREAM ?= tests/cases/model_bitstream.txt
decimator: $(DECIMATOR_BUILD)/power.txt

$(DECIMATOR_ODB): rtl/noovar_decimator.sv $(addprefix $(DECIMATOR_FLOW)/,config.mk constraint.sdc make_tracks.tcl fastroute.tcl dont_touch.tcl cts_release.tcl)
	rm -rf $(DECIMATOR_BUILD) && mkdir -p $(DECIMATOR_BUILD)
	$(MAKE) -C $(DECIMATOR_BUILD) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(DECIMATOR_FLOW)/config.mk NUM_CORES=2

$(DECIMATOR_BUILD)/power.txt: $(DECIMATOR_ODB) $(BITSTREAM) $(addprefix $(DECIMATOR_FLOW)/,power.py power.tcl delays.tcl) \
  tests/decimator/noovar_decimator_power_tb.sv noovar/decimator.py noovar/decimate.py
	$(PYTHON) $(DECIMATOR_FLOW)/power.py --build $(DECIMATOR_BUILD) --bitstream $(BITSTREAM)

# the bit timing bench at the five crossings and at the kit's two Liberty corners, outside ci (about 4 cpu minutes
# a run, WORKERS at a time); the Liberty corners give the decimator's input delays, and the record goes to doc/runs/
BIT_TIMING_RUNS = benches/crossings.toml:slow_hot benches/crossings.toml:fast_hot_low benches/crossings.toml:fast_cold \
  benches/crossings.toml:slow_cold_bcs benches/crossings.toml:fast_hot_wcs \
  benches/liberty_corners.toml:slow_liberty benches/liberty_corners.toml:fast_liberty
bit_timing:
	mkdir -p build/bit_timing
	echo "$(COMMIT)" > build/bit_timing/commit
	echo $(BIT_TIMING_RUNS) | tr ' ' '\n' | xargs -P $(WORKERS) -I RUN sh -c \
	  'config=$${1%%:*}; corner=$${1##*:}; signoff sim $$config bit_timing --corner $$corner --samples 0 \
	    --out build/bit_timing/$$corner > build/bit_timing/$$corner.log 2>&1' sh RUN
	{ echo "Commit $$(cat build/bit_timing/commit). signoff sim CONFIG bit_timing --corner CORNER --samples 0"; \
	  echo "Schematic sampler and DAC, the routed decimator's capture path from make decimator."; \
	  for run in $(BIT_TIMING_RUNS); do corner=$${run##*:}; echo; echo "$$corner ($${run%%:*})"; \
	    cat build/bit_timing/$$corner/spec/bit_timing/$$corner/command.log; done; } 2>&1 | tee doc/runs/bit_timing.txt
	test $$(grep -c '^setup_margin_ns = ' doc/runs/bit_timing.txt) -eq $(words $(BIT_TIMING_RUNS))

clean:
	rm -rf build
