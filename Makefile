# caddis-clock build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= 2

CELLS := bias ldo dco div23_cell pfd tdc_front tdc_cell clk_switch clk_buf
SCHEMATIC_NETLISTS := $(patsubst %,build/schematic/%.spice,$(CELLS))

.PHONY: all netlists layout test test-python test-rtl model loop loop-long flow logic-power crossings modelcheck datasheet clean

all: netlists

netlists: $(SCHEMATIC_NETLISTS)

# xschem needs a ~/.xschem folder, and undo in memory when many start together.
# Its LVS mode would give the .subckt wrapper but drops junction areas, so we netlist
# in simulation mode and uncomment the wrapper it writes around the top cell, with the
# continuation of a port line that it wraps.
build/schematic/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $*.raw.spice $(abspath $<) >$@.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' $(@D)/$*.raw.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat $@.log; exit 1; }
	@grep -q '^\.ends' $@ || { echo "no .ends in $@"; exit 1; }

# The DCO drawn in batch Magic. Its schematic for LVS drops the estimated wire loads
# (the Cw_ capacitors), because the extraction supplies them. The extracted netlist that
# the benches simulate has its parallel fingers merged into one card each, which cuts
# its MOSFETs from about 1,300 to under 200. signoff extract is run on a copy of the
# configuration without its extracted key, because that key names the merged file.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dco.gds build/layout/dco_schematic.spice build/layout/dco_merged.spice

build/layout/dco.gds: layout/dco.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) >dco.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@"; grep -i -B2 -A2 error $(@D)/dco.log | tail -20; exit 1; }

build/layout/dco_schematic.spice: build/schematic/dco.spice
	@mkdir -p $(@D)
	grep -v '^Cw_' $< >$@

build/layout/dco_merged.spice: build/layout/dco.gds build/layout/dco_schematic.spice caddis/extracted.py
	grep -v '^extracted' signoff/caddis_dco.toml >build/layout/extract.toml
	signoff extract build/layout/extract.toml dco
	$(PYTHON) -m caddis.extracted build/extracted/dco.spice $@

# unit tests of the measurement code and the logic
test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	bash tests/rtl/run.sh
	bash tests/rtl/cosim.sh

# the behavioural loop fitted at typical, from cold through the whole sequence, about 5 CPU-minutes
model: netlists
	signoff sim signoff/caddis.toml model --corner tt --at n_target=7.5

# the closed loop at typical: settling, phase step, the model's step and loss of reference
loop: netlists
	signoff sim signoff/caddis.toml loop --corner tt

# the single run on transistors from a preset start to settling plus 1 us, about 34 CPU-minutes
loop-long: netlists
	signoff sim signoff/caddis.toml loop_long --corner tt

# the logic through OpenROAD-flow-scripts, timed at its slow and fast corners (the flow bench)
flow:
	signoff sim signoff/caddis.toml flow --corner tt

# the routed logic's power at tt, on the model bench's locked run at N 7.5, into flow/logic_power.txt
MODEL_RUN ?= build/signoff/caddis.sim.model/spec/model/tt_n_target_7.5
# The model bench exits 1 while rows that it does not measure yet are pending, so its status is
# ignored here, and the power step fails on a run without its deck or its lock.
logic-power: netlists
	flow/run.sh
	-signoff sim signoff/caddis.toml model --corner tt --at n_target=7.5
	$(PYTHON) -m caddis.power $(MODEL_RUN)

# every block's shortest bench at the crossings of the ranges, outside CI; results go in doc/crossings.md
CROSSING_BENCHES ?= bias,ldo,dco,divider,pfd,tdc,bypass
crossings: netlists
	$(PYTHON) -m caddis.crossings --jobs $(JOBS) --benches $(CROSSING_BENCHES)

# every cell's operating point at tt, ss and ff with ngspice's model check on
modelcheck: netlists
	$(PYTHON) -m caddis.modelcheck --jobs $(JOBS)

# the datasheet's specification table from a signoff report (build/signoff/caddis by default)
REPORT ?= build/signoff/caddis
datasheet:
	$(PYTHON) -m caddis.datasheet $(REPORT) doc/datasheet.md

clean:
	rm -rf build
