# kunpipe build, tests and sign-off

PYTHON ?= python3
IVERILOG ?= iverilog
RTL := rtl/controller.sv rtl/controller_cosim.sv
LAYOUT := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps test logic flow layout array-ratios signoff crossings convergence opposite selftrim powerup plots convert clean

all: build/rtl/controller.vvp $(LAYOUT)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build/rtl/controller.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(RTL)

build/rtl/controller_tb.vvp: benches/controller_tb.sv rtl/controller.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# Draw each cell from its Magic script
layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }

# Front array unit ratios on the extracted layout
array-ratios: build/layout/front_array.gds
	signoff extract signoff/front_array.toml front_array
	$(PYTHON) -m kunpipe.array_ratios build/extracted/front_array.spice

logic: build/rtl/controller_tb.vvp
	vvp -n $<

# Controller through the stock OpenROAD flow on sky130hd, timed at slow and fast once routed
flow:
	$(PYTHON) -m kunpipe.flow

test: deps all
	$(PYTHON) -m pytest -q tests

signoff: deps all
	signoff run signoff/fc_ota.toml
	signoff run signoff/front_array.toml
	signoff run signoff/kunpipe.toml

# Run each block's shortest bench at the two crossings, outside CI
crossings:
	$(PYTHON) crossings/run.py $(CROSSING_BENCHES)

# Solver convergence and the trim with opposite injected errors, recorded outside CI
convergence: all
	signoff sim records/kunpipe.toml convergence --corner slow,fast --out build/signoff/convergence

opposite: all
	signoff sim records/kunpipe.toml opposite --corner tt,slow,fast --out build/signoff/opposite

# The controller's own trim search on the transistor-level converter at typical
selftrim: all
	signoff sim records/kunpipe.toml self_trim --corner tt --out build/signoff/selftrim

# Ref2's settling after a supply ramp at trim codes 0, 32 and 63, for the datasheet
powerup: all
	signoff sim records/kunpipe.toml ref2_powerup --corner tt,slow,fast --at code=0,32,63 --out build/signoff/powerup

# Datasheet plots from the model bench's parameter files of a sign-off run
MODEL_RUN ?= build/signoff/kunpipe/spec/model
plots:
	$(PYTHON) -m kunpipe.plots --linearity $(MODEL_RUN)/fast/parameters.json --spectrum $(MODEL_RUN)/slow_temp_85/parameters.json --run "$(RUN)"

# One conversion at typical, for example make convert VIN=0.23
VIN ?= 0.23
convert: all
	signoff sim records/kunpipe.toml convert --corner tt --at vin=$(VIN) --out build/signoff/convert

clean:
	rm -rf build
