# ==============================================================================
# rtl.mk                    logic lint, synthesis, tests and co-simulation
# ==============================================================================

RTL_ROOT      := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
RTL_SOURCES   := $(sort $(wildcard $(RTL_ROOT)/rtl/*.sv))
RTL_BUILD     ?= $(RTL_ROOT)/build/run/rtl
COSIM_DIR     ?= $(RTL_BUILD)/cosim
COSIM_DEFINES ?=
COSIM_CORNER  ?= tt

.PHONY: rtl-lint rtl-synth logic-test reset-test cosim-vvp cosim-test cosim-start-test

# ------------------------------------------------------------------------------
# Lint and synthesis
# ------------------------------------------------------------------------------

rtl-lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module hodpulse_logic $(RTL_SOURCES)

# Latches fail the run through select -assert-none
rtl-synth:
	mkdir -p $(RTL_BUILD)/synth
	cd $(RTL_BUILD)/synth && TMPDIR=/tmp yosys -q -l synth.log -p " \
	    read_slang $(abspath $(RTL_SOURCES)) --top hodpulse_logic; \
	    synth -top hodpulse_logic; \
	    select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	    check -assert; \
	    tee -q -o stat.txt stat"
	@grep -E "^ +[0-9]+ +cells$$" $(RTL_BUILD)/synth/stat.txt \
	    | awk '{print "hodpulse_logic cells " $$1}' | grep . \
	    || { echo "rtl-synth: no cell count in stat.txt" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

logic-test:
	$(MAKE) -C $(RTL_ROOT)/tests/logic SIM_BUILD=$(abspath $(RTL_BUILD))/logic

reset-test:
	mkdir -p $(RTL_BUILD)/reset
	iverilog -g2012 -s reset_test -o $(RTL_BUILD)/reset/reset_test.vvp \
	    $(RTL_SOURCES) $(RTL_ROOT)/tests/logic/reset_test.sv
	cd $(RTL_BUILD)/reset && vvp -n reset_test.vvp | tee reset.log
	@grep -q "^unknown_outputs 0$$" $(RTL_BUILD)/reset/reset.log \
	    || { echo "reset-test: unknown outputs after reset" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Co-simulation
# ------------------------------------------------------------------------------

cosim-vvp:
	mkdir -p $(COSIM_DIR)
	iverilog -g2012 -s hodpulse_cosim $(COSIM_DEFINES) -o $(COSIM_DIR)/hodpulse_cosim.vvp \
	    $(RTL_SOURCES) $(RTL_ROOT)/bench/cosim/hodpulse_cosim.sv

COSIM_START_DEFINES := -DPRESET_BAND=21 -DPRESET_FINE=40 -DPRESET_FRAC=512 -DPRESET_GAIN=3 \
    -DPRESET_TRIM=11 -DPRESET_WIDTH=1 -DLOCK_COUNT=16 -DFTL_SHIFT=2 -DFTL_SHIFT_LATE=5 -DLATE_CYCLE=14

# Both start-up modes of the wrapper, with presets away from the defaults
cosim-start-test:
	mkdir -p $(RTL_BUILD)/cosim_start
	iverilog -g2012 -s cosim_start_test $(COSIM_START_DEFINES) -DTRACK_BY=14 \
	    -o $(RTL_BUILD)/cosim_start/written.vvp $(RTL_SOURCES) \
	    $(RTL_ROOT)/bench/cosim/hodpulse_cosim.sv $(RTL_ROOT)/tests/logic/cosim_start_test.sv
	iverilog -g2012 -s cosim_start_test $(COSIM_START_DEFINES) -DTRACK_BY=5 -DFAST_CONFIG \
	    -o $(RTL_BUILD)/cosim_start/fast.vvp $(RTL_SOURCES) \
	    $(RTL_ROOT)/bench/cosim/hodpulse_cosim.sv $(RTL_ROOT)/tests/logic/cosim_start_test.sv
	cd $(RTL_BUILD)/cosim_start && vvp -n written.vvp && vvp -n fast.vvp

# The fine code must rise by at least 10 while early is 1 and fall as far after,
# and the preset outputs must read band 32, gain 8, width 0 with injection on
cosim-test:
	$(MAKE) -f $(abspath $(lastword $(MAKEFILE_LIST))) cosim-vvp \
	    COSIM_DIR=$(RTL_BUILD)/cosim_test_$(COSIM_CORNER) COSIM_DEFINES="-DFTL_SHIFT=2 -DLOCK_COUNT=16"
	python3 $(RTL_ROOT)/bench/corner.py $(RTL_ROOT)/bench/cosim/cosim_test.cir \
	    --corner $(COSIM_CORNER) --dir $(RTL_BUILD)/cosim_test_$(COSIM_CORNER) \
	    > $(RTL_BUILD)/cosim_test_$(COSIM_CORNER).log
	@awk '/^cosim_test figures/ { print; ok_code = (NF == 8 && $$6 >= $$4 + 10 && $$8 <= $$6 - 10) } \
	      /^cosim_test levels/  { print; ok_level = (NF == 14 && $$4 > 0.8 && $$6 < 0.1 && $$8 > 0.8 \
	                                                 && $$10 < 0.1 && $$12 > 0.8 && $$14 < 0.1) } \
	      END { exit !(ok_code && ok_level) }' $(RTL_BUILD)/cosim_test_$(COSIM_CORNER).log \
	    || { echo "cosim-test: fine code or control outputs wrong, or figures missing" >&2; exit 1; }
