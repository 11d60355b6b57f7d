export PLATFORM = asap7
export DESIGN_NAME = reumon_logic

REUMON_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
REUMON_RTL := $(abspath $(REUMON_FLOW)/../rtl)

# the package first, since slang reads every file in this order
export VERILOG_FILES = $(REUMON_RTL)/reumon_registers_pkg.sv \
	$(filter-out $(REUMON_RTL)/reumon_registers_pkg.sv,$(sort $(wildcard $(REUMON_RTL)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(REUMON_FLOW)/reumon.sdc

# synthesis at the slow corner, repair and timing at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# the enabled side's deepest path, the phase detector's vote into the lock detector, misses two cycles at the
# slow corner in RVT alone, so the repair may swap cells on it to LVT
export ASAP7_USE_VT = RVT LVT

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(REUMON_FLOW)/pins.tcl

# the half adders' SN pin stops hold repair with ODB-1200
export ADDER_MAP_FILE :=

# timing repair after the tree is done in post_cts.tcl, with the SDC read again
export HOLD_SLACK_MARGIN = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(REUMON_FLOW)/post_cts.tcl
export REUMON_POST_CTS_SDC = $(REUMON_FLOW)/reumon.sdc
