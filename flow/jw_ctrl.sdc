# The flow's constraints: the logic's own, and 5 % on-chip variation on every delay
source $::env(JEWIL_ROOT)/rtl/jw_ctrl.sdc

set_timing_derate -early 0.95
set_timing_derate -late 1.05
