PYTHON     ?= python3
PYTHON_EXE ?= python3
IVERILOG   ?= iverilog
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout layout-png flow seq-netlist pixel pixel-rtl logic test unit signoff pending results frozen crossings model-curve datasheet clean

all: pixel-rtl

# ---- BUILD
rtl: build/rtl/gempix_seq.vvp build/rtl/gempix_seq_hold400.vvp

build/rtl/gempix_seq.vvp: rtl/gempix_seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# a 400-clock hold, so that benches/refresh.sp reaches a refresh
build/rtl/gempix_seq_hold400.vvp: rtl/gempix_seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -P gempix_seq.N_HOLD=400 -o $@ $<

layout: build/layout/gempix_disc_core.gds

build/layout/gempix_disc_core.gds: layout/gempix_disc_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gempix_disc_core.tcl > magic.log 2>&1 </dev/null
	@test -s $@ || { echo "layout: Magic wrote no GDS (see build/layout/magic.log)"; exit 1; }

layout-png: doc/layout_gempix_disc_core.png doc/layout_gempix_seq.png

doc/layout_gempix_disc_core.png: build/layout/gempix_disc_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

SEQ_GDS := build/flow/results/sky130hd/gempix_seq/base/6_final.gds

$(SEQ_GDS):
	flow/run.sh

doc/layout_gempix_seq.png: $(SEQ_GDS) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# ---- SEQUENCER THROUGH ORFS
# Both run the whole flow under build/flow (about 5 min on 2 cores). `flow` checks that the committed
# kit-cell netlist has this run's cells; `seq-netlist` writes it afresh after an RTL change.
flow:
	flow/run.sh

seq-netlist:
	flow/run.sh --write-netlist

# ---- TYPICAL PIXEL RUN
# `pixel-rtl` runs the sequencer's RTL through d_cosim (a few minutes); `pixel` runs it as its routed kit cells,
# as CI does (~30 min).
pixel-rtl: rtl layout
	@mkdir -p build
	signoff sim signoff/gempix.toml pixel_rtl --corner tt | tee build/pixel_rtl_tt.log
	@grep -o "toa_ns=[^,]*" build/pixel_rtl_tt.log && grep -o "tot_ns=[^,]*" build/pixel_rtl_tt.log || \
	  { echo "pixel_rtl: no ToA/ToT printed (see build/signoff/gempix.sim.pixel_rtl/spec/pixel_rtl/tt/)"; exit 1; }

pixel: rtl layout
	@mkdir -p build
	signoff sim signoff/gempix.toml pixel --corner tt | tee build/pixel_tt.log
	@grep -o "toa_ns=[^,]*" build/pixel_tt.log && grep -o "tot_ns=[^,]*" build/pixel_tt.log || \
	  { echo "pixel: no ToA/ToT printed (see build/signoff/gempix.sim.pixel/spec/pixel/tt/)"; exit 1; }

# ---- SEQUENCER LOGIC
# The `logic` bench outside signoff: testbench around the model, reset tests, figures on the last lines.
logic:
	$(PYTHON) scripts/logic_bench.py build/logic

# ---- CI
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Every configuration runs, even after one fails.
signoff: rtl layout
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: unit rtl layout
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory signoff; rc=$$?; \
	$(MAKE) --no-print-directory pending; \
	echo "== wall time of each bench (run folders under build/signoff)"; \
	$(PYTHON) scripts/bench_times.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) || rc=1; \
	echo "== signoff took $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	exit $$rc

results:
	$(PYTHON) scripts/results_table.py "signoff run on both configurations, $$(date -u +%Y-%m-%d)"

# ---- RECORDS OUTSIDE CI
# Brute-force frozen noise (~30 min a corner on 2 cores): 20 mismatch samples, each run without and with
# the CSA's noise injected at IN; prints the spread of the threshold's difference beside the .noise
# estimate of the same term.
FROZEN_CORNERS ?= tt ss_cold ff_hot ss_hot

frozen: rtl layout
	@mkdir -p build
	@set -e; for c in $(FROZEN_CORNERS); do \
	  signoff sim signoff/gempix.toml frozen --corner $$c --samples 20 -j 2 --out build/signoff/frozen_$$c; \
	  $(PYTHON) scripts/gempix_meas.py frozen_spread build/signoff/frozen_$$c | tee build/frozen_$$c.txt; \
	done

# Each block's shortest bench once at the crossings of tests/cases/crossings.toml; doc/crossings.md keeps
# the results. A failing bench is logged and the rest go on.
CROSSINGS ?= ff_hot_lv ff_cold sf_lv fs_lv ss_cold_rclow ff_hot_rchigh

crossings: rtl layout
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do \
	  signoff sim tests/cases/crossings.toml stab enc --corner $$c -j 2 --out build/crossings/csa_$$c \
	    > build/crossings/csa_$$c.log 2>&1; \
	  signoff sim tests/cases/crossings.toml pixel --corner $$c -j 2 --out build/crossings/pixel_$$c \
	    > build/crossings/pixel_$$c.log 2>&1; \
	  signoff sim tests/cases/crossings_disc.toml dcore --corner $$c --samples 4 -j 2 \
	    --out build/crossings/disc_$$c > build/crossings/disc_$$c.log 2>&1; \
	done; grep -h "^row" build/crossings/*.log

# The real-number model's ToT curve (0.5 to 10 fC) and threshold scans (three seeds, noise on), from its
# parameters extracted at one corner by the bench `model` (~5 min), into build/model/*.csv.
MODEL_CORNER ?= tt

model-curve: rtl layout
	@mkdir -p build/model
	signoff sim signoff/gempix.toml model --corner $(MODEL_CORNER) --out build/model/sim_$(MODEL_CORNER)
	$(PYTHON) scripts/model_bench.py curve build/model/gempix_model_$(MODEL_CORNER) \
	  --params $$(find build/model/sim_$(MODEL_CORNER) -name model_params.txt | head -n 1)

# ---- DATASHEET
# After a whole run (`make test`): ENC against the detector capacitance and the model's curve, then the
# plots and tables of doc/datasheet.md. Plotting needs matplotlib, installed from PyPI into build/venv.
# The sweep passes 100 fF, where the row enc is judged, so a missed row above it is no error here.
DS_CORNERS ?= tt ss_cold ff_hot ss_hot
RUN_NAME   ?= signoff run on both configurations
datasheet: build/venv/bin/python rtl layout
	@set -e; for c in $(DS_CORNERS); do \
	  signoff sim signoff/gempix.toml enc --corner $$c --at cdet=0,50f,100f,150f,200f -j 1 \
	    --out build/signoff/enc_cdet_$$c > build/enc_cdet_$$c.log \
	    || grep -q '^row enc, missed' build/enc_cdet_$$c.log; \
	done
	$(MAKE) --no-print-directory model-curve MODEL_CORNER=tt
	build/venv/bin/python scripts/datasheet.py "$(RUN_NAME)" build/signoff/gempix/spec/pixel/tt \
	  $$(echo $(DS_CORNERS) | sed 's|\([a-z_]*\)|build/signoff/enc_cdet_\1|g; s| |,|g') \
	  build/model/gempix_model_tt_tot.csv

build/venv/bin/python:
	python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib

clean:
	rm -rf build
