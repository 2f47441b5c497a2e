#!/usr/bin/env tclsh
# Tests of the bench measurements

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

source [file join $here harness.tcl]

# waveforms with a known answer
proc single_pole {freqs pole gain} {
    set mags {}
    foreach f $freqs { lappend mags [expr {$gain / sqrt(1 + pow($f / $pole, 2))}] }
    return $mags
}

# second-order step response, damping zeta, natural frequency wn, from v0 to v1 at t0
proc second_order {t0 v0 v1 zeta wn stop step} {
    set times {}
    set values {}
    set wd [expr {$wn * sqrt(1 - $zeta * $zeta)}]
    set phi [expr {acos($zeta)}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
        if {$t < $t0} { lappend values $v0; continue }
        set x [expr {$t - $t0}]
        set shape [expr {1 - exp(-$zeta * $wn * $x) * sin($wd * $x + $phi) / sqrt(1 - $zeta * $zeta)}]
        lappend values [expr {$v0 + ($v1 - $v0) * $shape}]
    }
    return [list $times $values]
}

proc first_order {t0 v0 v1 tau stop step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
        if {$t < $t0} { lappend values $v0; continue }
        lappend values [expr {$v1 + ($v0 - $v1) * exp(-($t - $t0) / $tau)}]
    }
    return [list $times $values]
}

puts "inctia tests"

# bandwidth
set freqs [log_grid 1e5 1e9 40]
case f3db_single_pole {
    near [expr {[measure::f3db $freqs [single_pole $freqs 50e6 2e4] 1e6] / 1e6}] 50.0 0.5
}
case f3db_gain_does_not_matter {
    near [expr {[measure::f3db $freqs [single_pole $freqs 50e6 1.0] 1e6] / 1e6}] 50.0 0.5
}
case f3db_no_rolloff_fails {
    fails { measure::f3db $freqs [single_pole $freqs 5e9 1.0] 1e6 }
}
case at_outside_fails {
    fails { measure::at {1 2 3} {1 2 3} 4 }
}
case at_interpolates {
    near [measure::at {1 2 3} {10 20 40} 2.5] 30.0 1e-9
}

# step overshoot: zeta 0.5 gives exp(-pi zeta / sqrt(1 - zeta^2)) = 16.30 %
lassign [second_order 100e-9 0.0 0.2 0.5 [expr {2 * 3.14159265 * 50e6}] 2e-6 0.1e-9] times rising
case overshoot_rising {
    near [measure::overshoot $times $rising 100e-9] 16.30 0.2
}
lassign [second_order 100e-9 0.2 0.0 0.5 [expr {2 * 3.14159265 * 50e6}] 2e-6 0.1e-9] times falling
case overshoot_falling {
    near [measure::overshoot $times $falling 100e-9] 16.30 0.2
}
case overshoot_none_is_zero {
    lassign [first_order 100e-9 0.0 0.2 10e-9 2e-6 0.1e-9] t v
    near [measure::overshoot $t $v 100e-9] 0.0 1e-9
}
case overshoot_flat_fails {
    fails { measure::overshoot {0 1e-9 2e-9} {1 1 1} 0.5e-9 }
}

# settling of a single pole to 0.1 %: tau ln(1000) = 6.908 tau
lassign [first_order 100e-9 0.0 0.2 10e-9 2e-6 0.05e-9] times rising
case settle_rising {
    near [expr {[measure::settle $times $rising 100e-9 1e-3] * 1e9}] 69.08 0.2
}
lassign [first_order 100e-9 0.2 0.0 10e-9 2e-6 0.05e-9] times falling
case settle_falling {
    near [expr {[measure::settle $times $falling 100e-9 1e-3] * 1e9}] 69.08 0.2
}
case settle_tail_counts {
    # a late 1 % bump at 1 us must set the settling time
    set bumped {}
    foreach t $times v $rising { lappend bumped [expr {abs($t - 1e-6) < 2e-9 ? $v * 1.01 : $v}] }
    near [expr {[measure::settle $times $bumped 100e-9 1e-3] * 1e9}] 902.0 1.0
}
case settle_unsettled_fails {
    lassign [first_order 100e-9 0.0 0.2 1e-6 2e-6 1e-9] t v
    set v [lreplace $v end end [expr {[lindex $v end] + 0.01}]]
    fails { measure::settle $t $v 100e-9 1e-3 }
}

# supply ramp: settles into the band 50 mV wide 1.5 us after the ramp
case stays_within_known {
    lassign [first_order 1e-6 0.0 1.5 [expr {1.5e-6 / log(1.5 / 0.05)}] 10.1e-6 1e-9] t v
    near [expr {[measure::stays_within $t $v 1e-6 1.5 0.05] * 1e6}] 1.5 0.01
}
case stays_within_never_fails {
    fails { measure::stays_within {0 1 2} {0 0 0} 0.5 1.5 0.05 }
}
case lowest_inside_the_window {
    near [measure::lowest {0 1 2 3 4} {5 3 -1 2 -4} 0.5 3.5] -1.0 1e-9
}
case lowest_interpolates_the_ends {
    # the trace falls from 4 to 0 over 0 to 4; from 1 to 2.5 it is lowest at 2.5, 1.5
    near [measure::lowest {0 4} {4 0} 1 2.5] 1.5 1e-9
}
case lowest_ignores_points_outside {
    near [measure::lowest {0 1 2 3 4} {-9 3 2 3 -9} 1 3] 2.0 1e-9
}
case lowest_outside_the_data_fails {
    fails { measure::lowest {0 1 2} {0 0 0} 1 5 }
}
case lowest_empty_window_fails {
    fails { measure::lowest {0 1 2} {0 0 0} 1.5 1.5 }
}

