# ERLA block erla_block (SPEC S-2 lab 6, S-8) for OpenROAD-flow-scripts, platform ihp-sg13g2.
# Run from anywhere (erla/block.py does this):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/erla_block/config.mk
# Values that the runner passes in the environment take precedence (the ?= lines):
# WORK_HOME, NUM_CORES, SDC_FILE (generated from spec/erla.toml), and the ERLA_* views.
# No comment on a value line: make keeps the blanks.

export ERLA_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)
export ERLA_KIT ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# Build output, never inside the source tree
export WORK_HOME ?= $(ERLA_ROOT)/build/block/work
export NUM_CORES ?= 4

export DESIGN_NAME = erla_block
export DESIGN_NICKNAME = erla_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ERLA_ROOT)/block/erla_block/erla_block.v
export SDC_FILE ?= $(WORK_HOME)/erla_block.sdc

# ERLA row cells (SPEC S-3 names)
export ERLA_LEF ?= $(ERLA_ROOT)/lef/erla_stdcell.lef
export ERLA_TYP_LIB ?= $(ERLA_ROOT)/lib/erla_stdcell_typ_1p20V_27C.lib
export ERLA_SLOW_LIB ?= $(ERLA_ROOT)/lib/erla_stdcell_slow_1p08V_125C.lib
# one GDS and one hand CDL per ERLA row cell, every cell of cells/ (space-separated;
# erla/block.py passes them all, from erla.block.row_cells())
export ERLA_CELLS ?= $(notdir $(patsubst %/cell.toml,%,$(wildcard $(ERLA_ROOT)/cells/*/cell.toml)))
export ERLA_GDS ?= $(foreach c,$(ERLA_CELLS),$(ERLA_ROOT)/build/gds/$(c).gds)
export ERLA_CDL ?= $(foreach c,$(ERLA_CELLS),$(ERLA_ROOT)/cells/$(c)/$(c).cdl)

export ADDITIONAL_LEFS = $(ERLA_LEF)
export ADDITIONAL_TYP_LIBS = $(ERLA_TYP_LIB)
export ADDITIONAL_SLOW_LIBS = $(ERLA_SLOW_LIB)
export ADDITIONAL_GDS = $(ERLA_GDS)

# Every flip-flop onto erla_tgff_1: yosys dfflibmap reads this one Liberty (its `ff` groups;
# DFF_LIB_FILE is singular, KIT-NOTES). erla_tgff_1 has no reset or enable: dfflibmap's
# dfflegalize turns the synchronous reset and the enable into kit logic in front of D.
export DFF_LIB_FILE = $(ERLA_TYP_LIB)

# The kit's own views from $PDK_ROOT (the platform folder holds copies of an older revision);
# the platform keeps its tracks, PDN, tap and fill scripts
export TECH_LEF = $(ERLA_KIT)/lef/sg13g2_tech.lef
export SC_LEF = $(ERLA_KIT)/lef/sg13g2_stdcell.lef
export TYP_LIB_FILES = $(ERLA_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(ERLA_KIT)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(ERLA_KIT)/gds/sg13g2_stdcell.gds $(ADDITIONAL_GDS)
export CDL_FILE = $(ERLA_KIT)/cdl/sg13g2_stdcell.cdl $(ERLA_CDL)

# Floorplan on the site grid (0.48 x 3.78), ring room on every side (KIT-NOTES)
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.65

# Fill cells alone: the kit's decap cells break M1.b in the merged GDS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
