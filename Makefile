XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pawl_bridge_core pawl_mirror pawl_ota_pair pawl_ota_stages pawl_startup pawl_trim pawl_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pawl_bridge.toml

BENCHES := startup trim drift noise psrr ota_loop buffer_loop supply
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist deps check test signoff tap-sweep clean

all: netlist
	signoff sim $(CONFIG) $(BENCHES) --corner tt

check: deps netlist test signoff

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	python3 -m pytest -q tests

# every configuration, whole; a FAIL stops here
signoff: netlist
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored for plain includes
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem/raw
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem/raw $< >build/xschem/raw/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice >$@

clean:
	rm -rf build

# drift against the middle-arm tap at tt, outside CI; the result is kept in doc/tap_sweep.csv
tap-sweep: netlist
	python3 scripts/tap_sweep.py --corner tt
