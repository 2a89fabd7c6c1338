# ----------------------------------------------------------------------------
# tile.tcl: Magic tiling of the leaf cells
# ----------------------------------------------------------------------------
namespace eval ::nq::tile {
    # Floorplan, um; pfet gap clears nwell.2a (1.27)
    variable pgap           2.0
    variable ngap           1.0
    variable rgap           1.5
    variable margin         2.0
    variable column_max     10
    variable cap_row        5

    # Magic's 5 nm grid, in steps per um
    variable grid_steps     200

    # Channel tracks, port labels and vias
    variable track_w        0.6
    variable track_pitch    1.5
    variable label_w        1.0
    variable via_size       0.3
    variable via3_size      0.4

    # Columns of one device merge their deep n-wells; different devices
    # keep the dnwell.3 spacing.
    variable dnwell_space   6.3
    variable ring_port      NW
    variable ring_net       VDD
    variable body_port      B

    # Resistor chain ends on metal3
    variable pad2_half      0.35
    variable riser3_half    0.4

    # Capacitor plate risers
    variable riser_w        1.0
    variable riser_lift     1.0
    variable bottom_inset   0.5
    variable top_inset      4.0
    variable top_pad_half   0.5
    variable top_pad_reach  1.2
    variable top_via_reach  1.0
    variable riser_clear    6.0

    # Substrate tap at the channel end
    variable tap_net        VSS
    variable tap_gap        1.0
    variable tap_diff       0.5
    variable tap_contact    0.17
    variable tap_li         0.33
    variable tap_pad        0.5
    variable tap_via_step   0.8
}

# ----------------------------------------------------------------------------
# Leaf cell reading
# ----------------------------------------------------------------------------
# Net layers of each metal
set ::nq::tile::conductors {
    metal1  {metal1 viali via1}
    metal2  {metal2 via1 via2}
    metal3  {metal3 via2 via3}
    metal4  {metal4 via3 mimcapcontact via4}
}

proc ::nq::tile::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# Pieces connected to a seed
proc ::nq::tile::connected {pieces seed} {
    set region {}
    set frontier [list $seed]
    set left $pieces
    while {[llength $frontier] > 0} {
        set next {}
        set keep {}
        foreach piece $left {
            set hit 0
            foreach box $frontier {
                if {[touches $piece $box]} {
                    set hit 1
                    break
                }
            }
            if {$hit} {
                lappend region $piece
                lappend next $piece
            } else {
                lappend keep $piece
            }
        }
        set frontier $next
        set left $keep
    }
    return $region
}

