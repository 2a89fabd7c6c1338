# ----------------------------------------------------------------------------
# headroom.tcl: follow-row attempts at cold_lo
# ----------------------------------------------------------------------------
namespace eval ::nq::headroom {
    variable corners {
        cold_lo {tt -40 0.4}
        tt      {tt  27 0.5}
        hot_lo  {tt  85 0.4}
        cold_hi {tt -40 0.6}
    }
    variable scan_point {tt -40}
    variable window_temps {-40 27 85}
    variable low_supply 0.4
    variable kelvin     273.15
    variable nfets      {M3 M4 M6 M8}
    variable factors    {2 4}
    variable max_runs   40
    variable keys       {err_pct rx_kohm iq_ua vag_mv}
}

# ----------------------------------------------------------------------------
# Windows of the replica current
# ----------------------------------------------------------------------------
# Replica current limits at one temperature and supply, from the tt tables.
# VAG = VDD - VSG must leave room + swing on both sides of X, and the mirror
# current is the one at which VGS(M3) leaves M1 its room.
proc ::nq::headroom::window {devices tables temp vdd} {
    set swing  $::nq::feasibility::swing
    set margin $::nq::feasibility::margin
    set m1 [dict get $devices M1]
    set m3 [dict get $devices M3]
    set ut   [expr {1.0 / [::nq::gmid::inverse_ut $temp]}]
    set room [expr {$margin * $ut}]

    set vsg_low  [expr {$room + $swing}]
    set vsg_high [expr {$vdd - $room - $swing}]
    set vgs_mirror [expr {$vdd - $room}]
    set replica_width [expr {[dict get $m1 fingers] * [dict get $m1 w]}]
    set mirror_width  [expr {[dict get $m3 fingers] * [dict get $m3 w]}]

    set result [dict create temp $temp vdd $vdd ut $ut vsg_low $vsg_low vsg_high $vsg_high vgs_mirror $vgs_mirror]
    foreach {name vgs} [list current_low $vsg_low current_high $vsg_high] {
        set point [::nq::gmid::lookup $tables tt $temp pfet [dict get $m1 body] [dict get $m1 l] $::nq::feasibility::vds vgs $vgs]
        dict set result $name [expr {[dict get $point id_w] * $replica_width}]
    }
    set point [::nq::gmid::lookup $tables tt $temp nfet [dict get $m3 body] [dict get $m3 l] $::nq::feasibility::vds vgs $vgs_mirror]
    dict set result current_mirror [expr {[dict get $point id_w] * $mirror_width}]
    return $result
}

proc ::nq::headroom::windows {devices tables} {
    variable window_temps
    variable low_supply
    set result [dict create]
    foreach temp $window_temps {
        dict set result $temp [window $devices $tables $temp $low_supply]
    }
    return $result
}

# Smallest rise of the replica current from the coldest to the hottest
# window that meets both, and the same ratio for a PTAT law.
proc ::nq::headroom::ratios {windows} {
    variable kelvin
    set temps [lsort -real [dict keys $windows]]
    set cold [lindex $temps 0]
    set hot  [lindex $temps end]
    dict create \
        needed [expr {[dict get $windows $hot current_low] / [dict get $windows $cold current_high]}] \
        ptat   [expr {($hot + $kelvin) / ($cold + $kelvin)}]
}

