PYTHON ?= $(if $(ACCORD_PYTHON),$(ACCORD_PYTHON),$(if $(wildcard .venv/bin/python),.venv/bin/python,python3))
CORNER ?= tt_025C_1v80
OTHER_CORNERS ?= ss_n40C_1v44 ff_100C_1v95
JOBS ?= $(shell nproc)
# nand2_1 and buf_1 are in the sample because ABC cannot map its Liberty without them
SAMPLE ?= inv_1 nand3_1 nand2_1 buf_1
# the chain of each library that simulates fastest
CHAIN_SAMPLE ?= tests/cases/chains/hd-4.toml tests/cases/chains/hdll-4.toml
# the timed chains built of the CI sample's cells
TIMED_SAMPLE ?= sta/hd-1.toml sta/hdll-1.toml
LIBRARIES ?= sky130_fd_sc_hd sky130_fd_sc_hdll
HISTOGRAMS ?= build/histograms
CELLS ?= inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 nor2_1 buf_2

.PHONY: test install unit run corners extract prove published report reference bench signoff signoff-cells pending \
	check-fixture check-model playback grid models liberty libraries sample sense synth timed timed-report histograms

test: unit check-model run prove published grid corners liberty timed synth playback signoff histograms pending

install:
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'

unit:
	$(PYTHON) -m pytest -q

# the CI sample from its netlists to its models and Liberty; `make reference` runs every characterised cell
run:
	$(PYTHON) -m accord run --corner $(CORNER) --cells $(SAMPLE) --jobs $(JOBS)

# inv_1 of both libraries at the slow and fast corners, its reference data and model against the committed ones
corners:
	@for corner in $(OTHER_CORNERS); do \
	  $(PYTHON) -m accord run --corner $$corner --cells inv_1 --jobs $(JOBS) || exit $$?; \
	  $(PYTHON) -m accord check-published --corner $$corner --build build || exit $$?; \
	  $(PYTHON) -m accord check-models --corner $$corner --build build --cells inv_1 || exit $$?; \
	done

# every committed chain from its committed delays, then the sample afresh against them, which runs after a miss too
playback:
	@status=0; \
	$(PYTHON) -m accord playback || status=$$?; \
	$(PYTHON) -m accord playback --simulate --jobs $(JOBS) $(CHAIN_SAMPLE) || { code=$$?; [ $$code -gt $$status ] && status=$$code; }; \
	exit $$status

# hd xor2_1, which `make run` leaves out, on its committed rows at its committed unseen points, then every committed
# model against the fresh ones of the build
grid:
	$(PYTHON) -m accord grid --corner $(CORNER) --cells sky130_fd_sc_hd/xor2_1 --reference . --repeat --jobs $(JOBS)
	$(PYTHON) -m accord check-models --corner $(CORNER) --build build --cells $(SAMPLE)

# the models of the last `make reference`, written into libs/models and runs/grid-tt.md
models:
	$(PYTHON) -m accord publish-models --build build/reference --corner $(CORNER)
	$(PYTHON) -m accord grid-report --corner $(CORNER) --output runs/grid-tt.md

# the sample's Liberty from its fresh models at every corner, then every committed library rewritten and compared
liberty:
	$(PYTHON) -m accord liberty --corner $(CORNER) --cells $(SAMPLE) sky130_fd_sc_hd/xor2_1 --fresh
	@for corner in $(OTHER_CORNERS); do \
	  $(PYTHON) -m accord liberty --corner $$corner --cells inv_1 --fresh || exit $$?; \
	done
	$(PYTHON) -m accord check-liberty --corner $(CORNER)

# every chain on the committed libraries and on the sample's just written, then the sample's chains afresh
timed:
	@status=0; \
	$(PYTHON) -m accord timed --liberty $(foreach library,$(LIBRARIES),libs/$(CORNER)/$(library).lib) \
	  --sample $(foreach corner,$(CORNER) $(OTHER_CORNERS),$(foreach library,$(LIBRARIES),build/$(corner)/$(library).lib)) \
	  || status=$$?; \
	$(PYTHON) -m accord timed --simulate --jobs $(JOBS) $(TIMED_SAMPLE) || { code=$$?; [ $$code -gt $$status ] && status=$$code; }; \
	exit $$status

