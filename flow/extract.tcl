read_db $::env(SEQFLOW_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQFLOW_RULES)
write_spef $::env(SEQFLOW_SPEF)
