# ----------------------------------------------------------------------------
# size.test: CCII sizer, predictions and refusals
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set result  [file join $::root build size ccii.tcl]
set sized   [::nq::design::load $result]
set targets [::nq::design::load [file join $::root design default.tcl] 0]
set tables  [file join $::root tables]

proc ratio {a b} {
    expr {double($a) / $b}
}

# ----------------------------------------------------------------------------
# Predictions against the schematic benches
# ----------------------------------------------------------------------------
# The measured values come from the sizer's own follow runs at tt.
test size-1.1 {predicted Rx within 30 % of the follow bench at tt} -body {
    set predicted [dict get $sized predict ccii tt rx_kohm]
    set measured  [dict get $sized measured ccii tt rx_kohm]
    set value [ratio $predicted $measured]
    list [expr {$value > 0.7 && $value < 1.3}] "predicted $predicted kohm, bench $measured kohm"
} -match glob -result {1 *}

test size-1.2 {predicted quiescent current within 10 % of the schematic at tt} -body {
    set predicted [dict get $sized predict ccii tt iq_ua]
    set measured  [dict get $sized measured ccii tt iq_ua]
    set value [ratio $predicted $measured]
    list [expr {$value > 0.9 && $value < 1.1}] "predicted $predicted uA, bench $measured uA"
} -match glob -result {1 *}

test size-1.3 {predicted phase margin within 10 deg of the loop bench at tt} -body {
    set predicted [dict get $sized predict ccii tt pm_deg]
    set measured  [dict get $sized measured ccii tt pm_deg]
    list [expr {abs($predicted - $measured) < 10.0}] "predicted $predicted deg, bench $measured deg"
} -match glob -result {1 *}

# ----------------------------------------------------------------------------
# Loop model against closed forms
# ----------------------------------------------------------------------------
# Damping 0.5 peaks at 1 / (2 0.5 sqrt(0.75)) = 1.1547 and has a margin of
# atan(1 / sqrt(sqrt(1.25) - 0.5)) = 51.83 deg; no peak gives 65.53 deg.
test size-2.1 {phase margin from the closed-loop peak} -body {
    list [format %.2f [::nq::ccii::margin_of_peak 1.1547]] [format %.2f [::nq::ccii::margin_of_peak 1.0]]
} -result {51.83 65.53}

# The margin formula lives twice, in the sizer's Tcl and in the loop
# bench's control script; both must give the same figure.
test size-2.3 {loop bench margin formula equals the sizer's} -body {
    set folder [scratch size-2.3]
    set bench [read_file [file join $::root benches loop.sp]]
    set lines [regexp -all -inline -line {^let (?:zeta2|pm) = .*$} $bench]
    set deck [list "* margin formula of the loop bench" "Vone one 0 1" "Rone one 0 1k" .control]
    foreach peak {1.0 1.1547 1.5 2.5} index {0 1 2 3} {
        lappend deck "let mp = $peak" {*}$lines "echo \"pm$index = \$&pm\""
    }
    lappend deck .endc .end
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $deck \n]
    close $handle
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} text
    set wrong [list [llength $lines]]
    foreach peak {1.0 1.1547 1.5 2.5} index {0 1 2 3} {
        if {![regexp -line "^pm$index = (\\S+)" $text -> bench]} {
            lappend wrong "no pm$index"
        } elseif {abs($bench - [::nq::ccii::margin_of_peak $peak]) > 0.01} {
            lappend wrong "peak $peak bench $bench sizer [::nq::ccii::margin_of_peak $peak]"
        }
    }
    set wrong
} -result 2

test size-2.2 {complex solver on a system with a known answer} -body {
    # (1+j) u = 2  and  2 v = 4j, written as coefficient plus input term
    set rows [list [list {1 1} {0 0} {-2 0}] [list {0 0} {2 0} {0 -4}]]
    lmap value [::nq::ccii::solve $rows] {lmap part $value {format %.3f $part}}
} -result {{1.000 -1.000} {0.000 2.000}}

# ----------------------------------------------------------------------------
# Limits the sizer enforces
# ----------------------------------------------------------------------------
test size-3.1 {one hundred fingers pass, one more fails} -body {
    list [::nq::ccii::fingers M6 400.0 4.0] [catch {::nq::ccii::fingers M6 404.0 4.0} message] $message
} -result {100 1 {size: M6 needs 101 fingers, more than 100}}

