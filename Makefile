export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULI := $(patsubst %,build/stimulus/%.inc,cycle checkerboard power)
START_SEED := 1
SIGNOFF := signoff/regfile.toml
PYTHON_PATH := PYTHONPATH=python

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

stimuli: $(STIMULI)

build/stimulus/%.inc: python/regfile/stimulus.py python/regfile/scenario.py
	@mkdir -p build/stimulus
	$(PYTHON_PATH) python3 -m regfile.stimulus $* $(START_SEED) $@

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF)

clean:
	rm -rf build
