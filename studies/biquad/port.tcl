#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# port.tcl: CCII admittance at VO2 with the biquad's X branch
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {design lock netlist tile ngspice gmid ccii passive biquad} {
    source [file join $root sizer $part.tcl]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The sized CCII at three corners with R1 and C1 of the biquad result, set
# against the Z output conductance gz that the tables predict
proc main {argv} {
    global root
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh studies/biquad/port.tcl"
        exit 2
    }
    ::nq::require_tools "port study" {ngspice bash setpriv}
    set ccii   [::nq::design::load [file join $root build size ccii.tcl]]
    set biquad [::nq::design::load [file join $root build size biquad.tcl]]
    set tables [file join $root tables]
    set corners [::nq::lock::corners [file join $root signoff nervequad.limits.toml]]
    set unit [::nq::passive::unit $tables tt 27]
    set r1 [expr {[dict get $biquad cell biquad passive R1A units] * [dict get $unit r]}]
    set c1 [expr {[dict get $biquad cell biquad passive C1 units] * [dict get $unit c]}]

    set runs [file join $root build runs port_study]
    file delete -force $runs
    set netlist [::nq::write_text [file join $runs ccii.spice] [::nq::netlist::cell $ccii ccii ccii.tcl]]
    set bias [file join $root netlist bias.spice]
    set names {tt cold_lo hot_hi}
    set decks {}
    foreach name $names {
        set setting [dict get $corners $name]
        set folder [file join $runs $name]
        ::nq::ngspice::write_deck $folder [file join $root studies biquad vo2_admittance.sp] \
            [::nq::ngspice::header [dict get $setting process] [dict get $setting temp] [dict get $setting vdd] \
                [list $bias $netlist] [dict create r1 $r1 c1 $c1]]
        lappend decks $folder
    }
    ::nq::ngspice::pool $decks [::nq::workers] "port study"

    set rows {}
    foreach name $names {
        set setting [dict get $corners $name]
        set figures [::nq::ngspice::figures [file join $runs $name]]
        set predicted [::nq::ccii::predict $ccii $tables [dict get $setting process] [dict get $setting temp]]
        lappend rows [list $name [format %.1f [dict get $figures branch_ns]] [format %.1f [dict get $predicted gz_ns]] \
            [format %.1f [dict get $figures rest_ns]] [format %.2f [dict get $figures rest_pf]]]
        puts [format "port: %-8s branch %8.1f nS  gz %7.1f nS  rest %8.1f nS %7.2f pF" {*}[lindex $rows end]]
    }

    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set lines [list "=====================================" \
        "nervequad sizer: CCII admittance at VO2" "=====================================" "" \
        "The table below was written by \`\`tclsh studies/biquad/port.tcl\`\` on the sizing results of commit $commit, with R1 = [format %.1f [expr {$r1 / 1e3}]] kohm and C1 = [format %.2f [expr {$c1 * 1e12}]] pF on X. Y and Z share one node driven at 10 kHz. The rest is the admittance of that node less the current of the X branch, so an ideal CCII+ leaves zero. gz is the Z output conductance that the tables predict for the same corner." ""]
    lappend lines {*}[::nq::rst_table {Corner {X branch (nS)} {Predicted gz (nS)} {Rest, real (nS)} {Rest, as capacitance (pF)}} $rows]
    ::nq::write_text [file join $root doc biquad_port_runs.rst] "[join $lines \n]\n"
    puts "port: wrote [file join $root doc biquad_port_runs.rst]"
}

if {[catch {main $argv} message]} {
    puts stderr "port: $message"
    exit 1
}
