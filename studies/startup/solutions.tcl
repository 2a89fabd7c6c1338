#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# solutions.tcl: DC solutions of the biquad in mode ii
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {design lock netlist tile ngspice gmid ccii passive biquad bias} {
    source [file join $root sizer $part.tcl]
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# The netlists of the working tree, and those of an earlier commit written
# out of git, each with the instance lines its pins need
proc netlists {root folder commit} {
    file mkdir $folder
    set paths {}
    foreach cell {bias ccii biquad} {
        set path [file join $folder $cell.spice]
        if {$commit eq ""} {
            file copy -force [file join $root netlist $cell.spice] $path
        } else {
            ::nq::write_text $path [exec git -C $root show $commit:netlist/$cell.spice]
        }
        lappend paths $path
    }
    return $paths
}

proc instances {paths} {
    set text [::nq::read_text [lindex $paths 0] "bias netlist"]
    if {![regexp -line {^\.subckt bias (.*)$} $text -> pins]} {
        error "[lindex $paths 0] holds no bias subcircuit"
    }
    switch [llength $pins] {
        3 {list "Xbias vdd 0 vag bias" "Xdut vdd 0 vag vag vag ref vo1 vo2 x ap biquad"}
        4 {list "Xbias vdd 0 vag hold bias" "Xdut vdd 0 vag vag vag ref vo1 vo2 x ap hold biquad"}
        default {error "bias has [llength $pins] pins, the study knows 3 and 4"}
    }
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc main {argv} {
    global root
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh studies/startup/solutions.tcl ?COMMIT?"
        exit 2
    }
    ::nq::require_tools "solutions study" {ngspice bash setpriv git}
    set before [lindex $argv 0]
    set corners [::nq::lock::device_corners [file join $root signoff nervequad.limits.toml]]
    set runs [file join $root build runs solutions_study]
    file delete -force $runs
    set deck [::nq::read_text [file join $root studies startup solutions.sp] "study deck"]
    set sets [list now ""]
    if {$before ne ""} {
        lappend sets before $before
    }

    set decks {}
    foreach {name commit} $sets {
        set paths [netlists $root [file join $runs $name netlists] $commit]
        set text [string map [list ".control" "[join [instances $paths] \n]\n\n.control"] $deck]
        dict for {corner setting} $corners {
            lassign $setting process vdd temp
            set folder [file join $runs $name $corner]
            ::nq::ngspice::place_deck $folder $text [::nq::ngspice::header $process $temp $vdd $paths]
            lappend decks $folder
        }
    }
    ::nq::ngspice::pool $decks [::nq::workers] "solutions study"

    set heads [list Corner Process {VDD (V)} {Temp (C)}]
    if {$before ne ""} {
        lappend heads "Solutions at $before"
    }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    lappend heads "Solutions of the working tree on $commit"
    set rows {}
    dict for {corner setting} $corners {
        set row [list $corner {*}$setting]
        foreach name [expr {$before ne "" ? {before now} : {now}}] {
            set figures [::nq::ngspice::figures [file join $runs $name $corner]]
            if {![dict exists $figures solutions]} {
                error "$name $corner printed no solution count"
            }
            lappend row [format %.0f [dict get $figures solutions]]
        }
        lappend rows $row
        puts "solutions: [join $row {  }]"
    }

    set record [file join $root doc startup_solutions_runs.rst]
    ::nq::write_record $record "nervequad sizer: DC solutions of the biquad, mode ii" \
        "The table below was written by \`\`tclsh studies/startup/solutions.tcl $before\`\` on the schematic netlists. VO2 is forced from 0 to VDD in 2 mV steps with V1 and V2 tied to VAG and V3 on a follower of VAG, and each sign change of the forcing current is one DC solution of the free filter. The corners are those of the lock with typical passives." \
        $heads $rows
    puts "solutions: wrote $record"
}

if {[catch {main $argv} message]} {
    puts stderr "solutions: $message"
    exit 1
}
