# ESTRAB search logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = estrab_cal
export DESIGN_NICKNAME = estrab_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/estrab_cal.sv
export SDC_FILE = $(FLOW_DIR)/estrab_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# At 1.60 V the ss cells are slower cold than hot (about 9% on the median arc), so
# ss at -40 C and 1.60 V is the slow end of 1.62 V to 1.98 V and -40 C to 85 C. The
# kit's fastest view is ff at 1.95 V, 30 mV short of 1.98 V, which the 5% early
# derate in the SDC more than covers.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold 0.1 ns past zero, because the flow repairs both corners in one session
# and its estimate can differ from a later run of one corner at a time
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
