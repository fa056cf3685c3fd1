BLOCK_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = ulsca_block
export DESIGN_NICKNAME = ulsca_block
export PLATFORM        = ihp-sg13g2

# The netlist is structural and taken as is: synthesis only copies it.
export VERILOG_FILES       = $(BLOCK_DIR)/ulsca_block.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/ulsca_block.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# the library's views, from block/Makefile
export ADDITIONAL_LEFS     = $(ULSCA_LEF)
export ADDITIONAL_LIBS     = $(ULSCA_LIB)
export ADDITIONAL_TYP_LIBS = $(ULSCA_LIB)
export ADDITIONAL_GDS      = $(ULSCA_GDS)

# The core is sized from the cells, so it follows their widths. The margin
# (bottom top left right) holds the pins.
export CORE_UTILIZATION  = 70
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 3.78 3.78 4.8 4.8
export PLACE_DENSITY     = 0.7

# No ring: Metal1 rails tied by Metal4 stripes that are the supply pins.
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl

# The netlist's glue buffers stay; the flow adds no port buffers of its own.
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/preserve.tcl
export DONT_BUFFER_PORTS = 1

# Fill cells only: the kit's decap cells break M1.b in its DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