test size-3.2 {forty compensation units pass, forty-one fail} -body {
    set design $targets
    dict set design target ccii cc_units 40
    set passed [dict get [::nq::ccii::size $design $tables] cell ccii passive CC units]
    dict set design target ccii cc_units 41
    list $passed [catch {::nq::ccii::size $design $tables} message] $message
} -result {40 1 {size: cc_units = '41' is outside 1 to 40}}

test size-3.6 {filter targets: forty units pass, forty-one or none are refused} -body {
    set design $targets
    dict set design target ccii filter_res_units 40
    set passed [dict get [::nq::ccii::size $design $tables] cell ccii passive RF units]
    set refused {}
    foreach {key value} {filter_res_units 41 filter_cap_units 0 body_res_units 41} {
        set design $targets
        dict set design target ccii $key $value
        catch {::nq::ccii::size $design $tables} message
        lappend refused $message
    }
    list $passed {*}$refused
} -result {40 {size: filter_res_units = '41' is outside 1 to 40} {size: filter_cap_units = '0' is outside 1 to 40} {size: body_res_units = '41' is outside 1 to 40}}

test size-3.7 {a sink unit of another L is refused as no copy of M3} -body {
    set design $targets
    dict set design unit nfet_db l 1.0
    ::nq::ccii::size $design $tables
} -returnCodes error -result {size: units sink_unit and mirror_unit differ in l, so M6 is no copy of M3}

test size-3.8 {a sink unit without a body pin cannot take the filter} -body {
    set design $targets
    dict set design target ccii sink_unit nfet_dt
    ::nq::ccii::size $design $tables
} -returnCodes error -result {size: sink_unit nfet_dt has no body pin, so M6 and M8 cannot take the filter}

# nfet has the W, L and junctions of nfet_dt and nfet_db, its body on VSS.
test size-3.9 {a sink or a mirror unit with the body on the rail is refused} -body {
    set refused {}
    foreach {key unit} {sink_unit nfet mirror_unit nfet} {
        set design $targets
        dict set design target ccii $key $unit
        catch {::nq::ccii::size $design $tables} message
        lappend refused $message
    }
    set refused
} -result {{size: sink_unit and mirror_unit must keep the body on the gate's level} {size: sink_unit and mirror_unit must keep the body on the gate's level}}

# Bias block of the default targets, not run
proc default_bias {} {
    ::nq::bias::cell [::nq::ccii::size $::targets $::tables {}] 26
}

test size-3.3 {two iterations pass, three are refused before any run} -body {
    set design $targets
    dict set design target ccii iterations 3
    ::nq::ccii::run $design $tables $::root [scratch size-3.3] 1 test [default_bias]
} -returnCodes error -result {size: iterations = '3' is outside 1 to 2}

# ----------------------------------------------------------------------------
# Open row of the sizing loop
# ----------------------------------------------------------------------------
# Fixed-figure decks stand in for the benches. Every figure meets its row
# except ramp_x_mv, which is 19 mV (inside the 20 mV row) or 21 mV (past
# it). The loop's last line is the corner's report when nothing misses.
proc fixed_benches {name ramp} {
    set fake [scratch $name]
    file mkdir [file join $fake benches]
    foreach bench {follow step loop} {
        file copy [file join $::cases figures_$bench.sp] [file join $fake benches $bench.sp]
    }
    file copy [file join $::cases figures_openx_$ramp.sp] [file join $fake benches openx.sp]
    return $fake
}

proc fixed_run {name ramp} {
    set fake [fixed_benches $name $ramp]
    set design $::targets
    dict set design target ccii iterations 1
    dict set design target ccii loop_corners {tt {tt 0.5 27}}
    ::nq::ccii::run $design $::tables $fake [file join $fake out] 2 test [default_bias]
    return
}

# The other benches print fixed figures, so the loop reaches the silent
# loop bench on its own.
test size-3.5 {a loop bench with no figure stops the sizing loop, naming its run} -body {
    set fake [fixed_benches size-3.5 19]
    file copy -force [file join $::cases deck_silent.sp] [file join $fake benches loop.sp]
    set design $targets
    dict set design target ccii iterations 1
    dict set design target ccii loop_corners {tt {tt 0.5 27}}
    ::nq::ccii::run $design $tables $fake [file join $fake out] 2 test [default_bias]
} -returnCodes error -match glob -result {ngspice run in */iteration1/loop_tt: no figures printed}

test size-3.6 {a ramp 19 mV off is no miss of the open row} -body {
    fixed_run size-3.6 19
} -match glob -output "*size: iteration 1 tt *ramp   19.00 mV *PM  60.0\n"

