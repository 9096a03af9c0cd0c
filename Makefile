SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULI := $(patsubst %,build/stimulus/%.inc,cycle checkerboard power model_read)
VECTORS := $(patsubst %,build/vectors/%.txt,model_read random)
START_SEED := 1
JOBS ?= 4
SIGNOFF := signoff/regfile.toml
PYTHON_PATH := PYTHONPATH=python
# The tests and the rule script run in a virtual environment of their own, because a Debian python3
# refuses pip outside one.
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python

.PHONY: all netlists stimuli test signoff clean

all: netlists stimuli

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and can cut a netlist short when
# many start in the same second, hence the folder and the in-memory undo
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath build/cells) --netlist_filename $*.spice $<
	grep -q '^\*\*\.subckt $* ' $@ && grep -q '^\*\*\.ends' $@

stimuli: $(STIMULI) $(VECTORS)

build/stimulus/%.inc: python/regfile/stimulus.py python/regfile/scenario.py
	@mkdir -p build/stimulus
	$(PYTHON_PATH) python3 -m regfile.stimulus $* $(START_SEED) $@

build/vectors/%.txt: python/regfile/vectors.py python/regfile/scenario.py
	@mkdir -p build/vectors
	$(PYTHON_PATH) python3 -m regfile.vectors $* $(START_SEED) $@

$(VENV_PYTHON):
	python3 -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet pytest numpy klayout

test: all $(VENV_PYTHON)
	$(VENV_PYTHON) -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF)

clean:
	rm -rf build

# RECORDED RUNS
# Longer than CI allows, or outside the rows. Each writes its log under build/records.

.PHONY: record-read-margin record-write-sf record-start-seeds record-convergence record-model-convergence record-crossings record-pin-timing \
  record-datasheet record-waveforms record-butterfly record-energy record-period plots typical

record-read-margin: netlists
	@mkdir -p build/records
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/records/
	cd build/records && (ngspice -b ../../benches/records/read_margin_ss.sp > read_margin_ss.log & \
	  ngspice -b ../../benches/records/read_margin_sf.sp > read_margin_sf.log; wait)
	for corner in tt ss sf ff fs; do \
	  (cd build/records && ngspice -b ../../benches/records/read_path_$$corner.sp > read_path_$$corner.log) || exit 1; done

record-write-sf: all
	@mkdir -p build/records
	signoff sim $(SIGNOFF) write --corner sf --at temp=-40 --samples 50 -j $(JOBS) --out build/records/write_sf | tee build/records/write_sf.log

record-start-seeds: netlists
	@mkdir -p build/records
	for seed in 1 2 3; do \
	  $(PYTHON_PATH) python3 -m regfile.stimulus cycle $$seed build/stimulus/cycle.inc || exit 1; \
	  signoff sim $(SIGNOFF) cycle --corner tt -j $(JOBS) --out build/records/start_seed_$$seed \
	    | tee build/records/start_seed_$$seed.log || exit 1; done
	$(PYTHON_PATH) python3 -m regfile.stimulus cycle $(START_SEED) build/stimulus/cycle.inc

record-convergence: all
	@mkdir -p build/records
	for corner in ss ff; do \
	  bash benches/records/convergence.sh $$corner build/records/convergence_$$corner \
	    > build/records/convergence_$$corner.log || exit 1; \
	  cat build/records/convergence_$$corner.log; done

record-model-convergence: all
	@mkdir -p build/records
	bash benches/records/model_convergence.sh ss build/records/model_convergence_ss \
	  > build/records/model_convergence_ss.log; status=$$?; cat build/records/model_convergence_ss.log; exit $$status

record-crossings: all
	@mkdir -p build/records
	bash benches/records/crossings.sh build/records/crossings > build/records/crossings.log; \
	  status=$$?; cat build/records/crossings.log; exit $$status

# Setup and hold of every input at the pins, ss and ff side by side, about half an hour.
record-pin-timing: netlists
	@mkdir -p build/records
	$(PYTHON_PATH) python3 -m regfile.pin_timing build/records/pin_timing build/records/pin_timing.txt \
	  > build/records/pin_timing.log 2>&1; status=$$?; cat build/records/pin_timing.log; exit $$status

# Energy, write time, droop, leakage and the shortest working period at every corner.
record-datasheet: all
	@mkdir -p build/records
	bash benches/records/datasheet.sh build/records/datasheet > build/records/datasheet.log 2>&1; \
	  status=$$?; cat build/records/datasheet.log; exit $$status

