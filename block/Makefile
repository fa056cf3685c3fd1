ROOT      := $(abspath $(CURDIR)/..)
OUT       := $(ROOT)/build/block
WORK      := $(OUT)/work
NUM_CORES ?= $(shell nproc)
RESULTS   := $(WORK)/results/ihp-sg13g2/ulsca_block/base

# row cells of the library
ULSCA_CELLS ?= ulsca_tspc_dff
ULSCA_LEF ?= $(foreach cell,$(ULSCA_CELLS),$(ROOT)/cells/$(cell)/$(cell).lef)
ULSCA_LIB ?= $(ROOT)/lib/ulsca_typ_1p20V_25C.lib
ULSCA_GDS ?= $(foreach cell,$(ULSCA_CELLS),$(ROOT)/build/gds/$(cell).gds)

SOURCES := $(addprefix $(CURDIR)/,Makefile config.mk constraint.sdc ulsca_block.v pdn.tcl preserve.tcl)

# names the top Makefile exports that mean something else to the flow
unexport CORNERS CELLS

FLOW = cd $(WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/config.mk WORK_HOME=$(WORK) FLOW_VARIANT=base \
	NUM_CORES=$(NUM_CORES) ULSCA_LEF="$(ULSCA_LEF)" ULSCA_LIB="$(ULSCA_LIB)" ULSCA_GDS="$(ULSCA_GDS)"

.PHONY: all clean
all: $(OUT)/6_final.odb

$(OUT)/6_final.odb: $(SOURCES) $(ULSCA_LEF) $(ULSCA_LIB) $(ULSCA_GDS)
	rm -rf $(WORK) $(OUT)/6_final.odb $(OUT)/6_final.gds
	mkdir -p $(WORK)
	@start=$$(date +%s); $(FLOW) finish; status=$$?; \
	echo "block flow: $$(( $$(date +%s) - start )) s wall on $(NUM_CORES) cores"; exit $$status
	cp $(RESULTS)/6_final.gds $(OUT)/6_final.gds
	cp $(RESULTS)/6_final.odb $(OUT)/6_final.odb
	@echo "routed block: $(OUT)/6_final.odb $(OUT)/6_final.gds"

clean:
	rm -rf $(OUT)
