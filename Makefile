PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
# An undefined variable would be exported empty, which the commands refuse
ifdef GLIMMER_WORKERS
export GLIMMER_WORKERS
endif

ifeq ($(origin WORKERS),command line)
$(error WORKERS is not read; set GLIMMER_WORKERS=N, which make and python3 -m glimmerdelay both take)
endif

.PHONY: library devices dma study solver-library test ci-library ci-low ci-paths ci-devices ci-dma ci-study ci-solver \
	install bench waveforms transient-study

install: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

CORNERS := 0p70v 0p55v 0p45v 0p40v 0p35v 0p30v
LOW := 0p40v 0p35v 0p30v

# MAIN JOB
# Every corner is signed off and reported, and the job fails afterwards if any corner failed
library: devices dma study
	$(PY) -m glimmerdelay library --config config/library.toml
	$(PY) -m glimmerdelay verilog --build build/library --corner tt_0p70v
	for corner in $(filter-out 0p70v,$(CORNERS)); do \
		$(PY) -m glimmerdelay verilog --build build/library --corner tt_$$corner \
			--out build/library/verilog/tt_$$corner || exit 1; \
	done
	$(PY) -m glimmerdelay pending --build build/library
	status=0; $(PY) -m glimmerdelay paths --config config/paths.toml --build build/library --report reports/paths.md \
		|| status=1; \
	for corner in $(CORNERS); do \
		signoff run signoff/library_$$corner.toml || status=1; \
		$(PY) -m glimmerdelay report --build build/library --corner tt_$$corner \
			--signoff build/signoff/library_$$corner/report.json --out reports/library_$$corner.md || status=1; \
	done; \
	$(PY) -m glimmerdelay report --corners build/library --signoff 'build/signoff/library_{supply}/report.json' \
		--before reports/library_0p70v_ramp.md --out reports/library_low.md || status=1; \
	exit $$status

# Driver waveforms of every corner, into config/waveforms.toml and the signoff configuration of each corner
waveforms: install
	for corner in $(CORNERS) 0p50v; do $(PY) -m glimmerdelay waveform --corner tt_$$corner || exit 1; done

# Transient step and abstol of every corner against a reference run, for config/corners.toml
transient-study: install
	status=0; for corner in $(CORNERS); do \
		$(PY) -m glimmerdelay transient-study --config config/transient_study.toml --corner tt_$$corner || status=1; \
	done; exit $$status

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

ci-low: install
	$(PY) -m glimmerdelay library --config config/ci_low.toml
	for corner in $(LOW); do \
		$(PY) -m glimmerdelay verilog --build build/ci_low --corner tt_$$corner --out build/ci_low/verilog/tt_$$corner \
			|| exit 1; \
	done

# Timed paths of the CI sample at 0.70 V and of the 0.35 V corner, whose extra cells let the design map
ci-paths: ci-library ci-low
	$(PY) -m glimmerdelay paths --config config/paths.toml --build build/ci --report build/ci/paths/report.md
	$(PY) -m glimmerdelay paths --config config/paths.toml --build build/ci_low --corner tt_0p35v \
		--report build/ci_low/paths/report.md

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

test: ci-library ci-low ci-paths ci-devices ci-dma ci-study ci-solver
	$(PY) -m pytest -q tests
	$(PY) -m glimmerdelay pending --build build/ci
	$(PY) -m glimmerdelay pending --build build/ci_low
	$(PY) -m glimmerdelay pending --build build/ci_solver
	@echo "signoff/pending:"; cat signoff/pending
	signoff run signoff/solver.toml
	for corner in $(LOW); do signoff run signoff/ci_$$corner.toml || exit 1; done
	signoff run signoff/ci.toml

bench: ci-library ci-low ci-solver
	$(PY) -m glimmerdelay bench --build build/ci
	$(PY) -m glimmerdelay bench --build build/ci_low
	$(PY) -m glimmerdelay bench --build build/ci_solver
