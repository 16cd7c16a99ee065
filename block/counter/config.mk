# OpenROAD-flow-scripts configuration of the counter block; the project's Makefile
# sets PROJECT to the checkout and the run folders under build/block
export DESIGN_NAME = counter
export DESIGN_NICKNAME = counter
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(PROJECT)/block/counter/counter.v
export SDC_FILE = $(PROJECT)/block/counter/constraint.sdc
export PRE_FLOORPLAN_TCL = $(PROJECT)/block/counter/dont_touch.tcl

export ADDITIONAL_LEFS = $(PROJECT)/build/lef/udpix_ebufn_2.lef $(PROJECT)/build/lef/udpix_hitlatch_1.lef
export ADDITIONAL_GDS = $(PROJECT)/build/gds/udpix_ebufn_2.gds $(PROJECT)/build/gds/udpix_hitlatch_1.gds
export ADDITIONAL_TYP_LIBS = $(PROJECT)/build/lib/udpixel_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT)/build/lib/udpixel_slow_1p08V_125C.lib

# the platform's power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.65

# fill cells only: decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
