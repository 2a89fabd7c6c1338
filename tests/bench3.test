# ----------------------------------------------------------------------------
# bench3.test: six-port bench figures against hand values and row limits
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc bench {name bench stub {params {}}} {
    ::nq::ngspice::run [scratch $name] [file join $::root benches $bench.sp] [stub_header [file join $::cases $stub] $params]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Figure against a row of the configuration: 1 when it meets the row
proc meets {figure row} {
    set result 1
    if {![catch {row_limit $row min} low] && $figure < $low} {
        set result 0
    }
    if {![catch {row_limit $row max} high] && $figure > $high} {
        set result 0
    }
    return $result
}

# ----------------------------------------------------------------------------
# Follow error by dY, worse half in both orders
# ----------------------------------------------------------------------------
# The knee stub leaves X through 1 ohm into the 100 kohm load, so each slope
# s is seen as s x 100000/100001:
#   1.05 -> 1.0499895, error 4.99895 %      1.02 -> 1.0199898, error 1.99898 %
# The offset of Vy = 0 enters the bench to six digits, up to 0.5 uV of a
# 10 mV step, so 0.01 % is allowed.
test bench3-1.1 {follow by dY, low half worse} -body {
    set figures [bench bench3-1.1 follow ccii_knee.spice {an 1.05 ap 1.02}]
    list [near [dict get $figures err_pct] 4.99895 0.01] \
         [near [dict get $figures err_low_pct] 4.99895 0.01] [near [dict get $figures err_high_pct] 1.99898 0.01]
} -result {1 1 1}

test bench3-1.2 {follow by dY, high half worse} -body {
    set figures [bench bench3-1.2 follow ccii_knee.spice {an 1.02 ap 1.05}]
    list [near [dict get $figures err_pct] 4.99895 0.01] \
         [near [dict get $figures err_low_pct] 1.99898 0.01] [near [dict get $figures err_high_pct] 4.99895 0.01]
} -result {1 1 1}

# A slope of 0.95 (0.9499905 loaded) errs by 5.00095 % of dY, which is
# 5.26421 % of dX. Both halves hold the same slope.
test bench3-1.3 {follow divides by dY, not dX, on a gain below 1} -body {
    set figures [bench bench3-1.3 follow ccii_knee.spice {an 0.95 ap 0.95}]
    list [near [dict get $figures err_pct] 5.00095 0.01] [near [dict get $figures err_pct] 5.26421 0.01]
} -result {1 0}

# ----------------------------------------------------------------------------
# Rx by injection and by the loaded gain
# ----------------------------------------------------------------------------
# X behind 4.7 kohm: injection sees 4.7k || 100k, so 1/zx - 1/100k = 1/4.7k
# and rx_kohm = 4.700. The loaded gain is 100/104.7 and the open gain 1, so
# rx_ratio_kohm = 100 (1.047 - 1) = 4.700. The follow error is
# 1 - 100/104.7 = 4.48902 % of dY (it would be 4.700 % of dX).
test bench3-2.1 {Rx of a 4.7 kohm stub by injection and by ratio} -body {
    set figures [bench bench3-2.1 follow ccii_series.spice {rseries 4.7k}]
    list [near [dict get $figures rx_kohm] 4.700 0.001] [near [dict get $figures rx_ratio_kohm] 4.700 0.001] \
         [near [dict get $figures err_pct] 4.48902 0.01]
} -result {1 1 1}

# A negative Rx of -2 kohm must read -2.000 both ways: 1/zx - 1/100k is
# -1/2k, and the loaded gain 100/98 gives 100 (0.98 - 1) = -2.000.
test bench3-2.2 {a negative Rx keeps its sign in both readings} -body {
    set figures [bench bench3-2.2 follow ccii_series.spice {rseries -2k}]
    list [near [dict get $figures rx_kohm] -2.000 0.001] [near [dict get $figures rx_ratio_kohm] -2.000 0.001] \
         [format "rx_kohm %.4f, rx_ratio_kohm %.4f" [dict get $figures rx_kohm] [dict get $figures rx_ratio_kohm]]
} -match glob -result {1 1 *}

# ----------------------------------------------------------------------------
# Open gain against its row
# ----------------------------------------------------------------------------
# The gain stub has a 1 MHz pole and 1 ohm out, so at 1 Hz into 1e12 ohm its
# open gain is the parameter gain to 1e-6.
test bench3-3.1 {an open gain of 0.89 fails the 0.9 row} -body {
    set figures [bench bench3-3.1 follow loop_gain.spice {gain 0.89}]
    set gain [dict get $figures gain_open]
    list [near $gain 0.89 0.0001] [meets $gain x_open_gain]
} -result {1 0}

test bench3-3.2 {an open gain of 0.91 meets the 0.9 row} -body {
    set figures [bench bench3-3.2 follow loop_gain.spice {gain 0.91}]
    set gain [dict get $figures gain_open]
    list [near $gain 0.91 0.0001] [meets $gain x_open_gain]
} -result {1 1}

test bench3-3.3 {a five-port CCII fails the follow bench} -body {
    bench bench3-3.3 follow ccii_five_port.spice
} -returnCodes error -match glob -result {ngspice run in *Error*}

# ----------------------------------------------------------------------------
# Open X: solutions and supply ramp
# ----------------------------------------------------------------------------
# The cubic stub sinks 1e-3 (Vx - 0.101)(Vx - 0.203)(Vx - 0.447) A, three
# sign changes between 0 and 0.5 V. The series stub has one, at Y.
test bench3-4.1 {three open-X solutions read 3} -body {
    set figures [bench bench3-4.1 openx ccii_three_solutions.spice]
    set count [dict get $figures open_solutions]
    list $count [meets $count x_open_solutions]
} -result {3 0}

test bench3-4.2 {one open-X solution reads 1} -body {
    set figures [bench bench3-4.2 openx ccii_series.spice {rseries 4.7k}]
    set count [dict get $figures open_solutions]
    list $count [meets $count x_open_solutions]
} -result {1 1}

test bench3-4.3 {solutions on grid points are each counted once} -body {
    set result {}
    foreach low {0.100 0.0} {
        set figures [bench bench3-4.3-$low openx ccii_grid_solutions.spice [dict create low $low]]
        lappend result [dict get $figures open_solutions]
    }
    set result
} -result {3 3}

# X = Y + offset at DC, and C1 carries no current once charged, so X - Y
# after the ramp is the offset: 25 and -25 mV lie past the 20 mV row,
# 15 mV inside it.
test bench3-4.3 {a ramp that ends 25 mV high fails} -body {
    set figures [bench bench3-4.3 openx offset_shift.spice {offset 25m}]
    set ramp [dict get $figures ramp_x_mv]
    list [near $ramp 25.0 0.05] [meets $ramp x_ramp_settles]
} -result {1 0}

test bench3-4.4 {a ramp that ends 25 mV low fails} -body {
    set figures [bench bench3-4.4 openx offset_shift.spice {offset -25m}]
    set ramp [dict get $figures ramp_x_mv]
    list [near $ramp -25.0 0.05] [meets $ramp x_ramp_settles]
} -result {1 0}

test bench3-4.5 {a ramp that ends 15 mV high passes} -body {
    set figures [bench bench3-4.5 openx offset_shift.spice {offset 15m}]
    set ramp [dict get $figures ramp_x_mv]
    list [near $ramp 15.0 0.05] [meets $ramp x_ramp_settles]
} -result {1 1}

test bench3-4.6 {a five-port CCII fails the open-X bench} -body {
    bench bench3-4.6 openx ccii_five_port.spice
} -returnCodes error -match glob -result {ngspice run in *Error*}

# ----------------------------------------------------------------------------
# Step error
# ----------------------------------------------------------------------------
# X = VAG + g (Y - VAG), so X steps 5 g mV and step_err_mv = 5 (g - 1):
#   g = 1.09 -> +0.45   g = 1.11 -> +0.55   g = 0.91 -> -0.45   g = 0.89 -> -0.55
# A dead X moves 0 mV, an error of -5 mV.
test bench3-5.1 {a dead follower reads -5 mV and fails} -body {
    set figures [bench bench3-5.1 step ccii_dead.spice]
    set error [dict get $figures step_err_mv]
    list [near $error -5.0 0.01] [meets $error x_step_error]
} -result {1 0}

foreach {index gain expected inside} {2 1.09 0.45 1  3 1.11 0.55 0  4 0.91 -0.45 1  5 0.89 -0.55 0} {
    test bench3-5.$index "a gain of $gain reads $expected mV" -body {
        set figures [bench bench3-5.$index step loop_gain.spice [list gain $gain]]
        set error [dict get $figures step_err_mv]
        list [near $error $expected 0.005] [meets $error x_step_error]
    } -result [list 1 $inside]
}

test bench3-5.6 {a five-port CCII fails the step bench} -body {
    bench bench3-5.6 step ccii_five_port.spice
} -returnCodes error -match glob -result {ngspice run in *Error*}

# ----------------------------------------------------------------------------
# Quiet after a kick
# ----------------------------------------------------------------------------
# A 20 kHz sine of amplitude a swings 2a. Sampled at 0.2 us, the peaks are
# missed by at most 1 - cos(pi 0.2/50) = 8e-5 of a.
test bench3-6.1 {a stable follower reads 0 mV} -body {
    set figures [bench bench3-6.1 quiet loop_gain.spice {gain 1}]
    set quiet [dict get $figures quiet_mv]
    list [near $quiet 0.0 0.001] [meets $quiet x_loop_quiet]
} -result {1 1}

test bench3-6.2 {a lasting 0.55 mV sine reads 1.1 mV and fails} -body {
    set figures [bench bench3-6.2 quiet ccii_oscillating.spice {amplitude 0.55m}]
    set quiet [dict get $figures quiet_mv]
    list [near $quiet 1.1 0.01] [meets $quiet x_loop_quiet]
} -result {1 0}

test bench3-6.3 {a lasting 0.45 mV sine reads 0.9 mV and passes} -body {
    set figures [bench bench3-6.3 quiet ccii_oscillating.spice {amplitude 0.45m}]
    set quiet [dict get $figures quiet_mv]
    list [near $quiet 0.9 0.01] [meets $quiet x_loop_quiet]
} -result {1 1}

test bench3-6.4 {a five-port CCII fails the quiet bench} -body {
    bench bench3-6.4 quiet ccii_five_port.spice
} -returnCodes error -match glob -result {ngspice run in *Error*}

# ----------------------------------------------------------------------------
# Loop bandwidth against closed forms
# ----------------------------------------------------------------------------
# The bench takes -3 dB, not -3.0103 dB, so k = 10^0.3 - 1 = 0.995262.
# One pole fp: f = fp sqrt(k) = 0.997628 fp
#   fp = 200 kHz -> 199.526   102 kHz -> 101.758   100 kHz -> 99.763 kHz
# Two poles, fn = 20 kHz, damping z: x = (f/fn)^2 solves
# x^2 + (4 z^2 - 2) x - k = 0
#   z = 0.3 -> x = 2.111380, f = 29.061 kHz
#   z = 0.5 -> x = 1.615913, f = 25.424 kHz
#   z = 1.0 -> x = 0.412538, f = 12.846 kHz
test bench3-7.1 {a 200 kHz pole reads 199.5 kHz} -body {
    set figures [bench bench3-7.1 loop ccii_first_order.spice {pole 200k}]
    expr {abs([dict get $figures bw_khz] / 199.526 - 1) < 0.01}
} -result 1

test bench3-7.2 {a 102 kHz pole meets the 100 kHz row, a 100 kHz pole misses it} -body {
    set inside [dict get [bench bench3-7.2a loop ccii_first_order.spice {pole 102k}] bw_khz]
    set past   [dict get [bench bench3-7.2b loop ccii_first_order.spice {pole 100k}] bw_khz]
    list [near $inside 101.758 0.5] [meets $inside x_loop_bandwidth] [near $past 99.763 0.5] [meets $past x_loop_bandwidth]
} -result {1 1 1 0}

foreach {index damping expected} {3 0.3 29.061  4 0.5 25.424  5 1.0 12.846} {
    test bench3-7.$index "damping $damping reads $expected kHz" -body {
        set figures [bench bench3-7.$index loop loop_second_order.spice [list damping $damping]]
        expr {abs([dict get $figures bw_khz] / $expected - 1) < 0.01}
    } -result 1
}

# X behind 4.7 kohm into R1 and C1 never falls 3 dB: at high frequency it
# settles at 280/284.7, -0.14 dB. The bench must print no bandwidth.
test bench3-7.6 {a response that never falls 3 dB prints no bandwidth} -body {
    bench bench3-7.6 loop ccii_series.spice {rseries 4.7k}
} -returnCodes error -match glob -result {ngspice run in *}

test bench3-7.7 {a five-port CCII fails the loop bench} -body {
    bench bench3-7.7 loop ccii_five_port.spice
} -returnCodes error -match glob -result {ngspice run in *Error*}

# ----------------------------------------------------------------------------
# Planted case: the latching sizing
# ----------------------------------------------------------------------------
# The earlier sizing had three open-X solutions at tt, 0.4 V and 85 C. It is
# netlisted by the sizer's writer. It was sized on an ideal sink law, so
# the bias here is its replica over that sink, written by the test.
proc law_bias {design} {
    set law   [dict get $design law]
    set unit  [dict get $law unit]
    set entry [dict get $design unit $unit]
    set lines [list ".subckt bias VDD VSS VAG HOLD"]
    for {set finger 0} {$finger < [dict get $law fingers]} {incr finger} {
        lappend lines [format "XR%d VAG VAG VDD VAG %s W=%s L=%s" $finger \
            [dict get $entry model] [dict get $entry w] [dict get $entry l]]
    }
    lappend lines [format "BSINK VAG VSS I = %g*exp(%g*(temper-27))" [dict get $law current] [dict get $law tc]]
    lappend lines ".ends bias"
    return "[join $lines \n]\n"
}

test bench3-8.1 {the latching sizing shows more than one open-X solution} -body {
    set folder  [scratch bench3-8.1]
    set source  [file join $::cases ccii_latching.tcl]
    set design  [::nq::design::load $source]
    set netlist [::nq::write_text [file join $folder ccii.spice] [::nq::netlist::cell $design ccii ccii_latching.tcl]]
    set bias    [::nq::write_text [file join $folder bias.spice] [law_bias $design]]
    set run [file join $folder openx]
    ::nq::ngspice::write_deck $run [file join $::root benches openx.sp] \
        [::nq::ngspice::header tt 85 0.4 [list $bias $netlist]]
    ::nq::ngspice::pool [list $run] 1 bench3-8.1
    set deck [read_file [file join $run deck.sp]]
    set count [dict get [::nq::ngspice::figures $run] open_solutions]
    list [expr {$count != 1}] [string match "*.include [file normalize $bias]*" $deck] "open_solutions $count"
} -match glob -result {1 1 *}

# ----------------------------------------------------------------------------
# Sweeps under the kit's compatibility mode
# ----------------------------------------------------------------------------
# The open-X and follow benches read a dummy circuit to clear hs for their
# dc sweeps. Run under hsa, as signoff runs them, and with no mode, where a
# sweep continues from point to point anyway, they must give the same
# figures on the schematic at tt, and under hsa their sweeps may fall back to
# gmin stepping no more often than with no mode.
proc curve_points {path} {
    set points {}
    foreach line [split [string trim [read_file $path]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "curve $path: line '$line' is not two numbers"
        }
        lappend points $line
    }
    return $points
}

# Runs a bench under hsa and with no mode. A wrdata line added after the
# sweep line that starts with sweep copies the vector out.
proc mode_runs {name bench sweep vector} {
    set folder [scratch $name]
    set header [::nq::ngspice::header tt 27 0.5 [list [file join $::root netlist bias.spice] [file join $::root netlist ccii.spice]]]
    set runs {}
    foreach {mode init} {hsa {set ngbehavior=hsa} none {}} {
        set run [file join $folder $mode]
        ::nq::ngspice::write_deck $run [file join $::root benches $bench.sp] $header
        set deck [read_file [file join $run deck.sp]]
        if {[regsub -line "^$sweep.*\$" $deck "&\nwrdata curve.txt $vector" deck] != 1} {
            error "$bench.sp has no line '$sweep'"
        }
        ::nq::write_text [file join $run deck.sp] $deck
        ::nq::write_text [file join $run .spiceinit] "set num_threads=1\nset ng_nomodcheck\n$init\n"
        lappend runs $run
    }
    ::nq::ngspice::pool $runs 2 $name
    return $runs
}

proc same_figures {hsa none names} {
    set wrong {}
    set with [::nq::ngspice::figures $hsa]
    set without [::nq::ngspice::figures $none]
    foreach name $names {
        if {[format %.4g [dict get $with $name]] ne [format %.4g [dict get $without $name]]} {
            lappend wrong "$name [dict get $with $name] against [dict get $without $name]"
        }
    }
    return $wrong
}

proc same_curves {hsa none least} {
    set with [curve_points [file join $hsa curve.txt]]
    set without [curve_points [file join $none curve.txt]]
    if {[llength $with] != [llength $without] || [llength $with] < $least} {
        return [list "curve of [llength $with] points against [llength $without]"]
    }
    foreach a $with b $without {
        lassign $a x_with y_with
        lassign $b x_without y_without
        if {abs($x_with - $x_without) > 1e-9 || abs($y_with - $y_without) > 1e-3 * abs($y_without) + 1e-12} {
            return [list "curve at $x_with: $y_with against $x_without, $y_without"]
        }
    }
    return {}
}

# Gmin steppings in the sweeps, which end at the first so many data row
# counts after the mode reset
proc sweep_steppings {run sweeps} {
    set log [read_file [file join $run run.log]]
    set reset [string first "Compatibility modes selected: a" $log]
    if {$reset < 0} {
        error "run $run: no mode reset in its log"
    }
    set end $reset
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set end [string first "No. of Data Rows" $log [expr {$end + 1}]]
        if {$end < 0} {
            error "run $run: fewer than $sweeps analyses after the mode reset"
        }
    }
    regexp -all {Starting dynamic gmin stepping} [string range $log $reset $end]
}