# Energy a cycle of each block in the power bench at tt, from a copy of its deck with a supply source
# for each block. The bench and the copy run one after the other, about a quarter of an hour.
record-energy: all
	@mkdir -p build/records
	bash benches/records/energy.sh build/records/energy > build/records/energy.log 2>&1; \
	  status=$$?; cat build/records/energy.log; exit $$status

# Shortest working period: a search on the control bench at ss (125 C and -40 C), sf and tt, nominal
# first and then 50 samples at the candidate, then one run of the 34-cycle period sequence on the
# whole macro at each point's candidate. About an hour on eight cores.
record-period: all
	@mkdir -p build/records
	bash benches/records/period_control.sh build/records/period_control > build/records/period.log 2>&1; \
	  status=$$?; \
	  sed -n 's/^candidate \([^ ]*\) \([0-9.]*\)$$/\1 \2/p' build/records/period.log > build/records/period_candidates.txt; \
	  while read -r point period; do \
	    CORNERS=$$point PERIODS=$$period JOBS=1 bash benches/records/period.sh build/records/period/$$point \
	      > build/records/period_$$point.log 2>&1 & \
	  done < build/records/period_candidates.txt; \
	  wait; \
	  while read -r point period; do \
	    cat build/records/period_$$point.log; grep -q "shortest working period $$period " build/records/period_$$point.log || status=1; \
	  done < build/records/period_candidates.txt >> build/records/period.log; \
	  cat build/records/period.log; exit $$status

# Read word loads as the kit flip-flop's input stage against the whole kit cell, on the cycle and
# power benches at tt, a quarter of an hour. It fails unless access, errors and power agree within
# 1 %.
.PHONY: record-read-loads

record-read-loads: all
	@mkdir -p build/records
	bash benches/records/reduced_macro.sh build/records/read_loads > build/records/read_loads.log 2>&1; \
	  status=$$?; cat build/records/read_loads.log; exit $$status

# Every whole-macro bench at each point of its rows, as signed off and at half its time-step cap,
# about four hours of CPU. HALF_CAP_POINTS narrows it to some of the points below.
HALF_CAP_POINTS ?= cycle:tt:temp=25:vdd=1.2 cycle:ss:temp=125:vdd=1.08 cycle:ff:temp=-40:vdd=1.32 \
  cycle:sf:temp=-40:vdd=1.08 cycle:fs:temp=125:vdd=1.32 cycle:ss:temp=-40:vdd=0.95 power:tt \
  checkerboard:tt checkerboard:ss checkerboard:ff checkerboard:sf checkerboard:fs \
  model:tt model:ss model:ff model:sf model:fs

.PHONY: record-half-cap