# mean and noise
case mean_of_ramp {
    near [measure::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-9
}
case noise_flat_density {
    # 1 pA/rtHz from 1 kHz to 40 MHz gives 6.3245 nA
    set grid [log_grid 100 1e9 20]
    set density {}
    foreach f $grid { lappend density 1e-12 }
    near [expr {[measure::integrate_rms $grid $density 1e3 40e6] * 1e9}] 6.3245 0.01
}
case noise_rising_density {
    # density rising as f: integral of f^2 from 0 to F is F^3/3
    set grid {}
    for {set f 0.0} {$f <= 40e6} {set f [expr {$f + 1e5}]} { lappend grid $f }
    set density {}
    foreach f $grid { lappend density [expr {1e-20 * $f}] }
    near [measure::integrate_rms $grid $density 0 40e6] [expr {1e-20 * sqrt(pow(40e6, 3) / 3)}] 1e-15
}
case noise_short_spectrum_fails {
    fails { measure::integrate_rms {1e4 1e7} {1 1} 1e3 40e6 }
}

# bit levels: swing 0.2 V, one bit off by 2 mV, so the worst error is 1 %
proc bit_wave {bits levels} {
    set times {}
    set values {}
    set index 0
    foreach bit $bits level $levels {
        set t0 [expr {200e-9 + $index * 50e-9}]
        lappend times [expr {$t0 + 1e-9}] [expr {$t0 + 49.9e-9}]
        lappend values $level $level
        incr index
    }
    return [list $times $values]
}
set bits {0 1 1 0 1 0}
case bit_levels_error_last {
    lassign [bit_wave $bits {-0.1 0.1 0.1 -0.1 0.1 -0.098}] t v
    lassign [measure::bit_levels $t $v $bits 200e-9 50e-9] swing error
    near $error 0.67 0.02
}
case bit_levels_error_first {
    lassign [bit_wave $bits {-0.098 0.1 0.1 -0.1 0.1 -0.1}] t v
    lassign [measure::bit_levels $t $v $bits 200e-9 50e-9] swing error
    near $error 0.67 0.02
}
case bit_levels_swing_sign {
    lassign [bit_wave $bits {0.1 -0.1 -0.1 0.1 -0.1 0.1}] t v
    lassign [measure::bit_levels $t $v $bits 200e-9 50e-9] swing error
    near $swing -0.2 1e-6
}
case bit_levels_one_value_fails {
    lassign [bit_wave {1 1 1} {0.1 0.1 0.1}] t v
    fails { measure::bit_levels $t $v {1 1 1} 200e-9 50e-9 }
}

# data files
set cases [file join $here cases]
case table_reads_wrdata {
    expr {[llength [measure::table [file join $cases wrdata_good.txt] 2]] == 3}
}
case table_garbled_fails {
    fails { measure::table [file join $cases wrdata_garbled.txt] 2 }
}
case table_columns_fail {
    fails { measure::table [file join $cases wrdata_good.txt] 3 }
}
case table_missing_fails {
    fails { measure::table [file join $cases no_such_file.txt] 2 }
}
case table_empty_fails {
    fails { measure::table [file join $cases wrdata_empty.txt] 2 }
}

# stimulus parameters shared by the decks and the post-processor
case spice_number_suffixes {
    expr {[measure::spice_number 100n] == 100e-9 && [measure::spice_number 2meg] == 2e6
        && [measure::spice_number 3M] == 3e-3 && [measure::spice_number -5u] == -5e-6 && [measure::spice_number .5] == 0.5}
}
case spice_number_garbled_fails {
    fails { measure::spice_number 1e }
}
case stimulus_known {
    set stimulus [measure::stimulus [file join $cases stimulus_good.spice]]
    expr {[dict get $stimulus step_start] == 100e-9 && [dict get $stimulus step_current] == 10e-6
        && [dict get $stimulus big] == 2e6 && [dict get $stimulus vcm_voltage] == 1.5 && [dict size $stimulus] == 5}
}
foreach name {expression twice unit empty} {
    case stimulus_${name}_fails [list fails [list measure::stimulus [file join $cases stimulus_$name.spice]]]
}
case stimulus_missing_fails {
    fails { measure::stimulus [file join $cases no_such_stimulus.spice] }
}
case stimulus_of_the_benches {
    # every figure the post-processor takes from the stimulus file is there
    set stimulus [measure::stimulus [file join $here .. benches stimulus.spice]]
    set missing {}
    foreach name {step_start step_edge step_current_range2 pulse_start pulse_period pulse_edge pulse_current
            pulse_current_range2 overload_start overload_end overload_step ramp_end function_current vcm_voltage} {
        if {![dict exists $stimulus $name]} { lappend missing $name }
    }
    expr {[llength $missing] ? "missing: $missing" : 1}
}
case decks_include_the_stimulus {
    # each deck whose figures post.tcl reads with stimulus times names the stimulus file
    set missing {}
    foreach deck {step_setup.spice step_setup_range2.spice overload_setup.spice tia_pulse.sp tia_pulse_range2.sp
            tia_startup.sp tia_startup_fast.sp tia_startup_late.sp tia_function.sp} {
        set handle [open [file join $here .. benches $deck]]
        set text [read $handle]
        close $handle
        if {![regexp -line {^\.include benches/stimulus\.spice$} $text]} { lappend missing $deck }
    }
    expr {[llength $missing] ? "no stimulus in $missing" : 1}
}

# the bench post-processor must fail on a garbled or missing run
proc post {bench folder} {
    set env_before [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::here .. scripts post.tcl] $bench 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $env_before
    return [list $status $output]
}
case post_step_known_answer {
    set folder [file join [pwd] build tests step_run]
    file mkdir $folder
    lassign [second_order 100e-9 0.0 0.2 0.5 [expr {2 * 3.14159265 * 50e6}] 2.1e-6 0.1e-9] t v
    set text ""
    foreach a $t b $v { append text [format " %.6e %.9e\n" $a $b] }
    write_case [file join $folder tia_step.txt] $text
    lassign [post tia_step $folder] status output
    if {$status} { return "post failed: $output" }
    regexp {overshoot_pct = (\S+)} $output -> overshoot
    regexp {settle_ns = (\S+)} $output -> settle
    expr {abs($overshoot - 16.3) < 0.3 && $settle > 0 && $settle < 200}
}
# the supply bench's block currents: each column read as its own block, the
# first microsecond left out, the rest taken as the difference
proc supply_run {name columns} {
    set folder [file join [pwd] build tests $name]
    file mkdir $folder
    set text ""
    for {set step 0} {$step <= 200} {incr step} {
        set t [expr {$step * 10e-9}]
        set scale [expr {$t < 1e-6 ? 2.0 : 1.0}]
        set row [format " %.6e %.6e" $t [expr {$scale * 1.5e-3}]]
        foreach current [lrange {1.0e-3 0.3e-3 0.12e-3 2.0e-6} 0 [expr {$columns - 1}]] {
            append row [format " %.6e %.6e" $t [expr {$scale * $current}]]
        }
        append text $row\n
    }
    write_case [file join $folder tia_supply.txt] $text
    return [post tia_supply $folder]
}
case post_supply_known_answer {
    lassign [supply_run supply_run 4] status output
    if {$status} { return "post failed: $output" }
    foreach name {idd_ma ota_ma cmfb_ma bias_ma shifter_ua rest_ma} { regexp "$name = (\\S+)" $output -> $name }
    expr {[near $idd_ma 1.5 1e-6] == 1 && [near $ota_ma 1.0 1e-6] == 1 && [near $cmfb_ma 0.3 1e-6] == 1 &&
          [near $bias_ma 0.12 1e-6] == 1 && [near $shifter_ua 2.0 1e-3] == 1 && [near $rest_ma 0.078 1e-6] == 1}
}
case post_supply_missing_column_fails {
    lindex [supply_run supply_short 3] 0
}
case post_startup_from_ramp_end {
    # the common mode enters the 50 mV band 1.5 us after the ramp ends at 1 us
    set folder [file join [pwd] build tests startup_run]
    file mkdir $folder
    lassign [first_order 1e-6 0.0 1.5 [expr {1.5e-6 / log(1.5 / 0.05)}] 10.1e-6 1e-9] t v
    set text ""
    foreach a $t b $v { append text [format " %.9e %.9e\n" $a $b] }
    write_case [file join $folder tia_startup.txt] $text
    lassign [post tia_startup $folder] status output
    if {$status} { return "post failed: $output" }
    regexp {cm_settle_us = (\S+)} $output -> settle
    regexp {cm_final_mv = (\S+)} $output -> final
    expr {[near $settle 1.5 0.01] eq "1" && [near $final 0.0 0.01] eq "1" ? 1 : "settle $settle us, final $final mV"}
}
# start-up cases: vdd and ibias each rise in 10 ns, and the common mode rises
# from zero as a single pole that enters the 50 mV band a known time after the
# later of the two edges; a reference taken from the earlier edge reads long
proc startup_run {name bench supply_at bias_at settle {supply_final 3.0} {bias_final 10e-6}} {
    set folder [file join [pwd] build tests $name]
    file mkdir $folder
    set start [expr {max($supply_at, $bias_at) + 10e-9}]
    set tau [expr {$settle / log(1.5 / 0.05)}]
    set text ""
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 1e-9}]
        set supply [expr {$supply_final * min(1.0, max(0.0, ($t - $supply_at) / 10e-9))}]
        set bias [expr {$bias_final * min(1.0, max(0.0, ($t - $bias_at) / 10e-9))}]
        set cm [expr {$t < $start ? 0.0 : 1.5 - 1.5 * exp(-($t - $start) / $tau)}]
        append text [format " %.9e %.9e %.9e %.9e %.9e %.9e\n" $t $supply $t $bias $t $cm]
    }
    write_case [file join $folder $bench.txt] $text
    return [post $bench $folder]
}
proc startup_figures {result} {
    lassign $result status output
    if {$status} { error "post failed: $output" }
    if {![regexp {start_us = (\S+)} $output -> start] || ![regexp {cm_settle_us = (\S+)} $output -> settle]} {
        error "post printed no start-up figures: $output"
    }
    return [list $start $settle]
}
case post_startup_bias_later {
    lassign [startup_figures [startup_run startup_bias_later tia_startup_late 0 2e-6 0.5e-6]] start settle
    expr {[near $start 2.00999 1e-4] eq "1" && [near $settle 0.5 0.002] eq "1" ? 1 : "start $start us, settle $settle us"}
}
case post_startup_supply_later {
    lassign [startup_figures [startup_run startup_supply_later tia_startup_fast 1.5e-6 0 0.8e-6]] start settle
    expr {[near $start 1.50999 1e-4] eq "1" && [near $settle 0.8 0.002] eq "1" ? 1 : "start $start us, settle $settle us"}
}
case post_startup_low_supply_fails {
    lindex [startup_run startup_low_supply tia_startup_fast 0 0 0.5e-6 2.9] 0
}
case post_startup_negative_bias_fails {
    lindex [startup_run startup_negative_bias tia_startup_late 0 1e-6 0.5e-6 3.0 -10e-6] 0
}
case post_startup_unsettled_fails {
    lindex [startup_run startup_unsettled tia_startup_late 0 1e-6 5e-6] 0
}
case post_startup_missing_run_fails {
    lindex [post tia_startup_late [file join $cases no_such_run]] 0
}
case post_startup_garbled_run_fails {
    lindex [post tia_startup_fast [file join $cases garbled_startup]] 0
}
case reaches_interpolates {
    near [measure::reaches {0 10e-9 20e-9} {0 3.3 3.3} 3.0] 9.0909e-9 1e-13
}
case reaches_from_above_fails {
    fails { measure::reaches {0 1 2} {3.3 3.3 3.3} 3.0 }
}

