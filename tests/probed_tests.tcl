#!/usr/bin/env tclsh
# Tests that the probed copy of tia_amp matches the product

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here harness.tcl]

set scratch [file join $root build tests probed]
file mkdir $scratch

namespace eval probed {}

# read every .subckt of the files as a dict: name -> {ports elements}, each
# element a list of lower-case words with "key=value" kept as one word
proc probed::read_netlists {paths} {
    set found {}
    foreach path $paths {
        if {![file readable $path]} { error "probed: no netlist $path" }
        set handle [open $path]
        set text [read $handle]
        close $handle

        # join continuation lines and drop comments
        set lines {}
        foreach line [split [string tolower $text] \n] {
            regsub {;.*$} $line "" line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} { continue }
            if {[string index $line 0] eq "+"} {
                if {[llength $lines] == 0} { error "probed: $path begins with a continuation line" }
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }

        set name ""
        foreach line $lines {
            regsub -all {\s*=\s*} $line = line
            set words [regexp -all -inline {[^\s\{]*\{[^\}]*\}\S*|\S+} $line]
            switch -- [lindex $words 0] {
                .subckt {
                    if {$name ne ""} { error "probed: $path nests [lindex $words 1] inside $name" }
                    set name [lindex $words 1]
                    if {$name eq ""} { error "probed: $path has a .subckt with no name" }
                    if {[dict exists $found $name]} { error "probed: $name is defined twice" }
                    dict set found $name [list [lsearch -all -inline -not [lrange $words 2 end] *=*] {}]
                }
                .ends {
                    if {$name eq ""} { error "probed: $path has an .ends outside a subcircuit" }
                    set name ""
                }
                default {
                    if {$name eq "" || [string index [lindex $words 0] 0] eq "."} { continue }
                    lassign [dict get $found $name] ports body
                    dict set found $name [list $ports [linsert $body end $words]]
                }
            }
        }
        if {$name ne ""} { error "probed: $path ends inside $name" }
    }
    return $found
}

# split an element into {name nets model params}; the model of a device is
# its value words, and a copy's _probed subcircuit counts as its original
proc probed::element {words} {
    set name [lindex $words 0]
    set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
    set params [lsort [lsearch -all -inline [lrange $words 1 end] *=*]]
    switch -- [string index $name 0] {
        x {
            if {[llength $plain] < 2} { error "probed: $name has no nets" }
            set nets [lrange $plain 0 end-1]
            set model [lindex $plain end]
            regsub {_probed$} $model "" model
        }
        r - c - l - d - v - i {
            set nets [lrange $plain 0 1]
            set model [lrange $plain 2 end]
        }
        m {
            set nets [lrange $plain 0 3]
            set model [lrange $plain 4 end]
        }
        default { error "probed: element $name is of a kind this test cannot read" }
    }
    if {[llength $nets] < 2 || "" in $nets} { error "probed: $name has too few nets" }
    return [list $name $nets $model $params]
}

# find the class of a net after the probes are shorted (union-find)
proc probed::root {parents net} {
    while {[dict exists $parents $net] && [dict get $parents $net] ne $net} {
        set net [dict get $parents $net]
    }
    return $net
}

# Remove the copy's probes, join the nets of each zero-volt probe, and list
# every difference from the original as one line each.
proc probed::differences {original copy name} {
    lassign $original ports body
    lassign $copy copy_ports copy_body
    set found {}
    if {$ports ne $copy_ports} { lappend found "$name: ports {$ports} in the product, {$copy_ports} in the copy" }

    # short every zero-volt probe and drop every current probe
    set parents {}
    set kept {}
    foreach words $copy_body {
        lassign [element $words] element nets model params
        set kind [string index $element 0]
        if {$kind in {v i}} {
            if {$model ni {0 {dc 0}} || [llength $params]} {
                lappend found "$name: $element is not a probe of zero ([concat $model $params])"
                continue
            }
            if {$kind eq "v"} {
                set first [root $parents [lindex $nets 0]]
                set second [root $parents [lindex $nets 1]]
                if {$first in $ports && $second in $ports && $first ne $second} {
                    lappend found "$name: $element joins the ports $first and $second"
                } elseif {$second in $ports} {
                    dict set parents $first $second
                } else {
                    dict set parents $second $first
                }
            }
            continue
        }
        dict set kept $element [list $nets $model $params]
    }

    # match every element of the product in the copy by model, parameters and nets
    set forward {}
    set backward {}
    foreach port $ports { dict set forward $port $port; dict set backward $port $port }
    foreach words $body {
        lassign [element $words] element nets model params
        if {![dict exists $kept $element]} {
            lappend found "$name: $element is missing from the copy"
            continue
        }
        lassign [dict get $kept $element] copy_nets copy_model copy_params
        dict unset kept $element
        if {$model ne $copy_model} { lappend found "$name: $element is $model in the product, $copy_model in the copy" }
        if {$params ne $copy_params} { lappend found "$name: $element has {$params} in the product, {$copy_params} in the copy" }
        if {[llength $nets] != [llength $copy_nets]} {
            lappend found "$name: $element has [llength $nets] nets in the product, [llength $copy_nets] in the copy"
            continue
        }
        foreach net $nets copy_net $copy_nets {
            set copy_net [root $parents $copy_net]
            if {[dict exists $forward $net] && [dict get $forward $net] ne $copy_net} {
                lappend found "$name: $element connects $net in the product, $copy_net in the copy"
            } elseif {[dict exists $backward $copy_net] && [dict get $backward $copy_net] ne $net} {
                lappend found "$name: $element connects $net in the product, which the copy joins to [dict get $backward $copy_net]"
            } else {
                dict set forward $net $copy_net
                dict set backward $copy_net $net
            }
        }
    }
    foreach element [dict keys $kept] { lappend found "$name: $element is in the copy only" }
    return $found
}

