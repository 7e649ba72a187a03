# DWA logic on sky130hd: stock flow settings
export DESIGN_NAME     = modulator_logic
export DESIGN_NICKNAME = modulator_logic
export PLATFORM        = sky130hd

RTL_DIR                  ?= $(PROJECT_ROOT)/rtl
export VERILOG_FILES      = $(RTL_DIR)/dwa.sv $(RTL_DIR)/modulator_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# slow and fast corners for repair, the same Liberty as the final timing
KIT_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The ports sit next to the quantizer and the DAC registers, so they keep no buffers of their own.
export DONT_BUFFER_PORTS = 1

# small block: a fixed die that holds the 30 pins and one met4/met5 strap each way
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# Every transistor here runs in each clocked simulation of the modulator, so the clock tree uses
# small buffers and no dummy loads. Area mapping (ABC_AREA) gave 89 cells and 800 transistors
# against 51 and 792 with the default mapping, so it is left off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_2