proc ::nq::tile::extent {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# Leaf geometry, um
proc ::nq::tile::leaf {path} {
    set text [::nq::read_text $path "leaf cell"]
    if {![string match "magic*" $text]} {
        error "leaf cell $path: not a Magic layout"
    }
    set unit 0.01
    set layer ""
    set fixed ""
    set rects {}
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                lappend rects [list $layer $x1 $y1 $x2 $y2]
            }
        } elseif {[regexp {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            set fixed [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^[rf]label\s+(\S+)\s+.*?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)$} $line -> llayer x1 y1 x2 y2 name]} {
            lappend labels [list $name $llayer $x1 $y1 $x2 $y2]
        }
    }
    if {[llength $rects] == 0} {
        error "leaf cell $path: no geometry"
    }

    # Fixed box as pitch
    if {$fixed ne ""} {
        set box $fixed
    } else {
        set box [extent [lmap rect $rects {lrange $rect 1 end}]]
    }
    set result [dict create]
    dict set result box [lmap value $box {expr {$value * $unit}}]

    # Gate sizes and passive body boxes
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        if {$layer in {pmoslvt nmoslvt pfetlvt nfetlvt}} {
            dict lappend result gate [list $layer [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]]
        } elseif {$layer in {xpolyres xpolycontact uhrpoly xres mimcap capm}} {
            dict lappend result body [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]]
        }
    }

    # Junctions beside the gate
    if {[dict exists $result gate]} {
        foreach rect $rects {
            lassign $rect layer x1 y1 x2 y2
            if {$layer in {pmoslvt nmoslvt pfetlvt nfetlvt}} {
                set gate [list $x1 $x2]
            }
        }
        foreach side {left right} {
            set pieces {}
            foreach rect $rects {
                lassign $rect layer x1 y1 x2 y2
                if {$layer ni {pdiff ndiff pdiffc ndiffc}} {
                    continue
                }
                if {($side eq "left" && $x2 <= [lindex $gate 0]) || ($side eq "right" && $x1 >= [lindex $gate 1])} {
                    lappend pieces [list $x1 $y1 $x2 $y2]
                }
            }
            if {[llength $pieces] > 0} {
                set area 0.0
                foreach piece $pieces {
                    lassign $piece x1 y1 x2 y2
                    set area [expr {$area + ($x2 - $x1) * ($y2 - $y1) * $unit * $unit}]
                }
                lassign [extent $pieces] x1 y1 x2 y2
                set perimeter [expr {2.0 * (($x2 - $x1) + ($y2 - $y1)) * $unit}]
                dict set result junction $side [list $area $perimeter]
            }
        }
    }

    # Deep n-well extent
    set wells {}
    foreach rect $rects {
        if {[lindex $rect 0] eq "dnwell"} {
            lappend wells [lrange $rect 1 end]
        }
    }
    if {[llength $wells] > 0} {
        dict set result dnwell [lmap value [extent $wells] {expr {$value * $unit}}]
    }

    # Port extents
    foreach label $labels {
        lassign $label name llayer lx1 ly1 lx2 ly2
        if {![dict exists $::nq::tile::conductors $llayer]} {
            continue
        }
        set group [dict get $::nq::tile::conductors $llayer]
        set pieces {}
        foreach rect $rects {
            if {[lindex $rect 0] in $group} {
                lappend pieces [lrange $rect 1 end]
            }
        }
        set region [connected $pieces [list $lx1 $ly1 $lx2 $ly2]]
        if {[llength $region] == 0} {
            error "leaf cell $path: label $name lies on no $llayer"
        }
        dict set result port $name [dict create layer $llayer \
            box [lmap value [extent $region] {expr {$value * $unit}}]]
    }
    return $result
}

# Full-height port stripe
proc ::nq::tile::stripe {leaf name port} {
    if {![dict exists $leaf port $port]} {
        error "leaf cell $name: no $port stripe"
    }
    lassign [dict get $leaf port $port box] x1 y1 x2 y2
    lassign [dict get $leaf box] bx1 by1 bx2 by2
    if {abs($y1 - $by1) > 1e-6 || abs($y2 - $by2) > 1e-6} {
        error "leaf cell $name: $port stripe does not span the cell height"
    }
    list $x1 $x2
}

# ----------------------------------------------------------------------------
# Cross-check of drawn and sized units
# ----------------------------------------------------------------------------
proc ::nq::tile::check_unit {design unit leaf} {
    variable ring_port
    variable body_port
    set kind [::nq::design::kind $design $unit]
    set w [dict get $design unit $unit w]
    set l [dict get $design unit $unit l]
    set cell [dict get $design unit $unit cell]
    switch $kind {
        pmos - nmos {
            if {![dict exists $leaf gate] || [llength [dict get $leaf gate]] != 1} {
                error "leaf cell $cell: expected one gate"
            }
            lassign [lindex [dict get $leaf gate] 0] layer length width
            if {abs($length - $l) > 1e-6 || abs($width - $w) > 1e-6} {
                error "leaf cell $cell: drawn W=$width L=$length, design unit $unit has W=$w L=$l"
            }
            if {[dict exists $design unit $unit ad]} {
                foreach side {left right} {
                    if {![dict exists $leaf junction $side]} {
                        error "leaf cell $cell: no diffusion on the $side of the gate"
                    }
                    lassign [dict get $leaf junction $side] area perimeter
                    set ad [dict get $design unit $unit ad]
                    set pd [dict get $design unit $unit pd]
                    if {abs($area - $ad) > 1e-6 || abs($perimeter - $pd) > 1e-6} {
                        error "leaf cell $cell: drawn $side diffusion of [format %.4g $area] um2 and [format %.4g $perimeter] um, design unit $unit has ad=$ad pd=$pd"
                    }
                }
            }
        }
    }

    # An nfet with its body on the gate needs its own p-well, so its leaf
    # sits in a deep n-well with a ring stripe; one on the rail must not.
    if {$kind eq "nmos"} {
        set tied [expr {[dict exists $design unit $unit body] && [dict get $design unit $unit body] in {gate pin}}]
        set isolated [dict exists $leaf dnwell]
        if {$tied && !$isolated} {
            error "leaf cell $cell: no deep n-well, design unit $unit ties its body to the gate"
        }
        if {!$tied && $isolated} {
            error "leaf cell $cell: deep n-well, design unit $unit ties its body to the rail"
        }
        if {$isolated} {
            stripe $leaf $cell $ring_port
        }
        if {$tied && [dict get $design unit $unit body] eq "pin"} {
            stripe $leaf $cell $body_port
        }
    }
}

