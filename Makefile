# ibazero

PYTHON ?= python3
export OPENBLAS_NUM_THREADS := 1
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOADED := loopgain smallstep settle settle_lp psrr model wakeup longpd modes handoff lpchange loadstep zout
PLAIN := offset supply follow startup noise pdlevels lplevels pdhold

.PHONY: all venv model model-sweep fault-model corners mismatch startup-ramps bias-bench tables sizing results sensitivity crossings plots layout lvs rules layout-plot test pytest signoff clean

all: results

# python environment
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/installed

# Verilog-A model
OSDI := build/model/ibazero.osdi

$(OSDI): model/ibazero.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(OSDI)

# model records, outside CI
model-sweep: venv model layout
	$(PY) -m ibazero.model_sweep

# model of a copy with the half-width tail, outside CI
FAULT_COPY := build/fault-model

fault-model: venv
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)/build
	git ls-files | rsync -a --files-from=- . $(FAULT_COPY)
	ln -s $(CURDIR)/$(VENV) $(FAULT_COPY)/build/venv
	cd $(FAULT_COPY) && patch -p1 < tests/faults/tail_half_width.patch
	$(MAKE) -C $(FAULT_COPY) model layout
	cd $(FAULT_COPY) && signoff sim signoff/ibazero.toml model --corner tt,ss_cold --at cload=30p -j 2

# kit sweeps and first-cut sizes
tables: venv
	$(PY) -m ibazero.gmid

sizing: tables
	$(PY) -m ibazero.sizing

# every bench at tt, on the drawn macro
# signoff sim exits with 1 when a row misses, and rows listed in signoff/pending miss
# today, so only its other exit codes stop make. make test judges every row.
results: venv model layout
	signoff sim signoff/ibazero.toml $(LOADED) --corner tt --at cload=10p,30p || test $$? -eq 1
	signoff sim signoff/ibazero.toml $(PLAIN) --corner tt || test $$? -eq 1
	@echo "results: rows missed above are judged by make test against signoff/pending"

# design-review sensitivity cases at tt
sensitivity: venv
	$(PY) -m ibazero.sensitivity

# datasheet plots in doc/, at tt, the corners and over temperature
plots: venv model layout
	$(PY) -m ibazero.plots

# datasheet figures over the corners, outside CI
corners: venv model layout
	$(PY) -m ibazero.corners

# recorded runs, outside CI
RECORDS := build/records
JOBS ?= 3

# offset and small-step mismatch at ss_cold, extracted macro
mismatch: venv
	@test -f build/gds/ibazero.gds || $(MAKE) layout
	-signoff sim bench/records.toml offset --corner ss_cold --samples 500 -j $(JOBS) --out $(RECORDS)/mismatch/offset
	-signoff sim bench/records.toml smallstep --corner ss_cold --samples 500 --at cload=10p -j $(JOBS) --out $(RECORDS)/mismatch/smallstep
	$(PY) -m ibazero.records mismatch --offset $(RECORDS)/mismatch/offset --smallstep $(RECORDS)/mismatch/smallstep --samples 500 --histogram doc/offset_histogram.png

# start-up at every corner after 1 us, 1 ms and 10 ms supply ramps, extracted macro
startup-ramps: venv
	@test -f build/gds/ibazero.gds || $(MAKE) layout
	-signoff sim bench/records.toml startup --corner tt,ss_cold,ss_hot,ff_hot --at tramp=1u,1m,10m -j $(JOBS) --out $(RECORDS)/startup
	$(PY) -m ibazero.records startup $(RECORDS)/startup --ramps 1u,1m,10m

# bias cell alone at every corner, extracted
bias-bench: venv
	@test -f build/gds/bias.gds || $(MAKE) layout
	-signoff sim bench/bias_records.toml bias -j $(JOBS) --out $(RECORDS)/bias
	$(PY) -m ibazero.records --config bench/bias_records.toml bias $(RECORDS)/bias --plot doc/bias.png

# shortest benches at the crossings, outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot
crossings: venv
	@test -f build/gds/ibazero.gds || $(MAKE) layout
	signoff sim bench/crossings.toml loopgain smallstep settle startup wakeup --corner $(CROSSINGS) --samples 0

# drawn cells, the macro and its abstract
CELLS := core bias ibazero

layout: venv
	$(PY) layout/core.py
	$(PY) layout/bias.py
	$(PY) layout/top.py
	$(PY) layout/lef.py build/gds/ibazero.gds --out build/lef/ibazero.lef

lvs: layout
	@for cell in $(CELLS); do \
		$(PY) layout/lvs.py --gds build/gds/$$cell.gds --schematic design/$$cell.spice --cell $$cell \
			--out build/lvs/$$cell || exit 1; \
	done

rules: layout
	@for cell in $(CELLS); do \
		$(PY) layout/rules.py build/gds/$$cell.gds || exit 1; \
	done

layout-plot: layout
	$(PY) layout/plot.py build/gds/core.gds --out doc/core_layout.png
	$(PY) layout/plot.py build/gds/ibazero.gds --out doc/macro_layout.png

# checks of CI
test: pytest lvs rules signoff

pytest: venv
	$(PY) -m pytest -v tests

signoff: venv model layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "open items in signoff/pending:"
	@grep -v -e '^#' -e '^$$' signoff/pending || echo "none"

clean:
	rm -rf build