# whole-band noise: flat densities of 1 pA/rtHz at the input and 20 nV/rtHz at
# the output give sqrt(bandwidth) times each, and 20 kOhm between them
proc noise_band_run {name columns} {
    set folder [file join [pwd] build tests $name]
    file mkdir $folder
    set text ""
    foreach f [log_grid 1e3 1e9 40] {
        set row [format " %.9e %.9e" $f 1e-12]
        if {$columns == 4} { append row [format " %.9e %.9e" $f 20e-9] }
        append text $row\n
    }
    write_case [file join $folder tia_noise_band.txt] $text
    return [post tia_noise_band $folder]
}
case post_noise_band_known_answer {
    lassign [noise_band_run noise_band 4] status output
    if {$status} { return "post failed: $output" }
    foreach name {zt_1mhz_kohm in_rms_40mhz_na in_rms_1ghz_na out_rms_40mhz_uv out_rms_1ghz_uv out_1ghz_as_input_na} {
        if {![regexp "$name = (\\S+)" $output -> $name]} { return "no $name in: $output" }
    }
    expr {[near $zt_1mhz_kohm 20.0 1e-3] == 1 && [near $in_rms_40mhz_na 6.3245 1e-3] == 1
        && [near $in_rms_1ghz_na 31.623 1e-2] == 1 && [near $out_rms_40mhz_uv 126.49 1e-2] == 1
        && [near $out_rms_1ghz_uv 632.45 0.1] == 1 && [near $out_1ghz_as_input_na 31.623 1e-2] == 1}
}
case post_noise_band_no_output_fails {
    lindex [noise_band_run noise_band_short 2] 0
}
case post_noise_band_missing_run_fails {
    lindex [post tia_noise_band [file join $cases no_such_run]] 0
}
# an overload record with known answers: the 10 uA step at 360 ns settles in
# 6.908 tau, the common mode, low by 0.3 V at the pulse's end (301 ns), enters
# its band 2 us later, vd dips to 0.05 V 250 ns into the record, and inp peaks
# 0.4 V under the supply while inn falls to 0.7 V
proc overload_run {name {inp_peak 2.9} {vd_dip 0.05}} {
    set folder [file join [pwd] build tests $name]
    file mkdir $folder
    set tau_cm [expr {2e-6 / log(0.3 / 0.05)}]
    set text ""
    for {set t 0.0} {$t <= 2.6e-6} {set t [expr {$t + 0.05e-9}]} {
        if {$t < 101e-9} {
            set vd -0.1
        } elseif {$t < 301e-9} {
            set vd [expr {0.3 - (0.3 - $vd_dip) * exp(-pow(($t - 250e-9) / 10e-9, 2))}]
        } elseif {$t < 360e-9} {
            set vd -0.1
        } else {
            set vd [expr {0.1 - 0.2 * exp(-($t - 360e-9) / 3e-9)}]
        }
        set cm [expr {$t < 301e-9 ? 1.2 : 1.5 - 0.3 * exp(-($t - 301e-9) / $tau_cm)}]
        set pulse [expr {exp(-pow(($t - 200e-9) / 50e-9, 2))}]
        set inp [expr {1.5 + ($inp_peak - 1.5) * $pulse}]
        set inn [expr {1.5 - 0.8 * $pulse}]
        append text [format " %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n" $t $vd $t $cm $t $inp $t $inn $t 3.3]
    }
    write_case [file join $folder tia_overload.txt] $text
    return [post tia_overload $folder]
}
proc overload_figures {output} {
    set found {}
    foreach name {settle_ns cm_recover_us summing_margin_v sign_margin_v} {
        if {![regexp "$name = (\\S+)" $output -> value]} { error "no $name in: $output" }
        dict set found $name $value
    }
    return $found
}
case post_overload_from_its_times {
    lassign [overload_run overload_run] status output
    if {$status} { return "post failed: $output" }
    set found [overload_figures $output]
    expr {[near [dict get $found settle_ns] 20.72 0.1] eq "1" && [near [dict get $found cm_recover_us] 2.0 0.01] eq "1"
          && [near [dict get $found summing_margin_v] 0.4 1e-3] eq "1" && [near [dict get $found sign_margin_v] 0.05 1e-3] eq "1"
          ? 1 : "figures $found"}
}
case post_overload_low_node_sets_margin {
    # inp peaks only 2.0 V, so inn's 0.7 V above vss is the smaller margin
    lassign [overload_run overload_low 2.0] status output
    if {$status} { return "post failed: $output" }
    near [dict get [overload_figures $output] summing_margin_v] 0.7 1e-3
}
case post_overload_node_above_supply_is_negative {
    lassign [overload_run overload_above 3.5] status output
    if {$status} { return "post failed: $output" }
    near [dict get [overload_figures $output] summing_margin_v] -0.2 1e-3
}
case post_overload_reversed_sign_is_negative {
    lassign [overload_run overload_reversed 2.9 -0.07] status output
    if {$status} { return "post failed: $output" }
    near [dict get [overload_figures $output] sign_margin_v] -0.07 1e-3
}
case post_overload_short_rows_fail {
    # the four-column record of the earlier deck must not be read
    set folder [file join [pwd] build tests overload_short]
    file mkdir $folder
    set text ""
    for {set i 0} {$i < 100} {incr i} { append text [format " %.6e %.6e %.6e %.6e\n" [expr {$i * 30e-9}] 0.1 [expr {$i * 30e-9}] 1.5] }
    write_case [file join $folder tia_overload.txt] $text
    lindex [post tia_overload $folder] 0
}
case post_missing_run_fails {
    lindex [post tia_step [file join $cases no_such_run]] 0
}
case post_garbled_run_fails {
    lindex [post tia_ac [file join $cases garbled_run]] 0
}