# ----------------------------------------------------------------------------
# Floorplan helpers
# ----------------------------------------------------------------------------
# Fingers into columns
proc ::nq::tile::columns {fingers} {
    variable column_max
    set count [expr {($fingers + $column_max - 1) / $column_max}]
    set base  [expr {$fingers / $count}]
    set extra [expr {$fingers % $count}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$base + ($index < $extra ? 1 : 0)}]
    }
    return $result
}

proc ::nq::tile::round {value} {
    variable grid_steps
    expr {round($value * $grid_steps) / double($grid_steps)}
}

# Plan painting
proc ::nq::tile::paint {planVar layer x1 y1 x2 y2} {
    upvar 1 $planVar plan
    dict lappend plan paint [list $layer [round $x1] [round $y1] [round $x2] [round $y2]]
}

# Vias and contacts are painted after all other layers.
proc ::nq::tile::via {planVar layer x y {size ""}} {
    upvar 1 $planVar plan
    variable via_size
    if {$size eq ""} {
        set size $via_size
    }
    set half [expr {$size / 2.0}]
    dict lappend plan vias [list $layer [round [expr {$x - $half}]] [round [expr {$y - $half}]] \
        [round [expr {$x + $half}]] [round [expr {$y + $half}]]]
}

proc ::nq::tile::place {planVar leafname iname x y} {
    upvar 1 $planVar plan
    dict lappend plan instances [list $leafname $iname [round $x] [round $y]]
}

# Gap between neighbour columns
proc ::nq::tile::column_gap {design leaves row before after} {
    variable pgap
    variable ngap
    variable dnwell_space
    lassign $before device_a unit_a
    lassign $after  device_b unit_b
    set leaf_a [dict get $leaves [dict get $design unit $unit_a cell]]
    set leaf_b [dict get $leaves [dict get $design unit $unit_b cell]]
    if {![dict exists $leaf_a dnwell] || ![dict exists $leaf_b dnwell]} {
        return [expr {$row eq "p" ? $pgap : $ngap}]
    }
    set inset_a [expr {[lindex [dict get $leaf_a box] 2] - [lindex [dict get $leaf_a dnwell] 2]}]
    set inset_b [expr {[lindex [dict get $leaf_b dnwell] 0] - [lindex [dict get $leaf_b box] 0]}]
    if {$device_a eq $device_b && $inset_a < 1e-6 && $inset_b < 1e-6} {
        return 0.0
    }
    expr {max(0.0, $dnwell_space - $inset_a - $inset_b)}
}

# ----------------------------------------------------------------------------
# Plan steps
# ----------------------------------------------------------------------------
# Leaves of the design
proc ::nq::tile::leaves {design cells} {
    set leaves [dict create]
    dict for {unit entry} [dict get $design unit] {
        foreach key {cell dummy} {
            if {[dict exists $entry $key]} {
                set leafname [dict get $entry $key]
                dict set leaves $leafname [leaf [file join $cells $leafname.mag]]
            }
        }
        check_unit $design $unit [dict get $leaves [dict get $entry cell]]
    }
    return $leaves
}

# A leaf of a rail-body nfet ties its substrate tap to S, so a source on
# any net but the substrate's would short that net to the substrate.
proc ::nq::tile::rail_sources {design name cell} {
    variable tap_net
    if {![dict exists $cell device]} {
        return
    }
    dict for {device entry} [dict get $cell device] {
        set unit [dict get $entry unit]
        if {[::nq::design::kind $design $unit] ne "nmos"} {
            continue
        }
        if {[dict exists $design unit $unit body] && [dict get $design unit $unit body] in {gate pin}} {
            continue
        }
        set source [dict get $entry s]
        if {$source ne $tap_net} {
            error "cell $name: device $device has s = $source, but leaf [dict get $design unit $unit cell] of unit $unit ties its substrate tap to S, so s must be $tap_net"
        }
    }
}

