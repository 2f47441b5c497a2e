#!/usr/bin/env tclsh
# Gate netlist to SPICE subcircuit

namespace eval verilog_spice {
    variable cells_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
}

proc verilog_spice::slurp {path} {
    if {![file readable $path]} { error "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# read the port order of every .subckt in a SPICE library
proc verilog_spice::subckt_ports {text} {
    set ports [dict create]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            dict set ports $cell [lsearch -all -inline -not -regexp [split [string trim $rest]] {^$|=}]
        }
    }
    if {![dict size $ports]} { error "no .subckt in the cell library" }
    return $ports
}

# read the output pins of every module in a Verilog cell library
proc verilog_spice::cell_outputs {text} {
    set outputs [dict create]
    set cell ""
    foreach statement [split [strip_comments $text] \;] {
        set statement [string trim $statement]
        if {[regexp {\m(?:primitive|module)\s+(\w+)} $statement -> name]} {
            set cell $name
            dict set outputs $cell {}
        } elseif {$cell ne "" && [regexp {^output\s+(.*)$} $statement -> names]} {
            foreach name [split $names ,] { dict lappend outputs $cell [string trim $name] }
        }
    }
    return $outputs
}

# Scan for whichever comment opens first, because a line of the form
# //**** would otherwise open a block comment.
proc verilog_spice::strip_comments {text} {
    set result ""
    set index 0
    while {1} {
        set line [string first // $text $index]
        set block [string first /* $text $index]
        if {$line < 0 && $block < 0} { break }
        if {$block < 0 || ($line >= 0 && $line < $block)} {
            append result [string range $text $index [expr {$line - 1}]]
            set index [string first \n $text $line]
            if {$index < 0} { set index [string length $text] }
        } else {
            append result [string range $text $index [expr {$block - 1}]] " "
            set close [string first */ $text [expr {$block + 2}]]
            if {$close < 0} { error "unterminated block comment" }
            set index [expr {$close + 2}]
        }
    }
    append result [string range $text $index end]
    return $result
}

# drop the escape of an identifier
proc verilog_spice::identifier {token} {
    set token [string trim $token]
    if {[string index $token 0] eq "\\"} { set token [string range $token 1 end] }
    return $token
}

# read one flat module: ports, aliases and cell instances
proc verilog_spice::parse {text} {
    set text [strip_comments $text]
    if {[regexp -all {\mmodule\s} $text] != 1} { error "the netlist must hold exactly one module" }
    if {![regexp {\mmodule\s+(\\\S+|\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule} $text -> name port_list body]} {
        error "no module header in the netlist"
    }
    set ports [lmap port [split $port_list ,] { identifier $port }]
    set aliases {}
    set instances {}
    foreach statement [split $body \;] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} { continue }
        if {[regexp {^(input|output|inout|wire)\s+(.*)$} $statement -> kind names]} {
            if {[string index [string trim $names] 0] eq "\["} { error "bus declarations are not handled: $statement" }
            continue
        }
        if {[regexp {^assign\s+(\\\S+|[^\s=]+)\s*=\s*(\\\S+|[^\s=]+)$} $statement -> left right]} {
            lappend aliases [identifier $left] [identifier $right]
            continue
        }
        if {[regexp {^(\w+)\s+(\\\S+|\w+)\s*\((.*)\)$} $statement -> cell instance connections]} {
            set pins [dict create]
            foreach {all pin net} [regexp -all -inline {\.\s*(\w+)\s*\(\s*(\\\S+|[^\s()]*)\s*\)} $connections] {
                dict set pins $pin [identifier $net]
            }
            lappend instances [list $cell [identifier $instance] $pins]
            continue
        }
        error "unread statement: $statement"
    }
    return [list [identifier $name] $ports $aliases $instances]
}

# find the group of a net in a union of assigned nets
proc verilog_spice::root {parent_name name} {
    upvar 1 $parent_name parent
    if {![dict exists $parent $name]} { dict set parent $name $name }
    while {[dict get $parent $name] ne $name} { set name [dict get $parent $name] }
    return $name
}

