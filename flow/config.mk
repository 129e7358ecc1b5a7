ALSREP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = alsrep_cal
export DESIGN_NICKNAME = alsrep_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(ALSREP_ROOT)/rtl/alsrep_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALSREP_ROOT)/flow/alsrep_cal.sdc

# Slow and fast corners in one session. The ss library at -40 C is slower than at 100 C,
# and the ff library at -40 C has the faster flop clock-to-output, which sets hold at the pins.
# The kit has no ss library at the macro's 1.62 V minimum, so 1.60 V stands in.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