# Net order, ports first
proc ::nq::tile::nets {cell} {
    set nets [dict get $cell ports]
    dict for {device entry} [dict get $cell device] {
        foreach key {d g s b} {
            if {[dict exists $entry $key] && [dict get $entry $key] ni $nets} {
                lappend nets [dict get $entry $key]
            }
        }
    }
    if {[dict exists $cell passive]} {
        dict for {part entry} [dict get $cell passive] {
            foreach key {a b} {
                if {[dict get $entry $key] ni $nets} {
                    lappend nets [dict get $entry $key]
                }
            }
        }
    }
    return $nets
}

# Columns of each row
proc ::nq::tile::device_columns {design cell} {
    set pcolumns {}
    set ncolumns {}
    dict for {device entry} [dict get $cell device] {
        set unit [dict get $entry unit]
        set first 0
        foreach count [columns [dict get $entry fingers]] {
            set column [list $device $unit $count $first]
            if {[::nq::design::kind $design $unit] eq "pmos"} {
                lappend pcolumns $column
            } else {
                lappend ncolumns $column
            }
            incr first $count
        }
    }
    list $pcolumns $ncolumns
}

# Track centres
proc ::nq::tile::tracks {nets} {
    variable track_pitch
    set tracks [dict create]
    set position 0
    foreach net $nets {
        dict set tracks $net [expr {($position + 0.5) * $track_pitch}]
        incr position
    }
    return $tracks
}

# One device column with its dummies
proc ::nq::tile::device_column {planVar design cell leaves row column x} {
    upvar 1 $planVar plan
    variable margin
    variable track_w
    variable ring_port
    variable ring_net
    variable body_port
    lassign $column device unit count first
    set entry     [dict get $cell device $device]
    set unitcell  [dict get $design unit $unit cell]
    set dummycell [dict get $design unit $unit dummy]
    set ulf [dict get $leaves $unitcell]
    set dlf [dict get $leaves $dummycell]
    lassign [dict get $ulf box] ux1 uy1 ux2 uy2
    lassign [dict get $dlf box] dx1 dy1 dx2 dy2
    set uh [expr {$uy2 - $uy1}]
    set dh [expr {$dy2 - $dy1}]
    set height [expr {$count * $uh + 2 * $dh}]
    if {$row eq "p"} {
        set edge [expr {[dict get $plan channel_top] + $margin}]
        set y $edge
    } else {
        set edge [expr {-$margin}]
        set y [expr {$edge - $height}]
    }

    set cy [round $y]
    place plan $dummycell ${device}_D${first}a $x $cy
    set cy [round [expr {$cy + $dh}]]
    for {set finger 0} {$finger < $count} {incr finger} {
        place plan $unitcell ${device}_[expr {$first + $finger}] $x $cy
        set cy [round [expr {$cy + $uh}]]
    }
    place plan $dummycell ${device}_D${first}b $x $cy

    # Stripes to the tracks
    set links [list S [dict get $entry s] G [dict get $entry g] D [dict get $entry d]]
    if {[dict exists $ulf port $ring_port]} {
        lappend links $ring_port $ring_net
    }
    if {[dict exists $entry b]} {
        lappend links $body_port [dict get $entry b]
    }
    foreach {port net} $links {
        lassign [stripe $ulf $unitcell $port] sx1 sx2
        set sx1 [round [expr {$x + $sx1 - $ux1}]]
        set sx2 [round [expr {$x + $sx2 - $ux1}]]
        set ty [dict get $plan tracks $net]
        if {$row eq "p"} {
            paint plan metal1 $sx1 [expr {$ty - $track_w / 2.0}] $sx2 $edge
        } else {
            paint plan metal1 $sx1 $edge $sx2 [expr {$ty + $track_w / 2.0}]
        }
        via plan via1 [expr {($sx1 + $sx2) / 2.0}] $ty
    }
    expr {$x + $ux2 - $ux1}
}

