#!/usr/bin/env tclsh
# Latch-up and wide-line spacing measure

namespace eval layout_rules {
    # coordinates are integers in units of 0.1 nm
    variable per_um 10000

    # layer names of Magic's gdsii CIF output style for SG13G2. The lower
    # case ones have no GDS number but still appear in CIF.
    variable known_layers {
        BIPOLARID BOUND CONT DEEPNBLK DEVICE DIFF DIFFFILL DIFFMASK DIFFPIN
        DIGITALID DIODE DNWELL DPROBE EDGESEAL EMITTER ESDID EXTBLOCK
        FILLBLOCK FILLOBSDIFF FILLOBSM1 FILLOBSM2 FILLOBSM3 FILLOBSM4
        FILLOBSM5 FILLOBSM6 FILLOBSM7 FILLOBSPOLY GLASS HEATRES HEATTRANS
        HVEMITTER INDUCTOR IPROBE
        MET1 MET1FILL MET1PIN MET1RES MET1TXT MET2 MET2FILL MET2PIN MET2RES
        MET2TXT MET3 MET3FILL MET3PIN MET3RES MET3TXT MET4 MET4FILL MET4PIN
        MET4RES MET4TXT MET5 MET5FILL MET5PIN MET5RES MET5TXT MET6 MET6FILL
        MET6PIN MET6RES MET6TXT MET7 MET7FILL MET7PIN MET7RES MET7TXT
        MIM MIMCC NORCX NSD NSDBLOCK NWELL PADID PILLAR PILLARID POLY POLYFILL
        POLYPIN POLYRES PSD PWELLBLK RESDEF SBLK SEALBOUND SOLDER SOLDERID
        SUBCUT SUBTEXT THKOX THRUVIA TSVID VIA1 VIA2 VIA3 VIA4 VIA5 VIA6
        WELLPIN contlarge tempnsd via1large via2large via3large via4large
    }

    # layers the measures read
    variable used_layers {
        DIFF PSD NSDBLOCK NWELL PWELLBLK CONT INDUCTOR
        MET1 MET2 MET3 MET4 MET5 MET6 MET7 VIA1 VIA2 VIA3 VIA4 VIA5 VIA6
    }

    # name, kit rule, layer, width above, run above, space (um)
    variable wide_rules {
        metal1_wide     M1.e   MET1 0.3  1.0  0.22
        metal1_wide10   M1.f   MET1 10.0 10.0 0.6
        metal2_wide     M2.e   MET2 0.39 1.0  0.24
        metal2_wide10   M2.f   MET2 10.0 10.0 0.6
        metal3_wide     M3.e   MET3 0.39 1.0  0.24
        metal3_wide10   M3.f   MET3 10.0 10.0 0.6
        metal4_wide     M4.e   MET4 0.39 1.0  0.24
        metal4_wide10   M4.f   MET4 10.0 10.0 0.6
        metal5_wide     M5.e   MET5 0.39 1.0  0.24
        metal5_wide10   M5.f   MET5 10.0 10.0 0.6
        topmetal2_wide  TM2.bR MET7 5.0  50.0 5.0
    }

    # LU.b limit (um)
    variable tie_distance 20.0

    # LU.b search stop size (um)
    variable distance_tolerance 0.005

    # violations listed per rule
    variable listed 20
}

proc layout_rules::say {text} {
    puts $text
    flush stdout
}

proc layout_rules::to_units {um} {
    variable per_um
    return [expr {round($um * $per_um)}]
}

proc layout_rules::format_um {units {digits 4}} {
    variable per_um
    set text [format %.${digits}f [expr {double($units) / $per_um}]]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} { set text 0 }
    return $text
}

# CIF reading

proc layout_rules::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 $offset]] + 1}]
}

# Split the text into commands without comments, keeping each start offset.
# CIF comments nest and may sit anywhere, so only ( ) ; are scanned.
proc layout_rules::split_commands {text} {
    set commands {}
    set depth 0
    set buffer ""
    set start 0
    set command_start 0
    foreach pair [regexp -all -indices -inline {[();]} $text] {
        set position [lindex $pair 0]
        set mark [string index $text $position]
        if {$mark eq "("} {
            if {$depth == 0} { append buffer [string range $text $start $position-1] }
            incr depth
        } elseif {$mark eq ")"} {
            incr depth -1
            if {$depth < 0} {
                error "line [line_of $text $position]: ')' without '('"
            }
            if {$depth == 0} { set start [expr {$position + 1}] }
        } elseif {$depth == 0} {
            append buffer [string range $text $start $position-1]
            lappend commands [string trim $buffer] $command_start
            set buffer ""
            set start [expr {$position + 1}]
            set command_start $start
        }
    }
    if {$depth != 0} {
        error "unclosed comment at the end of the file"
    }
    set tail [string trim [append buffer [string range $text $start end]]]
    return [list $commands $tail $command_start]
}

proc layout_rules::integers {tokens where} {
    foreach token $tokens {
        if {![string is wide -strict $token]} {
            error "$where: '$token' is not an integer"
        }
    }
    return $tokens
}

