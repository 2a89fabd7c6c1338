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
