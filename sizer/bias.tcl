# ----------------------------------------------------------------------------
# bias.tcl: bias block sizing and schematic runs
# ----------------------------------------------------------------------------
namespace eval ::nq::bias {
    variable benches [file join [file dirname [file dirname [file normalize [info script]]]] benches]
    variable lock    [file join [file dirname [file dirname [file normalize [info script]]]] signoff nervequad.limits.toml]
    variable ports   {VDD VSS VAG}
    variable checks  {bias bias_startup vag_zout}
}

proc ::nq::bias::fail {message} {
    error "size: bias: $message"
}

proc ::nq::bias::target {design key} {
    ::nq::target_of $design bias $key
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
# The replica sets VAG for the CCII's input pair, so it must be the
# group of the law that the CCII was sized for.
proc ::nq::bias::cell {design units} {
    set replica  [target $design replica]
    set resistor [target $design resistor]
    set devices  [target $design device]
    set passives [target $design passive]
    if {[catch {dict size $devices}] || [catch {dict size $passives}]} {
        fail "device and passive targets must be lists of keys and values"
    }
    if {![dict exists $devices $replica]} {
        fail "replica group $replica is not a device"
    }
    if {![dict exists $passives $resistor]} {
        fail "resistor group $resistor is not a passive"
    }
    set law [dict get $design law]
    set entry [dict get $devices $replica]
    foreach key {unit fingers} {
        if {![dict exists $entry $key] || [dict get $entry $key] ne [dict get $law $key]} {
            fail "replica $replica has $key '[expr {[dict exists $entry $key] ? [dict get $entry $key] : ""}]', the CCII's law needs '[dict get $law $key]'"
        }
    }
    if {![::nq::design::positive_integer $units]} {
        fail "resistor units '$units' is not a whole number of 1 or more"
    }

    dict for {device entry} $devices {
        if {[dict exists $entry unit] && [dict exists $design unit [dict get $entry unit]]} {
            set unit [dict get $entry unit]
            set body [expr {[dict exists $design unit $unit body] ? [dict get $design unit $unit body] : "rail"}]
            if {[::nq::design::kind $design $unit] eq "nmos" && $body eq "rail"
                    && [dict exists $entry s] && [dict get $entry s] ne "VSS"} {
                fail "device $device of unit $unit has its body on VSS, so its source must be VSS, not [dict get $entry s]"
            }
        }
    }
    set cell [dict create ports $::nq::bias::ports device $devices passive $passives]
    dict set cell passive $resistor units $units
    dict for {part entry} [dict get $cell passive] {
        if {![dict exists $entry units]} {
            fail "passive $part has no units"
        }
    }
    dict set design cell bias $cell
    ::nq::design::check_cell "target bias" $design bias
    return $design
}

# ----------------------------------------------------------------------------
# Resistor choice
# ----------------------------------------------------------------------------
# The largest resistor whose replica current, with the kit's tc applied,
# still reaches the law at the cold corner. A larger resistor only lowers
# the current, so this is the least current that holds the cold window.
proc ::nq::bias::choose {currents need} {
    if {[catch {dict size $currents}] || [dict size $currents] == 0} {
        fail "no resistor candidates to choose from"
    }
    if {![string is double -strict $need] || !($need > 0)} {
        fail "law current '$need' is not a positive number"
    }
    set best ""
    set nearest ""
    dict for {units current} $currents {
        if {![::nq::design::positive_integer $units]} {
            fail "resistor candidate '$units' is not a whole number of units"
        }
        if {![string is double -strict $current] || !($current > 0)} {
            fail "resistor candidate $units: replica current '$current' is not a positive number"
        }
        if {$current >= $need && ($best eq "" || $units > $best)} {
            set best $units
        }
        if {$nearest eq "" || $current > [dict get $currents $nearest]} {
            set nearest $units
        }
    }
    if {$best eq ""} {
        fail [format "no resistor reaches the law's %.2f nA at the cold corner; %d units give %.2f nA" \
            [expr {$need * 1e9}] $nearest [expr {[dict get $currents $nearest] * 1e9}]]
    }
    return $best
}

# Resistor scale of the silicon estimate at a temperature
proc ::nq::bias::res_scale {temp tables} {
    expr {[::nq::passive::silicon_r 1.0 $temp tt $tables]}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Law runs at the cold corner, one per candidate, simulated and with tc
proc ::nq::bias::law_runs {design tables root folder workers source} {
    lassign [target $design choice_corner] process vdd temp
    set scale [res_scale $temp $tables]
    set replica [dict get $design law fingers]
    set decks {}
    foreach units [target $design r_units] {
        set sized [cell $design $units]
        set run [file join $folder law_$units]
        file mkdir $run
        set netlist [::nq::write_text [file join $run bias.spice] \
            [::nq::netlist::cell $sized bias $source [dict create res $scale]]]
        ::nq::ngspice::write_deck $run [file join $root benches bias_law.sp] \
            [::nq::ngspice::header $process $temp $vdd [list $netlist]]
        lappend decks $run
    }
    ::nq::ngspice::pool $decks $workers "bias law"
    set currents [dict create]
    foreach units [target $design r_units] {
        set figures [::nq::ngspice::figures [file join $folder law_$units]]
        if {![dict exists $figures rep_finger_na]} {
            fail "law run of $units units printed no replica current"
        }
        dict set currents $units [expr {$replica * [dict get $figures rep_finger_na] * 1e-9}]
    }
    return $currents
}

# Corner runs of the bias benches on the schematic. The rc corners need
# the kit's passive sections, which only sign-off applies, so they stay out.
proc ::nq::bias::corner_runs {design root folder workers source} {
    variable lock
    variable checks
    set netlist [::nq::write_text [file join $folder bias.spice] [::nq::netlist::cell $design bias $source]]
    set decks {}
    set plan {}
    dict for {corner setting} [::nq::lock::corners $lock] {
        if {[dict get $setting res] ne "" || [dict get $setting cap] ne ""} {
            continue
        }
        dict with setting {}
        foreach bench $checks {
            set run [file join $folder ${bench}_$corner]
            ::nq::ngspice::write_deck $run [file join $root benches $bench.sp] \
                [::nq::ngspice::header $process $temp $vdd [list $netlist]]
            lappend decks $run
        }
        lappend plan $corner
    }
    lassign [target $design startup_corner] process vdd temp
    set run [file join $folder bias_startup_cold]
    ::nq::ngspice::write_deck $run [file join $root benches bias_startup.sp] \
        [::nq::ngspice::header $process $temp $vdd [list $netlist]]
    lappend decks $run
    ::nq::ngspice::pool $decks $workers "bias corners"

    set measured [dict create]
    foreach corner [concat $plan cold] {
        set figures [dict create]
        foreach bench $checks {
            if {$corner eq "cold" && $bench ne "bias_startup"} {
                continue
            }
            set figures [dict merge $figures [::nq::ngspice::figures [file join $folder ${bench}_$corner]]]
        }
        dict set measured $corner $figures
    }
    return $measured
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Worst signed figure over the corners, by magnitude
proc ::nq::bias::worst {measured name} {
    set worst ""
    dict for {corner figures} $measured {
        if {![dict exists $figures $name]} {
            continue
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            fail "$corner: $name = '$value' is not a number"
        }
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    if {$worst eq ""} {
        fail "no corner printed $name"
    }
    return $worst
}

# Rows of the bias runs that miss, one line each. The VAG impedance is
# held to a fraction of the filter's resistance.
proc ::nq::bias::misses {design measured resistance} {
    variable lock
    set change_max [::nq::lock::limit $lock bias_change max]
    set change_min [::nq::lock::limit $lock bias_change min]
    set limits [list \
        change_pct    $change_min $change_max \
        start_idd_pct [expr {-[number $design startup_limit]}] [number $design startup_limit] \
        start_vag_pct [expr {-[number $design startup_limit]}] [number $design startup_limit] \
        zout_kohm     0 [expr {[number $design zout_fraction] * $resistance * 1e-3}]]
    set misses {}
    foreach {name low high} $limits {
        dict for {corner figures} $measured {
            if {![dict exists $figures $name]} {
                continue
            }
            set value [dict get $figures $name]
            if {![string is double -strict $value]} {
                fail "$corner: $name = '$value' is not a number"
            }
            if {$value < $low || $value > $high} {
                lappend misses [list $name $corner $value]
            }
        }
    }
    return $misses
}

proc ::nq::bias::number {design key} {
    ::nq::number_of $design bias $key
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
proc ::nq::bias::size {ccii tables root out workers source} {
    set folder [file join $out build runs bias]
    file delete -force $folder
    file mkdir $folder

    set currents [law_runs $ccii $tables $root $folder $workers $source]
    lassign [target $ccii choice_corner] process vdd temp
    set need [::nq::ccii::law $ccii $temp]
    set units [choose $currents $need]
    set sized [cell $ccii $units]
    dict set sized choice [dict create need $need currents $currents units $units]

    dict set sized measured bias [corner_runs $sized $root $folder $workers $source]
    dict set sized misses {}
    return $sized
}

proc ::nq::bias::report {design} {
    set choice [dict get $design choice]
    puts [format "size: bias law at the cold corner %.2f nA" [expr {[dict get $choice need] * 1e9}]]
    dict for {units current} [dict get $choice currents] {
        puts [format "size: bias %3d res_unit %8.2f nA with tc%s" $units [expr {$current * 1e9}] \
            [expr {$units == [dict get $choice units] ? ", chosen" : ""}]]
    }
    puts [format "size: %-8s %9s %9s %9s %10s %10s %9s" corner "Idd uA" "VAG mV" "change %" "start Idd %" "start VAG %" "Zout kohm"]
    dict for {corner figures} [dict get $design measured bias] {
        set row [list $corner]
        foreach name {idd_ua vag_mv change_pct start_idd_pct start_vag_pct zout_kohm} {
            lappend row [expr {[dict exists $figures $name] ? [format %.3f [dict get $figures $name]] : "-"}]
        }
        puts [format "size: %-8s %9s %9s %9s %10s %10s %9s" {*}$row]
    }
    foreach miss [dict get $design misses] {
        lassign $miss name corner value
        puts "size: bias misses $name at $corner ($value)"
    }
}

# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------
proc ::nq::bias::write_result {design path source} {
    set lines [::nq::result_head $design $path bias sizer/bias.tcl $source \
        "The netlist and\n# layout steps read only this file."]
    set cell [dict get $design cell bias]
    lappend lines [list dict set design cell bias ports [dict get $cell ports]]
    dict for {device entry} [dict get $cell device] {
        lappend lines [list dict set design cell bias device $device $entry]
    }
    dict for {part entry} [dict get $cell passive] {
        lappend lines [list dict set design cell bias passive $part $entry]
    }
    lappend lines ""
    lappend lines [list dict set design law [dict get $design law]]
    lappend lines [list dict set design target bias [dict get $design target bias]]
    lappend lines [list dict set design choice [dict get $design choice]]
    dict for {corner figures} [dict get $design measured bias] {
        lappend lines [list dict set design measured bias $corner $figures]
    }
    lappend lines [list dict set design misses [dict get $design misses]]
    ::nq::write_text $path "[join $lines \n]\n"
}
