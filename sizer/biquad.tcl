# ----------------------------------------------------------------------------
# biquad.tcl: universal biquad R and C sizing and predictions
# ----------------------------------------------------------------------------
namespace eval ::nq::biquad {
    variable two_pi [expr {2.0 * acos(-1)}]

    # Driven inputs of each mode; the others sit at VAG
    variable modes {
        i   {V1}
        ii  {V3}
        iii {V2}
        iv  {V1 V2}
        v   {V1 V2}
        vi  {V1 V3}
    }
}

proc ::nq::biquad::fail {message} {
    error "size: $message"
}

# ----------------------------------------------------------------------------
# Nodal model
# ----------------------------------------------------------------------------
# Parameters: r1 (each R1 branch), r2, c1, c2 in ohm and F; the CCII's rx,
# gz at Z, current gain alpha (current into Z over current into X); cp1
# and cp2 to ground at VO1 and VO2. Y and Z share VO2, and X follows Y
# behind rx. In mode v the AP strap puts both R1 branches in parallel.
proc ::nq::biquad::conductances {values mode} {
    dict with values {}
    set branch [expr {$mode eq "v" ? $r1 / 2.0 : $r1}]
    list [expr {1.0 / ($branch + $rx)}] [expr {1.0 / $r2}]
}

# Denominator s^2 a2 + s a1 + a0 of every output
proc ::nq::biquad::coefficients {values {mode ii}} {
    lassign [conductances $values $mode] g1 g2
    dict with values {}
    set c1p [expr {$c1 + $cp1}]
    set c2p [expr {$c2 + $cp2}]
    dict create \
        a2 [expr {$c1p * $c2p}] \
        a1 [expr {$c1p * ($g2 + $gz - $alpha * $g1) + $c2p * $g1}] \
        a0 [expr {$g1 * ($g2 + $gz)}]
}

proc ::nq::biquad::f0_q {values {mode ii}} {
    variable two_pi
    set terms [coefficients $values $mode]
    dict with terms {}
    if {$a0 <= 0 || $a2 <= 0 || $a1 <= 0} {
        fail "biquad has no stable pole pair (a2 $a2, a1 $a1, a0 $a0)"
    }
    list [expr {sqrt($a0 / $a2) / $two_pi}] [expr {sqrt($a0 * $a2) / $a1}]
}

# Vout/Vin of a mode at a frequency, as {re im}
proc ::nq::biquad::transfer {values mode output frequency} {
    variable modes
    variable two_pi
    if {![dict exists $modes $mode]} {
        fail "mode '$mode' is not one of [join [dict keys $modes] {, }]"
    }
    if {$output ni {vo1 vo2}} {
        fail "output '$output' is not vo1 or vo2"
    }
    lassign [conductances $values $mode] g1 g2
    dict with values {}
    set w [expr {$two_pi * $frequency}]
    foreach input {V1 V2 V3} {
        set drive($input) [expr {$input in [dict get $modes $mode] ? 1.0 : 0.0}]
    }

    # VO1: (s C1' + G1) VO1 - G1 VO2 = s C1 V1
    # VO2: alpha G1 VO1 + (G2 + gz - alpha G1 + s C2') VO2 = G2 V2 + s C2 V3
    set a [list $g1 [expr {$w * ($c1 + $cp1)}]]
    set b [list [expr {-$g1}] 0.0]
    set c [list [expr {$alpha * $g1}] 0.0]
    set d [list [expr {$g2 + $gz - $alpha * $g1}] [expr {$w * ($c2 + $cp2)}]]
    set e [list 0.0 [expr {$w * $c1 * $drive(V1)}]]
    set f [list [expr {$g2 * $drive(V2)}] [expr {$w * $c2 * $drive(V3)}]]

    set det [csub [cmul $a $d] [cmul $b $c]]
    if {[lindex $det 0] == 0.0 && [lindex $det 1] == 0.0} {
        fail "biquad nodal matrix is singular at $frequency Hz"
    }
    if {$output eq "vo1"} {
        return [cdiv [csub [cmul $e $d] [cmul $b $f]] $det]
    }
    cdiv [csub [cmul $a $f] [cmul $c $e]] $det
}

