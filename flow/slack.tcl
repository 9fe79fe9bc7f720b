# Worst slack at each corner

# Load the routed block
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Print each corner in ns
foreach corner $::env(CORNERS) {
    foreach {check limit} {setup max hold min} {
        set slack [expr {[sta::worst_slack_scene $corner $limit] * 1e9}]
        puts [format "flow slack %s %s %.4f" $corner $check $slack]
    }
}