# ----------------------------------------------------------------------------
# Bias laws
# ----------------------------------------------------------------------------
# Stand-in current against temperature for each emulated law. Only the PTAT
# law moves the hot current, so the other two change cold_lo and cold_hi
# alone.
proc ::nq::headroom::laws {windows} {
    variable kelvin
    variable window_temps
    set current $::nq::feasibility::current
    set cold [dict get $windows -40]
    set ptat [dict create]
    foreach temp $window_temps {
        dict set ptat $temp [expr {$current * ($temp + $kelvin) / (27 + $kelvin)}]
    }
    dict create \
        ptat   $ptat \
        mirror [dict create -40 [dict get $cold current_mirror] 27 $current 85 $current] \
        window [dict create -40 [dict get $cold current_high] 27 $current 85 $current]
}

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
# M1 and M2 at factor times their fingers. The stand-in takes M1's fingers,
# so the replica follows at the same current.
proc ::nq::headroom::density_variant {design factor} {
    if {![string is integer -strict $factor] || $factor < 2} {
        error "fingers factor '$factor' is not a whole number of 2 or more"
    }
    foreach device {M1 M2} {
        if {![dict exists $design cell ccii device $device fingers]} {
            error "design has no $device in ccii"
        }
        set fingers [expr {[dict get $design cell ccii device $device fingers] * $factor}]
        if {$fingers > $::nq::ccii::max_fingers} {
            error "$device would need $fingers fingers, more than $::nq::ccii::max_fingers"
        }
        dict set design cell ccii device $device fingers $fingers
    }
    return $design
}

# Cases in table order: name, label, netlist and stand-in currents
proc ::nq::headroom::cases {design source netlist laws folder} {
    variable nfets
    variable factors
    set current $::nq::feasibility::current
    set result [dict create]
    dict set result base   [dict create label "As built" netlist $netlist currents $current]
    dict set result ptat   [dict create label "PTAT law" netlist $netlist currents [dict get $laws ptat]]
    dict set result mirror [dict create label "Mirror law" netlist $netlist currents [dict get $laws mirror]]
    dict set result window [dict create label "Window law" netlist $netlist currents [dict get $laws window]]

    set body [file join $folder body ccii.spice]
    ::nq::feasibility::body_variant $netlist $body $nfets
    dict set result body [dict create label "Body tied on [join $nfets {, }]" netlist $body currents $current]

    foreach factor $factors {
        set variant [density_variant $design $factor]
        set fingers [dict get $variant cell ccii device M1 fingers]
        ::nq::netlist::write $variant $source [file join $folder fingers_$fingers]
        dict set result fingers_$fingers [dict create label "M1, M2 and replica at $fingers fingers" \
            netlist [file join $folder fingers_$fingers ccii.spice] currents $current]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
proc ::nq::headroom::check_count {count} {
    variable max_runs
    if {$count > $max_runs} {
        error "headroom: $count runs planned, more than $max_runs"
    }
    return $count
}

# Run folders of one case: the follow bench at each corner and the supply
# scan at the scan point
proc ::nq::headroom::run_names {} {
    variable corners
    variable scan_point
    concat [dict keys $corners] [list scan_[::nq::feasibility::run_name {*}$scan_point]]
}

proc ::nq::headroom::plan {cases bench runs} {
    variable corners
    variable scan_point
    check_count [expr {[dict size $cases] * [llength [run_names]]}]
    set folders {}
    dict for {name entry} $cases {
        set netlist [dict get $entry netlist]
        set devices [::nq::feasibility::devices $netlist]
        set currents [dict get $entry currents]
        dict for {corner point} $corners {
            lassign $point process temp vdd
            set folder [file join $runs $name $corner]
            set header [::nq::ngspice::header $process $temp $vdd [list $netlist]]
            ::nq::feasibility::write_bench $folder $bench $header $devices [::nq::feasibility::current_at $currents $temp]
            lappend folders $folder
        }
        lassign $scan_point process temp
        set folder [file join $runs $name [lindex [run_names] end]]
        set header [::nq::ngspice::header $process $temp $::nq::headroom::low_supply [list $netlist]]
        ::nq::feasibility::write_bench $folder $::nq::feasibility::scan $header $devices [::nq::feasibility::current_at $currents $temp]
        lappend folders $folder
    }
    return $folders
}

# ----------------------------------------------------------------------------
# Run outcomes
# ----------------------------------------------------------------------------
# Fallback steps of the first operating point that failed, and the count of
# such points when more than one did. Source stepping is ngspice's last
# fallback, so its line ends an episode. The supply step of a scan is not
# named, because ngspice's warnings and echoes reach the log through
# different buffers and their order varies from run to run.
proc ::nq::headroom::reason {text} {
    set steps {}
    set episodes 0
    set open 0
    foreach line [split $text \n] {
        if {![regexp {^\s*(?:Warning|Note):\s*((\S+).*stepping (failed|completed))\s*$} $line -> step method state]} {
            continue
        }
        if {$state eq "failed" && !$open} {
            set open 1
            incr episodes
        }
        if {$open && $episodes == 1} {
            lappend steps [string tolower $step 0 0]
        }
        if {$state eq "completed" || [string equal -nocase $method source]} {
            set open 0
        }
    }
    set result [join $steps ", "]
    if {$episodes > 1} {
        append result " ($episodes operating points)"
    }
    return $result
}

# A run that needed a stepping fallback fails check_log as it stands. Such a
# run is kept as "no solution" with its reason, because its operating point
# depends on the solver's path. Any other problem line stops the step, even
# after a stepping failure.
proc ::nq::headroom::check {folder} {
    set log  [file join $folder run.log]
    set text [::nq::read_text $log "run log"]
    set stepped 0
    foreach line [split $text \n] {
        if {[::nq::ngspice::problem $line] eq ""} {
            continue
        }
        if {![regexp -nocase {stepping failed} $line]} {
            error "run log $log: $line"
        }
        set stepped 1
    }
    if {$stepped} {
        return [dict create solved 0 reason [reason $text]]
    }
    dict create solved 1
}

proc ::nq::headroom::follow_outcome {folder} {
    variable keys
    set result [check $folder]
    if {![dict get $result solved]} {
        return $result
    }
    set figures [::nq::ngspice::figures $folder]
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "run log [file join $folder run.log]: no $key printed"
        }
        dict set result $key [dict get $figures $key]
    }
    return $result
}

