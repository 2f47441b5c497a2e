#!/usr/bin/env tclsh
# Wall time of each bench in the last signoff run, from its run folders

set root [file normalize [file join [file dirname [info script]] ..]]
set name [expr {[llength $argv] ? [lindex $argv 0] : "inctia"}]
set spec [file join $root build signoff $name spec]
if {![file isdirectory $spec]} { puts "bench_times: no runs in $spec"; exit 1 }

set total 0
foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
    set seconds 0
    set runs 0
    foreach deck [glob -nocomplain -directory $bench */run.sp */*/run.sp] {
        set folder [file dirname $deck]
        set finish [file mtime $deck]
        foreach log {run.log post.log} {
            set path [file join $folder $log]
            if {[file exists $path]} { set finish [expr {max($finish, [file mtime $path])}] }
        }
        incr seconds [expr {$finish - [file mtime $deck]}]
        incr runs
    }
    puts [format "%-16s %3d runs %5d s" [file tail $bench] $runs $seconds]
    incr total $seconds
}
puts [format "%-16s %14d s of simulation, summed over runs" all $total]
