# Decoder through the kit's stock ORFS flow on ihp-sg13g2 (run by flow/decoder.sh)
flow_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
rtl_dir := $(abspath $(flow_dir)/../rtl)

export DESIGN_NAME = vilvec_decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export VERILOG_FILES = $(rtl_dir)/vilvec_mag_rom.sv $(rtl_dir)/vilvec_decoder.sv
export SDC_FILE = $(flow_dir)/decoder.sdc

# Timing: repair against both Liberty corners, with hold margin for the 5% derate of sign-off
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Clock tree: the Liberty fanout limit of 8 binds the leaves, and the root needs buffers along its run
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing on the cells' grid
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Decap cells as fill after detailed routing break the rules, so the fill is plain
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
