# Brown-out detector and power-on reset
SHELL := /bin/bash

PYTHON ?= python3
CONFIG := signoff/bod.toml

.PHONY: demo test unit signoff supply npn clean

demo:
	signoff sim $(CONFIG) function --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "signoff/pending lists what is not met yet:"
	@cat signoff/pending
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' && exit $$status; exit 1

supply:
	$(PYTHON) benches/gen_supply_path.py

npn:
	$(PYTHON) ip/gen_npn_arrays.py

clean:
	rm -rf build
