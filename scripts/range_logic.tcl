#!/usr/bin/env tclsh
# Range controller benches

namespace eval range_logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {
        range_ctrl_tb       failures  bench_failures
        range_ctrl_reset_tb unknowns  reset_unknowns
    }
}

# read the one "NAME = N" line of a log
proc range_logic::count {text name} {
    set lines [regexp -all -line -inline "^\\s*$name\\s*=(.*)\$" $text]
    set found [expr {[llength $lines] / 2}]
    if {$found != 1} { error "expected one '$name = N' line, found $found" }
    set value [string trim [lindex $lines 1]]
    if {![string is digit -strict $value]} { error "garbled count '$name = $value'" }
    return [scan $value %d]
}

# compile and run one bench in the work folder, and return its count
proc range_logic::run {bench name folder} {
    variable root
    set program [file join $folder $bench.vvp]
    set log [file join $folder $bench.log]
    set sources [list [file join $root rtl range_ctrl.sv] [file join $root benches $bench.sv]]
    foreach source $sources {
        if {![file readable $source]} { error "missing $source" }
    }

    puts "compile $bench"
    flush stdout
    if {[catch {exec iverilog -g2012 -s $bench -o $program {*}$sources 2>@1} message]} {
        error "iverilog failed on $bench: $message"
    }

    puts "run $bench"
    flush stdout
    if {[catch {exec timeout 600 vvp -n $program >& $log} message]} {
        error "vvp failed on $bench: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [count $text $name]
}

proc range_logic::main {} {
    variable benches
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        puts stderr "SIGNOFF_DIR is not set"
        return 1
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $folder

    set status 0
    foreach {bench name figure} $benches {
        if {[catch {run $bench $name $folder} value]} {
            puts stderr "$figure not measured: $value"
            set status 1
            continue
        }
        puts "$figure = $value"
        flush stdout
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [range_logic::main]
}