# the ota_gain method must read a known amplifier's gain from the ports, not gm times Rf
proc project_file {path} {
    set handle [open [file join $::here .. $path]]
    set text [read $handle]
    close $handle
    return $text
}

proc ota_gain_with {gain} {
    set folder [file join [pwd] build tests ota_gain_$gain]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    # the product's own tia_amp and front end around the ideal cells
    set amplifier [string map [list ".include spice/ota_amp.spice" ""] [project_file spice/tia_amp.spice]]
    set frontend [string map [list ".include spice/tia_amp.spice" ""] [project_file benches/frontend.spice]]
    set bench [string map [list ".include benches/frontend.spice" ""] [project_file benches/ota_gain.sp]]
    set deck "* ota_gain method test\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
    append deck ".param vdd=3.3 vddl=1.2 gain_test=$gain\n[project_file tests/cases/ota_ideal.spice]\n"
    append deck "$amplifier\n$frontend\n"
    append deck [join [lrange [split $bench \n] 1 end] \n]
    write_case [file join $folder deck.sp] $deck
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"} result]} { error "ngspice: $result" }
    lassign [post ota_gain $folder] status output
    if {$status} { error "post failed: $output" }
    if {![regexp {a0_db = (\S+)} $output -> a0]} { error "no a0_db in: $output" }
    return $a0
}
case ota_gain_method_80db {
    near [ota_gain_with 1e4] 80.0 0.1
}
case ota_gain_method_60db {
    near [ota_gain_with 1e3] 60.0 0.1
}
case ota_gain_method_40db {
    # ro is 30 kOhm here, about 3 Rf, so a current that the outputs delivered would show
    near [ota_gain_with 1e2] 40.0 0.1
}

