# okaloop: benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/okaloop.toml

.PHONY: all typical test signoff sweep spectrum clean

all: test

# the modulator at typical: DC transfer in the 40 MHz mode
typical:
	signoff sim $(CONFIG) xfer40 --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sweep:
	$(PYTHON) tools/coefficient_sweep.py
	$(PYTHON) tools/coefficient_sweep.py --check 0.80 1.60 0.70
	$(PYTHON) tools/coefficient_sweep.py --check 0.80 1.60 0.70 --clock 20e6

# 8192-sample transistor spectrum at typical, 40 MHz mode (about nine CPU hours)
spectrum:
	signoff sim $(CONFIG) spectrum40 --corner tt --samples 0

clean:
	rm -rf build
