# henfiber-rx: `make` runs the receiver at tt, `make test` is what CI runs.
PYTHON ?= python3
VENV := build/venv
ACTIVATE := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
CONFIG := signoff/henfiber_rx.toml
BER_RUN := build/signoff/henfiber_rx.sim.ber/spec/ber/tt

.PHONY: all venv test pytest signoff tables patterns clean

all: venv
	$(ACTIVATE) signoff sim $(CONFIG) ber --corner tt
	$(ACTIVATE) SIGNOFF_DIR=$(BER_RUN) python -m henfiber_meas eye-plot --data ber.dat \
		--bits tests/cases/prbs7.bits --ui 10e-9 --first 300 --last 553 --vdd 1.8 \
		--out $(CURDIR)/build/eye.png

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[plot,test]'
	touch $@

test: pytest signoff

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv
	$(ACTIVATE) signoff run $(CONFIG)

tables:
	$(PYTHON) tools/tables.py --out build/tables

patterns:
	$(PYTHON) tools/prbs7.py

clean:
	rm -rf build
