# ----------------------------------------------------------------------------
# ccii.tcl: CCII sizing from the gm/ID tables
# ----------------------------------------------------------------------------
namespace eval ::nq::ccii {
    # Threshold mismatch of the kit's lvt devices, V um (sw_mm_vth0)
    variable avt {pfet 10.89e-3 nfet 5.456e-3}
    variable max_fingers 100
    variable max_units   40
    variable table_vds   0.2
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc ::nq::ccii::fail {message} {
    error "size: $message"
}

proc ::nq::ccii::target {design key} {
    if {![dict exists $design target ccii $key]} {
        fail "target $key is missing"
    }
    set value [dict get $design target ccii $key]
    return $value
}

proc ::nq::ccii::number {design key} {
    set value [target $design $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "target $key = '$value' is not a positive number"
    }
    return $value
}

# Whole fingers for a width, within the tool's range
proc ::nq::ccii::fingers {device width unit_width} {
    variable max_fingers
    set count [expr {int(round($width / $unit_width))}]
    if {$count < 1} {
        set count 1
    }
    if {$count > $max_fingers} {
        fail "$device needs $count fingers, more than $max_fingers"
    }
    return $count
}

proc ::nq::ccii::point {tables corner temp kind body l key value device} {
    if {[catch {::nq::gmid::lookup $tables $corner $temp $kind $body $l $::nq::ccii::table_vds $key $value} result]} {
        fail "$device: $result"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
# Works from the targets in the order of the current budget, densities,
# class-AB ratio, whole fingers and compensation units. Returns the design
# with the ccii cell and its predictions filled in.
proc ::nq::ccii::size {design tables {adjust {}}} {
    foreach unit {dtmos nfet mim res} {
        if {![dict exists $design unit $unit]} {
            fail "unit $unit is missing"
        }
    }
    set wp [dict get $design unit dtmos w]
    set lp [dict get $design unit dtmos l]
    set wn [dict get $design unit nfet w]
    set ln [dict get $design unit nfet l]

    # Budget and input pair: the replica sets the density of M1 and M2
    set current   [number $design i_input]
    set replica_i [number $design replica_current]
    set replica_n [target $design replica_fingers]
    if {![string is integer -strict $replica_n] || $replica_n < 1} {
        fail "target replica_fingers = '$replica_n' is not a whole number of 1 or more"
    }
    set density [expr {$replica_i / ($replica_n * $wp)}]
    set input [point $tables tt 27 pfet dtmos $lp id_w $density "M1 and M2"]
    set n1 [fingers M1 [expr {$current / $density}] $wp]

    # Mirror M3 and M4 at their VGS target
    set vgs3 [number $design vgs_mirror]
    set mirror [point $tables tt 27 nfet rail $ln vgs $vgs3 "M3 and M4"]
    set n3 [fingers M3 [expr {$current / [dict get $mirror id_w]}] $wn]

    # Class AB: M6 must sink the load when Vy is swing below VAG
    set load   [number $design load]
    set swing  [number $design swing]
    set margin [number $design sink_margin]
    set boost  [expr {exp([dict get $input gm_id] * $swing)}]
    set ratio  [expr {$load * $margin / ($current * $boost)}]
    if {[dict exists $adjust sink]} {
        set ratio [expr {$ratio * [dict get $adjust sink]}]
    }
    set n6 [expr {int(ceil($ratio * $n3))}]
    if {$n6 > $::nq::ccii::max_fingers} {
        fail "M6 needs $n6 fingers, more than $::nq::ccii::max_fingers"
    }
    set output_i [expr {double($n6) / $n3 * $current}]

    # Output source M5 at its VSG target
    set vsg5 [number $design vsg_output]
    set output [point $tables tt 27 pfet dtmos $lp vgs $vsg5 "M5 and M7"]
    set width5 [expr {$output_i / [dict get $output id_w]}]
    if {[dict exists $adjust source]} {
        set width5 [expr {$width5 * [dict get $adjust source]}]
    }
    set n5 [fingers M5 $width5 $wp]

    # Compensation units
    set rc [target $design rc_units]
    set cc [target $design cc_units]
    if {[dict exists $adjust cc]} {
        set cc [expr {int(ceil($cc * [dict get $adjust cc]))}]
    }
    foreach {name value} [list rc_units $rc cc_units $cc] {
        if {![string is integer -strict $value] || $value < 1 || $value > $::nq::ccii::max_units} {
            fail "$name = '$value' is outside 1 to $::nq::ccii::max_units"
        }
    }

    dict set design cell ccii ports {VDD VSS X Y Z}
    dict set design cell ccii device M1 [list unit dtmos fingers $n1 d B g X s VDD]
    dict set design cell ccii device M2 [list unit dtmos fingers $n1 d A g Y s VDD]
    dict set design cell ccii device M3 [list unit nfet  fingers $n3 d B g B s VSS]
    dict set design cell ccii device M4 [list unit nfet  fingers $n3 d A g B s VSS]
    dict set design cell ccii device M5 [list unit dtmos fingers $n5 d X g A s VDD]
    dict set design cell ccii device M6 [list unit nfet  fingers $n6 d X g B s VSS]
    dict set design cell ccii device M7 [list unit dtmos fingers $n5 d Z g A s VDD]
    dict set design cell ccii device M8 [list unit nfet  fingers $n6 d Z g B s VSS]
    dict set design cell ccii passive RC [list unit res units $rc a A  b CM]
    dict set design cell ccii passive CC [list unit mim units $cc a CM b X]
    dict set design predict ccii tt [predict $design $tables tt 27]
    return $design
}

# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------
# Small-signal values at one corner from the tables, at the densities that
# the fingers give. Returns currents, Rx, the Z output conductance, matching
# and the X loop's equivalent phase margin.
proc ::nq::ccii::predict {design tables corner temp} {
    variable avt
    set wp [dict get $design unit dtmos w]
    set lp [dict get $design unit dtmos l]
    set wn [dict get $design unit nfet w]
    set ln [dict get $design unit nfet l]
    set cell [dict get $design cell ccii]
    foreach device {M1 M3 M5 M6} {
        set n($device) [dict get $cell device $device fingers]
    }
    set current  [dict get $design target ccii i_input]
    set output_i [expr {double($n(M6)) / $n(M3) * $current}]

    set p1 [point $tables $corner $temp pfet dtmos $lp id_w [expr {$current / ($n(M1) * $wp)}] M1]
    set p3 [point $tables $corner $temp nfet rail  $ln id_w [expr {$current / ($n(M3) * $wn)}] M3]
    set p5 [point $tables $corner $temp pfet dtmos $lp id_w [expr {$output_i / ($n(M5) * $wp)}] M5]
    set p6 [point $tables $corner $temp nfet rail  $ln id_w [expr {$output_i / ($n(M6) * $wn)}] M6]

    set gm1  [expr {[dict get $p1 gm_id] * $current}]
    set gds2 [expr {[dict get $p1 gds_id] * $current}]
    set gm3  [expr {[dict get $p3 gm_id] * $current}]
    set gds4 [expr {[dict get $p3 gds_id] * $current}]
    set gm5  [expr {[dict get $p5 gm_id] * $output_i}]
    set gds5 [expr {[dict get $p5 gds_id] * $output_i}]
    set gm6  [expr {[dict get $p6 gm_id] * $output_i}]
    set gds6 [expr {[dict get $p6 gds_id] * $output_i}]
    set gain [expr {$gm1 / ($gds2 + $gds4)}]
    set feedback [expr {double($n(M6)) / $n(M3) * $gm1}]
    set rx [expr {1.0 / ($gm5 * $gain - $feedback)}]

    # Copy and offset matching, sigma of a pair
    set area_p5 [expr {$n(M5) * $wp * $lp}]
    set area_n6 [expr {$n(M6) * $wn * $ln}]
    set sigma5 [expr {[dict get $p5 gm_id] * sqrt(2.0) * [dict get $avt pfet] / sqrt($area_p5)}]
    set sigma6 [expr {[dict get $p6 gm_id] * sqrt(2.0) * [dict get $avt nfet] / sqrt($area_n6)}]
    set vt1 [expr {sqrt(2.0) * [dict get $avt pfet] / sqrt($n(M1) * $wp * $lp)}]
    set vt3 [expr {sqrt(2.0) * [dict get $avt nfet] / sqrt($n(M3) * $wn * $ln)}]
    set offset [expr {sqrt($vt1 * $vt1 + pow($gm3 / $gm1 * $vt3, 2))}]

    # Capacitance of the loop's nodes, from the tables
    set w1 [expr {$n(M1) * $wp}]
    set w3 [expr {$n(M3) * $wn}]
    set w5 [expr {$n(M5) * $wp}]
    set w6 [expr {$n(M6) * $wn}]
    set cap_a [expr {[dict get $p1 cdd_w] * $w1 + [dict get $p3 cdd_w] * $w3 + 2 * [dict get $p5 cgg_w] * $w5}]
    set cap_b [expr {[dict get $p1 cdd_w] * $w1 + 2 * [dict get $p3 cgg_w] * $w3 + 2 * [dict get $p6 cgg_w] * $w6 + [dict get $p3 cdd_w] * $w3}]
    set cap_x [expr {[dict get $p1 cgg_w] * $w1 + [dict get $p5 cdd_w] * $w5 + [dict get $p6 cdd_w] * $w6}]

    set passives [passive_values $design]
    set margin [phase_margin [dict create gm1 $gm1 gm3 $gm3 gm5 $gm5 gm6 $gm6 \
        gds2 $gds2 gds4 $gds4 gds5 $gds5 gds6 $gds6 \
        cap_a $cap_a cap_b $cap_b cap_x $cap_x \
        rc [dict get $passives rc] cc [dict get $passives cc] r1 1.6e6 c1 10e-12]]

    dict create \
        corner        $corner \
        temp          $temp \
        i_input_na    [format %.1f [expr {$current * 1e9}]] \
        i_output_na   [format %.1f [expr {$output_i * 1e9}]] \
        iq_ua         [format %.4f [expr {2e6 * ($current + $output_i)}]] \
        vsg_input     [format %.4f [dict get $p1 vgs]] \
        vgs_mirror    [format %.4f [dict get $p3 vgs]] \
        vsg_output    [format %.4f [dict get $p5 vgs]] \
        gain_a        [format %.2f $gain] \
        rx_kohm       [format %.3f [expr {$rx / 1e3}]] \
        gz_ns         [format %.3f [expr {($gds5 + $gds6) * 1e9}]] \
        copy_p_pct    [format %.3f [expr {$sigma5 * 100}]] \
        copy_n_pct    [format %.3f [expr {$sigma6 * 100}]] \
        offset_mv     [format %.3f [expr {$offset * 1e3}]] \
        pm_deg        [format %.1f $margin]
}

# Resistance and capacitance of the compensation units, kit nominal
proc ::nq::ccii::passive_values {design} {
    set cell [dict get $design cell ccii passive]
    set res [dict get $design unit res]
    set mim [dict get $design unit mim]
    # xhigh_po is 2000 ohm/sq; MiM 2 fF/um2 plus 0.19 fF/um of edge
    set unit_r [expr {2000.0 * [dict get $res l] / [dict get $res w]}]
    set w [dict get $mim w]
    set l [dict get $mim l]
    set unit_c [expr {2e-15 * $w * $l + 0.19e-15 * 2 * ($w + $l)}]
    dict create rc [expr {$unit_r * [dict get $cell RC units]}] cc [expr {$unit_c * [dict get $cell CC units]}]
}

# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------
# Nodal model of B, A, CM, X and O1 with Y driven. The closed-loop peak of
# Vx/Vy gives the damping of an equivalent second-order loop, and from it
# the phase margin. Without peaking the damping is 0.707 or more, and the
# margin of that damping is returned as a lower bound.
proc ::nq::ccii::phase_margin {values} {
    dict with values {}
    set peak 1.0
    set low 0.0
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {10.0 * pow(10.0, $step / 50.0)}]
        set w [expr {2 * acos(-1) * $frequency}]
        set magnitude [response $values $w]
        if {$step == 0} {
            set low $magnitude
        }
        set peak [expr {max($peak, $magnitude / $low)}]
    }
    margin_of_peak $peak
}

proc ::nq::ccii::margin_of_peak {peak} {
    if {$peak <= 1.0 + 1e-6} {
        set zeta [expr {sqrt(0.5)}]
    } else {
        # Mp = 1 / (2 zeta sqrt(1 - zeta^2)), the root below 0.707
        set zeta [expr {sqrt((1.0 - sqrt(1.0 - 1.0 / ($peak * $peak))) / 2.0)}]
    }
    set inner [expr {sqrt(1.0 + 4.0 * pow($zeta, 4)) - 2.0 * $zeta * $zeta}]
    expr {atan(2.0 * $zeta / sqrt($inner)) * 180.0 / acos(-1)}
}

# |Vx/Vy| at angular frequency w, by complex Gaussian elimination
proc ::nq::ccii::response {values w} {
    dict with values {}
    # Unknowns: B A CM X O1, currents into each node equal zero. M3 and M4
    # are equal, so gds4 stands for gds3 and gm3 for gm4; M2 equals M1.
    set g1 [expr {1.0 / $rc}]
    set gl [expr {1.0 / $r1}]
    set rows [list \
        [list [list [expr {-($gm3 + $gds4)}] [expr {-$w * $cap_b}]] {0 0} {0 0} [list [expr {-$gm1}] 0] {0 0} {0 0}] \
        [list [list [expr {-$gm3}] 0] [list [expr {-($gds2 + $gds4 + $g1)}] [expr {-$w * $cap_a}]] [list $g1 0] {0 0} {0 0} [list [expr {-$gm1}] 0]] \
        [list {0 0} [list $g1 0] [list [expr {-$g1}] [expr {-$w * $cc}]] [list 0 [expr {$w * $cc}]] {0 0} {0 0}] \
        [list [list [expr {-$gm6}] 0] [list [expr {-$gm5}] 0] [list 0 [expr {$w * $cc}]] \
            [list [expr {-($gds5 + $gds6 + $gl)}] [expr {-$w * ($cc + $cap_x)}]] [list $gl 0] {0 0}] \
        [list {0 0} {0 0} {0 0} [list $gl 0] [list [expr {-$gl}] [expr {-$w * $c1}]] {0 0}]]
    set solution [solve $rows]
    lassign [lindex $solution 3] re im
    expr {hypot($re, $im)}
}

# Gaussian elimination on rows of complex pairs; the last column is minus
# the driven input term of each row.
proc ::nq::ccii::solve {rows} {
    set size [llength $rows]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best 0.0
        for {set row $column} {$row < $size} {incr row} {
            lassign [lindex $rows $row $column] re im
            if {hypot($re, $im) > $best} {
                set best [expr {hypot($re, $im)}]
                set pivot $row
            }
        }
        if {$best == 0.0} {
            fail "loop model is singular"
        }
        set temporary [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $temporary
        lassign [lindex $rows $column $column] pr pi
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            lassign [lindex $rows $row $column] ar ai
            set denominator [expr {$pr * $pr + $pi * $pi}]
            set fr [expr {($ar * $pr + $ai * $pi) / $denominator}]
            set fi [expr {($ai * $pr - $ar * $pi) / $denominator}]
            for {set k $column} {$k <= $size} {incr k} {
                lassign [lindex $rows $column $k] br bi
                lassign [lindex $rows $row $k] cr ci
                lset rows $row $k [list [expr {$cr - ($fr * $br - $fi * $bi)}] [expr {$ci - ($fr * $bi + $fi * $br)}]]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lassign [lindex $rows $row $row] pr pi
        lassign [lindex $rows $row $size] br bi
        # Unknown = -rhs / pivot, the rhs holding the input on the left side
        set denominator [expr {$pr * $pr + $pi * $pi}]
        lappend result [list [expr {-($br * $pr + $bi * $pi) / $denominator}] [expr {-($bi * $pr - $br * $pi) / $denominator}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------
# Margins of the headroom targets at one corner, in V, from the tables.
# A negative margin is printed as a warning; the benches decide.
proc ::nq::ccii::headroom {design tables vdd temp} {
    set wp [dict get $design unit dtmos w]
    set lp [dict get $design unit dtmos l]
    set wn [dict get $design unit nfet w]
    set ln [dict get $design unit nfet l]
    set cell [dict get $design cell ccii]
    set current [dict get $design target ccii i_input]
    set swing   [dict get $design target ccii swing]
    set output_i [expr {double([dict get $cell device M6 fingers]) / [dict get $cell device M3 fingers] * $current}]
    set ut [expr {1.0 / [::nq::gmid::inverse_ut $temp]}]

    set vsg1 [dict get [point $tables tt $temp pfet dtmos $lp id_w [expr {$current / ([dict get $cell device M1 fingers] * $wp)}] M1] vgs]
    set vgs3 [dict get [point $tables tt $temp nfet rail $ln id_w [expr {$current / ([dict get $cell device M3 fingers] * $wn)}] M3] vgs]
    set vsg5 [dict get [point $tables tt $temp pfet dtmos $lp id_w [expr {$output_i / ([dict get $cell device M5 fingers] * $wp)}] M5] vgs]
    set vag [expr {$vdd - $vsg1}]

    dict create \
        vsd_m1    [expr {$vdd - $vgs3 - 4 * $ut}] \
        vsd_m2    [expr {$vsg5 - 0.2}] \
        vds_m4    [expr {$vdd - $vsg5 - 0.2}] \
        x_low     [expr {$vag - $swing - 4 * $ut}] \
        x_high    [expr {$vdd - $vag - $swing - 4 * $ut}]
}

# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------
proc ::nq::ccii::write_result {design path source} {
    set lines {}
    lappend lines "# [string repeat - 76]"
    lappend lines "# [file tail $path]: CCII sizing result, generated by sizer/ccii.tcl"
    lappend lines "# [string repeat - 76]"
    lappend lines "# Written by tclsh sizer/nq.tcl size from $source. The netlist and"
    lappend lines "# layout steps read only this file."
    lappend lines ""
    foreach unit [dict keys [dict get $design unit]] {
        lappend lines [list dict set design unit $unit [dict get $design unit $unit]]
    }
    lappend lines ""
    lappend lines [list dict set design cell ccii ports [dict get $design cell ccii ports]]
    dict for {device entry} [dict get $design cell ccii device] {
        lappend lines [list dict set design cell ccii device $device $entry]
    }
    dict for {part entry} [dict get $design cell ccii passive] {
        lappend lines [list dict set design cell ccii passive $part $entry]
    }
    lappend lines ""
    lappend lines [list dict set design target ccii [dict get $design target ccii]]
    dict for {corner values} [dict get $design predict ccii] {
        lappend lines [list dict set design predict ccii $corner $values]
    }
    if {[dict exists $design measured ccii]} {
        dict for {corner values} [dict get $design measured ccii] {
            lappend lines [list dict set design measured ccii $corner $values]
        }
    }
    # Written whole and then moved, so a failed step leaves the old result
    set temporary [::nq::write_text $path.partial "[join $lines \n]\n"]
    file rename -force $temporary $path
}

# ----------------------------------------------------------------------------
# Sizing loop
# ----------------------------------------------------------------------------
# Worst value of a figure over corners, leaving out excluded ones. Returns
# {corner value}, or {} when every corner is excluded.
proc ::nq::ccii::worst {values excluded} {
    set result {}
    dict for {corner value} $values {
        if {$corner in $excluded} {
            continue
        }
        if {$result eq "" || $value > [lindex $result 1]} {
            set result [list $corner $value]
        }
    }
    return $result
}

# Sizes, runs the follow and step benches on the schematic at the loop's
# corners, and adjusts once if a row misses. At most two iterations; a row
# recorded as out of reach at a corner is left out of the exit test.
proc ::nq::ccii::run {design tables root out workers source} {
    set corners    [target $design loop_corners]
    set iterations [target $design iterations]
    set follow_max [number $design follow_limit]
    set ring_max   [number $design ring_limit]
    set excluded   [target $design follow_excluded]
    if {![string is integer -strict $iterations] || $iterations < 1 || $iterations > 2} {
        fail "iterations = '$iterations' is outside 1 to 2"
    }
    set runs [file join $out build runs size]
    set adjust [dict create]
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        set sized [size $design $tables $adjust]
        foreach {corner setting} $corners {
            lassign $setting process vdd temp
            dict set sized predict ccii $corner [predict $sized $tables $process $temp]
            dict for {name margin} [headroom $sized $tables $vdd $temp] {
                if {$margin < 0} {
                    puts [format "size: warning: %s %s margin %.0f mV" $corner $name [expr {$margin * 1e3}]]
                }
            }
        }
        set folder [file join $runs iteration$iteration]
        file delete -force $folder
        file mkdir $folder
        ::nq::netlist::write $sized $source $folder
        set netlist [file join $folder ccii.spice]
        set decks {}
        foreach {corner setting} $corners {
            lassign $setting process vdd temp
            foreach bench {follow step loop} {
                set run [file join $folder ${bench}_$corner]
                ::nq::ngspice::write_deck $run [file join $root benches $bench.sp] \
                    [::nq::ngspice::header $process $temp $vdd [list $netlist]]
                lappend decks $run
            }
        }
        ::nq::ngspice::pool $decks $workers "size, iteration $iteration"

        set follow [dict create]
        set ring [dict create]
        set sides [dict create]
        foreach {corner setting} $corners {
            set figures [::nq::ngspice::figures [file join $folder follow_$corner]]
            set step    [::nq::ngspice::figures [file join $folder step_$corner]]
            # The loop bench prints no margin where the follower is dead.
            # The margin is a record here, not part of the exit test, but a
            # broken loop run stops the step like any other.
            set loop    [::nq::ngspice::figures [file join $folder loop_$corner]]
            set margin  [expr {[dict exists $loop pm_deg] ? [dict get $loop pm_deg] : "none"}]
            dict set follow $corner [dict get $figures err_pct]
            dict set sides  $corner [expr {[dict get $figures err_low_pct] >= [dict get $figures err_high_pct] ? "low" : "high"}]
            dict set ring   $corner [dict get $step ring_mv]
            dict set sized measured ccii $corner [dict create \
                err_pct [dict get $figures err_pct] rx_kohm [dict get $figures rx_kohm] \
                iq_ua [dict get $figures iq_ua] ring_mv [dict get $step ring_mv] \
                overshoot_pct [dict get $step overshoot_pct] pm_deg $margin]
            puts [format "size: iteration %d %-8s follow %8.3g %%  ring %.3g mV  overshoot %.3g %%  Rx %.3g kohm  PM %s" \
                $iteration $corner [dict get $figures err_pct] [dict get $step ring_mv] \
                [dict get $step overshoot_pct] [dict get $figures rx_kohm] $margin]
        }

        set miss_follow [worst $follow $excluded]
        set miss_ring   [worst $ring {}]
        set misses {}
        if {$miss_follow ne "" && [lindex $miss_follow 1] > $follow_max} {
            lappend misses follow [lindex $miss_follow 0]
        }
        if {$miss_ring ne "" && [lindex $miss_ring 1] > $ring_max} {
            lappend misses ring [lindex $miss_ring 0]
        }
        if {[llength $misses] == 0} {
            break
        }
        puts "size: iteration $iteration misses $misses"
        if {$iteration == $iterations} {
            puts "size: the loop ends after $iterations iterations with these misses"
            break
        }
        # A negative Rx means the class-AB path through M6 outweighs the
        # loop, so M6 is cut back rather than grown.
        if {[dict exists $misses follow]} {
            set corner [dict get $misses follow]
            if {[dict get $sized measured ccii $corner rx_kohm] < 0} {
                dict set adjust sink [expr {1 / 1.3}]
            } elseif {[dict get $sides $corner] eq "low"} {
                dict set adjust sink 1.3
            } else {
                dict set adjust source 1.3
            }
        }
        if {[dict exists $misses ring]} {
            dict set adjust cc 1.5
        }
    }
    return $sized
}