# Map twice a CIF coordinate to internal units under the symbol scale.
proc layout_rules::scaled {double_raw scale} {
    lassign $scale numerator denominator
    return [expr {round(double($double_raw) * 50.0 * $numerator / $denominator)}]
}

# Cut a rectilinear polygon into boxes (even-odd fill).
proc layout_rules::polygon_rects {points where} {
    set count [expr {[llength $points] / 2}]
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {$xa != $xb && $ya != $yb} {
            error "$where: polygon edge ([format_um $xa], [format_um $ya]) to ([format_um $xb], [format_um $yb]) um\
                is neither horizontal nor vertical, and only rectilinear polygons are read"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend edges $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]
        }
        lappend ys $ya
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set bottom [lindex $ys $k]
        set top [lindex $ys $k+1]
        set crossings {}
        foreach {x low high} $edges {
            if {$low <= $bottom && $high >= $top} { lappend crossings $x }
        }
        set crossings [lsort -integer $crossings]
        foreach {left right} $crossings {
            if {$right > $left} { lappend rects $left $bottom $right $top }
        }
    }
    return $rects
}

# Turn wire segments into boxes extended by half the width at both ends.
# CIF wires have round ends, so a free wire end gains up to 0.11 w^2 of
# metal and its reach can be overstated by w/2 along the wire. Magic
# writes no wires.
proc layout_rules::wire_rects {width points where} {
    set rects {}
    set half [expr {$width / 2}]
    set count [expr {[llength $points] / 2}]
    if {$count == 1} {
        lassign $points x y
        return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "$where: wire segment ([format_um $xa], [format_um $ya]) to ([format_um $xb], [format_um $yb]) um\
                is neither horizontal nor vertical"
        }
        lappend rects [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
    }
    return $rects
}

# Apply transform o after transform t, each given as {a b c d e f}
proc layout_rules::compose {o t} {
    lassign $o oa ob oc od oe of
    lassign $t ta tb tc td te tf
    return [list \
        [expr {$oa * $ta + $ob * $tc}] [expr {$oa * $tb + $ob * $td}] \
        [expr {$oc * $ta + $od * $tc}] [expr {$oc * $tb + $od * $td}] \
        [expr {$oa * $te + $ob * $tf + $oe}] [expr {$oc * $te + $od * $tf + $of}]]
}

proc layout_rules::call_transform {tokens scale where} {
    set transform {1 0 0 1 0 0}
    set i 0
    while {$i < [llength $tokens]} {
        set key [lindex $tokens $i]
        switch -- $key {
            T {
                lassign [integers [lrange $tokens $i+1 $i+2] $where] x y
                if {$y eq ""} { error "$where: T needs two numbers" }
                set step [list 1 0 0 1 [scaled [expr {2 * $x}] $scale] [scaled [expr {2 * $y}] $scale]]
                incr i 3
            }
            M - MX - MY {
                # Magic writes MX with no blank, the CIF paper M X
                if {$key eq "M"} {
                    set axis [lindex $tokens $i+1]
                    incr i 2
                } else {
                    set axis [string index $key 1]
                    incr i
                }
                switch -- $axis {
                    X { set step {-1 0 0 1 0 0} }
                    Y { set step {1 0 0 -1 0 0} }
                    default { error "$where: mirror '$axis' is not X or Y" }
                }
            }
            R {
                lassign [integers [lrange $tokens $i+1 $i+2] $where] a b
                if {$b eq ""} { error "$where: R needs two numbers" }
                if {$a > 0 && $b == 0} {
                    set step {1 0 0 1 0 0}
                } elseif {$a < 0 && $b == 0} {
                    set step {-1 0 0 -1 0 0}
                } elseif {$a == 0 && $b > 0} {
                    set step {0 -1 1 0 0 0}
                } elseif {$a == 0 && $b < 0} {
                    set step {0 1 -1 0 0 0}
                } else {
                    error "$where: rotation R $a $b is not a multiple of 90 degrees"
                }
                incr i 3
            }
            default { error "$where: unknown call transform '$key'" }
        }
        set transform [compose $step $transform]
    }
    return $transform
}