# runs/timed.md from the committed libraries and samples
timed-report:
	$(PYTHON) -m accord timed --liberty $(foreach library,$(LIBRARIES),libs/$(CORNER)/$(library).lib) \
	  --sample $(foreach corner,$(CORNER) $(OTHER_CORNERS),$(foreach library,$(LIBRARIES),libs/sample/$(corner)/$(library).lib)) \
	  --report runs/timed.md

# unseen-point and kit-table errors of each library and corner, from the saved signoff runs that judge its library
histograms:
	$(PYTHON) -m accord histograms --corner $(CORNER) --configs hd-library hdll-library --output $(HISTOGRAMS)
	@for corner in $(OTHER_CORNERS); do \
	  $(PYTHON) -m accord histograms --corner $$corner --configs hd-corners hdll-corners --output $(HISTOGRAMS) \
	    || exit $$?; \
	done

# every committed library from the committed models
libraries:
	$(PYTHON) -m accord publish-liberty --corner $(CORNER)

# the sample's Liberty of the last `make liberty`, committed for signoff's [[rebuilt]]
sample:
	@for corner in $(CORNER) $(OTHER_CORNERS); do \
	  mkdir -p libs/sample/$$corner && cp build/$$corner/sky130_fd_sc_hd.lib build/$$corner/sky130_fd_sc_hdll.lib \
	    libs/sample/$$corner/ || exit $$?; \
	done

# the committed libraries whole and without nand2_1, then the sample just written
synth:
	$(PYTHON) -m accord synth libs/$(CORNER)/sky130_fd_sc_hd.lib libs/$(CORNER)/sky130_fd_sc_hdll.lib \
	  --build build/synth/committed
	$(PYTHON) -m accord synth libs/$(CORNER)/sky130_fd_sc_hd.lib libs/$(CORNER)/sky130_fd_sc_hdll.lib \
	  --build build/synth/committed --without nand2_1
	$(PYTHON) -m accord synth build/$(CORNER)/sky130_fd_sc_hd.lib build/$(CORNER)/sky130_fd_sc_hdll.lib \
	  --build build/synth/sample

# hd a21oi_2 alone from its committed model, whatever the whole-cell rule says, for the wrong-sense fault
sense:
	$(PYTHON) -m accord liberty --build build/sense --corner $(CORNER) --library sky130_fd_sc_hd --cells a21oi_2 \
	  --every-cell

extract:
	$(PYTHON) -m accord extract --corner $(CORNER)

prove:
	$(PYTHON) -m accord prove --corner $(CORNER)

published:
	$(PYTHON) -m accord check-published --corner $(CORNER) --build build

reference:
	$(PYTHON) -m accord run --build build/reference --corner $(CORNER) --cells $(CELLS) --jobs $(JOBS)
	$(PYTHON) -m accord publish --build build/reference --corner $(CORNER)
	$(PYTHON) -m accord report --build build/reference --corner $(CORNER) --title "Reference data at $(CORNER)" \
	  --signoff build/signoff-hd-cells.txt build/signoff-hdll-cells.txt --output runs/tt-reference.md

report:
	$(PYTHON) -m accord report --corner $(CORNER) $(OTHER_CORNERS)

check-fixture:
	$(PYTHON) -m accord check-fixture tests/fixtures/sky130_fd_sc_hdll__nand3_1.cdl

check-model:
	$(PYTHON) -m accord check-model tests/cases/leak-share/ring-model.toml

bench:
	$(PYTHON) -m accord bench $(CELL)

# the CI sample at every corner, or every characterised cell at tt
signoff: CONFIGS = hd hdll hd-corners hdll-corners hd-library hdll-library hd-sense
signoff: sense
signoff-cells: CONFIGS = hd-cells hdll-cells
signoff signoff-cells:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  { echo "# signoff run signoff/$$config.toml at commit $$(git rev-parse --short=12 HEAD)"; \
	    signoff run signoff/$$config.toml; } | tee build/signoff-$$config.txt; \
	  tail -n 1 build/signoff-$$config.txt | grep -q '^SIGNOFF PASS' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
