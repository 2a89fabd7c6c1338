# ----------------------------------------------------------------------------
# biquad.test: biquad sizing, prediction and schematic runs
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set lock    [file join $::root signoff nervequad.limits.toml]
set tables  [file join $::root tables]
set cells   [file join $::root cells]
set targets [::nq::design::load [file join $::root design default.tcl] 0]

proc ccii_result {} {
    ::nq::design::load [file join $::root build size ccii.tcl]
}

# One candidate R only, so a trade run stays short
proc one_row {design {lock ""}} {
    if {$lock eq ""} {
        set lock $::lock
    }
    dict set design target biquad r_units {4}
    set corners [::nq::lock::corners $lock]
    lindex [::nq::biquad::trade $design [ccii_result] $::tables $::tables $::cells $corners $lock] 0
}

proc lock_with {name from to} {
    set folder [scratch $name]
    set text [string map [list $from $to] [read_file $::lock]]
    if {$text eq [read_file $::lock]} {
        error "lock_with: '$from' not found"
    }
    set path [file join $folder limits.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------
test biquad-1.1 {fewest misses first, whichever comes first} -body {
    set a {r_units 3 area_um2 150000 misses {}}
    set b {r_units 4 area_um2 140000 misses {{f0 outside the window}}}
    list [dict get [::nq::biquad::choose [list $a $b]] r_units] [dict get [::nq::biquad::choose [list $b $a]] r_units]
} -result {3 3}

test biquad-1.2 {least area among equal misses, both orders} -body {
    set a {r_units 3 area_um2 150000 misses {x}}
    set b {r_units 4 area_um2 140000 misses {y}}
    list [dict get [::nq::biquad::choose [list $a $b]] r_units] [dict get [::nq::biquad::choose [list $b $a]] r_units]
} -result {4 4}

test biquad-1.3 {lowest and highest f0 and worst offset, both orders} -body {
    set a {sim_f0_khz 7.6 offset_mv 12.0}
    set b {sim_f0_khz 13.5 offset_mv 28.9}
    list [::nq::biquad::extremes [dict create rc_high $a rc_low $b]] \
         [::nq::biquad::extremes [dict create rc_low $b rc_high $a]]
} -result {{7600.0 13500.0 28.9} {7600.0 13500.0 28.9}}

# ----------------------------------------------------------------------------
# Limits of the trade
# ----------------------------------------------------------------------------
# The four-unit row of the default design has R = 506.74 kohm, a VO2
# offset of 19.39 mV and an area estimate of 138,906 um2.
test biquad-2.1 {R just below r_min is a miss, just above is none} -body {
    set design $targets
    dict set design target biquad r_min 506.8e3
    set below [dict get [one_row $design] misses]
    dict set design target biquad r_min 506.6e3
    set above [dict get [one_row $design] misses]
    list [expr {"R below 507 kohm" in $below}] [expr {[lsearch -glob $above "R below*"] >= 0}]
} -result {1 0}

test biquad-2.2 {VO2 offset just past its target} -body {
    set design $targets
    set row [one_row $design]
    set offset [dict get $row offset_mv]
    dict set design target biquad offset_max [expr {($offset - 0.02) / 1e3}]
    set past [dict get [one_row $design] misses]
    dict set design target biquad offset_max [expr {($offset + 0.02) / 1e3}]
    set within [dict get [one_row $design] misses]
    list [expr {[lsearch -glob $past "VO2 offset*"] >= 0}] [expr {[lsearch -glob $within "VO2 offset*"] >= 0}]
} -result {1 0}

test biquad-2.3 {area limit of the lock just past and just within} -body {
    set area [dict get [one_row $targets] area_um2]
    set tight [lock_with biquad-2.3a "max    = 150000" "max    = [expr {$area - 10}]"]
    set loose [lock_with biquad-2.3b "max    = 150000" "max    = [expr {$area + 10}]"]
    list [expr {"area over the limit" in [dict get [one_row $targets $tight] misses]}] \
         [expr {"area over the limit" in [dict get [one_row $targets $loose] misses]}]
} -result {1 0}

# The low end of the window is set just under the row's lowest f0, so
# that only the high edge decides.
test biquad-2.4 {f0 window of the lock just past its highest corner} -body {
    set row [one_row $targets]
    set high [dict get $row f0_high_khz]
    set low [expr {[dict get $row f0_low_khz] - 0.01}]
    set tight [lock_with biquad-2.4a "min    = 7.5\nmax    = 12.5" "min    = $low\nmax    = [expr {$high - 0.01}]"]
    set loose [lock_with biquad-2.4b "min    = 7.5\nmax    = 12.5" "min    = $low\nmax    = [expr {$high + 0.01}]"]
    list [expr {"f0 outside the window" in [dict get [one_row $targets $tight] misses]}] \
         [expr {"f0 outside the window" in [dict get [one_row $targets $loose] misses]}]
} -result {1 0}

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
test biquad-3.1 {a missing passive table is named} -body {
    set folder [scratch biquad-3.1]
    foreach path [glob -directory $::tables *.tsv] {
        if {[file tail $path] ne "passives.tsv"} {
            file copy $path $folder
        }
    }
    set corners [::nq::lock::corners $::lock]
    ::nq::biquad::trade $targets [ccii_result] $folder $folder $::cells $corners $::lock
} -returnCodes error -match glob -result {*biquad-3.1/passives.tsv*}

test biquad-3.2 {a garbled passive table is refused} -body {
    set folder [scratch biquad-3.2]
    set text [read_file [file join $::tables passives.tsv]]
    set text [regsub {(\ntt\s+27\s+)\S+} $text "\\1twelve"]
    set handle [open [file join $folder passives.tsv] w]
    puts -nonewline $handle $text
    close $handle
    set corners [::nq::lock::corners $::lock]
    ::nq::biquad::trade $targets [ccii_result] $::tables $folder $::cells $corners $::lock
} -returnCodes error -match glob -result {*passives.tsv*}

test biquad-3.3 {a missing biquad target names the design file} -body {
    set design $targets
    dict unset design target biquad offset_max
    one_row $design
} -returnCodes error -match glob -result {size: design */default.tcl: target biquad offset_max is missing}

test biquad-3.4 {a candidate R that is no whole number is refused} -body {
    set design $targets
    dict set design target biquad r_units {2.5}
    set corners [::nq::lock::corners $::lock]
    ::nq::biquad::trade $design [ccii_result] $::tables $::tables $::cells $corners $::lock
} -returnCodes error -match glob -result {*r_units holds '2.5'*}

test biquad-3.5 {a lock row without its limit is named} -body {
    set path [lock_with biquad-3.5 "max    = 150000" ""]
    ::nq::lock::limit $path area max
} -returnCodes error -match glob -result {lock */limits.toml: row area has no max}

test biquad-3.6 {a garbled lock line is named} -body {
    set path [lock_with biquad-3.6 {name    = "rc_low"} {name    = rc low}]
    ::nq::lock::corners $path
} -returnCodes error -match glob -result {lock */limits.toml: line * does not read as key = value}

test biquad-3.7 {a passive corner other than high or low is refused} -body {
    set path [lock_with biquad-3.7 {res     = "low"} {res     = "typical"}]
    ::nq::lock::corners $path
} -returnCodes error -match glob -result {lock *: corner rc_low: res = 'typical' is not high or low}

test biquad-3.8 {a missing lock fails} -body {
    ::nq::lock::corners [file join $::root no_such_lock.toml]
} -returnCodes error -match glob -result {lock */no_such_lock.toml: file not found}

test biquad-3.9 {device corners are the lock's corners with typical passives} -body {
    ::nq::lock::device_corners $::lock
} -result {tt {tt 0.5 27} cold_lo {tt 0.4 -40} cold_hi {tt 0.6 -40} hot_lo {tt 0.4 85} hot_hi {tt 0.6 85} ss {ss 0.5 27} ff {ff 0.5 27}}

test biquad-3.10 {a corner with one passive corner set is no device corner} -body {
    set path [lock_with biquad-3.10 "res     = \"high\"\ncap     = \"high\"" "cap     = \"high\""]
    set low [lock_with biquad-3.10b "res     = \"low\"\ncap     = \"low\"" "res     = \"low\""]
    list [dict keys [::nq::lock::device_corners $path]] [dict keys [::nq::lock::device_corners $low]]
} -result {{tt cold_lo cold_hi hot_lo hot_hi ss ff} {tt cold_lo cold_hi hot_lo hot_hi ss ff}}

test biquad-3.11 {a garbled corner fails the device corners} -body {
    set path [lock_with biquad-3.11 "temp    = -40" "temp    = cold"]
    ::nq::lock::device_corners $path
} -returnCodes error -match glob -result {lock *: corner cold_lo: temp = 'cold' is not a whole number}

# ----------------------------------------------------------------------------
# Transistor-level model
# ----------------------------------------------------------------------------
# With every transconductance a thousand times larger and no loop
# capacitance, X follows Y at once, the Z stage's conductance is cancelled
# by that of the X stage, and f0 falls to 1 / (2 pi R C'):
# R = 506.74 kohm, C' = 33.29 pF + cap_y + cap_z on the VO2 side only.
test biquad-4.1 {ideal loop limit against the closed form without gz} -body {
    set loop [dict remove [::nq::ccii::small_signal [ccii_result] $::tables tt 27] points flow]
    foreach key {gm1 gm3 gm5 gm6} {
        dict set loop $key [expr {[dict get $loop $key] * 1e3}]
    }
    foreach key {cap_a cap_b cap_x} {
        dict set loop $key 0.0
    }
    dict set loop cc 1e-18
    set values {r1 506.74e3 r2 506.74e3 c1 33.29e-12 c2 33.29e-12 cp1 0.0 cp2 0.0}
    lassign [::nq::biquad::bandpass $loop $values] f0 q
    set closed [dict merge $values [dict create rx 0.0 gz 0.0 alpha 1.0 cp2 [expr {[dict get $loop cap_y] + [dict get $loop cap_z]}]]]
    lassign [::nq::biquad::f0_q $closed] f0_closed q_closed
    list [expr {abs($f0 / $f0_closed - 1) < 0.01}] [expr {abs($q / $q_closed - 1) < 0.02}] \
         [expr {abs($f0 / (1.0 / (2 * acos(-1) * 506.74e3 * 33.29e-12)) - 1) < 0.03}]
} -result {1 1 1}

test biquad-4.2 {a response without a peak is refused} -body {
    set loop [dict remove [::nq::ccii::small_signal [ccii_result] $::tables tt 27] points flow]
    ::nq::biquad::bandpass $loop {r1 1e3 r2 1e3 c1 1e-15 c2 1e-15 cp1 0.0 cp2 0.0}
} -returnCodes error -match glob -result {size: band-pass response *}

# ----------------------------------------------------------------------------
# Schematic runs
# ----------------------------------------------------------------------------
proc fake_benches {name bandpass quiet} {
    set fake [scratch $name]
    file mkdir [file join $fake benches]
    foreach {deck line} [list bandpass $bandpass biquad_quiet $quiet] {
        set handle [open [file join $fake benches $deck.sp] w]
        puts $handle "* fake $deck\nVone one 0 1\nRone one 0 1k\n.control\nset num_threads=1\nop\necho \"$line\"\n.endc\n.end"
        close $handle
    }
    return $fake
}

proc fake_design {} {
    set design [::nq::design::load [file join $::root build size biquad.tcl]]
    dict set design corners [::nq::lock::corners $::lock]
    dict set design target biquad bandpass_corners {tt}
    dict set design target biquad quiet_corners {hot_hi {tt 0.6 85}}
    return $design
}

test biquad-5.1 {a latched operating point stops the step} -body {
    set fake [fake_benches biquad-5.1 "bandpass: latched, A 0.01 V below VDD" "quiet_mv = 0.1"]
    set bias [::nq::design::load [file join $::root build size bias.tcl]]
    ::nq::biquad::bench_runs [fake_design] [ccii_result] $bias $fake $fake 2 test
} -returnCodes error -result {size: biquad latched in bandpass at tt (A 0.01 V below VDD)}

test biquad-5.2 {quiet just past its limit is a miss, just within is none} -body {
    set design [fake_design]
    set measured [dict create hot_hi [dict create biquad_quiet {quiet_mv 1.001}] \
        ff_hi [dict create biquad_quiet {quiet_mv 0.999}]]
    ::nq::biquad::compare $design $measured
} -match glob -output {*hot_hi *over 1 mV*ff_hi *met*} -result {{hot_hi: quiet over 1 mV}}

test biquad-5.3 {band-pass f0 just past the tolerance, both signs} -body {
    set design [fake_design]
    set predicted [dict get $design predict biquad tt sim_f0_khz]
    set q [dict get $design predict biquad tt sim_q]
    set result {}
    foreach factor {1.1002 0.8998 1.0998 0.9002} {
        set measured [dict create tt [dict create bandpass [dict create f0_khz [expr {$predicted * $factor}] q $q]]]
        lappend result [llength [::nq::biquad::compare $design $measured]]
    }
    set result
} -match glob -output * -result {1 1 0 0}

# ----------------------------------------------------------------------------
# Netlist and area
# ----------------------------------------------------------------------------
test biquad-6.1 {biquad netlist holds the CCII and every unit, Y behind RY} -body {
    set text [read_file [file join $::root netlist biquad.spice]]
    set design [::nq::design::load [file join $::root build size biquad.tcl]]
    set r [dict get $design cell biquad passive R2 units]
    set c [dict get $design cell biquad passive C1 units]
    set hold [dict get $design cell biquad passive RY units]
    list [regexp -line {^XCCII X HOLD VO2 VAG ccii$} [string map {"VDD VSS " ""} $text]] \
         [regexp -all -line {^XR1A_\d+ } $text] [regexp -all -line {^XR2_\d+ } $text] \
         [expr {[regexp -all -line {^XC[12]_\d+ } $text] == 2 * $c}] [expr {$r > 0}] \
         [expr {[regexp -all -line {^XRY_\d+ } $text] == $hold}] \
         [regexp -line {^XRY_0 VO2 } $text] [regexp -line {^XRY_\d+ \S+ HOLD } $text]
} -match glob -result {1 * * 1 1 1 1 1}

test biquad-6.4 {RY units: a count of 0 and a garbled count fail} -body {
    set result {}
    foreach value {0 four} {
        lappend result [catch {::nq::biquad::hold_units [dict create target [dict create biquad [dict create hold_units $value]]]} message] $message
    }
    lappend result [::nq::biquad::hold_units [dict create target [dict create biquad [dict create hold_units 4]]]]
} -result {1 {size: hold_units '0' is not a whole number of 1 or more} 1 {size: hold_units 'four' is not a whole number of 1 or more} 4}

# Start-up bench on sources. VO1 sits 3 mV above VAG with a 2 mV sine, so
# it settles to 5 mV by its largest deviation, also after the rail run;
# VO2 sits 1 mV below. POR falls through VAG at 2.25 ms, 2.15 ms after the
# fast ramp and 1.25 ms after the slow one.
test biquad-7.1 {startup bench against the hand figures of a known filter} -body {
    set folder [scratch biquad-7.1]
    set header [join [list ".param vdd=0.5" \
        ".subckt bias VDD VSS VAG HOLD" "Vvag VAG VSS 0.3" "Vpor POR VSS pwl(0 0.4 2m 0.4 3m 0)" "Rhold HOLD VSS 1g" ".ends bias" \
        ".subckt biquad VDD VSS VAG V1 V2 V3 VO1 VO2 X AP HOLD" \
        "B1 VO1 VSS V=v(VAG)+0.003+0.002*sin(2*3.14159265359*1e4*time)" "B2 VO2 VSS V=v(VAG)-0.001" \
        "Rx X VSS 1g" "R1 V1 VSS 1g" "R2 V2 VSS 1g" "R3 V3 VSS 1g" ".ends biquad"] \n]
    set figures [::nq::ngspice::run $folder [file join $::root benches startup.sp] $header]
    set result [list [expr {abs([dict get $figures settle_mv] - 5.0) < 0.15}] \
        [expr {abs([dict get $figures release_ms] - 2.15) < 0.01}] \
        [expr {abs([dict get $figures recovery_mv] - 5.0) < 0.15}]]
    foreach mode {i ii iii iv v vi} {
        lappend result [expr {abs([dict get $figures vo2_${mode}_1m_end_mv] + 1.0) < 0.01}] \
            [expr {abs([dict get $figures vo1_${mode}_100u_end_mv] - 3.0) < 0.15}] \
            [expr {abs([dict get $figures release_${mode}_1m_ms] - 1.25) < 0.01}]
    }
    lsort -unique $result
} -result 1

# A filter whose VO1 stands 1.5 V above VAG strays past twice VDD in every
# run, so each run is taken again and keeps its figure.
test biquad-7.2 {startup bench runs a stray run again, counts it and keeps the figure} -body {
    set folder [scratch biquad-7.2]
    set header [join [list ".param vdd=0.5" \
        ".subckt bias VDD VSS VAG HOLD" "Vvag VAG VSS 0.3" "Vpor POR VSS pwl(0 0.4 2m 0.4 3m 0)" "Rhold HOLD VSS 1g" ".ends bias" \
        ".subckt biquad VDD VSS VAG V1 V2 V3 VO1 VO2 X AP HOLD" \
        "B1 VO1 VSS V=v(VAG)+1.5" "B2 VO2 VSS V=v(VAG)" \
        "Rx X VSS 1g" "R1 V1 VSS 1g" "R2 V2 VSS 1g" "R3 V3 VSS 1g" ".ends biquad"] \n]
    set figures [::nq::ngspice::run $folder [file join $::root benches startup.sp] $header]
    list [dict get $figures retries] [expr {abs([dict get $figures settle_mv] - 1500.0) < 1.0}] \
        [expr {abs([dict get $figures recovery_mv] - 1500.0) < 1.0}]
} -result {13 1 1}

# Start-up bench picks, each worst in either place. VO1 stands 2 mV above
# VAG plus 3 mV in the runs named by a wiring parameter; POR falls 2.25 ms
# plus twice the ramp after the start, so the slow ramp lets go later.
proc startup_picks {name extra} {
    set folder [scratch $name]
    set header [join [list ".param vdd=0.5" \
        ".subckt bias VDD VSS VAG HOLD" "Vvag VAG VSS 0.3" "Vpor POR VSS pwl(0 0.4 \{2m+2*tramp\} 0.4 \{3m+2*tramp\} 0)" \
        "Rhold HOLD VSS 1g" ".ends bias" \
        ".subckt biquad VDD VSS VAG V1 V2 V3 VO1 VO2 X AP HOLD" \
        "B1 VO1 VSS V=v(VAG)+0.002+0.003*$extra" "B2 VO2 VSS V=v(VAG)" \
        "Rx X VSS 1g" "R1 V1 VSS 1g" "R2 V2 VSS 1g" "R3 V3 VSS 1g" ".ends biquad"] \n]
    ::nq::ngspice::run $folder [file join $::root benches startup.sp] $header
}

test biquad-7.3 {startup bench: the worst settle first, in mode i, and the latest release in the slow ramp} -body {
    set figures [startup_picks biquad-7.3 "\{drive1\}"]
    list [format %.2f [dict get $figures settle_i_1m_mv]] [format %.2f [dict get $figures settle_ii_1m_mv]] \
        [format %.2f [dict get $figures settle_mv]] [format %.2f [dict get $figures release_ms]]
} -result {5.00 2.00 5.00 3.25}

test biquad-7.4 {startup bench: the worst settle late, in mode v only} -body {
    set figures [startup_picks biquad-7.4 "\{apx\}"]
    list [format %.2f [dict get $figures settle_iv_100u_mv]] [format %.2f [dict get $figures settle_v_100u_mv]] \
        [format %.2f [dict get $figures settle_mv]]
} -result {2.00 5.00 5.00}

test biquad-6.2 {an instance without nets is refused} -body {
    set folder [scratch biquad-6.2]
    set path [file join $folder design.tcl]
    set handle [open $path w]
    puts $handle [read_file [file join $::root build size biquad.tcl]]
    puts $handle {dict set design cell biquad instance XCCII {cell ccii}}
    close $handle
    ::nq::design::load $path
} -returnCodes error -match glob -result {design *: instance XCCII of biquad needs a cell and its nets}

# The area estimate against the bounding box of the Magic layout that the
# layout step wrote, read from its placed instances and its paint
test biquad-6.3 {tiler area estimate against the written layout} -body {
    set text [read_file [file join $::root build mag ccii.mag]]
    set scale 0.005
    set boxes {}
    set transform ""
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
            set transform [list $a $b $c $d $e $f]
        } elseif {[regexp {^box (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lassign $transform a b c d e f
            set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
            set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
            lappend boxes [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        } elseif {$layer ni {checkpaint labels} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend boxes [list $x1 $y1 $x2 $y2]
        }
    }
    lassign [::nq::tile::extent $boxes] x1 y1 x2 y2
    set drawn [expr {($x2 - $x1) * ($y2 - $y1) * $scale * $scale}]
    set estimate [::nq::tile::area [ccii_result] ccii $::cells]
    list [expr {abs($estimate / $drawn - 1) < 0.01}] [format %.0f $drawn]
} -match glob -result {1 *}

cleanupTests
