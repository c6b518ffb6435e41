# leopix build and runs; `make help` lists the targets

CELLS := csa krummenacher disc_input discriminator dac5 inject bias vth_filter col_bias
CONFIG := signoff/leopix.toml
COLUMN_CONFIG := signoff/column.toml
TYPICAL := tt_1v80_27c
CORNERS := tt_1v80_27c,ss_1v62_0c,ff_1v98_70c
CODE_TARGET ?= 0.6fC
SEEDS ?= 20
MC_CORES ?= 2
MC_OUT := build/signoff/mc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export TMPDIR := /tmp

LOGIC_PORTS := CLK RST_N TRIM_START TRIM_VOTES CFG_LOAD CFG_CODE4 CFG_CODE3 CFG_CODE2 CFG_CODE1 CFG_CODE0 HIT INJ TRIM_DONE CODE4 CODE3 CODE2 CODE1 CODE0
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/trim_sar.spice

# the column's logic, its SPICE ports in the RTL's order with buses most significant bit first
bits = $(foreach i,$(shell seq $$(($(2) - 1)) -1 0),$(1)$(i))
PIXEL_TDC_PORTS := CLK RST_N HIT RING $(call bits,TS,12) SEL CLEAR READ_CODES $(call bits,CODE,5) RUN FLAG $(call bits,DATA,23)
COL_FOOT_PORTS := CLK RST_N READ_CODES $(call bits,CFG_ADDR,4) CFG_LOAD $(call bits,FLAG,16) $(call bits,DATA,23) \
  $(call bits,TS,12) $(call bits,SEL,16) CLEAR PIXEL_READ_CODES $(call bits,PIXEL_CFG_LOAD,16) SOUT DVALID
COLUMN_LOGIC := build/netlist/pixel_tdc.spice build/netlist/col_foot.spice

# Every bench of the pixel simulates the core from its layout, so each target that runs one draws it first.
.PHONY: all netlists symbols logic column-logic readout column-reset tdc column model typ corners trim mc timewalk dispersion plots logic-bench reset flow test check help clean

all: netlists layout model

help:
	@echo "make symbols       the leaf cells' xschem symbols, remade from their schematics"
	@echo "make netlists      leaf schematics and the trim logic's gates as SPICE in build/netlist"
	@echo "make typ           the whole pixel at typical: a 2 fC hit to the discriminator edge"
	@echo "make corners       the same at every corner"
	@echo "make trim CODE_TARGET=0.6fC   the transistor trim search and its code, two mismatch seeds"
	@echo "make mc SEEDS=20   the pixel over fixed mismatch seeds at typical: untrimmed threshold, charge gain, baseline"
	@echo "make model         the Verilog-A pixel model, built with OpenVAF"
	@echo "make timewalk      discriminator edge and ToT from 1 to 10 fC on the model at every corner"
	@echo "make dispersion    threshold before and after trim of 1000 model pixels at every corner"
	@echo "make plots         the datasheet's curves into doc/, after make timewalk and make dispersion"
	@echo "make logic-bench   the trim logic in d_cosim around model pixels: failures and checks"
	@echo "make reset         the trim logic's reset test in Icarus, on the RTL and the gates"
	@echo "make column-logic  the column's pixel_tdc and col_foot as gates and SPICE in build/netlist"
	@echo "make readout       16 pixel_tdc and col_foot as gates in Icarus: words read against a model"
	@echo "make column-reset  the column logic's reset test in Icarus, on the RTL and the gates"
	@echo "make tdc           the pixel's TDC on transistors from the locked PLL at typical (about two hours)"
	@echo "make column        a 2 fC hit in pixel 8 of the column on transistors, its word at SOUT (about an hour)"
	@echo "make flow          the trim logic through the stock OpenROAD flow in build/flow"
	@echo "make test          the Python and RTL unit tests"
	@echo "make check         everything CI runs"

netlists: $(NETLISTS) column-logic

