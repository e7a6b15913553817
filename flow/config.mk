# jw_ctrl through the stock flow on asap7 (run by flow/run.sh from the build folder)
export PLATFORM           = asap7
export DESIGN_NAME        = jw_ctrl
export DESIGN_NICKNAME    = jw_ctrl

export JEWIL_ROOT        ?= $(realpath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES      = $(addprefix $(JEWIL_ROOT)/rtl/, jw_track.sv jw_count.sv jw_window.sv \
                              jw_lock.sv jw_regs.sv jw_seq.sv jw_ctrl.sv)
export SDC_FILE           = $(JEWIL_ROOT)/flow/jw_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# STOP's asynchronous load, which dfflibmap cannot map (jw_ctrl has no latches)
export LATCH_MAP_FILE     = $(JEWIL_ROOT)/flow/aldff_map.v

# both corners repaired, synthesis at the slow one
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 10

# loose, so that detailed routing converges in a few CPU minutes
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.45

export OR_SEED            = 1
