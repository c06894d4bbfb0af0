PYTHON ?= python3
CORNER ?= tt
WORKERS ?= $(shell nproc)

.PHONY: install extract devices test ci bench-extract

install:
	$(PYTHON) -m pip install -q -e ".[test]"

extract: install
	$(PYTHON) -m afring extract --corner $(CORNER) --workers $(WORKERS) \
	    --report reports/extract-$(CORNER).md --pending signoff/pending

devices:
	$(PYTHON) -m afring devices

test: install
	$(PYTHON) -m pytest -q
	$(MAKE) ci

# Print the pending list even when signoff fails, and fail on either
ci:
	status=0; signoff run signoff/extract.toml || status=1; $(PYTHON) -m afring pending || status=1; exit $$status

# Benchmark: the whole extraction at tt on two cores
bench-extract: install
	/usr/bin/time -f "extraction wall time on two cores: %e s" taskset -c 0,1 $(PYTHON) -m afring extract \
	    --corner $(CORNER) --workers 2 --runs build/runs/bench-$(CORNER) --out build/bench-models > build/bench-extract.log 2>&1
	tail -n 2 build/bench-extract.log
