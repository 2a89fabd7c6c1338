# ----------------------------------------------------------------------------
# tile.tcl: Magic tiling of the leaf cells
# ----------------------------------------------------------------------------
namespace eval ::nq::tile {
    # Spacings in um. The column gap clears the n-well spacing rule (1.27)
    # between DTMOS columns of different devices.
    variable pgap        2.0
    variable ngap        1.0
    variable rgap        1.5
    variable margin      2.0
    variable track_w     0.6
    variable track_pitch 1.5
    variable via_size    0.3
    variable column_max  10
    variable cap_row     5
}

# ----------------------------------------------------------------------------
# Leaf cell reading
# ----------------------------------------------------------------------------
# Layers that carry a metal's net, its contacts included.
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

# Rectangles connected to a seed box, by touching or overlapping.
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

# Returns the bounding box, the drawn gate or body size, and the metal
# extents of each labelled port, all in um.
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

    # The pitch is the fixed box where the cell sets one
    if {$fixed ne ""} {
        set box $fixed
    } else {
        set box [extent [lmap rect $rects {lrange $rect 1 end}]]
    }
    set result [dict create]
    dict set result box [lmap value $box {expr {$value * $unit}}]

    # Gate and body extents for the W and L cross-check
    foreach {kind layers} {gate {pmoslvt nmoslvt pfetlvt nfetlvt} body {xhighpoly uhrpoly xres mimcap capm}} {
        foreach rect $rects {
            lassign $rect layer x1 y1 x2 y2
            if {$layer in $layers} {
                dict lappend result $kind [list $layer [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]]
            }
        }
    }

    # Source and drain diffusion beside the gate, contacts included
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

    # Port extents: the connected metal under each label, contacts included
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

# Full-height stripe of a port, as {x1 x2}, or an error naming the cell.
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
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Splits a finger count into columns of at most column_max.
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
    expr {round($value * 200.0) / 200.0}
}

