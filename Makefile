PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELLS := tgate top_reset dac_switch comparator cdac_half
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists ctrl stimulus sim test clean layout

all: netlists ctrl stimulus layout wireloads

netlists: $(NETLISTS) build/core/ashkip_core.spice

# the core's own schematic for LVS, without the wire loads, which its layout draws
build/core/ashkip_core.spice: spice/core.spice
	@mkdir -p build/core
	sed '/^xwires /d' $< > $@

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o . ../../$<
	@test -s $@

xschem/cdac_half.sch: scripts/gen_cdac_half.py
	python3 scripts/gen_cdac_half.py > $@

# every drawn block: layout/NAME.tcl writes build/layout/NAME.gds
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common/cell.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $< < /dev/null > build/layout/$*.log
	@test -s $@

# the core reads every leaf's GDS
build/layout/ashkip_core.gds: $(filter-out build/layout/ashkip_core.gds,$(LAYOUTS))

# the routes between the blocks, from the core's own shapes, for every bench that holds the core
.PHONY: wireloads
wireloads: build/core/wireloads.spice

build/core/wireloads.spice: build/layout/ashkip_core.gds scripts/core_wireloads.py spice/core.spice
	python3 scripts/core_wireloads.py

ctrl: build/ctrl/ashkip_ctrl.spice build/ctrl/ashkip_ctrl_cosim

build/ctrl/ashkip_ctrl.spice build/ctrl/ashkip_ctrl.v &: rtl/ashkip_ctrl.sv scripts/synth_ctrl.sh scripts/json_to_spice.py
	bash scripts/synth_ctrl.sh

# the co-simulated view: the same gate netlist on the kit's functional models, in Icarus
build/ctrl/ashkip_ctrl_cosim: build/ctrl/ashkip_ctrl.v sim/ashkip_ctrl_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s ashkip_ctrl_cosim -o $@ sim/ashkip_ctrl_cosim.v $< \
	  $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v

stimulus: build/stim/dacforce.spice

build/stim/dacforce.spice: ashkip_meas/stimulus.py
	@mkdir -p build/stim
	python3 -m ashkip_meas.stimulus > $@

sim: all
	signoff sim signoff/ashkip.toml dc --corner tt

# the real-number model at the corner of the SNDR row, the logic bench and the OpenROAD flow
.PHONY: model logic flow
model: all
	signoff sim signoff/ashkip.toml model --corner ss_cold

logic:
	signoff sim signoff/ashkip.toml logic --corner tt

flow:
	signoff sim signoff/ashkip.toml flow --corner tt

.PHONY: sim-gates step-sweep

# both views of the control at tt and ss_cold, compared cycle by cycle; hours of CPU
sim-gates: all
	bash scripts/sim_gates.sh

step-sweep: all
	bash scripts/step_sweep.sh

# pytest and the configurations run side by side, because the converter's sign-off holds CI's
# critical path and the rest would only follow it. pytest's tests work in their own temporary
# folders and write nothing under build/ that a sign-off reads. Each log is printed whole.
test: all
	@mkdir -p build/test
	@status=0; pids=""; configs=""; \
	python3 -m pytest -q -n 8 tests > build/test/pytest.log 2>&1 & pytest_pid=$$!; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/test/$$name.log 2>&1 & \
	  pids="$$pids $$!"; configs="$$configs $$name"; \
	done; \
	wait $$pytest_pid || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "== pytest"; cat build/test/pytest.log; \
	for name in $$configs; do echo "== signoff run signoff/$$name.toml"; cat build/test/$$name.log; done; \
	exit $$status

clean:
	rm -rf build

.PHONY: crossings
crossings: all
	bash scripts/crossings.sh

# where the power bench's energy goes, one run at tt outside CI (about 20 minutes on one core)
.PHONY: breakdown
breakdown: all
	python3 scripts/split_supplies.py build/breakdown
	signoff sim breakdown/ashkip.toml power_breakdown --corner tt --out build/breakdown/run \
	  > build/breakdown/run.log 2>&1; status=$$?; cat build/breakdown/run.log; exit $$status