# Parse CIF text into symbols, with the top level as symbol "top" at scale 1.
# Shapes collect in arrays, since growing lists inside a dict copies them.
proc layout_rules::parse_cif {text} {
    variable known_layers
    variable used_layers
    lassign [split_commands $text] commands tail tail_start

    array set scales {top {1 1}}
    array set calls {top {}}
    array set shapes {}
    set current top
    set scale {1 1}
    set layer ""
    set ended 0
    set counts [dict create boxes 0 polygons 0 wires 0 calls 0 labels 0]

    # read the commands in order, counting lines only as far as needed
    set line 1
    set counted -1
    foreach {command offset} $commands {
        if {$command eq ""} { continue }
        incr line [regexp -all {\n} [string range $text $counted+1 $offset]]
        set counted $offset
        set where "line $line"
        if {$ended} { error "$where: command after End" }
        set tokens [regexp -all -inline {\S+} $command]
        set key [lindex $tokens 0]
        set arguments [lrange $tokens 1 end]
        set rects {}
        switch -regexp -- $key {
            {^DS$} {
                if {$current ne "top"} { error "$where: DS inside symbol $current" }
                integers $arguments $where
                if {[llength $arguments] == 1} { lappend arguments 1 1 }
                lassign $arguments number numerator denominator
                if {[llength $arguments] != 3 || $numerator <= 0 || $denominator <= 0} {
                    error "$where: DS needs a number and a positive scale a b"
                }
                if {[info exists scales($number)]} { error "$where: symbol $number defined twice" }
                set scale [list $numerator $denominator]
                set scales($number) $scale
                set calls($number) {}
                set current $number
                set layer ""
            }
            {^DF$} {
                if {$current eq "top" || [llength $arguments] != 0} { error "$where: DF without DS" }
                set current top
                set scale {1 1}
                set layer ""
            }
            {^L$} {
                if {[llength $arguments] != 1} { error "$where: L needs one layer name" }
                set layer [lindex $arguments 0]
                if {$layer ni $known_layers} {
                    error "$where: layer '$layer' is not in Magic's gdsii output style for SG13G2"
                }
            }
            {^B$} {
                integers $arguments $where
                if {[llength $arguments] ni {4 6}} { error "$where: B needs 4 or 6 numbers" }
                lassign $arguments length width x y dx dy
                if {$length <= 0 || $width <= 0} { error "$where: box of zero or negative size" }
                if {$dx ne ""} {
                    if {$dx == 0 && $dy != 0} {
                        lassign [list $width $length] length width
                    } elseif {$dy != 0 || $dx == 0} {
                        error "$where: box direction $dx $dy is not horizontal or vertical"
                    }
                }
                if {$layer eq ""} { error "$where: box before any L command" }
                set rects [list \
                    [scaled [expr {2 * $x - $length}] $scale] [scaled [expr {2 * $y - $width}] $scale] \
                    [scaled [expr {2 * $x + $length}] $scale] [scaled [expr {2 * $y + $width}] $scale]]
                dict incr counts boxes
            }
            {^P$} {
                integers $arguments $where
                if {[llength $arguments] < 6 || [llength $arguments] % 2} {
                    error "$where: polygon needs at least three points"
                }
                if {$layer eq ""} { error "$where: polygon before any L command" }
                set points {}
                foreach value $arguments { lappend points [scaled [expr {2 * $value}] $scale] }
                set rects [polygon_rects $points $where]
                dict incr counts polygons
            }
            {^W$} {
                integers $arguments $where
                if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
                    error "$where: wire needs a width and points"
                }
                if {$layer eq ""} { error "$where: wire before any L command" }
                set points {}
                foreach value [lrange $arguments 1 end] { lappend points [scaled [expr {2 * $value}] $scale] }
                set width [scaled [expr {2 * [lindex $arguments 0]}] $scale]
                set rects [wire_rects $width $points $where]
                dict incr counts wires
            }
            {^C$} {
                set number [lindex $arguments 0]
                if {![string is wide -strict $number]} { error "$where: C needs a symbol number" }
                set transform [call_transform [lrange $arguments 1 end] $scale $where]
                lappend calls($current) [list $number $transform $where]
                dict incr counts calls
            }
            {^E} {
                if {[llength $tokens] != 1} { error "$where: text after End" }
                set ended 1
            }
            {^R$} { error "$where: round flash (R) is not read" }
            {^DD$} { error "$where: delete definition (DD) is not read" }
            {^9$} - {^91$} {
                if {[llength $arguments] != 1} { error "$where: $key needs one name" }
            }
            {^9[45]$} {
                if {[llength $arguments] < 3} { error "$where: label $key needs a text and a position" }
                dict incr counts labels
            }
            default { error "$where: command '[string range $command 0 40]' is not understood" }
        }
        if {[llength $rects] > 0 && $layer in $used_layers} {
            lappend shapes($current,$layer) {*}$rects
        }
    }

    # accept End without a semicolon, as Magic writes it
    if {[string match E* $tail]} {
        if {$ended} { error "line [line_of $text $tail_start]: second End" }
        set ended 1
    } elseif {$tail ne ""} {
        error "line [line_of $text $tail_start]: unfinished command '[string range $tail 0 40]' at the end, the file is truncated"
    }
    if {$current ne "top"} { error "symbol $current has no DF, the file is truncated" }
    if {!$ended} { error "no End command, the file is truncated" }

    # gather each symbol's boxes and calls
    set symbols [dict create]
    foreach number [array names scales] {
        dict set symbols $number [dict create layers {} calls $calls($number)]
    }
    foreach name [array names shapes] {
        lassign [split $name ,] number layer
        dict set symbols $number layers $layer $shapes($name)
    }
    return [list $symbols $counts]
}

