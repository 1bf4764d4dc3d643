# The kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME) on the look-up logic's
# digital view, sky130hd, slow and fast corners. Run by flow/lut_flow.sh in a folder of its own.
export DESIGN_NAME = cm_lut
export DESIGN_NICKNAME = cm_lut
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/cm_lut.sv)
export SDC_FILE = $(abspath $(FLOW_DIR)/cm_lut.sdc)

# the kit's slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty; the stock flow
# repairs each corner it is given
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# four cells: a fixed die two met4 straps wide so that the stock power grid lands
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.3

# hold is repaired to 0.1 ns above the bar at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# one seed, two cores
export OR_SEED = 1
export NUM_CORES = 2
