CONFIG := signoff/soarelle.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := tz zin noise wake pd power readout pretrim stab startup swing classab zout cancel model
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3
SHELL := /bin/bash

.PHONY: all test trim unit plots layout gds folded model sweeps

# whole circuit at typical, every bench once, no mismatch samples
# signoff sim exits 1 for a missed row and for a row that was not measured. A missed row is a
# figure, so the job prints it and goes on (make test is the gate); a row that was not measured
# means a bench did not run, and fails the job.
all: folded model
	@mkdir -p build; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) 2>&1 | tee build/all.log; \
	status=$${PIPESTATUS[0]}; [ $$status -le 1 ] || exit $$status; \
	if grep -q ', not measured' build/all.log; then echo "make: a row above was not measured"; exit 1; fi; \
	[ $$status -eq 0 ] || echo "make: some row above is missed"

unit:
	python3 -m pytest -q tests

test: unit folded
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

# production trim search and the cancellation it leaves, at one corner; MODEL=1 runs the same
# search on the model, with the parameters that the model bench fits at that corner
trim: folded
ifeq ($(MODEL),1)
	$(MAKE) build/sweeps/$(CORNER).params
	python3 -m model.trim build/sweeps/$(CORNER).params --folder build/trim_model/$(CORNER)
else
	signoff sim $(CONFIG) cancel --corner $(CORNER) --samples 0
endif

# tuning-range sweeps on the model at every corner, into doc/sweeps.md
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

sweeps: build/sweeps/sweeps.csv

# model.sweeps exits 1 when a search fails, as it does where C0 lies outside a corner's span; the
# page records each failure, and a run that wrote no curves stops at the plots
build/sweeps/sweeps.csv: $(SWEEP_CORNERS:%=build/sweeps/%.params)
	-python3 -m model.sweeps $^ $(SWEEP_CORNERS:%=--corner %) --out doc/sweeps.md \
		--csv build/sweeps/sweeps.csv --folder build/sweeps/runs

# signoff sim exits 1 when a row misses, and the fits are still wanted then; a run that wrote no
# parameters stops at the copy
build/sweeps/%.params: folded model
	-signoff sim $(CONFIG) model --corner $* --samples 0 --out build/sweeps/$*
	cp build/sweeps/$*/spec/model/$*/model_parameters.txt $@

# datasheet curves in doc/, from the typical corner; the cancellation curve comes from the sweeps
# signoff sim exits 1 when a row misses (the stretch rows do); doc/plots.py fails on a missing run
plots: folded build/sweeps/sweeps.csv
	-signoff sim $(CONFIG) tz zin noise wake readout --corner tt --samples 0 -j $(JOBS) --out build/plots
	python3 doc/plots.py

# drawn leaves, each GDS in build/layout/ and its picture in doc/, then the macro assembled from
# them with its LEF
LEAVES := $(patsubst layout/%.tcl,%,$(wildcard layout/soarelle_*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: gds
	for leaf in $(LEAVES); do \
		$(PYTHON_EXE) layout/picture.py build/layout/$$leaf.gds doc/$${leaf#soarelle_}_layout.png || exit 1; \
	done
	$(PYTHON_EXE) layout/picture.py build/layout/soarelle.gds doc/macro_layout.png

gds:
	for leaf in $(LEAVES); do $(MAGIC) layout/$$leaf.tcl || exit 1; done
	$(MAGIC) layout/soarelle.tcl

# the netlists that the macro simulates: each leaf extracted by signoff from the configuration that
# signs it off alone (capacitance only), then its parallel fingers folded into nf devices
folded: gds
	signoff extract signoff/blocks.toml
	signoff extract signoff/core.toml
	mkdir -p build/folded
	for leaf in $(LEAVES); do \
		python3 layout/fold.py build/extracted/$$leaf.spice build/folded/$$leaf.spice || exit 1; \
	done

# real-number model, built once and given its parameter file at run time
MODEL_SOURCES := model/soarelle_model.sv model/harness.cpp

model: build/model/soarelle_model

build/model/soarelle_model: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --cc --exe --build -j 2 --top-module soarelle_model \
		--Mdir build/model/obj -o ../soarelle_model $(MODEL_SOURCES)
	touch $@
