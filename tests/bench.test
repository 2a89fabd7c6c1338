# ----------------------------------------------------------------------------
# bench.test: follow and step benches against known answers
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A bench name, or a deck file of tests/cases
proc bench_path {bench} {
    if {[string match *.sp $bench]} {
        return [file join $::cases $bench]
    }
    file join $::root benches $bench.sp
}

proc bench {name bench stub {params {}}} {
    ::nq::ngspice::run [scratch $name] [bench_path $bench] [stub_header $stub $params]
}

proc kit_bench {name bench netlist {params {}}} {
    ::nq::ngspice::run [scratch $name] [bench_path $bench] [kit_header $netlist $params]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Worst point of the follow sweep, both orders
# ----------------------------------------------------------------------------
# The error is |dX - dY| / |dY|. The stub leaves X through 1 ohm into
# 100 kohm, so slopes of 1.05 and 1.02 are seen as 1.0499895 and 1.0199898,
# errors of 4.99895 and 1.99898 %. The larger one must come out whichever
# side holds it.
test bench-1.1 {follow picks the worse side, low side worse} -body {
    set figures [bench bench-1.1 follow [file join $::cases ccii_knee.spice] {an 1.05 ap 1.02}]
    list [near [dict get $figures err_pct] 4.99895 0.01] \
         [near [dict get $figures err_low_pct] 4.99895 0.01] [near [dict get $figures err_high_pct] 1.99898 0.01]
} -result {1 1 1}

test bench-1.2 {follow picks the worse side, high side worse} -body {
    set figures [bench bench-1.2 follow [file join $::cases ccii_knee.spice] {an 1.02 ap 1.05}]
    list [near [dict get $figures err_pct] 4.99895 0.01] \
         [near [dict get $figures err_low_pct] 1.99898 0.01] [near [dict get $figures err_high_pct] 4.99895 0.01]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Follow row in time, worst level both orders
# ----------------------------------------------------------------------------
# follow_hold.sp holds Vy at -60, -45 and +60 mV. With the knee stub the
# errors are those of bench-1.1, and the worst level must come out on
# either side of VAG.
test bench-1.3 {follow_hold picks the worst level, low side worse} -body {
    set figures [bench bench-1.3 follow_hold [file join $::cases ccii_knee.spice] {an 1.05 ap 1.02}]
    list [near [dict get $figures err_pct] 4.99895 0.01] [near [dict get $figures err_n60_pct] 4.99895 0.01] \
         [near [dict get $figures err_n45_pct] 4.99895 0.01] [near [dict get $figures err_p60_pct] 1.99898 0.01]
} -result {1 1 1 1}

test bench-1.4 {follow_hold picks the worst level, high side worse} -body {
    set figures [bench bench-1.4 follow_hold [file join $::cases ccii_knee.spice] {an 1.02 ap 1.05}]
    list [near [dict get $figures err_pct] 4.99895 0.01] [near [dict get $figures err_n60_pct] 1.99898 0.01] \
         [near [dict get $figures err_p60_pct] 4.99895 0.01]
} -result {1 1 1}

# X = Y + A sin(2 pi 20 kHz t). The offset taken at 19 us is A sin(2.388)
# = 0.6845 A, so the error over the window peaks at 1.6845 A / |Vy|, most
# at -45 mV: 3.743 % for A = 1 mV, and the swing is 2 A.
test bench-1.5 {follow_hold reads a lasting oscillation against the hand figure} -body {
    set figures [bench bench-1.5 follow_hold [file join $::cases ccii_oscillating.spice] {amplitude 1m}]
    list [near [dict get $figures err_pct] 3.743 0.02] [near [dict get $figures err_n45_pct] 3.743 0.02] \
         [near [dict get $figures swing_n45_mv] 2.0 0.01]
} -result {1 1 1}

test bench-1.6 {follow_hold fails on a stub without the ccii subcircuit} -body {
    bench bench-1.6 follow_hold [file join $::cases bias_ideal.spice]
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Step figures against closed forms
# ----------------------------------------------------------------------------
test bench-2.1 {overshoot of a damping of 0.5 is 16.30 %} -body {
    set figures [bench bench-2.1 step [file join $::cases ccii_second_order.spice]]
    list [near [dict get $figures overshoot_pct] 16.30 0.5] [near [dict get $figures ring_mv] 0.0 0.01]
} -result {1 1}

test bench-2.2 {a lasting 1 mV ring reads 1 mV} -body {
    set figures [bench bench-2.2 step [file join $::cases ccii_ringing.spice]]
    near [dict get $figures ring_mv] 1.0 0.05
} -result 1

# ----------------------------------------------------------------------------
# Rx of the CCII against a hand calculation
# ----------------------------------------------------------------------------
# Rx = 1 / (gm5 A1 - (W6/W3) gm1) with A1 = gm2 / (gds2 + gds4 + gds10),
# from one finger of each device scaled by its finger count. M10 feeds A, so
# its drain conductance loads A1. DTMOS gm includes gmbs. The netlist is
# written here from build/size/ccii.tcl, so fingers and netlist are one
# sizing.
test bench-3.1 {Rx from the follow bench within 30 % of the hand value} -body {
    set design  [::nq::design::load [file join $::root build size ccii.tcl]]
    set netlist [::nq::write_text [file join [scratch bench-3.1-netlist] ccii.spice] [::nq::netlist::cell $design ccii ccii.tcl]]
    foreach device {M1 M2 M3 M4 M5 M6 M10} {
        set n($device) [dict get $design cell ccii device $device fingers]
    }
    set op [kit_bench bench-3.1-op rx_hand.sp $netlist]
    dict with op {}
    set a1   [expr {$n(M2) * $gm2 / ($n(M2) * $gds2 + $n(M4) * $gds4 + $n(M10) * $gds10)}]
    set hand [expr {1e-3 / ($n(M5) * $gm5 * $a1 - double($n(M6)) / $n(M3) * $n(M1) * $gm1)}]
    set measured [dict get [kit_bench bench-3.1 follow $netlist] rx_kohm]
    set ratio [expr {$measured / $hand}]
    list [expr {$ratio > 0.7 && $ratio < 1.3}] [format "hand %.2f kohm, bench %.2f kohm" $hand $measured]
} -match glob -result {1 *}

cleanupTests