# Device row
proc ::nq::tile::device_row {planVar design cell leaves row columns x} {
    upvar 1 $planVar plan
    variable dnwell_space
    set previous {}
    set well {}
    foreach column $columns {
        if {$previous ne ""} {
            set x [expr {$x + [column_gap $design $leaves $row $previous $column]}]
        }

        # A column with no deep n-well between two deep n-wells of
        # different devices is narrower than the dnwell.3 spacing, so the
        # spacing is kept from the last deep n-well of the row.
        lassign $column device unit
        set leaf [dict get $leaves [dict get $design unit $unit cell]]
        set isolated [dict exists $leaf dnwell]
        if {$isolated && $well ne "" && [lindex $well 0] ne $device} {
            set inset [expr {[lindex [dict get $leaf dnwell] 0] - [lindex [dict get $leaf box] 0]}]
            set x [expr {max($x, [lindex $well 1] + $dnwell_space - $inset)}]
        }

        set start [round $x]
        set x [device_column plan $design $cell $leaves $row $column $start]
        if {$isolated} {
            set edge [expr {$start + [lindex [dict get $leaf dnwell] 2] - [lindex [dict get $leaf box] 0]}]
            set well [list $device $edge]
        }
        set previous $column
    }
    return $x
}

# Passive leaf
proc ::nq::tile::passive_leaf {design leaves entry} {
    set leafname [dict get $design unit [dict get $entry unit] cell]
    set lf [dict get $leaves $leafname]
    lassign [dict get $lf box] lx1 ly1 lx2 ly2
    list $leafname $lf $lx1 $ly1 [expr {$lx2 - $lx1}] [expr {$ly2 - $ly1}] [dict get $entry units]
}

# Resistor chain
proc ::nq::tile::resistor_chain {planVar design leaves part entry right {lifted 0}} {
    upvar 1 $planVar plan
    variable margin
    variable rgap
    variable track_w
    variable pad2_half
    variable riser3_half
    lassign [passive_leaf $design $leaves $entry] leafname lf lx1 ly1 lw lh count
    set y [round [expr {-$margin - $lh}]]
    set x0 [expr {$right + $rgap}]
    set step [expr {$lw + $rgap}]
    lassign [dict get $lf port R0 box] p0x1 p0y1 p0x2 p0y2
    lassign [dict get $lf port R1 box] p1x1 p1y1 p1x2 p1y2

    # Series links
    for {set index 0} {$index < $count} {incr index} {
        set ux [round [expr {$x0 + $index * $step}]]
        place plan $leafname ${part}_$index $ux $y
        if {$index > 0} {
            set previous [round [expr {$x0 + ($index - 1) * $step}]]
            if {$index % 2 == 1} {
                paint plan metal1 [expr {$previous + $p0x1 - $lx1}] [expr {$y + $p0y1 - $ly1}] \
                    [expr {$ux + $p0x2 - $lx1}] [expr {$y + $p0y2 - $ly1}]
            } else {
                paint plan metal1 [expr {$previous + $p1x1 - $lx1}] [expr {$y + $p1y1 - $ly1}] \
                    [expr {$ux + $p1x2 - $lx1}] [expr {$y + $p1y2 - $ly1}]
            }
        }
    }

    # Chain ends to the channel; a lifted chain takes both on metal3,
    # over the stripes of the p row
    set last [expr {$count - 1}]
    set ends [list 0 R1 [dict get $entry a] $last [expr {$last % 2 == 1 ? "R1" : "R0"}] [dict get $entry b]]
    foreach {index port net} $ends {
        lassign [dict get $lf port $port box] px1 py1 px2 py2
        set ux [expr {$x0 + $index * $step}]
        set wx1 [round [expr {$ux + $px1 - $lx1}]]
        set wx2 [round [expr {$ux + $px2 - $lx1}]]
        set vx [expr {($wx1 + $wx2) / 2.0}]
        set ty [dict get $plan tracks $net]
        if {$port eq "R1" && !$lifted} {
            paint plan metal1 $wx1 [expr {$y + $py1 - $ly1}] $wx2 [expr {$ty + $track_w / 2.0}]
            via plan via1 $vx $ty
        } else {
            # Bottom pad riser
            set py [expr {$y + ($py1 + $py2) / 2.0 - $ly1}]
            via plan via1 $vx $py
            via plan via2 $vx $py
            paint plan metal2 [expr {$vx - $pad2_half}] [expr {$py - $pad2_half}] \
                [expr {$vx + $pad2_half}] [expr {$py + $pad2_half}]
            paint plan metal3 [expr {$vx - $riser3_half}] [expr {$py - $riser3_half}] \
                [expr {$vx + $riser3_half}] [expr {$ty + $riser3_half}]
            via plan via2 $vx $ty
        }
    }
    expr {$x0 + $count * $step - $rgap}
}