# the operating-point report must pick the core device with the least headroom
namespace eval opreport { source [file join $::here .. scripts opreport.tcl] }
proc op_devices {} {
    return {{xa core @n.xa.nsg13_hv_nmos} {xb core @n.xb.nsg13_hv_nmos} {xc booster @n.xc.nsg13_hv_pmos}}
}
proc op_values {vds_a vds_b} {
    return [dict create @n.xa.nsg13_hv_nmos\[vds\] $vds_a @n.xa.nsg13_hv_nmos\[vdss\] 0.2 @n.xa.nsg13_hv_nmos\[vgs\] 0.9 \
        @n.xb.nsg13_hv_nmos\[vds\] $vds_b @n.xb.nsg13_hv_nmos\[vdss\] 0.2 @n.xb.nsg13_hv_nmos\[vgs\] 1.1 \
        @n.xc.nsg13_hv_pmos\[vds\] -0.25 @n.xc.nsg13_hv_pmos\[vdss\] -0.22 @n.xc.nsg13_hv_pmos\[vgs\] -1.3]
}
case opreport_worst_second {
    lassign [opreport::judge [op_devices] [op_values 0.5 0.3]] rows margin device vgs
    expr {$device eq "xb" && abs($margin - 0.1) < 1e-9 && abs($vgs - 1.3) < 1e-9}
}
case opreport_worst_first {
    lassign [opreport::judge [op_devices] [op_values 0.3 0.5]] rows margin device vgs
    expr {$device eq "xa" && abs($margin - 0.1) < 1e-9}
}
case opreport_booster_not_core {
    # xc has only 30 mV but is no core device
    lassign [opreport::judge [op_devices] [op_values 0.5 0.5]] rows margin device vgs
    expr {abs($margin - 0.3) < 1e-9}
}
case opreport_booster_counts_for_ota_amp {
    lassign [opreport::judge [op_devices] [op_values 0.5 0.5]] rows margin device vgs amp_margin amp_device
    expr {$amp_device eq "xc" && abs($amp_margin - 0.03) < 1e-9}
}
case opreport_ota_amp_core_first {
    lassign [opreport::judge [op_devices] [op_values 0.21 0.5]] rows margin device vgs amp_margin amp_device
    expr {$amp_device eq "xa" && abs($amp_margin - 0.01) < 1e-9}
}
case opreport_missing_vector_fails {
    set values [dict remove [op_values 0.5 0.5] @n.xb.nsg13_hv_nmos\[vdss\]]
    fails { opreport::judge [op_devices] $values }
}
case opreport_garbled_file_fails {
    set path [file join [pwd] build tests op_garbled.txt]
    file mkdir [file dirname $path]
    write_case $path "time outp outn\n0 1.5 1.5\n1e-6 1.5 nan\n"
    fails { opreport::last_values $path }
}
case opreport_reads_last_row {
    set path [file join [pwd] build tests op_good.txt]
    write_case $path " time outp outn\n 0 1.4 1.4\n 1e-6 1.5 1.6\n"
    expr {[dict get [opreport::last_values $path] outn] == 1.6}
}

