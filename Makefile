# rapldo
PYTHON ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS = build/gds/rapldo_core.gds

.PHONY: setup test unit gds signoff function layout_picture clean

# Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# unit tests, the drawn core and the whole sign-off
test: setup unit gds signoff

unit:
	$(PYTHON) -m pytest -v tests

# drawn core
gds: $(GDS)

$(GDS): layout/rapldo_core.py
	mkdir -p build/gds
	$(PYTHON) layout/rapldo_core.py $@

# every configuration in signoff/, each to its verdict
signoff: gds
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

clean:
	rm -rf build
