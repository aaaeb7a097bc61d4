PYTHON ?= .venv/bin/python

.PHONY: all cells check-taper extract lib study step-reference views block signoff unit test clean

all: $(PYTHON)
	$(MAKE) cells
	$(MAKE) check-taper
	$(MAKE) extract
	$(MAKE) lib
	$(MAKE) study
	$(MAKE) block
	$(MAKE) signoff

$(PYTHON): requirements.txt tools/venv.sh
	bash tools/venv.sh

cells: $(PYTHON)
	$(PYTHON) -m keel.build cells

check-taper: $(PYTHON)
	$(PYTHON) -m keel.check_taper build/gds

extract:
	signoff extract signoff/keel_hv.toml

lib: $(PYTHON)
	$(PYTHON) -m keel.characterise
	$(PYTHON) -m keel.build verilog --lib build/lib/keel_hv_tt.lib

study: $(PYTHON)
	$(PYTHON) -m keel.taper

step-reference: $(PYTHON)
	$(PYTHON) -m keel.characterise.reference $(ARGS)

# A pick that did not move keeps its file time, so the layouts drawn from it stay current for check-taper.
views:
	mkdir -p cells lef lib
	cp build/schematic/*.spice build/verilog/*.v cells/
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/taper/taper_results.rst doc/
	cmp -s build/taper/alpha.toml keel/alpha.toml || cp build/taper/alpha.toml keel/

block:
	bash flow/block.sh

signoff:
	signoff run signoff/keel_hv.toml; status=$$?; cat signoff/pending || status=1; exit $$status

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test:
	$(MAKE) unit
	$(MAKE) all

clean:
	rm -rf $(filter-out build/tools,$(wildcard build/*))
