# Brown-out detector and power-on reset
SHELL := /bin/bash

PYTHON ?= python3
CONFIG := signoff/bod.toml

.PHONY: demo test unit signoff mismatch share crossings supply npn clean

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

# 200 mismatch samples of the falling threshold at each corner, on the threshold bench, outside CI
# Every corner runs even after a missed row, and the target fails at the end
mismatch:
	rm -rf build/mismatch
	status=0; \
	for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/mismatch.toml threshold --corner $$corner --samples 200 --out build/mismatch/$$corner || status=1; \
	done; \
	$(PYTHON) benches/mismatch.py build/mismatch/tt build/mismatch/ss_cold build/mismatch/ff_hot || status=1; \
	exit $$status

# Each device group's share of the threshold's sigma, 40 samples at tt, outside CI
share:
	$(PYTHON) benches/mismatch_share.py --samples 40

# Each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_hot ff_cold ff_hot_low tt_res_bcs_hbt_wcs tt_res_wcs_hbt_bcs
crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml dc bg_dc cmp_dc div_dc flt_delay out_lowrail --corner $$corner \
	    --samples 0 --out build/crossings/$$corner | tee build/crossings/$$corner.log || exit 1; \
	done
	$(PYTHON) benches/crossings.py build/crossings doc/crossings.rst

supply:
	$(PYTHON) benches/gen_supply_path.py

npn:
	$(PYTHON) ip/gen_npn_arrays.py

clean:
	rm -rf build
