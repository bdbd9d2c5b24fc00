export DESIGN_NAME = ducat_hitcounter
export PLATFORM = ihp-sg13g2

DUCAT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
DUCAT_CELLS = ducat_clkbuf_4 ducat_coldrv_4 ducat_det2r_1 ducat_dettog_1

# structural netlist, not synthesised
export SYNTH_NETLIST_FILES = $(DUCAT_ROOT)/block/ducat_hitcounter.v
export SDC_FILE = $(DUCAT_ROOT)/block/constraint.sdc

# cell views as the project's make builds them
export ADDITIONAL_LEFS = $(DUCAT_CELLS:%=$(DUCAT_ROOT)/build/lef/%.lef)
export ADDITIONAL_GDS = $(DUCAT_CELLS:%=$(DUCAT_ROOT)/build/gds/%.gds)
export ADDITIONAL_SLOW_LIBS = $(DUCAT_ROOT)/build/lib/ducat_slow_1p08V_125C.lib
export ADDITIONAL_TYP_LIBS = $(DUCAT_ROOT)/build/lib/ducat_typ_1p20V_27C.lib
export ADDITIONAL_FAST_LIBS = $(DUCAT_ROOT)/build/lib/ducat_fast_1p32V_m40C.lib

# Every stage times the block at slow 1.08 V 125 C alone, from SLOW_LIB_FILES of the platform (the kit's slow lib and
# ADDITIONAL_SLOW_LIBS). The kit has no 150 C Liberty of its own cells, so there is no hot corner.
export CORNERS = slow

# The core lies on the site grid of 0.48 by 3.78 um, so that it is not snapped below the 100 um that the ring wants,
# and 20 um or more inside the die on every side.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PDN_TCL = $(DUCAT_ROOT)/block/pdn.tcl

# The platform's fill list holds decap cells, and sg13g2_decap_4 beside sg13g2_and2_1 breaks the kit's M1.b, so the
# rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# netlist kept
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(DUCAT_ROOT)/block/keep.tcl
export PRE_CTS_TCL = $(DUCAT_ROOT)/block/clock.tcl
