export DESIGN_NAME = kl_phases
export DESIGN_NICKNAME = kl_phases
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KIMLADDER_ROOT)/rtl/kl_phases.sv
export SDC_FILE = $(KIMLADDER_ROOT)/flow/kl_phases.sdc

# The kit's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.40

# Both Liberty corners are repaired, and the kit's tracks are set on the cells' grid.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SYNTH_HIERARCHICAL = 0
export ABC_AREA = 1
export USE_FILL = 1
export SKIP_INCREMENTAL_REPAIR = 1

# The gap and lead chains and the phase drivers stay as instantiated, and the ports stay on them.
export PRE_FLOORPLAN_TCL = $(KIMLADDER_ROOT)/flow/keep.tcl
export DONT_BUFFER_PORTS = 1
