# Waveform measurements for the inctia benches

namespace eval measure {}

# read whitespace columns written by ngspice wrdata; every row must be numeric
proc measure::table {path columns} {
    if {![file readable $path]} { error "measure: no data file $path" }
    set handle [open $path]
    set rows {}
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        if {[llength $words] != $columns} {
            close $handle
            error "measure: $path line $number has [llength $words] columns, not $columns"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                close $handle
                error "measure: $path line $number: '$word' is no number"
            }
        }
        lappend rows $words
    }
    close $handle
    if {[llength $rows] < 2} { error "measure: $path holds fewer than two rows" }
    return $rows
}

# pick two columns of a table as x and y lists
proc measure::columns {rows xcolumn ycolumn} {
    set xs {}
    set ys {}
    foreach row $rows {
        lappend xs [lindex $row $xcolumn]
        lappend ys [lindex $row $ycolumn]
    }
    return [list $xs $ys]
}

# linear interpolation of y at x0; x must rise
proc measure::at {xs ys x0} {
    set count [llength $xs]
    if {$x0 < [lindex $xs 0] || $x0 > [lindex $xs end]} {
        error "measure: $x0 lies outside the data, [lindex $xs 0] to [lindex $xs end]"
    }

    # find the first point at or above x0 by bisection
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] >= $x0} { set high $middle } else { set low $middle }
    }
    if {[lindex $xs $low] >= $x0} { return [lindex $ys $low] }
    set x [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x} { return $y1 }
    return [expr {$y + ($y1 - $y) * ($x0 - $x) / ($x1 - $x)}]
}

# first frequency above fref where the magnitude falls 3 dB below its value at fref
proc measure::f3db {freqs mags fref} {
    set reference [measure::at $freqs $mags $fref]
    if {$reference <= 0} { error "measure: no transfer at $fref Hz" }
    set limit [expr {$reference / sqrt(2.0)}]
    set count [llength $freqs]
    for {set i 1} {$i < $count} {incr i} {
        set f [lindex $freqs $i]
        if {$f <= $fref} { continue }
        set m [lindex $mags $i]
        if {$m < $limit} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set m0 [lindex $mags [expr {$i - 1}]]
            set share [expr {($m0 - $limit) / ($m0 - $m)}]
            return [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
        }
    }
    error "measure: the magnitude never falls 3 dB below its value at $fref Hz"
}

# first frequency where a loop gain in dB falls through 0 dB
proc measure::crossover {freqs gains_db} {
    if {[lindex $gains_db 0] <= 0} { error "measure: the loop gain is below 0 dB at the first frequency" }
    set count [llength $freqs]
    for {set i 1} {$i < $count} {incr i} {
        set g [lindex $gains_db $i]
        if {$g <= 0} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set g0 [lindex $gains_db [expr {$i - 1}]]
            set f [lindex $freqs $i]
            set share [expr {$g0 / ($g0 - $g)}]
            return [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
        }
    }
    error "measure: the loop gain never falls through 0 dB"
}

# phase margin of a return ratio whose phase starts near 0 degrees
proc measure::phase_margin {freqs gains_db phases_deg} {
    set fc [measure::crossover $freqs $gains_db]
    if {abs([lindex $phases_deg 0]) > 45} { error "measure: the loop phase starts at [lindex $phases_deg 0] degrees, not near 0" }
    return [expr {180.0 + [measure::at $freqs $phases_deg $fc]}]
}

# start level, final level and step size of a step that begins at tstep; the
# final level is the mean of the last 5 % of the window, so a drifting tail fails
proc measure::levels {times values tstep} {
    set initial [measure::at $times $values $tstep]
    set stop [lindex $times end]
    set final [measure::mean $times $values [expr {$stop - 0.05 * ($stop - $tstep)}] $stop]
    set change [expr {$final - $initial}]
    if {$change == 0} { error "measure: the output does not move" }
    return [list $initial $final $change]
}

# overshoot past the final level, in percent of the step; zero when none
proc measure::overshoot {times values tstep} {
    lassign [measure::levels $times $values $tstep] initial final change
    set worst 0.0
    foreach t $times v $values {
        if {$t < $tstep} { continue }
        set beyond [expr {($v - $final) / $change}]
        if {$beyond > $worst} { set worst $beyond }
    }
    return [expr {100.0 * $worst}]
}