proc ::nq::biquad::cmul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc ::nq::biquad::csub {x y} {
    list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]
}

proc ::nq::biquad::cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set n [expr {$c * $c + $d * $d}]
    list [expr {($a * $c + $b * $d) / $n}] [expr {($b * $c - $a * $d) / $n}]
}

# ----------------------------------------------------------------------------
# Transistor-level model
# ----------------------------------------------------------------------------
# The closed forms above hold X at Y. The prediction instead solves the
# CCII's own nodes B, A and CM with X, VO1 and VO2, because at the cold
# corners the X loop is only a few times faster than f0 and raises Q.
# loop holds the small-signal values of ::nq::ccii::small_signal.
proc ::nq::biquad::response {loop values mode output frequency} {
    variable modes
    variable two_pi
    lassign [conductances [dict merge $values {rx 0.0}] $mode] gr g2
    dict with loop {}
    dict with values {}
    set w [expr {$two_pi * $frequency}]
    foreach input {V1 V2 V3} {
        set drive($input) [expr {$input in [dict get $modes $mode] ? 1.0 : 0.0}]
    }
    set gc [expr {1.0 / $rc}]
    set gf [expr {1.0 / $rf}]
    # Columns B A CM X VO1 VO2 BF, then the input terms; M6 and M8 are
    # driven from BF
    set rows [list \
        [list [list [expr {-($gm3 + $gds4 + $gf)}] [expr {-$w * $cap_b}]] {0 0} {0 0} [list [expr {-$gm1}] 0] {0 0} {0 0} [list $gf 0] {0 0}] \
        [list [list [expr {-$gm3}] 0] [list [expr {-($gds2 + $gds4 + $gc)}] [expr {-$w * $cap_a}]] [list $gc 0] {0 0} {0 0} [list [expr {-$gm1}] 0] {0 0} {0 0}] \
        [list {0 0} [list $gc 0] [list [expr {-$gc}] [expr {-$w * $cc}]] [list 0 [expr {$w * $cc}]] {0 0} {0 0} {0 0} {0 0}] \
        [list {0 0} [list [expr {-$gm5}] 0] [list 0 [expr {$w * $cc}]] \
            [list [expr {-($gds5 + $gds6 + $gr)}] [expr {-$w * ($cc + $cap_x)}]] [list $gr 0] {0 0} [list [expr {-$gm6}] 0] {0 0}] \
        [list {0 0} {0 0} {0 0} [list $gr 0] [list [expr {-$gr}] [expr {-$w * ($c1 + $cp1)}]] {0 0} {0 0} \
            [list 0 [expr {$w * $c1 * $drive(V1)}]]] \
        [list {0 0} [list [expr {-$gm5}] 0] {0 0} {0 0} {0 0} \
            [list [expr {-($gds5 + $gds6 + $g2)}] [expr {-$w * ($c2 + $cap_y + $cap_z)}]] [list [expr {-$gm6}] 0] \
            [list [expr {$g2 * $drive(V2)}] [expr {$w * $c2 * $drive(V3)}]]] \
        [list [list $gf 0] {0 0} {0 0} {0 0} {0 0} {0 0} [list [expr {-$gf}] [expr {-$w * $cap_f}]] {0 0}]]
    set solution [::nq::ccii::solve $rows]
    lindex $solution [expr {$output eq "vo1" ? 4 : 5}]
}

proc ::nq::biquad::magnitude {loop values frequency} {
    lassign [response $loop $values ii vo1 $frequency] re im
    expr {hypot($re, $im)}
}

