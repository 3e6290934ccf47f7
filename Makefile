# gempix: build from source, run the typical pixel bench, and the CI target.
#   make            build the sequencer for d_cosim and run `pixel` at tt: prints ToA and ToT
#   make test       what CI runs: measurement-code tests, build, then `signoff run` on every configuration
#   make rtl        compile rtl/gempix_seq.sv for ngspice's d_cosim (Icarus)
#   make results    after a whole `signoff run`: rewrite the README's results table from its figures
#   make clean
# `signoff` is a tool the project needs (installed on the machine); only a last line of SIGNOFF PASS is
# signed off. SIGNOFF OPEN means every failure is on signoff/pending.

PYTHON  ?= python3
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl pixel test unit signoff pending results clean

all: pixel

rtl: build/rtl/gempix_seq.vvp build/rtl/gempix_seq_hold400.vvp

build/rtl/gempix_seq.vvp: rtl/gempix_seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# a 400-clock hold, so that benches/refresh.sp reaches a refresh
build/rtl/gempix_seq_hold400.vvp: rtl/gempix_seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -P gempix_seq.N_HOLD=400 -o $@ $<

pixel: rtl
	@mkdir -p build
	signoff sim signoff/gempix.toml pixel --corner tt | tee build/pixel_tt.log
	@grep -o "toa_ns=[^,]*" build/pixel_tt.log && grep -o "tot_ns=[^,]*" build/pixel_tt.log || \
	  { echo "pixel: no ToA/ToT printed (see build/signoff/gempix.sim.pixel/spec/pixel/tt/)"; exit 1; }

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: unit rtl
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory signoff; rc=$$?; \
	$(MAKE) --no-print-directory pending; \
	echo "== signoff took $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	exit $$rc

results:
	$(PYTHON) scripts/results_table.py "signoff run signoff/gempix.toml, $$(date -u +%Y-%m-%d)"

clean:
	rm -rf build

# ---- Drawn discriminator core: Magic with the kit's generators, GDS under build/layout
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/gempix_disc_core.gds

build/layout/gempix_disc_core.gds: layout/gempix_disc_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gempix_disc_core.tcl > magic.log 2>&1 </dev/null
	@test -s $@ || { echo "layout: Magic wrote no GDS (see build/layout/magic.log)"; exit 1; }

layout-png: doc/layout_gempix_disc_core.png

doc/layout_gempix_disc_core.png: build/layout/gempix_disc_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# Brute-force frozen noise, outside CI (~30 min a corner on 2 cores): 20 mismatch samples, each run without
# and with the CSA's noise injected at IN; prints the spread of the threshold's difference beside the
# .noise estimate of the same term.
FROZEN_CORNERS ?= tt ss_cold ff_hot ss_hot

.PHONY: frozen
frozen:
	@mkdir -p build
	@set -e; for c in $(FROZEN_CORNERS); do \
	  signoff sim signoff/gempix.toml frozen --corner $$c --samples 20 -j 2 --out build/signoff/frozen_$$c; \
	  $(PYTHON) scripts/gempix_meas.py frozen_spread build/signoff/frozen_$$c | tee build/frozen_$$c.txt; \
	done
