# Timing, power and area of the routed logic with one corner loaded, as the
# sign-off times it. Appends to $REPORT for the corner $CORNER.
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set liberty [dict get {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
    typ sg13g2_stdcell_typ_1p20V_25C.lib
} $::env(CORNER)]

read_liberty $lib_dir/$liberty
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CAPTAP_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# After calibration only the register moves: din is a random stream with half a
# transition a clock, and cmp and rst_n stay put.
set_power_activity -input -activity 0.0
set_power_activity -input_ports din -activity 0.5 -duty 0.5

# done holds the controller's clock gate shut after calibration, so its enable
# is low for good. We set that as an activity, which leaves the gated clock's
# timing alone. A case analysis on the pin would drop those checks, and the
# installed OpenROAD crashes in its power analysis with one.
set gate_enable [get_pins -quiet controller_gate/GATE]
if {[llength $gate_enable] != 1} {
    error "no enable pin of the controller's clock gate controller_gate"
}
set_power_activity -pins $gate_enable -activity 0.0 -duty 0.0

# registers whose clock still runs in that state
set register_clocks [all_registers -edge_triggered -clock_pins]
set clocked_registers 0
foreach pin $register_clocks {
    if {[lindex [get_property $pin activity] 0] > 0.0} {
        incr clocked_registers
    }
}

set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {![$master isFiller]} {
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}

# Worst hold path into the tap latches, d and cal apart. A port group with no
# constrained hold path is written as none, because a lost -min output delay
# would otherwise leave hold_slack_ns met with nothing checked.
proc tap_hold {ports} {
    set worst {}
    foreach end [find_timing_paths -path_delay min -to [get_ports $ports] -group_path_count 1 -sort_by_slack] {
        if {[$end is_unconstrained] || ![$end is_output_delay]} {
            continue
        }
        set slack [sta::time_sta_ui [$end slack]]
        if {$worst eq {} || $slack < [lindex $worst 0]} {
            set worst [list $slack [sta::time_sta_ui [$end data_required_time]]]
        }
    }
    return $worst
}

set tap_slack none
set tap_required none
set tap_hold_found 1
foreach ports {d[*] cal[*]} {
    set worst [tap_hold $ports]
    if {$worst eq {}} {
        set tap_hold_found 0
    } elseif {$tap_slack eq "none" || [lindex $worst 0] < $tap_slack} {
        lassign $worst tap_slack tap_required
    }
}
if {!$tap_hold_found} {
    set tap_slack none
    set tap_required none
}

set power [sta::design_power [sta::cmd_scene]]
set out [open $::env(REPORT) a]
puts $out "corner $::env(CORNER)"
puts $out "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $out "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
foreach {key value} [list tap_hold_slack_ns $tap_slack tap_hold_required_ns $tap_required] {
    puts $out "$key [expr {$value eq "none" ? "none" : [format %.4f $value]}]"
}
puts $out "power_uw [format %.4f [expr {1e6 * [lindex $power 3]}]]"
puts $out "registers [llength $register_clocks]"
puts $out "clocked_registers $clocked_registers"
puts $out "core_area_um2 [format %.2f $core_area]"
puts $out "cell_area_um2 [format %.2f $cell_area]"
close $out