record-half-cap: all
	@mkdir -p build/records
	status=0; for point in $(HALF_CAP_POINTS); do \
	  IFS=: read -r bench corner temp vdd <<< "$$point"; \
	  at=$${temp:+--at $$temp --at $$vdd}; \
	  echo "$$point:"; \
	  bash benches/records/half_cap.sh build/records/half_cap/$${point//[:=]/_} $$bench $$corner $$at || status=1; \
	done > build/records/half_cap.log 2>&1; cat build/records/half_cap.log; exit $$status

# One write and two reads on transistors at tt and ss, with inner nets saved, for the datasheet.
record-waveforms: all
	@mkdir -p build/records
	for corner in tt ss; do \
	  bash benches/records/waveforms.sh $$corner build/records/waveforms_$$corner || exit 1; done

record-butterfly: netlists
	@mkdir -p build/records
	signoff sim $(SIGNOFF) snm --corner tt --at vdd=1.08 --samples 0 -j 1 --out build/records/butterfly \
	  | tee build/records/butterfly.log

# The datasheet's plots, from the three records above.
plots: record-datasheet record-waveforms record-butterfly
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	$(PYTHON_PATH) python3 -m regfile.plots build/records/butterfly/spec/snm/tt_vdd_1.08/butterfly.txt \
	  build/records/waveforms_tt/spec/model/tt/waves/waves.txt build/records/waveforms_ss/spec/model/ss/waves/waves.txt \
	  build/records/datasheet doc

# Each reduced block bench against its full version, or against itself at half its time-step cap,
# at the nominal sample of every corner and temperature of its rows.
.PHONY: record-reduced-blocks record-reduced-convergence

record-reduced-blocks: all
	@mkdir -p build/records
	bash benches/records/reduced_benches.sh compare build/records/reduced_blocks > build/records/reduced_blocks.log 2>&1; \
	  status=$$?; cat build/records/reduced_blocks.log; exit $$status

record-reduced-convergence: all
	@mkdir -p build/records
	bash benches/records/reduced_benches.sh convergence build/records/reduced_convergence \
	  > build/records/reduced_convergence.log 2>&1; status=$$?; cat build/records/reduced_convergence.log; exit $$status

typical: all
	signoff sim $(SIGNOFF) checkerboard --corner tt --out build/typical

# LAYOUT RULES
# LU.b and the wide line spaces, measured by our own script as well as by the PDK's DRC

.PHONY: rules

rules: layout build/layout/slices.gds $(VENV_PYTHON)
	for gds in $(DRAWN) slices; do \
	  $(PYTHON_PATH) $(VENV_PYTHON) -m regfile.rules build/layout/$$gds.gds || exit 1; done

# LAYOUT
# The column, the read sense and the write driver are drawn by our own Magic scripts, and each is
# judged by its own configuration in signoff/.

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot record-column-pair

all: layout

DRAWN := column rbl_sense write_driver

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	LAYOUT_DIR=build/layout $(MAGIC) $< > build/layout/$*.log 2>&1
	grep -q 'Generating output for cell $*' build/layout/$*.log

# Coupling between RBL1 of one column and RBL0 of the next, across the shared edge shield.
record-column-pair: layout
	@mkdir -p build/records
	cd build/layout && $(MAGIC) ../../layout/column_pair.tcl > column_pair.log 2>&1
	grep '_af = ' build/layout/column_pair.log | tee build/records/column_pair.log

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/column.gds -rd png=doc/column_layout.png

# SLICE
# A column with its write driver and two senses is one slice, placed by layout/slice.py. Sixteen
# slices abutted go through the kit's three KLayout decks, with the options that signoff uses for
# a drawn cell.

KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
SLICE_DRC := build/layout/slices_drc
DRC_OPTIONS := -rd input=$(abspath build/layout/slices.gds) -rd top_cell=slices -rd topcell=slices -rd thr=1 -rd threads=1 -rd log=/dev/null -rd no_recommended=false

.PHONY: slices slice-drc slice-plot

slices: build/layout/slices.gds

build/layout/slices.gds: layout/slice.py build/layout/column.gds build/layout/write_driver.gds build/layout/rbl_sense.gds $(VENV_PYTHON)
	$(VENV_PYTHON) layout/slice.py build/layout/column.gds build/layout/write_driver.gds build/layout/rbl_sense.gds \
	  build/layout/slice.gds $@ > build/layout/slice.log
	cat build/layout/slice.log

slice-drc: build/layout/slices.gds
	rm -rf $(SLICE_DRC) && mkdir -p $(SLICE_DRC)
	klayout -b -r $(KIT_DRC)/ihp-sg13g2.drc -rd report=$(abspath $(SLICE_DRC))/front.lyrdb $(DRC_OPTIONS) \
	  -rd run_mode=deep -rd no_beol=true -rd no_offgrid=true -rd no_angle=true -rd no_pin=true -rd no_forbidden=true \
	  > $(SLICE_DRC)/front.log 2>&1
	klayout -b -r $(KIT_DRC)/ihp-sg13g2.drc -rd report=$(abspath $(SLICE_DRC))/back.lyrdb $(DRC_OPTIONS) \
	  -rd run_mode=flat -rd no_feol=true > $(SLICE_DRC)/back.log 2>&1
	klayout -b -r $(KIT_DRC)/rule_decks/sg13g2_maximal.drc -rd report=$(abspath $(SLICE_DRC))/extra.lyrdb $(DRC_OPTIONS) \
	  -rd run_mode=flat > $(SLICE_DRC)/extra.log 2>&1
	$(PYTHON_PATH) $(VENV_PYTHON) -m regfile.drc_report $(SLICE_DRC)/front.lyrdb $(SLICE_DRC)/back.lyrdb \
	  $(SLICE_DRC)/extra.lyrdb | tee $(SLICE_DRC)/errors.txt; exit $${PIPESTATUS[0]}

SLICE_PLOT_BOX := -0.4,-16.1,4.75,4.5
SLICE_PLOT_SIZE := 360,1440

slice-plot: build/layout/slices.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/slice.gds -rd png=doc/slice_layout.png \
	  -rd box=$(SLICE_PLOT_BOX) -rd size=$(SLICE_PLOT_SIZE)
