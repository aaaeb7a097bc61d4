KEEL_DEMO_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = comparator
export PLATFORM = keel_hv
export PLATFORM_DIR = $(abspath $(KEEL_DEMO_DIR)/../platform/keel_hv)

# NETLIST
# Taken as written, because yosys-abc cannot map onto this cell set (review R4).
export VERILOG_FILES = $(KEEL_DEMO_DIR)/comparator.v
export SYNTH_NETLIST_FILES = $(KEEL_DEMO_DIR)/comparator.v
export SDC_FILE = $(KEEL_DEMO_DIR)/comparator.sdc
export PRE_FLOORPLAN_TCL = $(KEEL_DEMO_DIR)/keep.tcl

# FLOORPLAN
# The core starts on a whole site and a whole row, so that the Metal1 and Metal2
# tracks land on the cells' rails and pins. The margin holds the supply ring.
export DIE_AREA = 0 0 61.44 65.52
export CORE_AREA = 11.52 10.92 49.92 54.60
export PLACE_DENSITY = 0.60

# The netlist is placed as written, with no buffers added at the ports.
export DONT_BUFFER_PORTS = 1
