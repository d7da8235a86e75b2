# ticab_cal power-down report
read_liberty $::env(POWER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Hold every input still, pd high and rst_n released, while clk keeps the SDC's 1 MHz
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports {pd rst_n}] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {cmp cal_req trim_load trim_in[*]}] -activity 0 -duty 0

# Stop the gated tree.
# set_case_analysis on the clock gate's enable crashes OpenSTA's power engine, which then evaluates the cell's
# internal latch node, so every pin of the gated tree is given no activity instead.
set gated [get_pins clock_gate/GCLK]
foreach net [get_nets *clock_gated*] {
    foreach pin [get_pins -of_objects $net] {
        lappend gated $pin
    }
}
set registers [get_cells -filter "ref_name =~ sky130_fd_sc_hd__df*"]
set gated_registers 0
foreach pin [get_pins -of_objects $registers -filter "direction == input"] {
    if {[lsearch -exact $gated $pin] >= 0} {
        incr gated_registers
    }
}
if {$gated_registers < 30} {
    error "only $gated_registers register clock pins found on the gated tree"
}
set_power_activity -pins $gated -activity 0 -duty 0

# Hold the free-running registers at their power-down state
set held {}
foreach cell $registers {
    if {[regexp {^(release_sync\[[01]\]|pd_sync\[[01]\]|power_down)\$} [get_full_name $cell]]} {
        lappend held [get_pins -of_objects $cell -filter "name == Q"]
    }
}
if {[llength $held] != 5} {
    error "[llength $held] free-running registers found, not 5"
}
set_power_activity -pins $held -activity 0 -duty 1

# Report
sta::redirect_file_begin $::env(REPORT)
puts "library [file rootname [file tail $::env(POWER_LIB)]]"
puts "gated register clock pins $gated_registers"
report_power
sta::redirect_file_end
