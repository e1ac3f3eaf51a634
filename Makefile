PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export GLIMMER_WORKERS

ifeq ($(origin WORKERS),command line)
$(error WORKERS is not read; set GLIMMER_WORKERS=N, which make and python3 -m glimmerdelay both take)
endif

.PHONY: library devices dma study solver-library test ci-library ci-devices ci-dma ci-study ci-solver install bench

install: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB
library: devices dma study
	$(PY) -m glimmerdelay library --config config/library.toml
	$(PY) -m glimmerdelay verilog --build build/library --corner tt_0p70v
	$(PY) -m glimmerdelay pending --build build/library
	signoff run signoff/library.toml; status=$$?; \
	$(PY) -m glimmerdelay report --build build/library --signoff build/signoff/library/report.json \
		--out reports/library_0p70v.md; exit $$status

devices: install
	$(PY) -m glimmerdelay devices --config config/devices.toml \
		--report reports/devices.md

dma: install
	$(PY) -m glimmerdelay dma --config config/dma.toml --report reports/dma.md

# The study reads the device tables
study: devices
	$(PY) -m glimmerdelay dma-study --config config/dma_study.toml
	$(PY) -m glimmerdelay report --study build/dma_study --out reports/dma_study.md

# VALIDATION BUILDS
# The solver reads the device tables, and nothing it writes comes from an ngspice run
solver-library: devices
	$(PY) -m glimmerdelay library --config config/library_solver.toml
	$(PY) -m glimmerdelay verilog --build build/library_solver --corner tt_0p50v --out build/library_solver/verilog
	$(PY) -m glimmerdelay pending --build build/library_solver
	$(PY) -m glimmerdelay throughput --config config/throughput.toml
	signoff run signoff/library_solver.toml; status=$$?; \
	$(PY) -m glimmerdelay report --build build/library_solver --signoff build/signoff/library_solver/report.json \
		--throughput build/throughput/summary.json --out reports/solver_0p50v.md; exit $$status

# WHAT CI RUNS
ci-library: install
	$(PY) -m glimmerdelay library --config config/ci.toml

ci-devices: install
	$(PY) -m glimmerdelay devices --config config/devices.toml

ci-dma: install
	$(PY) -m glimmerdelay dma --config config/dma.toml

ci-study: ci-devices
	$(PY) -m glimmerdelay dma-study --config config/dma_study_ci.toml
	$(PY) -m glimmerdelay report --study build/ci_study --out build/ci_study/report/dma_study.md

ci-solver: ci-devices
	$(PY) -m glimmerdelay library --config config/ci_solver.toml
	$(PY) -m glimmerdelay verilog --build build/ci_solver --corner tt_0p50v --out build/ci_solver/verilog

test: ci-library ci-devices ci-dma ci-study ci-solver
	$(PY) -m pytest -q tests
	$(PY) -m glimmerdelay pending --build build/ci
	$(PY) -m glimmerdelay pending --build build/ci_solver
	@echo "signoff/pending:"; cat signoff/pending
	signoff run signoff/solver.toml
	signoff run signoff/ci.toml

bench: ci-library ci-solver
	$(PY) -m glimmerdelay bench --build build/ci
	$(PY) -m glimmerdelay bench --build build/ci_solver
