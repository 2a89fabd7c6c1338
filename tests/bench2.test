# ----------------------------------------------------------------------------
# bench2.test: offset and loop benches against known answers
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc bench {name bench stub {params {}}} {
    ::nq::ngspice::run [scratch $name] [file join $::root benches $bench.sp] [stub_header $stub $params]
}

proc kit_bench {name bench netlist {params {}}} {
    ::nq::ngspice::run [scratch $name] [file join $::root benches $bench.sp] [kit_header $netlist $params]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e30}
}

# Loop bench on the second-order fixture
proc margin {name damping} {
    bench $name loop [file join $::cases loop_second_order.spice] [list damping $damping]
}

# Dampings in run order, returned in order of rising margin
proc ranked {name dampings} {
    set margins {}
    foreach damping $dampings {
        set figures [margin $name-$damping $damping]
        lappend margins [list $damping [dict get $figures pm_deg]]
    }
    lmap pair [lsort -real -index 1 $margins] {lindex $pair 0}
}

# ----------------------------------------------------------------------------
# Offset of a fixed shift, both signs
# ----------------------------------------------------------------------------
test bench2-1.1 {a 3 mV shift reads 3 mV} -body {
    set figures [bench bench2-1.1 offset [file join $::cases offset_shift.spice] {offset 3m}]
    near [dict get $figures vos_mv] 3.0 0.01
} -result 1

test bench2-1.2 {a -3 mV shift reads -3 mV} -body {
    set figures [bench bench2-1.2 offset [file join $::cases offset_shift.spice] {offset -3m}]
    near [dict get $figures vos_mv] -3.0 0.01
} -result 1

# ----------------------------------------------------------------------------
# Margin of a second-order X response against closed forms
# ----------------------------------------------------------------------------
# Mp = 1/(2 z sqrt(1 - z^2)) and PM = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2)).
#   z = 0.3:  Mp = 1/(0.6 x 0.95394) = 1.7471 (4.847 dB),
#             PM = atan(0.6 / sqrt(1.01607 - 0.18)) = atan(0.65619) = 33.27 deg
#   z = 0.6:  Mp = 1/(1.2 x 0.8) = 1.0417 (0.355 dB),
#             PM = atan(1.2 / sqrt(1.23223 - 0.72)) = atan(1.67667) = 59.19 deg
#   z = 1.0:  no peak, so the bench reports the bound of z = 0.707,
#             PM = atan(1.41421 / sqrt(1.41421 - 1)) = atan(2.19737) = 65.53 deg
test bench2-2.1 {a damping of 0.3 gives 33.27 deg and 4.85 dB} -body {
    set figures [margin bench2-2.1 0.3]
    list [near [dict get $figures pm_deg] 33.27 2.0] [near [dict get $figures peak_db] 4.847 0.05]
} -result {1 1}

test bench2-2.2 {a damping of 0.6 gives 59.19 deg and 0.35 dB} -body {
    set figures [margin bench2-2.2 0.6]
    list [near [dict get $figures pm_deg] 59.19 2.0] [near [dict get $figures peak_db] 0.355 0.05]
} -result {1 1}

test bench2-2.3 {no peaking reads the 65.53 deg bound} -body {
    set figures [margin bench2-2.3 1.0]
    list [near [dict get $figures pm_deg] 65.53 0.05] [near [dict get $figures peak_db] 0.0 0.001]
} -result {1 1}

test bench2-2.4 {the lower damping has the lower margin, run first} -body {
    ranked bench2-2.4 {0.3 0.6}
} -result {0.3 0.6}

test bench2-2.5 {the lower damping has the lower margin, run last} -body {
    ranked bench2-2.5 {0.6 0.3}
} -result {0.3 0.6}

# ----------------------------------------------------------------------------
# Follower checks ahead of the margin
# ----------------------------------------------------------------------------
# X more than 50 mV off Y, or a 10 Hz gain more than 0.2 off 1, prints no
# margin. Each limit is tried just inside and just outside.
test bench2-3.1 {X 49 mV off Y still gives a margin} -body {
    set figures [bench bench2-3.1 loop [file join $::cases offset_shift.spice] {offset 49m}]
    near [dict get $figures pm_deg] 65.53 0.05
} -result 1

test bench2-3.2 {X 51 mV off Y prints no figure} -body {
    bench bench2-3.2 loop [file join $::cases offset_shift.spice] {offset 51m}
} -returnCodes error -match glob -result {*no figures printed}

test bench2-3.3 {a gain of 1.19 still gives a margin} -body {
    set figures [bench bench2-3.3 loop [file join $::cases loop_gain.spice] {gain 1.19}]
    list [near [dict get $figures gain_low] 1.19 0.001] [near [dict get $figures pm_deg] 65.53 0.05]
} -result {1 1}

test bench2-3.4 {a gain of 1.21 prints no margin} -body {
    set figures [bench bench2-3.4 loop [file join $::cases loop_gain.spice] {gain 1.21}]
    list [near [dict get $figures gain_low] 1.21 0.001] [dict exists $figures pm_deg]
} -result {1 0}

test bench2-3.5 {a gain of 0.79 prints no margin} -body {
    set figures [bench bench2-3.5 loop [file join $::cases loop_gain.spice] {gain 0.79}]
    list [near [dict get $figures gain_low] 0.79 0.001] [dict exists $figures pm_deg]
} -result {1 0}

# ----------------------------------------------------------------------------
# Schematic at tt
# ----------------------------------------------------------------------------
test bench2-4.1 {offset bench runs clean on the schematic} -body {
    set figures [kit_bench bench2-4.1 offset [file join $::root netlist ccii.spice]]
    set vos [dict get $figures vos_mv]
    list [finite $vos] [format "vos %.3f mV" $vos]
} -match glob -result {1 *}

test bench2-4.2 {loop bench runs clean on the schematic} -body {
    set figures [kit_bench bench2-4.2 loop [file join $::root netlist ccii.spice]]
    set pm [dict get $figures pm_deg]
    set peak [dict get $figures peak_db]
    list [finite $pm] [finite $peak] [format "pm %.2f deg, peak %.3f dB" $pm $peak]
} -match glob -result {1 1 *}

cleanupTests