# Place every box of a symbol into the flat layout.
proc layout_rules::place {symbols number transform depth flatVar} {
    upvar 1 $flatVar flat
    if {$depth > 64} { error "symbol calls nest deeper than 64 levels (recursive call?)" }
    set symbol [dict get $symbols $number]
    lassign $transform a b c d e f
    dict for {layer rects} [dict get $symbol layers] {
        set placed {}
        foreach {x0 y0 x1 y1} $rects {
            set xa [expr {$a * $x0 + $b * $y0 + $e}]
            set ya [expr {$c * $x0 + $d * $y0 + $f}]
            set xb [expr {$a * $x1 + $b * $y1 + $e}]
            set yb [expr {$c * $x1 + $d * $y1 + $f}]
            lappend placed [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
        }
        dict lappend flat $layer {*}$placed
    }
    foreach call [dict get $symbol calls] {
        lassign $call child step where
        if {![dict exists $symbols $child]} { error "$where: call of undefined symbol $child" }
        place $symbols $child [compose $transform $step] [expr {$depth + 1}] flat
    }
}

proc layout_rules::read_layout {path} {
    if {![file exists $path]} { error "no such file: $path" }
    if {![file isfile $path] || ![file readable $path]} { error "cannot read $path" }
    if {[catch {
        set handle [open $path r]
        fconfigure $handle -translation auto
        set text [read $handle]
        close $handle
    } message]} {
        error "cannot read $path: $message"
    }
    if {[string trim $text] eq ""} { error "$path is empty" }

    lassign [parse_cif $text] symbols counts
    say "layout_rules: [expr {[dict size $symbols] - 1}] symbols, [dict get $counts calls] calls,\
        [dict get $counts boxes] boxes, [dict get $counts polygons] polygons, [dict get $counts wires] wires,\
        [dict get $counts labels] labels"

    set flat [dict create]
    place $symbols top {1 0 0 1 0 0} 0 flat
    set total 0
    dict for {layer rects} $flat { incr total [expr {[llength $rects] / 4}] }
    if {$total == 0} { error "$path holds no shape on a measured layer" }
    say "layout_rules: flattened $total shapes on [dict size $flat] measured layers"
    return $flat
}

# A region is a sorted list of slabs {bottom top {x0 x1 x0 x1 ...}}
# with merged intervals.

proc layout_rules::append_slab {regionVar bottom top intervals} {
    upvar 1 $regionVar region
    if {[llength $intervals] == 0} { return }
    if {[llength $region] > 0} {
        lassign [lindex $region end] last_bottom last_top last_intervals
        if {$last_top == $bottom && $last_intervals eq $intervals} {
            lset region end 1 $top
            return
        }
    }
    lappend region [list $bottom $top $intervals]
}

proc layout_rules::region_from_rects {rects} {
    set region {}
    if {[llength $rects] == 0} { return $region }
    set ys {}
    foreach {x0 y0 x1 y1} $rects { lappend ys $y0 $y1 }
    set ys [lsort -integer -unique $ys]
    set sorted [lsort -integer -stride 4 -index 1 $rects]
    set count [llength $sorted]
    set next 0
    set active {}
    set bottom [lindex $ys 0]
    foreach top [lrange $ys 1 end] {
        set kept {}
        foreach {x0 x1 y1} $active {
            if {$y1 > $bottom} { lappend kept $x0 $x1 $y1 }
        }
        set active $kept
        while {$next < $count && [lindex $sorted $next+1] <= $bottom} {
            lassign [lrange $sorted $next $next+3] x0 y0 x1 y1
            if {$y1 > $bottom && $x1 > $x0} { lappend active $x0 $x1 $y1 }
            incr next 4
        }
        set intervals {}
        if {[llength $active] > 0} {
            set low ""
            foreach {x0 x1 y1} [lsort -integer -stride 3 -index 0 $active] {
                if {$low eq ""} {
                    set low $x0
                    set high $x1
                } elseif {$x0 <= $high} {
                    if {$x1 > $high} { set high $x1 }
                } else {
                    lappend intervals $low $high
                    set low $x0
                    set high $x1
                }
            }
            lappend intervals $low $high
        }
        append_slab region $bottom $top $intervals
        set bottom $top
    }
    return $region
}

proc layout_rules::region_rects {region} {
    set rects {}
    foreach slab $region {
        lassign $slab bottom top intervals
        foreach {x0 x1} $intervals { lappend rects $x0 $bottom $x1 $top }
    }
    return $rects
}

# Boolean of two sorted, merged interval lists (and, or, not = a and not b).
proc layout_rules::intervals_combine {operation a b} {
    set events {}
    foreach {x0 x1} $a { lappend events $x0 1 0 $x1 -1 0 }
    foreach {x0 x1} $b { lappend events $x0 0 1 $x1 0 -1 }
    set events [lsort -integer -stride 3 -index 0 $events]
    set in_a 0
    set in_b 0
    set inside 0
    set start 0
    set result {}
    set count [llength $events]
    set i 0
    while {$i < $count} {
        set x [lindex $events $i]
        while {$i < $count && [lindex $events $i] == $x} {
            incr in_a [lindex $events $i+1]
            incr in_b [lindex $events $i+2]
            incr i 3
        }
        switch -- $operation {
            and { set now [expr {$in_a && $in_b}] }
            or { set now [expr {$in_a || $in_b}] }
            not { set now [expr {$in_a && !$in_b}] }
        }
        if {$now && !$inside} {
            set start $x
        } elseif {!$now && $inside && $x > $start} {
            lappend result $start $x
        }
        set inside $now
    }
    return $result
}

proc layout_rules::region_combine {operation a b} {
    if {[llength $b] == 0} {
        if {$operation eq "and"} { return {} }
        return $a
    }
    if {[llength $a] == 0} {
        if {$operation eq "or"} { return $b }
        return {}
    }
    set ys {}
    foreach slab $a { lappend ys [lindex $slab 0] [lindex $slab 1] }
    foreach slab $b { lappend ys [lindex $slab 0] [lindex $slab 1] }
    set ys [lsort -integer -unique $ys]
    set count_a [llength $a]
    set count_b [llength $b]
    set i 0
    set j 0
    set region {}
    set bottom [lindex $ys 0]
    foreach top [lrange $ys 1 end] {
        while {$i < $count_a && [lindex $a $i 1] <= $bottom} { incr i }
        while {$j < $count_b && [lindex $b $j 1] <= $bottom} { incr j }
        set intervals_a {}
        set intervals_b {}
        if {$i < $count_a && [lindex $a $i 0] <= $bottom} { set intervals_a [lindex $a $i 2] }
        if {$j < $count_b && [lindex $b $j 0] <= $bottom} { set intervals_b [lindex $b $j 2] }
        if {[llength $intervals_b] == 0} {
            set intervals [if {$operation eq "and"} { list } else { set intervals_a }]
        } elseif {[llength $intervals_a] == 0} {
            set intervals [if {$operation eq "or"} { set intervals_b } else { list }]
        } else {
            set intervals [intervals_combine $operation $intervals_a $intervals_b]
        }
        append_slab region $bottom $top $intervals
        set bottom $top
    }
    return $region
}

proc layout_rules::region_grow {region distance} {
    set rects {}
    foreach {x0 y0 x1 y1} [region_rects $region] {
        lappend rects [expr {$x0 - $distance}] [expr {$y0 - $distance}] \
            [expr {$x1 + $distance}] [expr {$y1 + $distance}]
    }
    return [region_from_rects $rects]
}

proc layout_rules::region_transpose {region} {
    set rects {}
    foreach {x0 y0 x1 y1} [region_rects $region] { lappend rects $y0 $x0 $y1 $x1 }
    return [region_from_rects $rects]
}

# Erode by a square, as the region less the grown complement in a frame
proc layout_rules::region_shrink {region distance} {
    if {[llength $region] == 0} { return {} }
    set left Inf
    set right -Inf
    foreach slab $region {
        set intervals [lindex $slab 2]
        set left [expr {min($left, [lindex $intervals 0])}]
        set right [expr {max($right, [lindex $intervals end])}]
    }
    set margin [expr {2 * $distance}]
    set frame [list [list [expr {[lindex $region 0 0] - $margin}] [expr {[lindex $region end 1] + $margin}] \
        [list [expr {$left - $margin}] [expr {$right + $margin}]]]]
    set outside [region_combine not $frame $region]
    return [region_combine not $region [region_grow $outside $distance]]
}

# Parts of the region where a square wider than width fits. A line of
# exactly that width erodes to nothing, so "wider than" holds strictly.
proc layout_rules::region_open {region width} {
    set half [expr {$width / 2.0}]
    if {$half != int($half)} { error "opening width $width is not on the grid" }
    set half [expr {int($half)}]
    set core [region_shrink $region $half]
    if {[llength $core] == 0} { return {} }
    return [region_combine and [region_grow $core $half] $region]
}

# Label each interval with the merged shape it belongs to, one list of
# labels per slab. Shapes touching at a corner only stay apart.
proc layout_rules::region_labels {region} {
    set ids {}
    set parent {}
    set next 0
    foreach slab $region {
        set row {}
        foreach {x0 x1} [lindex $slab 2] {
            lappend row $next
            lappend parent $next
            incr next
        }
        lappend ids $row
    }

    # join intervals that overlap across a slab boundary
    for {set k 0} {$k < [llength $region] - 1} {incr k} {
        lassign [lindex $region $k] bottom top lower
        lassign [lindex $region $k+1] next_bottom next_top upper
        if {$top != $next_bottom} { continue }
        set lower_ids [lindex $ids $k]
        set upper_ids [lindex $ids $k+1]
        set i 0
        set j 0
        while {$i < [llength $lower] && $j < [llength $upper]} {
            set a0 [lindex $lower $i]
            set a1 [lindex $lower $i+1]
            set b0 [lindex $upper $j]
            set b1 [lindex $upper $j+1]
            if {max($a0, $b0) < min($a1, $b1)} {
                set root_a [find_root parent [lindex $lower_ids [expr {$i / 2}]]]
                set root_b [find_root parent [lindex $upper_ids [expr {$j / 2}]]]
                if {$root_a != $root_b} { lset parent $root_b $root_a }
            }
            if {$a1 < $b1} { incr i 2 } else { incr j 2 }
        }
    }

    set labels {}
    foreach row $ids {
        set resolved {}
        foreach id $row { lappend resolved [find_root parent $id] }
        lappend labels $resolved
    }
    return $labels
}

proc layout_rules::find_root {parentVar id} {
    upvar 1 $parentVar parent
    set root $id
    while {[lindex $parent $root] != $root} { set root [lindex $parent $root] }
    while {[lindex $parent $id] != $root} {
        set up [lindex $parent $id]
        lset parent $id $root
        set id $up
    }
    return $root
}

# Split a region into its merged shapes, each as a list of boxes
proc layout_rules::region_components {region} {
    set groups [dict create]
    foreach slab $region row [region_labels $region] {
        lassign $slab bottom top intervals
        foreach {x0 x1} $intervals label $row {
            dict lappend groups $label $x0 $bottom $x1 $top
        }
    }
    return [dict values $groups]
}

# Wide-line spacing

# Gaps across x between neighbouring metal intervals where one side is a
# wide part. A notch inside one merged shape counts as a space, as in the
# kit deck. Slabs with the same gap edges join into one run along y, as in
# the projection measure of the deck. A run whose wide side moves from one
# edge to the other part way is counted whole, so it can come out longer
# than either edge pair the deck would see.
proc layout_rules::gap_runs {metal wide} {
    set runs {}
    if {[llength $wide] == 0} { return $runs }
    set ys {}
    foreach slab $metal { lappend ys [lindex $slab 0] [lindex $slab 1] }
    foreach slab $wide { lappend ys [lindex $slab 0] [lindex $slab 1] }
    set ys [lsort -integer -unique $ys]
    set count_m [llength $metal]
    set count_w [llength $wide]
    set i 0
    set j 0
    set open [dict create]
    set bottom [lindex $ys 0]
    foreach top [lrange $ys 1 end] {
        while {$i < $count_m && [lindex $metal $i 1] <= $bottom} { incr i }
        while {$j < $count_w && [lindex $wide $j 1] <= $bottom} { incr j }
        set intervals {}
        set wide_intervals {}
        if {$i < $count_m && [lindex $metal $i 0] <= $bottom} { set intervals [lindex $metal $i 2] }
        if {$j < $count_w && [lindex $wide $j 0] <= $bottom} { set wide_intervals [lindex $wide $j 2] }
        set still [dict create]
        if {[llength $wide_intervals] > 0 && [llength $intervals] > 2} {
            set wide_left [dict create]
            set wide_right [dict create]
            foreach {x0 x1} $wide_intervals {
                dict set wide_left $x0 1
                dict set wide_right $x1 1
            }
            foreach {x0 x1} [lrange $intervals 1 end-1] {
                if {[dict exists $wide_right $x0] || [dict exists $wide_left $x1]} {
                    set key "$x0 $x1"
                    if {[dict exists $open $key] && [lindex [dict get $open $key] 1] == $bottom} {
                        dict set still $key [list [lindex [dict get $open $key] 0] $top]
                    } else {
                        dict set still $key [list $bottom $top]
                    }
                }
            }
        }
        dict for {key span} $open {
            if {![dict exists $still $key]} {
                lassign $key x0 x1
                lassign $span y0 y1
                lappend runs [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 $x1 $y1]
            }
        }
        set open $still
        set bottom $top
    }
    dict for {key span} $open {
        lassign $key x0 x1
        lassign $span y0 y1
        lappend runs [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 $x1 $y1]
    }
    return $runs
}

proc layout_rules::check_wide {name kit layer width run space flat cacheVar} {
    upvar 1 $cacheVar cache
    set width_units [to_units $width]
    set run_units [to_units $run]
    set space_units [to_units $space]
    say "$name ($kit): lines on $layer wider than $width um, run above $run um, space $space um"

    # merge the layer in both orientations once
    if {![dict exists $cache $layer]} {
        set metal [layer_region $flat $layer]
        set wide_source $metal

        # leave TopMetal2 inside inductors out of the wide parts, as TM2.bR says
        if {$layer eq "MET7" && [dict exists $flat INDUCTOR]} {
            set wide_source [region_combine not $metal [region_from_rects [dict get $flat INDUCTOR]]]
        }
        dict set cache $layer [list $metal [region_transpose $metal] $wide_source]
    }
    lassign [dict get $cache $layer] metal metal_turned wide_source

    if {[llength $metal] == 0} {
        say "$name: no $layer shapes, nothing to check"
        say "$name worst_um = none violations = 0"
        return 0
    }
    set wide [region_open $wide_source $width_units]
    if {[llength $wide] == 0} {
        say "$name: no line on $layer wider than $width um, nothing to check"
        say "$name worst_um = none violations = 0"
        return 0
    }

    # measure gaps across x, then across y on the turned layer
    set found {}
    foreach run_entry [gap_runs $metal $wide] {
        lassign $run_entry gap length x0 y0 x1 y1
        if {$length > $run_units} { lappend found [list $gap $length $x0 $y0 $x1 $y1] }
    }
    foreach run_entry [gap_runs $metal_turned [region_transpose $wide]] {
        lassign $run_entry gap length y0 x0 y1 x1
        if {$length > $run_units} { lappend found [list $gap $length $x0 $y0 $x1 $y1] }
    }
    if {[llength $found] == 0} {
        say "$name: no neighbour faces a line wider than $width um over a run above $run um, nothing to check"
        say "$name worst_um = none violations = 0"
        return 0
    }

    set found [lsort -integer -index 0 $found]
    set worst [lindex $found 0 0]
    set violations 0
    variable listed
    foreach entry $found {
        lassign $entry gap length x0 y0 x1 y1
        if {$gap >= $space_units} { break }
        incr violations
        if {$violations <= $listed} {
            say "$name violation: space [format_um $gap] um over [format_um $length] um\
                between ([format_um $x0], [format_um $y0]) and ([format_um $x1], [format_um $y1])"
        }
    }
    if {$violations > $listed} { say "$name: [expr {$violations - $listed}] more violations not listed" }
    say "$name: [llength $found] gaps beside wide lines checked"
    say "$name worst_um = [format_um $worst] violations = $violations"
    return $violations
}

# LU.b

proc layout_rules::nearest {x y ties} {
    set best Inf
    foreach {x0 y0 x1 y1} $ties {
        set dx [expr {$x < $x0 ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0.0)}]
        set dy [expr {$y < $y0 ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0.0)}]
        set squared [expr {$dx * $dx + $dy * $dy}]
        if {$squared < $best} { set best $squared }
    }
    return [expr {sqrt($best)}]
}