# Under hsa the sweeps may step gmin no more often than with no mode
proc mode_reset_seen {hsa none sweeps} {
    if {![string match "*Compatibility modes selected: hs a*" [read_file [file join $hsa run.log]]]} {
        return [list "hsa run: not run under hs a"]
    }
    set with [sweep_steppings $hsa $sweeps]
    set without [sweep_steppings $none $sweeps]
    if {$with > $without} {
        return [list "hsa run: $with gmin steppings in the sweeps against $without with no mode"]
    }
    return {}
}

test bench3-9.1 {open-X figures and sweep under hsa equal those with no mode} -body {
    lassign [mode_runs bench3-9.1 openx {dc vfx } i(vfx)] hsa none
    concat [same_figures $hsa $none {x_open_mv ramp_x_mv open_solutions}] \
        [same_curves $hsa $none 200] [mode_reset_seen $hsa $none 1]
} -result {}

test bench3-9.2 {follow figures and sweep under hsa equal those with no mode} -body {
    lassign [mode_runs bench3-9.2 follow {dc vy 0 0.06 } v(x)] hsa none
    concat [same_figures $hsa $none {err_pct err_low_pct err_high_pct iq_ua rx_kohm rx_ratio_kohm gain_open}] \
        [same_curves $hsa $none 7] [mode_reset_seen $hsa $none 2]
} -result {}

