# Talbit decoder on sg13g2_stdcell, stock OpenROAD flow
export DESIGN_NAME = talbit_decoder
export DESIGN_NICKNAME = talbit_decoder
export PLATFORM = ihp-sg13g2

export TALBIT_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(TALBIT_FLOW)/../rtl/talbit_decoder.sv
export SDC_FILE = $(TALBIT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends, repaired at both
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The comparators' output inverters drive the decoder's gates directly, so only the outputs get port buffers.
export BUFFER_PORTS_ARGS = -outputs

# floorplan
# The stock power grid's rings and TopMetal straps need about 85 um of core, far more than the cells.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS = $(TALBIT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TALBIT_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
