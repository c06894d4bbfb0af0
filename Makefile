PYTHON ?= python3
CORNER ?= tt
WORKERS ?= $(shell nproc)

.PHONY: install extract devices test ci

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

ci:
	signoff run signoff/extract.toml
	$(PYTHON) -m afring pending
