# rapldo
PYTHON ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS = build/gds/rapldo_core.gds
COUT_GDS = build/gds/rapldo_cout.gds
MACRO_GDS = build/gds/rapldo.gds
LEF = build/lef/rapldo_core.lef
MACRO_LEF = build/lef/rapldo.lef
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: setup test unit gds lef lef_table signoff function layout_picture datasheet_plots crossings crossing-runs clean
.DELETE_ON_ERROR:

# Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# unit tests, the drawn layouts and the whole sign-off
test: setup unit gds signoff

unit:
	$(PYTHON) -m pytest -v tests

# drawn core, output capacitor and macro
gds: $(GDS) $(MACRO_GDS)

$(GDS): layout/rapldo_core.py
	mkdir -p build/gds
	$(PYTHON) layout/rapldo_core.py $@

$(COUT_GDS): layout/rapldo_cout.py
	mkdir -p build/gds
	$(PYTHON) layout/rapldo_cout.py $@

$(MACRO_GDS): layout/rapldo.py $(GDS) $(COUT_GDS)
	$(PYTHON) layout/rapldo.py --core $(GDS) --cout $(COUT_GDS) $@

# LEF abstracts of the drawn core and the macro
lef: $(LEF) $(MACRO_LEF)

# Any drawn cell's GDS gives its LEF the same way, and layout/lef.tcl holds the pins' class and use.
build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p build/lef
	CELL=$* GDS=$< LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl \
		< /dev/null > build/lef/$*.log 2>&1 || { tail -n 20 build/lef/$*.log; exit 1; }
	grep -E '^(ports of|wrote)' build/lef/$*.log

# pin table of the datasheet, from the core's LEF
lef_table: $(LEF)
	$(PYTHON) tools/lef_pins.py $(LEF) --output doc/rapldo_core_pins.rst

# every configuration in signoff/, each to its verdict
signoff: gds lef
	mkdir -p build
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config | tee build/$$name.log; \
	    tail -n 1 build/$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# whole regulator at typical, with its waveform plot
function: setup gds
	signoff sim signoff/rapldo.toml function --corner typical
	$(PYTHON) tools/plot_function.py

# picture of the drawn core
layout_picture: gds
	$(PYTHON) doc/layout_picture.py $(GDS)

# datasheet curves from the last whole sign-off run of signoff/rapldo.toml
datasheet_plots: setup
	$(PYTHON) tools/plot_datasheet.py build/signoff/rapldo --out doc

# range crossings, outside CI
# Each run records its exit code and never stops make, so every run is made before the table is written.
# The table script exits non-zero if any run failed to simulate.
CROSSINGS_CONFIG = crossings/rapldo_crossings.toml
CROSSINGS_JOBS ?= 2
CROSSINGS = slow_hot fast_cold fast_hot_low slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES = bias_block ota_block output_stage_block function wake powerup overload enable_levels stability psrr regulation loadstep mode_change
CROSSING_RUNS = $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).rc))

crossings: gds
	rm -rf build/crossings
	mkdir -p build/crossings
	date -u '+%Y-%m-%d %H:%M UTC' > build/crossings/date
	$(MAKE) --no-print-directory -j$(CROSSINGS_JOBS) crossing-runs
	$(PYTHON) tools/crossings_table.py --config $(CROSSINGS_CONFIG) --crossings "$(CROSSINGS)" \
		--benches "$(CROSSING_BENCHES)" --schematic-benches "bias_block ota_block output_stage_block" \
		build/crossings doc/crossings_table.rst

crossing-runs: $(CROSSING_RUNS)

build/crossings/%.rc:
	@stem=$*; bench=$${stem%%.*}; corner=$${stem#*.}; \
	echo "running $$bench at $$corner"; \
	signoff sim -j 1 --out build/crossings/$* $(CROSSINGS_CONFIG) $$bench --corner $$corner \
		> build/crossings/$*.log 2>&1; \
	echo $$? > $@; \
	echo "finished $$bench at $$corner, exit $$(cat $@)"

clean:
	rm -rf build
