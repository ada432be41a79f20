# OCDOM release 2 block for OpenROAD-flow-scripts
export DESIGN_NAME = ocdom_block
export DESIGN_NICKNAME = ocdom_block
export PLATFORM    = ihp-sg13g2

OCDOM_HOME  = $(abspath $(dir $(DESIGN_CONFIG))..)
OCDOM_CELLS = ocd_dbuf_1 ocd_dand2_1 ocd_dao22_1 ocd_dor4_1 ocd_modl4_1

export SYNTH_NETLIST_FILES = $(OCDOM_HOME)/block/ocdom_block.v
export SDC_FILE            = $(OCDOM_HOME)/block/constraint.sdc

export ADDITIONAL_LEFS      = $(OCDOM_HOME)/lef/ocdom_sites.lef $(OCDOM_CELLS:%=$(OCDOM_HOME)/lef/%.lef)
export ADDITIONAL_GDS       = $(OCDOM_CELLS:%=$(OCDOM_HOME)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  = $(OCDOM_HOME)/lib/ocdom_tt.lib
export ADDITIONAL_SLOW_LIBS = $(OCDOM_HOME)/lib/ocdom_ss.lib
export ADDITIONAL_SITES     = ocdom_dh

export DONT_USE_CELLS += ocd_*
export SKIP_PIN_SWAP = 1

# The TopMetal1 straps need a core wider than a utilisation-sized one (PDN-0185).
export DIE_AREA  = 0 0 117.12 120.96
export CORE_AREA = 18.24 18.9 98.88 102.06

export MAKE_TRACKS  = $(OCDOM_HOME)/block/make_tracks.tcl
export POST_PDN_TCL = $(OCDOM_HOME)/block/dh_rows.tcl

# domino CLK driver kept from the resizer except during CTS
export PRE_FLOORPLAN_TCL = $(OCDOM_HOME)/block/clk_driver_keep.tcl
export PRE_CTS_TCL       = $(OCDOM_HOME)/block/clk_driver_release.tcl
export POST_CTS_TCL      = $(OCDOM_HOME)/block/clk_driver_keep.tcl
