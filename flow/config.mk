# mdll_ctrl (rtl/) through the stock OpenROAD flow of $FLOW_HOME on sky130hd (bench flow,
# benches/flow.py, which runs make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder>).
# Nothing of $FLOW_HOME is copied here: the platform's own files are used in place.
FLOW_CFG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TANDEMRAIL_ROOT := $(abspath $(FLOW_CFG_DIR)/..)

export DESIGN_NAME     = mdll_ctrl
export DESIGN_NICKNAME = mdll_ctrl
export PLATFORM        = sky130hd

# the package first, then every module of rtl/ (slang reads them in one compilation)
export VERILOG_FILES = $(TANDEMRAIL_ROOT)/rtl/mdll_pkg.sv \
    $(filter-out $(TANDEMRAIL_ROOT)/rtl/mdll_pkg.sv,$(sort $(wildcard $(TANDEMRAIL_ROOT)/rtl/*.sv)))
export SDC_FILE = $(FLOW_CFG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# yosys's own early ABC pass skipped: the flow's ABC maps the design once, at the clock period
export SYNTH_ARGS = -noabc

# Cells left out of the mapping (added to the platform's own list): the four-input OR and NOR
# gates, whose four stacked p-devices make them the slowest logic cells at ss -40 C 1.60 V: in the
# run of 274359d at the clock tree's stage an or4_1 took 1.51 ns, an or4_4 1.57 ns and an or4b_2
# 1.85 ns on the paths into dsm2's level and fine's first section, where a NAND of two-input ORs
# takes about half.
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__or4_2 sky130_fd_sc_hd__or4_4 \
    sky130_fd_sc_hd__or4b_1 sky130_fd_sc_hd__or4b_2 sky130_fd_sc_hd__or4b_4 \
    sky130_fd_sc_hd__or4bb_1 sky130_fd_sc_hd__or4bb_2 sky130_fd_sc_hd__or4bb_4 \
    sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__nor4_2 sky130_fd_sc_hd__nor4_4 \
    sky130_fd_sc_hd__nor4b_1 sky130_fd_sc_hd__nor4b_2 sky130_fd_sc_hd__nor4b_4 \
    sky130_fd_sc_hd__nor4bb_1 sky130_fd_sc_hd__nor4bb_2 sky130_fd_sc_hd__nor4bb_4

# Corners: the flow repairs and reports setup and hold at each. Slow: ss at the kit's 1.60 V, the
# lowest library at or under the specification's 1.71 V, at both temperature ends of the kit's ss
# libraries (100 C, its hottest; -40 C, where the cells are slower still at this supply). Fast: ff
# 1.95 V -40 C (the specification's fast corner is ff -40 C; the kit's fastest library).
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export TNS_END_PERCENT = 100
# a fixed seed for detailed routing, so that a run repeats
export OR_SEED = 1

