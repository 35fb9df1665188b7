PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tgate top_reset dac_switch comparator cdac_half
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists ctrl stimulus sim test clean

all: netlists ctrl stimulus

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o . ../../$<
	@test -s $@

xschem/cdac_half.sch: scripts/gen_cdac_half.py
	python3 scripts/gen_cdac_half.py > $@

ctrl: build/ctrl/ashkip_ctrl.spice

build/ctrl/ashkip_ctrl.spice: rtl/ashkip_ctrl.sv scripts/synth_ctrl.sh
	bash scripts/synth_ctrl.sh

stimulus: build/stim/dacforce.spice

build/stim/dacforce.spice: ashkip_meas/stimulus.py
	@mkdir -p build/stim
	python3 -m ashkip_meas.stimulus > $@

sim: all
	signoff sim signoff/ashkip.toml dc --corner tt

test: all
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