# Capacitor array, returns its right edge and floor
proc ::nq::tile::capacitor_array {planVar design leaves part entry bottom left} {
    upvar 1 $planVar plan
    variable margin
    variable cap_row
    variable via_size
    variable via3_size
    variable riser_w
    variable riser_lift
    variable riser3_half
    variable bottom_inset
    variable top_inset
    variable top_pad_half
    variable top_pad_reach
    variable top_via_reach
    lassign [passive_leaf $design $leaves $entry] leafname lf lx1 ly1 lw lh count
    set rows [expr {($count + $cap_row - 1) / $cap_row}]
    for {set index 0} {$index < $count} {incr index} {
        set row [expr {$index / $cap_row}]
        set ux [round [expr {$left + ($index % $cap_row) * $lw}]]
        set uy [round [expr {$bottom - $margin - ($row + 1) * $lh}]]
        place plan $leafname ${part}_$index $ux $uy
    }
    set y [round [expr {$bottom - $margin - $rows * $lh}]]

    # Plate risers, b on metal3 and a on metal4
    lassign [dict get $lf port BOT box] bx1 by1 bx2 by2
    lassign [dict get $lf port TOP box] tx1 ty1 tx2 ty2
    set wx [round [expr {$left + $bx1 - $lx1 + $bottom_inset}]]
    set ty [dict get $plan tracks [dict get $entry b]]
    paint plan metal3 $wx [expr {$y + $by1 - $ly1 + $riser_lift}] [expr {$wx + $riser_w}] [expr {$ty + $riser3_half}]
    via plan via2 [expr {$wx + $riser_w / 2.0}] $ty

    set ex [round [expr {$left + $tx1 - $lx1 + $top_inset}]]
    set ty [dict get $plan tracks [dict get $entry a]]
    paint plan metal4 $ex [expr {$y + $ty1 - $ly1 + $riser_lift}] [expr {$ex + $riser_w}] [expr {$ty + $top_pad_half}]
    paint plan metal3 [expr {$ex - $top_pad_reach}] [expr {$ty - $top_pad_half}] [expr {$ex + $riser_w}] [expr {$ty + $top_pad_half}]
    via plan via3 [expr {$ex + $riser_w / 2.0}] $ty $via3_size
    via plan via2 [expr {$ex - $top_via_reach + $via_size / 2.0}] $ty
    list [expr {$left + min($count, $cap_row) * $lw}] $y
}

