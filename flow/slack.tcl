read_db $::env(RESULTS_DIR)/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# one path a timed endpoint, slacks in ns
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set slacks {}
    foreach path_end [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1000 \
                        -endpoint_path_count 1 -unique_paths_to_endpoint] {
      lappend slacks [expr {[$path_end slack] * 1e9}]
    }
    puts "timing $corner $delay [llength $slacks] [join $slacks { }]"
  }
}
puts "outputs [llength [all_outputs]]"
