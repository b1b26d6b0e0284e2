XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := pawl_bridge_core pawl_mirror pawl_ota_pair pawl_chop pawl_ota_stages pawl_startup pawl_trim pawl_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pawl_bridge.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

BENCHES := startup ramps trim drift noise psrr ota_loop buffer_loop buffer_loads supply middle_arm model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout model cosim deps check test signoff tap-sweep crossings mismatch datasheet clean

all: deps netlist layout model cosim
	signoff sim $(CONFIG) $(BENCHES) --corner tt

check: deps netlist test signoff

deps: $(VENV)/installed

# the project's packages go into a venv, since Debian's own python3 refuses pip
$(VENV)/installed: requirements.txt
	python3 -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: deps netlist layout
	$(PYTHON) -m pytest -q tests

# every configuration, whole; a FAIL stops here
signoff: deps netlist layout model cosim
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

netlist: $(NETLISTS)

# the Verilog-A model, loaded by signoff through [spice] osdi; openvaf makes no folder of its own
OSDI := build/osdi/pawl_bridge.osdi

model: $(OSDI)

$(OSDI): model/pawl_bridge.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# the clock logic for d_cosim, which transient benches with CHOP high load from $ROOT
COSIM := build/cosim/pawl_chop_clock.vvp

cosim: $(COSIM)

$(COSIM): rtl/pawl_chop_clock_cosim.sv rtl/pawl_chop_clock.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s pawl_chop_clock_cosim -o $@ $^

# xschem comments out the top cell's .subckt lines, so they are restored for plain includes
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem/raw
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem/raw $< >build/xschem/raw/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice >$@

layout: build/gds/pawl_bridge_core.gds build/gds/pawl_ota_pair.gds

# magic goes on after an error in the script and exits 0, so the GDS is removed first and must be there after
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1
	test -s $@

# layout pictures in doc/, drawn by KLayout's python
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: pictures
pictures: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py pawl_ota_pair
	$(KLAYOUT_PYTHON) scripts/layout_png.py pawl_bridge_core

clean:
	rm -rf build

# drift against the middle-arm tap at tt, outside CI; the result is kept in doc/tap_sweep.csv
tap-sweep: deps netlist
	$(PYTHON) scripts/tap_sweep.py --corner tt

JOBS := 4

# every bench once at the 24 crossings of process, supply, temperature and passives, outside CI
crossings: deps netlist
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# VREF before and after trim over 200 fixed-seed mismatch samples at tt, outside CI
mismatch: deps netlist
	$(PYTHON) scripts/mismatch.py --samples 200 --jobs $(JOBS)

# the datasheet's curves in doc/ from fresh runs at the locked corners, core and pair extracted, outside CI;
# the layout pictures come from make pictures
datasheet: deps netlist layout pictures
	$(PYTHON) scripts/datasheet.py --jobs $(JOBS)
