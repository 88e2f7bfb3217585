# ============================================================================
# antenna.tcl: antenna check of the final database
# ============================================================================
read_db $::env(ANTENNA_ODB)
check_antennas
puts "antenna_complete"