# ----------------------------------------------------------------------------
# Largest gain of the band-pass
# ----------------------------------------------------------------------------
# bandpass_xccii.sp on two RLC tanks (biquad_two_peaks.spice) in place of
# netlist/biquad_xccii.spice. The sweep has 200 points a decade, so a tank
# peak reads at the nearest point: 12.4 kHz at 12.445, 12.6 at 12.589,
# 7.4 at 7.413 and 7.6 at 7.586.
proc peak_run {name params {stub biquad_two_peaks.spice}} {
    twin_run $name bandpass_xccii.sp $params $stub
}

# A bench of the twin netlist on a stub, at 27 C and 0.5 V with the
# header's parameters
proc twin_run {name deck params stub} {
    set folder [scratch $name]
    set lines [list ".temp 27" ".param vdd=0.5"]
    dict for {key value} $params {
        lappend lines ".param $key=$value"
    }
    ::nq::ngspice::write_deck $folder [file join $::root benches $deck] [join $lines \n] \
        [dict create biquad_xccii.spice [file join $::cases $stub]]
    set script "cd '[file normalize $folder]' && [::nq::ngspice::guarded ngspice] -b deck.sp > run.log 2>&1"
    catch {exec {*}[::nq::ngspice::guarded bash] -c $script}
    ::nq::ngspice::figures $folder
}