# Largest distance from any point of the boxes to the nearest tie box, by
# branch and bound. The distance changes no faster than the position, so a
# cell whose centre plus half diagonal cannot beat the best is dropped.
# The result is low by at most the tolerance (5 nm), so an excess of less
# than that over the limit can pass.
proc layout_rules::farthest_point {rects ties tolerance} {
    set best -1.0
    set best_x 0
    set best_y 0
    foreach {x0 y0 x1 y1} $rects {
        # keep the ties that can be nearest somewhere in this box
        set upper Inf
        set bounds {}
        foreach {t0 u0 t1 u1} $ties {
            set dx [expr {max($t0 - $x1, $x0 - $t1, 0)}]
            set dy [expr {max($u0 - $y1, $y0 - $u1, 0)}]
            set near [expr {hypot($dx, $dy)}]
            set far 0.0
            foreach {px py} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
                set dx [expr {max($t0 - $px, $px - $t1, 0)}]
                set dy [expr {max($u0 - $py, $py - $u1, 0)}]
                set far [expr {max($far, hypot($dx, $dy))}]
            }
            if {$far < $upper} { set upper $far }
            lappend bounds [list $near $t0 $u0 $t1 $u1]
        }
        if {$upper <= $best} { continue }
        set candidates {}
        foreach entry $bounds {
            if {[lindex $entry 0] <= $upper} { lappend candidates {*}[lrange $entry 1 4] }
        }

        # try the corners, then split cells along the longer side
        foreach {px py} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
            set distance [nearest $px $py $candidates]
            if {$distance > $best} {
                set best $distance
                set best_x $px
                set best_y $py
            }
        }
        set stack [list [list $x0 $y0 $x1 $y1]]
        while {[llength $stack] > 0} {
            lassign [lindex $stack end] c0 d0 c1 d1
            set stack [lreplace $stack[set stack {}] end end]
            set cx [expr {($c0 + $c1) / 2.0}]
            set cy [expr {($d0 + $d1) / 2.0}]
            set distance [nearest $cx $cy $candidates]
            if {$distance > $best} {
                set best $distance
                set best_x $cx
                set best_y $cy
            }
            set radius [expr {hypot($c1 - $c0, $d1 - $d0) / 2.0}]
            if {$radius <= $tolerance || $distance + $radius <= $best + $tolerance} { continue }
            if {$c1 - $c0 >= $d1 - $d0} {
                lappend stack [list $c0 $d0 $cx $d1] [list $cx $d0 $c1 $d1]
            } else {
                lappend stack [list $c0 $d0 $c1 $cy] [list $c0 $cy $c1 $d1]
            }
        }
    }
    return [list $best $best_x $best_y]
}

