PYTHON ?= $(if $(ACCORD_PYTHON),$(ACCORD_PYTHON),$(if $(wildcard .venv/bin/python),.venv/bin/python,python3))
CORNER ?= tt_025C_1v80
OTHER_CORNERS ?= ss_n40C_1v44 ff_100C_1v95
JOBS ?= $(shell nproc)

.PHONY: test install unit run corners extract prove report bench signoff pending check-fixture

test: unit run prove corners signoff pending

install:
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'

unit:
	$(PYTHON) -m pytest -q

run:
	$(PYTHON) -m accord run --corner $(CORNER) --jobs $(JOBS)

# inv_1 of both libraries at the slow and fast corners, so a corner that no longer runs fails
corners:
	@for corner in $(OTHER_CORNERS); do \
	  $(PYTHON) -m accord run --corner $$corner --cells inv_1 --jobs $(JOBS) || exit $$?; \
	done

extract:
	$(PYTHON) -m accord extract --corner $(CORNER)

prove:
	$(PYTHON) -m accord prove --corner $(CORNER)

report:
	$(PYTHON) -m accord report --corner $(CORNER) $(OTHER_CORNERS)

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
