# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the test-mode sequencer
# ---------------------------------------------------------------------------
export DESIGN_NAME     = reapia_seq
export DESIGN_NICKNAME = reapia_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(REAPIA_ROOT)/rtl/reapia_seq.sv
export SDC_FILE           = $(REAPIA_ROOT)/flow/reapia_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast library corners, both repaired
LIBERTY_DIR         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# Magic's full DRC marks two licon.8a errors inside each clkdlybuf4s15
# buffer of the kit, which repair chose for ports and hold
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2

# repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# worst slack at each corner, beside the final report
export POST_FINAL_REPORT_TCL = $(REAPIA_ROOT)/flow/corners.tcl
