#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# balance.tcl: running state of the biquad at fast and hot, sizing levers
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {design lock netlist tile ngspice gmid ccii passive biquad bias} {
    source [file join $root sizer $part.tcl]
}

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
# Name, VAG source (bias, or an ideal source this many mV under VDD) and the
# edits: {group fingers ?W L?} redraws a CCII group and {bias group fingers
# ?W L?} a group of the bias block, {iterations N} gives the first
# operating point N plain iterations, {equalize M1} holds
# M1's drain at A and {equalize M4} M4's drain at B through an ideal copy
# and 1 kohm (under 1 mV at these currents), each passing its current on to
# its own node. {bare} drops the junctions (AD, AS, PD, PS) of every nfet.
set variants {
    built      bias {}
    vag_80     80   {}
    vag_100    100  {}
    m5_15      bias {{M5 15} {M7 15}}
    m5_10      bias {{M5 10} {M7 10}}
    m5_8       bias {{M5 8} {M7 8}}
    m34_l2     bias {{M3 21 8 2} {M4 21 8 2}}
    m34_l2_m5  bias {{M3 30 8 2} {M4 30 8 2} {M5 15} {M7 15}}
    eq_m1      bias {{equalize M1}}
    eq_m4      bias {{equalize M4}}
    eq_both    bias {{equalize M1} {equalize M4}}
    bare_n     bias {{bare}}
    n_l2_m5    bias {{M3 21 8 2} {M4 21 8 2} {M6 63 8 2} {M8 63 8 2} {M5 15} {M7 15}}
    p_l4_n_l2  bias {{M1 72 4 4} {M2 72 4 4} {M3 21 8 2} {M4 21 8 2} {M6 63 8 2} {M8 63 8 2} {M5 15} {M7 15}}
    in_w3      bias {{bias REP 4} {bias MA 12} {M1 12} {M2 12} {M9 1} {M10 1}}
    in_l6      bias {{iterations 5000} {bias REP 12 4 6} {bias MA 36 4 6} {M1 36 4 6} {M2 36 4 6} {M9 4 4 6} {M10 4 4 6}}
    in_l6_n_l2 bias {{iterations 5000} {bias REP 12 4 6} {bias MA 36 4 6} {M1 36 4 6} {M2 36 4 6} {M9 4 4 6} {M10 4 4 6} {M3 21 8 2} {M4 21 8 2} {M6 63 8 2} {M8 63 8 2} {M5 15} {M7 15}}
}
set corners {
    ff_hot_lo  {ff 0.4 85}
    ff_hot_hi  {ff 0.6 85}
    tt         {tt 0.5 27}
    cold_lo    {tt 0.4 -40}
    hot_lo     {tt 0.4 85}
    hot_hi     {tt 0.6 85}
}

# Device lines of one group, redrawn with a count and optionally W and L
proc redraw {text group count {w ""} {l ""}} {
    set lines [split $text \n]
    set first -1
    set last -1
    set index 0
    foreach line $lines {
        if {[regexp "^X${group}_\\d+ " $line]} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    if {$first < 0} {
        error "netlist has no group $group"
    }
    set proto [lindex $lines $first]
    if {$w ne ""} {
        set half [expr {$w / 2.0}]
        set perimeter [expr {2 * $w + 1}]
        regsub {W=\S+} $proto "W=$w" proto
        regsub {L=\S+} $proto "L=$l" proto
        regsub {AD=\S+ AS=\S+ PD=\S+ PS=\S+} $proto "AD=$half AS=$half PD=$perimeter PS=$perimeter" proto
    }
    set drawn {}
    for {set k 0} {$k < $count} {incr k} {
        lappend drawn [regsub "^X${group}_\\d+" $proto "X${group}_$k"]
    }
    join [concat [lrange $lines 0 [expr {$first - 1}]] $drawn [lrange $lines [expr {$last + 1}] end]] \n
}

# Drain of one group held at another node's voltage, current passed on
proc equalize {text group} {
    switch -- $group {
        M1 {lassign {B A B1} drain held moved}
        M4 {lassign {A B A4} drain held moved}
        default {error "equalize takes M1 or M4, not $group"}
    }
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^X${group}_\\d+ $drain " $line]} {
            regsub " $drain " $line " $moved " line
            incr count
        }
        if {$line eq ".ends ccii"} {
            lappend lines "E$moved ${moved}r 0 $held 0 1" \
                "R$moved ${moved}r ${moved}e 1k" \
                "V$moved $moved ${moved}e 0" \
                "F$moved 0 $drain V$moved 1"
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "ccii netlist has no group $group on $drain"
    }
    # The first operating point needs more plain iterations than gmin steps
    join [concat [list ".option itl1=5000"] $lines] \n
}

# Plain iterations of the first operating point, ahead of gmin steps
proc iterations {text count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "iterations takes a whole number, not '$count'"
    }
    return ".option itl1=$count\n$text"
}

# Every nfet finger without its source and drain junctions
proc bare {text} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[string match "X* *nfet_01v8_lvt *" $line]} {
            regsub {AD=\S+ AS=\S+ PD=\S+ PS=\S+} $line "AD=0 AS=0 PD=0 PS=0" line
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "ccii netlist has no nfet finger"
    }
    join $lines \n
}

