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
.PHONY: model model-build model_benchmark model_params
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

# pin tables of the datasheet, from the LEFs
lef_table: $(LEF) $(MACRO_LEF)
	$(PYTHON) tools/lef_pins.py $(LEF) --output doc/rapldo_core_pins.rst
	$(PYTHON) tools/lef_pins.py $(MACRO_LEF) --output doc/rapldo_pins.rst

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

# pictures of the drawn core and macro
layout_picture: gds
	$(PYTHON) doc/layout_picture.py $(GDS)
	$(PYTHON) doc/layout_picture.py $(MACRO_GDS) --output doc/rapldo_layout.png --width 800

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
	$(PYTHON) tools/results_table.py --config $(CROSSINGS_CONFIG) --crossings "$(CROSSINGS)" \
		--benches "$(CROSSING_BENCHES)" --schematic-benches "bias_block ota_block output_stage_block" \
		--output doc/crossings_table.rst build/crossings

crossing-runs: $(CROSSING_RUNS)

build/crossings/%.rc:
	@stem=$*; bench=$${stem%%.*}; corner=$${stem#*.}; \
	echo "running $$bench at $$corner"; \
	signoff sim -j 1 --out build/crossings/$* $(CROSSINGS_CONFIG) $$bench --corner $$corner \
		> build/crossings/$*.log 2>&1; \
	echo $$? > $@; \
	echo "finished $$bench at $$corner, exit $$(cat $@)"

# real-number model in Icarus and Verilator, with no PDK, ngspice or Python
# Keep VERILATOR_FLAGS equal to the model bench's build.
CORNER ?= typical
MODEL_CORNERS = typical slow_cold fast_hot fast_cold
MODEL_SOURCES = model/rapldo.sv model/rapldo_tb.sv
VERILATOR_FLAGS = --binary --timing -Wall --x-assign 0 --x-initial 0 -j 1 --top-module rapldo_tb
BENCHMARK_RUN = +t_enable=10e-6 +t_toggle=10e-6 +t_stop=1e-3 +t_sample=10e-9 +rload=1.2e3
SIGNOFF_RUN ?= build/signoff/rapldo

model-build:
	mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/rapldo_tb.vvp $(MODEL_SOURCES)
	verilator $(VERILATOR_FLAGS) --Mdir build/model/verilator -o rapldo_tb $(MODEL_SOURCES) > build/model/verilator.log

# wake-up at 1 mA from model/params/$(CORNER).txt, traces in build/model
model: model-build
	vvp -n build/model/rapldo_tb.vvp +params=model/params/$(CORNER).txt +trace=build/model/icarus_$(CORNER).txt
	build/model/verilator/rapldo_tb +params=model/params/$(CORNER).txt +trace=build/model/verilator_$(CORNER).txt
	@echo "traces in build/model/icarus_$(CORNER).txt and build/model/verilator_$(CORNER).txt"

# simulated time per second of wall time, 1 ms with EN toggled every 10 us at 1 mA
model_benchmark: model-build
	@iverilog -V 2>&1 | head -n 1
	@verilator --version
	@date -u '+%Y-%m-%d %H:%M UTC'
	@for simulator in icarus verilator; do \
	    if [ $$simulator = icarus ]; then run="vvp -n build/model/rapldo_tb.vvp"; \
	    else run="build/model/verilator/rapldo_tb"; fi; \
	    start=$$(date +%s.%N); \
	    $$run +params=model/params/typical.txt +trace=build/model/benchmark_$$simulator.txt $(BENCHMARK_RUN) \
	        > build/model/benchmark_$$simulator.log || exit 1; \
	    end=$$(date +%s.%N); \
	    awk -v start=$$start -v end=$$end -v name=$$simulator \
	        'BEGIN { printf "%s: 1000 us in %.2f s, %.1f us per second\n", name, end - start, 1000 / (end - start) }'; \
	done

# parameter files from the last sign-off run, after a circuit change
model_params:
	@for corner in $(MODEL_CORNERS); do \
	    test -f $(SIGNOFF_RUN)/spec/model/$$corner/params/$$corner.txt \
	        || { echo "no parameter file at $$corner in $(SIGNOFF_RUN)"; exit 1; }; \
	done
	mkdir -p model/params
	for corner in $(MODEL_CORNERS); do \
	    cp $(SIGNOFF_RUN)/spec/model/$$corner/params/$$corner.txt model/params/$$corner.txt; \
	done

clean:
	rm -rf build
