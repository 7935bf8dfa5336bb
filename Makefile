# make: the main job, the modulator on transistors at typical with a default DC input.
# make test: what CI runs (the measurement code's tests, the drawn block, signoff on every configuration).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN_FS ?= 0.9
FSR ?= 0
PYTHON ?= python3
KLAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all run test pytest layout signoff pending det300 crossings

all: run

# the decoded value, engage count, decision errors, swing margin and supply power
run: layout
	signoff sim signoff/estam.toml mod_dc --corner tt --at vdd=1.8 --at temp=27 --at fsr=$(FSR) --at vin_fs=$(VIN_FS) -j 1

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

layout: build/gds/int2.gds

build/gds/int2.gds: layout/int2.py
	$(KLAYOUT_PY) layout/int2.py $@

# every configuration, whole, one after the other, each with as many simulations at a time as
# tools/jobs.py measures this machine to serve best (JOBS=N skips the measurement); every log is
# printed whole at the end; a FAIL or ERROR verdict fails
JOBS ?=
signoff: layout
	@mkdir -p build/logs
	@if [ -n "$(JOBS)" ]; then echo "jobs = $(JOBS)" > build/logs/jobs.txt; \
	  else $(PYTHON) tools/jobs.py > build/logs/jobs.txt || { cat build/logs/jobs.txt; exit 1; }; fi
	@cat build/logs/jobs.txt
	@j=$$(sed -n 's/^jobs = //p' build/logs/jobs.txt); status=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); s=$$(date +%s); \
	  echo "=== signoff run -j $$j $$c (log build/logs/$$n.log)"; \
	  signoff run -j $$j $$c > build/logs/$$n.log 2>&1 || status=1; \
	  echo "=== $$c: $$(( $$(date +%s) - s )) s"; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "=== signoff run $$c"; cat build/logs/$$n.log; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "=== $$c: the benches' run time as a sum ($$j at a time)"; \
	  $(PYTHON) tools/ci_budget.py build/signoff/$$n/spec $$j || status=1; done; \
	echo "=== the modulator runs' Newton iterations by corner"; \
	$(PYTHON) tools/run_counts.py build/signoff/estam/spec mod_dc mod_swing agree || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "=== signoff/pending (what is not met or not built yet)"; cat signoff/pending

# outside CI: the detector under 300 mismatch samples at both temperatures; the worst of each row
# stands in build/det300/spec/table.md
DET_TEMPS ?= -40,105
DET_J ?= 8
det300:
	signoff sim signoff/estam.toml det_mc --corner ss_hot --at temp=$(DET_TEMPS) --samples 300 -j $(DET_J) --out build/det300
	cat build/det300/spec/table.md

# outside CI: each block's shortest bench at the crossings of the specification's ranges
CROSS_J ?= 8
crossings:
	$(PYTHON) tools/crossings.py -j $(CROSS_J)
