# The decoder (rtl/dac_decoder.sv) in the kit's stock OpenROAD flow ($FLOW_HOME, platform
# ihp-sg13g2). flow/orfs_decoder.py copies this file, constraint.sdc and the RTL into one run
# folder (DESIGN_DIR below) and runs `make finish` there; `make lvs` is left out, as it fails
# with the flow as installed.
export DESIGN_NAME = dac_decoder
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/dac_decoder.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
# SystemVerilog (always_comb, int loop variables, size casts): yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang

# Repair and report at the kit's slow and fast Liberty corners (the platform's SLOW_LIB_FILES,
# sg13g2_stdcell_slow_1p08V_125C, and FAST_LIB_FILES, sg13g2_stdcell_fast_1p32V_m40C), not at
# one; a small hold margin, as the flow's last slack may differ a little from a fresh timing.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# A small block: 19 registers and their logic, 35 pins.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 at most, buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
