# ----------------------------------------------------------------------------
# bias.tcl: bias block sizing and schematic runs
# ----------------------------------------------------------------------------
namespace eval ::nq::bias {
    variable benches [file join [file dirname [file dirname [file normalize [info script]]]] benches]
    variable lock    [file join [file dirname [file dirname [file normalize [info script]]]] signoff nervequad.limits.toml]
    variable ports   {VDD VSS VAG HOLD}
    variable checks  {bias vag_zout}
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
proc ::nq::bias::cell {design units {hold {}}} {
    set replica  [target $design replica]
    set resistor [target $design resistor]
    set release  [target $design release]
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
    if {![dict exists $passives $release]} {
        fail "release capacitor $release is not a passive"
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
    # The release only delays the hold, so the law runs take the first
    # candidate.
    if {$hold eq ""} {
        set hold [lindex [target $design release_units] 0]
    }
    if {![::nq::design::positive_integer $hold]} {
        fail "release units '$hold' is not a whole number of 1 or more"
    }
    set cell [dict create ports $::nq::bias::ports device $devices passive $passives]
    dict set cell passive $resistor units $units
    dict set cell passive $release units $hold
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
# The largest resistor whose simulated replica current still reaches the
# law at the cold corner, because the CCII was sized and is signed off on
# the law as simulated. A larger resistor only lowers the current, so this
# is the least current that holds the cold window.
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
# Law runs at the cold corner, one per candidate as simulated and one with
# the kit's tc on every resistor body, which ngspice drops
proc ::nq::bias::law_runs {design tables root folder workers source} {
    lassign [target $design choice_corner] process vdd temp
    set scales [dict create sim 1.0 tc [res_scale $temp $tables]]
    set replica [dict get $design law fingers]
    set decks {}
    foreach units [target $design r_units] {
        set sized [cell $design $units]
        dict for {kind scale} $scales {
            set run [file join $folder law_${kind}_$units]
            file mkdir $run
            set netlist [::nq::write_text [file join $run bias.spice] \
                [::nq::netlist::cell $sized bias $source [dict create res $scale]]]
            ::nq::ngspice::write_deck $run [file join $root benches bias_law.sp] \
                [::nq::ngspice::header $process $temp $vdd [list $netlist]]
            lappend decks $run
        }
    }
    ::nq::ngspice::pool $decks $workers "bias law"
    set currents [dict create]
    foreach units [target $design r_units] {
        foreach kind [dict keys $scales] {
            set figures [::nq::ngspice::figures [file join $folder law_${kind}_$units]]
            if {![dict exists $figures rep_finger_na]} {
                fail "law run of $units units printed no replica current"
            }
            dict set currents $kind $units [expr {$replica * [dict get $figures rep_finger_na] * 1e-9}]
        }
    }
    return $currents
}

# Supply current at the hot corner as simulated and with the kit's tc,
# the two currents of the budget at 85 C
proc ::nq::bias::hot_runs {design tables root folder workers source} {
    lassign [target $design hot_corner] process vdd temp
    set decks {}
    foreach {kind scale} [list sim 1.0 tc [res_scale $temp $tables]] {
        set run [file join $folder hot_$kind]
        file mkdir $run
        set netlist [::nq::write_text [file join $run bias.spice] \
            [::nq::netlist::cell $design bias $source [dict create res $scale]]]
        ::nq::ngspice::write_deck $run [file join $root benches bias_law.sp] \
            [::nq::ngspice::header $process $temp $vdd [list $netlist]]
        lappend decks $run
    }
    ::nq::ngspice::pool $decks $workers "bias hot"
    set result [dict create]
    foreach kind {sim tc} {
        set figures [::nq::ngspice::figures [file join $folder hot_$kind]]
        foreach name {idd_ua rep_finger_na} {
            if {![dict exists $figures $name]} {
                fail "hot run $kind printed no $name"
            }
            dict set result $kind $name [dict get $figures $name]
        }
    }
    return $result
}

# Release runs of every candidate: the slow ramp at the hold corner, and
# both ramps at the release corner, where the later release counts
proc ::nq::bias::release_runs {design units root folder workers source} {
    set slow [number $design release_ramp]
    set decks {}
    set plan {}
    foreach candidate [target $design release_units] {
        set sized [cell $design $units $candidate]
        foreach {kind key ramp} [list hold hold_corner $slow release release_corner $slow \
                fast release_corner [expr {$slow / 10.0}]] {
            lassign [target $design $key] process vdd temp
            set run [file join $folder release_${kind}_$candidate]
            file mkdir $run
            set netlist [::nq::write_text [file join $run bias.spice] \
                [::nq::netlist::cell $sized bias $source]]
            ::nq::ngspice::write_deck $run [file join $root benches bias_release.sp] \
                [::nq::ngspice::header $process $temp $vdd [list $netlist] [dict create tramp $ramp]]
            lappend decks $run
            lappend plan $candidate $kind $run
        }
    }
    ::nq::ngspice::pool $decks $workers "bias release"
    set result [dict create]
    foreach {candidate kind run} $plan {
        set figures [::nq::ngspice::figures $run]
        set name [expr {$kind eq "hold" ? "hold_ms" : "release_ms"}]
        if {![dict exists $figures $name]} {
            fail "release run $kind of $candidate units printed no $name"
        }
        dict set result $candidate $kind [dict get $figures $name]
    }
    dict for {candidate entry} $result {
        set slow_release [dict get $entry release]
        set fast_release [dict get $entry fast]
        if {$slow_release >= 0 && ($fast_release < 0 || $fast_release > $slow_release)} {
            dict set result $candidate release $fast_release
        }
        dict unset result $candidate fast
    }
    return $result
}

# The fewest units whose hold at the hold corner lasts hold_min after VAG
# is up and whose hold at the release corner lets go within release_max of
# the end of the ramp. A release of -1 never let go within its run.
proc ::nq::bias::choose_release {runs hold_min release_max} {
    if {[catch {dict size $runs}] || [dict size $runs] == 0} {
        fail "no release candidates to choose from"
    }
    foreach {name value} [list hold_min $hold_min release_max $release_max] {
        if {![string is double -strict $value] || !($value > 0)} {
            fail "$name '$value' is not a positive time"
        }
    }
    set best ""
    set reasons {}
    dict for {units entry} $runs {
        if {![::nq::design::positive_integer $units]} {
            fail "release candidate '$units' is not a whole number of units"
        }
        # string is double takes nan and inf, which expr refuses
        foreach kind {hold release} {
            set value ""
            if {[dict exists $entry $kind]} {
                set value [dict get $entry $kind]
            }
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                fail "release candidate $units: $kind '$value' is not a number"
            }
        }
        set hold [expr {[dict get $entry hold] * 1e-3}]
        set release [expr {[dict get $entry release] * 1e-3}]
        if {$release < 0} {
            lappend reasons [format "%d units never let go" $units]
        } elseif {$hold < $hold_min} {
            lappend reasons [format "%d units hold %.2f ms" $units [expr {$hold * 1e3}]]
        } elseif {$release > $release_max} {
            lappend reasons [format "%d units let go after %.2f ms" $units [expr {$release * 1e3}]]
        } elseif {$best eq "" || $units < $best} {
            set best $units
        }
    }
    if {$best eq ""} {
        fail [format "no release capacitor holds %.2f ms and lets go within %.2f ms: %s" \
            [expr {$hold_min * 1e3}] [expr {$release_max * 1e3}] [join $reasons ", "]]
    }
    return $best
}

# Total at the hot corner, CCII and bias. The CCII's branches copy the
# replica, so its current with tc scales with the replica's.
proc ::nq::bias::budget {bias ccii_ua} {
    set hot [dict get $bias hot]
    foreach value [list $ccii_ua [dict get $hot sim idd_ua] [dict get $hot tc idd_ua] \
            [dict get $hot sim rep_finger_na] [dict get $hot tc rep_finger_na]] {
        if {![string is double -strict $value] || !($value > 0)} {
            fail "hot budget: '$value' is not a positive current"
        }
    }
    set ratio [expr {[dict get $hot tc rep_finger_na] / [dict get $hot sim rep_finger_na]}]
    set ccii_tc [expr {$ccii_ua * $ratio}]
    dict create \
        ccii_ua     $ccii_ua \
        bias_ua     [dict get $hot sim idd_ua] \
        total_ua    [expr {$ccii_ua + [dict get $hot sim idd_ua]}] \
        ccii_tc_ua  $ccii_tc \
        bias_tc_ua  [dict get $hot tc idd_ua] \
        total_tc_ua [expr {$ccii_tc + [dict get $hot tc idd_ua]}] \
        limit_ua    [number $bias hot_total]
}

# Corner runs of the bias benches on the schematic, and the start-up at
# its slowest point. The rc corners need the kit's passive sections, which
# only sign-off applies, and sign-off runs the start-up at every corner.
proc ::nq::bias::corner_runs {design root folder workers source} {
    variable lock
    variable checks
    set netlist [::nq::write_text [file join $folder bias.spice] [::nq::netlist::cell $design bias $source]]
    set decks {}
    set plan {}
    dict for {corner setting} [::nq::lock::device_corners $lock] {
        lassign $setting process vdd temp
        foreach bench $checks {
            set run [file join $folder ${bench}_$corner]
            ::nq::ngspice::write_deck $run [file join $root benches $bench.sp] \
                [::nq::ngspice::header $process $temp $vdd [list $netlist]]
            lappend decks $run
        }
        lappend plan $corner
    }
    set setting [dict get [::nq::lock::corners $lock] tt]
    set hand [file join $folder hand_tt]
    ::nq::ngspice::place_deck $hand [hand_deck $design] \
        [::nq::ngspice::header [dict get $setting process] [dict get $setting temp] [dict get $setting vdd] [list $netlist]]
    lappend decks $hand

    lassign [target $design startup_corner] process vdd temp
    set run [file join $folder bias_startup_cold]
    ::nq::ngspice::write_deck $run [file join $root benches bias_startup.sp] \
        [::nq::ngspice::header $process $temp $vdd [list $netlist]]
    lappend decks $run
    ::nq::ngspice::pool $decks $workers "bias corners"

    set measured [dict create]
    foreach corner $plan {
        set figures [dict create]
        foreach bench $checks {
            set figures [dict merge $figures [::nq::ngspice::figures [file join $folder ${bench}_$corner]]]
        }
        dict set measured $corner $figures
    }
    dict set measured startup [::nq::ngspice::figures $run]
    dict set measured hand [::nq::ngspice::figures $hand]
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
# held to a fraction of the filter's resistance, and the simulated total
# at the hot corner to the budget.
proc ::nq::bias::misses {design measured resistance {budget {}}} {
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
    if {[dict exists $design hand]} {
        set error [dict get $design hand err_pct]
        if {![string is double -strict $error] || abs($error) > [number $design hand_tolerance]} {
            lappend misses [list hand_err_pct tt $error]
        }
    }
    if {[dict size $budget] > 0 && [dict get $budget total_ua] > [dict get $budget limit_ua]} {
        lappend misses [list total_ua hot [dict get $budget total_ua]]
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
    set units [choose [dict get $currents sim] $need]
    set runs [release_runs $ccii $units $root $folder $workers $source]
    set hold [choose_release $runs [number $ccii hold_min] [number $ccii release_max]]
    set sized [cell $ccii $units $hold]
    dict set sized choice [dict create need $need units $units \
        currents [dict get $currents sim] silicon [dict get $currents tc]]
    dict set sized release [dict create units $hold runs $runs]

    set measured [corner_runs $sized $root $folder $workers $source]
    set z [hand_zout $sized [dict get $measured hand] $tables]
    set simulated [dict get $measured tt zout_kohm]
    dict set sized hand [dict create hand_kohm [expr {$z * 1e-3}] sim_kohm $simulated \
        err_pct [expr {100.0 * ($z * 1e-3 - $simulated) / $simulated}]]
    dict set sized measured bias [dict remove $measured hand]
    dict set sized hot [hot_runs $sized $tables $root $folder $workers $source]
    dict set sized misses {}
    return $sized
}

proc ::nq::bias::report {design} {
    set choice [dict get $design choice]
    puts [format "size: bias law at the cold corner %.2f nA" [expr {[dict get $choice need] * 1e9}]]
    dict for {units current} [dict get $choice currents] {
        puts [format "size: bias %3d res_unit %8.2f nA simulated %8.2f nA with tc%s" $units \
            [expr {$current * 1e9}] [expr {[dict get $choice silicon $units] * 1e9}] \
            [expr {$units == [dict get $choice units] ? ", chosen" : ""}]]
    }
    set release [dict get $design release]
    dict for {units entry} [dict get $release runs] {
        puts [format "size: release %3d mim_unit, hold %6.2f ms at the hold corner, lets go %6.2f ms after the ramp at the release corner%s" \
            $units [dict get $entry hold] [dict get $entry release] \
            [expr {$units == [dict get $release units] ? ", chosen" : ""}]]
    }
    puts [format "size: %-8s %9s %9s %9s %10s %10s %9s" corner "Idd uA" "VAG mV" "change %" "start Idd %" "start VAG %" "Zout kohm"]
    dict for {corner figures} [dict get $design measured bias] {
        set row [list $corner]
        foreach name {idd_ua vag_mv change_pct start_idd_pct start_vag_pct zout_kohm} {
            lappend row [expr {[dict exists $figures $name] ? [format %.3f [dict get $figures $name]] : "-"}]
        }
        puts [format "size: %-8s %9s %9s %9s %10s %10s %9s" {*}$row]
    }
    if {[dict exists $design hand]} {
        dict with design hand {}
        puts [format "size: VAG impedance at tt, 10 kHz: %.3f kohm by hand, %.3f kohm simulated, %+.1f %%" $hand_kohm $sim_kohm $err_pct]
    }
    if {[dict exists $design budget]} {
        dict with design budget {}
        puts [format "size: hot total %.3f uA simulated (CCII %.3f, bias %.3f), %.3f uA with tc (CCII %.3f, bias %.3f), limit %.1f uA" \
            $total_ua $ccii_ua $bias_ua $total_tc_ua $ccii_tc_ua $bias_tc_ua $limit_ua]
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
    lappend lines [list dict set design release [dict get $design release]]
    lappend lines [list dict set design hot [dict get $design hot]]
    lappend lines [list dict set design hand [dict get $design hand]]
    if {[dict exists $design budget]} {
        lappend lines [list dict set design budget [dict get $design budget]]
    }
    dict for {corner figures} [dict get $design measured bias] {
        lappend lines [list dict set design measured bias $corner $figures]
    }
    lappend lines [list dict set design misses [dict get $design misses]]
    ::nq::write_text $path "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Hand calculation of the VAG impedance
# ----------------------------------------------------------------------------
# Nodal equations of the buffer at one frequency, from the operating point
# of one finger of each group. Each finger is gm (vg - vs) + gmbs (vb - vs)
# + gds (vd - vs), with cgg + cbb + 2 cgb from a DTMOS gate and well to
# ground (cgg alone where the body is a rail), capbs from body to source and
# capbd from drain to body. The nets of hand_ground are AC ground, because
# the reference behind them is far slower than the buffer.
proc ::nq::bias::hand_devices {design} {
    set ground [target $design hand_ground]
    set cell [dict get $design cell bias]
    set devices {}
    dict for {device entry} [dict get $cell device] {
        set body [::nq::netlist::body $design [dict get $entry unit] $entry]
        foreach net [list [dict get $entry d] [dict get $entry g] [dict get $entry s] $body] {
            if {$net ni $ground} {
                lappend devices $device
                break
            }
        }
    }
    if {[llength $devices] == 0} {
        fail "hand calculation: every device sits on the AC ground nets"
    }
    return $devices
}

# Operating-point deck for one finger of each group, written here
proc ::nq::bias::hand_deck {design} {
    set lines [list "* vag_hand: one finger of each buffer group, heavy load of vag_zout.sp" \
        "Vdd   vdd  0    {vdd}" "Xbias vdd  0    vag  vag  bias" "Rload vag  ret  250k" "Vret  ret  0    0" \
        ".control" "set num_threads=1" "op" "let vret = v(vag) + 0.05" "alter vret dc = \$&vret"]
    set probes {}
    foreach device [hand_devices $design] {
        set unit [dict get $design cell bias device $device unit]
        set kind [expr {[::nq::design::kind $design $unit] eq "pmos" ? "pfet" : "nfet"}]
        foreach parameter {gm gmbs gds cgg cbb cgb capbs capbd} {
            lappend probes [list $device $parameter "@m.xbias.x[string tolower $device]_0.msky130_fd_pr__${kind}_01v8_lvt\[$parameter\]"]
        }
    }
    lappend lines "save all [join [lmap probe $probes {lindex $probe 2}]]" "op"
    foreach probe $probes {
        lassign $probe device parameter vector
        lappend lines "let p = $vector" "echo \"[string tolower $device]_$parameter = \$&p\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Complex numbers as {real imaginary}
proc ::nq::bias::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::nq::bias::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc ::nq::bias::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Gaussian elimination with partial pivoting
proc ::nq::bias::csolve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {[cabs [lindex $matrix $row $column]] > [cabs [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        foreach name {matrix vector} {
            set swap [lindex [set $name] $column]
            lset $name $column [lindex [set $name] $pivot]
            lset $name $pivot $swap
        }
        set head [lindex $matrix $column $column]
        if {[cabs $head] == 0.0} {
            fail "hand calculation: the nodal equations are singular"
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [cdiv [lindex $matrix $row $column] $head]
            for {set k $column} {$k < $size} {incr k} {
                lassign [lindex $matrix $row $k] re im
                lassign [cmul $factor [lindex $matrix $column $k]] pr pi
                lset matrix $row $k [list [expr {$re - $pr}] [expr {$im - $pi}]]
            }
            lassign [lindex $vector $row] re im
            lassign [cmul $factor [lindex $vector $column]] pr pi
            lset vector $row [list [expr {$re - $pr}] [expr {$im - $pi}]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        lassign [lindex $vector $row] re im
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            lassign [cmul [lindex $matrix $row $k] [lindex $result $k]] pr pi
            set re [expr {$re - $pr}]
            set im [expr {$im - $pi}]
        }
        lset result $row [cdiv [list $re $im] [lindex $matrix $row $row]]
    }
    return $result
}

# |Z| of VAG with the load of vag_zout.sp, 1 A into VAG
proc ::nq::bias::hand_zout {design figures tables {cload 70e-12} {rload 250e3} {frequency 1e4}} {
    set ground [target $design hand_ground]
    set cell [dict get $design cell bias]
    set passive [::nq::passive::unit $tables tt 27]
    set omega [expr {2 * acos(-1) * $frequency}]
    set index [dict create VAG 0]
    set stamps {}

    # Conductance a-b, current into the drain d from s controlled by p-m
    foreach device [hand_devices $design] {
        set entry [dict get $cell device $device]
        dict with entry {}
        set body [::nq::netlist::body $design $unit $entry]
        foreach parameter {gm gmbs gds cgg cbb cgb capbs capbd} {
            set name "[string tolower $device]_$parameter"
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
                fail "hand calculation: no number for $name"
            }
            set $parameter [expr {$fingers * [dict get $figures $name]}]
        }
        set tied [expr {$body eq $g}]
        lappend stamps [list g $d $s $g $s $gm] [list g $d $s $body $s $gmbs] [list g $d $s $d $s $gds]
        lappend stamps [list y $g VSS 0.0 [expr {$omega * ($tied ? $cgg + $cbb + 2 * $cgb : $cgg)}]]
        lappend stamps [list y $body $s 0.0 [expr {$omega * abs($capbs)}]]
        lappend stamps [list y $d $body 0.0 [expr {$omega * abs($capbd)}]]
    }
    dict for {part entry} [dict get $cell passive] {
        set units [dict get $entry units]
        switch [::nq::design::kind $design [dict get $entry unit]] {
            res {lappend stamps [list y [dict get $entry a] [dict get $entry b] [expr {1.0 / ($units * [dict get $passive r])}] 0.0]}
            cap {lappend stamps [list y [dict get $entry a] [dict get $entry b] 0.0 [expr {$omega * $units * [dict get $passive c]}]]}
        }
    }
    lappend stamps [list y VAG VSS [expr {1.0 / $rload}] [expr {$omega * $cload}]]

    foreach stamp $stamps {
        foreach net [lrange $stamp 1 end-2] {
            if {[string is double -strict $net]} {
                continue
            }
            if {$net ni $ground && ![dict exists $index $net]} {
                dict set index $net [dict size $index]
            }
        }
    }
    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    foreach stamp $stamps {
        if {[lindex $stamp 0] eq "y"} {
            lassign $stamp kind a b re im
            foreach {row column sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                if {[dict exists $index $row] && [dict exists $index $column]} {
                    set r [dict get $index $row]
                    set c [dict get $index $column]
                    lassign [lindex $matrix $r $c] x y
                    lset matrix $r $c [list [expr {$x + $sign * $re}] [expr {$y + $sign * $im}]]
                }
            }
        } else {
            lassign $stamp kind d s p m value
            foreach {row rsign} [list $d 1 $s -1] {
                foreach {column csign} [list $p 1 $m -1] {
                    if {[dict exists $index $row] && [dict exists $index $column]} {
                        set r [dict get $index $row]
                        set c [dict get $index $column]
                        lassign [lindex $matrix $r $c] x y
                        lset matrix $r $c [list [expr {$x + $rsign * $csign * $value}] $y]
                    }
                }
            }
        }
    }
    set current [lrepeat $size {0.0 0.0}]
    lset current 0 {1.0 0.0}
    set voltages [csolve $matrix $current]
    cabs [lindex $voltages 0]
}
