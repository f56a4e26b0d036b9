# Loop logic: Icarus bench, reset test and d_cosim wrappers (run from the repository root)

RTL_SOURCES         := $(sort $(wildcard rtl/*.sv))
COSIM_SOURCES       := $(sort $(wildcard benches/verilog/*.sv))
LOGIC_BENCH_SOURCES := tests/logic/logic_tb_pkg.sv tests/logic/bus_monitor.sv tests/logic/logic_tb.sv
PRESET_SOURCE       := benches/verilog/wurtap_preset.sv
COSIM_SOURCE        := benches/verilog/cosim_logic.sv
IVERILOG            ?= iverilog
VVP                 ?= vvp
PYTHON              ?= python3

# Tracking-state preset of the d_cosim wrapper, -1 for none
PRESET_CODE ?= -1

.PHONY: logic-test logic-reset cosim-vvp rtl-preset-check
.PRECIOUS: build/cosim/%.preset

# Self-checking bench, one vvp run per case
logic-test: build/logic/logic_tb.vvp
	@$(PYTHON) tests/logic/run_logic_test.py --vvp $(VVP) $<

build/logic/logic_tb.vvp: $(LOGIC_BENCH_SOURCES) $(PRESET_SOURCE) $(COSIM_SOURCE) $(RTL_SOURCES)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -s logic_tb -o $@ $^

# Reset test, prints unknown_outputs = N
logic-reset: build/logic/reset_tb.vvp
	@$(VVP) -n $< > build/logic/reset.log 2>&1; status=$$?; \
	  grep -v 'finish called' build/logic/reset.log; \
	  test $$status -eq 0 && grep -q '^unknown_outputs = [0-9][0-9]*$$' build/logic/reset.log

build/logic/reset_tb.vvp: tests/logic/reset_tb.sv $(PRESET_SOURCE) $(RTL_SOURCES)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -s reset_tb -o $@ $^

# d_cosim wrappers. The preset goes in by -P, and the stamp file rebuilds the
# vvp whenever PRESET_CODE differs from the last build:
#   make -f rtl.mk build/cosim/cosim_logic.vvp PRESET_CODE=93
# Runs that go on in parallel with different presets must not share that
# path. They build their own copy instead, at a lowercase path because
# ngspice lowercases the sim_args string of the d_cosim model:
#   make -f rtl.mk cosim-vvp COSIM_TOP=cosim_logic COSIM_VVP=/run/dir/logic.vvp PRESET_CODE=93
build/cosim/%.vvp: benches/verilog/%.sv $(COSIM_SOURCES) $(RTL_SOURCES) build/cosim/%.preset
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s $* -P$*.PRESET_CODE=$(PRESET_CODE) -o $@ $(COSIM_SOURCES) $(RTL_SOURCES)

build/cosim/%.preset: rtl-preset-check
	@mkdir -p $(@D)
	@echo '$(PRESET_CODE)' | cmp -s - $@ || echo '$(PRESET_CODE)' > $@

rtl-preset-check:

cosim-vvp:
	@test -n "$(COSIM_TOP)" && test -n "$(COSIM_VVP)" || { echo "cosim-vvp needs COSIM_TOP and COSIM_VVP"; exit 1; }
	@mkdir -p $(dir $(COSIM_VVP))
	$(IVERILOG) -g2012 -s $(COSIM_TOP) -P$(COSIM_TOP).PRESET_CODE=$(PRESET_CODE) \
	  -o $(COSIM_VVP) $(COSIM_SOURCES) $(RTL_SOURCES)
