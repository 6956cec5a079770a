# fo16 platform for OpenROAD-flow-scripts: the fo16 row on the kit's technology LEF

export PROCESS = 130

# Technology and cells
export SKY130HD_DIR = $(FLOW_HOME)/platforms/sky130hd
export TECH_LEF = $(SKY130HD_DIR)/lef/sky130_fd_sc_hd.tlef
export FO16_DIR ?= $(abspath $(PLATFORM_DIR)/../../../build/fo16)
export SC_LEF = $(FO16_DIR)/lef/fo16.lef
export LIB_FILES = $(FO16_DIR)/lib/fo16__tt_025C_1v80.lib
export GDS_FILES = $(FO16_DIR)/gds/fo16.gds

# Ties and buffers come from the netlist, never from the flow
export DONT_USE_CELLS =
export MIN_BUF_CELL_AND_PORTS = fo16_buf_8 A X
export TIEHI_CELL_AND_PORT = fo16_tie_1 HI
export TIELO_CELL_AND_PORT = fo16_tie_1 LO
export ABC_DRIVER_CELL = fo16_buf_8
export ABC_LOAD_IN_FF = 5

# Floorplan
export PLACE_SITE = fo16site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = fo16_tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# Taps only where tapcell.tcl puts them, fills in every other gap
export FILL_CELLS = fo16_fill_4 fo16_fill_1

# Antenna repair is off. repair_antennas takes any CORE ANTENNACELL as its diode, so it would add
# fo16_esddiode_2 cells that the netlist does not hold. check_antennas still reports after routing.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# Place and route
# The cells take 56% of the core that the taps leave free, so global placement needs a target above that.
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(SKY130HD_DIR)/fastroute.tcl
export LAYER_PARASITICS_FILE ?= $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES = $(SKY130HD_DIR)/rcx_patterns.rules

# Stream out
export KLAYOUT_TECH_FILE = $(SKY130HD_DIR)/sky130hd.lyt
export KLAYOUT_DRC_FILE = $(SKY130HD_DIR)/drc/sky130hd.lydrc

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
