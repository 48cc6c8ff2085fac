# ORFS configuration of `mult4_kit` (ihp-sg13g2): the signed 4x4 multiply as RTL, synthesised,
# placed and routed from the kit's own cells by the same flow as mult4_asdc. WHETRA_ROOT and
# BLOCK_DIR come from the project Makefile.
export DESIGN_NAME = mult4_kit
export DESIGN_NICKNAME = mult4_kit
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/mult4_kit.v
export SDC_FILE = $(WHETRA_ROOT)/demo/mult4/kit/constraint.sdc

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.45