# name the rail of a constant net, or nothing
proc verilog_spice::rail {name} {
    if {[regexp {^1'[bh]([01])$} $name -> bit]} { return [lindex {ground supply} $bit] }
    return ""
}

# make a SPICE node name from a Verilog net
proc verilog_spice::node {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

proc verilog_spice::convert {netlist_text spice_text verilog_text supply ground order source} {
    lassign [parse $netlist_text] module ports aliases instances
    set library [subckt_ports $spice_text]
    set outputs [cell_outputs $verilog_text]

    if {[lsort $ports] ne [lsort $order]} {
        error "ports of $module are {$ports}, not {$order}"
    }

    # merge assigned nets into groups, each named by its one port or rail
    set parent [dict create]
    foreach {left right} $aliases {
        set left [root parent $left]
        set right [root parent $right]
        if {$left ne $right} { dict set parent $left $right }
    }
    set labels [dict create]
    foreach name [dict keys $parent] {
        if {$name ni $ports && [rail $name] eq ""} { continue }
        set group [root parent $name]
        if {[dict exists $labels $group] && [dict get $labels $group] ne $name} {
            error "$name and [dict get $labels $group] are joined by assign"
        }
        dict set labels $group $name
    }
    set names [dict create]
    foreach name [dict keys $parent] {
        set group [root parent $name]
        dict set names $name [expr {[dict exists $labels $group] ? [dict get $labels $group] : $group}]
    }
    set supply_node [node $supply]
    set ground_node [node $ground]

    set lines {}
    set used [dict create]
    set dropped 0
    foreach item $instances {
        lassign $item cell instance pins
        if {![dict exists $library $cell]} { error "$cell of $instance is not in the cell library" }
        set order_pins [dict get $library $cell]

        # drop cells with no logic, such as fill and decap
        if {[lsort $order_pins] eq {VDD VSS}} {
            incr dropped
            continue
        }

        set nodes {}
        foreach pin $order_pins {
            if {$pin eq "VDD"} { lappend nodes $supply_node; continue }
            if {$pin eq "VSS"} { lappend nodes $ground_node; continue }
            set net ""
            if {[dict exists $pins $pin]} { set net [dict get $pins $pin] }
            if {$net eq ""} {
                if {![dict exists $outputs $cell] || $pin ni [dict get $outputs $cell]} {
                    error "input $pin of $instance is not connected"
                }
                set net "${instance}_${pin}_open"
            }
            if {[dict exists $names $net]} { set net [dict get $names $net] }
            switch -- [rail $net] {
                ground { set net $ground }
                supply { set net $supply }
            }
            set spice_net [node $net]
            if {[dict exists $used $spice_net] && [dict get $used $spice_net] ne $net} {
                error "nets $net and [dict get $used $spice_net] meet in node $spice_net"
            }
            dict set used $spice_net $net
            lappend nodes $spice_net
        }
        foreach pin [dict keys $pins] {
            if {$pin ni $order_pins} { error "$instance connects $pin, which $cell does not have" }
        }
        lappend lines "x[node $instance] [join $nodes] $cell"
    }
    if {![llength $lines]} { error "no cell instances in $module" }

    set text "* $module, generated by scripts/verilog_spice.tcl from $source\n"
    append text "* Generated file: instances the cells of sg13g2_stdcell.spice, $dropped cells without logic dropped\n\n"
    append text ".subckt $module $supply_node $ground_node [join [lmap port $order { node $port }]]\n"
    append text [join $lines \n]
    append text "\n.ends $module\n"
    return $text
}

proc verilog_spice::main {arguments} {
    variable cells_dir
    if {[llength $arguments] < 5} {
        puts stderr "usage: verilog_spice.tcl NETLIST.v OUTPUT.spice SUPPLY GROUND PORT..."
        return 1
    }
    set order [lassign $arguments netlist output supply ground]
    if {[catch {
        set text [convert [slurp $netlist] \
            [slurp [file join $cells_dir spice sg13g2_stdcell.spice]] \
            [slurp [file join $cells_dir verilog sg13g2_stdcell.v]] \
            $supply $ground $order [file tail $netlist]]
        file mkdir [file dirname $output]
        set handle [open $output.tmp w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $output.tmp $output
    } message]} {
        puts stderr "verilog_spice: $message"
        return 1
    }
    puts "wrote $output"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [verilog_spice::main $::argv]
}
