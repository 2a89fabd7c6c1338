#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# bandwidth.tcl: X loop bandwidth attempts at the cold corner
# ----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach part {design netlist ngspice gmid ccii} {
    source [file join $root sizer $part.tcl]
}

set corners {cold_lo {tt 0.4 -40} tt {tt 0.5 27} hot_hi {tt 0.6 85}}

# ----------------------------------------------------------------------------
# Variants of the sized design
# ----------------------------------------------------------------------------
# Each variant is a change of the sizing result and, where the change is not
# a device count, of the written netlist text.
proc variants {design} {
    set n1 [dict get $design cell ccii device M1 fingers]
    set result [dict create base [list $design {}]]
    foreach units {8 4 2} {
        set changed $design
        dict set changed cell ccii passive CC units $units
        dict set result cc_$units [list $changed {}]
    }
    foreach fingers [list [expr {$n1 / 2}] $n1] {
        set changed $design
        dict set changed cell ccii device M9 fingers $fingers
        dict set changed cell ccii device M10 fingers $fingers
        dict set changed cell ccii passive CC units 4
        dict set result keepalive_$fingers [list $changed {}]
    }
    set changed $design
    dict set changed cell ccii passive CC units 4
    dict set result gate_filter [list $changed gate_filter]
    set changed $design
    dict set changed unit mirror_rail [dict merge [dict get $design unit nfet_dt] {body rail}]
    foreach device {M3 M4 M6 M8} {
        dict set changed cell ccii device $device unit mirror_rail
    }
    dict set result mirror_rail [list $changed {}]
    return $result
}

# Netlist text with the loop broken at M1: its gate and well become port XG
proc broken {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt ccii } $line]} {
            append line " XG"
        } elseif {[regexp {^(XM1_\d+) B X VDD X (.*)$} $line -> name rest]} {
            set line "$name B XG VDD XG $rest"
        }
        lappend lines $line
    }
    join $lines \n
}

# M6 and M8 gates fed through 0.5 Mohm with 10 pF to VSS
proc gate_filter {text} {
    set text [regsub -all -line {^(XM[68]_\d+ \S+) B VSS B } $text {\1 BG VSS BG }]
    set extra "XRG BG B VSS sky130_fd_pr__res_xhigh_po_0p69 L=160\nXCG BG VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50"
    regsub {\n\.ends ccii} $text "\n$extra\n.ends ccii"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc main {argv} {
    global root here corners
    set source [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build size ccii.tcl]}]
    set workers [expr {[info exists ::env(NQ_WORKERS)] ? $::env(NQ_WORKERS) : 4}]
    set design [::nq::design::load $source]
    set runs [file join $root build runs loop_study]
    file delete -force $runs
    set decks {}
    set names {}
    dict for {name entry} [variants $design] {
        lassign $entry changed edit
        set folder [file join $runs $name]
        set text [::nq::netlist::cell $changed ccii [file tail $source]]
        if {$edit ne ""} {
            set text [$edit $text]
        }
        set plain [::nq::write_text [file join $folder ccii.spice] $text]
        set open [::nq::write_text [file join $folder ccii_broken.spice] [broken $text]]
        set standin [::nq::write_text [file join $folder vag_standin.sp] [::nq::netlist::standin $changed [file tail $source]]]
        set xload [file join $root benches xload.sp]
        foreach {corner setting} $corners {
            lassign $setting process vdd temp
            foreach {bench netlist deck} [list loop $open [file join $here loop_gain.sp] follow $plain [file join $root benches follow.sp]] {
                set run [file join $folder ${bench}_$corner]
                ::nq::ngspice::write_deck $run $deck \
                    [::nq::ngspice::header $process $temp $vdd [list $netlist $standin $xload]]
                lappend decks $run
            }
        }
        lappend names $name
    }
    ::nq::ngspice::pool $decks $workers "loop study"

    set lines {}
    foreach name $names {
        set row [list $name]
        foreach {corner setting} $corners {
            set loop [::nq::ngspice::figures [file join $runs $name loop_$corner]]
            set follow [::nq::ngspice::figures [file join $runs $name follow_$corner]]
            lappend row [format %.1f [dict get $loop fc_khz]] [format %.1f [dict get $loop pm_deg]] \
                [format %.2f [dict get $follow err_pct]]
        }
        lappend lines $row
        puts [join $row "  "]
    }
    write_record [file join $root doc loop_bandwidth_runs.rst] $lines [file tail $source]
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
proc write_record {path rows source} {
    global corners
    set out {}
    lappend out "=================================================="
    lappend out "nervequad sizer: X loop bandwidth runs"
    lappend out "=================================================="
    lappend out ""
    lappend out "This record is generated by ``tclsh studies/loop/bandwidth.tcl`` from $source and is not edited by hand."
    lappend out "Each variant changes the sized CCII as named in \"nervequad sizer: X loop bandwidth\" (section 3)."
    lappend out "The loop is broken at the gate and well of M1 with the biquad X load on X, and the follow error is that of the follow bench."
    lappend out ""
    lappend out "1 Runs"
    lappend out "======"
    lappend out ""
    lappend out "The crossover fc (kHz), the phase margin (deg) and the follow error (%) of every variant are listed below."
    lappend out ""
    lappend out ".. list-table::"
    lappend out "   :header-rows: 1"
    lappend out ""
    set heads {Variant}
    foreach {corner setting} $corners {
        lappend heads "$corner fc" "$corner PM" "$corner follow"
    }
    foreach head $heads {
        lappend out [expr {$head eq [lindex $heads 0] ? "   * - $head" : "     - $head"}]
    }
    foreach row $rows {
        lappend out "   * - [lindex $row 0]"
        foreach value [lrange $row 1 end] {
            lappend out "     - $value"
        }
    }
    ::nq::write_text $path "[join $out \n]\n"
}

main $argv
