# PROJECT_ROOT comes from the configuration that flow.tcl writes into the work
# folder, since the flow runs from its own folder and needs absolute paths.
export DESIGN_NAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wake_sequencer.sv
export VERILOG_DEFINES = -DKIT_CLOCK_GATE
export SDC_FILE = $(PROJECT_ROOT)/flow/wake_sequencer.sdc

# timing repair sees both corners, while synthesis keeps the typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired 0.1 ns past zero so that the 5 % derate of the sign-off
# timing does not undo it
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 20