# compare every NAME_probed of the copy with NAME of the product; returns
# the names compared, and raises an error that lists every difference
proc probed::check {product_paths copy_path} {
    set product [read_netlists $product_paths]
    set copy [read_netlists [list $copy_path]]
    set compared {}
    set found {}
    dict for {name definition} $copy {
        if {![regsub {_probed$} $name "" original]} {
            lappend found "$name in the copy is not a _probed subcircuit"
            continue
        }
        if {![dict exists $product $original]} {
            lappend found "$name has no $original in the product"
            continue
        }
        lappend found {*}[differences [dict get $product $original] $definition $original]
        lappend compared $original
    }
    if {[llength $compared] == 0 && [llength $found] == 0} { error "probed: $copy_path holds no _probed subcircuit" }
    if {[llength $found]} { error "probed: the copy differs from the product:\n  [join $found "\n  "]" }
    return $compared
}

# print the error of a check that must fail, and whether it names the text
proc caught {script text} {
    if {![catch {uplevel 1 $script} result]} { return "the check passed" }
    puts "      $result"
    if {[string first $text $result] < 0} { return "the error does not name '$text'" }
    return 1
}

# write a case of the copy with one edit
proc edited {name from to} {
    set handle [open [file join $::here cases probed_copy.spice]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} { error "edited: '$from' is not in probed_copy.spice" }
    set path [file join $::scratch $name.spice]
    write_case $path [string map [list $from $to] $text]
    return $path
}

set case_product [list [file join $here cases probed_product.spice]]
set case_copy [file join $here cases probed_copy.spice]

puts "probed copy tests"

# the project's own copy
case project_copy_matches_tia_amp {
    set compared [probed::check [list [file join $root spice tia_amp.spice] [file join $root benches frontend.spice]] \
        [file join $root benches probed.spice]]
    puts "      compared: $compared"
    expr {[lsort $compared] eq {amplifier frontend tia_amp} ? 1 : "compared $compared"}
}
case only_loop_and_supply_benches_use_the_copy {
    set users {}
    foreach path [glob [file join $root benches *.sp] [file join $root benches *.spice]] {
        set handle [open $path]
        if {[regexp -line {^\.include\s+benches/probed\.spice} [read $handle]]} { lappend users [file rootname [file tail $path]] }
        close $handle
    }
    expr {[lsort $users] eq {booster_step cm_loop tia_supply} ? 1 : "benches/probed.spice is included by $users"}
}

# known answers on a small product
case copy_matches_its_product {
    expr {[probed::check $case_product $case_copy] eq {core top}}
}
case internal_names_do_not_matter {
    set first [probed::check $case_product [edited renamed "vref_b" "vref_other"]]
    set second [probed::check $case_product [edited renamed_wide "vref " "vreference "]]
    expr {$first eq {core top} && $second eq {core top}}
}

# planted and edited differences
case planted_instance_is_caught {
    caught { probed::check $case_product [file join $here cases probed_planted.spice] } xamp
}
case parameter_change_is_caught {
    caught { probed::check $case_product [edited parameter "w=2u" "w=3u"] } xbias
}
case model_change_is_caught {
    caught { probed::check $case_product [edited model "rf_n outp inn 10k" "rf_n outp inn 12k"] } rf_n
}
case missing_instance_is_caught {
    caught { probed::check $case_product [edited missing "rf_n outp inn 10k" ""] } "rf_n is missing"
}
case extra_instance_is_caught {
    caught { probed::check $case_product [edited extra "rf_n outp inn 10k" "rf_n outp inn 10k\ncextra outp vss 1p"] } cextra
}
case joined_internal_nets_are_caught {
    caught { probed::check $case_product [edited joined "vprobe_a vref_a vref dc 0" "vprobe_a vref_a vref dc 0\nvshort vref_a vcmfb dc 0"] } joins
}
case nonzero_probe_is_caught {
    caught { probed::check $case_product [edited nonzero "vprobe_a vref_a vref dc 0" "vprobe_a vref_a vref dc 0.1"] } vprobe_a
}
case probe_joining_ports_is_caught {
    caught { probed::check $case_product [edited ports "vsupply vdd vdd_core dc 0" "vsupply vdd vdd_core dc 0\nvtie vdd vss dc 0"] } vtie
}
case port_order_is_caught {
    caught { probed::check $case_product [edited port_order ".subckt top_probed vdd vss inp inn outp outn" ".subckt top_probed vdd vss inn inp outp outn"] } ports
}
case unmatched_subcircuit_is_caught {
    caught { probed::check $case_product [edited unmatched ".subckt top_probed" ".subckt other_probed"] } other_probed
}

# inputs that must fail
case missing_copy_fails {
    fails { probed::check $case_product [file join $scratch absent.spice] }
}
case missing_product_fails {
    fails { probed::check [list [file join $scratch absent.spice]] $case_copy }
}
case unclosed_subcircuit_fails {
    fails { probed::check $case_product [edited unclosed ".ends\n\n.subckt top_probed" "\n.subckt top_probed"] }
}
case copy_without_probed_subcircuits_fails {
    set path [file join $scratch empty.spice]
    write_case $path "* empty\n.include nothing.spice\n"
    fails { probed::check $case_product $path }
}

finish "probed copy tests"
