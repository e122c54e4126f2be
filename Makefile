SHELL := /bin/bash
# fumefilter: build, the main job, and the tests (README names each target).
PY      ?= python3
SIGNOFF ?= signoff
CFG     := signoff/fumefilter.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV    := build/venv

.PHONY: all logic venv demo unit test signoff trap crossings layout clean

all: logic

# The BIST logic as a Verilator library for ngspice's d_cosim (built from source every time).
logic:
	bash scripts/build_logic.sh

# The project's Python packages (pytest, matplotlib) in a venv of its own; .ci/run makes the same.
venv: $(VENV)/bin/python3
$(VENV)/bin/python3:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest matplotlib

# The main job: the filter at typical (gain at 1 kHz) and one test phase's count, with a PNG of
# the phase's waveforms, its count and the gain in the title, in build/demo/. signoff sim judges the
# rows and exits non-zero while one has no value (phase1_agree needs the model: signoff/pending);
# the demo goes on to the PNG, which fails where a run left no count or no gain.
demo: logic venv
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim $(CFG) gain phase1 --corner tt -j 2 --out build/demo/sim
	$(VENV)/bin/python3 scripts/plot_phase.py build/demo/sim/spec/phase1/tt/phase.txt build/demo/phase1_tt.png \
	  build/demo/sim/spec/gain/tt/command.log
	@echo "demo: build/demo/phase1_tt.png"

# Short tests of the project's own measurement and design code.
unit:
	$(PY) -m pytest -q tests

# Everything CI checks: unit tests, then signoff run, whole, on each configuration; the pending
# list is printed; SIGNOFF FAIL or ERROR fails.
test: logic unit signoff

signoff:
	$(SIGNOFF) help > /dev/null
	@for cfg in $(CONFIGS); do \
	  echo "== signoff run $$cfg"; \
	  $(SIGNOFF) run $$cfg | tee build/signoff-$$(basename $$cfg .toml).log; \
	  rc=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$cfg .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$cfg: $$last"; exit 1;; esac; \
	  [ $$rc -eq 0 ] || exit $$rc; \
	done
	@echo "== signoff/pending (open items)"; cat signoff/pending

# A development aid, not called by CI: build/osdi_trap.so, preloaded into ngspice, prints the
# Newton iterates in which a kit MOS or resistor sees a terminal beyond TRAP_LIMIT volts
# (scripts/osdi_trap.c).
trap:
	mkdir -p build && gcc -O1 -shared -fPIC -o build/osdi_trap.so scripts/osdi_trap.c -ldl -lm

# Not called by CI: each block's shortest bench at the four corner crossings of
# benches/crossings.toml, one signoff sim run (its own folder) a crossing, then doc/crossings.md
# from their spec/values.csv and spec/table.md. The logic's libraries must be built (make logic);
# this target does not rebuild them under other runs. Each run's start, end, exit status, commit,
# uncommitted changes and the netlists' checksums go to build/crossings/CROSSING.run. A miss does not
# stop the next crossing. --samples 0 leaves out the mismatch row (comp_offset_sigma, 30 samples,
# drawn at typical); comp_offset still runs once at each crossing for its own row.
CROSS_CFG     := benches/crossings.toml
CROSSINGS     := x1_ss_cold_rctyp x2_ff_hot_lowv x3_ss_cold_rcfast x4_ff_hot_rcslow
CROSS_BENCHES := osc1 osc2 osc3 stability comp_offset clkgen bias_ref limiter_iv tgate_ron
crossings:
	@for so in osc_wrap ana_wrap; do [ -s build/logic/$$so.so ] || { echo "crossings: build/logic/$$so.so is missing: make logic"; exit 1; }; done
	mkdir -p build/crossings
	@for c in $(CROSSINGS); do \
	  f=build/crossings/$$c.run; \
	  { echo "start $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; echo "commit $$(git rev-parse HEAD)"; \
	    git diff --stat | sed 's/^/diff /'; md5sum spice/*.spice | sed 's/^/md5 /'; } > $$f; \
	  echo "== signoff sim $(CROSS_CFG) $(CROSS_BENCHES) --corner $$c --samples 0 -j 3 --out build/crossings/$$c"; \
	  $(SIGNOFF) sim $(CROSS_CFG) $(CROSS_BENCHES) --corner $$c --samples 0 -j 3 --out build/crossings/$$c \
	    > build/crossings/$$c.log 2>&1; \
	  echo "rc $$?" >> $$f; echo "end $$(date -u +%Y-%m-%dT%H:%M:%SZ)" >> $$f; tail -n 3 build/crossings/$$c.log; \
	done
	$(PY) scripts/crossings_table.py --config $(CROSS_CFG) --runs build/crossings $(addprefix --crossing ,$(CROSSINGS)) --out doc/crossings.md

# BQ3's layout from its Magic script (the kit's device generators): build/layout/biquad_hq.gds.
layout:
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/biquad_hq.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/biquad_hq.gds

clean:
	rm -rf build
