PYTHON ?= python3
CORNER ?= tt
WORKERS ?= $(shell nproc)

.PHONY: install extract devices charge models signoff-models ring osdi liberty-sample liberty-sample-update liberty \
	constraints-slow test ci bench-extract \
	bench-osdi bench-ring

OSDI = build/osdi/katto_mos.osdi

install:
	$(PYTHON) -m pip install -q -e ".[test]"

extract: install
	$(PYTHON) -m afring extract --corner $(CORNER) --workers $(WORKERS) \
	    --report reports/extract-$(CORNER).md --pending signoff/pending

devices:
	$(PYTHON) -m afring devices

# Charge model from the C-V runs of the cell geometries, which needs the DC model files of 'make extract'
CHARGE_WORKERS ?= 2

charge: install
	$(PYTHON) -m afring charge --corner $(CORNER) --workers $(CHARGE_WORKERS) --report reports/charge-$(CORNER).md

# Model sets of the playback benches, remade when a source changes; the committed report and pending rows stay
SOURCES = $(wildcard afring/*.py afring/*/*.py) $(wildcard decks/*.cir) signoff/devices.spice
DC_MODELS = build/models/$(CORNER)/extraction.json
MODELS = build/models/$(CORNER)/charge-sg13_lv_pmos.json
models: $(MODELS)

$(DC_MODELS): $(SOURCES)
	$(MAKE) install
	$(PYTHON) -m afring extract --corner $(CORNER) --workers $(WORKERS) --out build/models

$(MODELS): $(DC_MODELS) $(SOURCES)
	$(PYTHON) -m afring charge --corner $(CORNER) --workers $(CHARGE_WORKERS)

# Take the DC model sets that signoff's extraction bench wrote, so that CI extracts once
SIGNOFF_MODELS = build/signoff/extract/spec/fit/$(CORNER)/models/$(CORNER)

signoff-models:
	@test -f $(SIGNOFF_MODELS)/extraction.json || { echo "no model files from signoff's extraction bench in $(SIGNOFF_MODELS)" >&2; exit 1; }
	mkdir -p build/models/$(CORNER)
	cp $(SIGNOFF_MODELS)/sg13_lv_nmos.json $(SIGNOFF_MODELS)/sg13_lv_pmos.json $(SIGNOFF_MODELS)/extraction.json build/models/$(CORNER)/

# Ring and inverter transfer at the five supplies, with the report
ring: install osdi models
	$(PYTHON) -m afring ring --corner $(CORNER) --workers $(WORKERS) --split --report reports/ring-$(CORNER).md

# CI sample libraries, PSP and compact model, built afresh under build/liberty/sample
liberty-sample: install osdi models
	$(PYTHON) -m afring characterise --corner $(CORNER) --workers $(WORKERS) --out build/liberty/sample

# The report takes the full tables of 'make liberty' where they have been built, and else keeps those it holds
FULL_RESULTS = $(if $(wildcard build/liberty/full/results_$(CORNER).json),--full build/liberty/full/results_$(CORNER).json,\
	--keep-full reports/liberty-$(CORNER).md)

# The report takes the slow-slew points of 'make constraints-slow' where they have been searched, and else keeps those
# it holds; the fresh records also set or drop the pending row of their misses
SLOW = build/liberty/slow/$(CORNER)
SLOW_RESULTS = $(if $(wildcard $(SLOW)/*.json),--slow $(SLOW) --pending signoff/pending,\
	--keep-slow reports/liberty-$(CORNER).md)

# Renew the committed sample libraries, the compact library's arc rows and the report from one run
liberty-sample-update: install osdi models
	$(PYTHON) -m afring characterise --corner $(CORNER) --workers $(WORKERS) --out build/liberty/sample --pending signoff/pending
	mkdir -p liberty/sample
	cp build/liberty/sample/afring_psp_$(CORNER).lib build/liberty/sample/afring_katto_$(CORNER).lib liberty/sample/
	signoff run signoff/sample_psp.toml
	signoff run signoff/sample_katto.toml
	$(PYTHON) -m afring liberty-report --corner $(CORNER) $(FULL_RESULTS) $(SLOW_RESULTS)

# Setup and hold of a latch and a flip-flop at the slowest constrained slew of the kit's grid by its slowest and its
# fastest related slew, with both model sets, outside CI; a point whose arc the keep rule would leave out ends its
# search with status 1, which the loop reads from the record that it still writes
SLOW_CELLS = sg13g2_dllrq_1 sg13g2_dfrbp_1
SLOW_POINTS = -1,-1 -1,0

constraints-slow: install osdi models
	rm -rf $(SLOW) && mkdir -p $(SLOW)
	for cell in $(SLOW_CELLS); do for point in $(SLOW_POINTS); do \
	    record=$(SLOW)/$$cell-$${point%,*}_$${point#*,}.json; \
	    $(PYTHON) -m afring constraints --corner $(CORNER) --workers $(WORKERS) --cell $$cell \
	        --timing-type setup_rising --timing-type hold_rising --point $${point%,*} $${point#*,} \
	        --runs build/runs/slow-$(CORNER) --results $$record || test -f $$record || exit 1; done; done

# Full tables of the cells built so far with both model sets on all cores, outside CI: delays on the grown 7x7 grid
# and constraints on the kit's 4x4 grid, with the arc rows of the full compact library and the report
FULL_CELLS = sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_slgcp_1

liberty: install osdi models
	$(PYTHON) -m afring characterise --corner $(CORNER) --workers $(WORKERS) --constraints full --out build/liberty/full \
	    --runs build/runs/liberty-$(CORNER) --pending signoff/pending $(addprefix --cell ,$(FULL_CELLS))
	$(PYTHON) -m afring liberty-report --corner $(CORNER) --full build/liberty/full/results_$(CORNER).json $(SLOW_RESULTS)

# Compiled compact model for ngspice
osdi: $(OSDI)

$(OSDI): veriloga/katto_mos.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Unit tests in two pytest processes at once, since most tests wait on one ngspice run; the first takes the files of
# the long constraint searches and ring runs, the second every other file
FIRST_TESTS = tests/test_constraint.py tests/test_ring.py

test: install osdi
	$(PYTHON) -m pytest -q -p no:cacheprovider $(FIRST_TESTS) & first=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(addprefix --ignore=,$(FIRST_TESTS)); status=$$?; \
	wait $$first || status=1; exit $$status
	$(MAKE) ci

# Print the pending list even when signoff fails, and fail on either; the progress lines of the benches that signoff
# runs are followed from build/progress.log, since signoff prints a bench's output only when the bench ends
PROGRESS = $(CURDIR)/build/progress.log

ci: osdi
	mkdir -p build && : > $(PROGRESS) && { tail -n 0 -F $(PROGRESS) 2>/dev/null & follower=$$!; }; \
	status=0; AFRING_PROGRESS=$(PROGRESS) signoff run signoff/extract.toml || status=1; \
	$(MAKE) signoff-models models liberty-sample || { kill $$follower; $(PYTHON) -m afring pending; exit 1; }; \
	for name in ring sample_psp sample_katto paths; do \
	    AFRING_PROGRESS=$(PROGRESS) signoff run signoff/$$name.toml || status=1; done; \
	kill $$follower; $(PYTHON) -m afring pending || status=1; exit $$status

# Benchmark: the whole extraction at tt on two cores
bench-extract: install
	/usr/bin/time -f "extraction wall time on two cores: %e s" taskset -c 0,1 $(PYTHON) -m afring extract \
	    --corner $(CORNER) --workers 2 --runs build/runs/bench-$(CORNER) --out build/bench-models > build/bench-extract.log 2>&1
	tail -n 2 build/bench-extract.log

# Benchmark: the first-run sweep of sg13_lv_nmos 0.74/0.13 um with PSP and with the compiled model, on two cores
bench-osdi: install osdi
	taskset -c 0,1 $(PYTHON) -m afring.device.playback --models build/models/$(CORNER)/sg13_lv_nmos.json --runs build/runs/bench-osdi

# Benchmark: the rings of both model sets at 1.2 V, five alternating runs each on one core
bench-ring: install osdi models
	taskset -c 0 $(PYTHON) -m afring ring --vdd 1.2 --timing 5 --runs build/runs/bench-ring
