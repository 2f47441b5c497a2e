#!/usr/bin/env tclsh
# Datasheet plots from the last signoff run, drawn by gnuplot

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build signoff inctia spec]
set out [file join $root doc plots]
file mkdir $out

proc data {bench corner file} {
    set path [file join $::runs $bench $corner $file]
    if {![file readable $path]} { error "plots: no data $path (run make signoff first)" }
    return $path
}

proc draw {name script} {
    set handle [open "| gnuplot" w]
    puts $handle "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $handle "set output '[file join $::out $name.png]'"
    puts $handle "set grid"
    puts $handle "set termoption noenhanced"
    puts $handle $script
    close $handle
    puts "plots: doc/plots/$name.png"
}

set corners {tt slow_cold fast_hot}
set styles {tt "lc rgb '#1f4e9c'" slow_cold "lc rgb '#2a8a3a'" fast_hot "lc rgb '#c0392b'"}

# transimpedance against frequency
set parts {}
foreach corner $corners {
    lappend parts "'[data tia_ac $corner tia_ac.txt]' using 1:(\$2/1e3) with lines lw 2 [dict get $styles $corner] title '$corner'"
}
draw transimpedance "set logscale x
set format x '%.0s%cHz'
set xlabel 'frequency'
set ylabel 'transimpedance (kOhm)'
set yrange \[0:*\]
plot [join $parts {, }]"

# input-referred noise density
set parts {}
foreach corner $corners {
    lappend parts "'[data tia_noise $corner tia_noise.txt]' using 1:(\$2*1e12) with lines lw 2 [dict get $styles $corner] title '$corner'"
}
draw noise "set logscale xy
set xrange \[1e3:1e9\]
set format x '%.0s%cHz'
set xlabel 'frequency'
set ylabel 'input current noise (pA/rtHz)'
plot [join $parts {, }]"

# step response
set parts {}
foreach corner $corners {
    lappend parts "'[data tia_step $corner tia_step.txt]' using ((\$1-100e-9)*1e9):(\$2*1e3) with lines lw 2 [dict get $styles $corner] title '$corner'"
}
draw step "set xrange \[-10:150\]
set xlabel 'time after the 10 uA step (ns)'
set ylabel 'differential output (mV)'
set key bottom right
plot [join $parts {, }]"

# pulse train
draw pulse "set xrange \[0.2:3.4\]
set xlabel 'time (us)'
set ylabel 'differential output (mV)'
plot '[data tia_pulse tt tia_pulse.txt]' using (\$1*1e6):(\$2*1e3) with lines lw 1.5 [dict get $styles tt] title 'tt, 10 uA pp, 50 ns bits'"

# overload pulse and the step after it
set parts {}
foreach corner $corners {
    lappend parts "'[data tia_overload $corner tia_overload.txt]' using (\$1*1e9):(\$4*1e3-1500) with lines lw 2 [dict get $styles $corner] title '$corner'"
}
draw overload "set xrange \[0:1000\]
set xlabel 'time (ns); 100 uA from 100 to 300 ns, 10 uA step at 360 ns'
set ylabel 'output common mode - 1.5 V (mV)'
set key bottom right
plot [join $parts {, }]"

# summing nodes and output through the second range's overload at tt
set run [data tia_overload_range2 tt tia_overload.txt]
draw overload_range2 "set xrange \[0:600\]
set xlabel 'time (ns); tt, second range, 400 uA from 100 to 300 ns, 40 uA step at 360 ns'
set ylabel 'voltage (V)'
set key top right
plot '$run' using (\$1*1e9):6 with lines lw 2 lc rgb '#1f4e9c' title 'inp', '$run' using (\$1*1e9):8 with lines lw 2 lc rgb '#2a8a3a' title 'inn', '$run' using (\$1*1e9):2 with lines lw 2 lc rgb '#c0392b' title 'outp - outn'"
