# kunpipe build, tests and sign-off

PYTHON ?= python3
IVERILOG ?= iverilog
RTL := rtl/controller.sv rtl/controller_cosim.sv

.PHONY: all deps test logic signoff clean

all: build/rtl/controller.vvp

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build/rtl/controller.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(RTL)

build/rtl/controller_tb.vvp: benches/controller_tb.sv rtl/controller.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

logic: build/rtl/controller_tb.vvp
	vvp -n $<

test: deps all
	$(PYTHON) -m pytest -q tests

signoff: deps all
	signoff run signoff/kunpipe.toml

clean:
	rm -rf build
