# rapldo
PYTHON ?= python3
CONFIG = signoff/rapldo.toml

.PHONY: test unit signoff function plots clean

# unit tests and the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# whole regulator at typical, with its waveform plot
function:
	signoff sim $(CONFIG) function --corner typical
	$(PYTHON) tools/plot_function.py

clean:
	rm -rf build