proc one_peak {name f0} {
    peak_run $name [dict create f1 $f0 q1 2 a1 1 f2 42k q2 3 a2 0]
}

test bench3-10.1 {a peak at 12.4 kHz meets the row, one at 12.6 kHz misses it} -body {
    set low  [dict get [one_peak bench3-10.1a 12.4k] peak_khz]
    set high [dict get [one_peak bench3-10.1b 12.6k] peak_khz]
    list [near $low 12.445 0.002] [meets $low peak_bp_xccii_ss_hot] [near $high 12.589 0.002] [meets $high peak_bp_xccii_ss_hot]
} -result {1 1 1 0}

test bench3-10.2 {a peak at 7.6 kHz meets the row, one at 7.4 kHz misses it} -body {
    set high [dict get [one_peak bench3-10.2a 7.6k] peak_khz]
    set low  [dict get [one_peak bench3-10.2b 7.4k] peak_khz]
    list [near $high 7.586 0.002] [meets $high peak_bp_xccii_ss_hot] [near $low 7.413 0.002] [meets $low peak_bp_xccii_ss_hot]
} -result {1 1 1 0}

# Two peaks, the larger one first at 10 kHz and then at 42 kHz: the figure
# follows the larger one within 3 % of its tank, whose maximum the other
# tank's tail moves (9.77 and 43.15 kHz). In the second order the
# band's hump stays within 3 dB of the outer peak, so the f0 of the -3 dB
# points lands in the window (9.58 kHz) while the largest gain does not.
test bench3-10.3 {the larger of two peaks sets the figure, in both orders} -body {
    set band  [peak_run bench3-10.3a {f1 10k q1 1.2 a1 1.4 f2 42k q2 3 a2 1}]
    set outer [peak_run bench3-10.3b {f1 10k q1 1.2 a1 1.2 f2 42k q2 3 a2 1.4}]
    list [near [dict get $band peak_khz] 10.0 0.3] [near [dict get $outer peak_khz] 42.0 1.2] \
        [meets [dict get $outer f0_khz] f0_bp_vag] [meets [dict get $outer peak_khz] peak_bp_xccii_ss_hot]
} -result {1 1 1 0}

