XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := sampler cdac vtc_pair saff trimdac vbias
DRAWN := vtc_pair saff trimdac
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
NETLISTS := $(CELLS:%=build/xschem/%.spice)

HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL := rtl/sar_ctrl.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: transfer drift drift-sensitivity crossed all build netlists layout pictures cosim synth convert logic check test signoff clean

# typical conversion: five codes and the calibration time
all: convert

# signoff sim exits 1 while the model agreement row has no figure, so the codes are printed regardless
convert: build
	-signoff sim signoff/gurvtc.toml convert --corner tt --out build/signoff/typical
	@grep -q "^max_error_lsb" build/signoff/typical/spec/convert/tt/command.log
	@cat build/signoff/typical/spec/convert/tt/command.log

build: netlists layout cosim synth

layout: $(DRAWN:%=build/layout/%.gds) build/merged/trimdac.spice

# committed pictures of the drawn cells, in doc/plots
pictures: layout
	$(PYTHON_EXE) layout/picture.py $(DRAWN)

netlists: $(NETLISTS)

cosim: build/cosim/sar_ctrl_cosim.so

synth: build/synth/sar_ctrl.spice

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# each script draws its cell with the kit's generators and writes build/layout/CELL.gds
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# the trim DAC's 320 unit cells simulate as one merged device a bit, with the kit's mult
build/merged/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl layout/merged_netlist.py
	@mkdir -p build/merged
	cd build/merged && CELL=$* ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl < /dev/null > $*.log 2>&1
	python3 layout/merged_netlist.py build/merged/$*.raw.spice build/xschem/$*.spice $@ $*

# vlnggen names the library after the first .v file and builds in the current folder
build/cosim/%.so: rtl/%.v $(RTL)
	@mkdir -p build/cosim
	@rm -rf build/cosim/$*_obj_dir $@
	cd build/cosim && ngspice vlnggen ../../rtl/$*.v ../../rtl/sar_ctrl.sv > $*.log 2>&1
	@test -s $@ || { cat build/cosim/$*.log; exit 1; }

# abc hangs where TERM is unset or dumb and TMPDIR is long
build/synth/sar_ctrl.v: synth/sar_ctrl.ys $(RTL)
	@mkdir -p build/synth
	cp $(HD_LIB) build/synth/cells.lib
	TMPDIR=/tmp TERM=xterm yosys -q -s synth/sar_ctrl.ys -l build/synth/yosys.log > /dev/null

build/synth/sar_ctrl.spice: build/synth/sar_ctrl.v synth/netlist_spice.py
	python3 synth/netlist_spice.py $< $(HD_SPICE) $@

# self-checking controller bench in Icarus; prints failures and unknown_outputs
# the bench's CPU time goes into its log for the CI summary
logic: build/logic/sar_ctrl_tb.vvp
	@bash -c 'TIMEFORMAT="cpu logic %3U s"; { time vvp -n $< ; } 2>&1'

build/logic/sar_ctrl_tb.vvp: $(RTL) rtl/tb/sar_ctrl_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

test: build
	python3 -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# trim transfer on the eight mismatch seeds at tt, outside CI; recorded in "Trim transfer on the mismatch seeds"
transfer: build
	-signoff sim sweeps/transfer.toml trim --corner tt --samples 8 --out build/signoff/transfer
	cat build/signoff/transfer/spec/table.md

# residual over temperature with the start-up trim of 27 C held, eight seeds at tt, outside CI;
# recorded in "Offset drift over temperature". DRIFT_CORNER=ss_cold DRIFT_SAMPLES=4 for the other corners
DRIFT_CORNER ?= tt
DRIFT_SAMPLES ?= 8
DRIFT_CORES ?= 3
drift: build
	-signoff sim sweeps/drift.toml drift --corner $(DRIFT_CORNER) --samples $(DRIFT_SAMPLES) -j $(DRIFT_CORES) --out build/signoff/drift-$(DRIFT_CORNER)
	cat build/signoff/drift-$(DRIFT_CORNER)/spec/table.md

# offset of the nominal comparator per unit mismatch of each device group, at -40, 27 and 85 C
drift-sensitivity: build
	-signoff sim sweeps/drift.toml sensitivity --corner tt --at temp=-40,27,85 -j $(DRIFT_CORES) --out build/signoff/drift-sensitivity
	cat build/signoff/drift-sensitivity/spec/values.csv

# block benches at the crossed corners, outside CI; recorded in "Crossed corners"
CROSSED := ss_hot,ss_cold_high_supply,ff_hot_low_supply,ss_passives_low,ff_passives_high
crossed: build
	-signoff sim sweeps/crossed.toml delay noise sampler skew trim --corner $(CROSSED) --out build/signoff/crossed
	cat build/signoff/crossed/spec/table.md

clean:
	rm -rf build

# datasheet plots in doc/plots, each drawn from its own run
.PHONY: linearity spectrum delay-temperature trim-transfer
PLOT_CORES ?= 2
DELAY_TEMPERATURES := -40,-20,0,27,50,85

# signoff sim exits 1 when a row misses, and the plot is still drawn from the run's files
linearity: build
	-signoff sim signoff/gurvtc.toml model --corner tt --samples 2 -j $(PLOT_CORES) --out build/signoff/linearity
	python3 -m plots.linearity build/signoff/linearity/spec/model/tt_sample_1/blocks.json doc/plots/model_linearity.png

# the lowest ENOB of the last sign-off, or BLOCKS=path/blocks.json SEED=n
spectrum:
	python3 -m plots.spectrum $(if $(BLOCKS),--blocks $(BLOCKS) $(if $(SEED),--seed $(SEED)),--run build/signoff/gurvtc) doc/plots/model_spectrum.png

delay-temperature: build
	-signoff sim signoff/gurvtc.toml delay --corner tt --at temp=$(DELAY_TEMPERATURES) -j $(PLOT_CORES) --out build/signoff/delay-temperature
	python3 -m plots.delay_temperature build/signoff/delay-temperature/spec/values.csv doc/plots/delay_temperature.png

trim-transfer: build
	-signoff sim signoff/gurvtc.toml trim --corner tt --out build/signoff/trim-transfer
	python3 -m plots.trim_transfer build/signoff/trim-transfer/spec/trim/tt doc/plots/trim_transfer.png
