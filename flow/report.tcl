# Timing, area and power of the routed sequencer at one Liberty corner
foreach lib $::env(REPORT_LIBS) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(REPORT_CORNER)"

# timing
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# area
report_design_area
set block [ord::get_db_block]
set core [$block getCoreArea]
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "core area %.2f um^2" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
puts [format "die area %.2f um^2" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]

# power
# CMP is taken as a fair coin, one transition in two cycles on average; PD and RST_N stay
# put during conversions. OpenSTA carries these through the registers and the logic.
if {$::env(REPORT_POWER) == 1} {
    set_power_activity -input_ports cmp -activity 0.5
    set_power_activity -input_ports {pd rst_n} -activity 0
    report_power -digits 4
}
