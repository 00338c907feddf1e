# Lithe-Wake build and checks

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/lithe_wake.toml
CORNER ?= tt
BENCH ?= frame

.PHONY: all help setup tools cosim layout reach pictures plots frame sim flow model crossings threshold-corners comparator-offset ripple wrong-all unit logic signoff test clean

all: cosim

# targets and their run times on one core, every cell extracted
help:
	@echo "make setup              Python packages and a check of the tools (seconds)"
	@echo "make frame              frame bench at CORNER (default tt): a 5 us sleep, then frame 0xF5 at -40 dBm (about 7 min)"
	@echo "make sim BENCH=B        one bench at CORNER (enable about 3 min, gain under 1 min, detector about 2 min)"
	@echo "make test               every test and signoff run on both configurations (about 25 min on 8 cores, 150 CPU min)"
	@echo "make layout             the six drawn cells (about 1 min)"
	@echo "make reach              substrate-tie reach of every drawn cell, after make layout (seconds)"
	@echo "make pictures           layout pictures in doc/ (about 1 min)"
	@echo "make plots              datasheet curves from the last signoff run (seconds)"
	@echo "make model              model bench at CORNER and spread bench at tt (about 7 and 14 CPU min)"
	@echo "make flow               correlator through the OpenROAD flow (about 2 min)"
	@echo "make logic              correlator testbench in Icarus (seconds)"
	@echo "make unit               own Python tests (about 1 min)"
	@echo "make crossings          each block's shortest bench at the crossings of the ranges (about 1 CPU hour)"
	@echo "make threshold-corners  30-sample threshold over process, crossings and iref (about 3 CPU hours)"
	@echo "make comparator-offset  comparator trip point by mismatch group (about 8 min)"
	@echo "make ripple             supply-ripple robustness cases at tt (about 2 CPU hours)"
	@echo "make wrong-all          all eight one-bit-wrong frames at tt (about 1.5 CPU hours)"

# tools and Python packages
setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

tools:
	@for tool in ngspice iverilog vvp openroad yosys $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "missing ngspice ivlng.so"; exit 1; }

# correlator for ngspice d_cosim
cosim: build/cosim/correlator.vvp

build/cosim/correlator.vvp: rtl/correlator.sv rtl/correlator_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s correlator_cosim -o $@ $^

# drawn cells, each from its own script and the kit's PCells
DRAWN := bias lna buffer detector baseband comparator

layout:
	@for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$cell.py build/layout || exit 1; done

# Every part of N+ diffusion outside the wells within 20 um of a substrate tie (the kit's LU.b,
# which its deck judges only shape by shape), on the cells that make layout wrote
reach:
	$(PYTHON) layout/tie_reach.py build/layout $(DRAWN)

pictures: layout
	$(LAYOUT_PYTHON) layout/picture.py build/layout doc $(DRAWN)

# datasheet curves, from the run folder of the last signoff run
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/signoff/lithe_wake/spec doc

# main job: one frame at one corner
frame: setup cosim layout
	@echo "frame: one ngspice run at $(CORNER) of the whole receiver with every cell extracted and the correlator co-simulated:"
	@echo "frame: 5 us of sleep, then en rises and frame 0xF5 at -40 dBm must wake; about 7 minutes of one core"
	$(SIGNOFF) sim $(CONFIG) frame --corner $(CORNER)

sim: cosim layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# correlator through the stock OpenROAD flow
flow:
	flow/run

# front-end model against the transistors at one corner, then its sensitivity spread at tt
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) spread --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: cosim layout
	corners/run_crossings

# threshold with 30 mismatch samples at slow, fast, two crossings, iref +/-10 % at tt and
# iref -10 % at fast and +10 % at slow, outside CI
threshold-corners: cosim layout
	corners/run_threshold

# comparator trip point by mismatch group on the extracted cell, 30 seeds at tt (a few minutes)
comparator-offset: layout
	$(SIGNOFF) extract signoff/core.toml comparator
	$(PYTHON) benches/comparator_offset.py --samples 30 --netlist build/extracted/comparator.spice

# robustness runs outside CI at tt, three simulations at a time (40 and 90 minutes or more)
ROBUSTNESS := benches/robustness/robustness.toml

ripple: cosim layout
	$(SIGNOFF) sim $(ROBUSTNESS) ripple --corner tt -j 3

wrong-all: cosim layout
	$(SIGNOFF) sim $(ROBUSTNESS) wrong_all --corner tt -j 3

# own tests
unit:
	$(PYTHON) -m pytest -q tests

logic:
	@mkdir -p build/tests
	iverilog -g2012 -o build/tests/correlator_tb.vvp rtl/correlator.sv tests/correlator_tb.sv
	vvp -n build/tests/correlator_tb.vvp | tee build/tests/correlator_tb.log
	@tests/tally build/tests/correlator_tb.log tests/known_misses

signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)

test: setup cosim layout
	tests/run

clean:
	rm -rf build