# Band-pass f0 and Q of mode ii at VO1, found as the bench finds them: the
# peak, then the two frequencies where the response is 3 dB below it
proc ::nq::biquad::bandpass {loop values} {
    set low 100.0
    set high 1e6
    set steps 120
    set best 0
    set peak 0.0
    for {set step 0} {$step <= $steps} {incr step} {
        set frequency [expr {$low * pow($high / $low, double($step) / $steps)}]
        set value [magnitude $loop $values $frequency]
        lappend grid $frequency
        if {$value > $peak} {
            set peak $value
            set best $step
        }
    }
    if {$best == 0 || $best == $steps} {
        fail "band-pass response has no peak between 100 Hz and 1 MHz"
    }

    # Golden-section search for the peak between the grid neighbours
    set a [lindex $grid [expr {$best - 1}]]
    set b [lindex $grid [expr {$best + 1}]]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set step 0} {$step < 40} {incr step} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[magnitude $loop $values $c] > [magnitude $loop $values $d]} {
            set b $d
        } else {
            set a $c
        }
    }
    set top [expr {($a + $b) / 2.0}]
    set edge [expr {[magnitude $loop $values $top] / sqrt(2.0)}]

    # Bisection of each -3 dB edge
    set edges {}
    foreach {from to} [list $low $top $top $high] {
        if {([magnitude $loop $values $from] - $edge) * ([magnitude $loop $values $to] - $edge) > 0} {
            fail "band-pass response does not fall 3 dB on both sides of its peak"
        }
        for {set step 0} {$step < 50} {incr step} {
            set middle [expr {sqrt($from * $to)}]
            if {([magnitude $loop $values $from] - $edge) * ([magnitude $loop $values $middle] - $edge) <= 0} {
                set to $middle
            } else {
                set from $middle
            }
        }
        lappend edges [expr {sqrt($from * $to)}]
    }
    lassign $edges f_low f_high
    list [expr {sqrt($f_low * $f_high)}] [expr {sqrt($f_low * $f_high) / ($f_high - $f_low)}]
}

# ----------------------------------------------------------------------------
# Corner values
# ----------------------------------------------------------------------------
proc ::nq::biquad::target {design key} {
    ::nq::target_of $design biquad $key
}

proc ::nq::biquad::number {design key} {
    ::nq::number_of $design biquad $key
}

# CCII small-signal values at every corner of the lock, for the closed
# forms and for the transistor-level model. The copies are equal, so alpha
# is 1; VO1 sees only the resistor and plate ends.
proc ::nq::biquad::ccii_corners {ccii tables corners} {
    set result [dict create]
    dict for {corner setting} $corners {
        set values [::nq::ccii::predict $ccii $tables [dict get $setting process] [dict get $setting temp]]
        set loop [::nq::ccii::small_signal $ccii $tables [dict get $setting process] [dict get $setting temp]]
        dict set result $corner [dict create \
            loop  [dict remove $loop points flow] \
            rx    [expr {[dict get $values rx_kohm] * 1e3}] \
            gz    [expr {[dict get $values gz_ns] * 1e-9}] \
            alpha 1.0 \
            cp1   0.0 \
            cp2   [expr {([dict get $values cap_y_pf] + [dict get $values cap_z_pf]) * 1e-12}] \
            i_z   [expr {[dict get $values i_output_na] * 1e-9}] \
            copy  [expr {hypot([dict get $values copy_p_pct], [dict get $values copy_n_pct]) / 100.0}]]
    }
    return $result
}

# Unit R and C of a corner from the passive table; silicon R with the
# kit's temperature coefficients, which ngspice does not apply.
proc ::nq::biquad::units_at {passives setting} {
    set section [::nq::passive::section [dict get $setting res] [dict get $setting cap]]
    set unit [::nq::passive::unit $passives $section [dict get $setting temp]]
    set typical [::nq::passive::unit $passives $section 27]
    dict create r [dict get $unit r] c [dict get $unit c] \
        silicon_r [::nq::passive::silicon_r [dict get $typical r] [dict get $setting temp] $section $passives]
}

# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------
# f0 and Q of one choice at every corner, simulator and silicon
proc ::nq::biquad::predict {choice ccii_values passives corners} {
    set result [dict create]
    dict for {corner setting} $corners {
        set units [units_at $passives $setting]
        set small [dict get $ccii_values $corner]
        set c [expr {[dict get $choice c_units] * [dict get $units c]}]
        set values [dict create c1 $c c2 $c rx [dict get $small rx] gz [dict get $small gz] \
            alpha [dict get $small alpha] cp1 [dict get $small cp1] cp2 [dict get $small cp2]]
        set entry [dict create]
        foreach {kind r} [list sim [dict get $units r] silicon [dict get $units silicon_r]] {
            set r [expr {[dict get $choice r_units] * $r}]
            dict set values r1 $r
            dict set values r2 $r
            lassign [bandpass [dict get $small loop] [dict merge $values {cp1 0.0 cp2 0.0}]] f0 q
            dict set entry ${kind}_r_kohm [format %.2f [expr {$r / 1e3}]]
            dict set entry ${kind}_f0_khz [format %.3f [expr {$f0 / 1e3}]]
            dict set entry ${kind}_q      [format %.3f $q]
            if {$kind eq "sim"} {
                lassign [f0_q $values] f0 q
                dict set entry closed_f0_khz [format %.3f [expr {$f0 / 1e3}]]
                dict set entry closed_q      [format %.3f $q]
            }
        }
        # Z copy error into R2, 3 sigma. With Y and Z on one node the matched
        # X stage cancels gz, so R2 alone carries it.
        set r2 [expr {[dict get $choice r_units] * [dict get $units r]}]
        set offset [expr {3.0 * [dict get $small copy] * [dict get $small i_z] * $r2}]
        dict set entry c_pf      [format %.2f [expr {$c * 1e12}]]
        dict set entry gz_ns     [format %.1f [expr {[dict get $small gz] * 1e9}]]
        dict set entry rx_kohm   [format %.2f [expr {[dict get $small rx] / 1e3}]]
        dict set entry offset_mv [format %.2f [expr {$offset * 1e3}]]
        dict set result $corner $entry
    }
    return $result
}

# ----------------------------------------------------------------------------
# Choice of R and C
# ----------------------------------------------------------------------------
# C for the f0 target at tt, by fixed-point steps on f0 proportional to
# 1 / C, then whole units
proc ::nq::biquad::c_units {r_units ccii_values passives corners f0_target} {
    set setting [dict get $corners tt]
    set units [units_at $passives $setting]
    set small [dict get $ccii_values tt]
    set r [expr {$r_units * [dict get $units r]}]
    set c [expr {1.0 / (2.0 * acos(-1) * $f0_target * $r)}]
    for {set step 0} {$step < 8} {incr step} {
        lassign [bandpass [dict get $small loop] [dict create r1 $r r2 $r c1 $c c2 $c cp1 0.0 cp2 0.0]] f0
        set c [expr {$c * $f0 / $f0_target}]
    }
    expr {max(1, int(round($c / [dict get $units c])))}
}