proc ::nq::headroom::scan_outcome {folder} {
    set result [check $folder]
    if {![dict get $result solved]} {
        return $result
    }
    set scan [::nq::feasibility::read_scan [file join $folder run.log]]
    dict set result scan $scan
    dict set result lowest [::nq::feasibility::lowest $scan]
    return $result
}

# Pool failures are matched back to their folders. A folder that the pool
# failed but whose log reads clean (ngspice exited with an error) is an
# error of the step, never a figure.
proc ::nq::headroom::collect {cases runs failures} {
    set failed [dict create]
    foreach line [split $failures \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^ngspice run in (.+?): (.*)$} $line -> folder message]} {
            error "headroom: $line"
        }
        dict set failed [file normalize $folder] $message
    }
    set result [dict create]
    set problems {}
    dict for {name entry} $cases {
        foreach run [run_names] {
            set folder [file join $runs $name $run]
            set reader [expr {[string match scan_* $run] ? "scan_outcome" : "follow_outcome"}]
            if {[catch {$reader $folder} outcome]} {
                lappend problems $outcome
                continue
            }
            if {[dict get $outcome solved] && [dict exists $failed [file normalize $folder]]} {
                lappend problems "ngspice run in $folder: [dict get $failed [file normalize $folder]]"
                continue
            }
            dict set result $name $run $outcome
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return $result
}

# Case with the lowest follow error at one corner, among solved runs.
# Returns {case value}, or {} when no run solved.
proc ::nq::headroom::best {results corner} {
    set found {}
    dict for {name runs} $results {
        if {![dict exists $runs $corner]} {
            continue
        }
        set outcome [dict get $runs $corner]
        if {![dict get $outcome solved]} {
            continue
        }
        set value [dict get $outcome err_pct]
        if {$found eq "" || $value < [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc ::nq::headroom::figure {value} {
    format %.3g $value
}

proc ::nq::headroom::nano {value} {
    format %.3g [expr {$value * 1e9}]
}

proc ::nq::headroom::milli {value} {
    format %.0f [expr {$value * 1e3}]
}

proc ::nq::headroom::text {cases results} {
    variable corners
    set lines [list [format "%-12s %-8s %10s %10s %9s %8s" case corner err_pct rx_kohm iq_ua vag_mv]]
    dict for {name entry} $cases {
        foreach corner [dict keys $corners] {
            set outcome [dict get $results $name $corner]
            if {![dict get $outcome solved]} {
                lappend lines [format "%-12s %-8s no solution (%s)" $name $corner [dict get $outcome reason]]
                continue
            }
            lappend lines [format "%-12s %-8s %10s %10s %9s %8s" $name $corner \
                [figure [dict get $outcome err_pct]] [figure [dict get $outcome rx_kohm]] \
                [figure [dict get $outcome iq_ua]] [format %.1f [dict get $outcome vag_mv]]]
        }
    }
    join $lines \n
}

proc ::nq::headroom::table {heads rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $heads] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? {*} : { }}] - $cell"
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc ::nq::headroom::write_rst {path cases windows results command source cores workers} {
    variable corners
    variable scan_point
    variable max_runs
    set limit $::nq::feasibility::limit
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set scan_run [lindex [run_names] end]
    set count [expr {[dict size $cases] * [llength [run_names]]}]
    set rule [string repeat - 76]
    set title "nervequad sizer: headroom runs of the follow row"
    set lines [list ".. $rule" ".. [file tail $path]: generated by sizer/headroom.tcl, do not edit" ".. $rule" ""]
    lappend lines [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""

    lappend lines "1 Runs" "======" ""
    lappend lines "Every figure in this record was written by \`\`$command\`\`, run on $date on a machine of $cores cores with $workers workers, from the sizing result $source. The step made $count ngspice runs (at most $max_runs are allowed), each of one thread in its own folder under build/runs/headroom. The follow bench ran at the corners below with the stand-in current of each case, and the supply scan ran at [lindex $scan_point 0] and [lindex $scan_point 1] C from 0.300 to 0.600 V."
    lappend lines ""
    set rows {}
    dict for {corner point} $corners {
        lappend rows [list $corner {*}$point]
    }
    lappend lines {*}[table {Corner Process {Temp (C)} {VDD (V)}} $rows]
    lappend lines "A run whose operating point needed ngspice's fallback from gmin stepping fails the project's log check. It is entered as \"no solution\" with the fallbacks that its log records, and no figure of it is used."
    lappend lines ""

    lappend lines "2 Replica windows" "=================" ""
    lappend lines "The windows below come from the tt tables at [format %g $::nq::headroom::low_supply] V for the replica of the as-built netlist (M1's fingers) and for M3. VSG of the replica must lie between 4 UT + 60 mV and VDD - 4 UT - 60 mV, and the mirror current is the one at which VGS(M3) equals VDD - 4 UT. Voltages are in mV and currents in nA."
    lappend lines ""
    set rows {}
    dict for {temp entry} $windows {
        lappend rows [list $temp [milli [dict get $entry ut]] \
            [milli [dict get $entry vsg_low]] [milli [dict get $entry vsg_high]] \
            [nano [dict get $entry current_low]] [nano [dict get $entry current_high]] \
            [milli [dict get $entry vgs_mirror]] [nano [dict get $entry current_mirror]]]
    }
    lappend lines {*}[table {{Temp (C)} UT {VSG low} {VSG high} {Current low} {Current high} {VGS M3} {Mirror current}} $rows]
    set ratios [ratios $windows]
    set temps [lsort -real [dict keys $windows]]
    lappend lines "From [lindex $temps 0] to [lindex $temps end] C the replica current must rise by a factor of at least [format %.1f [dict get $ratios needed]] to stay inside both windows, against [format %.2f [dict get $ratios ptat]] for a PTAT law."
    lappend lines ""

    lappend lines "3 Cases" "=======" ""
    lappend lines "Each case below changes one thing against the as-built netlist. The stand-in current is given in nA at each temperature."
    lappend lines ""
    set rows {}
    dict for {name entry} $cases {
        set currents [dict get $entry currents]
        set row [list $name [dict get $entry label]]
        foreach temp {-40 27 85} {
            lappend row [nano [::nq::feasibility::current_at $currents $temp]]
        }
        set devices [::nq::feasibility::devices [dict get $entry netlist]]
        lappend row [dict get $devices M1 fingers] [expr {[dict get $devices M3 body] eq "dtmos" ? "gate" : "rail"}]
        lappend rows $row
    }
    lappend lines {*}[table {Case Change {-40 C} {27 C} {85 C} {M1 fingers} {M3 body}} $rows]

    lappend lines "4 Follow bench" "==============" ""
    lappend lines "The follow bench gives the figures below for every case and corner. The error is in %, Rx in kohm, the supply current of the CCII alone in uA and the stand-in VAG in mV."
    lappend lines ""
    set rows {}
    dict for {name entry} $cases {
        foreach corner [dict keys $corners] {
            set outcome [dict get $results $name $corner]
            if {![dict get $outcome solved]} {
                lappend rows [list $name $corner "no solution" - - - [dict get $outcome reason]]
                continue
            }
            lappend rows [list $name $corner [figure [dict get $outcome err_pct]] [figure [dict get $outcome rx_kohm]] \
                [figure [dict get $outcome iq_ua]] [format %.1f [dict get $outcome vag_mv]] -]
        }
    }
    lappend lines {*}[table {Case Corner Error Rx {Supply current} VAG Note} $rows]

    lappend lines "5 Supply scan" "=============" ""
    lappend lines "The supply scan at [lindex $scan_point 0] and [lindex $scan_point 1] C gives the follow error in % at three supplies and the lowest supply in V that holds the row (at most [format %g $limit] %) with every step above it."
    lappend lines ""
    set rows {}
    dict for {name entry} $cases {
        set outcome [dict get $results $name $scan_run]
        if {![dict get $outcome solved]} {
            lappend rows [list $name "no solution" - - - [dict get $outcome reason]]
            continue
        }
        set scan [dict get $outcome scan]
        lappend rows [list $name [figure [dict get $scan 400]] [figure [dict get $scan 500]] [figure [dict get $scan 600]] \
            [::nq::feasibility::volts [dict get $outcome lowest]] -]
    }
    lappend lines {*}[table {Case {0.4 V} {0.5 V} {0.6 V} {Lowest VDD} Note} $rows]

    lappend lines "6 Result" "========" ""
    lappend lines "The table below gives, for each corner, the case with the lowest follow error among the runs that have a solution, the number of cases that hold the row (at most [format %g $limit] %) and the number of runs without a solution, out of [dict size $cases] cases."
    lappend lines ""
    lappend lines {*}[table {Corner {Best case} {Best error (%)} Holding {No solution}} [summary $results]]
    ::nq::write_text $path [join $lines \n]
}

# Best case, holding cases and runs without a solution at each corner
proc ::nq::headroom::summary {results} {
    variable corners
    set limit $::nq::feasibility::limit
    set rows {}
    foreach corner [dict keys $corners] {
        set holding 0
        set unsolved 0
        dict for {case runs} $results {
            set outcome [dict get $runs $corner]
            if {![dict get $outcome solved]} {
                incr unsolved
            } elseif {[dict get $outcome err_pct] <= $limit} {
                incr holding
            }
        }
        set best [best $results $corner]
        if {$best eq ""} {
            set best {none -}
        } else {
            lset best 1 [figure [lindex $best 1]]
        }
        lappend rows [list $corner {*}$best $holding $unsolved]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------
proc ::nq::headroom::build {source command root out workers cores} {
    set design [::nq::design::load $source]
    if {![dict exists $design cell ccii]} {
        error "design $source: no ccii cell"
    }
    set runs [file join $out build runs headroom]
    file delete -force $runs
    set name [file tail $source]
    ::nq::netlist::write $design $name [file join $runs netlist]
    set netlist [file join $runs netlist ccii.spice]
    set devices [::nq::feasibility::devices $netlist]

    set windows [windows $devices [file join $root tables]]
    set cases [cases $design $name $netlist [laws $windows] [file join $runs variants]]
    set folders [plan $cases [file join $root benches follow.sp] $runs]

    set failures ""
    if {[catch {::nq::ngspice::pool $folders $workers headroom} message]} {
        set failures $message
    }
    set results [collect $cases $runs $failures]
    puts [text $cases $results]
    write_rst [file join $out doc headroom_runs.rst] $cases $windows $results $command $name $cores $workers
}
