XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := alkor_ota alkor_rnet alkor_comp alkor_dac alkor_bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
COSIM := build/sim/alkor_ctrl_cosim.vvp
COSIM_LONG := build/sim/alkor_ctrl_cosim_1024.vvp
CONFIG := signoff/alkor.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/alkor_ota.gds
EXTRACTED := build/extracted/alkor_ota_merged.spice
PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES := conv lin ota_ac stb startup trim comp trimdir calleak

.PHONY: all netlist rtl typ corners crossings mc check test signoff layout pex layout-png model cal datasheet clean

all: netlist rtl layout pex

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

rtl: $(COSIM) $(COSIM_LONG)

layout: $(LAYOUT)

# magic leaves nSD and EXTBlock out of the rhigh cells, so they are added after it;
# a failed script can leave magic at its prompt, hence the empty input
$(LAYOUT): layout/alkor_ota.tcl layout/resistor_implants.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/alkor_ota.tcl < /dev/null > $(@D)/alkor_ota.log 2>&1
	@test -s $@ || { tail -20 $(@D)/alkor_ota.log; echo "make layout: magic wrote no $@"; exit 1; }
	$(PYTHON) layout/resistor_implants.py $@

pex: $(EXTRACTED)

# magic extracts each finger as a device of its own, so the simulated netlist merges them
$(EXTRACTED): $(LAYOUT) build/netlist/alkor_ota.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/alkor_ota.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/alkor_ota.spice $@

layout-png: doc/alkor_ota_layout.png

doc/alkor_ota_layout.png: $(LAYOUT) layout/plot_layout.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_layout.py \
	  -rd gds=$(LAYOUT) -rd png=$@ -rd width=800

# the benches run the controller with 128-clock conversions, the crossing runs with 1024
$(COSIM): rtl/alkor_ctrl.sv benches/alkor_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

$(COSIM_LONG): rtl/alkor_ctrl.sv benches/alkor_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -P alkor_ctrl_cosim.CONV_CLOCKS=1024 -o $@ $^

typ: all
	$(SIGNOFF) sim $(CONFIG) conv --corner tt | tee build/typ.log
	@grep -E 'count|row' build/typ.log

corners: all
	@for bench in $(BENCHES); do \
	  for corner in tt slow fast; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# the crossing corners, once outside ci; results in doc/crossings.rst
crossings: all
	$(SIGNOFF) run crossings/alkor_crossings.toml

mc: all
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --samples 3

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

model cal datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"
	@exit 1

clean:
	rm -rf build
