#!/usr/bin/env tclsh
# Tests of the layout rule measure

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts layout_rules.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

# run the measure on one file and collect its result lines
proc measure {name} {
    set path [file join $::cases $name]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script $path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} { error "measure did not run: $output" }
        set code [lindex [dict get $options -errorcode] 2]
    }
    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) worst_um = (\S+) violations = (\d+)$} $line -> rule worst count]} {
            dict set results $rule [list $worst $count]
        }
    }
    return [dict create code $code output $output results $results]
}

# check the exit code and every listed rule: {rule worst violations tolerance}
proc expect {run code checks} {
    set problems {}
    if {[dict get $run code] != $code} {
        lappend problems "exit code [dict get $run code], expected $code"
    }
    set results [dict get $run results]
    foreach check $checks {
        lassign $check rule worst count tolerance
        if {![dict exists $results $rule]} {
            lappend problems "no result line for $rule"
            continue
        }
        lassign [dict get $results $rule] got_worst got_count
        if {$worst eq "none"} {
            if {$got_worst ne "none"} { lappend problems "$rule worst $got_worst, expected none" }
        } elseif {![string is double -strict $got_worst] || abs($got_worst - $worst) > $tolerance} {
            lappend problems "$rule worst $got_worst, expected $worst within $tolerance"
        }
        if {$got_count != $count} { lappend problems "$rule violations $got_count, expected $count" }
    }
    if {[llength $problems] > 0} { return [join $problems "; "] }
    return 1
}

# a run that must fail to read and say why
proc refused {run pattern} {
    if {[dict get $run code] == 0} { return "exit code 0 on a file that must be refused" }
    if {![regexp -- $pattern [dict get $run output]]} {
        return "output does not match '$pattern': [dict get $run output]"
    }
    return 1
}

# spaces are exact on the grid, while the LU.b search stops within 5 nm
set exact 0.00005
set search 0.006

# clean layout
case clean {
    expect [measure rules_clean.cif] 0 [list \
        [list lu_b 4.6 0 $search] \
        [list metal1_wide 0.25 0 $exact] \
        [list metal2_wide 0.24 0 $exact] \
        [list metal2_wide10 none 0 0] \
        [list topmetal2_wide none 0 0]]
}

# LU.b
case lub_ridge_fail {
    expect [measure rules_lub_ridge_fail.cif] 1 [list [list lu_b 20.5 1 $search]]
}
case lub_ridge_pass {
    expect [measure rules_lub_ridge_pass.cif] 0 [list [list lu_b 19.9 0 $search]]
}
case lub_corner_fail {
    expect [measure rules_lub_corner_fail.cif] 1 [list [list lu_b 20.140 1 $search]]
}
case lub_corner_pass {
    expect [measure rules_lub_corner_pass.cif] 0 [list [list lu_b 19.860 0 $search]]
}
case lub_no_tie {
    refused [measure rules_no_tie.cif] {lu_b cannot check: layer PSD is absent}
}

# Metal1 wide lines
case metal1_fail {
    expect [measure rules_metal1_fail.cif] 1 [list [list metal1_wide 0.21 1 $exact]]
}
case metal1_pass {
    expect [measure rules_metal1_pass.cif] 0 [list \
        [list metal1_wide 0.22 0 $exact] \
        [list metal1_wide10 none 0 0]]
}

# Metal2 to Metal5 wide lines over a run above 1 um
case metal3_fail {
    expect [measure rules_metal3_fail.cif] 1 [list [list metal3_wide 0.23 1 $exact]]
}
case metal3_pass {
    expect [measure rules_metal3_pass.cif] 0 [list \
        [list metal3_wide 0.24 0 $exact] \
        [list metal4_wide none 0 0]]
}

# width and run above 10 um
case metal5_wide10_fail {
    expect [measure rules_metal5_wide10_fail.cif] 1 [list \
        [list metal5_wide 0.5 0 $exact] \
        [list metal5_wide10 0.55 1 $exact]]
}
case metal5_wide10_pass {
    expect [measure rules_metal5_wide10_pass.cif] 0 [list \
        [list metal5_wide 0.5 0 $exact] \
        [list metal5_wide10 0.6 0 $exact] \
        [list metal1_wide 0.3 0 $exact] \
        [list metal1_wide10 none 0 0]]
}

# TopMetal2
case topmetal2_fail {
    expect [measure rules_topmetal2_fail.cif] 1 [list [list topmetal2_wide 4.9 1 $exact]]
}
case topmetal2_pass {
    expect [measure rules_topmetal2_pass.cif] 0 [list [list topmetal2_wide 5.0 0 $exact]]
}

# choice of the worst gap in either file order
case worst_first {
    expect [measure rules_worst_first.cif] 0 [list [list metal2_wide 0.26 0 $exact]]
}
case worst_second {
    expect [measure rules_worst_second.cif] 0 [list [list metal2_wide 0.26 0 $exact]]
}

# one shape written as boxes, a polygon and a wire
case split_shape {
    expect [measure rules_split.cif] 0 [list [list metal2_wide 0.3 0 $exact]]
}

# a notch beside a wide part counts, as in the kit deck
case notch {
    expect [measure rules_notch.cif] 1 [list [list metal1_wide 0.2 1 $exact]]
}

# two wide lines facing each other, which the kit deck's shielded check misses
case both_wide {
    expect [measure rules_both_wide.cif] 1 [list [list metal2_wide 0.22 1 $exact]]
}

# symbol calls with mirrors, turns and scales
case hierarchy {
    expect [measure rules_hierarchy.cif] 1 [list [list metal2_wide 0.22 2 $exact]]
}

# files that must be refused
case missing_file {
    refused [measure rules_absent.cif] {no such file}
}
case garbled_file {
    refused [measure rules_garbled.cif] {line 6: '80#@' is not an integer}
}
case truncated_file {
    refused [measure rules_truncated.cif] {the file is truncated}
}
case diagonal_polygon {
    refused [measure rules_diagonal.cif] {only rectilinear polygons}
}
case unknown_layer {
    refused [measure rules_unknown_layer.cif] {layer 'CMF' is not in Magic's gdsii output style}
}
case contacts_without_metal1 {
    refused [measure rules_no_metal1.cif] {CONT is drawn but MET1 is absent}
}

finish "layout rule tests"
