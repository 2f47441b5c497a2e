#!/usr/bin/env tclsh
# Schematic and symbol writer for the leaf cells

# Read a cell description (a SPICE .subckt of kit devices) and type it out as
# an xschem schematic with net labels on every pin, plus a box symbol. The
# comment lines above each device go beside it in the schematic.

set usage "usage: gen_schematic.tcl CELL.cir OUTDIR"
if {[llength $argv] != 2} { puts stderr $usage; exit 2 }
lassign $argv source outdir

# kit symbols: pin names, pin offsets, and the SPICE terminal order
array set kit {
    sg13_hv_nmos {sg13g2_pr/sg13_hv_nmos.sym {d 20 -30 g -20 0 s 20 30 b 20 0}}
    sg13_hv_pmos {sg13g2_pr/sg13_hv_pmos.sym {d 20 30 g -20 0 s 20 -30 b 20 0}}
    rsil         {sg13g2_pr/rsil.sym {p 0 -30 m 0 30}}
    rppd         {sg13g2_pr/rppd.sym {p 0 -30 m 0 30}}
    cap_cmim     {sg13g2_pr/cap_cmim.sym {c0 0 -30 c1 0 30}}
    cparasitic   {sg13g2_pr/cap_cpara.sym {c0 0 -30 c1 0 30}}
}

# diffusion geometry of a finger row, as the kit's own model computes it
proc diffusion {w ng} {
    set z1 0.34e-6
    set z2 0.38e-6
    set wf [expr {$w / $ng}]
    if {$ng % 2} {
        set a [expr {$wf * ($z1 + ($ng - 1) / 2.0 * $z2)}]
        set p [expr {2 * ($wf * (($ng - 1) / 2.0 + 1) + $z1 + ($ng - 1) / 2.0 * $z2)}]
        return [list $a $a $p $p]
    }
    set as [expr {$wf * (2 * $z1 + max(0, ($ng - 2) / 2.0) * $z2)}]
    set ad [expr {$wf * $z2 / 2.0 * $ng}]
    set ps [expr {2 * ($wf * (2 + max($ng - 2, 0) / 2.0) + 2 * $z1 + max($ng - 2, 0) / 2.0 * $z2)}]
    set pd [expr {($wf + $z2) * $ng}]
    return [list $as $ad $ps $pd]
}

proc si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $text -> number unit]} {
        error "cannot read the number $text"
    }
    if {$unit eq ""} { return $number }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

proc fmt {value} { return [format %.4g $value] }

# read the description
set cell ""
set ports {}
set devices {}
set notes {}
set handle [open $source]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq ""} { continue }
    if {[string index $line 0] eq "*"} {
        lappend notes [string trim [string range $line 1 end]]
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    switch -nocase -glob -- [lindex $words 0] {
        .subckt {
            set cell [lindex $words 1]
            set ports [lrange $words 2 end]
            set notes {}
        }
        .ends { break }
        x* {
            set params {}
            set terminals {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] $value
                } else {
                    lappend terminals $word
                }
            }
            set model [lindex $terminals end]
            set terminals [lrange $terminals 0 end-1]
            if {![info exists kit($model)]} {
                error "$source: [lindex $words 0] uses $model, which is no kit device"
            }
            lappend devices [list [lindex $words 0] $model $terminals $params [join $notes " "]]
            set notes {}
        }
        default { error "$source: cannot read the line: $line" }
    }
}
close $handle
if {$cell eq ""} { error "$source: no .subckt line" }
puts "gen_schematic: $cell, [llength $ports] ports, [llength $devices] devices"

# write the schematic
set header "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
set out [list $header]
lappend out "T {$cell: typed out by xschem/gen_schematic.tcl from cells/$cell.cir; edit that file, not this one} -40 -160 0 0 0.4 0.4 {}"
set y -60
foreach port $ports {
    lappend out "C {iopin.sym} -120 $y 0 0 {name=p_$port lab=$port}"
    incr y 20
}
set column 0
set row 0
foreach device $devices {
    lassign $device name model terminals params note
    lassign $kit($model) symbol pins
    set x [expr {200 + $column * 700}]
    set y [expr {$row * 200}]
    set attributes "name=[string range $name 1 end] model=$model spiceprefix=X"
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            set w [dict get $params w]
            set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            lassign [diffusion [si $w] $ng] as ad ps pd
            append attributes " w=$w l=[dict get $params l] ng=$ng m=1"
            append attributes " as=[fmt $as] ad=[fmt $ad] ps=[fmt $ps] pd=[fmt $pd]"
            append attributes { format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
        }
        rsil - rppd {
            set body [lindex $terminals 2]
            set terminals [lrange $terminals 0 1]
            set b [expr {[dict exists $params b] ? [dict get $params b] : 0}]
            append attributes " w=[dict get $params w] l=[dict get $params l] b=$b m=1 body=$body"
        }
        cap_cmim {
            append attributes " w=[dict get $params w] l=[dict get $params l] m=1"
        }
        cparasitic {
            append attributes " C=[dict get $params c]"
        }
    }
    lappend out "C {$symbol} $x $y 0 0 {$attributes}"
    foreach {pin dx dy} $pins terminal $terminals {
        if {$terminal eq ""} { error "$source: $name has too few terminals" }
        lappend out "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=l_[string range $name 1 end]_$pin lab=$terminal}"
    }
    if {$note ne ""} {
        lappend out "T {[string map {\{ ( \} )} $note]} [expr {$x + 130}] [expr {$y - 30}] 0 0 0.25 0.25 {}"
    }
    incr column
    if {$column == 3} { set column 0; incr row }
}
set handle [open [file join $outdir $cell.sch] w]
puts $handle [join $out \n]
close $handle

# write the symbol: inputs on the left, the rest on the right
set half [expr {([llength $ports] + 1) / 2}]
set height [expr {max(2, $half) * 20 + 20}]
set sym [list "v {xschem version=3.4.7 file_version=1.2}"]
lappend sym "G {}" "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}"
lappend sym "L 4 -80 -20 80 -20 {}" "L 4 80 -20 80 $height {}" "L 4 80 $height -80 $height {}" "L 4 -80 $height -80 -20 {}"
lappend sym "T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}" "T {@name} 0 [expr {$height + 5}] 0 0 0.25 0.25 {hcenter=true}"
set index 0
foreach port $ports {
    if {$index < $half} {
        set x -100
        set y [expr {$index * 20}]
        lappend sym "L 4 -100 $y -80 $y {}" "T {$port} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
    } else {
        set x 100
        set y [expr {($index - $half) * 20}]
        lappend sym "L 4 80 $y 100 $y {}" "T {$port} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}"
    }
    lappend sym "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}"
    incr index
}
set handle [open [file join $outdir $cell.sym] w]
puts $handle [join $sym \n]
close $handle
