# ls_seq on sky130hd

export DESIGN_NAME     = ls_seq
export DESIGN_NICKNAME = ls_seq
export PLATFORM        = sky130hd
export FLOW_VARIANT    = base

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ls_seq_clock_gate.sv $(PROJECT_ROOT)/rtl/ls_seq.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both ends of the kit's Liberty, which stops at ss_100C_1v60 and
# ff_n40C_1v95. The slow library is 5 C short of the specification's 105 C (at 1.60 V, below its
# 1.62 V), and the fast one 30 mV short of its 1.98 V (at -40 C, below its -20 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.65
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
