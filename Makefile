# ============================================================================
# Makefile    Rudek build, channel run and tests
# ============================================================================
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
PYTHON   ?= python3
export PDK_ROOT PDK

CELLS    := rudek_chop rudek_ota rudek_trim rudek_inj rudek_scf rudek_comp rudek_clk
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC    := build/rtl/rudek_cal.so build/rtl/rudek_sel.so

.PHONY: all netlist rtl layout annotated layout-plots channel standin crossings test unit logic signoff pending plots clean

all: channel

netlist: $(NETLISTS)

rtl: $(LOGIC)

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem --rcfile xschemrc -n -s -q -x \
	    --tcl 'set netlist_dir ../build/xschem' $*.sch > /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Drawn cells: one Magic Tcl script each, run in an empty folder (Magic's saved
# .mag files beside a rerun leave its GDS empty), then the resistor layers that
# Magic's GDS lacks (layout/res_layers.py)
# ----------------------------------------------------------------------------
DRAWN     := rudek_ota rudek_trim rudek_inj
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

layout: $(DRAWN:%=build/layout/%.gds)

# the schematic's devices, named as drawn for the benches' operating-point probes, with
# the wiring capacitance of Magic's extraction from each cell's own configuration
annotated: $(DRAWN:%=build/annotated/%.spice)

build/annotated/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml layout/annotate.py
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $* > build/annotated/$*.extract.log 2>&1 \
	    || { tail -20 build/annotated/$*.extract.log; exit 1; }
	$(PYTHON) layout/annotate.py build/xschem/$*.spice build/extracted/$*.spice $@ $(KIT_CELLS)

build/layout/%.gds: layout/%.tcl layout/res_layers.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "Magic wrote no $*.gds"; exit 1; }
	$(PYTHON) layout/res_layers.py build/layout/$*/$*.gds $@

# ----------------------------------------------------------------------------
# Search logic for d_cosim
# ----------------------------------------------------------------------------
# Verilated through ngspice's vlnggen script, which names the library after its
# first .v argument, so the sources are linked in under that ending.
build/rtl/rudek_cal.so: rtl/rudek_cal.sv rtl/rudek_sel.sv
build/rtl/rudek_sel.so: rtl/rudek_sel.sv

build/rtl/%.so:
	@rm -rf build/rtl/$* && mkdir -p build/rtl/$*
	cd build/rtl/$* && for source in $^; do ln -s ../../../$$source $$(basename $$source .sv).v; done && \
	    ngspice vlnggen $(notdir $(^:.sv=.v)) > vlnggen.log 2>&1
	@test -f build/rtl/$*/$*.so || { cat build/rtl/$*/vlnggen.log; echo "no library $*.so"; exit 1; }
	cp build/rtl/$*/$*.so $@

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
channel: netlist rtl
	signoff sim signoff/rudek.toml channel --corner tt --samples 0

# ngspice stops a long transient now and then at one clock edge (doc/failures.rst, entries
# 12, 28 and 36); this runs the channel deck with the host clock DELAY later than 0.8003 us,
# at CORNER, nominal (SAMPLES=0) or over the samples of the gain row
# (SAMPLES=2 runs samples 1 and 2 of the same draw). Its figures are a stand-in and are
# never a sign-off.
DELAY   ?= 0.80031u
CORNER  ?= ss_cold
SAMPLES ?= 0
standin: netlist rtl
	@mkdir -p build/standin
	sed 's/pulse(0 {vdd} 0.8003u /pulse(0 {vdd} $(DELAY) /' benches/channel.sp > build/standin/channel.sp
	@grep -q 'pulse(0 {vdd} $(DELAY) ' build/standin/channel.sp || { echo "no host clock in benches/channel.sp"; exit 1; }
	printf '%s\n' 'include = "signoff/rudek.toml"' '' '[[bench]]' 'name    = "channel_standin"' \
	    'deck    = "build/standin/channel.sp"' 'minutes = 80' '' '[[spec]]' 'name    = "standin_gain"' \
	    'about   = "Channel gain with the host clock moved (stand-in, reported)"' \
	    'figure  = "channel_standin.gain"' 'samples = 3' 'unit    = "V/V"' 'stretch = true' \
	    > build/standin/standin.toml
	signoff sim build/standin/standin.toml channel_standin --corner $(CORNER) --samples $(SAMPLES) \
	    --out build/standin/run

# Each block's shortest bench at the crossings of supply, temperature and passives.
# Corners of one bench run in turn, because a bench keeps one run folder.
CROSSINGS        := ss_cold_high ss_hot_low ff_hot_high ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES ?= filter ota_dc trim_dac trim_range inj_ratio gate_drift clk_phases comp_delay cmfb_loop startup noise psr
JOBS             ?= 4
crossings: netlist rtl
	@mkdir -p build/crossings && rm -f build/crossings/*.status
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P $(JOBS) -I BENCH sh -c \
	    'for corner in $(CROSSINGS); do \
	        signoff sim benches/crossings.toml BENCH --corner $$corner --samples 0 \
	            > build/crossings/BENCH.$$corner.log 2>&1; \
	        echo "BENCH $$corner exit $$?" >> build/crossings/BENCH.status; \
	    done'
	cat build/crossings/*.status
	grep -h "^row " build/crossings/*.log | sort > build/crossings/rows.txt
	@echo "rows: build/crossings/rows.txt"

logic: rtl
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_rudek_cal.vvp rtl/tb_rudek_cal.sv rtl/rudek_cal.sv rtl/rudek_sel.sv
	vvp -n build/rtl/tb_rudek_cal.vvp | tee build/rtl/tb_rudek_cal.log
	@grep -q '^failures = 0$$' build/rtl/tb_rudek_cal.log || { echo "logic testbench failed"; exit 1; }

signoff: netlist rtl annotated
	signoff run signoff/rudek_ota.toml
	signoff run signoff/rudek_trim.toml
	signoff run signoff/rudek_inj.toml
	signoff run signoff/rudek.toml

# datasheet figures from the last whole run, at one corner
CORNER ?= ff_hot
plots:
	$(PYTHON) -m analysis.plots build/signoff/rudek/spec doc $(CORNER)

layout-plots: layout
	for cell in $(DRAWN); do $(PYTHON) layout/plot.py build/layout/$$cell.gds doc/$$cell.png 640 || exit 1; done

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

test: netlist rtl logic signoff pending unit

clean:
	rm -rf build