# time from tstep to the last exit from a band of share times the step around the final level
proc measure::settle {times values tstep share} {
    lassign [measure::levels $times $values $tstep] initial final change
    set band [expr {abs($change) * $share}]
    set outside -1
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $times $i] < $tstep} { continue }
        if {abs([lindex $values $i] - $final) > $band} { set outside $i }
    }
    if {$outside < 0} { return 0.0 }
    if {$outside == $count - 1} { error "measure: the output is outside the band at the end" }
    set t0 [lindex $times $outside]
    set t1 [lindex $times [expr {$outside + 1}]]
    set e0 [expr {abs([lindex $values $outside] - $final)}]
    set e1 [expr {abs([lindex $values [expr {$outside + 1}]] - $final)}]
    return [expr {$t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1) - $tstep}]
}

# time after tstart until the signal stays within band of target
proc measure::stays_within {times values tstart target band} {
    set last $tstart
    foreach t $times v $values {
        if {$t < $tstart} { continue }
        if {abs($v - $target) > $band} { set last $t }
    }
    if {$last == [lindex $times end]} { error "measure: the signal is still outside the band at the end" }
    return [expr {$last - $tstart}]
}

# lowest value of a trace from t0 to t1, the ends interpolated
proc measure::lowest {times values t0 t1} {
    if {$t1 <= $t0} { error "measure: empty interval" }
    set low [expr {min([measure::at $times $values $t0], [measure::at $times $values $t1])}]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1 && $v < $low} { set low $v }
    }
    return $low
}

# first time a trace reaches level, interpolated; it must start below the level
proc measure::reaches {times values level} {
    if {[lindex $values 0] >= $level} { error "measure: the trace starts at [lindex $values 0], not below $level" }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set v [lindex $values $i]
        if {$v >= $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            set v0 [lindex $values [expr {$i - 1}]]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v - $v0)}]
        }
    }
    error "measure: the trace never reaches $level"
}

# start-up from the later of supply and bias arrival to the time after which
# the common mode stays within band of target; returns that start and the time
proc measure::startup {times supply bias cm supply_level bias_level target band} {
    set supply_up [measure::reaches $times $supply $supply_level]
    set bias_up [measure::reaches $times $bias $bias_level]
    set start [expr {max($supply_up, $bias_up)}]
    return [list $start [measure::stays_within $times $cm $start $target $band]]
}

# value at x inside the segment from point i-1 to point i
proc measure::inside {xs ys i x} {
    set xa [lindex $xs [expr {$i - 1}]]
    set xb [lindex $xs $i]
    set ya [lindex $ys [expr {$i - 1}]]
    set yb [lindex $ys $i]
    if {$xb == $xa} { return $yb }
    return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
}

# mean of y over x from x0 to x1
proc measure::mean {xs ys x0 x1} {
    if {$x1 <= $x0} { error "measure: empty interval" }
    if {$x0 < [lindex $xs 0] || $x1 > [lindex $xs end]} { error "measure: the data do not cover $x0 to $x1" }
    set area 0.0
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set a [expr {max([lindex $xs [expr {$i - 1}]], $x0)}]
        set b [expr {min([lindex $xs $i], $x1)}]
        if {$b <= $a} { continue }
        set area [expr {$area + ($b - $a) * ([measure::inside $xs $ys $i $a] + [measure::inside $xs $ys $i $b]) / 2.0}]
    }
    return [expr {$area / ($x1 - $x0)}]
}

# rms over a band of a density given per root hertz, exact for a density linear between points
proc measure::integrate_rms {freqs density f0 f1} {
    if {$f0 < [lindex $freqs 0] || $f1 > [lindex $freqs end]} {
        error "measure: the spectrum does not cover $f0 to $f1 Hz"
    }
    set power 0.0
    set count [llength $freqs]
    for {set i 1} {$i < $count} {incr i} {
        set a [expr {max([lindex $freqs [expr {$i - 1}]], $f0)}]
        set b [expr {min([lindex $freqs $i], $f1)}]
        if {$b <= $a} { continue }
        set da [measure::inside $freqs $density $i $a]
        set db [measure::inside $freqs $density $i $b]
        set power [expr {$power + ($b - $a) * ($da * $da + $da * $db + $db * $db) / 3.0}]
    }
    return [expr {sqrt($power)}]
}

# levels of a bit train sampled at each bit's end: swing over input swing, and worst error
proc measure::bit_levels {times values bits start period}  {
    set highs {}
    set lows {}
    set samples {}
    set index 0
    foreach bit $bits {
        incr index
        set t [expr {$start + $index * $period - 0.02 * $period}]
        set v [measure::at $times $values $t]
        lappend samples [list $bit $v]
        if {$bit} { lappend highs $v } else { lappend lows $v }
    }
    if {[llength $highs] == 0 || [llength $lows] == 0} { error "measure: the pattern needs both bit values" }
    set high [expr {[tcl::mathop::+ {*}$highs] / [llength $highs]}]
    set low [expr {[tcl::mathop::+ {*}$lows] / [llength $lows]}]
    set swing [expr {$high - $low}]
    set worst 0.0
    foreach sample $samples {
        lassign $sample bit v
        set error [expr {abs($v - ($bit ? $high : $low)) / abs($swing)}]
        if {$error > $worst} { set worst $error }
    }
    return [list $swing [expr {100.0 * $worst}]]
}

