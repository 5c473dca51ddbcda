# Ipvane block flow
#
# Runs OpenROAD-flow-scripts on this design, for example make, make finish or
# make print-PLACE_SITE. The project's make block writes the rows file first.

ifeq ($(strip $(FLOW_HOME)),)
$(error FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts)
endif

export DESIGN_CONFIG := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))/config.mk

%:
	@$(MAKE) --no-print-directory -C $(FLOW_HOME) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(DESIGN_CONFIG) $@

.DEFAULT_GOAL := finish