# Edits of one cell's netlist, in the order given
proc edit_cell {text cell edits} {
    foreach edit $edits {
        set target ccii
        if {[lindex $edit 0] eq "bias"} {
            set target bias
            set edit [lrange $edit 1 end]
        }
        if {$target ne $cell} {
            continue
        }
        if {[lindex $edit 0] eq "equalize"} {
            set text [equalize $text [lindex $edit 1]]
        } elseif {[lindex $edit 0] eq "iterations"} {
            set text [iterations $text [lindex $edit 1]]
        } elseif {$edit eq "bare"} {
            set text [bare $text]
        } else {
            set text [redraw $text {*}$edit]
        }
    }
    return $text
}

proc netlists {root folder edits} {
    file mkdir $folder
    set paths {}
    foreach cell {bias ccii biquad} {
        set text [::nq::read_text [file join $root netlist $cell.spice] "$cell netlist"]
        set text [edit_cell $text $cell $edits]
        set path [file join $folder $cell.spice]
        ::nq::write_text $path $text
        lappend paths $path
    }
    return $paths
}

# An ideal VAG stands in for the bias block at fast and hot only
proc corners_of {vag} {
    global corners
    if {$vag eq "bias"} {
        return $corners
    }
    dict filter $corners key ff_*
}

proc supply_lines {vag} {
    set lines [list "Vdd vdd 0 {vdd}"]
    if {$vag eq "bias"} {
        lappend lines "Xbias vdd 0 vag hold bias"
    } else {
        lappend lines "Vag vag 0 {vdd-[expr {$vag / 1000.0}]}"
    }
    lappend lines "Xdut vdd 0 vag vag vag ref vo1 vo2 x ap hold biquad"
    join $lines \n
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc main {argv} {
    global root variants
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh studies/running/balance.tcl"
        exit 2
    }
    ::nq::require_tools "balance study" {ngspice bash setpriv}
    set runs [file join $root build runs balance_study]
    file delete -force $runs
    set deck [::nq::read_text [file join $root studies running balance.sp] "study deck"]
    set decks {}
    foreach {name vag edits} $variants {
        set paths [netlists $root [file join $runs $name netlists] $edits]
        set text [string map [list ".control" "[supply_lines $vag]\n\n.control"] $deck]
        dict for {corner setting} [corners_of $vag] {
            lassign $setting process vdd temp
            set folder [file join $runs $name $corner]
            ::nq::ngspice::place_deck $folder $text [::nq::ngspice::header $process $temp $vdd $paths]
            lappend decks $folder
        }
    }
    ::nq::ngspice::pool $decks [::nq::workers] "balance study"

    set heads [list Variant Corner {VDD - VAG (mV)} {Imbalance (nA)} {X - VO2 (mV)} {Supply (uA)} {Solutions} {Nearest (mV)} {VO1 there (mV)}]
    set rows {}
    foreach {name vag edits} $variants {
        dict for {corner setting} [corners_of $vag] {
            set figures [::nq::ngspice::figures [file join $runs $name $corner]]
            foreach key {vag imbalance_na offset_mv idd_ua solutions nearest_mv vo1_mv} {
                if {![dict exists $figures $key]} {
                    error "$name $corner printed no $key"
                }
            }
            set nearest [dict get $figures nearest_mv]
            set vdd [lindex $setting 1]
            set row [list $name $corner \
                [format %.1f [expr {($vdd - [dict get $figures vag]) * 1000}]] \
                [format %.1f [dict get $figures imbalance_na]] \
                [format %+.1f [dict get $figures offset_mv]] \
                [format %.2f [dict get $figures idd_ua]] \
                [format %.0f [dict get $figures solutions]] \
                [expr {[dict get $figures solutions] == 0 ? "none" : [format %+.0f $nearest]}] \
                [expr {[dict get $figures solutions] == 0 ? "none" : [format %+.1f [dict get $figures vo1_mv]]}]]
            lappend rows $row
            puts "balance: [join $row {  }]"
        }
    }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set record [file join $root doc running_balance_runs.rst]
    ::nq::write_record $record "nervequad sizer: biquad balance at fast and hot" \
        "The table below was written by \`\`tclsh studies/running/balance.tcl\`\` on the schematic netlists of $commit, with the CCII and bias groups of each variant redrawn. Mode ii: V1 and V2 on the VAG net, V3 on a follower of VAG. VO2 is forced to VAG + 0 to 40 mV either way in 2 mV steps. The imbalance is the current that the free filter drives out of VO2 at VO2 = VAG, X - VO2 and the current from VDD are read there (the filter and the bias block, or the filter alone where an ideal source gives VAG), and each sign change of the current in the window is one DC solution; the nearest is given in mV from VAG, with VO1 (X) there. In the variants eq_m1, eq_m4 and eq_both an ideal copy holds the drain of M1 at A, or of M4 at B, and passes its current on, which removes the drain-voltage difference of that pair; in bare_n every nfet finger of the CCII is drawn without its source and drain junctions. In in_w3 and in_l6 the bias block's REP and MA and the CCII's M1, M2, M9 and M10 run at about three times the current density (in_w3 with a third of the fingers, M9 and M10 at one each; in_l6 at L 6 um), so that VAG moves down while the currents keep their ratios; in_l6_n_l2 adds the edits of n_l2_m5. The in_l6 variants give the first operating point 5000 plain iterations, without which gmin stepping fails at cold_lo. ff_hot_lo and ff_hot_hi are ff at 85 C with 0.4 and 0.6 V; hot_lo and hot_hi are tt at 85 C." \
        $heads $rows
    puts "balance: wrote $record"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "balance: $message"
        exit 1
    }
}
