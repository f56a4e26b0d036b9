# wurtap build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := receiver mirror_stage interpolator detector divider output_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
# A transistor run of the whole loop holds up to 3 GB and a line run 0.4 GB, so the nine
# corner runs of those benches fit together in 24 GB. More than that would not.
JOBS ?= 9

.PHONY: all netlist test unit loop-tt line-tt characterize clean
all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

include rtl.mk

unit:
	$(PYTHON) -m pytest -q tests

# the project's tests, then every check of the sign-off
test: netlist unit logic-test logic-reset
	signoff run -j $(JOBS) signoff/wurtap.toml

# the closed loop at typical, 300 and 400 MHz
loop-tt: netlist
	signoff sim signoff/wurtap.toml loop --corner tt

line-tt: netlist
	signoff sim signoff/wurtap.toml line --corner tt

# transistor characterization sweep over eight codes around lock, tt, 400 MHz (outside CI)
characterize: netlist
	WURTAP_LOOP=characterize signoff sim signoff/wurtap.toml loop --corner tt --at fclk=400e6

clean:
	rm -rf build
