CONFIG := signoff/tomsqrtlowpass.toml
CORNER := tt_027C_1v80
BENCHES := ac tune thd step startup change idd noise codes slope step0 lift offset held recovery cell trim model
PYTHON ?= python3

.PHONY: sim test signoff blocks headroom crossings spread thd-sweep trim-yield cell-samples plots layout clean

# every bench runs even when one misses a row; the exit status then names the missed rows
sim: layout
	$(PYTHON) scripts/sim_all.py $(CONFIG) $(CORNER) $(BENCHES)

test: layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/gm_core.toml
	signoff run $(CONFIG)

blocks:
	@for deck in benches/blocks/*.sp; do scripts/blocksim $$deck tt 27 1.8 || exit 1; done

headroom:
	$(PYTHON) scripts/headroom.py 15

crossings:
	$(PYTHON) scripts/crossings.py

layout:
	mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/gm_core.py build/layout/gm_core.gds
	$${PYTHON_EXE:-python3} -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); view.load_layout(sys.argv[1], True); \
		view.load_layer_props(sys.argv[2]); view.max_hier(); view.zoom_fit(); view.save_image(sys.argv[3], 1200, 500)' \
		build/layout/gm_core.gds $$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/gm_core_layout.png

# cutoff ratio of the ff and ss processes at 27 C by term; LABEL names the column
LABEL ?= $(shell git rev-parse --short HEAD)
spread: layout
	$(PYTHON) scripts/spread.py "$(LABEL)"

thd-sweep: layout
	$(PYTHON) scripts/thd_sweep.py

trim-yield: layout
	$(PYTHON) scripts/trim_yield.py

# the cell bench on 30 mismatch samples at tt: the Vc code and the error after trim of each
cell-samples: layout
	signoff sim benches/cell_samples.toml cell_samples --corner $(CORNER) --samples 30 -j $$(nproc) --out build/cell-samples

# from a full sign-off run of the filter and the THD sweep
RUN := build/signoff/tomsqrtlowpass
RUN_NAME ?= the last full sign-off run
SAMPLES_RUN := build/cell-samples
plots:
	$(PYTHON) scripts/plots.py $(RUN) build/thd-sweep/thd.json doc/plots
	$(PYTHON) scripts/datasheet_tables.py $(RUN) "$(RUN_NAME)" $(SAMPLES_RUN)

clean:
	rm -rf build