# loop gain crossover and phase margin
proc loop_gain {freqs gain poles} {
    set decibels {}
    set degrees {}
    foreach f $freqs {
        set magnitude $gain
        set phase 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
            set phase [expr {$phase - atan($f / $pole) * 180 / acos(-1)}]
        }
        lappend decibels [expr {20 * log10($magnitude)}]
        lappend degrees $phase
    }
    return [list $decibels $degrees]
}
proc two_pole_crossover {gain p1 p2} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {$gain / (hypot(1.0, $f / $p1) * hypot(1.0, $f / $p2)) > 1} { set low $f } else { set high $f }
    }
    return $low
}
case crossover_single_pole {
    set freqs [log_grid 10 1e9 50]
    lassign [loop_gain $freqs 1000 {1e3}] decibels degrees
    near [measure::crossover $freqs $decibels] 1e6 1e4
}
case phase_margin_single_pole {
    set freqs [log_grid 10 1e9 50]
    lassign [loop_gain $freqs 1000 {1e3}] decibels degrees
    near [measure::phase_margin $freqs $decibels $degrees] 90.06 0.3
}
case phase_margin_two_poles {
    set freqs [log_grid 10 1e9 50]
    lassign [loop_gain $freqs 1000 {1e3 1e6}] decibels degrees
    set fc [two_pole_crossover 1000 1e3 1e6]
    set expected [expr {180 - (atan($fc / 1e3) + atan($fc / 1e6)) * 180 / acos(-1)}]
    expr {[near [measure::crossover $freqs $decibels] $fc [expr {0.01 * $fc}]] && [near [measure::phase_margin $freqs $decibels $degrees] $expected 0.5]}
}
case crossover_never_fails {
    set freqs [log_grid 10 1e6 20]
    lassign [loop_gain $freqs 1e6 {1e3}] decibels degrees
    fails { measure::crossover $freqs $decibels }
}
case phase_margin_inverted_loop_fails {
    set freqs [log_grid 10 1e9 50]
    lassign [loop_gain $freqs 1000 {1e3}] decibels degrees
    fails { measure::phase_margin $freqs $decibels [lmap d $degrees { expr {$d - 180}}] }
}

