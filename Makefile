CONFIG := signoff/biquad.toml
export TMPDIR := /tmp

.PHONY: all netlist test logic measure signoff check job pending clean

all: netlist

netlist: build/synth/rb_cal.spice

build/synth/rb_cal.spice: rtl/rb_cal.sv synth/rb_cal.tcl synth/spice_netlist.tcl
	TERM=xterm yosys -q -c synth/rb_cal.tcl

logic:
	tclsh tb/run.tcl

measure:
	tclsh tests/run.tcl

test: netlist measure logic

signoff: netlist
	signoff run signoff/biquad.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

# the whole IP at tt: its own search, the corner frequency at the reached code, the settling time
job: netlist
	signoff sim $(CONFIG) cal --corner tt --samples 0
	signoff sim $(CONFIG) enable --corner tt

clean:
	rm -rf build
