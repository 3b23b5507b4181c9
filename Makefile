# YELSA build and sign-off
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/yelsa.toml
CORE    := signoff/yelsa_core.toml
STDLIB  := /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL     := rtl/yelsa_pkg.sv rtl/yelsa_ctrl.sv rtl/yelsa_acq.sv rtl/yelsa_counter.sv rtl/yelsa_prescaler.sv

export TMPDIR ?= /tmp

.PHONY: all rtl cells generated pytest margin convert acq_model loop crossings layout layout_png signoff test clean

all: rtl cells layout

# logic: lint and an Icarus build of every module
rtl: build/rtl/lint.ok

build/rtl/lint.ok: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall $(RTL) --top-module yelsa_ctrl
	verilator --lint-only -Wall rtl/yelsa_acq.sv
	verilator --lint-only -Wall rtl/yelsa_counter.sv
	verilator --lint-only -Wall rtl/yelsa_prescaler.sv
	iverilog -g2012 -o build/rtl/all.vvp $(RTL)
	touch $@

# kit-cell netlists generated from the logic
cells: spice/acq.sp

spice/acq.sp: rtl/yelsa_acq.sv scripts/synth_cells.ys scripts/cells_to_spice.py
	mkdir -p build
	yosys -q -s scripts/synth_cells.ys
	$(PYTHON) scripts/cells_to_spice.py build/acq.json --top yelsa_acq --subckt acq --rename ref_clk=ref -o $@

# the committed kit-cell netlists must equal a fresh synthesis
generated:
	mkdir -p build/generated
	yosys -q -s scripts/synth_cells.ys
	$(PYTHON) scripts/cells_to_spice.py build/acq.json --top yelsa_acq --subckt acq --rename ref_clk=ref -o build/generated/acq.sp
	diff -u spice/acq.sp build/generated/acq.sp

# drawn core cells, from the kit's PCells
PYTHON_EXE ?= python3
LAYOUT_CELLS := ring_stage d2s ring_vi latch
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py build/gds $*

# picture of the drawn cells side by side
layout_png: doc/layout.png

doc/layout.png: layout/picture.py $(LAYOUT_CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) layout/picture.py build/gds $@

pytest:
	$(PYTHON) -m pytest -q tests

# phase loop margin over R, C and Icp 10% off and the corners' Kvco
LOOP_KVCO := 320e6 350e6 390e6
LOOP_ICP  := 10e-6
LOOP_R    := 76e3
LOOP_C1   := 23e-12
LOOP_C2   := 0.8e-12
margin:
	$(PYTHON) -m yelsa.loop_margin --kvco $(LOOP_KVCO) --icp $(LOOP_ICP) --r $(LOOP_R) \
	  --c1 $(LOOP_C1) --c2 $(LOOP_C2) --fref 3e6 --min 52

# five-point conversion at typical, codes printed
# signoff sim exits non-zero while the model rows have no figure, so the codes are printed first
convert: all
	$(SIGNOFF) sim $(CONFIG) convert --corner typ; status=$$?; \
	grep -h -e "conversion of pixel" -e "early read of pixel" build/signoff/yelsa.sim.convert/spec/convert/typ/command.log; \
	exit $$status

# acquisition logic in Icarus around a behavioural ring, three corners, both rails and four
# reference phases, with a ring that stops below 0.35 V for the start path
acq_model: rtl
	$(PYTHON) benches/acq_model.py

# loop on transistors from each control rail at typical and from 0 V at slow, one run at a
# time; each takes hours, so it stays out of CI
LOOP_RUNS := typ:low typ:high slow:low
loop: all
	for run in $(LOOP_RUNS); do \
		corner=$${run%%:*}; start=$${run##*:}; \
		LOOP_START=$$start $(SIGNOFF) sim benches/loop.toml loop --corner $$corner \
			--out build/loop_$${corner}_$$start || status=1; \
	done; exit $${status:-0}

# each block's shortest bench at the corner crossings, outside CI, two simulations at a time
CROSSINGS_JOBS ?= 2
crossings: cells
	$(SIGNOFF) run benches/crossings.toml -j $(CROSSINGS_JOBS) --out build/crossings

# every configuration in signoff/, the drawn core first; either one failing fails the target
signoff: all
	status=0; \
	for config in $(CORE) $(CONFIG); do $(SIGNOFF) run $$config || status=1; done; \
	exit $$status

test: all generated pytest signoff

clean:
	rm -rf build