# the stress report must follow ports through the hierarchy and pick the worst device
source [file join $::here .. scripts stress.tcl]
proc stress_devices {} {
    set subckts [stress::subckts [list [file join $::here cases stress_cells.spice]]]
    return [stress::devices $subckts xdut top {vdd 0 in out}]
}
proc stress_row {time in out mid bias} {
    return [dict create time $time v(vdd) 3.6 v(in) $in v(out) $out v(xdut.xhalf.mid) $mid v(xdut.xhalf.bias) $bias]
}
case stress_hierarchy_nodes {
    set devices [stress_devices]
    expr {[lindex $devices 0] eq {xdut.xhalf.xa sg13_hv_nmos out in xdut.xhalf.mid 0}
        && [lindex $devices 2] eq {xdut.xhalf.xp sg13_hv_pmos out out vdd vdd} && [llength $devices] == 3}
}
case stress_worst_later_row {
    set worst [stress::judge [stress_devices] [list [stress_row 0 1.5 1.5 0.3 0.8] [stress_row 1e-6 3.4 1.5 0.3 0.8]]]
    lassign [dict get $worst vgs] value device time
    expr {abs($value - 3.1) < 1e-9 && $device eq "xdut.xhalf.xa" && $time == 1e-6}
}
case stress_worst_earlier_row {
    set worst [stress::judge [stress_devices] [list [stress_row 0 3.4 1.5 0.3 0.8] [stress_row 1e-6 1.5 1.5 0.3 0.8]]]
    lassign [dict get $worst vgs] value device time
    expr {abs($value - 3.1) < 1e-9 && $time == 0}
}
case stress_vgd_and_vds_signs {
    # xa: gate 0.2, drain 3.0, source 0.1; xp: drain and gate 3.0, source 3.6
    set worst [stress::judge [stress_devices] [list [stress_row 0 0.2 3.0 0.1 0.8]]]
    expr {abs([lindex [dict get $worst vgd] 0] - 2.8) < 1e-9 && abs([lindex [dict get $worst vds] 0] - 2.9) < 1e-9}
}
case stress_extracted_net_names {
    # a flat extracted cell names its inner net mid as xhalf_mid
    set row [dict remove [stress_row 0 0.2 3.0 0.1 0.8] v(xdut.xhalf.mid)]
    dict set row xdut.xhalf_mid 0.1
    set worst [stress::judge [stress_devices] [list $row]]
    expr {abs([lindex [dict get $worst vds] 0] - 2.9) < 1e-9}
}
case stress_missing_node_fails {
    fails { stress::judge [stress_devices] [list [dict remove [stress_row 0 1.5 1.5 0.3 0.8] v(xdut.xhalf.mid)]] }
}
case stress_garbled_file_fails {
    set path [file join [pwd] build tests stress_garbled.txt]
    file mkdir [file dirname $path]
    write_case $path "time v(in)\n0 1.5\n1e-9 x1.5\n"
    fails { stress::samples $path }
}
case stress_missing_file_fails {
    fails { stress::samples [file join $::here cases no_such_file.txt] }
}
case stress_wrong_port_count_fails {
    set subckts [stress::subckts [list [file join $::here cases stress_cells.spice]]]
    fails { stress::devices $subckts xdut top {vdd 0 in} }
}

# each block's worst comes from its own devices and its own row
proc block_devices {} {
    set subckts [stress::subckts [list [file join $::here cases stress_blocks.spice]]]
    return [stress::devices $subckts xdut chain {vdd 0 in out}]
}
proc block_row {time in mid out} {
    return [dict create time $time v(vdd) 3.6 v(in) $in v(xdut.mid) $mid v(out) $out]
}
case stress_blocks_listed {
    set blocks [stress::judge_blocks [block_devices] [list [block_row 0 0.5 3.2 0.3]]]
    expr {[lsort [dict keys $blocks]] eq {xdut xdut.xfirst xdut.xsecond}}
}
case stress_block_terminals {
    # xfirst.xn: drain mid 3.2, gate in 0.5, source vss
    set blocks [stress::judge_blocks [block_devices] [list [block_row 0 0.5 3.2 0.3]]]
    set found [dict get $blocks xdut.xfirst vds]
    expr {[stress::describe vds $found] eq "vds 3.200 V in xn at 0 ns (d 3.200 g 0.500 s 0.000)"
        && abs([lindex [dict get $blocks xdut.xsecond vgs] 0] - 3.3) < 1e-9
        && [lindex [dict get $blocks xdut.xsecond vgs] 1] eq "xdut.xsecond.xp"
        && abs([lindex [dict get $blocks xdut vds] 0] - 0.3) < 1e-9}
}
case stress_block_worst_either_order {
    # the second stage is worst in the first row, the first stage in the other
    set early [block_row 0 0.5 3.2 0.3]
    set late [block_row 1e-6 0.5 0.2 3.1]
    set forward [stress::judge_blocks [block_devices] [list $early $late]]
    set backward [stress::judge_blocks [block_devices] [list $late $early]]
    set ok 1
    foreach blocks [list $forward $backward] {
        lassign [dict get $blocks xdut.xfirst vds] value device time
        set ok [expr {$ok && abs($value - 3.4) < 1e-9 && $device eq "xdut.xfirst.xp" && $time == 1e-6}]
        lassign [dict get $blocks xdut.xsecond vds] value device time
        set ok [expr {$ok && abs($value - 3.3) < 1e-9 && $device eq "xdut.xsecond.xp" && $time == 0}]
    }
    expr {$ok}
}
case stress_overall_picks_worst_block {
    set first [stress::judge [block_devices] [list [block_row 0 0.5 3.2 0.3]]]
    set second [stress::judge [block_devices] [list [block_row 0 0.5 0.2 3.1]]]
    expr {abs([lindex [dict get $first vds] 0] - 3.3) < 1e-9 && [lindex [dict get $first vds] 1] eq "xdut.xsecond.xp"
        && abs([lindex [dict get $second vds] 0] - 3.4) < 1e-9 && [lindex [dict get $second vds] 1] eq "xdut.xfirst.xp"}
}
case stress_block_of_diodes {
    # a diode's gate and drain are one node, so its VGD stays at zero
    set diode [lsearch -inline -index 0 [block_devices] xdut.xfirst.xp]
    set blocks [stress::judge_blocks [list $diode] [list [block_row 0 0.5 3.2 0.3]]]
    expr {[stress::describe vgd [dict get $blocks xdut.xfirst vgd]] eq "vgd 0.000 V in every device"
        && [stress::describe vds [dict get $blocks xdut.xfirst vds]] eq "vds 0.400 V in xp at 0 ns (d 3.200 g 3.200 s 3.600)"}
}
case stress_block_missing_node_fails {
    fails { stress::judge_blocks [block_devices] [list [dict remove [block_row 0 0.5 3.2 0.3] v(xdut.mid)]] }
}

