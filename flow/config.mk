# za_block: every zalabs row cell in one block through OpenROAD-flow-scripts (ihp-sg13g2).
# Run by `zalabs block` (src/zalabs/block.py), which sets ZA_FLOW (this folder), ZA_VIEWS
# (build/block/views: our LEF/Liberty/GDS, the masters CDL and the generated Verilog) and
# WORK_HOME (build/block) on the make command line.
export DESIGN_NAME     = za_block
export DESIGN_NICKNAME = za_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ZA_VIEWS)/za_block.v
export SDC_FILE      = $(ZA_FLOW)/za_block.sdc

# Our views. On ihp-sg13g2 only the ADDITIONAL_<corner>_LIBS reach LIB_FILES.
export ADDITIONAL_LEFS      = $(ZA_VIEWS)/zalabs.lef
export ADDITIONAL_TYP_LIBS  = $(ZA_VIEWS)/zalabs_typ.lib
export ADDITIONAL_SLOW_LIBS = $(ZA_VIEWS)/zalabs_slow.lib
export ADDITIONAL_FAST_LIBS = $(ZA_VIEWS)/zalabs_fast.lib
export ADDITIONAL_GDS       = $(ZA_VIEWS)/zalabs.gds
# The kit's CDL followed by ours: write_cdl takes the subckt pin order of our cells from it.
export CDL_FILE             = $(ZA_VIEWS)/masters.cdl

# Metal2 on the 0.48 um grid the pin-access check grades (the platform's file uses 0.42).
export MAKE_TRACKS       = $(ZA_FLOW)/make_tracks.tcl
# Power connected, then our cells dont_touch (the resizer would otherwise swap or remove them).
export PRE_FLOORPLAN_TCL = $(ZA_FLOW)/pre_floorplan.tcl

# The PDN ring needs a core of 100 um or more with 20 um or more around it.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.50

# Our cells stay where the Verilog puts them: never picked by synthesis or the resizer.
export DONT_USE_CELLS += $(ZA_CELLS)

# CTS must reconnect our flip-flops' clock pins (a dont_touch pin refuses, ODB-0370): they leave
# dont_touch for clock_tree_synthesis and take it back after it. The hold repair inside the CTS
# step, which could resize or swap them in between, is skipped: the block's paths are flop to
# flop through our own cells, and the signoff STA at three corners still checks hold.
export PRE_CTS_TCL  = $(ZA_FLOW)/cts_dont_touch.tcl
export POST_CTS_TCL = $(ZA_FLOW)/cts_dont_touch.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Fill cells only: the kit decaps break M1.b beside other cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No CTS dummy loads: their inverters leave Y unconnected, and signoff.run_lvs then reports
# "sg13g2_inv_1: pin Y only in schematic" although the kit's LVS says the netlists match.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
