# pilot-wake: make sim (the main job) and make test (what CI runs).
#   make sim    builds the logic, runs the cal bench at tt (whole circuit, band_cal in
#               d_cosim), prints its figures and writes doc/cal_tt.png
#   make test   pytest, the whole sign-off (signoff run of every configuration in
#               signoff/), then the pending list
#   make layout the drawn core's GDS (layout/vco_core.py, KLayout with the kit's PCells)
#   make reduced the drawn leaves extracted (signoff extract) and their fingers merged
#               (layout/reduce.py): the netlists the macro's benches simulate
#   make dc     the DC table of the bias loop (DR-1) at the four corners
#   make blocks the CML chain's, the bias block's and the bank's own decks at the four corners
#   make table  the model bench at the four corners, then model/freq_table.txt (the model's
#               code-by-varactor table, a generated file: model/table.py)
#   make plots  the datasheet's plots from the last `signoff run` (build/signoff/pilot_wake)
#   make venv   the project's own Python environment (build/venv: requirements.txt), which
#               every target that runs Python uses; made on first use by sim and test
# signoff is a tool the project needs: only its last line SIGNOFF PASS is signed off.

CONFIG := signoff/pilot_wake.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The project's Python (numpy, scipy, matplotlib, pytest: requirements.txt) lives in its own
# environment under build/, made from the system's Python on first use, so that a fresh
# machine needs nothing installed by hand; its bin/ comes first on PATH for every recipe, and
# so for the post scripts and command benches that signoff starts (`python3 ...`).
VENV := $(CURDIR)/build/venv
PY_BASE ?= $(firstword $(wildcard /usr/bin/python3) python3)
export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mpl

.PHONY: all venv logic layout reduced sim test pytest signoff dc blocks table plots clean
all: sim

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	@[ -x $(VENV)/bin/python3 ] || $(PY_BASE) -m venv $(VENV) || { \
	  echo "make venv: '$(PY_BASE) -m venv' failed: install Python's venv module (Debian: python3-venv)" >&2; exit 1; }
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

logic:
	$(MAKE) -C logic

layout:
	klayout -zz -r layout/vco_core.py

DRAWN := vco_pair startup
reduced: layout
	mkdir -p build/reduced
	for c in $(DRAWN); do signoff extract signoff/$$c.toml $$c && \
	  python3 layout/reduce.py build/extracted/$$c.spice build/reduced/$$c.spice || exit 1; done

# the plot goes under build/ (the datasheet's own plots change only through `make plots`)
sim: venv logic reduced
	signoff sim $(CONFIG) cal --corner tt --samples 0
	python3 benches/plot_cal.py build/signoff/pilot_wake.sim.cal/spec/cal/tt/cal.raw -o build/cal_tt.png
	@echo "make sim: the calibration plot is build/cal_tt.png"

pytest: venv
	python3 -m pytest -q

# every configuration runs whole, and the target fails if any of them failed. The drawn
# leaves' configurations (a few minutes each, on one core) run beside the macro's, which
# takes every core (the few minutes of overlap share them); each leaf writes its own log,
# printed once all have ended.
LEAF_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
signoff: venv logic reduced
	mkdir -p build/logs; pids=""; for c in $(LEAF_CONFIGS); do \
	  signoff run -j 1 $$c > build/logs/$$(basename $$c .toml).log 2>&1 & pids="$$pids $$!"; done; \
	rc=0; echo "---- signoff run $(CONFIG)"; signoff run -j $$(nproc) $(CONFIG) || rc=1; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(LEAF_CONFIGS); do echo "---- signoff run $$c"; cat build/logs/$$(basename $$c .toml).log; done; exit $$rc

test: pytest signoff
	@echo "---- signoff/pending: rows, cells and faults not met or not built yet ----"
	@cat signoff/pending

dc: venv reduced
	for c in $(CORNERS); do signoff sim $(CONFIG) dc --corner $$c || exit 1; done

blocks: venv reduced
	for c in $(CORNERS); do for b in blk_cml blk_bias blk_bank; do \
	  signoff sim $(CONFIG) $$b --corner $$c || exit 1; done; done

# the model bench at each corner at once (one ngspice thread each), then the table
table: venv reduced
	pids=""; for c in $(CORNERS); do signoff sim $(CONFIG) model --corner $$c --out build/signoff/table_$$c \
	  > build/table_$$c.log 2>&1 & pids="$$pids $$!"; done; rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	  [ $$rc -eq 0 ] || { tail -n 5 build/table_*.log; exit 1; }
	python3 model/table.py model/freq_table.txt $(foreach c,$(CORNERS),build/signoff/table_$(c)/spec/model/$(c))

RUN := build/signoff/pilot_wake/spec
plots: venv
	python3 benches/plot_startup.py $(RUN)/startup -o doc/startup_corners.png
	python3 model/plot_model.py $(RUN)/model -o doc
	python3 benches/plot_hop.py $(RUN)/hop/tt/hop.raw -o doc/hop_tt.png
	python3 benches/plot_cal.py $(RUN)/cal/tt/cal.raw -o doc/cal_tt.png
	python3 benches/plot_tank.py $(RUN) -o doc

clean:
	rm -rf build
