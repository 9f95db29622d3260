# rapldo
PYTHON ?= python3
CONFIG = signoff/rapldo.toml

.PHONY: setup test unit signoff function crossings crossing-runs clean

# Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# unit tests and the whole sign-off
test: setup unit signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# whole regulator at typical, with its waveform plot
function: setup
	signoff sim $(CONFIG) function --corner typical
	$(PYTHON) tools/plot_function.py

# range crossings, outside CI
# Each run records its exit code and never stops make, so every run is made before the table is written.
# The table script exits non-zero if any run failed to simulate.
CROSSINGS_CONFIG = crossings/rapldo_crossings.toml
CROSSINGS = slow_hot fast_cold fast_hot_low slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES = bias_block ota_block output_stage_block function wake stability psrr regulation
CROSSING_RUNS = $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).rc))

crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	date -u '+%Y-%m-%d %H:%M UTC' > build/crossings/date
	$(MAKE) --no-print-directory -j2 crossing-runs
	$(PYTHON) tools/crossings_table.py --config $(CROSSINGS_CONFIG) --crossings "$(CROSSINGS)" \
		--benches "$(CROSSING_BENCHES)" build/crossings doc/crossings_table.rst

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
