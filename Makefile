# rapldo
PYTHON ?= python3
CONFIG = signoff/rapldo.toml

.PHONY: setup test unit signoff function clean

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

clean:
	rm -rf build