# column: the pixel's ring and its VCTRL filter, and the PLL's own leaf cells
PLL_CELLS := gro vctrl_filter charge_pump pll_filter
netlists: $(PLL_CELLS:%=build/netlist/%.spice) build/netlist/gray.spice

# xschem needs its own folder in HOME, or runs that start together can exit with no netlist
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

build/logic/trim_sar.v: rtl/trim_sar.sv rtl/synth.tcl
	@mkdir -p $(@D)
	yosys -q -c rtl/synth.tcl -l build/logic/synth.log

build/netlist/trim_sar.spice: build/logic/trim_sar.v tools/gates2spice.py
	@mkdir -p $(@D)
	python3 tools/gates2spice.py $< -o $@ --top trim_sar --ports "$(LOGIC_PORTS)"

logic: build/netlist/trim_sar.spice

build/logic/pixel_tdc.v: rtl/pixel_tdc.sv rtl/trim_sar.sv rtl/synth_column.tcl
build/logic/col_foot.v: rtl/gray.sv rtl/col_readout.sv rtl/col_config.sv rtl/col_foot.sv rtl/synth_column.tcl

build/logic/gray.v: rtl/gray.sv rtl/synth_column.tcl

build/logic/pixel_tdc.v build/logic/col_foot.v build/logic/gray.v:
	@mkdir -p $(@D)
	LOGIC_TOP=$(basename $(@F)) yosys -q -c rtl/synth_column.tcl -l build/logic/synth_$(basename $(@F)).log

build/netlist/pixel_tdc.spice: build/logic/pixel_tdc.v tools/gates2spice.py
	@mkdir -p $(@D)
	python3 tools/gates2spice.py $< -o $@ --top pixel_tdc --ports "$(PIXEL_TDC_PORTS)"

build/netlist/col_foot.spice: build/logic/col_foot.v tools/gates2spice.py
	@mkdir -p $(@D)
	python3 tools/gates2spice.py $< -o $@ --top col_foot --ports "$(COL_FOOT_PORTS)"

build/netlist/gray.spice: build/logic/gray.v tools/gates2spice.py
	@mkdir -p $(@D)
	python3 tools/gates2spice.py $< -o $@ --top gray --ports "CLK RST_N $(call bits,TS,12)"

column-logic: $(COLUMN_LOGIC)

# the Verilog-A model, built from source by OpenVAF
build/model/pixel.osdi: model/pixel.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model: build/model/pixel.osdi

# the cells' symbols are xschem's own make_symbol of each schematic, committed beside it
symbols:
	@mkdir -p $(HOME)/.xschem
	cd xschem && for cell in $(CELLS) $(PLL_CELLS); do \
	  xschem -q -x -n --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol; xschem exit closewindow' $$cell.sch || exit 1; \
	done

typ: netlists layout
	signoff sim $(CONFIG) pixel --corner $(TYPICAL)

corners: netlists layout
	signoff sim $(CONFIG) pixel --corner $(CORNERS)

trim: netlists layout
	TRIM_CHARGE=$(CODE_TARGET) signoff sim $(CONFIG) trim --corner $(TYPICAL) --samples 2

# the summary runs even when a seed failed, so that it is listed; either failure fails the target
mc: netlists layout
	@start=$$(date +%s); \
	signoff sim $(CONFIG) mc --corner $(TYPICAL) --samples $(SEEDS) -j $(MC_CORES) --out $(MC_OUT); status=$$?; \
	python3 -m leopix.mc_summary $(MC_OUT) --corner $(TYPICAL) --seeds $(SEEDS) || status=1; \
	echo "make mc: $$(( $$(date +%s) - start )) s on $(MC_CORES) cores"; exit $$status

# edge and ToT from 1 to 10 fC on the model at every corner, with its parameters from that corner's transistors;
# the tables go together into build/timewalk.csv
TIMEWALK_CORES ?= 2
TIMEWALK_OUT := build/signoff/timewalk

timewalk: netlists layout model
	signoff sim $(CONFIG) timewalk --corner $(CORNERS) -j $(TIMEWALK_CORES) --out $(TIMEWALK_OUT)
	python3 -m leopix.timewalk --collect $(TIMEWALK_OUT) -o build/timewalk.csv

