# Trim-search controller on IHP SG13G2

export DESIGN_NAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# repair and time both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# small die
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# Route on the cells' own grid (0.48 by 0.42) with a layer adjustment of 0.3. The
# platform's tracks miss that grid and make routing about four times slower.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Liberty allows a fanout of 8, the clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Leave decap cells out of the fill, because placed after routing they are not DRC clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner after extraction
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/report.tcl
