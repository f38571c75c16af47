PYTHON ?= $(if $(ACCORD_PYTHON),$(ACCORD_PYTHON),$(if $(wildcard .venv/bin/python),.venv/bin/python,python3))
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)

.PHONY: test install unit run extract prove report bench signoff pending check-fixture

test: unit run prove signoff pending

install:
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'

unit:
	$(PYTHON) -m pytest -q

run:
	$(PYTHON) -m accord run --corner $(CORNER) --jobs $(JOBS)

extract:
	$(PYTHON) -m accord extract --corner $(CORNER)

prove:
	$(PYTHON) -m accord prove --corner $(CORNER)

report:
	$(PYTHON) -m accord report --corner $(CORNER) --command "make run"

check-fixture:
	$(PYTHON) -m accord check-fixture tests/fixtures/sky130_fd_sc_hdll__nand3_1.cdl

bench:
	$(PYTHON) -m accord bench $(CELL)

signoff:
	@mkdir -p build
	@status=0; for config in hd hdll; do \
	  signoff run signoff/$$config.toml | tee build/signoff-$$config.txt; \
	  tail -n 1 build/signoff-$$config.txt | grep -q '^SIGNOFF PASS' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