# the spread bench on 1000 model pixels at every corner; each corner's pixels go to its spread.csv
DISPERSION_PIXELS ?= 1000
DISPERSION_CORES ?= 3
DISPERSION_OUT := build/signoff/dispersion

dispersion: netlists layout model
	SPREAD_PIXELS=$(DISPERSION_PIXELS) signoff sim $(CONFIG) spread --corner $(CORNERS) -j $(DISPERSION_CORES) --out $(DISPERSION_OUT)

# the datasheet's curves: the tot bench at every corner, then the plots from it and the two sweeps above
PLOTS_OUT := build/signoff/plots

plots: netlists layout
	signoff sim $(CONFIG) tot --corner $(CORNERS) -j 3 --out $(PLOTS_OUT)
	python3 tools/datasheet_plots.py --tot $(PLOTS_OUT)/spec/tot --timewalk build/timewalk.csv \
	  --dispersion $(DISPERSION_OUT)/spec/spread --out doc

logic-bench: model
	signoff sim $(CONFIG) logic

reset:
	python3 -m leopix.reset

readout: column-logic
	python3 -m leopix.readout

column-reset: column-logic
	python3 -m leopix.column_reset

# the tdc bench is about 130 transients of the pixel's logic as transistors, so it has its own configuration
tdc: netlists
	signoff sim signoff/column_tdc.toml tdc --corner $(TYPICAL)

# the column bench is one long transient of 16 pixels' analog blocks, three of them whole, so it too has its own
column: netlists
	signoff sim signoff/column_long.toml column --corner $(TYPICAL)

flow:
	python3 flow/flow.py

test: netlists model
	python3 -m pytest -q tests

check: netlists layout model test
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@# the core's and the column's short runs go beside the pixel's long one, and their reports follow
	@mkdir -p build; signoff run $(CORE_CONFIG) > build/core_signoff.log 2>&1 & core=$$!; \
	signoff run $(COLUMN_CONFIG) > build/column_signoff.log 2>&1 & column=$$!; \
	echo "signoff run $(CONFIG)"; signoff run $(CONFIG); pixel=$$?; \
	wait $$core; core_status=$$?; echo "signoff run $(CORE_CONFIG)"; cat build/core_signoff.log; \
	wait $$column; column_status=$$?; echo "signoff run $(COLUMN_CONFIG)"; cat build/column_signoff.log; \
	test $$pixel -eq 0 && test $$core_status -eq 0 && test $$column_status -eq 0

clean:
	rm -rf build

# drawn core: flat schematic for LVS and probes, Magic layout, extraction runs

CORE_CONFIG := signoff/leopix_core.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PEX_CORNERS := tt_1v80_27c ss_1v62_0c ff_1v98_70c

.PHONY: layout layout-png pex

netlists: build/netlist/core.spice

# one level, inner nets named INSTANCE_NET as in the extracted netlist, so benches probe the same names in both
build/netlist/core.spice: spice/core.spice build/netlist/csa.spice build/netlist/krummenacher.spice build/netlist/disc_input.spice tools/flatten_spice.py
	python3 tools/flatten_spice.py $< --top core -o $@

layout: build/layout/core.mag

build/layout/core.mag: layout/core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 || (cat build/layout/magic.log; exit 1)
	@grep "magic drc errors" build/layout/magic.log
	@test -s build/layout/core.gds

layout-png: build/layout/core.mag
	$(PYTHON_EXE) tools/layout_png.py build/layout/core.gds -o doc/core_layout.png

pex: netlists layout
	signoff extract $(CORE_CONFIG) core
	python3 tools/pex_compare.py --corners "$(PEX_CORNERS)"

# each block's shortest bench at the crossings of the ranges, outside CI; LANES simulations at once,
# and BENCHES=noise,stability runs some of them
.PHONY: crossings
LANES ?= 2
crossings: netlists layout
	python3 -m leopix.crossings --lanes $(LANES) $(if $(BENCHES),--benches $(BENCHES))