# the README table must pick the sample nearest each row's bound
source [file join $here .. scripts results_table.tcl]
dict set spec test_max {min "" max 2 unit us stretch false}
dict set spec test_min {min 45 max "" unit deg stretch false}
case results_worst_max_either_order {
    expr {[worst test_max {0.1 0.7 0.3}] == 0.7 && [worst test_max {0.7 0.1 0.3}] == 0.7}
}
case results_worst_min_either_order {
    expr {[worst test_min {80 60 70}] == 60 && [worst test_min {60 80 70}] == 60}
}

# noise shares: a known split of 17 units of power
source [file join $here .. scripts noise_shares.tcl]
proc noise_case {name} {
    set devices [lindex [shares::devices [file join $::here cases noise_shares_$name.txt]] 1]
    return [shares::group $devices [shares::ota_devices [file join $::here cases noise_shares_cells.spice]]]
}
case noise_shares_known_split {
    set groups [noise_case good]
    expr {abs([dict get $groups feedback] - 3e-9) < 1e-15 && abs([dict get $groups input_pair] - 2e-9) < 1e-15
        && abs([dict get $groups loads] - 1e-9) < 1e-15 && abs([dict get $groups boosters] - 1e-9) < 1e-15
        && abs([dict get $groups cmfb] - 1e-9) < 1e-15 && abs([dict get $groups photodiode_bench] - 1e-9) < 1e-15
        && [dict get $groups tail] == 0 && [dict get $groups booster_caps] == 0}
}
case noise_shares_clamp_has_its_group {
    set groups [noise_case clamp]
    expr {abs([dict get $groups input_clamp] - 2e-9) < 1e-15 && abs([dict get $groups feedback] - 3e-9) < 1e-15}
}
case noise_shares_missing_device_fails {
    fails { noise_case short }
}
case noise_shares_garbled_fails {
    fails { noise_case garbled }
}
case noise_shares_unknown_device_fails {
    fails { noise_case unknown }
}
case noise_shares_missing_file_fails {
    fails { shares::devices [file join $::here cases no_such_file.txt] }
}

# range change: output from 0.2 V to 0.05 V at 100 ns with a 5 ns time constant
proc range_change {fall rise} {
    set times {}
    set output {}
    set valid {}
    set supply {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend supply 1.2
        lappend output [expr {$t < 100e-9 ? 0.2 : 0.05 + 0.15 * exp(-($t - 100e-9) / 5e-9)}]
        lappend valid [expr {($t < $fall || $t > $rise) ? 1.2 : 0.0}]
    }
    return [list $times $output $valid $supply]
}
case edges_rise_and_fall {
    lassign [range_change 95.05e-9 200.05e-9] times output valid supply
    set falls [measure::edges $times $valid $supply fall]
    set rises [measure::edges $times $valid $supply rise]
    expr {[llength $falls] == 1 && [llength $rises] == 1 && abs([lindex $falls 0] - 95.1e-9) < 0.06e-9
        && abs([lindex $rises 0] - 200.1e-9) < 0.06e-9}
}
case valid_window_known_margins {
    lassign [range_change 95.05e-9 200.05e-9] times output valid supply
    lassign [measure::valid_window $times $output $valid $supply 100e-9 400e-9 1e-3] settle before after
    expr {[near $settle 34.54e-9 0.2e-9] == 1 && [near $before 5.0e-9 0.2e-9] == 1 && [near $after 65.5e-9 0.3e-9] == 1}
}
case valid_window_early_rise_is_negative {
    lassign [range_change 95.05e-9 120.05e-9] times output valid supply
    lassign [measure::valid_window $times $output $valid $supply 100e-9 400e-9 1e-3] settle before after
    near $after -14.45e-9 0.3e-9
}
case valid_window_late_fall_fails {
    lassign [range_change 110.05e-9 200.05e-9] times output valid supply
    fails { measure::valid_window $times $output $valid $supply 100e-9 400e-9 1e-3 }
}
case valid_window_no_rise_fails {
    lassign [range_change 95.05e-9 500e-9] times output valid supply
    fails { measure::valid_window $times $output $valid $supply 100e-9 400e-9 1e-3 }
}
case edges_bad_direction_fails {
    fails { measure::edges {0 1} {0 1} {1 1} up }
}

finish tests