test size-3.7 {a ramp 21 mV off misses the open row} -body {
    fixed_run size-3.7 21
} -match glob -output "*size: iteration 1 tt *ramp   21.00 mV *\nsize: iteration 1 misses open at tt\n*"

test size-3.4 {a missing target is named} -body {
    set design $targets
    dict unset design target ccii load
    ::nq::ccii::size $design $tables
} -returnCodes error -match glob -result {size: design */design/default.tcl: target load is missing}

# ----------------------------------------------------------------------------
# Unreachable targets leave the previous result in place
# ----------------------------------------------------------------------------
proc previous_result {folder} {
    file mkdir [file join $folder build size]
    set path [file join $folder build size ccii.tcl]
    set handle [open $path w]
    puts $handle "# previous result"
    close $handle
    return $path
}

test size-4.1 {a VGS target above the tables is refused} -body {
    set folder [scratch size-4.1]
    set path [previous_result $folder]
    lassign [nq size -design [file join $::cases size_unreachable.tcl] -out $folder] code output
    list $code [string match "*size: M3 and M4: lookup of vgs = 0.9 outside the table*" $output] [read_file $path]
} -result {1 1 {# previous result
}}

test size-4.2 {a load that needs too many fingers is refused} -body {
    set folder [scratch size-4.2]
    set path [previous_result $folder]
    lassign [nq size -design [file join $::cases size_heavy_load.tcl] -out $folder] code output
    list $code [string match "*size: M6 needs * fingers, more than 100*" $output] [read_file $path]
} -result {1 1 {# previous result
}}

# ----------------------------------------------------------------------------
# Worst corner, both orders
# ----------------------------------------------------------------------------
test size-5.1 {worst corner whichever comes first} -body {
    list [::nq::ccii::worst {tt 4.0 hot_lo 6.0} {}] [::nq::ccii::worst {tt 6.0 hot_lo 4.0} {}]
} -result {{hot_lo 6.0} {tt 6.0}}

test size-5.2 {an excluded corner is left out of the worst} -body {
    list [::nq::ccii::worst {cold_lo 1e7 tt 4.0} {cold_lo}] [::nq::ccii::worst {tt 4.0 cold_lo 1e7} {cold_lo}] \
         [::nq::ccii::worst {cold_lo 1e7} {cold_lo}]
} -result {{tt 4.0} {tt 4.0} {}}

# ----------------------------------------------------------------------------
# Sizing rules at the cold corner, one finger either side
# ----------------------------------------------------------------------------
# Law: 35.7 nA exp(0.01109 (T - 27)) is 16.981 nA at -40 C and 67.923 nA at
# 85 C. The replica is the fewest fingers whose VSG at that current stays at
# or below 0.4 - 0.122 = 0.278 V.
proc cold_vsg {tables fingers} {
    set density [expr {16.9814e-9 / ($fingers * 4.0)}]
    dict get [::nq::gmid::lookup $tables tt -40 pfet dtmos 2.0 0.2 id_w $density] vgs
}

test size-6.1 {bias law at -40 and 85 C against the hand values} -body {
    list [format %.3f [expr {1e9 * [::nq::ccii::law $targets -40]}]] [format %.3f [expr {1e9 * [::nq::ccii::law $targets 85]}]]
} -result {16.981 67.923}

test size-6.2 {the replica is the fewest fingers inside the VAG window} -body {
    set sizing [::nq::ccii::size $targets $tables]
    set replica [dict get $sizing law fingers]
    list [expr {[cold_vsg $tables $replica] <= 0.278}] [expr {[cold_vsg $tables [expr {$replica - 1}]] > 0.278}]
} -result {1 1}

