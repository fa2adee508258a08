# henfiber-rx: `make` runs the receiver at tt, and CI runs `make` and then `make test`.
PYTHON ?= python3
VENV := build/venv
ACTIVATE := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
CONFIG := signoff/henfiber_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BER_RUN := build/signoff/henfiber_rx.sim.ber/spec/ber/tt

.PHONY: all venv test pytest signoff tables patterns clean

# the ber bench simulates the drawn core as extracted, so the layout and its netlist come first
all: venv extracted
	$(ACTIVATE) signoff sim $(CONFIG) ber --corner tt
	$(MAKE) eye EYE_RUN=$(BER_RUN)

# the eye at dout from a finished ber run at tt, by default the sign-off's own
EYE_RUN ?= build/signoff/henfiber_rx/spec/ber/tt

.PHONY: eye
eye: venv
	$(ACTIVATE) SIGNOFF_DIR=$(EYE_RUN) python -m henfiber_meas eye-plot --data ber.dat \
		--bits tests/cases/prbs7.bits --ui 10e-9 --first 300 --last 553 --vdd 1.8 \
		--out $(CURDIR)/build/eye.png

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[plot,test]'
	touch $@

test: pytest extracted cosim signoff

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# every configuration runs, and any that fails fails the target
signoff: venv extracted cosim
	status=0; for config in $(CONFIGS); do \
		$(ACTIVATE) signoff run $$config || status=1; \
	done; exit $$status

# the drawn core: Magic's batch mode writes build/layout/rx_core.gds, and a script error leaves none
.PHONY: layout layout-png
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	mkdir -p build/layout
	rm -f build/layout/rx_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/rx_core.tcl < /dev/null > build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	@test -s build/layout/rx_core.gds || (cat build/layout.log; echo "layout: no GDS written"; exit 1)

# the core's netlist as signoff extracts it, then with its parallel fingers merged into
# multi-finger devices, which every whole-receiver bench simulates (doc/step-study.md)
.PHONY: extracted
extracted: venv layout
	mkdir -p build/extracted
	$(ACTIVATE) signoff extract signoff/rx_core.toml rx_core
	$(VENV)/bin/python tools/merge_fingers.py build/extracted/rx_core.spice \
		--out build/extracted/rx_core_merged.spice

layout-png: layout
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/rx_core.gds doc/rx_core_layout.png

# design aids, outside CI: plain decks through signoff sim, on every core unless JOBS is set
JOBS ?= $(shell nproc)

tables: venv
	$(ACTIVATE) signoff sim design/tables.toml gmid inverter -j $(JOBS) --out build/tables/sim
	$(VENV)/bin/python tools/tables.py --runs build/tables/sim --out build/tables

# each block's short bench at the corner crossings, recorded in doc/crossings.md; a missed row
# is written down there, so the sim's exit status does not stop the record
.PHONY: crossings
crossings: venv extracted
	$(ACTIVATE) signoff sim design/crossings.toml loop tia opamp noise startup ld ldloop ldenable \
		-j $(JOBS) --out build/crossings || true
	tree=$$(git rev-parse --short HEAD); \
	if [ -n "$$(git status --porcelain)" ]; then tree="$$tree with uncommitted changes"; fi; \
	$(VENV)/bin/python tools/crossings_record.py --run build/crossings --tree "commit $$tree" \
		--date "$$(date +%F)" --version "$$(signoff --version)" --out doc/crossings.md

# the ber benches at 63 uA average (6 and 10 dB of extinction), recorded in doc/range.md with the
# headroom readings; two runs at a time, and a missed row is written down there as with the crossings
.PHONY: range
range: venv extracted
	$(ACTIVATE) signoff sim design/range.toml ber63 ber63_10db -j 2 --out build/range || true
	tree=$$(git rev-parse --short HEAD); \
	if [ -n "$$(git status --porcelain)" ]; then tree="$$tree with uncommitted changes"; fi; \
	$(VENV)/bin/python tools/range_record.py --run build/range --tree "commit $$tree" \
		--date "$$(date +%F)" --version "$$(signoff --version)" --out doc/range.md

patterns:
	$(PYTHON) tools/prbs7.py

