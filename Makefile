XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := alkor_ota alkor_rnet alkor_comp alkor_dac alkor_bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
COSIM := build/sim/alkor_ctrl_cosim.vvp
COSIM_LONG := build/sim/alkor_ctrl_cosim_1024.vvp
SWEEP := build/sim/model_sweep.vvp
CONFIG := signoff/alkor.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := alkor_ota alkor_rnet alkor_comp alkor_dac alkor_bias
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))
EXTRACTED := $(patsubst %,build/extracted/%_merged.spice,$(DRAWN))
PYTHON ?= python3
comma := ,
SIGNOFF ?= signoff
BENCHES := conv lin ota_ac stb startup trim comp trimdir calleak

.PHONY: all netlist rtl typ corners crossings mc check test signoff layout pex layout-png model model-check cal cal-check datasheet clean

# extractions and layouts are kept for the checks that read them
.SECONDARY:

all: netlist rtl layout pex

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

rtl: $(COSIM) $(COSIM_LONG) $(SWEEP)

layout: $(LAYOUTS)

# magic leaves nSD and EXTBlock out of the rhigh cells, so they are added after it in
# the blocks that have resistors; a failed script can leave magic at its prompt, hence
# the empty input
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/resistor_implants.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "make layout: magic wrote no $@"; exit 1; }
	@if grep -q rhigh $<; then $(PYTHON) layout/resistor_implants.py $@; fi

pex: $(EXTRACTED)

# magic extracts each finger as a device of its own, so the simulated netlist merges them
build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml

build/extracted/%_merged.spice: build/extracted/%.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

layout-png: doc/alkor_layout.png

# the drawn blocks side by side, to one scale
doc/alkor_layout.png: $(LAYOUTS) layout/plot_layout.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_layout.py \
	  -rd gds=$(subst $(eval) ,$(comma),$(LAYOUTS)) -rd png=$@ -rd width=900

# the benches run the controller with 128-clock conversions, the crossing runs with 1024
$(COSIM): rtl/alkor_ctrl.sv benches/alkor_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

$(COSIM_LONG): rtl/alkor_ctrl.sv benches/alkor_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -P alkor_ctrl_cosim.CONV_CLOCKS=1024 -o $@ $^

$(SWEEP): model/alkor_model.sv rtl/alkor_ctrl.sv benches/model_sweep.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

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

# the model bench at each corner; its parameter files serve make cal
model: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast

# once, outside ci: the model against corrected 1024-clock conversions at the slow corner
model-check: all
	$(SIGNOFF) sim $(CONFIG) model_1024 --corner slow

# the full search around the model at each corner, from the model bench's parameter files
MODEL_PARAMS := build/signoff/alkor.sim.model/spec/model/%s/model_params.txt
cal: all
	@(for corner in tt slow fast; do test -f $$(printf $(MODEL_PARAMS) $$corner) || exit 1; done) \
	  || $(MAKE) model
	$(PYTHON) benches/cal.py

# once, outside ci: the search's last decisions on transistors at tt, on three samples of
# the trim bench's mismatch run (largest positive and negative untrimmed offsets, residual
# nearest half a step); the other samples run only the dc search
TRIM_RUN := build/signoff/alkor.sim.trim/spec/trim
cal-check: all
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30
	samples=$$($(PYTHON) benches/cal_pick.py $(TRIM_RUN)) && \
	  ALKOR_CAL_SAMPLES=$$samples $(SIGNOFF) sim $(CONFIG) cal_check --corner tt --samples 30

# the datasheet from the last whole run, which it makes first when there is none
VENV := build/venv/bin/python
$(VENV):
	python3 -m venv build/venv
	$(VENV) -m pip install -q pytest klayout matplotlib

datasheet: all $(VENV)
	@test -f build/signoff/alkor/report.json || $(SIGNOFF) run $(CONFIG)
	$(VENV) doc/datasheet/make_datasheet.py build/signoff/alkor

clean:
	rm -rf build
