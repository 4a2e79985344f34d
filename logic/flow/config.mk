# ORFS design configuration of mode_logic on sky130hd

LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT := $(abspath $(LOGIC_FLOW_DIR)/../..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mode_logic
export DESIGN_NICKNAME = mode_logic
export PLATFORM = sky130hd

# We place the netlist that the gate-level benches and the SPICE netlist come from,
# so the flow's own synthesis is skipped.
export SYNTH_NETLIST_FILES = $(LOGIC_ROOT)/build/logic/mode_logic.synth.v
export SDC_FILE = $(abspath $(LOGIC_FLOW_DIR)/constraint.sdc)
export IO_CONSTRAINTS = $(abspath $(LOGIC_FLOW_DIR)/io.tcl)

# At 1.60 V our paths are slower at -40 C than at 100 C, so the slow view is ss
# at 1.60 V and -40 C (ss_cold is 1.62 V and -20 C), and the fast one the kit's fastest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The enables leave straight from the cells that the benches and the SPICE netlist
# hold, so the placer adds no port buffers (it would pick clkdlybuf4s15_1).
export DONT_BUFFER_PORTS = 1

# The power grid's met4 and met5 straps repeat every 27 um, so the core is
# made just large enough for one VDD and one VSS strap on each layer.
export DIE_AREA = 0 0 46 46
export CORE_AREA = 4.6 5.44 41.4 40.8