# the sleep controller: its testbench, reset test and stock flow, as the ctl and ctl_flow benches
# run them
.PHONY: ctl
ctl: ctl-bench ctl-flow

# the sleep controller's testbench and reset test in Icarus, as the ctl bench runs them
.PHONY: ctl-bench
ctl-bench:
	SIGNOFF_DIR=build/ctl bash tools/ctl_bench.sh

# light detect's assert and release times, which no sign-off row asks for, for the datasheet
.PHONY: ldtime
ldtime: venv extracted
	$(ACTIVATE) signoff sim design/range.toml ldtime -j $(JOBS) --out build/ldtime

# doc/datasheet.md and doc/plots/ from a finished sign-off run and an ldtime run; RUN_NAME and
# LDTIME_NAME are cited by the figures
.PHONY: datasheet
RUN ?= build/signoff
RUN_NAME ?=
LDTIME ?= build/ldtime
LDTIME_NAME ?=

datasheet: venv
	$(VENV)/bin/python tools/datasheet.py --run $(RUN) --run-name "$(RUN_NAME)" \
		--ldtime $(LDTIME) --ldtime-name "$(LDTIME_NAME)" --out doc

clean:
	rm -rf build

# the sleep controller through the stock OpenROAD flow, judged at the slow and fast corners
.PHONY: ctl-flow
ctl-flow:
	bash flow/run.sh build/ctl_flow

# The controller's RTL for ngspice's d_cosim, which spice/rx_ctl.spice loads from build/ in every
# run and in signoff's fault copies. rx_ctl.sv sets no timescale and Icarus's default unit is
# 1 s, in which ivlng cannot advance the simulation at all, so the compile sets 1 ns / 1 ps.
.PHONY: cosim
cosim: build/cosim/rx_ctl.vvp build/cosim/rx_ctl_dwell4.vvp

build/cosim/rx_ctl.vvp: rtl/rx_ctl_cosim.sv rtl/rx_ctl.sv
	mkdir -p $(@D)
	printf '+timescale+1ns/1ps\n' > $(@D)/rx_ctl.f
	iverilog -g2012 -c $(@D)/rx_ctl.f -o $@ rtl/rx_ctl_cosim.sv rtl/rx_ctl.sv

# the same with a dwell of 4 clocks, for the ld bench (benches/rx_ctl_dwell4.spice)
build/cosim/rx_ctl_dwell4.vvp: build/cosim/rx_ctl.vvp
	iverilog -g2012 -c $(@D)/rx_ctl.f -Prx_ctl_cosim.DWELL=4 -o $@ rtl/rx_ctl_cosim.sv rtl/rx_ctl.sv

# the flow's gate-level controller on kit transistors against the RTL under d_cosim, the same
# sequence and start-up cases at tt; outside CI
CTL_NETLIST := build/ctl_flow/flow/results/sky130hd/rx_ctl/base/6_final.v
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: ctl-gates
ctl-gates: venv cosim build/cosim/rx_ctl_gates.spice
	$(ACTIVATE) signoff sim design/cosim.toml cosim cosim_gates --corner tt -j $(JOBS) \
		--out build/cosim_gates/sequence
	$(ACTIVATE) signoff sim design/cosim.toml cosim_start cosim_start_gates --corner tt \
		--at start=1,2,3,4 -j $(JOBS) --out build/cosim_gates/start

# the whole receiver through a sleep and a wake with the gate-level controller, at tt
.PHONY: wake-gates
wake-gates: venv extracted build/cosim/rx_ctl_gates.spice
	$(ACTIVATE) signoff sim design/cosim.toml wake_gates --corner tt --out build/cosim_gates/wake

build/cosim/rx_ctl_gates.spice: $(CTL_NETLIST) flow/ctl_gates.tcl
	mkdir -p $(@D)
	yosys -q -p "tcl flow/ctl_gates.tcl $(CTL_NETLIST) $(KIT_SPICE) $@"

$(CTL_NETLIST): rtl/rx_ctl.sv flow/config.mk flow/rx_ctl.sdc flow/conb_padding.tcl
	bash flow/run.sh build/ctl_flow
