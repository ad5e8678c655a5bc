# ==============================================================================
# Makefile                  cocotb logic tests on Icarus
# ==============================================================================

ROOT          := $(abspath ../..)
SIM           ?= icarus
TOPLEVEL_LANG ?= verilog

VERILOG_SOURCES := $(sort $(wildcard $(ROOT)/rtl/*.sv))
COCOTB_TOPLEVEL := hodpulse_logic
COCOTB_TEST_MODULES ?= test_units,test_loop,test_sequence

SIM_BUILD           ?= $(ROOT)/build/run/rtl/logic
COCOTB_RESULTS_FILE ?= $(SIM_BUILD)/results.xml
WAVES               ?= 0

export PYTHONPATH := $(CURDIR):$(ROOT)/model:$(PYTHONPATH)

include $(shell cocotb-config --makefiles)/Makefile.sim
