#!/usr/bin/env tclsh
# Figures of the inctia benches from the data their decks wrote

source [file join [file dirname [info script]] measure.tcl]

proc data {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "post: SIGNOFF_DIR is not set" }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc wave {name} {
    return [measure::columns [measure::table [data $name] 2] 0 1]
}

proc pattern {} {
    set handle [open [file join [file dirname [info script]] .. benches pulse_bits.txt]]
    set bits [string trim [read $handle]]
    close $handle
    if {![regexp {^[01]+$} $bits]} { error "post: pulse_bits.txt holds no bit pattern" }
    return [split $bits ""]
}

# read the stimulus that the decks include
set stimulus [measure::stimulus [file join [file dirname [info script]] .. benches stimulus.spice]]
proc stimulus {name} {
    if {![dict exists $::stimulus $name]} { error "post: benches/stimulus.spice gives no $name" }
    return [dict get $::stimulus $name]
}

set step_start [stimulus step_start]
set pulse_start [stimulus pulse_start]
set pulse_period [stimulus pulse_period]
set vcm [stimulus vcm_voltage]

switch -- [lindex $argv 0] {
    tia_ac {
        lassign [wave tia_ac.txt] freqs zt
        figure zt_1mhz_kohm [expr {[measure::at $freqs $zt 1e6] / 1e3}]
        figure f3db_mhz [expr {[measure::f3db $freqs $zt 1e6] / 1e6}]
    }
    tia_noise {
        lassign [wave tia_noise.txt] freqs density
        figure in_rms_na [expr {[measure::integrate_rms $freqs $density 1e3 40e6] * 1e9}]
        figure in_10mhz_pa [expr {[measure::at $freqs $density 10e6] * 1e12}]
    }
    tia_noise_band {
        set rows [measure::table [data tia_noise_band.txt] 4]
        lassign [measure::columns $rows 0 1] freqs input
        lassign [measure::columns $rows 2 3] freqs output
        set zt [expr {[measure::at $freqs $output 1e6] / [measure::at $freqs $input 1e6]}]
        figure zt_1mhz_kohm [expr {$zt / 1e3}]
        figure in_rms_40mhz_na [expr {[measure::integrate_rms $freqs $input 1e3 40e6] * 1e9}]
        figure in_rms_1ghz_na [expr {[measure::integrate_rms $freqs $input 1e3 1e9] * 1e9}]
        figure out_rms_40mhz_uv [expr {[measure::integrate_rms $freqs $output 1e3 40e6] * 1e6}]
        figure out_rms_1ghz_uv [expr {[measure::integrate_rms $freqs $output 1e3 1e9] * 1e6}]

        # whole-band output noise over the 1 MHz transimpedance, as an input current
        figure out_1ghz_as_input_na [expr {[measure::integrate_rms $freqs $output 1e3 1e9] / $zt * 1e9}]
    }
    ota_gain {
        lassign [wave ota_gain.txt] freqs gain
        figure a0_db [expr {20 * log10([measure::at $freqs $gain 10])}]
    }
    tia_step {
        lassign [wave tia_step.txt] times vd
        figure overshoot_pct [measure::overshoot $times $vd $step_start]
        figure settle_ns [expr {[measure::settle $times $vd $step_start 1e-3] * 1e9}]
    }
    tia_overload {
        set rows [measure::table [data tia_overload.txt] 10]
        lassign [measure::columns $rows 0 1] times vd
        lassign [measure::columns $rows 2 3] times cm
        lassign [measure::columns $rows 4 5] times inp
        lassign [measure::columns $rows 6 7] times inn
        lassign [measure::columns $rows 8 9] times supply
        set edge [stimulus step_edge]
        set overload_end [expr {[stimulus overload_end] + $edge}]
        figure settle_ns [expr {[measure::settle $times $vd [stimulus overload_step] 1e-3] * 1e9}]
        figure cm_recover_us [expr {[measure::stays_within $times $cm $overload_end $vcm 0.05] * 1e6}]

        # summing nodes inside the supply over the whole record
        set stop [lindex $times end]
        set top [lmap s $supply p $inp n $inn { expr {$s - max($p, $n)} }]
        set bottom [lmap p $inp n $inn { expr {min($p, $n)} }]
        figure summing_margin_v [expr {min([measure::lowest $times $top 0 $stop], [measure::lowest $times $bottom 0 $stop])}]

        # the photocurrent's sign at the output, from 20 ns after the pulse's edge to its end
        set start [expr {[stimulus overload_start] + $edge + 20e-9}]
        figure sign_margin_v [measure::lowest $times $vd $start [stimulus overload_end]]
    }
    tia_pulse {
        lassign [wave tia_pulse.txt] times vd
        lassign [measure::bit_levels $times $vd [pattern] $pulse_start $pulse_period] swing error
        figure zt_kohm [expr {$swing / [stimulus pulse_current] / 1e3}]
        figure error_pct $error
    }
    tia_step_range2 {
        lassign [wave tia_step_range2.txt] times vd
        figure overshoot_pct [measure::overshoot $times $vd $step_start]
        figure settle_ns [expr {[measure::settle $times $vd $step_start 1e-3] * 1e9}]
        lassign [measure::levels $times $vd $step_start] initial final change
        figure zt_kohm [expr {$change / [stimulus step_current_range2] / 1e3}]
    }
    tia_pulse_range2 {
        lassign [wave tia_pulse_range2.txt] times vd
        lassign [measure::bit_levels $times $vd [pattern] $pulse_start $pulse_period] swing error
        figure zt_kohm [expr {$swing / [stimulus pulse_current_range2] / 1e3}]
        figure error_pct $error
    }
    tia_startup {
        lassign [wave tia_startup.txt] times cm
        figure cm_settle_us [expr {[measure::stays_within $times $cm [stimulus ramp_end] $vcm 0.05] * 1e6}]
        figure cm_final_mv [expr {([measure::mean $times $cm 9e-6 10e-6] - $vcm) * 1e3}]
    }
    tia_startup_fast - tia_startup_late {
        set bench [lindex $argv 0]
        set rows [measure::table [data $bench.txt] 6]
        lassign [measure::columns $rows 0 1] times supply
        lassign [measure::columns $rows 2 3] times bias
        lassign [measure::columns $rows 4 5] times cm

        # The slow corner's supply ends exactly at 3.0 V and the bias source
        # exactly at 10 uA, so each counts as arrived within 0.1 % of its level.
        set supply_level [expr {0.999 * 3.0}]
        set bias_level [expr {0.999 * [stimulus bias_current]}]
        lassign [measure::startup $times $supply $bias $cm $supply_level $bias_level $vcm 0.05] start settle
        figure start_us [expr {$start * 1e6}]
        figure cm_settle_us [expr {$settle * 1e6}]
    }
    tia_supply {
        set rows [measure::table [data tia_supply.txt] 10]
        foreach name {idd ota cmfb bias shifter} column {1 3 5 7 9} {
            lassign [measure::columns $rows [expr {$column - 1}] $column] times current
            set $name [expr {[measure::mean $times $current 1e-6 2e-6] * 1e3}]
        }
        figure idd_ma $idd
        figure ota_ma $ota
        figure cmfb_ma $cmfb
        figure bias_ma $bias
        figure shifter_ua [expr {$shifter * 1e3}]
        figure rest_ma [expr {$idd - $ota - $cmfb - $bias - $shifter}]
    }
    booster_step {
        foreach loop {ncas_p ncas_n pcas_p pcas_n} {
            lassign [wave booster_$loop.txt] times v
            figure ${loop}_overshoot_pct [measure::overshoot $times $v $step_start]
        }
    }
    cm_loop {
        set rows [measure::table [data cm_loop.txt] 4]
        lassign [measure::columns $rows 0 1] freqs gains
        lassign [measure::columns $rows 2 3] freqs phases
        figure dc_gain_db [lindex $gains 0]
        figure crossover_mhz [expr {[measure::crossover $freqs $gains] / 1e6}]
        figure phase_margin_deg [measure::phase_margin $freqs $gains $phases]
    }
    cm_step {
        lassign [wave cm_step.txt] times cm
        figure overshoot_pct [measure::overshoot $times $cm $step_start]
    }
    tia_function {
        set rows [measure::table [data tia_function.txt] 10]
        lassign [measure::columns $rows 0 1] times vd
        lassign [measure::columns $rows 2 3] times range
        lassign [measure::columns $rows 4 5] times valid
        lassign [measure::columns $rows 6 7] times supply
        lassign [measure::columns $rows 8 9] times reset

        # one change to each range
        set up [measure::edges $times $range $supply rise]
        set down [measure::edges $times $range $supply fall]
        if {[llength $up] != 1 || [llength $down] != 1 || [lindex $down 0] < [lindex $up 0]} {
            error "post: the range register changed at {$up} up and {$down} down, not once each in turn"
        }
        set up [lindex $up 0]
        set down [lindex $down 0]

        # levels in each range before the next change
        set current [stimulus function_current]
        figure zt_range1_kohm [expr {[measure::mean $times $vd [expr {$up - 100e-9}] $up] / $current / 1e3}]
        figure zt_range2_kohm [expr {[measure::mean $times $vd [expr {$down - 100e-9}] $down] / $current / 1e3}]

        # data_valid against the output at each change
        foreach {name tedge tend} [list up $up $down down $down [lindex $times end]] {
            lassign [measure::valid_window $times $vd $valid $supply $tedge $tend 1e-3] settle lead margin
            figure ${name}_settle_ns [expr {$settle * 1e9}]
            figure ${name}_lead_ns [expr {$lead * 1e9}]
            figure ${name}_margin_ns [expr {$margin * 1e9}]
        }

        # data_valid low through reset and the mask after it
        set release [lindex [measure::edges $times $reset $supply rise] 0]
        set first [lindex [measure::edges $times $valid $supply rise] 0]
        if {$release eq "" || $first eq ""} { error "post: no reset release or no data_valid rise" }
        foreach v $valid s $supply t $times {
            if {$t < $release && $v > $s / 2} { error "post: data_valid is high at $t during reset" }
        }
        figure reset_mask_ns [expr {($first - $release) * 1e9}]
    }
    default {
        puts stderr "usage: post.tcl BENCH"
        exit 2
    }
}
