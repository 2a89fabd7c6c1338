# ----------------------------------------------------------------------------
# ccii.tcl: CCII sizing from the gm/ID tables
# ----------------------------------------------------------------------------
namespace eval ::nq::ccii {
    # Threshold mismatch of the kit's lvt devices, V um (sw_mm_vth0)
    variable avt {pfet 10.89e-3 nfet 5.456e-3}
    variable max_fingers 100
    variable max_units   40
    variable table_vds   0.2
    variable xload_file  [file join [file dirname [file dirname [file normalize [info script]]]] benches xload.sp]
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc ::nq::ccii::fail {message} {
    error "size: $message"
}

proc ::nq::ccii::target {design key} {
    ::nq::target_of $design ccii $key
}

proc ::nq::ccii::number {design key} {
    ::nq::number_of $design ccii $key
}

# Whole fingers of a width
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
    # A bad table is the file's fault, not the device's
    ::nq::gmid::load $tables $corner $temp
    if {[catch {::nq::gmid::lookup $tables $corner $temp $kind $body $l $::nq::ccii::table_vds $key $value} result]} {
        fail "$device: $result"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Bias law and device points
# ----------------------------------------------------------------------------
# Stand-in law, I(T) = bias_current exp(bias_tc (T - 27))
proc ::nq::ccii::law {design temp} {
    expr {[number $design bias_current] * exp([target $design bias_tc] * ($temp - 27.0))}
}

# Table body of a unit
proc ::nq::ccii::body {design unit} {
    set kind [::nq::design::kind $design $unit]
    set default [expr {$kind eq "pmos" ? "gate" : "rail"}]
    set tie [expr {[dict exists $design unit $unit body] ? [dict get $design unit $unit body] : $default}]
    # A body pin sits on the gate's DC level through RB
    expr {$tie in {gate pin} ? "dtmos" : "rail"}
}

proc ::nq::ccii::table_kind {design unit} {
    expr {[::nq::design::kind $design $unit] eq "pmos" ? "pfet" : "nfet"}
}

# Unit point by density or VGS
proc ::nq::ccii::unit_point {design tables corner temp unit key value what} {
    point $tables $corner $temp [table_kind $design $unit] [body $design $unit] \
        [dict get $design unit $unit l] $key $value $what
}

proc ::nq::ccii::device_unit {design device} {
    set key [dict get {M1 input M2 input M3 mirror M4 mirror M5 output M6 sink M7 output M8 sink M9 input M10 input} $device]
    set unit [target $design ${key}_unit]
    if {![dict exists $design unit $unit]} {
        fail "[::nq::source_of $design]target ${key}_unit names unit $unit, which the design does not have"
    }
    return $unit
}

proc ::nq::ccii::whole {device value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail "$device = '$value' is not a whole number of 1 or more"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
# Every density is set at the cold supply corner, where the headroom binds.
proc ::nq::ccii::size {design tables {adjust {}}} {
    foreach unit {mim res} {
        if {![dict exists $design unit $unit]} {
            fail "unit $unit is missing"
        }
    }
    set input  [device_unit $design M1]
    set mirror [device_unit $design M3]
    set output [device_unit $design M5]
    set sink   [device_unit $design M6]
    foreach key {model w l ad pd} {
        set a [expr {[dict exists $design unit $sink $key] ? [dict get $design unit $sink $key] : ""}]
        set b [expr {[dict exists $design unit $mirror $key] ? [dict get $design unit $mirror $key] : ""}]
        if {$a ne $b} {
            fail "units sink_unit and mirror_unit differ in $key, so M6 is no copy of M3"
        }
    }
    if {[body $design $sink] ne "dtmos" || [body $design $mirror] ne "dtmos"} {
        fail "sink_unit and mirror_unit must keep the body on the gate's level"
    }
    if {![dict exists $design unit $sink body] || [dict get $design unit $sink body] ne "pin"} {
        fail "sink_unit $sink has no body pin, so M6 and M8 cannot take the filter"
    }
    set cold_vdd  [number $design cold_vdd]
    set cold_temp [target $design cold_temp]
    set ratio     [whole input_ratio [target $design input_ratio]]

    # Replica and input pair: VAG at the cold supply
    set vag_min [number $design vag_cold]
    set vsg_max [expr {$cold_vdd - $vag_min}]
    set top [unit_point $design $tables tt $cold_temp $input vgs $vsg_max "replica"]
    set replica_i [law $design $cold_temp]
    set wi [dict get $design unit $input w]
    set replica [fingers replica [expr {ceil($replica_i / ([dict get $top id_w] * $wi))}] 1.0]
    set n1 [expr {$ratio * $replica}]
    if {$n1 > $::nq::ccii::max_fingers} {
        fail "M1 needs $n1 fingers, more than $::nq::ccii::max_fingers"
    }
    set finger_i [expr {$replica_i / $replica}]
    set keepalive [number $design keepalive_ratio]
    if {[dict exists $adjust keepalive]} {
        set keepalive [expr {$keepalive * [dict get $adjust keepalive]}]
    }
    set n9 [expr {max(1, int(round($keepalive * $n1)))}]

    # Mirror at the cold VB target
    set vb [number $design vb_cold]
    set wm [dict get $design unit $mirror w]
    set at_vb [unit_point $design $tables tt $cold_temp $mirror vgs $vb "M3 and M4"]
    set i3 [expr {($n1 + $n9) * $finger_i}]
    set n3 [fingers M3 [expr {$i3 / [dict get $at_vb id_w]}] $wm]

    # Sink: M6 quiescent current from n UT / (e Rload)
    set load [number $design load]
    set i6_min [expr {[number $design sink_margin] / ([dict get $at_vb gm_id] * exp(1.0) * $load)}]
    set ratio6 [expr {$i6_min / $i3}]
    if {[dict exists $adjust sink]} {
        set ratio6 [expr {$ratio6 * [dict get $adjust sink]}]
    }
    set n6 [expr {int(ceil($ratio6 * $n3))}]
    if {$n6 > $::nq::ccii::max_fingers} {
        fail "M6 needs $n6 fingers, more than $::nq::ccii::max_fingers"
    }

    # Output source at its VSG target at tt
    set i5 [expr {double($n6) / $n3 * ($n1 + $n9) * [law $design 27] / $replica}]
    set at_vsg [unit_point $design $tables tt 27 $output vgs [number $design vsg_output] "M5 and M7"]
    set width5 [expr {$i5 / [dict get $at_vsg id_w]}]
    if {[dict exists $adjust source]} {
        set width5 [expr {$width5 * [dict get $adjust source]}]
    }
    set n5 [fingers M5 $width5 [dict get $design unit $output w]]

    # Compensation units
    set rc [target $design rc_units]
    set cc [target $design cc_units]
    if {[dict exists $adjust cc]} {
        set cc [expr {int(ceil($cc * [dict get $adjust cc]))}]
    }
    # Gate filter of M6 and M8: RF and CF take them out of the X loop
    # above its crossover. The bodies take B through RB, which alone
    # carries their junction current at 85 C.
    set rf [target $design filter_res_units]
    set cf [target $design filter_cap_units]
    set rb [target $design body_res_units]
    foreach {name value} [list rc_units $rc cc_units $cc filter_res_units $rf filter_cap_units $cf body_res_units $rb] {
        if {![string is integer -strict $value] || $value < 1 || $value > $::nq::ccii::max_units} {
            fail "$name = '$value' is outside 1 to $::nq::ccii::max_units"
        }
    }

    dict set design law [dict create unit $input fingers $replica \
        current [number $design bias_current] tc [target $design bias_tc]]
    dict set design cell ccii ports {VDD VSS X Y Z VAG}
    dict set design cell ccii device M1  [list unit $input  fingers $n1 d B g X   s VDD]
    dict set design cell ccii device M2  [list unit $input  fingers $n1 d A g Y   s VDD]
    dict set design cell ccii device M3  [list unit $mirror fingers $n3 d B g B   s VSS]
    dict set design cell ccii device M4  [list unit $mirror fingers $n3 d A g B   s VSS]
    dict set design cell ccii device M5  [list unit $output fingers $n5 d X g A   s VDD]
    dict set design cell ccii device M6  [list unit $sink   fingers $n6 d X g BF  s VSS b BB]
    dict set design cell ccii device M7  [list unit $output fingers $n5 d Z g A   s VDD]
    dict set design cell ccii device M8  [list unit $sink   fingers $n6 d Z g BF  s VSS b BB]
    dict set design cell ccii device M9  [list unit $input  fingers $n9 d B g VAG s VDD]
    dict set design cell ccii device M10 [list unit $input  fingers $n9 d A g VAG s VDD]
    dict set design cell ccii passive RC [list unit res units $rc a A  b CM]
    dict set design cell ccii passive CC [list unit mim units $cc a CM b X]
    dict set design cell ccii passive RF [list unit res units $rf a B  b BF]
    dict set design cell ccii passive CF [list unit mim units $cf a BF b VSS]
    dict set design cell ccii passive RB [list unit res units $rb a B  b BB]
    dict set design predict ccii tt [predict $design $tables tt 27]
    return $design
}

# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------
# X load of the benches
proc ::nq::ccii::xload {} {
    variable xload_file
    set text [::nq::read_text $xload_file "X load"]
    set values [dict create]
    foreach {-> name value} [regexp -all -inline {(xload_[rc])\s*=\s*(\S+)} $text] {
        dict set values $name [spice_number $value $xload_file]
    }
    foreach name {xload_r xload_c} {
        if {![dict exists $values $name]} {
            fail "X load $xload_file: no $name"
        }
    }
    list [dict get $values xload_r] [dict get $values xload_c]
}

# SPICE number with suffix
proc ::nq::ccii::spice_number {text path} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        fail "X load $path: '$text' is not a number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {$mantissa * $scale}
}

# Branch currents
proc ::nq::ccii::currents {design temp} {
    set cell [dict get $design cell ccii]
    foreach device {M1 M3 M6 M9} {
        set n($device) [dict get $cell device $device fingers]
    }
    set finger [expr {[law $design $temp] / [dict get $design law fingers]}]
    set i1 [expr {$n(M1) * $finger}]
    set ika [expr {$n(M9) * $finger}]
    set i3 [expr {$i1 + $ika}]
    set i6 [expr {double($n(M6)) / $n(M3) * $i3}]
    dict create i1 $i1 ika $ika i3 $i3 i6 $i6
}

# Small-signal prediction at one corner
# Loop values at one corner: transconductances, output conductances, node
# capacitances and compensation, with the unit points they came from
proc ::nq::ccii::small_signal {design tables corner temp} {
    set cell [dict get $design cell ccii]
    foreach device {M1 M3 M5 M6} {
        set unit($device) [dict get $cell device $device unit]
        set w($device) [expr {[dict get $cell device $device fingers] * [dict get $design unit $unit($device) w]}]
    }
    set flow [currents $design $temp]
    dict with flow {}
    set i5 $i6

    set p1 [unit_point $design $tables $corner $temp $unit(M1) id_w [expr {$i1 / $w(M1)}] M1]
    set p3 [unit_point $design $tables $corner $temp $unit(M3) id_w [expr {$i3 / $w(M3)}] M3]
    set p5 [unit_point $design $tables $corner $temp $unit(M5) id_w [expr {$i5 / $w(M5)}] M5]
    set p6 [unit_point $design $tables $corner $temp $unit(M6) id_w [expr {$i6 / $w(M6)}] M6]
    set passives [passive_values $design $tables]

    dict create \
        gm1   [expr {[dict get $p1 gm_id] * $i1}] \
        gds2  [expr {[dict get $p1 gds_id] * $i1}] \
        gm3   [expr {[dict get $p3 gm_id] * $i3}] \
        gds4  [expr {[dict get $p3 gds_id] * $i3}] \
        gm5   [expr {[dict get $p5 gm_id] * $i5}] \
        gds5  [expr {[dict get $p5 gds_id] * $i5}] \
        gm6   [expr {[dict get $p6 gm_id] * $i6}] \
        gds6  [expr {[dict get $p6 gds_id] * $i6}] \
        cap_a [expr {[dict get $p1 cdd_w] * $w(M1) + [dict get $p3 cdd_w] * $w(M3) + 2 * [dict get $p5 cgg_w] * $w(M5)}] \
        cap_b [expr {[dict get $p1 cdd_w] * $w(M1) + 2 * [dict get $p3 cgg_w] * $w(M3) + [dict get $p3 cdd_w] * $w(M3)}] \
        cap_f [expr {[dict get $passives cf] + 2 * [dict get $p6 cgg_w] * $w(M6)}] \
        rf    [dict get $passives rf] \
        cap_x [expr {[dict get $p1 cgg_w] * $w(M1) + [dict get $p5 cdd_w] * $w(M5) + [dict get $p6 cdd_w] * $w(M6)}] \
        cap_y [expr {[dict get $p1 cgg_w] * $w(M1)}] \
        cap_z [expr {[dict get $p5 cdd_w] * $w(M5) + [dict get $p6 cdd_w] * $w(M6)}] \
        rc    [dict get $passives rc] \
        cc    [dict get $passives cc] \
        points [dict create p1 $p1 p3 $p3 p5 $p5 p6 $p6] \
        flow  [dict merge $flow [dict create i5 $i5]]
}

# Small-signal prediction at one corner
proc ::nq::ccii::predict {design tables corner temp} {
    variable avt
    set cell [dict get $design cell ccii]
    foreach device {M1 M3 M5 M6} {
        set unit($device) [dict get $cell device $device unit]
        set w($device) [expr {[dict get $cell device $device fingers] * [dict get $design unit $unit($device) w]}]
        set area($device) [expr {$w($device) * [dict get $design unit $unit($device) l]}]
    }
    set loop [small_signal $design $tables $corner $temp]
    dict with loop {}
    dict with points {}
    dict with flow {}
    set gain [expr {$gm1 / ($gds2 + $gds4)}]
    set feedback [expr {$gm6 / $gm3 * $gm1}]
    set rx [expr {1.0 / ($gm5 * $gain - $feedback)}]

    # Pair mismatch sigma
    set sigma5 [expr {[dict get $p5 gm_id] * sqrt(2.0) * [dict get $avt pfet] / sqrt($area(M5))}]
    set sigma6 [expr {[dict get $p6 gm_id] * sqrt(2.0) * [dict get $avt nfet] / sqrt($area(M6))}]
    set vt1 [expr {sqrt(2.0) * [dict get $avt pfet] / sqrt($area(M1))}]
    set vt3 [expr {sqrt(2.0) * [dict get $avt nfet] / sqrt($area(M3))}]
    set offset [expr {sqrt($vt1 * $vt1 + pow($gm3 / $gm1 * $vt3, 2))}]

    lassign [xload] r1 c1
    set margin [phase_margin [dict merge [dict remove $loop points flow] [dict create r1 $r1 c1 $c1]]]

    dict create \
        corner        $corner \
        temp          $temp \
        i_input_na    [format %.1f [expr {$i1 * 1e9}]] \
        i_output_na   [format %.1f [expr {$i5 * 1e9}]] \
        iq_ua         [format %.4f [expr {1e6 * (2 * $i1 + 2 * $ika + 2 * $i5)}]] \
        vsg_input     [format %.4f [dict get $p1 vgs]] \
        vgs_mirror    [format %.4f [dict get $p3 vgs]] \
        vsg_output    [format %.4f [dict get $p5 vgs]] \
        gain_a        [format %.2f $gain] \
        rx_kohm       [format %.3f [expr {$rx / 1e3}]] \
        gz_ns         [format %.3f [expr {($gds5 + $gds6) * 1e9}]] \
        copy_p_pct    [format %.3f [expr {$sigma5 * 100}]] \
        copy_n_pct    [format %.3f [expr {$sigma6 * 100}]] \
        offset_mv     [format %.3f [expr {$offset * 1e3}]] \
        cap_y_pf      [format %.4f [expr {$cap_y * 1e12}]] \
        cap_z_pf      [format %.4f [expr {$cap_z * 1e12}]] \
        pm_deg        [format %.1f $margin]
}

# Compensation values from the passive table, typical at 27 C
proc ::nq::ccii::passive_values {design tables} {
    set cell [dict get $design cell ccii passive]
    set unit [::nq::passive::unit $tables tt 27]
    dict create \
        rc [expr {[dict get $unit r] * [dict get $cell RC units]}] \
        cc [expr {[dict get $unit c] * [dict get $cell CC units]}] \
        rf [expr {[dict get $unit r] * [dict get $cell RF units]}] \
        cf [expr {[dict get $unit c] * [dict get $cell CF units]}]
}

# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------
# The X loop closes inside the cell, so the margin is read from the
# closed-loop peak of Vx/Vy, as benches/loop.sp does. A response without
# peaking gives the 65.5 deg of zeta 0.707, a lower bound.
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

# |Vx/Vy| at w
proc ::nq::ccii::response {values w} {
    dict with values {}
    # Nodes B A CM X O1 BF; M3 stands for M4 and M1 for M2. M6 is driven
    # from BF alone: RB and the bodies' own node are left out.
    set g1 [expr {1.0 / $rc}]
    set gl [expr {1.0 / $r1}]
    set gf [expr {1.0 / $rf}]
    set rows [list \
        [list [list [expr {-($gm3 + $gds4 + $gf)}] [expr {-$w * $cap_b}]] {0 0} {0 0} [list [expr {-$gm1}] 0] {0 0} [list $gf 0] {0 0}] \
        [list [list [expr {-$gm3}] 0] [list [expr {-($gds2 + $gds4 + $g1)}] [expr {-$w * $cap_a}]] [list $g1 0] {0 0} {0 0} {0 0} [list [expr {-$gm1}] 0]] \
        [list {0 0} [list $g1 0] [list [expr {-$g1}] [expr {-$w * $cc}]] [list 0 [expr {$w * $cc}]] {0 0} {0 0} {0 0}] \
        [list {0 0} [list [expr {-$gm5}] 0] [list 0 [expr {$w * $cc}]] \
            [list [expr {-($gds5 + $gds6 + $gl)}] [expr {-$w * ($cc + $cap_x)}]] [list $gl 0] [list [expr {-$gm6}] 0] {0 0}] \
        [list {0 0} {0 0} {0 0} [list $gl 0] [list [expr {-$gl}] [expr {-$w * $c1}]] {0 0} {0 0}] \
        [list [list $gf 0] {0 0} {0 0} {0 0} {0 0} [list [expr {-$gf}] [expr {-$w * $cap_f}]] {0 0}]]
    set solution [solve $rows]
    lassign [lindex $solution 3] re im
    expr {hypot($re, $im)}
}

# Complex Gaussian elimination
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
        # The last column holds the input on the left side
        set denominator [expr {$pr * $pr + $pi * $pi}]
        lappend result [list [expr {-($br * $pr + $bi * $pi) / $denominator}] [expr {-($bi * $pr - $br * $pi) / $denominator}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------
# Headroom margins in V; the benches decide, so a negative one only warns
proc ::nq::ccii::headroom {design tables vdd temp} {
    set cell [dict get $design cell ccii]
    foreach device {M1 M3 M5} {
        set unit($device) [dict get $cell device $device unit]
        set w($device) [expr {[dict get $cell device $device fingers] * [dict get $design unit $unit($device) w]}]
    }
    set flow [currents $design $temp]
    dict with flow {}
    set swing [number $design swing]
    set ut [expr {1.0 / [::nq::gmid::inverse_ut $temp]}]

    set vsg1 [dict get [unit_point $design $tables tt $temp $unit(M1) id_w [expr {$i1 / $w(M1)}] M1] vgs]
    set vgs3 [dict get [unit_point $design $tables tt $temp $unit(M3) id_w [expr {$i3 / $w(M3)}] M3] vgs]
    set vsg5 [dict get [unit_point $design $tables tt $temp $unit(M5) id_w [expr {$i6 / $w(M5)}] M5] vgs]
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
    set lines [::nq::result_head $design $path CCII sizer/ccii.tcl $source \
        "The netlist and\n# layout steps read only this file."]
    lappend lines [list dict set design law [dict get $design law]]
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
    ::nq::write_text $path "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Sizing loop
# ----------------------------------------------------------------------------
# Worst corner, {} when all are excluded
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

# Figures of one bench run, one aligned line per corner
proc ::nq::ccii::report {iteration corner setting figures} {
    lassign $setting process vdd temp
    set values {}
    foreach {name width digits} {err_pct 6 2 rx_kohm 7 2 gain_open 5 3 open_solutions 1 0
                                 ramp_x_mv 7 2 step_err_mv 6 3 ring_mv 6 3 pm_deg 5 1} {
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            set text $value
        } elseif {abs($value) >= 1e4} {
            # A dead follower reads as a huge error
            set text [format %.2e $value]
        } else {
            set text [format %.${digits}f $value]
        }
        lappend values [format %${width}s $text]
    }
    set note ""
    if {[dict get $figures pm_deg] eq "none"} {
        set note "  (X does not follow Y, no loop figures)"
    }
    puts [format "size: iteration %d %-8s %-2s %4.2f V %4d C  follow %s %%  Rx %s kohm  open %s  solutions %s  ramp %s mV  step %s mV  ring %s mV  PM %s%s" \
        $iteration $corner $process $vdd $temp {*}$values $note]
}

# Misses of one iteration, one line per row
proc ::nq::ccii::report_misses {iteration misses} {
    dict for {row corners} $misses {
        puts "size: iteration $iteration misses $row at [join $corners {, }]"
    }
}

# Sizing loop, at most two iterations
proc ::nq::ccii::run {design tables root out workers source bias} {
    set corners    [target $design loop_corners]
    set iterations [target $design iterations]
    set follow_max [number $design follow_limit]
    set ring_max   [number $design ring_limit]
    set step_max   [number $design step_limit]
    set open_min   [number $design open_gain_min]
    set ramp_max   [number $design ramp_limit]
    set excluded   [target $design follow_excluded]
    if {![string is integer -strict $iterations] || $iterations < 1 || $iterations > 2} {
        fail "iterations = '$iterations' is outside 1 to 2"
    }
    set runs [file join $out build runs size]
    set adjust [dict create]
    set benches {follow openx step loop}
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
        set bias_netlist [::nq::write_text [file join $folder bias.spice] [::nq::netlist::cell $bias bias $source]]
        set netlist [file join $folder ccii.spice]
        set decks {}
        foreach {corner setting} $corners {
            lassign $setting process vdd temp
            foreach bench $benches {
                set run [file join $folder ${bench}_$corner]
                ::nq::ngspice::write_deck $run [file join $root benches $bench.sp] \
                    [::nq::ngspice::header $process $temp $vdd [list $bias_netlist $netlist]]
                lappend decks $run
            }
        }
        ::nq::ngspice::pool $decks $workers "size, iteration $iteration"

        set follow [dict create]
        set sides [dict create]
        set misses {}
        foreach {corner setting} $corners {
            set figures [dict create]
            foreach bench $benches {
                set figures [dict merge $figures [::nq::ngspice::figures [file join $folder ${bench}_$corner]]]
            }
            # Dead follower, no loop figures
            if {![dict exists $figures pm_deg]} {
                dict set figures pm_deg none
            }
            dict set follow $corner [dict get $figures err_pct]
            dict set sides  $corner [expr {[dict get $figures err_low_pct] >= [dict get $figures err_high_pct] ? "low" : "high"}]
            set kept [dict create]
            foreach name {err_pct err_low_pct err_high_pct rx_kohm rx_ratio_kohm gain_open iq_ua vag_mv
                          open_solutions ramp_x_mv step_err_mv ring_mv overshoot_pct pm_deg bw_khz} {
                if {[dict exists $figures $name]} {
                    dict set kept $name [dict get $figures $name]
                }
            }
            dict set sized measured ccii $corner $kept
            report $iteration $corner $setting $figures
            if {[dict get $figures ring_mv] > $ring_max || abs([dict get $figures step_err_mv]) > $step_max} {
                dict lappend misses ring $corner
            }
            if {[dict get $figures open_solutions] != 1 || [dict get $figures gain_open] < $open_min
                    || abs([dict get $figures ramp_x_mv]) > $ramp_max} {
                dict lappend misses open $corner
            }
        }
        set miss_follow [worst $follow $excluded]
        if {$miss_follow ne "" && [lindex $miss_follow 1] > $follow_max} {
            dict set misses follow [lindex $miss_follow 0]
        }
        if {[dict size $misses] == 0} {
            break
        }
        report_misses $iteration $misses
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
        if {[dict exists $misses open]} {
            dict set adjust keepalive 2.0
        }
    }
    return $sized
}