# Every R of the candidate list with its C, the figures that decide, and
# the verdict. The chosen one meets every limit with the least area.
proc ::nq::biquad::trade {design ccii tables passives cells corners lock} {
    set f0_target [number $design f0]
    set low   [expr {[::nq::lock::limit $lock f0_bp min] * 1e3}]
    set high  [expr {[::nq::lock::limit $lock f0_bp max] * 1e3}]
    set area_limit [::nq::lock::limit $lock area max]
    set offset_max [number $design offset_max]
    set r_min [number $design r_min]
    set overhead [expr {[number $design bias_area] + [number $design routing_area]}]

    set ccii_values [ccii_corners $ccii $tables $corners]
    set ccii_area [::nq::tile::area $ccii ccii $cells]
    set leaves [::nq::tile::leaves $ccii $cells]
    foreach {kind unit} {res res mim mim} {
        lassign [dict get $leaves [dict get $ccii unit $unit cell] box] x1 y1 x2 y2
        set leaf_area($kind) [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    set r_unit [dict get [units_at $passives [dict get $corners tt]] r]

    set rows {}
    foreach r_units [target $design r_units] {
        if {![string is integer -strict $r_units] || $r_units < 1} {
            fail "[::nq::source_of $design]target biquad r_units holds '$r_units', not a whole number of 1 or more"
        }
        set choice [dict create r_units $r_units]
        dict set choice c_units [c_units $r_units $ccii_values $passives $corners $f0_target]
        set predicted [predict $choice $ccii_values $passives $corners]
        lassign [extremes $predicted] f0_low f0_high offset
        set area [expr {$ccii_area + $overhead + 3 * $r_units * $leaf_area(res) + 2 * [dict get $choice c_units] * $leaf_area(mim)}]
        set misses {}
        if {$r_units * $r_unit < $r_min} {
            lappend misses "R below [format %.0f [expr {$r_min / 1e3}]] kohm"
        }
        if {$f0_low < $low || $f0_high > $high} {
            lappend misses "f0 outside the window"
        }
        if {$area > $area_limit} {
            lappend misses "area over the limit"
        }
        if {$offset > $offset_max * 1e3} {
            lappend misses "VO2 offset over [format %.0f [expr {$offset_max * 1e3}]] mV"
        }
        dict set choice r_kohm [format %.1f [expr {$r_units * $r_unit / 1e3}]]
        dict set choice c_pf [dict get $predicted tt c_pf]
        dict set choice f0_low_khz [format %.3f [expr {$f0_low / 1e3}]]
        dict set choice f0_high_khz [format %.3f [expr {$f0_high / 1e3}]]
        dict set choice offset_mv [format %.2f $offset]
        dict set choice area_um2 [format %.0f $area]
        dict set choice misses $misses
        dict set choice predict $predicted
        lappend rows $choice
    }
    return $rows
}

# Lowest and highest simulator f0 in Hz and the worst VO2 offset in mV
proc ::nq::biquad::extremes {predicted} {
    set f0 {}
    set offset {}
    dict for {corner entry} $predicted {
        lappend f0 [expr {[dict get $entry sim_f0_khz] * 1e3}]
        lappend offset [dict get $entry offset_mv]
    }
    list [tcl::mathfunc::min {*}$f0] [tcl::mathfunc::max {*}$f0] [tcl::mathfunc::max {*}$offset]
}

# Least area among the rows that miss nothing, else the fewest misses
proc ::nq::biquad::choose {rows} {
    set best ""
    foreach row $rows {
        if {$best eq ""} {
            set best $row
            continue
        }
        set misses [llength [dict get $row misses]]
        set best_misses [llength [dict get $best misses]]
        if {$misses < $best_misses
                || ($misses == $best_misses && [dict get $row area_um2] < [dict get $best area_um2])} {
            set best $row
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
# The biquad cell from the chosen row; the CCII is an instance of the
# CCII result, with Z on VO2 and Y behind RY. RY lets the bias block's
# power-on hold pin Y at VAG while VO2 is free, and the pin HOLD carries Y
# to the bias block until the bias cell is placed inside the biquad.
proc ::nq::biquad::size {ccii targets tables passives cells lock} {
    set design [dict create]
    foreach unit {res mim} {
        if {![dict exists $ccii unit $unit]} {
            fail "the CCII result has no unit $unit"
        }
        dict set design unit $unit [dict get $ccii unit $unit]
    }
    if {![dict exists $targets target biquad]} {
        fail "[::nq::source_of $targets]no biquad targets"
    }
    dict set design target biquad [dict get $targets target biquad]
    dict set design file [dict get $targets file]
    set corners [::nq::lock::corners $lock]
    set rows [trade $design $ccii $tables $passives $cells $corners $lock]
    set chosen [choose $rows]
    set r [dict get $chosen r_units]
    set c [dict get $chosen c_units]

    set hold [hold_units $design]
    dict set design cell biquad ports {VDD VSS VAG V1 V2 V3 VO1 VO2 X AP HOLD}
    dict set design cell biquad instance XCCII {cell ccii nets {VDD VSS X HOLD VO2 VAG}}
    dict set design cell biquad twin biquad_xccii
    dict set design cell biquad passive R1A [list unit res units $r a X   b VO1]
    dict set design cell biquad passive R1B [list unit res units $r a VO1 b AP]
    dict set design cell biquad passive R2  [list unit res units $r a VO2 b V2]
    dict set design cell biquad passive C1  [list unit mim units $c a VO1 b V1]
    dict set design cell biquad passive C2  [list unit mim units $c a VO2 b V3]
    dict set design cell biquad passive RY  [list unit res units $hold a VO2 b HOLD]
    dict set design predict biquad [dict get $chosen predict]
    dict set design trade [lmap row $rows {dict remove $row predict}]
    dict set design corners $corners
    return $design
}

# Units of RY between VO2 and the CCII's Y
proc ::nq::biquad::hold_units {design} {
    set hold [target $design hold_units]
    if {![::nq::design::positive_integer $hold]} {
        fail "hold_units '$hold' is not a whole number of 1 or more"
    }
    return $hold
}

proc ::nq::biquad::write_result {design path source} {
    set lines [::nq::result_head $design $path biquad sizer/biquad.tcl $source \
        "The netlist step\n# reads only this file and the CCII result."]
    lappend lines [list dict set design cell biquad ports [dict get $design cell biquad ports]]
    lappend lines [list dict set design cell biquad twin [dict get $design cell biquad twin]]
    dict for {name entry} [dict get $design cell biquad instance] {
        lappend lines [list dict set design cell biquad instance $name $entry]
    }
    dict for {part entry} [dict get $design cell biquad passive] {
        lappend lines [list dict set design cell biquad passive $part $entry]
    }
    lappend lines ""
    lappend lines [list dict set design target biquad [dict get $design target biquad]]
    dict for {corner values} [dict get $design predict biquad] {
        lappend lines [list dict set design predict biquad $corner $values]
    }
    foreach row [dict get $design trade] {
        lappend lines [list dict lappend design trade $row]
    }
    if {[dict exists $design measured biquad]} {
        dict for {name benches} [dict get $design measured biquad] {
            lappend lines [list dict set design measured biquad $name $benches]
        }
        lappend lines [list dict set design misses [dict get $design misses]]
    }
    ::nq::write_text $path "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------------
proc ::nq::biquad::report {design} {
    puts [format "size: biquad %7s %8s %7s %7s %9s %9s %9s %9s  %s" \
        "R units" "R kohm" "C units" "C pF" "f0 low" "f0 high" "VO2 3s mV" "area um2" misses]
    foreach row [dict get $design trade] {
        puts [format "size: biquad %7d %8.1f %7d %7.2f %9.3f %9.3f %9.2f %9.0f  %s" \
            [dict get $row r_units] [dict get $row r_kohm] [dict get $row c_units] [dict get $row c_pf] \
            [dict get $row f0_low_khz] [dict get $row f0_high_khz] [dict get $row offset_mv] \
            [dict get $row area_um2] [expr {[llength [dict get $row misses]] ? [join [dict get $row misses] {, }] : "none"}]]
    }
    puts [format "size: biquad %-8s %-2s %4s %5s %-4s %8s %7s %7s %7s %6s %8s %6s %8s %6s" \
        corner "" VDD temp R/C "R kohm" "C pF" "gz nS" "f0 kHz" Q "Si f0" "Si Q" "CF f0" "CF Q"]
    dict for {corner entry} [dict get $design predict biquad] {
        set setting [dict get $design corners $corner]
        set passives [expr {[dict get $setting res] eq "" ? "typ" : "[dict get $setting res]"}]
        puts [format "size: biquad %-8s %-2s %4.2f %5d %-4s %8.2f %7.2f %7.1f %7.3f %6.3f %8.3f %6.3f %8.3f %6.3f" \
            $corner [dict get $setting process] [dict get $setting vdd] [dict get $setting temp] $passives \
            [dict get $entry sim_r_kohm] [dict get $entry c_pf] [dict get $entry gz_ns] \
            [dict get $entry sim_f0_khz] [dict get $entry sim_q] [dict get $entry silicon_f0_khz] [dict get $entry silicon_q] \
            [dict get $entry closed_f0_khz] [dict get $entry closed_q]]
    }
}

# ----------------------------------------------------------------------------
# Schematic runs
# ----------------------------------------------------------------------------
# Band-pass at the named corners against the prediction, and the quiet
# filter after a kick. A latched operating point stops the step.
proc ::nq::biquad::bench_runs {design ccii bias root out workers source} {
    set corners [dict get $design corners]
    set folder [file join $out build runs size biquad]
    file delete -force $folder
    file mkdir $folder
    set ccii_netlist [::nq::write_text [file join $folder ccii.spice] [::nq::netlist::cell $ccii ccii $source]]
    set netlist [::nq::write_text [file join $folder biquad.spice] [::nq::netlist::cell $design biquad $source]]
    set bias_netlist [::nq::write_text [file join $folder bias.spice] [::nq::netlist::cell $bias bias $source]]

    set plan {}
    foreach corner [target $design bandpass_corners] {
        if {![dict exists $corners $corner]} {
            fail "[::nq::source_of $design]bandpass corner $corner is no corner of the specification"
        }
        set setting [dict get $corners $corner]
        lappend plan bandpass $corner [list [dict get $setting process] [dict get $setting vdd] [dict get $setting temp]]
    }
    foreach {name setting} [target $design quiet_corners] {
        lappend plan biquad_quiet $name $setting
    }
    set decks {}
    foreach {bench name setting} $plan {
        lassign $setting process vdd temp
        set run [file join $folder ${bench}_$name]
        ::nq::ngspice::write_deck $run [file join $root benches $bench.sp] \
            [::nq::ngspice::header $process $temp $vdd [list $bias_netlist $ccii_netlist $netlist]]
        lappend decks $run
    }
    ::nq::ngspice::pool $decks $workers "size, biquad"

    set measured [dict create]
    foreach {bench name setting} $plan {
        set run [file join $folder ${bench}_$name]
        set log [::nq::read_text [file join $run run.log] "run log"]
        if {[regexp -line {^\S+: latched, (.*)$} $log -> signature]} {
            fail "biquad latched in $bench at $name ($signature)"
        }
        dict set measured $name $bench [::nq::ngspice::figures $run]
    }
    return $measured
}

# Measured against predicted, one aligned line per run; returns the misses
proc ::nq::biquad::compare {design measured} {
    set tolerance [number $design predict_tolerance]
    set quiet_max [number $design quiet_limit]
    set misses {}
    dict for {name benches} $measured {
        if {[dict exists $benches bandpass]} {
            set figures [dict get $benches bandpass]
            set predicted [dict get $design predict biquad $name]
            set f0_error [expr {100.0 * ([dict get $figures f0_khz] / [dict get $predicted sim_f0_khz] - 1.0)}]
            set q_error  [expr {100.0 * ([dict get $figures q] / [dict get $predicted sim_q] - 1.0)}]
            set verdict {}
            if {abs($f0_error) > $tolerance} {
                lappend verdict "f0 off by more than $tolerance %"
            }
            if {abs($q_error) > $tolerance} {
                lappend verdict "Q off by more than $tolerance %"
            }
            puts [format "size: biquad bandpass %-8s f0 %7.3f kHz (predicted %7.3f, %+6.1f %%)  Q %6.3f (predicted %6.3f, %+6.1f %%)  %s" \
                $name [dict get $figures f0_khz] [dict get $predicted sim_f0_khz] $f0_error \
                [dict get $figures q] [dict get $predicted sim_q] $q_error [expr {[llength $verdict] ? [join $verdict {, }] : "met"}]]
            foreach item $verdict {
                lappend misses "$name: $item"
            }
        }
        if {[dict exists $benches biquad_quiet]} {
            set quiet [dict get $benches biquad_quiet quiet_mv]
            set verdict [expr {$quiet > $quiet_max ? "over $quiet_max mV" : "met"}]
            puts [format "size: biquad quiet    %-8s late deviation %8.4f mV  %s" $name $quiet $verdict]
            if {$quiet > $quiet_max} {
                lappend misses "$name: quiet $verdict"
            }
        }
    }
    return $misses
}

# ----------------------------------------------------------------------------
# Filter resistance
# ----------------------------------------------------------------------------
# R2 at tt and 27 C, the resistance that every input tied to VAG meets
proc ::nq::biquad::resistance {design {tables ""}} {
    if {$tables eq ""} {
        set tables $::nq::passive::committed
    }
    set units [dict get $design cell biquad passive R2 units]
    expr {$units * [dict get [::nq::passive::unit $tables tt 27] r]}
}
