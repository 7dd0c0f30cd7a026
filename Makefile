# Flam: build, test and sign-off entry points. Run from the repository root.
SHELL := bash
CONFIG := signoff/flam.toml
PYTHON ?= python3
YOSYS ?= yosys
export TMPDIR ?= /tmp

RTL := $(wildcard rtl/*.sv)
MODULES := flam_sync flam_reset_sync flam_mash flam_regs flam_start flam_count flam_lock flam_seq flam_ctrl

.PHONY: all build rtl unit signoff test lock plots table crossings clean

all: build

build: rtl

# synthesis of every module catches what Icarus and Verilator let through
rtl: $(MODULES:%=build/rtl/%.json)

build/rtl/%.json: $(RTL)
	mkdir -p build/rtl
	$(YOSYS) -q -l build/rtl/$*.log -p "read_slang --top $* $(RTL); synth -top $*; check -assert; write_json $@"

unit:
	$(PYTHON) -m pytest -q tests

# One worker a core. The loop bench at tt runs its count runs beside its settling run for their
# first 15 minutes or so; that brief overlap costs less than a core left idle for the rest.
JOBS ?= $(shell nproc)

signoff:
	signoff run $(CONFIG) -j $(JOBS)

test: build unit signoff

# typical-corner closed loop on transistors, and its lock-transient plot
lock:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/flam.sim.loop/spec/loop/tt doc/plots/lock_typical.png

plots: lock
	signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) scripts/plot_tuning.py build/signoff/flam.sim.vco/spec/vco/tt doc/plots/tuning_typical.png

# README results table from the last whole sign-off run
table:
	$(PYTHON) scripts/results_table.py build/signoff/flam README.md

clean:
	rm -rf build

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) doc/crossings.md
