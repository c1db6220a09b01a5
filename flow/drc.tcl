# Router's DRC check on the final layout, fillers included

read_db $::env(FLOW_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
