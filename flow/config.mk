# ============================================================================
# config.mk      Trim controller on the stock ORFS flow, ihp-sg13g2
# ============================================================================

export DESIGN_NAME     = cislane_trim
export DESIGN_NICKNAME = cislane_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(CISLANE_ROOT)/rtl/cislane_trim.sv \
                         $(CISLANE_ROOT)/rtl/cislane_trim_select.sv
export SDC_FILE        = $(CISLANE_ROOT)/flow/constraint.sdc
export CISLANE_SDC     = $(CISLANE_ROOT)/flow/constraint.sdc

# The built-in Verilog reader refuses return in a function
export SYNTH_HDL_FRONTEND = slang

# Both late selects stay whole modules, so that synthesis cannot fold cmp
# and test into the logic ahead of them (slang names each instance's copy).
export SYNTH_KEEP_MODULES = cislane_trim_select$$cislane_trim.decision_select \
                            cislane_trim_select$$cislane_trim.trim_select

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The stock flow repairs one corner unless both are loaded. SLOW_LIB_FILES and
# FAST_LIB_FILES keep the platform's 1.08 V 125 C and 1.32 V -40 C views.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# The repair times estimated wires, which came out about 0.15 ns more
# hopeful than the extracted layout at the slow corner.
export SETUP_SLACK_MARGIN = 0.15

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Pins on the left and right edges met the via stacks from the Metal1 rails
# to the ring, and one clk route stayed 0.3 um from a VDD stack on Metal3
# through every stubborn-tile iteration, so pins go on the top and bottom.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Outputs leave their select gate without a port buffer, because trim has
# under 1 ns to reach the lane.
export BUFFER_PORTS_ARGS = -inputs

# The platform's tracks miss the cell grid, so Metal1 to Metal5 get the
# cells' own pitches and global routing a layer adjustment of 0.3.
export MAKE_TRACKS   = $(CISLANE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CISLANE_ROOT)/flow/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# buf_8 in the tree shortens the clock latency, which trim pays in full.
export CTS_BUF_LIST     = sg13g2_buf_8

# Timing is repaired after the tree with the SDC read again, so that the
# port delays are taken against the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CISLANE_ROOT)/flow/post_cts.tcl
