#!/usr/bin/env tclsh
# Tests of the range controller scripts

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts range_logic.tcl]
source [file join $here .. scripts range_flow.tcl]
source [file join $here .. scripts verilog_spice.tcl]

source [file join $here harness.tcl]

proc case_text {name} {
    return [range_flow::slurp [file join $::cases $name]]
}

# run a script with SIGNOFF_DIR set, and return its exit status and output
proc run_script {script folder args} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    foreach {name value} $args { set ::env($name) $value }
    set status [catch {exec tclsh [file join $::here .. scripts $script] 2>@1} output]
    array unset ::env
    array set ::env $saved
    return [list $status $output]
}

puts "range controller tests"

# bench counts
case bench_count_pass {
    expr {[range_logic::count [case_text logic_bench_pass.log] failures] == 0}
}
case bench_count_failing {
    expr {[range_logic::count [case_text logic_bench_failing.log] failures] == 2}
}
case bench_count_garbled_fails {
    fails { range_logic::count [case_text logic_bench_garbled.log] failures }
}
case bench_count_missing_fails {
    fails { range_logic::count [case_text logic_bench_cut.log] failures }
}
case bench_count_twice_fails {
    fails { range_logic::count [case_text logic_bench_twice.log] failures }
}
case bench_count_negative_fails {
    fails { range_logic::count "unknowns = -1\n" unknowns }
}
case bench_missing_source_fails {
    set folder [file join [pwd] build tests logic_bench]
    file mkdir $folder
    fails { range_logic::run no_such_tb failures $folder }
}
case range_logic_without_folder_fails {
    set saved [array get ::env SIGNOFF_DIR]
    array unset ::env SIGNOFF_DIR
    set status [catch {exec tclsh [file join $here .. scripts range_logic.tcl] 2>@1} output]
    array set ::env $saved
    expr {$status != 0 && ![string match "*_failures = *" $output]}
}

# routing violations
case route_metrics_three {
    expr {[range_flow::route_violations [case_text logic_route_three.json]] == 3}
}
case route_metrics_missing_fails {
    fails { range_flow::route_violations [case_text logic_route_missing.json] }
}
case route_metrics_garbled_fails {
    fails { range_flow::route_violations [case_text logic_route_garbled.json] }
}
case route_report_three {
    expr {[range_flow::report_violations [case_text logic_route_drc.rpt]] == 3}
}

# slack of a corner, with the worst endpoint first and second
case slack_setup_worst_first {
    near [range_flow::slack [case_text logic_timing_worst_first.log] setup] -0.125 1e-9
}
case slack_setup_worst_second {
    near [range_flow::slack [case_text logic_timing_worst_second.log] setup] -0.125 1e-9
}
case slack_hold_worst_first {
    near [range_flow::slack [case_text logic_timing_worst_first.log] hold] -0.0625 1e-9
}
case slack_hold_worst_second {
    near [range_flow::slack [case_text logic_timing_worst_second.log] hold] -0.0625 1e-9
}
case slack_positive {
    expr {[near [range_flow::slack [case_text logic_timing_positive.log] setup] 1.5 1e-9]
        && [near [range_flow::slack [case_text logic_timing_positive.log] hold] 0.3125 1e-9]}
}
case slack_mismatch_fails {
    fails { range_flow::slack [case_text logic_timing_mismatch.log] setup }
}
case slack_unconstrained_fails {
    fails { range_flow::slack [case_text logic_timing_unconstrained.log] hold }
}
case slack_garbled_fails {
    fails { range_flow::slack [case_text logic_timing_garbled.log] setup }
}
case slack_cut_log_fails {
    fails { range_flow::slack [case_text logic_timing_cut.log] hold }
}
case slack_empty_fails {
    fails { range_flow::slack "" setup }
}

# derate in the final constraints
case derate_present {
    range_flow::check_derate [case_text logic_final.sdc]
}
case derate_late_missing_fails {
    fails { range_flow::check_derate [case_text logic_final_underrated.sdc] }
}
case derate_early_missing_fails {
    fails { range_flow::check_derate [case_text logic_final_no_early.sdc] }
}

# a failed flow prints no figure
case range_flow_failed_flow_fails {
    set folder [file join [pwd] build tests logic_flow]
    file mkdir $folder
    lassign [run_script range_flow.tcl $folder FLOW_HOME [file join $folder no_such_flow]] status output
    expr {$status != 0 && ![regexp {(violations|slack_ns) = } $output]}
}

# gate netlist to SPICE
set ports {clk rst_n range_sel range data_valid}
set cells_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set cell_spice [range_flow::slurp [file join $cells_dir spice sg13g2_stdcell.spice]]
set cell_verilog [range_flow::slurp [file join $cells_dir verilog sg13g2_stdcell.v]]
proc convert {name} {
    verilog_spice::convert [case_text $name] $::cell_spice $::cell_verilog vddl vss $::ports $name
}
case netlist_known_answer {
    set lines [split [convert logic_netlist.v] \n]
    set expected {
        {.subckt range_ctrl vddl vss clk rst_n range_sel range data_valid}
        {xtie high vddl vss sg13g2_tiehi}
        {xsync_0___DFF_PN0_ sync_0_ sync_0___DFF_PN0__Q_N_open clk range_sel rst_n vddl vss sg13g2_dfrbp_1}
        {xhold range clk sync_0_ high vddl vss sg13g2_dfrbpq_1}
        {xvalid data_valid clk vddl rst_n vddl vss sg13g2_dfrbpq_1}
        {xANTENNA_1 range_sel vddl vss sg13g2_antennanp}
        {.ends range_ctrl}
    }
    set body [lrange $lines 3 end-1]
    if {$body ne [lrange $expected 0 end]} { return "got {$body}" }
    string match "*generated by scripts/verilog_spice.tcl*" [lindex $lines 0]
}
case netlist_drops_fill_only {
    set text [convert logic_netlist.v]
    expr {![string match "*sg13g2_fill*" $text] && ![string match "*sg13g2_decap*" $text]
        && [string match "*sg13g2_antennanp*" $text]}
}
case netlist_open_input_fails {
    fails { convert logic_netlist_open_input.v }
}
case netlist_unknown_cell_fails {
    fails { convert logic_netlist_unknown_cell.v }
}
case netlist_joined_ports_fails {
    fails { convert logic_netlist_joined_ports.v }
}
case netlist_port_order_fails {
    fails { verilog_spice::convert [case_text logic_netlist.v] $cell_spice $cell_verilog vddl vss {clk rst_n range_sel range} x }
}
case netlist_kit_port_order {
    # the kit lists a flip-flop's outputs first
    expr {[dict get [verilog_spice::subckt_ports $cell_spice] sg13g2_dfrbpq_1] eq {Q CLK D RESET_B VDD VSS}}
}

finish "range controller tests"
