# Routed cal_search at one corner, with its extracted parasitics and constraints

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# routed parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