proc layout_rules::layer_region {flat layer} {
    if {![dict exists $flat $layer]} { return {} }
    return [region_from_rects [dict get $flat $layer]]
}

# LU.b follows the rule text. Every point of N+ Activ outside NWell and
# PWell:block must lie within the limit of a contacted pSD tie, in a straight
# line. The kit deck grows the ties in octagon steps and flags only N+ shapes
# that the grown ties miss entirely, so it passes some layouts that fail
# here. The DigiSub gap of the deck's PWell is not modelled.
proc layout_rules::check_latchup {flat} {
    variable tie_distance
    variable distance_tolerance
    variable listed
    set name lu_b
    say "$name (LU.b): N+ Activ outside NWell within $tie_distance um of a pSD tie with contacts"

    set diff [layer_region $flat DIFF]
    if {[llength $diff] == 0} {
        say "$name: no DIFF shapes, nothing to check"
        say "$name worst_um = none violations = 0"
        return [list 0 ok]
    }
    set psd [layer_region $flat PSD]
    set wells [region_combine or [layer_region $flat NWELL] [layer_region $flat PWELLBLK]]
    set nplus [region_combine not [region_combine not $diff [region_combine or $psd [layer_region $flat NSDBLOCK]]] $wells]
    if {[llength $nplus] == 0} {
        say "$name: no N+ Activ outside NWell, nothing to check"
        say "$name worst_um = none violations = 0"
        return [list 0 ok]
    }

    # keep contacted pSD Activ outside the wells as ties
    if {[llength $psd] == 0} {
        say "$name cannot check: layer PSD is absent, so the layout has no substrate tie"
        return [list 0 unchecked]
    }
    set ties [region_combine not [region_combine and $diff $psd] $wells]
    if {[llength $ties] == 0} {
        say "$name cannot check: no DIFF under PSD outside NWELL, so the layout has no substrate tie"
        return [list 0 unchecked]
    }
    set contacts [layer_region $flat CONT]
    if {[llength $contacts] == 0} {
        say "$name cannot check: layer CONT is absent, so no substrate tie is contacted"
        return [list 0 unchecked]
    }
    set tie_contacts [region_combine and $ties $contacts]
    set tie_rects {}
    set tie_count 0
    set tie_shapes [region_components $ties]
    foreach shape $tie_shapes {
        if {[llength [region_combine and [region_from_rects $shape] $tie_contacts]] > 0} {
            lappend tie_rects {*}$shape
            incr tie_count
        }
    }
    if {$tie_count == 0} {
        say "$name cannot check: none of [llength $tie_shapes] pSD Activ shapes outside NWELL holds a contact"
        return [list 0 unchecked]
    }

    set areas [region_components $nplus]
    say "$name: [llength $areas] N+ areas outside NWell, $tie_count substrate ties with contacts"
    set limit [to_units $tie_distance]
    set tolerance [to_units $distance_tolerance]
    set worst -1.0
    set violations 0
    foreach area $areas {
        lassign [farthest_point $area $tie_rects $tolerance] distance x y
        if {$distance > $worst} { set worst $distance }
        if {$distance > $limit} {
            incr violations
            if {$violations <= $listed} {
                say "$name violation: N+ point ([format_um $x 3], [format_um $y 3]) lies\
                    [format_um $distance 3] um from the nearest substrate tie"
            }
        }
    }
    if {$violations > $listed} { say "$name: [expr {$violations - $listed}] more violations not listed" }
    say "$name worst_um = [format_um $worst 3] violations = $violations"
    return [list $violations ok]
}

