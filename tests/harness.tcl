# Test harness shared by the test scripts

set passed 0
set failed 0
set missed 0
set failures {}

# cases that fail today and stay listed, one name a line
set misses {}
set handle [open [file join [file dirname [file normalize [info script]]] misses.txt]]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} { lappend misses [lindex $line 0] }
}
close $handle

# run one case: the body returns 1 when the case holds
proc case {name body} {
    set ok [catch {uplevel 1 $body} result]
    set held [expr {$ok == 0 && $result eq "1"}]
    if {$held} {
        incr ::passed
        puts "pass  $name"
    } elseif {$name in $::misses} {
        incr ::missed
        puts "miss  $name (listed): $result"
    } else {
        incr ::failed
        lappend ::failures $name
        puts "FAIL  $name: $result"
    }
    flush stdout
}

# a case holds when the script raises an error
proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# write a test input of the case's own
proc write_case {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# frequencies from start to stop, evenly spaced on a log scale
proc log_grid {start stop per_decade} {
    set points {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$start * pow(10, double($i) / $per_decade)}]
    }
    return $points
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return 1 }
    return "got $value, expected $expected within $tolerance"
}

# print the summary and exit non-zero on a failed case
proc finish {title} {
    puts ""
    puts "$title: $::passed passed, $::failed failed, $::missed listed misses"
    if {[llength $::failures]} { puts "failed: [join $::failures {, }]" }
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
