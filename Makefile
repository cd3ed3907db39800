# ==============================================================================
# Makefile -- doudel build, main run and tests
# ==============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/doudel.toml
export TMPDIR := /tmp

RTL     := $(wildcard rtl/*.sv)
KIT     := $(PDK_ROOT)/ihp-sg13g2

.SECONDARY:
.PHONY: all build logic cosim layout picture test test-tcl test-rtl signoff clean \
        hold settle weights charge alternate extremes cosim-check crossings

# ------------------------------------------------------------------------------
# Main job: one typical-corner sine run of the transistor converter
# ------------------------------------------------------------------------------

all: build
	signoff sim $(CONFIG) sine --corner typ

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: logic cosim layout spice/dac_array.spice

logic: build/sar_logic.spice

# ------------------------------------------------------------------------------
# Co-simulation images of the control, one a process corner
# ------------------------------------------------------------------------------

CELLS      := $(KIT)/libs.ref/sg13g2_stdcell
LIB_tt     := $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LIB_ss     := $(CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
LIB_ff     := $(CELLS)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
PROCESSES  := tt ss ff

cosim: $(foreach process,$(PROCESSES),build/cosim/sar_logic_$(process).vvp)

build/cosim/cells_%.v: synth/cell_models.tcl
	@mkdir -p build/cosim
	tclsh synth/cell_models.tcl $(LIB_$*) $(CELLS)/verilog/sg13g2_stdcell.v $@

# Icarus warns of every timing check of the kit's models; the log keeps them.
build/cosim/sar_logic_%.vvp: cosim/sar_cosim.v build/sar_logic.v build/cosim/cells_%.v
	iverilog -gspecify -o $@ -s sar_cosim $^ $(CELLS)/verilog/sg13g2_udp.v > $@.log 2>&1 \
	    || { cat $@.log; exit 1; }

build/sar_logic.v: $(RTL) synth/synth.tcl
	@mkdir -p build
	yosys -q -c synth/synth.tcl

build/sar_logic.spice: build/sar_logic.v synth/netlist_spice.tcl
	tclsh synth/netlist_spice.tcl build/sar_logic.v $@

spice/dac_array.spice: spice/dac_array.tcl
	tclsh spice/dac_array.tcl > $@.new && mv $@.new $@

# ------------------------------------------------------------------------------
# Comparator core layout
# ------------------------------------------------------------------------------

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/comparator_core.gds

# Magic keeps going after a Tcl error, so the GDS is removed first and must
# exist afterwards.
build/layout/comparator_core.gds: layout/comparator_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator_core.tcl \
	    < /dev/null > build/layout/comparator_core.log 2>&1
	@test -s $@ || { cat build/layout/comparator_core.log; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' build/layout/comparator_core.log

picture: build/layout/comparator_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/comparator_core.png

# ------------------------------------------------------------------------------
# Tests (what CI runs)
# ------------------------------------------------------------------------------

test: build test-tcl test-rtl signoff

test-tcl: build/sar_logic.v
	tclsh tests/all.tcl

test-rtl: build/sar_logic.v
	tests/rtl/run
	tests/rtl/run build/sar_logic.v

signoff: build
	@cat signoff/pending
	status=0; signoff run $(CONFIG) || status=1; \
	    signoff run signoff/comparator_core.toml || status=1; exit $$status

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------

hold:
	signoff sim $(CONFIG) hold --corner fast
	signoff sim $(CONFIG) hold --corner fast --at vdd=1.08

settle:
	for corner in typ slow fast; do signoff sim $(CONFIG) settle --corner $$corner; done

weights:
	for corner in typ slow fast; do signoff sim $(CONFIG) weights --corner $$corner; done

charge:
	signoff sim $(CONFIG) charge --corner typ

alternate: build
	for corner in slow fast; do signoff sim $(CONFIG) alternate --corner $$corner; done

cosim-check: build
	for corner in typ slow; do signoff sim recorded/runs.toml cosim_check --corner $$corner; done

extremes: build
	for corner in typ slow fast; do signoff sim $(CONFIG) static --corner $$corner --at extremes=1; done

# Each block's shortest bench at the crossed corners of recorded/crossings.toml;
# the benches run in parallel under make -j, the corners of one bench in turn.
# Mismatch samples stay at typ in CI, so the crossings run none.
CROSSINGS        := slow_hot fast_low slow_bcs fast_wcs
CROSSING_BENCHES := settle weights hold trim powerdown

crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

crossings-%: build
	@mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do \
	    signoff sim recorded/crossings.toml $* --corner $$corner --samples 0 || status=1; \
	done > build/crossings/$*.log 2>&1; cat build/crossings/$*.log; exit $$status

clean:
	rm -rf build
