PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv

.PHONY: all tables rtl layout extracted coefficients sim check test signoff pending datasheet flow time-ss window-shift solver-shift tone model-sweep clean

all: tables rtl layout extracted

tables: build/gmid/.done

build/gmid/.done: scripts/gmid_tables.py
	$(PYTHON) scripts/gmid_tables.py --out build/gmid
	touch $@

rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s cal_ctrl_cosim $(RTL)

layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.py spice/vco.spice
	$(PYTHON) layout/vco.py $@

# the drawn vco for simulation: magic's netlist with its parallel fingers merged
extracted: build/extracted/vco_merged.spice

build/extracted/vco_merged.spice: build/layout/vco.gds layout/extract.toml scripts/merge_extracted.py
	signoff extract layout/extract.toml vco
	$(PYTHON) scripts/merge_extracted.py build/extracted/vco.spice $@

coefficients:
	$(PYTHON) scripts/loop_coefficients.py --write doc/loop_coefficients.rst

# typical converter: coarse bits held, three DC inputs
sim: rtl extracted
	signoff sim signoff/nipringadc.toml adc_fixed --corner tt | tee build/sim.log
	@grep -E '^adc_fixed tt:' build/sim.log | tr ' ' '\n' | grep -E '^code_'

test:
	$(PYTHON) -m pytest -q tests

# the verdict is signoff's exit status, so no pipe may hide it. the configurations run side
# by side, because the vco's drawn checks and bench would otherwise wait for the converter's
signoff: rtl layout extracted
	@mkdir -p build; rm -f build/signoff-*.rc; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc ) & \
	done; wait; status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/signoff-$$name.log; \
	  rc=$$(cat build/signoff-$$name.rc 2>/dev/null || echo 1); \
	  [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff pending

# the datasheet and its plots from the last whole signoff run; COMMIT names the run's commit
COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) scripts/datasheet.py --run build/signoff --commit $(COMMIT) --write doc/datasheet.rst --plots doc/datasheet

# cal_ctrl through the stock OpenROAD flow, about five minutes on two threads
flow:
	scripts/logic_flow.sh

# 1 us of converter transient at ss, timed
time-ss: rtl extracted
	mkdir -p runs
	scripts/time_ss.sh > runs/time_ss.txt 2>&1; status=$$?; cat runs/time_ss.txt; exit $$status

# adc_fixed window moved by 0, 8 and 16 clocks
window-shift: rtl extracted
	mkdir -p runs
	scripts/window_shift.sh > runs/window_shift.txt 2>&1; status=$$?; cat runs/window_shift.txt; exit $$status

# adc_fixed at tt with the project's solver settings and with ngspice's defaults
solver-shift: rtl extracted
	mkdir -p runs
	scripts/solver_shift.sh > runs/solver_shift.txt 2>&1; status=$$?; cat runs/solver_shift.txt; exit $$status

# adc_tone at tt: sndr and harmonics of a -6 dBFS tone on the transistor converter, four tone phases side by side
TONE_RUN := build/signoff/nipringadc.sim.adc_tone/spec/adc_tone/tt
tone: extracted
	mkdir -p runs
	( echo "adc_tone at tt, $$(date -u +%Y-%m-%dT%H:%MZ), commit $$(git rev-parse --short HEAD)"; start=$$(date +%s); \
	  signoff sim signoff/nipringadc.toml adc_tone --corner tt; status=$$?; \
	  echo "wall time of the signoff sim call: $$(( $$(date +%s) - start )) s"; \
	  for phase in 0 90 180 270; do echo "phase $$phase: $$(grep -h 'Transient analysis time' $(TONE_RUN)/phase_$$phase/adc_tone.log)"; done; \
	  exit $$status ) > runs/adc_tone.txt 2>&1; \
	status=$$?; cat runs/adc_tone.txt; exit $$status

# the loop model over dc input, tone level and overload, at sample 1 of each corner of a model_sndr run
MODEL_RUN ?= build/signoff/nipringadc/spec/model_sndr
model-sweep:
	mkdir -p runs
	$(PYTHON) -m model.sweep $(foreach corner,tt ss ff,--corner $(corner)=$(MODEL_RUN)/$(corner)_sample_1/model_parameters.json) > runs/model_sweep.txt 2>&1; status=$$?; cat runs/model_sweep.txt; exit $$status

clean:
	rm -rf build