# times where a logic trace crosses half of its supply trace, rising or falling
proc measure::edges {times values supply direction} {
    if {$direction ni {rise fall}} { error "measure: edge direction '$direction' is neither rise nor fall" }
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set a [expr {[lindex $values [expr {$i - 1}]] - [lindex $supply [expr {$i - 1}]] / 2.0}]
        set b [expr {[lindex $values $i] - [lindex $supply $i] / 2.0}]
        if {($direction eq "rise" && $a < 0 && $b >= 0) || ($direction eq "fall" && $a > 0 && $b <= 0)} {
            set ta [lindex $times [expr {$i - 1}]]
            set tb [lindex $times $i]
            lappend found [expr {$ta + ($tb - $ta) * $a / ($a - $b)}]
        }
    }
    return $found
}

# the points of a trace that cover t0 to t1, with one more point at each end
proc measure::slice {times values t0 t1} {
    set count [llength $times]
    set first 0
    while {$first < $count - 1 && [lindex $times [expr {$first + 1}]] <= $t0} { incr first }
    set last [expr {$count - 1}]
    while {$last > 0 && [lindex $times [expr {$last - 1}]] >= $t1} { incr last -1 }
    if {$last - $first < 1} { error "measure: no data from $t0 to $t1" }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# data_valid around one range change at tedge, with the next change at tend:
# settling time of the output, how long before the output left its old level
# data_valid fell, and how long after the output settled it rose again
proc measure::valid_window {times output valid supply tedge tend share} {
    lassign [measure::slice $times $output $tedge $tend] xs ys
    lassign [measure::levels $xs $ys $tedge] initial final change
    set band [expr {abs($change) * $share}]
    set settled [expr {$tedge + [measure::settle $xs $ys $tedge $share]}]

    # first departure from the old level
    set leave ""
    foreach t $xs v $ys {
        if {abs($v - $initial) > $band} { set leave $t; break }
    }
    if {$leave eq ""} { error "measure: the output never leaves its level after $tedge" }

    # data_valid must be low from before the departure until after the settling
    set falls [measure::edges $times $valid $supply fall]
    set rises [measure::edges $times $valid $supply rise]
    set fall ""
    foreach t $falls { if {$t <= $leave} { set fall $t } }
    if {$fall eq ""} { error "measure: data_valid did not fall before the output moved at $leave" }
    foreach t $rises {
        if {$t > $fall && $t < $leave} { error "measure: data_valid rose again at $t before the output moved" }
    }
    set rise ""
    foreach t $rises { if {$t > $leave && $t < $tend} { set rise $t; break } }
    if {$rise eq ""} { error "measure: data_valid did not rise between the change at $tedge and $tend" }
    return [list [expr {$settled - $tedge}] [expr {$leave - $fall}] [expr {$rise - $settled}]]
}

# read a number in SPICE notation, with an optional scale suffix
proc measure::spice_number {word} {
    set powers {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(e[-+]?[0-9]+)?(t|g|meg|k|m|u|n|p|f)?$} $word -> mantissa exponent suffix]} {
        error "measure: '$word' is no SPICE number"
    }

    # shift the decimal exponent, so that 100n reads exactly as 100e-9 does
    set power [expr {$exponent eq "" ? 0 : [string range $exponent 1 end]}]
    if {$suffix ne ""} { set power [expr {$power + [dict get $powers [string tolower $suffix]]}] }
    return [expr {double("${mantissa}e$power")}]
}

# read the .param lines of a stimulus file as a dict; each name once, each value a plain number
proc measure::stimulus {path} {
    if {![file readable $path]} { error "measure: no stimulus file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set params [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} { continue }
        set assignments [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest]
        if {![llength $assignments] || [string trim [regsub -all {(\w+)\s*=\s*(\S+)} $rest ""]] ne ""} {
            error "measure: cannot read '$line' in $path"
        }
        foreach {all name value} $assignments {
            set name [string tolower $name]
            if {[dict exists $params $name]} { error "measure: $name is given twice in $path" }
            dict set params $name [measure::spice_number $value]
        }
    }
    if {![dict size $params]} { error "measure: $path holds no .param line" }
    return $params
}
