# ==============================================================================
# finish.tcl    fillers and the final database of the routed lane logic
# ==============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc

set final $::env(FINAL_DIR)
file mkdir $final

# ------------------------------------------------------------------------------
# Fillers
# ------------------------------------------------------------------------------
# Decaps first, so that fillers take only the gaps they leave
set fillers {
    DECAPx10_ASAP7_75t_R DECAPx6_ASAP7_75t_R DECAPx4_ASAP7_75t_R DECAPx2_ASAP7_75t_R
    DECAPx1_ASAP7_75t_R FILLER_ASAP7_75t_R FILLERxp5_ASAP7_75t_R
}
filler_placement $fillers
global_connect
check_placement

# ------------------------------------------------------------------------------
# Final database, and the DEF that the stock GDS step streams
# ------------------------------------------------------------------------------
write_db $final/lane_logic.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/6_final.spef

source $::env(SCRIPTS_DIR)/deleteRoutingObstructions.tcl
deleteRoutingObstructions
write_def $::env(RESULTS_DIR)/6_final.def