# Passives
# Every capacitor array hangs from one top edge under the device rows,
# each right of the one before. A chain of two or more resistor units goes
# into the free space under the channel left of the n row when it fits
# there clear of the arrays' metal3 risers, with both ends lifted on
# metal3; a single unit has both ends on one line, so it goes right of the
# n row with every chain that does not fit.
proc ::nq::tile::passives {planVar design cell leaves left_edge right} {
    upvar 1 $planVar plan
    variable margin
    variable rgap
    variable riser_clear
    if {![dict exists $cell passive]} {
        return $right
    }
    set bottom 0.0
    foreach instance [dict get $plan instances] {
        set bottom [expr {min($bottom, [lindex $instance 3])}]
    }

    # Arrays stay below the row of resistor chains
    dict for {part entry} [dict get $cell passive] {
        if {[::nq::design::kind $design [dict get $entry unit]] eq "res"} {
            lassign [passive_leaf $design $leaves $entry] leafname lf lx1 ly1 lw lh count
            set bottom [expr {min($bottom, -$margin - $lh)}]
        }
    }

    # Capacitor arrays
    set left 0.0
    set blocked {}
    dict for {part entry} [dict get $cell passive] {
        if {[::nq::design::kind $design [dict get $entry unit]] ne "cap"} {
            continue
        }
        lassign [capacitor_array plan $design $leaves $part $entry $bottom $left] edge floor
        lappend blocked [list $left [expr {$left + $riser_clear}]]
        set right [expr {max($right, $edge)}]
        set left [expr {$edge + $margin}]
    }

    # Resistor chains
    set free 0.0
    dict for {part entry} [dict get $cell passive] {
        if {[::nq::design::kind $design [dict get $entry unit]] ne "res"} {
            continue
        }
        lassign [passive_leaf $design $leaves $entry] leafname lf lx1 ly1 lw lh count
        set span [expr {$count * ($lw + $rgap)}]
        set start $free
        set limit [expr {$left_edge - $rgap}]
        while {$start + $span <= $limit && [chain_blocked $start $span $blocked]} {
            set start [expr {$start + $lw + $rgap}]
        }
        if {$count > 1 && $start + $span <= $limit} {
            set free [resistor_chain plan $design $leaves $part $entry $start 1]
        } else {
            set right [resistor_chain plan $design $leaves $part $entry $right]
        }
    }
    return $right
}

# A chain over a riser lane of an array
proc ::nq::tile::chain_blocked {start span blocked} {
    foreach lane $blocked {
        lassign $lane a b
        if {$start < $b && $start + $span > $a} {
            return 1
        }
    }
    return 0
}

# The body-tied nfets sit in deep n-wells and tap nothing, so the
# substrate gets its own p-tap past the channel end.
proc ::nq::tile::substrate_tap {planVar right} {
    upvar 1 $planVar plan
    variable tap_net
    variable tap_gap
    variable tap_diff
    variable tap_contact
    variable tap_li
    variable tap_pad
    variable tap_via_step
    variable track_w
    if {![dict exists $plan tracks $tap_net]} {
        return $right
    }
    set ty [dict get $plan tracks $tap_net]
    set half [expr {$tap_diff / 2.0}]
    set cx [round [expr {$right + $tap_gap + $half}]]
    set vx [expr {$cx + $tap_via_step}]
    paint plan psubdiff [expr {$cx - $half}] [expr {$ty - $half}] [expr {$cx + $half}] [expr {$ty + $half}]
    set half [expr {$tap_li / 2.0}]
    paint plan locali [expr {$cx - $half}] [expr {$ty - $half}] [expr {$cx + $half}] [expr {$ty + $half}]
    set half [expr {$tap_pad / 2.0}]
    paint plan metal1 [expr {$cx - $half}] [expr {$ty - $half}] [expr {$vx + $half}] [expr {$ty + $half}]
    via plan psubdiffcont $cx $ty $tap_contact
    via plan viali $cx $ty $tap_contact
    via plan via1 $vx $ty
    set end [expr {$vx + $half}]
    paint plan metal2 $right [expr {$ty - $track_w / 2.0}] $end [expr {$ty + $track_w / 2.0}]
    return $end
}

