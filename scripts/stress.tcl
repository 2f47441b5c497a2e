#!/usr/bin/env tclsh
# Terminal voltages of every MOS device over a transient

# stress.tcl report  reads the gate_stress deck's data in SIGNOFF_DIR and prints
#                    the largest VGS, VGD and VDS

namespace eval stress {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # netlists that hold the tia's hierarchy, leaf cells first
    variable sources {
        build/xschem/ota_core.spice build/xschem/boost_n.spice build/xschem/boost_p.spice
        build/xschem/cmfb.spice build/xschem/bias.spice
        build/xschem/range_switch.spice build/xschem/level_shifter.spice
        build/xschem/input_clamp.spice
        spice/ota_amp.spice spice/tia_amp.spice benches/frontend.spice
    }

    # the deck's one instance of the front end
    variable top {xfe frontend {vdd 0 pdp pdn outp outn vcmpin ibias vddl range}}
}

# read every .subckt of the files as a dict: name -> {ports body-lines}
proc stress::subckts {paths} {
    set found {}
    foreach path $paths {
        if {![file readable $path]} { error "stress: no netlist $path" }
        set handle [open $path]
        set name ""
        foreach line [split [read $handle] \n] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} { continue }
            switch -- [lindex $words 0] {
                .subckt {
                    set name [lindex $words 1]
                    set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                    dict set found $name [list $ports {}]
                }
                .ends { set name "" }
                default {
                    if {$name eq ""} { continue }
                    lassign [dict get $found $name] ports body
                    dict set found $name [list $ports [linsert $body end $words]]
                }
            }
        }
        close $handle
    }
    if {[dict size $found] == 0} { error "stress: no subcircuits in $paths" }
    return $found
}

# every MOS device below an instance as {path model drain gate source bulk}
proc stress::devices {subckts path cell nodes} {
    if {![dict exists $subckts $cell]} { error "stress: no subcircuit $cell" }
    lassign [dict get $subckts $cell] ports body
    if {[llength $ports] != [llength $nodes]} { error "stress: $path has [llength $nodes] nodes, $cell [llength $ports] ports" }
    set map {}
    foreach port $ports node $nodes { dict set map $port $node }
    set found {}
    foreach words $body {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} { continue }
        set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set model [lindex $plain end]
        set connected {}
        foreach net [lrange $plain 0 end-1] {
            lappend connected [expr {[dict exists $map $net] ? [dict get $map $net] : "$path.$net"}]
        }
        if {$model in {sg13_hv_nmos sg13_hv_pmos}} {
            if {[llength $connected] != 4} { error "stress: $path.$name has [llength $connected] terminals" }
            lappend found [list $path.$name $model {*}$connected]
        } elseif {[dict exists $subckts $model]} {
            lappend found {*}[stress::devices $subckts $path.$name $model $connected]
        }
    }
    return $found
}

proc stress::inventory {} {
    variable root
    variable sources
    variable top
    set subckts [stress::subckts [lmap source $sources { file join $root $source }]]
    lassign $top name cell nodes
    return [stress::devices $subckts $name $cell $nodes]
}

# every row of a wrdata file with vector names, as a list of dicts
proc stress::samples {path} {
    if {![file readable $path]} { error "stress: no data file $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[llength $lines] < 3} { error "stress: $path holds fewer than two rows" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} { error "stress: $path has a row of [llength $values] values, not [llength $names]" }
        set row {}
        foreach name $names value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { error "stress: $name reads '$value'" }
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

# An extracted cell is flat, so its inner nets carry the instance path with
# underscores (xcore/tail becomes xcore_tail). Try the schematic name first,
# then join the path from the bottom up.
proc stress::voltage {row node} {
    if {$node eq "0"} { return 0.0 }
    set parts [split $node .]
    for {set keep [llength $parts]} {$keep >= 1} {incr keep -1} {
        set path [lrange $parts 0 [expr {$keep - 2}]]
        set name [join [linsert $path end [join [lrange $parts [expr {$keep - 1}] end] _]] .]
        foreach key [list $name "v($name)"] {
            if {[dict exists $row $key]} { return [dict get $row $key] }
        }
    }
    error "stress: $node was not saved"
}

# largest |VGS|, |VGD| and |VDS| of each block (the instance that holds the
# devices), each as {value device time {drain gate source}}
proc stress::judge_blocks {devices rows} {
    set blocks {}
    foreach device $devices {
        set block [join [lrange [split [lindex $device 0] .] 0 end-1] .]
        dict set blocks $block {vgs {0.0 "" 0 {}} vgd {0.0 "" 0 {}} vds {0.0 "" 0 {}}}
    }
    foreach row $rows {
        set time [dict get $row time]
        foreach device $devices {
            lassign $device name model drain gate source bulk
            set block [join [lrange [split $name .] 0 end-1] .]
            set d [stress::voltage $row $drain]
            set g [stress::voltage $row $gate]
            set s [stress::voltage $row $source]
            foreach {key value} [list vgs [expr {abs($g - $s)}] vgd [expr {abs($g - $d)}] vds [expr {abs($d - $s)}]] {
                if {$value > [lindex [dict get $blocks $block $key] 0]} {
                    dict set blocks $block $key [list $value $name $time [list $d $g $s]]
                }
            }
        }
    }
    return $blocks
}

# the largest of every block's worst
proc stress::overall {blocks} {
    set worst [dict create vgs {0.0 "" 0 {}} vgd {0.0 "" 0 {}} vds {0.0 "" 0 {}}]
    dict for {block found} $blocks {
        foreach key {vgs vgd vds} {
            if {[lindex [dict get $found $key] 0] > [lindex [dict get $worst $key] 0]} {
                dict set worst $key [dict get $found $key]
            }
        }
    }
    return $worst
}

# largest |VGS|, |VGD| and |VDS| over every device and row
proc stress::judge {devices rows} {
    return [stress::overall [stress::judge_blocks $devices $rows]]
}

# one line of a block's listing
proc stress::describe {key worst} {
    lassign $worst value device time terminals
    if {$device eq ""} { return [format "%s 0.000 V in every device" $key] }
    lassign $terminals drain gate source
    return [format "%s %.3f V in %s at %.0f ns (d %.3f g %.3f s %.3f)" $key $value [lindex [split $device .] end] \
        [expr {$time * 1e9}] $drain $gate $source]
}

if {[info script] ne $::argv0} { return }

switch -- [lindex $argv 0] {
    report {
        if {![info exists env(SIGNOFF_DIR)]} { error "stress: SIGNOFF_DIR is not set" }
        set blocks [stress::judge_blocks [stress::inventory] [stress::samples [file join $env(SIGNOFF_DIR) gate_stress.txt]]]

        # list each block's worst, then the worst of all
        foreach block [lsort [dict keys $blocks]] {
            puts "block $block"
            foreach key {vgs vgd vds} {
                puts "    [stress::describe $key [dict get $blocks $block $key]]"
            }
        }
        set worst [stress::overall $blocks]
        foreach key {vgs vgd vds} {
            lassign [dict get $worst $key] value device time
            puts [format "largest %s %.3f V in %s at %.0f ns" $key $value $device [expr {$time * 1e9}]]
        }
        foreach key {vgs vgd vds} {
            puts [format "max_%s_v = %.4g" $key [lindex [dict get $worst $key] 0]]
        }
    }
    default {
        puts stderr "usage: stress.tcl report"
        exit 2
    }
}
