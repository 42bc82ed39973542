# Test-mode decoder: setup and hold slack at each corner of the routed layout

set results $::env(FLOW_RESULTS)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

# Read the committed SDC rather than the copy that ORFS rewrote at each step
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

check_setup -verbose

# Figures
foreach corner {slow fast} {
    puts [format "%s setup_slack_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "%s hold_slack_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# Worst paths, for the log
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded
    report_checks -path_delay min -corner $corner -format full_clock_expanded
}