# Channel tracks and port labels
proc ::nq::tile::channel {planVar cell right} {
    upvar 1 $planVar plan
    variable track_w
    variable label_w
    dict for {net ty} [dict get $plan tracks] {
        set y1 [expr {$ty - $track_w / 2.0}]
        set y2 [expr {$ty + $track_w / 2.0}]
        paint plan metal2 0.0 $y1 $right $y2
        if {$net in [dict get $cell ports]} {
            dict lappend plan labels [list $net metal2 0.0 [round $y1] $label_w [round $y2]]
        }
    }
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
# Cell plan, um
proc ::nq::tile::plan {design name cells} {
    variable pgap
    variable track_pitch
    variable ring_port
    variable ring_net
    set cell [dict get $design cell $name]
    set leaves [leaves $design $cells]
    rail_sources $design $name $cell
    set nets [nets $cell]
    set plan [dict create instances {} paint {} vias {} labels {} \
        tracks [tracks $nets] channel_top [expr {[llength $nets] * $track_pitch}]]

    lassign [device_columns $design $cell] pcolumns ncolumns
    foreach column $ncolumns {
        set unitcell [dict get $design unit [lindex $column 1] cell]
        if {[dict exists $leaves $unitcell port $ring_port] && $ring_net ni $nets} {
            error "cell $name has no $ring_net net for the $ring_port ring of $unitcell"
        }
    }
    set x [device_row plan $design $cell $leaves p $pcolumns 0.0]
    if {[llength $pcolumns] > 0} {
        set x [expr {$x + $pgap}]
    }
    set right [device_row plan $design $cell $leaves n $ncolumns $x]

    set right [passives plan $design $cell $leaves $x $right]
    substrate_tap plan $right
    channel plan $cell $right
    return $plan
}

# ----------------------------------------------------------------------------
# Magic script
# ----------------------------------------------------------------------------
# Relative path
proc ::nq::tile::relative {folder target} {
    set from [file split $folder]
    set to   [file split $target]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    set parts [concat $parts [lrange $to $common end]]
    if {[llength $parts] == 0} {
        return .
    }
    file join {*}$parts
}

proc ::nq::tile::script {name plan cells mag gds} {
    set lines {}
    # Work from the layout's folder so that the saved uses name the leaf
    # folder by a relative path, which survives a copy of the project.
    set here [file normalize [file dirname $mag]]
    lappend lines "drc off"
    lappend lines "snap internal"
    lappend lines "cd $here"
    lappend lines "addpath [relative $here [file normalize $cells]]"
    lappend lines "cellname create $name"
    lappend lines "load $name"
    foreach instance [dict get $plan instances] {
        lassign $instance leafname iname x y
        lappend lines "box ${x}um ${y}um ${x}um ${y}um"
        lappend lines "getcell $leafname"
        lappend lines "identify $iname"
    }
    foreach item [dict get $plan paint] {
        lassign $item layer x1 y1 x2 y2
        lappend lines "box ${x1}um ${y1}um ${x2}um ${y2}um"
        lappend lines "paint $layer"
    }
    foreach item [dict get $plan vias] {
        lassign $item layer x1 y1 x2 y2
        lappend lines "box ${x1}um ${y1}um ${x2}um ${y2}um"
        lappend lines "paint $layer"
    }
    set index 1
    foreach item [dict get $plan labels] {
        lassign $item text layer x1 y1 x2 y2
        lappend lines "box ${x1}um ${y1}um ${x2}um ${y2}um"
        lappend lines "label $text c $layer"
        lappend lines "port make $index"
        incr index
    }
    lappend lines "select top cell"
    # Saving under a path renames the cell, so save by name
    lappend lines "save $name"
    lappend lines "gds write [file normalize $gds]"
    lappend lines "quit -noprompt"
    join $lines \n
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
proc ::nq::tile::build {design cells out} {
    set magdir [file join $out build mag]
    set gdsdir [file join $out build gds]
    file mkdir $magdir $gdsdir
    set written {}
    dict for {name cell} [dict get $design cell] {
        set plan [plan $design $name $cells]
        set mag [file join $magdir $name.mag]
        set gds [file join $gdsdir $name.gds]
        set tcl [file join $magdir $name.tile.tcl]
        ::nq::write_text $tcl "[script $name $plan $cells $mag $gds]\n"
        file delete -force $mag $gds
        set rc "$::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"
        set log [file join $magdir $name.tile.log]
        catch {exec magic -dnull -noconsole -rcfile $rc $tcl < /dev/null > $log 2>@1}
        if {![file exists $mag] || ![file exists $gds]} {
            error "Magic did not write $name, see $log"
        }
        lappend written $mag $gds
    }
    return $written
}

# ----------------------------------------------------------------------------
# Area estimate
# ----------------------------------------------------------------------------
# Bounding box of a cell's plan in um2, without running Magic. A placed
# instance sits with its lower-left corner at its point.
proc ::nq::tile::area {design name cells} {
    set plan [plan $design $name $cells]
    set leaves [leaves $design $cells]
    set boxes {}
    foreach instance [dict get $plan instances] {
        lassign $instance leafname iname x y
        lassign [dict get $leaves $leafname box] x1 y1 x2 y2
        lappend boxes [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
    }
    foreach part {paint vias labels} {
        foreach entry [dict get $plan $part] {
            lappend boxes [lrange $entry end-3 end]
        }
    }
    lassign [extent $boxes] x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1)}
}
