# The detailed router's own check on the final database, fill cells included
read_db $::env(RESULTS_DIR)/6_final.odb
drt::check_drc -output_file $::env(REPORTS_DIR)/7_final_drc.rpt
