#!/usr/bin/env tclsh
# Results table of the README, from the last signoff run

# results_table.tcl write   puts the table of build/signoff/inctia/spec/values.csv into README.md
# results_table.tcl check   fails when a README figure is off the last run by more than 1 % of its limit

set root [file normalize [file join [file dirname [info script]] ..]]
set values_csv [file join $root build signoff inctia spec values.csv]
set readme [file join $root README.md]
set begin "<!-- results: written by scripts/results_table.tcl from the last signoff run -->"
set end "<!-- end of results -->"

proc slurp {path} {
    if {![file readable $path]} { error "results_table: cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# limits of every [[spec]] row, in file order
proc limits {} {
    set rows {}
    foreach file {inctia.limits.toml inctia.toml} {
        set current ""
        foreach line [split [slurp [file join $::root signoff $file]] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                set current [expr {$line eq {[[spec]]} ? "row" : ""}]
                continue
            }
            if {$current eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} { continue }
            set value [string trim $value {"}]
            if {$key eq "name"} {
                set name $value
                lappend rows $name
                dict set ::spec $name {min "" max "" unit "" stretch false}
            } elseif {$key in {min max unit stretch}} {
                dict set ::spec $name $key $value
            }
        }
    }
    return $rows
}

# figures of the last run as {row {where value ...}}
proc figures {} {
    set lines [split [string trim [slurp $::values_csv]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "results_table: values.csv has an unknown header" }
    set found {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]+),([^,]*),(\w+)$} $line -> row where value unit netlist]} {
            error "results_table: cannot read the line: $line"
        }
        if {![string is double -strict $value]} { error "results_table: $row at $where reads $value" }
        dict set found $row [string trim $where {"}] $value
        dict set ::netlist $row $netlist
    }
    return $found
}

proc limit_text {row} {
    set min [dict get $::spec $row min]
    set max [dict get $::spec $row max]
    if {$min ne "" && $max ne ""} { return "$min to $max" }
    if {$min ne ""} { return ">= $min" }
    return "<= $max"
}

# the value of a list that lies nearest the row's bound
proc worst {row values} {
    set sorted [lsort -real $values]
    return [expr {[dict get $::spec $row max] ne "" ? [lindex $sorted end] : [lindex $sorted 0]}]
}

proc table {} {
    set rows [limits]
    set found [figures]
    set out {}
    lappend out "| row | limit | unit | tt | slow_cold | fast_hot | other |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach row $rows {
        if {![dict exists $found $row]} {
            lappend out "| $row | [limit_text $row] | [dict get $::spec $row unit] | not built | | | |"
            continue
        }
        set cells {}
        set other {}
        set places [dict get $found $row]
        foreach corner {tt slow_cold fast_hot} {
            lappend cells [expr {[dict exists $places $corner] ? [format %.4g [dict get $places $corner]] : ""}]
        }
        set samples {}
        dict for {where value} $places {
            if {[regexp {^(\w+) sample \d+$} $where -> corner]} {
                dict lappend samples $corner $value
            } elseif {$where ni {tt slow_cold fast_hot}} {
                lappend other "[format %.4g $value] ($where)"
            }
        }
        dict for {corner values} $samples {
            lappend other "[format %.4g [worst $row $values]] (worst of [llength $values] samples at $corner)"
        }
        set name $row
        if {[dict get $::spec $row stretch] eq "true"} { append name " (stretch)" }
        lappend out "| $name | [limit_text $row] | [dict get $::spec $row unit] | [join $cells { | }] | [join $other {, }] |"
    }
    return [join $out \n]
}

if {[info script] ne $::argv0} { return }

set text [slurp $readme]
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} { error "results_table: README.md has no results markers" }

switch -- [lindex $argv 0] {
    write {
        set new "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[table]\n[string range $text $last end]"
        set handle [open $readme w]
        puts -nonewline $handle $new
        close $handle
        puts "results_table: README.md written"
    }
    check {
        set written [string range $text [expr {$first + [string length $begin]}] [expr {$last - 1}]]
        set fresh [table]
        set bad 0
        foreach old [split [string trim $written] \n] new [split $fresh \n] {
            set a [regexp -all -inline {\|[^|]*} $old]
            set b [regexp -all -inline {\|[^|]*} $new]
            set row [string trim [string range [lindex $b 0] 1 end]]
            set span 1.0
            if {[regexp {^(\w+)} $row -> name] && [dict exists $::spec $name]} {
                set bound [expr {[dict get $::spec $name max] ne "" ? [dict get $::spec $name max] : [dict get $::spec $name min]}]
                if {[string is double -strict $bound] && $bound != 0} { set span [expr {abs($bound)}] }
            }
            foreach x $a y $b {
                set number {[-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?}
                if {[regsub -all $number $x # ] ne [regsub -all $number $y #]} {
                    puts "README row $row differs: '[string trim $x |]' against '[string trim $y |]'"
                    set bad 1
                    continue
                }
                foreach u [regexp -all -inline $number $x] v [regexp -all -inline $number $y] {
                    if {abs($u - $v) > 0.01 * $span} { puts "README figure of $row: $u, last run $v"; set bad 1 }
                }
            }
        }
        if {$bad} { puts "results_table: README.md does not match the last run (make results)"; exit 1 }
        puts "results_table: README.md matches the last run"
    }
    default {
        puts stderr "usage: results_table.tcl write|check"
        exit 2
    }
}
