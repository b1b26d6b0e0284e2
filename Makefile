XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := pawl_bridge_core pawl_mirror pawl_ota_pair pawl_chop pawl_ota_stages pawl_startup pawl_trim pawl_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pawl_bridge.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

BENCHES := startup ramps trim drift noise psrr ota_loop buffer_loop buffer_loads supply middle_arm power_down chop clock_logic model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout model cosim deps check test signoff tap-sweep crossings mismatch datasheet clean flow logic

all: deps netlist layout model cosim logic
	signoff sim $(CONFIG) $(BENCHES) --corner tt

check: deps netlist logic test signoff

deps: $(VENV)/installed

# the project's packages go into a venv, since Debian's own python3 refuses pip
$(VENV)/installed: requirements.txt
	python3 -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: deps netlist layout cosim logic
	$(PYTHON) -m pytest -q tests

# every configuration, whole; a FAIL stops here
signoff: deps netlist layout model cosim logic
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

# the clock logic through the OpenROAD flow on sky130hd, every output under build/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results
ORFS := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk PROJECT_ROOT=$(CURDIR) \
	WORK_HOME=$(FLOW_WORK) RESULTS_DIR=$(FLOW_RESULTS) LOG_DIR=$(FLOW_WORK)/logs \
	REPORTS_DIR=$(FLOW_WORK)/reports OBJECTS_DIR=$(FLOW_WORK)/objects

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
FLOW_CORNERS := slow:$(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib fast:$(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

flow: $(FLOW_WORK)/reports/timing.done

# the flow's make lvs fails as installed, so only its DRC is run here; timing is reported once more
# at each corner alone
$(FLOW_WORK)/reports/timing.done: rtl/pawl_chop_clock.sv flow/config.mk flow/pawl_chop_clock.sdc flow/pdn.tcl flow/sta.tcl
	rm -rf $(FLOW_RESULTS) $(FLOW_WORK)/logs $(FLOW_WORK)/reports $(FLOW_WORK)/objects
	@mkdir -p $(FLOW_WORK)
	$(ORFS) finish >$(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; exit 1; }
	$(ORFS) drc >>$(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; exit 1; }
	@for corner in $(FLOW_CORNERS); do \
	  CORNER=$${corner%%:*} CORNER_LIB=$${corner#*:} RESULTS_DIR=$(FLOW_RESULTS) \
	    openroad -exit -no_init -threads 1 flow/sta.tcl >$(FLOW_WORK)/reports/sta_$${corner%%:*}.rpt 2>&1 \
	    || { tail -30 $(FLOW_WORK)/reports/sta_$${corner%%:*}.rpt; exit 1; }; \
	done
	touch $@

# the final netlist as transistors, for every bench with CHOP low
logic: build/flow/pawl_chop_clock.spice

build/flow/pawl_chop_clock.spice: $(FLOW_WORK)/reports/timing.done scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $(FLOW_RESULTS)/6_final.odb $@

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
