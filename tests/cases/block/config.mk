# ORFS design config of tl_block: every cell of the taperloop row library (lib/) plus one
# generated driver (tl_drv_block), placed and routed on our own rows (SITE tl_site, 7.56 um).
# Driven by taperloop.signoff.block, which writes the driver's views and the library GDS into
# TL_BUILD and runs: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=... TL_BUILD=...
TL_CASE  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TL_ROOT  := $(abspath $(TL_CASE)/../../..)
export TL_BUILD ?= $(TL_ROOT)/build/block/views
export TL_CASE

export DESIGN_NAME     = tl_block
export DESIGN_NICKNAME = tl_block
export PLATFORM        = ihp-sg13g2

# A hand-written gate-level netlist of our cells: no synthesis.
export SYNTH_NETLIST_FILES = $(TL_CASE)/tl_block.v
export SDC_FILE            = $(TL_CASE)/constraint.sdc

# Our library next to the platform's (the platform has no ADDITIONAL_LIBS; it reads the
# ADDITIONAL_{TYP,SLOW,FAST}_LIBS lists).  There is no ff Liberty of ours: FAST is tt -40 C.
export ADDITIONAL_LEFS      = $(TL_ROOT)/lib/tl.lef $(TL_BUILD)/tl_drv_block.lef
export ADDITIONAL_GDS       = $(TL_BUILD)/tl_cells.gds
export ADDITIONAL_TYP_LIBS  = $(TL_ROOT)/lib/tl_tt_27C.lib  $(TL_BUILD)/tl_drv_block_tt_27C.lib
export ADDITIONAL_SLOW_LIBS = $(TL_ROOT)/lib/tl_ss_125C.lib $(TL_BUILD)/tl_drv_block_ss_125C.lib
export ADDITIONAL_FAST_LIBS = $(TL_ROOT)/lib/tl_tt_m40C.lib $(TL_BUILD)/tl_drv_block_tt_m40C.lib
export CDL_FILE = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(TL_ROOT)/lib/tl.cdl $(TL_BUILD)/tl_drv_block.cdl

# Our rows: the platform sets PLACE_SITE = CoreSite unconditionally after this file is read,
# hence `override`.
override PLACE_SITE = tl_site
export PLACE_SITE
export MAKE_TRACKS = $(TL_CASE)/make_tracks.tcl

# Die and core: the core holds 9 rows of 7.56 um; the three-net TopMetal ring (platform sizes:
# 5 um wide, 2 um apart, 4.5 um off the core) needs 23.5 um outside it.
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 30.24 30.24 99.84 98.28

# Taps (tl_tap) as row ends and in a checkerboard: tapcell puts a row's taps 2 x distance apart,
# so half of tech.T.tap_pitch_max (36.5 um of cells between taps) keeps every run within it.
export TAPCELL_TCL     = $(TL_CASE)/tapcell.tcl
export TL_TAP_DISTANCE ?= 18.25
export PDN_TCL         = $(TL_CASE)/pdn.tcl
export FILL_CELLS      = tl_lv_decap_4 tl_hv_decap_4 tl_fill_4 tl_fill_2 tl_fill_1

# The netlist is the design: nothing may be resized, buffered, removed or added.  The resizer
# does not know our two supply domains (it would put a 1.2 V buffer on a 3.3 V net) and the
# kit's cells sit on CoreSite rows, which this floorplan does not have.  So: every signal net
# and instance is dont_touch (PRE_FLOORPLAN_TCL), our cells are dont_use, the repair steps are
# off.  The kit's cells stay loaded and usable only because repair_design stops with RSZ-0022
# when no buffer is usable at all; taperloop.signoff.block checks that none got in.
export PRE_FLOORPLAN_TCL     = $(TL_CASE)/dont_touch.tcl
export DONT_USE_CELLS       += tl_*
export DONT_BUFFER_PORTS      = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_LAST_GASP          = 1
export GPL_TIMING_DRIVEN       = 0
export PLACE_DENSITY           = 0.45
export POST_PDN_TCL = $(TL_CASE)/post_pdn.tcl

# Detailed routing's seed, fixed (CI deterministic: one source, one result): ORFS's detail_route.tcl passes
# OR_SEED to `detailed_route -or_seed` (the flow reads no other seed; the flow's Python scripts
# run with PYTHONHASHSEED=0, set by taperloop.signoff.block).
export OR_SEED = 42
