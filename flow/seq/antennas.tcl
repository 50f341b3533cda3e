read_db $::env(SEQ_RESULTS)/6_final.odb
set nets [check_antennas -report_file $::env(SEQ_ANTENNA_REPORT)]
puts "antenna nets $nets"
