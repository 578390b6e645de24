# ---------------------------------------------------------------------------
# Makefile   builds, benches and checks of kaiboost
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON   ?= python3
CONFIG   := signoff/kaiboost.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
DRAWN    := $(basename $(notdir $(wildcard layout/*.tcl)))
MERGED   := $(addprefix build/merged/,$(addsuffix .spice,$(DRAWN)))

.PHONY: all setup netlist logic layout merged clean test boost

all: netlist logic layout merged

# ---------------------------------------------------------------------------
# Python packages that the tools import
# ---------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest klayout

# ---------------------------------------------------------------------------
# Leaf netlists
# ---------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem writes the subcircuit in the symbol's pin order. Parallel runs
# keep their undo buffers in memory, since several starting at once can
# otherwise exit 1 or cut a netlist short.
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Layouts of the drawn blocks
# ---------------------------------------------------------------------------

layout: $(LAYOUTS)

# Magic runs from the project root, where each script writes its own GDS.
# It exits 0 after a script error, so the log is read and the GDS checked.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@! grep -q '^Error' $(@D)/$*.log || { cat $(@D)/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "no GDS from $<"; exit 1; }

# ---------------------------------------------------------------------------
# Merged extractions of the drawn blocks, simulated in the converter runs
# ---------------------------------------------------------------------------

merged: $(MERGED)

# A switch is extracted through its driver's configuration, which gives it
# no wire resistance, since resistors would split its fingers apart.
EXTRACT_power_nfet := signoff/driver_n.toml
EXTRACT_power_pfet := signoff/driver_p.toml

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice kaiboost/extracted.py
	@mkdir -p $(@D)
	signoff extract $(or $(EXTRACT_$*),signoff/$*.toml) $*
	$(PYTHON) -m kaiboost.extracted build/extracted/$*.spice build/xschem/$*.spice $@

# ---------------------------------------------------------------------------
# Calibration logic in kit cells
# ---------------------------------------------------------------------------

SYNTH := read_slang rtl/kaiboost_cal.sv; synth -top kaiboost_cal -flatten;
SYNTH += dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean -purge;
SYNTH += stat -liberty $(LIBERTY);

logic: build/logic/kaiboost_cal.spice

build/logic/kaiboost_cal.json: rtl/kaiboost_cal.sv
	@mkdir -p $(@D)
	yosys -q -l build/logic/synth.log -p '$(SYNTH) write_json $@'

build/logic/kaiboost_cal.spice: build/logic/kaiboost_cal.json kaiboost/netlist.py
	$(PYTHON) -m kaiboost.netlist $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# ---------------------------------------------------------------------------
# Converter at 200 mV, typical
# ---------------------------------------------------------------------------

boost: setup netlist logic layout merged
	signoff sim $(CONFIG) boost --corner typical --samples 0 --at voc=0.2 --at cycles=40

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: setup netlist logic layout merged
	$(PYTHON) -m pytest -q tests
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run signoff/mixed.toml
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Block benches at typical
# ---------------------------------------------------------------------------

BLOCK_BENCHES := switches drivers oneshot ladder bias bias_loop powerup comparator deadtime startup commutation

.PHONY: $(addprefix bench-,$(BLOCK_BENCHES))
$(addprefix bench-,$(BLOCK_BENCHES)): bench-%: netlist layout merged
	signoff sim $(CONFIG) $* --corner typical

# ---------------------------------------------------------------------------
# Layout pictures in doc/, committed with their generator
# ---------------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: pictures
pictures: layout
	$(KLAYOUT_PYTHON) -m kaiboost.layout_png

# ---------------------------------------------------------------------------
# Crossed corners, run outside CI and recorded in doc/crossings.rst
# ---------------------------------------------------------------------------

.PHONY: crossings
crossings: netlist logic layout merged
	$(PYTHON) -m kaiboost.crossings -j 2 --converter

clean:
	rm -rf build
