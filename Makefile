# BISMOD: build, main job and tests.
#   make rtl    synthesise the wake-up control to kit standard cells and write its SPICE netlist
#   make sim    the main job: the whole modulator at the typical corner on one DC input (VIN_FRAC)
#   make test   build everything from source, then `signoff run` on each configuration in signoff/ (bismod in
#               the foreground, the others side by side with it)
#   make cosim  the wake-up control's d_cosim image (the long loop benches' view of its synchronous logic)
#   make layout the first integrator's leaves ota1 and int1_sc drawn by layout/int1.py (build/gds)
#   make layout-png  docs/int1_layout.png, the drawn pair for the docs (committed; layout/png.py)
#   make model-test  the loop model's own tests (tests/model/test_model.py; prints failures = N)
#   make rate   what a simulated microsecond of the whole loop costs, at tt and ss_cold (simulation budget)
#   make r2     the whole loop at tt with vin at 2 % and 98 % of VDD (design review R2: OTA1's input common mode)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
VIN_FRAC ?= 0.3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR := /tmp

.PHONY: all rtl cosim layout layout-png model-test sim rate r2 test clean

all: rtl cosim layout

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
LAYOUT_SRC := $(filter-out layout/png.py,$(wildcard layout/*.py))

layout: build/gds/ota1.gds

build/gds/ota1.gds: $(LAYOUT_SRC)
	@mkdir -p build/gds
	klayout -zz -r layout/int1.py

layout-png: build/gds/ota1.gds layout/png.py
	klayout -zz -r layout/png.py

rtl: build/rtl/wake_ctrl.spice

build/rtl/wake_ctrl.json: rtl/wake_ctrl.sv scripts/synth_wake_ctrl.tcl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c scripts/synth_wake_ctrl.tcl

build/rtl/wake_ctrl.spice: build/rtl/wake_ctrl.json scripts/netlist2spice.py
	python3 scripts/netlist2spice.py $< wake_ctrl $(STDCELL_SPICE) \
	  clk,en,rst_n,vbit,gclk,pd,hold,dout,valid > $@.tmp && mv $@.tmp $@

cosim: build/cosim/wake_ctrl.vvp

build/cosim/wake_ctrl.vvp: rtl/wake_ctrl.sv benches/cosim/sg13g2_lgcp_1.v benches/cosim/timescale.v scripts/build_cosim.sh
	scripts/build_cosim.sh

sim: rtl cosim layout
	signoff sim signoff/bismod.toml loop_dc --corner tt --at vin_frac=$(VIN_FRAC)

rate: rtl cosim
	signoff sim benches/rate.toml rate --corner tt,ss_cold

r2: rtl cosim
	signoff sim signoff/bismod.toml loop_dc --corner tt --at vin_frac=0.02,0.98

model-test:
	python3 tests/model/test_model.py

test: rtl cosim layout model-test
	@set -o pipefail; status=0; mkdir -p build; \
	for c in $(filter-out signoff/bismod.toml,$(CONFIGS)); do \
	  n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/$$n.signoff.log 2>&1; echo $$? > build/$$n.signoff.rc ) & \
	done; \
	echo "=== signoff run signoff/bismod.toml (the other configurations side by side, their output after it)"; \
	signoff run signoff/bismod.toml || status=1; \
	wait; \
	for c in $(filter-out signoff/bismod.toml,$(CONFIGS)); do \
	  n=$$(basename $$c .toml); \
	  echo "=== signoff run $$c"; cat build/$$n.signoff.log; \
	  [ "$$(cat build/$$n.signoff.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "=== run time of each bench run (wall seconds, from its deck to its log's last write; one core a run)"; \
	total=0; \
	while read -r f; do \
	  d=$$(dirname "$$f"); [ -f "$$d/run.log" ] || continue; \
	  s=$$(( $$(stat -c %Y "$$d/run.log") - $$(stat -c %Y "$$f") )); total=$$(( total + s )); \
	  echo "$$s s  $${d#build/signoff/}"; \
	done < <(find build/signoff -name run.sp | sort); \
	echo "=== bench runs in all: $$(( total / 60 )) core-minutes (budget 240, the architecture's \"Simulation budget\")"; \
	echo "=== signoff/pending (rows not met yet, and parts not built yet)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
