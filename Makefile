PYTHON ?= python3
CONFIG := signoff/pufquadlc.toml

.PHONY: all gmid test signoff tt pending sweeps clean

all: rtl gmid layout extract

include mk/*.mk

gmid: build/gmid/tt_nfet_01v8_l0.15.csv

build/gmid/tt_nfet_01v8_l0.15.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

# whole macro at the typical corner, with its figures
tt: rtl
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
