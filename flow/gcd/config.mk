# ORFS's own gcd on the zalabs library: the design's stock config, Verilog and SDC where
# OpenROAD-flow-scripts keeps them (nothing copied), the stock platform make_tracks.tcl, our views
# added. Run by `zalabs block --design gcd` (src/zalabs/block.py), which passes FLOW_HOME, ZA_VIEWS
# (build/block/views) and ZA_CELLS_MK on the make command line.
include $(FLOW_HOME)/designs/ihp-sg13g2/gcd/config.mk

# Our views. On ihp-sg13g2 only the ADDITIONAL_<corner>_LIBS reach LIB_FILES.
export ADDITIONAL_LEFS      += $(ZA_VIEWS)/zalabs.lef
export ADDITIONAL_TYP_LIBS  += $(ZA_VIEWS)/zalabs_typ.lib
export ADDITIONAL_SLOW_LIBS += $(ZA_VIEWS)/zalabs_slow.lib
export ADDITIONAL_FAST_LIBS += $(ZA_VIEWS)/zalabs_fast.lib
export ADDITIONAL_GDS       += $(ZA_VIEWS)/zalabs.gds
# The kit's CDL followed by ours: write_cdl takes the subckt pin order of our cells from it.
export CDL_FILE = $(ZA_VIEWS)/masters.cdl

# Cell choices generated from our LEF/Liberty (block.library_plan): every kit logic cell
# dont_use, our tie/buffer/fill cells for TIEHI/TIELO_CELL_AND_PORT, MIN_BUF_CELL_AND_PORTS,
# ABC_DRIVER_CELL and FILL_CELLS. The platform config.mk, read after this file, sets these with
# plain '=', so the generated file says 'override'.
include $(ZA_CELLS_MK)

# No CTS dummy loads (as za_block, flow/config.mk): a dummy load is a buffer whose output is on
# no net; when every instance of one of our cells is such a load, the extracted layout circuit
# of that cell has no output pin and LVS reports "za_buf_4: pin X only in schematic". The
# arguments are the platform's default CTS arguments (scripts/cts.tcl) plus -dont_use_dummy_load,
# and the library CTS takes its clock buffers from (CTS_LIB_NAME, from the generated file: CTS_ARGS
# replaces every argument scripts/cts.tcl would add).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load $(if $(CTS_LIB_NAME),-library $(CTS_LIB_NAME))