test bench3-10.4 {a stub without biquad_xccii fails the run} -body {
    peak_run bench3-10.4 {f1 10k q1 1.2 a1 1 f2 42k q2 3 a2 0} bias_ideal.spice
} -returnCodes error -match glob -result {ngspice run in *: Error: unknown subckt: xdut * biquad_xccii}

test bench3-10.5 {a missing filter netlist fails the run} -body {
    peak_run bench3-10.5 {f1 10k q1 1.2 a1 1 f2 42k q2 3 a2 0} no_such_filter.spice
} -returnCodes error -result "bench include [file join $::cases no_such_filter.spice]: file not found"

# ----------------------------------------------------------------------------
# Running state after slow ramps
# ----------------------------------------------------------------------------
# startup_xccii.sp on sources (startup_xccii_standin.spice) in place of
# netlist/biquad_xccii.spice. Each output stands off VAG by a set figure
# in each ramp's run, so run_mv is the largest magnitude of the four.
proc run_after_ramps {name params {stub startup_xccii_standin.spice}} {
    twin_run $name startup_xccii.sp [dict merge {o1f 0 o1s 0 o2f 0 o2s 0 k1 0 tk 7.5e-3} $params] $stub
}

test bench3-11.1 {an output 39.5 mV off VAG meets the row, one 40.5 mV off misses it} -body {
    set within [dict get [run_after_ramps bench3-11.1a {o1s 39.5}] run_mv]
    set past   [dict get [run_after_ramps bench3-11.1b {o1s 40.5}] run_mv]
    list [near $within 39.5 0.01] [meets $within startup_run_xccii_ff] [near $past 40.5 0.01] [meets $past startup_run_xccii_ff]
} -result {1 1 1 0}

