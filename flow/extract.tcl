read_db $::env(FIGURE_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FIGURE_RULES)
write_spef $::env(FIGURE_SPEF)
