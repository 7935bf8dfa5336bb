# ESTAM: make runs the main job (the modulator at typical with a default DC input);
# make test runs what CI runs: the measurement code's tests, then signoff on every configuration.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN_FS ?= 0.9
FSR ?= 0
PYTHON ?= python3

.PHONY: all run test pytest signoff pending

all: run

# The modulator on transistors at typical, DC input VIN_FS of full scale in range FSR:
# prints the decoded value, the engage count, the swing margin and the supply power.
run:
	signoff sim signoff/estam.toml mod_dc --corner tt --at vdd=1.8 --at fsr=$(FSR) --at vin_fs=$(VIN_FS) -j 1

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. A FAIL or ERROR verdict stops make; the pending list is printed.
signoff:
	@set -e; for c in $(CONFIGS); do echo "=== signoff run $$c"; signoff run $$c; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "=== signoff/pending (what is not met or not built yet)"; cat signoff/pending
