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

# A die of some tens of um: six CoreSite rows of 60 sites.
export DIE_AREA  = 0 0 38.4 30.24
export CORE_AREA = 4.8 3.78 33.6 26.46
export PLACE_DENSITY = 0.45

# No ring: Metal1 rails tied by Metal4 stripes that are the supply pins.
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl

# The netlist's glue buffers stay; the flow adds no port buffers of its own.
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/preserve.tcl
export DONT_BUFFER_PORTS = 1

# Fill cells only: the kit's decap cells break M1.b in its DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
