IVERILOG ?= iverilog

RTL := rtl/artrise_fsm.sv rtl/artrise_cosim.sv
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))
PYTHON_EXE ?= python3

.PHONY: all setup cosim layout png fsm wake crossings pytest signoff test clean va sweeps

all: cosim layout va

cosim: build/artrise_cosim.vvp

# Verilog-A parts of the model, one OSDI library each
OPENVAF ?= openvaf
VA := $(patsubst va/%.va,build/va/%.osdi,$(wildcard va/*.va))

va: $(VA)

build/va/%.osdi: va/%.va | build
	mkdir -p build/va
	$(OPENVAF) $< -o $@

# Python packages that measure/ and the tests import
setup:
	python3 -m pip install -q -r requirements.txt

build/artrise_cosim.vvp: $(RTL) | build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# one Magic script a drawn block; Magic exits 0 on a failed script, so the cell file is checked
layout: $(LAYOUTS)
	@drawn=$$(sed -n 's/^header: bus VDDL high .* total \([0-9.]*\) ohm$$/\1/p' build/layout/header.log); \
	for bus in "netlists/artrise_core.spice:rbd VDDL vddl_hdr" "netlists/artrise_core.spice:rbv vvdd_hdr VVDD" \
	           "benches/header_drop.sp:rbd vddl vddl_hdr" "benches/header_drop.sp:rbv vvdd_hdr vvdd"; do \
	    grep -qx "$${bus#*:} $$drawn" $${bus%%:*} || \
	    { echo "layout: $${bus#*:} in $${bus%%:*} is not the drawn $$drawn ohm"; exit 1; }; \
	done

build/layout/%.mag: layout/%.tcl | build
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { cat build/layout/$*.log; echo "layout: $< wrote no $@"; exit 1; }

# pictures of the drawn blocks for doc/, through KLayout's Python module
png: $(patsubst layout/%.tcl,doc/%.png,$(wildcard layout/*.tcl))

doc/%.png: build/layout/%.mag scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

fsm:
	bash tb/run_fsm.sh

# main job: one wake at typical, its figures and a plot of the rails
wake: setup all build/w_tt/wake.dat
	python3 -m measure.plot build/w_tt/wake.dat doc/wake_tt.png --vdd 1.8

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: all
	python3 scripts/crossings.py -j $(or $(JOBS),2)

# model records against supply, temperature, neighbour, package and decoupling; writes doc/sweeps.rst.
# The model bench at tt first leaves the corner's netlists, which the sweeps fit on.
sweeps: all
	signoff sim signoff/artrise.toml model --corner tt -j 1 --out build/model_tt
	python3 -m model.sweeps -j $(or $(JOBS),2)

pytest:
	python3 -m pytest -q tests

# sign-off of every configuration, then what is still open
signoff: all
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: setup all pytest signoff

build:
	mkdir -p build

clean:
	rm -rf build

# plain wakes at tt, ss and ff as CI runs the wake bench, outside CI
# --at temp holds each run at its corner's temperature, since rows of signoff/artrise.toml at 85 C and -40 C
# would add runs at those temperatures
.PHONY: compare wake-corners
WAKE_TEMP_tt := 27
WAKE_TEMP_ss := -40
WAKE_TEMP_ff := 85
WAKE_RECORDS := build/w_tt/wake.dat build/w_ss/wake.dat build/w_ff/wake.dat

build/w_%/wake.dat: build/artrise_cosim.vvp $(LAYOUTS) $(filter-out netlists/compare_%,$(wildcard netlists/*.spice)) \
                    benches/wake.sp benches/lane.spice benches/supply.spice benches/header_replica.spice
	signoff sim signoff/artrise.toml wake --corner $* --samples 0 --at t_sleep=1 --at t_reset=1 \
	    --at vvdd_start=0 --at sleep_for=12e-9 --at clock_held=0 --at temp=$(WAKE_TEMP_$*) -j 1 --out build/w_$* || \
	    echo "wake: signoff sim reported a missed row or a failed run at $* (see above)"
	cp build/w_$*/spec/wake/$*_*/wake.dat $@

# Artrise's rails and segment currents at the three corners
wake-corners:
	$(MAKE) -j 2 $(WAKE_RECORDS)
	python3 scripts/wake_corners.py doc/wake_corners.png $(WAKE_RECORDS)

# Artrise against an abrupt and a single-ramp header at the three corners, outside CI; writes doc/compare.rst
compare:
	$(MAKE) -j 2 $(WAKE_RECORDS)
	python3 scripts/compare.py -j 2

# the sequencer through the stock OpenROAD flow into build/flow, then its slack at slow and fast
.PHONY: flow
flow:
	bash flow/run.sh