# Sink condition: I6 >= 1.95 / (gm/ID(VB) e Rload) with VB = 0.266 V at
# -40 C, and one finger fewer of M6 falls short of it.
test size-6.3 {M6 is the fewest fingers that meet the sink condition} -body {
    set sizing [::nq::ccii::size $targets $tables]
    set cell [dict get $sizing cell ccii device]
    foreach device {M1 M3 M6 M9} {
        set n($device) [dict get $cell $device fingers]
    }
    set finger [expr {16.9814e-9 / [dict get $sizing law fingers]}]
    set i3 [expr {($n(M1) + $n(M9)) * $finger}]
    set gm_id [dict get [::nq::gmid::lookup $tables tt -40 nfet dtmos 0.5 0.2 vgs 0.266] gm_id]
    set need [expr {1.95 / ($gm_id * exp(1.0) * 100e3)}]
    list [expr {double($n(M6)) / $n(M3) * $i3 >= $need}] [expr {double($n(M6) - 1) / $n(M3) * $i3 < $need}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Node capacitances of the loop model
# ----------------------------------------------------------------------------
proc device_width {design device} {
    set entry [dict get $design cell ccii device $device]
    expr {[dict get $entry fingers] * [dict get $design unit [dict get $entry unit] w]}
}

# Gate and drain capacitance of each device at its own width. M2 takes the
# unit point of M1, M4 that of M3, M7 that of M5 and M8 that of M6. M9 and
# M10 come from the unit of M1 at its density, so they take M1's point too.
proc device_caps {loop design} {
    set caps [dict create]
    foreach device {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10} point {p1 p1 p3 p3 p5 p6 p5 p6 p1 p1} {
        set width [device_width $design $device]
        dict set caps $device cgg [expr {[dict get $loop points $point cgg_w] * $width}]
        dict set caps $device cdd [expr {[dict get $loop points $point cdd_w] * $width}]
    }
    return $caps
}

# Node sums of the loop model that differ from the hand sums
proc against_hand {loop hand} {
    set wrong {}
    dict for {name value} $hand {
        set model [dict get $loop $name]
        if {$value <= 0 || abs($model - $value) > 1e-9 * $value} {
            lappend wrong "$name model $model F, hand $value F"
        }
    }
    return $wrong
}

# Hand sums by node from netlist/ccii.spice. The drains of M9 (on B) and
# M10 (on A) are left out here, as in the loop model.
test size-7.1 {node capacitances of the loop model against hand sums at tt} -body {
    set loop [::nq::ccii::small_signal $sized $tables tt 27]
    set caps [device_caps $loop $sized]
    dict with caps {}
    against_hand $loop [dict create \
        cap_a [expr {[dict get $M2 cdd] + [dict get $M4 cdd] + [dict get $M5 cgg] + [dict get $M7 cgg]}] \
        cap_b [expr {[dict get $M1 cdd] + [dict get $M3 cdd] + [dict get $M3 cgg] + [dict get $M4 cgg]}] \
        cap_f [expr {[dict get [::nq::passive::unit $tables tt 27] c] * [dict get $sized cell ccii passive CF units] + [dict get $M6 cgg] + [dict get $M8 cgg]}] \
        cap_x [expr {[dict get $M1 cgg] + [dict get $M5 cdd] + [dict get $M6 cdd]}] \
        cap_y [dict get $M2 cgg] \
        cap_z [expr {[dict get $M7 cdd] + [dict get $M8 cdd]}]]
} -result {}

test size-7.2 {node capacitances of A and B hold the keep-alive drains} -body {
    set loop [::nq::ccii::small_signal $sized $tables tt 27]
    set caps [device_caps $loop $sized]
    dict with caps {}
    against_hand $loop [dict create \
        cap_a [expr {[dict get $M2 cdd] + [dict get $M4 cdd] + [dict get $M10 cdd] + [dict get $M5 cgg] + [dict get $M7 cgg]}] \
        cap_b [expr {[dict get $M1 cdd] + [dict get $M3 cdd] + [dict get $M9 cdd] + [dict get $M3 cgg] + [dict get $M4 cgg]}]]
} -result {}

# M6 is driven from BF alone: with RF far above every other impedance it
# leaves the AC loop, and the response equals that with gm6 of zero.
test size-7.3 {an open gate filter takes M6 out of the loop model} -body {
    set loop [dict remove [::nq::ccii::small_signal $sized $tables tt 27] points flow]
    set loop [dict merge $loop {r1 1e6 c1 1e-11}]
    set open [dict merge $loop {rf 1e18}]
    set none [dict merge $open {gm6 0.0}]
    set near [dict merge $loop {rf 1e-3 cap_f 0.0}]
    set w [expr {2 * acos(-1) * 20e3}]
    list [expr {abs([::nq::ccii::response $open $w] / [::nq::ccii::response $none $w] - 1.0) < 1e-9}] \
        [expr {abs([::nq::ccii::response $near $w] / [::nq::ccii::response $none $w] - 1.0) > 1e-3}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Second iteration of the sizing loop
# ----------------------------------------------------------------------------
# Bench copies with the given fixed follow and step decks, openx at 19 mV
proc adjusted_benches {name follow step} {
    set fake [fixed_benches $name 19]
    file copy -force [file join $::cases figures_$follow.sp] [file join $fake benches follow.sp]
    file copy -force [file join $::cases figures_$step.sp] [file join $fake benches step.sp]
    return $fake
}

# Fingers of every device and the CC units, after one and after two
# iterations on the same fixed figures
proc adjusted_runs {name follow step} {
    set fake [adjusted_benches $name $follow $step]
    set design $::targets
    dict set design target ccii loop_corners {tt {tt 0.5 27}}
    set result {}
    foreach iterations {1 2} {
        dict set design target ccii iterations $iterations
        set out [file join $fake out$iterations]
        set design_out [::nq::ccii::run $design $::tables $fake $out 2 test [default_bias]]
        set counts [dict create]
        dict for {device entry} [dict get $design_out cell ccii device] {
            dict set counts $device [dict get $entry fingers]
        }
        dict set counts CC [dict get $design_out cell ccii passive CC units]
        lappend result $counts
    }
    return $result
}

# Names whose count differs between two runs
proc changed {one two} {
    set result {}
    dict for {name count} $one {
        if {[dict get $two $name] != $count} {
            lappend result $name
        }
    }
    return $result
}

# 1 when the count after is within tolerance of ratio times the count before
proc scaled {one two name ratio tolerance} {
    expr {abs([dict get $two $name] - $ratio * [dict get $one $name]) <= $tolerance}
}

# Rounding to whole fingers. M5 takes round(x) fingers for a width of x
# unit widths, so round(1.3 x) lies within 0.5 + 1.3 * 0.5 = 1.15 of
# 1.3 round(x). M6 takes ceil(y), so ceil(1.3 y) lies within 1.3 of
# 1.3 ceil(y), and ceil(y / 1.3) within 1 of ceil(y) / 1.3. M5 carries the
# M6 current, so when M6 goes from n to m fingers, M5 scales by r = m / n
# to within 0.5 + 0.5 r. The 6 CC units become ceil(6 * 1.5) = 9.
test size-8.1 {a high-side follow miss grows M5 and M7 by 1.3 and leaves M6 and M8} -body {
    lassign [adjusted_runs size-8.1 follow_high step] one two
    list [changed $one $two] [scaled $one $two M5 1.3 1.15] [scaled $one $two M7 1.3 1.15] \
        "M5 [dict get $one M5] to [dict get $two M5]"
} -match glob -result {{M5 M7} 1 1 *} \
  -output "*size: iteration 1 misses follow at tt\n*size: iteration 2 tt *"

test size-8.2 {a low-side follow miss grows M6 and M8 by 1.3} -body {
    lassign [adjusted_runs size-8.2 follow_low step] one two
    set ratio [expr {double([dict get $two M6]) / [dict get $one M6]}]
    list [changed $one $two] [scaled $one $two M6 1.3 1.3] [scaled $one $two M8 1.3 1.3] \
        [scaled $one $two M5 $ratio [expr {0.5 + 0.5 * $ratio}]] [expr {[dict get $two M7] == [dict get $two M5]}] \
        "M6 [dict get $one M6] to [dict get $two M6], M5 [dict get $one M5] to [dict get $two M5]"
} -match glob -result {{M5 M6 M7 M8} 1 1 1 1 *} \
  -output "*size: iteration 1 misses follow at tt\n*size: iteration 2 tt *"

# The miss is on the high side, so a sink cut tells the Rx rule from the
# side rule, which would grow M5 and M7 alone.
test size-8.3 {a follow miss with a negative Rx cuts M6 and M8 by 1.3} -body {
    lassign [adjusted_runs size-8.3 follow_negative step] one two
    set ratio [expr {double([dict get $two M6]) / [dict get $one M6]}]
    list [changed $one $two] [scaled $one $two M6 [expr {1 / 1.3}] 1.0] [scaled $one $two M8 [expr {1 / 1.3}] 1.0] \
        [scaled $one $two M5 $ratio [expr {0.5 + 0.5 * $ratio}]] [expr {[dict get $two M7] == [dict get $two M5]}] \
        "M6 [dict get $one M6] to [dict get $two M6], M5 [dict get $one M5] to [dict get $two M5]"
} -match glob -result {{M5 M6 M7 M8} 1 1 1 1 *} \
  -output "*size: iteration 1 misses follow at tt\n*size: iteration 2 tt *"

test size-8.4 {a ring miss takes the CC units from 6 to 9 and leaves the devices} -body {
    lassign [adjusted_runs size-8.4 follow step_ring] one two
    list [changed $one $two] [dict get $one CC] [dict get $two CC]
} -match glob -result {CC 6 9} \
  -output "*size: iteration 1 misses ring at tt\n*size: iteration 2 tt *"

cleanupTests
