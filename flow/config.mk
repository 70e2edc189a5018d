# chodroop_cal on sky130hd with OpenROAD-flow-scripts
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = chodroop_cal
export DESIGN_NICKNAME = chodroop_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/chodroop_cal.sv
export SDC_FILE = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both views bound the converter's own corners. The slow one is below ss_cold (-20 C, 1.62 V) in
# temperature and supply, and near 1.6 V cold is the slow side. The fast one is the kit's fastest.
SKY130HD_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.05

# Outputs get no port buffer, because the codes' clock-to-pin time is the tightest path at the slow
# corner and a fixed buffer only adds to it.
export BUFFER_PORTS_ARGS = -inputs

# Flops with a set input take 1.4 to 1.5 ns from clock to output at the slow corner, so the codes
# that reset to 32 use reset flops with inverters instead.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
  sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 \
  sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2