# Builds the plan of one cell: instances, paint, vias and labels.
proc ::nq::tile::plan {design name cells} {
    variable pgap
    variable ngap
    variable rgap
    variable margin
    variable track_w
    variable track_pitch
    variable via_size
    variable cap_row

    set cell [dict get $design cell $name]

    # Leaf geometry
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

    # Nets and channel tracks
    set nets [dict get $cell ports]
    dict for {device entry} [dict get $cell device] {
        foreach key {d g s} {
            if {[dict get $entry $key] ni $nets} {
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

    # Columns: pfet row on the left above the channel, nfet row on the
    # right below it, so that stripe extensions never share an x range.
    set instances {}
    set paint {}
    set vias {}
    set labels {}
    set pcolumns {}
    set ncolumns {}
    dict for {device entry} [dict get $cell device] {
        set unit [dict get $entry unit]
        set index 0
        foreach count [columns [dict get $entry fingers]] {
            set column [list $device $unit $count $index]
            if {[::nq::design::kind $design $unit] eq "pmos"} {
                lappend pcolumns $column
            } else {
                lappend ncolumns $column
            }
            incr index $count
        }
    }

    set channel_h [expr {[llength $nets] * $track_pitch}]
    set channel_y1 0.0
    set channel_y2 [expr {$channel_y1 + $channel_h}]
    set tracks [dict create]
    set position 0
    foreach net $nets {
        set y [expr {$channel_y1 + ($position + 0.5) * $track_pitch}]
        dict set tracks $net $y
        incr position
    }

    set x 0.0
    set columns_placed {}
    foreach {row list gap} [list p $pcolumns $pgap n $ncolumns $ngap] {
        foreach column $list {
            lassign $column device unit count first
            set entry [dict get $cell device $device]
            set unitcell  [dict get $design unit $unit cell]
            set dummycell [dict get $design unit $unit dummy]
            set ulf [dict get $leaves $unitcell]
            set dlf [dict get $leaves $dummycell]
            lassign [dict get $ulf box] ux1 uy1 ux2 uy2
            set uw [expr {$ux2 - $ux1}]
            set uh [expr {$uy2 - $uy1}]
            set dh [expr {[lindex [dict get $dlf box] 3] - [lindex [dict get $dlf box] 1]}]
            set height [expr {$count * $uh + 2 * $dh}]
            if {$row eq "p"} {
                set y [expr {$channel_y2 + $margin}]
            } else {
                set y [expr {$channel_y1 - $margin - $height}]
            }
            set cx [round $x]
            set cy [round $y]
            lappend instances [list $dummycell ${device}_D[expr {$first}]a $cx $cy]
            set cy [round [expr {$cy + $dh}]]
            for {set finger 0} {$finger < $count} {incr finger} {
                lappend instances [list $unitcell ${device}_[expr {$first + $finger}] [round $x] $cy]
                set cy [round [expr {$cy + $uh}]]
            }
            lappend instances [list $dummycell ${device}_D[expr {$first}]b [round $x] $cy]
            set top [expr {$cy + $dh}]

            # Stripe extensions to the channel tracks
            foreach {port net} [list S [dict get $entry s] G [dict get $entry g] D [dict get $entry d]] {
                lassign [stripe $ulf $unitcell $port] sx1 sx2
                set sx1 [round [expr {$x + $sx1 - $ux1}]]
                set sx2 [round [expr {$x + $sx2 - $ux1}]]
                set ty [dict get $tracks $net]
                if {$row eq "p"} {
                    set ey1 [round [expr {$ty - $track_w / 2.0}]]
                    set ey2 [round [expr {$channel_y2 + $margin}]]
                } else {
                    set ey1 [round [expr {$channel_y1 - $margin}]]
                    set ey2 [round [expr {$ty + $track_w / 2.0}]]
                }
                lappend paint [list metal1 $sx1 $ey1 $sx2 $ey2]
                set vx [expr {($sx1 + $sx2) / 2.0}]
                lappend vias [list via1 [round [expr {$vx - $via_size / 2}]] [round [expr {$ty - $via_size / 2}]] \
                    [round [expr {$vx + $via_size / 2}]] [round [expr {$ty + $via_size / 2}]]]
            }
            set x [expr {$x + $uw + $gap}]
        }
        if {$row eq "p"} {
            set pend $x
        }
    }
    set right [expr {$x - $ngap}]

    # Passives below the channel, left of the nfet row
    set bottom $channel_y1
    foreach instance $instances {
        lassign $instance leafname iname ix iy
        set bottom [expr {min($bottom, $iy)}]
    }

    if {[dict exists $cell passive]} {
        dict for {part entry} [dict get $cell passive] {
            set unit [dict get $entry unit]
            set leafname [dict get $design unit $unit cell]
            set lf [dict get $leaves $leafname]
            lassign [dict get $lf box] lx1 ly1 lx2 ly2
            set lw [expr {$lx2 - $lx1}]
            set lh [expr {$ly2 - $ly1}]
            set count [dict get $entry units]
            set a [dict get $entry a]
            set b [dict get $entry b]
            switch [::nq::design::kind $design $unit] {
                res {
                    # Right of the nfet row, clear of every stripe's x range
                    set y [round [expr {$channel_y1 - $margin - $lh}]]
                    set bottom [expr {min($bottom, $y)}]
                    set rx0 [expr {$right + $rgap}]
                    lassign [dict get $lf port R0 box] p0x1 p0y1 p0x2 p0y2
                    lassign [dict get $lf port R1 box] p1x1 p1y1 p1x2 p1y2
                    for {set index 0} {$index < $count} {incr index} {
                        set ux [round [expr {$rx0 + $index * ($lw + $rgap)}]]
                        lappend instances [list $leafname ${part}_$index $ux $y]
                        # Series links alternate between bottom and top pads
                        if {$index > 0} {
                            set prev [round [expr {$rx0 + ($index - 1) * ($lw + $rgap)}]]
                            if {$index % 2 == 1} {
                                lappend paint [list metal1 [round [expr {$prev + $p0x1 - $lx1}]] [round [expr {$y + $p0y1 - $ly1}]] \
                                    [round [expr {$ux + $p0x2 - $lx1}]] [round [expr {$y + $p0y2 - $ly1}]]]
                            } else {
                                lappend paint [list metal1 [round [expr {$prev + $p1x1 - $lx1}]] [round [expr {$y + $p1y1 - $ly1}]] \
                                    [round [expr {$ux + $p1x2 - $lx1}]] [round [expr {$y + $p1y2 - $ly1}]]]
                            }
                        }
                    }
                    # Chain ends up to the channel. The chain enters at the
                    # first unit's top pad and leaves the last unit at its
                    # top pad when that unit's index is odd.
                    set ends [list 0 R1 $a]
                    set last [expr {$count - 1}]
                    if {$last % 2 == 1} {
                        lappend ends $last R1 $b
                    } else {
                        lappend ends $last R0 $b
                    }
                    foreach {index port net} $ends {
                        lassign [dict get $lf port $port box] px1 py1 px2 py2
                        set ux [expr {$rx0 + $index * ($lw + $rgap)}]
                        set wx1 [round [expr {$ux + $px1 - $lx1}]]
                        set wx2 [round [expr {$ux + $px2 - $lx1}]]
                        set ty [dict get $tracks $net]
                        set vx [expr {($wx1 + $wx2) / 2.0}]
                        if {$port eq "R1"} {
                            lappend paint [list metal1 $wx1 [round [expr {$y + $py1 - $ly1}]] $wx2 [round [expr {$ty + $track_w / 2.0}]]]
                            lappend vias [list via1 [round [expr {$vx - $via_size / 2}]] [round [expr {$ty - $via_size / 2}]] \
                                [round [expr {$vx + $via_size / 2}]] [round [expr {$ty + $via_size / 2}]]]
                        } else {
                            # Bottom pad: up on metal3 over the units
                            set py [expr {$y + ($py1 + $py2) / 2.0 - $ly1}]
                            lappend vias [list via1 [round [expr {$vx - $via_size / 2}]] [round [expr {$py - $via_size / 2}]] \
                                [round [expr {$vx + $via_size / 2}]] [round [expr {$py + $via_size / 2}]]]
                            lappend vias [list via2 [round [expr {$vx - $via_size / 2}]] [round [expr {$py - $via_size / 2}]] \
                                [round [expr {$vx + $via_size / 2}]] [round [expr {$py + $via_size / 2}]]]
                            lappend paint [list metal2 [round [expr {$vx - 0.35}]] [round [expr {$py - 0.35}]] \
                                [round [expr {$vx + 0.35}]] [round [expr {$py + 0.35}]]]
                            lappend paint [list metal3 [round [expr {$vx - 0.4}]] [round [expr {$py - 0.4}]] \
                                [round [expr {$vx + 0.4}]] [round [expr {$ty + 0.4}]]]
                            lappend vias [list via2 [round [expr {$vx - $via_size / 2}]] [round [expr {$ty - $via_size / 2}]] \
                                [round [expr {$vx + $via_size / 2}]] [round [expr {$ty + $via_size / 2}]]]
                        }
                    }
                    set right [expr {$rx0 + $count * ($lw + $rgap) - $rgap}]
                }
                cap {
                    # Rows of at most cap_row units, each row starting at x = 0
                    set rows [expr {($count + $cap_row - 1) / $cap_row}]
                    for {set index 0} {$index < $count} {incr index} {
                        set row [expr {$index / $cap_row}]
                        set ux  [round [expr {($index % $cap_row) * $lw}]]
                        set uy  [round [expr {$bottom - $margin - ($row + 1) * $lh}]]
                        lappend instances [list $leafname ${part}_$index $ux $uy]
                    }
                    set y [round [expr {$bottom - $margin - $rows * $lh}]]

                    # Bottom plate (b) on metal3 and top plate (a) on metal4,
                    # both up the left edge through every row to the channel.
                    lassign [dict get $lf port BOT box] bx1 by1 bx2 by2
                    lassign [dict get $lf port TOP box] tx1 ty1 tx2 ty2
                    set wx [round [expr {$bx1 - $lx1 + 0.5}]]
                    set ty [dict get $tracks $b]
                    lappend paint [list metal3 $wx [round [expr {$y + $by1 - $ly1 + 1.0}]] [round [expr {$wx + 1.0}]] [round [expr {$ty + 0.4}]]]
                    lappend vias [list via2 [round [expr {$wx + 0.35}]] [round [expr {$ty - $via_size / 2}]] \
                        [round [expr {$wx + 0.35 + $via_size}]] [round [expr {$ty + $via_size / 2}]]]
                    set ex [round [expr {$tx1 - $lx1 + 4.0}]]
                    set ty [dict get $tracks $a]
                    lappend paint [list metal4 $ex [round [expr {$y + $ty1 - $ly1 + 1.0}]] [round [expr {$ex + 1.0}]] [round [expr {$ty + 0.5}]]]
                    lappend paint [list metal3 [round [expr {$ex - 1.2}]] [round [expr {$ty - 0.5}]] [round [expr {$ex + 1.0}]] [round [expr {$ty + 0.5}]]]
                    lappend vias [list via3 [round [expr {$ex + 0.3}]] [round [expr {$ty - 0.2}]] \
                        [round [expr {$ex + 0.7}]] [round [expr {$ty + 0.2}]]]
                    lappend vias [list via2 [round [expr {$ex - 1.0}]] [round [expr {$ty - $via_size / 2}]] \
                        [round [expr {$ex - 1.0 + $via_size}]] [round [expr {$ty + $via_size / 2}]]]
                    set right [expr {max($right, min($count, $cap_row) * $lw)}]
                }
            }
        }
    }

    # Channel tracks and port labels
    foreach net $nets {
        set ty [dict get $tracks $net]
        set y1 [round [expr {$ty - $track_w / 2.0}]]
        set y2 [round [expr {$ty + $track_w / 2.0}]]
        lappend paint [list metal2 0.0 $y1 [round $right] $y2]
        if {$net in [dict get $cell ports]} {
            lappend labels [list $net metal2 0.0 $y1 1.0 $y2]
        }
    }

    dict create instances $instances paint $paint vias $vias labels $labels tracks $tracks
}

# ----------------------------------------------------------------------------
# Magic script
# ----------------------------------------------------------------------------
# Path of target relative to folder, both absolute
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