# The worst in VO2 after the slow ramp, then in VO1 after the fast one
test bench3-11.2 {the largest deviation sets the figure, in either output and ramp} -body {
    set slow [run_after_ramps bench3-11.2a {o1f 12 o1s 5 o2f 3 o2s 25}]
    set fast [run_after_ramps bench3-11.2b {o1f 25 o1s 3 o2f 5 o2s 12}]
    list [near [dict get $slow run_mv] 25 0.01] [near [dict get $slow vo2_1m_mv] 25 0.01] [near [dict get $slow vo1_300u_mv] 12 0.01] \
        [near [dict get $fast run_mv] 25 0.01] [near [dict get $fast vo1_300u_mv] 25 0.01] [near [dict get $fast vo2_1m_mv] 12 0.01]
} -result {1 1 1 1 1 1}

test bench3-11.3 {an output under VAG counts by its magnitude} -body {
    set figures [run_after_ramps bench3-11.3 {o1f 5 o2f -30 o2s 10}]
    list [near [dict get $figures run_mv] 30 0.01] [near [dict get $figures vo2_300u_mv] 30 0.01]
} -result {1 1}

# A 50 mV kick from 7.8 to 7.9 ms after the ramp ends before the window,
# one from 8.5 to 8.6 ms lies inside it.
test bench3-11.4 {only the last 1 ms of the 9 ms after the ramp counts} -body {
    set early [run_after_ramps bench3-11.4a {o1f 5 o1s 5 k1 50 tk 7.8e-3}]
    set late  [run_after_ramps bench3-11.4b {o1f 5 o1s 5 k1 50 tk 8.5e-3}]
    list [near [dict get $early run_mv] 5 0.01] [near [dict get $late run_mv] 55 0.01]
} -result {1 1}

test bench3-11.5 {a stub without biquad_xccii fails the run} -body {
    run_after_ramps bench3-11.5 {} bias_ideal.spice
} -returnCodes error -match glob -result {ngspice run in *: Error: unknown subckt: xdut * biquad_xccii}

test bench3-11.6 {a missing filter netlist fails the run} -body {
    run_after_ramps bench3-11.6 {} no_such_filter.spice
} -returnCodes error -result "bench include [file join $::cases no_such_filter.spice]: file not found"

cleanupTests
