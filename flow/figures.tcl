# ROUTED DESIGN AND ITS CORNERS
set results $::env(RESULTS_DIR)
read_db $results/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_spef $results/6_final.spef

# CONSTRAINTS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# WORST PATHS
set timing $::env(FIGURES_DIR)/timing.rpt
file delete $timing
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner -format full -digits 4 >> $timing
}

# ANTENNAS
check_antennas -report_file $::env(FIGURES_DIR)/antenna.rpt