# Layers that must come together

proc layout_rules::check_layer_pairs {flat} {
    set missing {}
    foreach {cut below above} {
        CONT {} MET1 VIA1 MET1 MET2 VIA2 MET2 MET3 VIA3 MET3 MET4
        VIA4 MET4 MET5 VIA5 MET5 MET6 VIA6 MET6 MET7
    } {
        if {![dict exists $flat $cut]} { continue }
        foreach layer [list $below $above] {
            if {$layer ne "" && ![dict exists $flat $layer]} {
                lappend missing "$cut is drawn but $layer is absent"
            }
        }
    }
    return $missing
}

proc layout_rules::run {path} {
    variable wide_rules
    say "layout_rules: reading $path"
    set flat [read_layout $path]

    set missing [check_layer_pairs $flat]
    foreach message $missing { say "layout_rules: $message, so the metal checks are meaningless" }

    # measure LU.b, then every wide-line rule
    set violations 0
    set unchecked [llength $missing]
    lassign [check_latchup $flat] count status
    incr violations $count
    if {$status ne "ok"} { incr unchecked }
    set cache [dict create]
    foreach {name kit layer width run space} $wide_rules {
        incr violations [check_wide $name $kit $layer $width $run $space $flat cache]
    }

    if {$unchecked > 0} {
        say "layout_rules: FAILED, checks that could not run = $unchecked, violations = $violations"
        return 2
    }
    if {$violations > 0} {
        say "layout_rules: FAILED, violations = $violations"
        return 1
    }
    say "layout_rules: passed, violations = 0"
    return 0
}

proc layout_rules::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh layout_rules.tcl LAYOUT.cif"
        exit 2
    }
    if {[catch {run [lindex $arguments 0]} result]} {
        puts "layout_rules: error: $result"
        puts "layout_rules: FAILED, the layout could not be read"
        exit 2
    }
    exit $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    layout_rules::main $argv
}
