XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := sampler cdac vtc saff trimdac vbias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists check test clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
