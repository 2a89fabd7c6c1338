# ----------------------------------------------------------------------------
# tile.test: tiler placement and refusals
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set design [::nq::design::load [file join $::root build size ccii.tcl]]

# Uses of a leaf cell in a built .mag, counted by device name
proc uses {path} {
    set counts [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^use (\S+)\s+(\S+)_(\d+|D\d+[ab])(\s|$)} $line -> cell device index]} {
            dict incr counts [list $cell $device [string match D* $index]]
        }
    }
    return $counts
}

# A case that holds cells alone, loaded after the units of design/default.tcl
proc with_default_units {name} {
    set path [file join [scratch $name] $name.tcl]
    set text "[read_file [file join $::root design default.tcl]]\n[read_file [file join $::cases $name.tcl]]"
    ::nq::write_text $path $text
    ::nq::design::load $path
}

# Lower left corners of a chain's units, in chain order
proc chain {plan part} {
    set corners {}
    foreach instance [dict get $plan instances] {
        lassign $instance leafname iname x y
        if {[regexp "^${part}_(\\d+)\$" $iname -> index]} {
            lappend corners [list $index $x $y]
        }
    }
    lmap corner [lsort -integer -index 0 $corners] {lrange $corner 1 2}
}

# Placed boxes of one leaf cell in a plan
proc placed {plan leafname} {
    lassign [dict get [::nq::tile::leaf [file join $::root cells $leafname.mag]] box] x1 y1 x2 y2
    set boxes [dict create]
    foreach instance [dict get $plan instances] {
        lassign $instance name iname x y
        if {$name eq $leafname} {
            dict set boxes $iname [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
        }
    }
    return $boxes
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
test tile-1.1 {finger counts split into columns of at most ten} -body {
    lmap fingers {1 10 11 20 21} {::nq::tile::columns $fingers}
} -result {1 10 {6 5} {10 10} {7 7 7}}

test tile-1.2 {ports come first, then inner nets as the devices name them} -body {
    ::nq::tile::nets [dict get $design cell ccii]
} -result {VDD VSS X Y Z VAG B A BF BB CM}

test tile-1.3 {one track a net, from the channel's lower edge} -body {
    ::nq::tile::tracks {VDD VSS VAG}
} -result {VDD 0.75 VSS 2.25 VAG 3.75}

test tile-1.4 {column gaps: pfet wells, shared and separate deep n-wells} -body {
    set units [dict create unit [dict create p {cell plain} w {cell well} i {cell inset}]]
    set leaves [dict create \
        plain {box {0.0 0.0 3.6 6.0}} \
        well  {box {0.0 0.0 4.18 11.35} dnwell {0.0 0.0 4.18 11.35}} \
        inset {box {0.0 0.0 4.4 11.35} dnwell {0.1 0.0 4.3 11.35}}]
    lmap {row before after} {
        p {MP p} {MP p}
        n {MA w} {MA w}
        n {MA w} {MB w}
        n {MA i} {MA i}
        n {MA i} {MB w}
    } {format %.3f [::nq::tile::column_gap $units $leaves $row $before $after]}
} -result {2.000 0.000 6.300 6.100 6.200}

# ----------------------------------------------------------------------------
# Built layout against the netlist
# ----------------------------------------------------------------------------
test tile-2.1 {every finger of the netlist is placed once, dummies at both column ends} -body {
    set folder [scratch tile-2.1]
    lassign [nq layout -out $folder -design [file join $::root build size ccii.tcl]] code output
    set counts [uses [file join $folder build mag ccii.mag]]
    set text [read_file [file join $::root netlist ccii.spice]]
    set wrong {}
    dict for {device entry} [dict get $design cell ccii device] {
        set unit [dict get $entry unit]
        set cell [dict get $design unit $unit cell]
        set dummy [dict get $design unit $unit dummy]
        set drawn [expr {[dict exists $counts [list $cell $device 0]] ? [dict get $counts [list $cell $device 0]] : 0}]
        set listed [regexp -all -line "^X${device}_\\d+ " $text]
        set dummies [expr {[dict exists $counts [list $dummy $device 1]] ? [dict get $counts [list $dummy $device 1]] : 0}]
        set columns [llength [::nq::tile::columns [dict get $entry fingers]]]
        if {$drawn != $listed || $dummies != 2 * $columns} {
            lappend wrong "$device drawn $drawn listed $listed dummies $dummies"
        }
    }
    list $code $wrong
} -result {0 {}}

test tile-2.2 {drawn gates equal the netlist's W and L} -body {
    set text [read_file [file join $::root netlist ccii.spice]]
    set wrong {}
    foreach {device unit} {M1 dtmos M3 nfet_dt M5 dtmos_l1 M6 nfet_db} {
        regexp -line "^X${device}_0 .* W=(\\S+) L=(\\S+)" $text -> w l
        set leaf [::nq::tile::leaf [file join $::root cells [dict get $design unit $unit cell].mag]]
        lassign [lindex [dict get $leaf gate] 0] layer length width
        if {abs($width - $w) > 1e-6 || abs($length - $l) > 1e-6} {
            lappend wrong "$device netlist $w/$l drawn $width/$length"
        }
    }
    set wrong
} -result {}

test tile-2.3 {passive units placed as the netlist counts them} -body {
    set folder [file join $::root build test tile-2.1]
    set counts [uses [file join $folder build mag ccii.mag]]
    set text [read_file [file join $::root netlist ccii.spice]]
    lmap {leaf part} {mim_unit CC res_unit RC res_unit RF mim_unit CF res_unit RB} {
        expr {[dict get $counts [list $leaf $part 0]] == [regexp -all -line "^X${part}_\\d+ " $text]}
    }
} -result {1 1 1 1 1}

test tile-2.4 {ports labelled on metal2 in the cell's order, VAG included} -body {
    set text [read_file [file join $::root build test tile-2.1 build mag ccii.mag]]
    lmap {line name index} [regexp -all -inline {rlabel metal2 [^\n]* (\S+)\nport (\d+) } $text] {list $index $name}
} -result {{1 VDD} {2 VSS} {3 X} {4 Y} {5 Z} {6 VAG}}

test tile-2.5 {columns of one body-tied nfet abut, two such devices keep the deep n-well spacing} -body {
    set pair [::nq::design::load [file join $::cases pair_dnw.tcl]]
    set plan [::nq::tile::plan $pair pair [file join $::root cells]]
    set width [lindex [dict get [::nq::tile::leaf [file join $::root cells nfet_dnw_unit.mag]] box] 2]
    set xs {}
    foreach instance [dict get $plan instances] {
        lassign $instance leafname iname x y
        if {[regexp {^M[AB]_D\d+a$} $iname]} {
            lappend xs $x
        }
    }
    set gaps {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        lappend gaps [format %.3f [expr {$right - $left - $width}]]
    }
    set gaps
} -result {0.000 6.300 0.000}

test tile-2.6 {every deep n-well column has its ring stripe on the VDD track} -body {
    set plan [::nq::tile::plan $design ccii [file join $::root cells]]
    set leaf [::nq::tile::leaf [file join $::root cells nfet_dnw_unit.mag]]
    lassign [::nq::tile::stripe $leaf nfet_dnw_unit NW] sx1 sx2
    set vdd [dict get $plan tracks VDD]
    set columns 0
    set tied 0
    foreach instance [dict get $plan instances] {
        lassign $instance leafname iname x y
        if {![regexp {_D\d+a$} $iname] || $leafname ni {dummy_dnw dummy_dnw_b}} {
            continue
        }
        incr columns
        foreach via [dict get $plan vias] {
            lassign $via layer vx1 vy1 vx2 vy2
            if {$layer eq "via1" && $vx1 >= $x + $sx1 - 1e-6 && $vx2 <= $x + $sx2 + 1e-6 && $vy1 < $vdd && $vy2 > $vdd} {
                incr tied
            }
        }
    }
    list $columns $tied
} -result {20 20}

test tile-2.8 {every body-pin column has its B stripe on the BB track, no other column} -body {
    set plan [::nq::tile::plan $design ccii [file join $::root cells]]
    set leaf [::nq::tile::leaf [file join $::root cells nfet_dnw_b_unit.mag]]
    lassign [::nq::tile::stripe $leaf nfet_dnw_b_unit B] sx1 sx2
    set bb [dict get $plan tracks BB]
    set tied {}
    foreach instance [dict get $plan instances] {
        lassign $instance leafname iname x y
        if {![regexp {^(M\d+)_D\d+a$} $iname -> device]} {
            continue
        }
        foreach via [dict get $plan vias] {
            lassign $via layer vx1 vy1 vx2 vy2
            if {$layer eq "via1" && $vx1 >= $x + $sx1 - 1e-6 && $vx2 <= $x + $sx2 + 1e-6 && $vy1 < $bb && $vy2 > $bb} {
                dict incr tied $device
            }
        }
    }
    set tied
} -result {M6 7 M8 7}

test tile-2.7 {one substrate tap, on the VSS track, right of every instance} -body {
    set plan [::nq::tile::plan $design ccii [file join $::root cells]]
    set vss [dict get $plan tracks VSS]
    set taps {}
    foreach item [dict get $plan paint] {
        lassign $item layer x1 y1 x2 y2
        if {$layer eq "psubdiff"} {
            lappend taps [list $x1 $y1 $x2 $y2]
        }
    }
    set right 0.0
    foreach instance [dict get $plan instances] {
        set right [expr {max($right, [lindex $instance 2])}]
    }
    lassign [lindex $taps 0] x1 y1 x2 y2
    list [llength $taps] [expr {$y1 < $vss && $y2 > $vss}] [expr {$x1 > $right}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Bias cell plan
# ----------------------------------------------------------------------------
test tile-4.1 {no two capacitor units of the bias cell overlap} -body {
    set bias [with_default_units bias_tile]
    set plan [::nq::tile::plan $bias bias [file join $::root cells]]
    set boxes [placed $plan mim_unit]
    set names [dict keys $boxes]
    set overlaps {}
    foreach a $names {
        foreach b [lrange $names [expr {[lsearch $names $a] + 1}] end] {
            lassign [dict get $boxes $a] ax1 ay1 ax2 ay2
            lassign [dict get $boxes $b] bx1 by1 bx2 by2
            if {$ax1 < $bx2 - 1e-6 && $bx1 < $ax2 - 1e-6 && $ay1 < $by2 - 1e-6 && $by1 < $ay2 - 1e-6} {
                lappend overlaps "$a $b"
            }
        }
    }
    list [llength $names] $overlaps
} -result {12 {}}

test tile-4.2 {every capacitor array hangs from one top edge, each right of the one before} -body {
    set boxes [placed $plan mim_unit]
    set wrong {}
    foreach {left right} {CU CC CC CVAG} {
        set a [::nq::tile::extent [lmap {name box} $boxes {if {[string match ${left}_* $name]} {set box} continue}]]
        set b [::nq::tile::extent [lmap {name box} $boxes {if {[string match ${right}_* $name]} {set box} continue}]]
        if {abs([lindex $b 3] - [lindex $a 3]) > 1e-6 || [lindex $b 0] < [lindex $a 2] + 1e-6} {
            lappend wrong "$right against $left"
        }
    }
    set wrong
} -result {}

test tile-4.3 {deep n-wells of MS and MC keep their spacing across the plain MR column} -body {
    set wells [dict get [::nq::tile::leaf [file join $::root cells nfet_dnw_unit.mag]] dnwell]
    set width [lindex $wells 2]
    set ms [::nq::tile::extent [dict values [dict filter [placed $plan nfet_dnw_unit] key MS_*]]]
    set mc [::nq::tile::extent [dict values [dict filter [placed $plan nfet_dnw_unit] key MC_*]]]
    set mr [::nq::tile::extent [dict values [dict filter [placed $plan nfet_unit] key MR_*]]]
    list [expr {[lindex $mr 0] > [lindex $ms 2] && [lindex $mr 2] < [lindex $mc 0]}] \
        [format %.3f [expr {[lindex $mc 0] - [lindex $ms 2]}]]
} -result {1 6.300}

test tile-4.4 {rail-body nfet whose source is not VSS} -body {
    set refused $bias
    dict set refused cell bias device MR s NR
    ::nq::tile::plan $refused bias [file join $::root cells]
} -returnCodes error -result {cell bias: device MR has s = NR, but leaf nfet_unit of unit nfet ties its substrate tap to S, so s must be VSS}

# ----------------------------------------------------------------------------
# Resistor chain
# ----------------------------------------------------------------------------
# res_unit is 440 units wide at magscale 1 2 (5 nm), so 2.2 um, and its
# xpolyres body and xpolycontact heads span x = 151 to 289 (0.755 to 1.445
# um). A 1.5 um gap gives a pitch of 2.2 + 1.5 = 3.7 um and leaves 0.755 +
# 1.5 + 0.755 = 3.01 um between neighbour bodies.
#
# sky130A.tech holds these bodies to "spacing xhrpoly,uhrpoly,xpc
# xhrpoly,uhrpoly,xpc 210" (poly.2, distance between precision resistors),
# 0.21 um at the DRC scalefactor of 10. The URPM implant has no spacing rule
# in Magic because the GDS writer grows it around uhrpoly and xpc and merges
# gaps under 0.84 um.
set res_gap     1.5
set res_spacing 0.21

test tile-5.1 {units of the RC chain sit one res_unit width plus 1.5 um apart on one row} -body {
    set plan [::nq::tile::plan $design ccii [file join $::root cells]]
    set leaf [::nq::tile::leaf [file join $::root cells res_unit.mag]]
    lassign [dict get $leaf box] lx1 ly1 lx2 ly2
    set pitch [expr {$lx2 - $lx1 + $res_gap}]
    set corners [chain $plan RC]
    set wrong {}
    foreach left [lrange $corners 0 end-1] right [lrange $corners 1 end] {
        lassign $left x1 y1
        lassign $right x2 y2
        if {abs($x2 - $x1 - $pitch) > 1e-6 || abs($y2 - $y1) > 1e-6} {
            lappend wrong "$left to $right"
        }
    }
    list [format %.3f $pitch] [expr {[llength $corners] > 1}] $wrong
} -result {3.700 1 {}}

test tile-5.2 {the 1.5 um gap keeps neighbour resistor bodies the poly.2 spacing apart} -body {
    set plan [::nq::tile::plan $design ccii [file join $::root cells]]
    set leaf [::nq::tile::leaf [file join $::root cells res_unit.mag]]
    lassign [dict get $leaf box] lx1 ly1 lx2 ly2
    set corners [chain $plan RC]
    set bodies [dict get $leaf body]
    set bx1 [tcl::mathfunc::min {*}[lmap body $bodies {lindex $body 1}]]
    set bx2 [tcl::mathfunc::max {*}[lmap body $bodies {lindex $body 3}]]
    set drawn [expr {($bx1 - $lx1) + $res_gap + ($lx2 - $bx2)}]

    # Placed bodies of every neighbour pair
    set closest Inf
    foreach left [lrange $corners 0 end-1] right [lrange $corners 1 end] {
        set edge [expr {[lindex $right 0] - [lindex $left 0] - ($bx2 - $bx1)}]
        set closest [expr {min($closest, $edge)}]
    }
    list [format %.3f $drawn] [expr {$drawn >= $res_spacing - 1e-6}] [expr {$closest >= $res_spacing - 1e-6}]
} -result {3.010 1 1}

# A chain of two or more units left of the n row keeps clear of the
# arrays' riser lanes and lifts both ends on metal3, since the p row's
# stripes come down to the channel above it; a single unit goes right.
test tile-5.3 {RC and RF lie left of the n row, clear of the riser lanes; RB, one unit, lies right} -body {
    set plan [::nq::tile::plan $design ccii [file join $::root cells]]
    set leaf [::nq::tile::leaf [file join $::root cells res_unit.mag]]
    set width [expr {[lindex [dict get $leaf box] 2] - [lindex [dict get $leaf box] 0]}]
    set nrow [::nq::tile::extent [dict values [placed $plan nfet_dnw_unit]]]
    set lanes [lmap part {CC CF} {lindex [::nq::tile::extent [dict values [dict filter [placed $plan mim_unit] key ${part}_*]]] 0}]
    set wrong {}
    foreach part {RC RF} {
        set xs [lmap corner [chain $plan $part] {lindex $corner 0}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $width}]
        if {$x2 > [lindex $nrow 0] - $res_gap + 1e-6} {
            lappend wrong "$part ends at $x2, n row at [lindex $nrow 0]"
        }
        foreach lane $lanes {
            if {$x1 < $lane + $::nq::tile::riser_clear && $x2 > $lane} {
                lappend wrong "$part over the lane at $lane"
            }
        }
    }
    if {[lindex [chain $plan RB] 0 0] < [lindex $nrow 2]} {
        lappend wrong "RB left of the n row's end"
    }
    set wrong
} -result {}

test tile-5.6 {no metal1 rises from a lifted chain into the channel} -body {
    set plan [::nq::tile::plan $design ccii [file join $::root cells]]
    set leaf [::nq::tile::leaf [file join $::root cells res_unit.mag]]
    set width [expr {[lindex [dict get $leaf box] 2] - [lindex [dict get $leaf box] 0]}]
    set wrong {}
    foreach part {RC RF} {
        set xs [lmap corner [chain $plan $part] {lindex $corner 0}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $width}]
        foreach entry [dict get $plan paint] {
            lassign [lrange $entry end-4 end] layer px1 py1 px2 py2
            if {$layer eq "metal1" && $px1 < $x2 && $px2 > $x1 && $py1 < 0.0 && $py2 > 0.0} {
                lappend wrong "$part metal1 at $px1 $py1 $px2 $py2"
            }
        }
    }
    set wrong
} -result {}

test tile-5.4 {the bias cell's R chain, too long for the space left of the n row, lies right of it} -body {
    set bias [with_default_units bias_tile]
    set plan [::nq::tile::plan $bias bias [file join $::root cells]]
    set nrow [::nq::tile::extent [dict values [placed $plan nfet_dnw_unit]]]
    set r [chain $plan R]
    list [expr {[llength $r] > 0}] [expr {[lindex $r 0 0] > [lindex $nrow 2]}]
} -result {1 1}

test tile-5.7 {with an n row shorter than a resistor unit, the arrays hang below the chains} -body {
    set short [with_default_units short_row_passives]
    set plan [::nq::tile::plan $short short [file join $::root cells]]
    set r [::nq::tile::extent [dict values [placed $plan res_unit]]]
    set c [::nq::tile::extent [dict values [placed $plan mim_unit]]]
    set n [::nq::tile::extent [dict values [placed $plan nfet_dnw_unit]]]
    list [expr {[lindex $n 1] > [lindex $r 1]}] [expr {[lindex $c 3] < [lindex $r 1]}]
} -result {1 1}

test tile-5.5 {a chain over a lane is blocked on either side, one that ends at its edge is not} -body {
    list [::nq::tile::chain_blocked 0.0 10.0 {{8.0 14.0}}] \
        [::nq::tile::chain_blocked 12.0 10.0 {{8.0 14.0}}] \
        [::nq::tile::chain_blocked 0.0 8.0 {{8.0 14.0}}] \
        [::nq::tile::chain_blocked 14.0 8.0 {{8.0 14.0}}] \
        [::nq::tile::chain_blocked 0.0 8.0 {{20.0 26.0} {6.0 12.0}}]
} -result {1 1 0 0 1}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
test tile-3.1 {missing design file} -body {
    set folder [scratch tile-3.1]
    lassign [nq layout -design [file join $::cases no_such_design.tcl] -out $folder] code output
    list $code [string match "*file not found*" $output] [file exists [file join $folder build mag]]
} -result {1 1 0}

test tile-3.2 {garbled design file} -body {
    set folder [scratch tile-3.2]
    lassign [nq layout -design [file join $::cases garbled.tcl] -out $folder] code output
    list $code [string match "*not readable*" $output]
} -result {1 1}

test tile-3.3 {zero fingers} -body {
    set folder [scratch tile-3.3]
    lassign [nq layout -design [file join $::cases fingers_zero.tcl] -out $folder] code output
    list $code [string match "*fingers = '0'*" $output] [file exists [file join $folder build mag pair.mag]]
} -result {1 1 0}

test tile-3.4 {W under the kit minimum} -body {
    set folder [scratch tile-3.4]
    lassign [nq layout -design [file join $::cases w_below_min.tcl] -out $folder] code output
    list $code [string match "*w = 0.41 um*" $output]
} -result {1 1}

test tile-3.5 {unit W that differs from the drawn leaf} -body {
    set folder [scratch tile-3.5]
    lassign [nq layout -design [file join $::cases w_mismatch.tcl] -out $folder] code output
    list $code [string match "*leaf cell dtmos_unit: drawn W=4* design unit dtmos has W=5.0*" $output]
} -result {1 1}

test tile-3.11 {unit junction that differs from the drawn leaf} -body {
    set folder [scratch tile-3.11]
    lassign [nq layout -design [file join $::cases ad_mismatch.tcl] -out $folder] code output
    list $code [string match "*leaf cell dtmos_unit: drawn left diffusion of 2 um2 and 9 um, design unit dtmos has ad=2.5 pd=9.0*" $output]
} -result {1 1}

test tile-3.6 {missing leaf cell} -body {
    set folder [scratch tile-3.6]
    lassign [nq layout -design [file join $::cases missing_leaf.tcl] -out $folder] code output
    list $code [string match "*nfet_missing.mag: file not found*" $output]
} -result {1 1}

test tile-3.7 {leaf that is not a Magic layout} -body {
    ::nq::tile::leaf [file join $::cases garbled.mag]
} -returnCodes error -match glob -result {*garbled.mag: not a Magic layout}

test tile-3.8 {leaf with no geometry} -body {
    ::nq::tile::leaf [file join $::cases empty.mag]
} -returnCodes error -match glob -result {*empty.mag: no geometry}

test tile-3.9 {stripe short of the cell height} -body {
    ::nq::tile::stripe [::nq::tile::leaf [file join $::cases short_stripe.mag]] short_stripe G
} -returnCodes error -result {leaf cell short_stripe: G stripe does not span the cell height}

test tile-3.10 {full stripes are read} -body {
    ::nq::tile::stripe [::nq::tile::leaf [file join $::cases short_stripe.mag]] short_stripe D
} -result {2.0 2.5}

test tile-3.12 {nfet on the rail drawn in a deep n-well} -body {
    set folder [scratch tile-3.12]
    lassign [nq layout -design [file join $::cases body_rail_dnw.tcl] -out $folder] code output
    list $code [string match "*leaf cell nfet_dnw_unit: deep n-well, design unit nfet ties its body to the rail*" $output]
} -result {1 1}

test tile-3.13 {nfet with its body on the gate drawn without a deep n-well} -body {
    set units [dict create unit [dict create nfet {cell nfet_rail model sky130_fd_pr__nfet_01v8_lvt w 4.0 l 2.0 body gate}]]
    ::nq::tile::check_unit $units nfet [::nq::tile::leaf [file join $::cases nfet_rail.mag]]
} -returnCodes error -result {leaf cell nfet_rail: no deep n-well, design unit nfet ties its body to the gate}

test tile-3.19 {body-pin unit drawn with a leaf that has no B stripe} -body {
    set units [dict create unit [dict create nfet {cell nfet_dnw_unit model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 body pin}]]
    ::nq::tile::check_unit $units nfet [::nq::tile::leaf [file join $::root cells nfet_dnw_unit.mag]]
} -returnCodes error -result {leaf cell nfet_dnw_unit: no B stripe}

test tile-3.20 {body-pin leaf as drawn} -body {
    set units [dict create unit [dict create nfet {cell nfet_dnw_b_unit model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 ad 3.68 pd 16.92 body pin}]]
    ::nq::tile::check_unit $units nfet [::nq::tile::leaf [file join $::root cells nfet_dnw_b_unit.mag]]
} -result {3.2 3.5}

test tile-3.14 {deep n-well leaf without a ring label} -body {
    set units [dict create unit [dict create nfet {cell dnw_no_ring model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 body gate}]]
    ::nq::tile::check_unit $units nfet [::nq::tile::leaf [file join $::cases dnw_no_ring.mag]]
} -returnCodes error -result {leaf cell dnw_no_ring: no NW stripe}

test tile-3.15 {deep n-well leaf whose ring stripe stops short of the top} -body {
    set units [dict create unit [dict create nfet {cell dnw_short_ring model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 body gate}]]
    ::nq::tile::check_unit $units nfet [::nq::tile::leaf [file join $::cases dnw_short_ring.mag]]
} -returnCodes error -result {leaf cell dnw_short_ring: NW stripe does not span the cell height}

test tile-3.16 {deep n-well ring in a cell with no VDD net} -body {
    set folder [scratch tile-3.16]
    lassign [nq layout -design [file join $::cases ring_no_vdd.tcl] -out $folder] code output
    list $code [string match "*cell sink has no VDD net for the NW ring of nfet_dnw_unit*" $output]
} -result {1 1}

test tile-3.17 {nfet unit ad just past the drawn junction} -body {
    set folder [scratch tile-3.17]
    lassign [nq layout -design [file join $::cases ad_nfet_past.tcl] -out $folder] code output
    list $code [string match "*leaf cell nfet_dnw_unit: drawn left diffusion of 3.68 um2 and 16.92 um, design unit nfet has ad=3.680002 pd=16.92*" $output]
} -result {1 1}

test tile-3.18 {nfet unit ad within the tolerance of the drawn junction} -body {
    set folder [scratch tile-3.18]
    lassign [nq layout -design [file join $::cases ad_nfet_within.tcl] -out $folder] code output
    list $code [file exists [file join $folder build mag sink.mag]]
} -result {0 1}

cleanupTests
