# Final timing and power of the logic

set results $::env(RESULTS_DIR)
set report $::env(WORK_HOME)/timing.rpt

# Load the routed design at every corner
define_corners slow fast typical
foreach corner {slow fast typical} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Toggle the SPI pins as back-to-back frames at the 5 MHz SCLK limit would
set_power_activity -input_ports [get_ports sclk] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports mosi] -activity 0.25 -duty 0.5
set_power_activity -input_ports [get_ports cs_n] -activity 0.03 -duty 0.9
set_power_activity -input_ports [get_ports {rst_n vddl_ok}] -activity 0 -duty 1

# Report slack and power at each corner
set channel [open $report w]
close $channel
foreach corner {slow fast typical} {
    set channel [open $report a]
    puts $channel "corner $corner"
    close $channel
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    set channel [open $report a]
    puts $channel "worst slack max [format %.4f $setup]"
    puts $channel "worst slack min [format %.4f $hold]"
    close $channel
    report_power -corner $corner -digits 4 >> $report
}
puts "timing: wrote $report"
