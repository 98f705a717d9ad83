PYTHON ?= python3
CONFIG := signoff/pufquadlc.toml

.PHONY: all pydeps gmid test signoff tt pending sweeps clean

all: pydeps rtl gmid layout extract

# A fresh clone on a design machine may lack the Python packages that the benches import.
pydeps:
	@$(PYTHON) -c "import numpy, scipy, gdstk, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet -r requirements.txt

include mk/*.mk

gmid: build/gmid/tt_nfet_01v8_l0.15.csv

build/gmid/tt_nfet_01v8_l0.15.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

# whole macro at the typical corner, with its figures; the benches simulate the extracted core
tt: pydeps rtl extract
	signoff sim $(CONFIG) freq --corner tt
	signoff sim $(CONFIG) top --corner tt
	signoff sim $(CONFIG) power --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
