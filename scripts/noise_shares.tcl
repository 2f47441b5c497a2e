#!/usr/bin/env tclsh
# Noise shares of the tia's blocks

source [file join [file dirname [info script]] stress.tcl]

namespace eval shares {
    variable groups {feedback range_branch input_clamp level_shifter input_pair loads cascodes tail dummies boosters booster_caps cmfb bias photodiode_bench vcm_bench}
}

# read the integrated input noise of every device: dict path -> A rms
proc shares::devices {path} {
    if {![file readable $path]} { error "noise_shares: no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set total ""
    set found {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "onoise_total*" $line]} { continue }
        if {![regexp {^inoise_total(\S*) = (\S+)$} $line -> name value] && ![regexp {^inoise_total(_.*?) = (\S+)$} $line -> name value]} {
            error "noise_shares: unreadable line '$line'"
        }
        if {![string is double -strict $value] || $value < 0} { error "noise_shares: bad value in '$line'" }
        if {$name eq ""} { set total $value; continue }
        set name [string range $name 1 end]

        # keep one total a device, not the parts of its models
        if {[regexp {^n\.(.+)\.(nsg13_hv_[np]mos|nr1)$} $name -> device]} {
            dict set found $device $value
        } elseif {[regexp {^r\.(\S+?)(\.r1)?$} $name -> device] && ![regexp {_(thermal|1overf)$} $name]} {
            dict set found $device $value
        }
    }
    if {$total eq ""} { error "noise_shares: no inoise_total in $path" }
    if {[dict size $found] == 0} { error "noise_shares: no device totals in $path" }

    # the device totals must add up in power to the whole
    set power 0.0
    dict for {device value} $found { set power [expr {$power + $value * $value}] }
    if {abs(sqrt($power) / $total - 1) > 0.02} {
        error [format "noise_shares: device totals add to %.4g A against %.4g A" [expr {sqrt($power)}] $total]
    }
    return [list $total $found]
}

# terminals of every device of the extracted ota_amp: dict name -> {model nets}
proc shares::ota_devices {path} {
    set subckts [stress::subckts [list $path]]
    if {![dict exists $subckts ota_amp]} { error "noise_shares: no extracted ota_amp in $path" }
    set found {}
    foreach words [lindex [dict get $subckts ota_amp] 1] {
        if {[string index [lindex $words 0] 0] ne "x"} { continue }
        set nets [lsearch -all -inline -not [lrange $words 1 end] *=*]
        dict set found [lindex $words 0] [list [lindex $nets end] [lrange $nets 0 end-1]]
    }
    if {[dict size $found] == 0} { error "noise_shares: no devices in the ota_amp of $path" }
    return $found
}

# group of one ota_amp device by its terminals
proc shares::ota_group {model nets} {
    if {$model eq "cap_cmim"} { return booster_caps }
    lassign $nets drain gate source
    if {$gate in {vss vdd} && $drain eq $source} { return dummies }
    if {$model eq "sg13_hv_nmos" && $gate in {inp inn}} { return input_pair }
    if {$gate eq "vbn" && "xcore_tail" in [list $drain $source]} { return tail }
    if {$model eq "sg13_hv_pmos" && $gate in {vbp vcmfb} && ($drain in {sp_p sp_n} || $source in {sp_p sp_n})} { return loads }
    if {$gate in {gn_p gn_n gp_p gp_n}} { return cascodes }
    return boosters
}

# A rms of each group: dict group -> value
proc shares::group {devices ota} {
    variable groups
    set power {}
    foreach name $groups { dict set power $name 0.0 }
    dict for {device value} $devices {
        if {[regexp {^xfe\.xdut\.xfb_[pn]\.} $device]} {
            set name feedback
        } elseif {[regexp {^xfe\.xdut\.xfb2_[pn]\.} $device]} {
            set name range_branch
        } elseif {[regexp {^xfe\.xdut\.xclamp\.} $device]} {
            set name input_clamp
        } elseif {[regexp {^xfe\.xdut\.xshift\.} $device]} {
            set name level_shifter
        } elseif {[regexp {^xfe\.rpd_[pn]$} $device]} {
            set name photodiode_bench
        } elseif {$device eq "xfe.rvcm"} {
            set name vcm_bench
        } elseif {[regexp {^xfe\.xdut\.xota\.xcmfb\.} $device]} {
            set name cmfb
        } elseif {[regexp {^xfe\.xdut\.xota\.xbias\.} $device]} {
            set name bias
        } elseif {[regexp {^xfe\.xdut\.xota\.xamp\.(x[0-9]+)$} $device -> local]} {
            if {![dict exists $ota $local]} { error "noise_shares: $local is not a device of the extracted ota_amp" }
            set name [ota_group {*}[dict get $ota $local]]
        } else {
            error "noise_shares: no group for $device"
        }
        dict set power $name [expr {[dict get $power $name] + $value * $value}]
    }
    set result {}
    dict for {name value} $power { dict set result $name [expr {sqrt($value)}] }
    return $result
}

# print each group in nA rms and as a share of the power
proc shares::report {noise_file cells_file} {
    lassign [devices $noise_file] total found
    set result [group $found [ota_devices $cells_file]]
    puts [format "total_na = %.6g" [expr {$total * 1e9}]]
    dict for {name value} $result {
        puts [format "%s_na = %.6g" $name [expr {$value * 1e9}]]
        puts [format "%s_share_pct = %.6g" $name [expr {100 * $value * $value / ($total * $total)}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "noise_shares: SIGNOFF_DIR is not set" }
    shares::report [file join $::env(SIGNOFF_DIR) noise_shares.txt] [file join $::env(SIGNOFF_DIR) cells.spice]
}
