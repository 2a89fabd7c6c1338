#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# law.tcl: bias reference runs over process, temperature and supply
# ----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach part {design ngspice tile} {
    source [file join $root sizer $part.tcl]
}

set processes {tt ss ff sf fs}
set temps     {-40 27 85}
set supplies  {0.4 0.6}

# Points of the lock at 0.5 V, where the bias_change row is read
set lock_points {tt ss ff}

# Follow bench corners: four of the lock and the two crossings that miss
set follow_corners {
    tt         {tt 0.5 27}
    cold_lo    {tt 0.4 -40}
    hot_lo     {tt 0.4 85}
    hot_hi     {tt 0.6 85}
    ss_cold_lo {ss 0.4 -40}
    ff_hot_lo  {ff 0.4 85}
}

# Stand-in current scaled by these factors, to find the law window of the CCII
set scale_runs {
    cold_lo    {0.8 0.9 1.2 1.5 1.7}
    hot_lo     {0.5 0.7 1.5}
    ss_cold_lo {0.5 1.5 2.0 3.0}
    ff_hot_lo  {1.5 2.0 3.0}
}

# xhigh_po body coefficients of the kit's model card, about 25 C
set tc1 -2.47e-3
set tc2 2.7e-6

proc law_na {temp} {
    expr {35.7 * exp(0.01109 * ($temp - 27))}
}

proc rscale {temp} {
    global tc1 tc2
    set delta [expr {$temp - 25.0}]
    expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}
}

proc tag {process temp vdd} {
    return ${process}_[string map {- m} $temp]_$vdd
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc main {argv} {
    global root here processes temps supplies lock_points follow_corners scale_runs
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh studies/bias/law.tcl ?RECORD?"
        exit 2
    }
    set record [expr {[llength $argv] ? [lindex $argv 0] : "doc/bias_reference_runs.rst"}]
    ::nq::require_tools "bias law study" {ngspice bash setpriv git}
    set workers [::nq::workers]
    set runs [file join $root build runs bias_law]
    file delete -force $runs
    set reference [file join $here reference.sp]
    set text [::nq::read_text $reference "bias reference"]

    # Variants of the reference: kit tc applied by a longer body, and no start-up
    if {[string first "L=40.16" $text] < 0 || [string first "XMU VAGR SX VSS SX" $text] < 0} {
        error "bias reference $reference: resistor or start-up line not found"
    }
    set with_tc [::nq::write_text [file join $runs reference_tc.sp] [string map {L=40.16 L={40.16*rscale}} $text]]
    set no_start [::nq::write_text [file join $runs reference_nostart.sp] \
        [string map {"XMU VAGR SX VSS SX" "XMU VAGR VSS VSS VSS"} $text]]
    set standin [::nq::write_text [file join $runs vag_standin.sp] [standin_text $reference]]

    set law_deck  [file join $here law.sp]
    set ramp_deck [file join $here ramp.sp]
    set decks {}
    foreach process $processes {
        foreach temp $temps {
            foreach vdd $supplies {
                set name [tag $process $temp $vdd]
                set header [::nq::ngspice::header $process $temp $vdd {}]
                set tc_header [::nq::ngspice::header $process $temp $vdd {} [dict create rscale [format %.5f [rscale $temp]]]]
                ::nq::ngspice::write_deck [file join $runs law $name] $law_deck $header
                ::nq::ngspice::write_deck [file join $runs law_tc $name] $law_deck $tc_header [dict create reference.sp $with_tc]
                ::nq::ngspice::write_deck [file join $runs ramp $name] $ramp_deck $header
                ::nq::ngspice::write_deck [file join $runs ramp_nostart $name] $ramp_deck $header [dict create reference.sp $no_start]
                lappend decks [file join $runs law $name] [file join $runs law_tc $name] \
                    [file join $runs ramp $name] [file join $runs ramp_nostart $name]
            }
        }

        # The ramp is stretched to 10 ms at the cold corner, where the start-up
        # capacitor must hold SX the longest against leakage.
        set slow [string map {"100u {vdd}" "10m {vdd}" "tran 0.2u 3m 0 2u" "tran 1u 13m 0 10u" \
            "in 100 us and holds for 2.9 ms" "in 10 ms and holds for 3 ms"} [::nq::read_text $ramp_deck "ramp deck"]]
        if {[string first "10m {vdd}" $slow] < 0 || [string first "tran 1u 13m" $slow] < 0} {
            error "ramp deck $ramp_deck: ramp or tran line not found"
        }
        set name [tag $process -40 0.4]
        ::nq::ngspice::place_deck [file join $runs ramp_slow $name] $slow \
            [::nq::ngspice::header $process -40 0.4 {}] $here
        lappend decks [file join $runs ramp_slow $name]
    }

    foreach process $lock_points {
        set folder [file join $runs law [tag $process 27 0.5]]
        ::nq::ngspice::write_deck $folder $law_deck [::nq::ngspice::header $process 27 0.5 {}]
        lappend decks $folder
    }

    set netlist [file join $root netlist ccii.spice]
    set follow [file join $root benches follow.sp]
    set stock [file join $root benches vag_standin.sp]
    foreach {corner setting} $follow_corners {
        lassign $setting process vdd temp
        set header [::nq::ngspice::header $process $temp $vdd [list $netlist]]
        ::nq::ngspice::write_deck [file join $runs follow_reference $corner] $follow $header [dict create vag_standin.sp $standin]
        ::nq::ngspice::write_deck [file join $runs follow_standin $corner] $follow $header [dict create vag_standin.sp $stock]
        lappend decks [file join $runs follow_reference $corner] [file join $runs follow_standin $corner]
    }
    set stock_text [::nq::read_text $stock "VAG stand-in"]
    if {[string first "I = 3.57e-08" $stock_text] < 0} {
        error "VAG stand-in $stock: sink line not found"
    }
    dict for {corner factors} $scale_runs {
        lassign [dict get $follow_corners $corner] process vdd temp
        set header [::nq::ngspice::header $process $temp $vdd [list $netlist]]
        foreach factor $factors {
            set scaled [::nq::write_text [file join $runs scaled vag_standin_$factor.sp] \
                [string map [list "I = 3.57e-08" "I = $factor*3.57e-08"] $stock_text]]
            set folder [file join $runs follow_scaled ${corner}_$factor]
            ::nq::ngspice::write_deck $folder $follow $header [dict create vag_standin.sp $scaled]
            lappend decks $folder
        }
    }

    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- studies/bias netlist benches] ne ""} {
        append commit " with uncommitted changes"
    }
    ::nq::ngspice::pool $decks $workers "bias law"
    set results [collect $runs]
    write_record [file join $root $record] $results $commit $workers [llength $decks]
    puts "bias law: wrote $record"
}

# The benches include vag_standin.sp, so the reference is wrapped in a subckt
# of that name and ports.
proc standin_text {reference} {
    set lines [list \
        "* [string repeat - 76]" \
        "* vag_standin.sp: bias reference in place of the ideal sink" \
        "* [string repeat - 76]" \
        "" \
        ".subckt vag_standin VDD VAG" \
        "Xref VDD 0 VAG ibn bias_reference" \
        ".ends vag_standin" \
        ".include $reference"]
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
proc collect {runs} {
    global processes temps supplies lock_points follow_corners scale_runs
    set results [dict create]
    foreach process $lock_points {
        dict set results law $process 27 0.5 [::nq::ngspice::figures [file join $runs law [tag $process 27 0.5]]]
    }
    foreach process $processes {
        foreach temp $temps {
            foreach vdd $supplies {
                set name [tag $process $temp $vdd]
                foreach kind {law law_tc ramp ramp_nostart} {
                    dict set results $kind $process $temp $vdd [::nq::ngspice::figures [file join $runs $kind $name]]
                }
            }
        }
        dict set results ramp_slow $process [::nq::ngspice::figures [file join $runs ramp_slow [tag $process -40 0.4]]]
    }
    foreach {corner setting} $follow_corners {
        foreach kind {follow_reference follow_standin} {
            dict set results $kind $corner [::nq::ngspice::figures [file join $runs $kind $corner]]
        }
    }
    dict for {corner factors} $scale_runs {
        foreach factor $factors {
            dict set results follow_scaled $corner $factor [::nq::ngspice::figures [file join $runs follow_scaled ${corner}_$factor]]
        }
    }
    return $results
}

# Signed change of the larger size
proc change {figures which} {
    set high [dict get $figures ${which}_change_hi_pct]
    set low  [dict get $figures ${which}_change_lo_pct]
    expr {abs($high) >= abs($low) ? $high : $low}
}

proc f1 {value} { format %.1f $value }
proc f2 {value} { format %.2f $value }

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
proc write_record {path results commit workers count} {
    ::nq::write_text $path [record_text $results $commit $workers $count]
}

proc title {level text} {
    set rule [string repeat [expr {$level == 0 ? "=" : ($level == 1 ? "=" : "-")}] [string length $text]]
    if {$level == 0} {
        return [list $rule $text $rule ""]
    }
    return [list $text $rule ""]
}

proc paragraph {args} {
    return [list [join $args " "] ""]
}

proc table {heads rows} {
    concat [::nq::rst_table $heads $rows] [list ""]
}

# Leaf area of the reference from the leaf boxes, MR left out
proc leaf_area {} {
    global root
    set counts {dtmos_unit 48 dtmos_l1_unit 48 nfet_dnw_unit 56 res_unit 28 mim_unit 1}
    set area 0.0
    dict for {cell count} $counts {
        lassign [dict get [::nq::tile::leaf [file join $root cells $cell.mag]] box] x1 y1 x2 y2
        set area [expr {$area + $count * ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $area
}

proc record_text {results commit workers count} {
    global processes temps supplies lock_points follow_corners scale_runs
    set law  [dict get $results law]
    set tc   [dict get $results law_tc]
    set cold [dict get $law tt -40 0.4]
    set warm [dict get $law tt 27 0.4]
    set hot  [dict get $law tt 85 0.4]

    # Figures quoted in the text
    set sim_rise [expr {[dict get $hot irep_na] / [dict get $cold irep_na]}]
    set tc_rise  [expr {[dict get $tc tt 85 0.4 irep_na] / [dict get $tc tt -40 0.4 irep_na]}]
    set cold_sim [expr {[dict get $cold irep_na] / [law_na -40]}]
    set cold_tc  [expr {[dict get $tc tt -40 0.4 irep_na] / [law_na -40]}]
    set ratios {}
    foreach figures [list $cold $warm $hot] {
        lappend ratios [f2 [expr {[dict get $figures irep_na] / [dict get $figures iptat_na]}]]
    }
    set i2_rise [expr {[dict get $hot iptat_na] / [dict get $cold iptat_na]}]
    set r_ratio [expr {[rscale -40] / [rscale 85]}]
    set window {}
    dict for {factor figures} [dict merge [dict create 1.0 [dict get $results follow_standin cold_lo]] \
            [dict get $results follow_scaled cold_lo]] {
        if {[dict get $figures err_pct] <= 10} {
            lappend window $factor
        }
    }
    set window [lsort -real $window]
    set hot_errors {}
    dict for {factor figures} [dict merge [dict create 1.0 [dict get $results follow_standin hot_lo]] \
            [dict get $results follow_scaled hot_lo]] {
        lappend hot_errors [dict get $figures err_pct]
    }
    set hot_low [tcl::mathfunc::min {*}$hot_errors]
    set hot_high [tcl::mathfunc::max {*}$hot_errors]
    set ss_pct [expr {100 * ([dict get $law ss 27 0.4 irep_na] / [dict get $warm irep_na] - 1)}]
    set ff_pct [expr {100 * ([dict get $law ff 27 0.4 irep_na] / [dict get $warm irep_na] - 1)}]
    set ff_hot [expr {100 * ([dict get $law ff 85 0.4 irep_na] / [law_na 85] - 1)}]
    set ss_best 1e9
    dict for {factor figures} [dict get $results follow_scaled ss_cold_lo] {
        set ss_best [expr {min($ss_best, [dict get $figures err_pct])}]
    }
    set headroom [expr {[dict get $cold nr_mv] - [dict get $cold ibn_mv]}]
    set y_move [expr {[dict get $law tt -40 0.6 y_mv] - [dict get $cold y_mv]}]
    set lock_worst 0.0
    foreach process $lock_points {
        set lock_worst [expr {max($lock_worst, abs([change [dict get $law $process 27 0.5] tot]))}]
    }
    set needers {}
    set needed_sx {}
    set worst_final 0.0
    set worst_settle 0.0
    set worst_share 0.0
    set worst_zero 0.0
    foreach process $processes {
        foreach temp $temps {
            foreach vdd $supplies {
                set steady [dict get $law $process $temp $vdd irep_na]
                set ramp [dict get $results ramp $process $temp $vdd]
                set bare [dict get $results ramp_nostart $process $temp $vdd]
                if {[dict get $bare ramp_irep_na] < 0.01 * $steady} {
                    lappend needers "$process at $temp C and $vdd V"
                    lappend needed_sx [format %.0f [dict get $ramp ramp_sx_peak_mv]]
                    if {$temp == -40 && $vdd == 0.4} {
                        lappend needed_sx [format %.0f [dict get $results ramp_slow $process ramp_sx_peak_mv]]
                    }
                }
                set worst_final [expr {max($worst_final, abs(100 * ([dict get $ramp ramp_irep_na] / $steady - 1)))}]
                set worst_settle [expr {max($worst_settle, [dict get $ramp ramp_settle_us])}]
                set worst_share [expr {max($worst_share, [dict get $law $process $temp $vdd start_pct])}]
                foreach run [list $ramp $bare] {
                    set worst_zero [expr {max($worst_zero, abs(100 * ([dict get $run izero_na] / $steady - 1)))}]
                }
            }
        }
    }
    set tt_total [dict get $law tt 27 0.5 itot_na]
    set hot_total [dict get $law tt 85 0.6 itot_na]
    set follow_hot [dict get $results follow_reference hot_hi]
    set block_hot [expr {[dict get $follow_hot iq_ua] + $hot_total / 1000.0}]

    set out [title 0 "nervequad sizer: bias reference runs"]
    lappend out {*}[paragraph "This record is generated by ``tclsh studies/bias/law.tcl`` on commit $commit from" \
        "studies/bias/reference.sp, netlist/ccii.spice and benches/follow.sp and is not edited by hand." \
        "It runs outside CI and takes $count ngspice runs, on $workers workers with one thread each."]

    # 1 Design
    lappend out {*}[title 1 "1 Design"]
    lappend out {*}[paragraph "The reference replaces the ideal sink of the VAG stand-in. Its replica of 12 dtmos fingers is" \
        "also the diode of a weak-inversion PTAT loop, so VAGR is set by the device that sets VAG in the stand-in." \
        "The loop compares the VSG of the replica with that of MA, 36 dtmos fingers at a lower density whose sources" \
        "sit on 28 res_unit in series from VDD. The difference, I2 R, is n UT times the log of the density ratio." \
        "I2 flows through the cascode MB into the nfet diode MD, whose gate node IBN drives the replica's sink." \
        "The sink holds body-at-gate fingers (MS) and plain nfets with body at VSS (MR) side by side under a common" \
        "body-at-gate cascode (MC). MS copies a fixed ratio of MD's current. MR copies a ratio that rises several" \
        "times from -40 to 85 C, because the forward body bias of MD lowers its threshold far more at -40 C than" \
        "at 85 C. The replica current is the sum, and that sum also sets the density ratio of the loop, so I2" \
        "rises faster than a PTAT current."]
    lappend out {*}[paragraph "The ports of bias_reference are listed below."]
    lappend out {*}[table {Port Use} {
        {"VDD, VSS" "supply, 0.4 to 0.6 V; VSS is the substrate"}
        {VAGR "replica node, the unbuffered VAG; gate and well of the replica, MA and MB"}
        {IBN "gate of the nfet diode MD; one nfet_dt finger on IBN carries half of I2"}
    }]
    lappend out {*}[paragraph "VAGR also serves as the pfet bias of a buffer: a dtmos finger with gate and well on VAGR and" \
        "source at VDD carries a twelfth of the replica current. Both VAGR and IBN are nodes of the loop, so a buffer" \
        "may load them with gates only. Any DC current drawn from either node moves the law."]
    lappend out {*}[paragraph "The devices are listed below. Each finger is a repeat of the leaf unit named, and fingers of" \
        "one group share the nets given."]
    lappend out {*}[table {Group Unit Fingers Drain Gate Source Body} {
        {"XREP, replica" dtmos 12 VAGR VAGR VDD VAGR}
        {"XR, PTAT resistor" res_unit "28 in series" "VDD to NR" - - "VSS"}
        {"XMA, PTAT pair" dtmos 36 P2 VAGR NR VAGR}
        {"XMB, cascode of MA" dtmos_l1 48 IBN VAGR P2 VAGR}
        {"XMD, nfet diode" nfet_dt 2 IBN IBN VSS IBN}
        {"XMS, sink" nfet_dt 4 Y IBN VSS IBN}
        {"XMR, sink" "nfet, body at VSS" 10 Y IBN VSS VSS}
        {"XMC, sink cascode" nfet_dt 48 VAGR IBN Y IBN}
        {"XMU, start-up pull-down" nfet_dt 1 VAGR SX VSS SX}
        {"XMK, start-up release" nfet_dt 1 SX IBN VSS IBN}
        {"XCU, start-up capacitor" mim_unit 1 "top plate SX" - "bottom plate VDD" -}
    }]
    lappend out {*}[paragraph "XMR needs an nfet finger of the nfet_dt size (W 8 um, L 0.5 um) with its body at VSS and no" \
        "deep n-well. No leaf cell holds one yet. The leaf boxes of the other devices add up to [format %.0f [leaf_area]] um2," \
        "without dummies and well spacing. The block draws [f1 $tt_total] nA at tt (0.5 V, 27 C) and [f1 $hot_total] nA at" \
        "hot_hi, against about 100 and 300 nA for the reference and replica. With the CCII of the follow bench the" \
        "simulated supply current at hot_hi is [format %.3f $block_hot] uA, below the 4.2 uA that leaves room for the" \
        "resistor's temperature coefficient under the 5 uA ceiling."]

    # 2 Law
    lappend out {*}[title 1 "2 Law"]
    lappend out {*}[paragraph "The replica current at each process corner, temperature and supply is listed below against" \
        "the law of the stand-in, 35.7 nA exp(0.01109 (T - 27 C)). ngspice holds the xhigh_po body at its nominal value" \
        "over temperature, so each point was run a second time with the kit's coefficients applied (tc1 = -2.47e-3/K," \
        "tc2 = 2.7e-6/K about 25 C) by scaling the length of every res_unit body. Currents are in nA, VAGR in mV, and" \
        "each ratio is the current over the law."]
    set rows {}
    foreach process $processes {
        foreach temp $temps {
            set row [list $process $temp [f1 [law_na $temp]]]
            foreach vdd $supplies {
                foreach source [list $law $tc] {
                    set current [dict get $source $process $temp $vdd irep_na]
                    lappend row [f1 $current] [f2 [expr {$current / [law_na $temp]}]]
                }
            }
            foreach vdd $supplies {
                lappend row [f1 [dict get $law $process $temp $vdd vagr_mv]]
            }
            lappend rows $row
        }
    }
    lappend out {*}[table {Process Temp Law "0.4 V" Ratio "0.4 V, tc" Ratio "0.6 V" Ratio "0.6 V, tc" Ratio \
        "VAGR 0.4 V" "VAGR 0.6 V"} $rows]
    lappend out {*}[paragraph "At tt and 0.4 V the replica current rises [f2 $sim_rise] times from -40 to 85 C as simulated" \
        "and [f2 $tc_rise] times with the kit's coefficients, against 4.0 times for the law. The points of the lock at" \
        "0.5 V and 27 C are listed below, with the change of the supply current over 0.4 to 0.6 V against its value at" \
        "0.5 V (section 3)."]
    set rows {}
    foreach process $lock_points {
        set figures [dict get $law $process 27 0.5]
        lappend rows [list $process [f1 [dict get $figures irep_na]] [f2 [expr {[dict get $figures irep_na] / [law_na 27]}]] \
            [f1 [dict get $figures vagr_mv]] [f1 [dict get $figures itot_na]] [f1 [change $figures tot]]]
    }
    lappend out {*}[table {Process "Replica (nA)" Ratio "VAGR (mV)" "Total (nA)" "Change (%)"} $rows]

    # 3 Supply
    lappend out {*}[title 1 "3 Supply"]
    lappend out {*}[paragraph "The supply current of the block (total) and the replica current were swept from 0.4 to" \
        "0.6 V at each point. A change is the largest deviation over the sweep from the value at the run's own supply," \
        "with its sign, in %. The bias_change row allows 10 %. Currents are in nA."]
    set rows {}
    foreach process $processes {
        foreach temp $temps {
            set low  [dict get $law $process $temp 0.4]
            set high [dict get $law $process $temp 0.6]
            lappend rows [list $process $temp [f1 [dict get $low itot_na]] [f1 [change $low tot]] \
                [f1 [dict get $high itot_na]] [f1 [change $high tot]] [f1 [change $low rep]] [f1 [change $high rep]]]
        }
    }
    lappend out {*}[table {Process Temp "Total, 0.4 V" "Change from 0.4 V" "Total, 0.6 V" "Change from 0.6 V" \
        "Replica change from 0.4 V" "Replica change from 0.6 V"} $rows]

    # 4 Start-up
    lappend out {*}[title 1 "4 Start-up"]
    lappend out {*}[paragraph "XMU pulls VAGR down while a supply ramp lifts SX through XCU. Once the loop runs, XMK holds SX" \
        "at VSS and XMU is off. Each point below was started from 0 V with a ramp to its supply in 100 us and run to" \
        "3 ms. The final replica current is compared with the operating point of section 2. The settling time is the" \
        "last time, from the start of the ramp, at which the replica current lies more than 5 % from its final value." \
        "The start-up share is the current of the off XMU in % of the replica current at the operating point. The" \
        "last column is the same ramp with the gate of XMU tied to VSS."]
    set rows {}
    foreach process $processes {
        foreach temp $temps {
            foreach vdd $supplies {
                set steady [dict get $law $process $temp $vdd irep_na]
                set ramp [dict get $results ramp $process $temp $vdd]
                lappend rows [list $process $temp $vdd [f1 [dict get $ramp ramp_irep_na]] \
                    [f2 [expr {100 * ([dict get $ramp ramp_irep_na] / $steady - 1)}]] [format %.0f [dict get $ramp ramp_settle_us]] \
                    [format %.0f [dict get $ramp ramp_sx_peak_mv]] [format %.2g [dict get $law $process $temp $vdd start_pct]] \
                    [format %.3g [dict get $results ramp_nostart $process $temp $vdd ramp_irep_na]]]
            }
        }
    }
    lappend out {*}[table {Process Temp VDD "Final (nA)" "Against steady (%)" "Settling (us)" "SX peak (mV)" \
        "Start-up share (%)" "Without start-up (nA)"} $rows]
    lappend out {*}[paragraph "The ramp was stretched to 10 ms at -40 C and 0.4 V, where SX must hold longest against" \
        "the leakage of XMK. The settling time is again counted from the start of the ramp."]
    set rows {}
    foreach process $processes {
        set ramp [dict get $results ramp_slow $process]
        set steady [dict get $law $process -40 0.4 irep_na]
        lappend rows [list $process [f1 [dict get $ramp ramp_irep_na]] [f2 [expr {100 * ([dict get $ramp ramp_irep_na] / $steady - 1)}]] \
            [format %.0f [dict get $ramp ramp_settle_us]] [format %.0f [dict get $ramp ramp_sx_peak_mv]]]
    }
    lappend out {*}[table {Process "Final (nA)" "Against steady (%)" "Settling (us)" "SX peak (mV)"} $rows]

    # 5 Follow bench
    lappend out {*}[title 1 "5 Follow bench"]
    lappend out {*}[paragraph "The follow bench ran with the reference in place of the stand-in, through a bench-local" \
        "vag_standin.sp that wraps bias_reference, and with the stand-in itself. The stand-in's figures at the two" \
        "crossings are those of \"nervequad sizer: CCII corner runs, crossings_runs\" (section 1). Iq is the supply" \
        "current of the CCII, and the total adds that of the reference at the same point."]
    set rows {}
    foreach {corner setting} $follow_corners {
        lassign $setting process vdd temp
        set with [dict get $results follow_reference $corner]
        set stock [dict get $results follow_standin $corner]
        set block [dict get $law $process $temp $vdd itot_na]
        lappend rows [list $corner $process $vdd $temp [f2 [dict get $with err_pct]] [f2 [dict get $stock err_pct]] \
            [f1 [dict get $with vag_mv]] [f1 [dict get $stock vag_mv]] [format %.3f [dict get $with iq_ua]] \
            [format %.3f [dict get $stock iq_ua]] [format %.3f [expr {[dict get $with iq_ua] + $block / 1000.0}]]]
    }
    lappend out {*}[table {Corner Process VDD Temp "err_pct, reference" "err_pct, stand-in" "VAG, reference (mV)" \
        "VAG, stand-in (mV)" "Iq, reference (uA)" "Iq, stand-in (uA)" "Total, reference (uA)"} $rows]
    lappend out {*}[paragraph "The stand-in current was scaled at three corners to find how far the law may move." \
        "The errors are in %, VAG in mV and Iq in uA."]
    set rows {}
    dict for {corner factors} $scale_runs {
        set points [dict merge [dict create 1.0 [dict get $results follow_standin $corner]] [dict get $results follow_scaled $corner]]
        foreach factor [lsort -real [dict keys $points]] {
            set figures [dict get $points $factor]
            lappend rows [list $corner $factor [f2 [dict get $figures err_pct]] [f1 [dict get $figures vag_mv]] [format %.3f [dict get $figures iq_ua]]]
        }
    }
    lappend out {*}[table {Corner Scale err_pct "VAG" "Iq"} $rows]

    # 6 Analysis
    lappend out {*}[title 1 "6 Analysis"]
    lappend out {*}[title 2 "6.1 Law"]
    lappend out {*}[paragraph "The replica current is m(T) I2, with m the sink's ratio of MD's current. The loop holds" \
        "VSG(replica) - VSG(MA) = I2 R, and the density ratio of the two devices is proportional to m, so I2 is" \
        "n UT ln(k m) / R with k fixed by the finger counts. At tt and 0.4 V, m is [join $ratios {, }] at -40, 27 and" \
        "85 C, and I2 rises [f2 $i2_rise] times, against 1.54 times for a plain PTAT current. Above 27 C the rise is" \
        "held back by the forward junctions of the 55 body-at-gate fingers on IBN and of the cascode sources on Y," \
        "which take a growing share of I2. The simulated rise is therefore [f2 $sim_rise] times rather than 4. The" \
        "kit's resistor coefficients add R(-40 C) / R(85 C) = [f2 $r_ratio] in silicon, which gives [f2 $tc_rise] times."]
    lappend out {*}[paragraph "The CCII is far more sensitive to the law at -40 C than at 85 C. The scaled stand-in holds" \
        "the follow row at cold_lo from [lindex $window 0] to [lindex $window end] times the law and fails at 0.8 times" \
        "(section 5), while at hot_lo the error stays between [f1 $hot_low] and [f1 $hot_high] % from 0.5 to 1.5 times the law." \
        "The reference is therefore centred on the cold" \
        "window: at cold_lo its current is [f2 $cold_sim] times the law as simulated and [f2 $cold_tc] times with the" \
        "kit's coefficients. The price is [f2 [expr {[dict get $warm irep_na] / [law_na 27]}]] times the law at 27 C."]
    lappend out {*}[paragraph "Other circuits were judged on the same points. A plain PTAT loop rises 1.54 times, or about" \
        "2.1 times with the kit's coefficients, so centred on the cold window it gives about half of the law at 85 C." \
        "A DTMOS VSG over a resistor falls with temperature and rises at ss, against both the law and the crossing. A" \
        "subthreshold current at a fixed fraction of VDD changes by decades over 0.4 to 0.6 V. Short L0.5 fingers in the" \
        "sink or in MA alone, without the cascodes, change the current by more than the bias_change row allows," \
        "and stacks of body-at-gate fingers lose much of their current to forward junctions at 85 C, which is why" \
        "each cascode is one wide group above single fingers."]
    lappend out {*}[title 2 "6.2 Process"]
    lappend out {*}[paragraph "The current follows the process by about 15 % either way. At 27 C" \
        "and 0.4 V it is [f1 $ss_pct] % at ss and [f1 $ff_pct] % at ff against tt. The direction helps ff_hot_lo," \
        "where the reference gives [f1 $ff_hot] % more current than the law and the follow error falls from" \
        "[f2 [dict get $results follow_standin ff_hot_lo err_pct]] to [f2 [dict get $results follow_reference ff_hot_lo err_pct]] %," \
        "still above the 10 % of the row. No current reaches that crossing: the scaled stand-in stays above 10.3 %" \
        "up to three times the law. Nor does any current reach ss_cold_lo, where the error is at least [f1 $ss_best] %" \
        "over 0.5 to 3 times the law and a lower current makes it worse. A reference that tracks the process cannot" \
        "rescue either crossing, which need a change of the CCII itself."]
    lappend out {*}[title 2 "6.3 Supply"]
    lappend out {*}[paragraph "Every branch holds one device that takes the change of the supply. In the replica branch" \
        "it is the cascode MC, which holds Y within [f1 $y_move] mV from 0.4 to 0.6 V at tt and -40 C, and in the PTAT" \
        "branch the cascode MB. The change that remains comes from MA and MB at 0.4 V and -40 C, which share only" \
        "[format %.0f $headroom] mV between NR and IBN at tt and leave saturation there. From 0.5 V up the current is" \
        "nearly flat. The change is [f1 [change $cold tot]] % at tt and -40 C, [f1 [change $warm tot]] % at 27 C and" \
        "[f1 [change $hot tot]] % at 85 C, and at most [f1 $lock_worst] % at the lock points of 0.5 V. At ss, sf and fs" \
        "at -40 C and 0.4 V the pair and the sink run out of room, and the change reaches" \
        "[f1 [change [dict get $law ss -40 0.4] tot]], [f1 [change [dict get $law sf -40 0.4] tot]] and" \
        "[f1 [change [dict get $law fs -40 0.4] tot]] %."]
    lappend out {*}[title 2 "6.4 Start-up"]
    lappend out {*}[paragraph "Without XMU the ramp leaves the loop at zero current at [join $needers { and }], while at" \
        "every other point the loop starts from leakage. With XMU every ramp ends within [f2 $worst_final] % of the" \
        "operating point and settles within [format %.0f $worst_settle] us of the start of a 100 us ramp. Where the start-up" \
        "is needed, SX rises to between [tcl::mathfunc::min {*}$needed_sx] and [tcl::mathfunc::max {*}$needed_sx] mV over the 100 us and 10 ms ramps, enough to turn" \
        "XMU on at -40 C. Once running, the off XMU adds at most" \
        "[format %.2g $worst_share] % to the replica current, against the 5 % limit. The start-up relies on the ramp," \
        "because SX is charged through XCU: a reference that stops while VDD stays up is not restarted. A DC start-up" \
        "would need a pull-up on SX, which costs static current. Note that a DC operating point cannot show the zero" \
        "state: started from VAGR at VDD and IBN at VSS, ngspice reached the running point at every point, within" \
        "[format %.2g $worst_zero] %, with or without XMU."]
    lappend out {*}[title 2 "6.5 Open problems"]
    lappend out {*}[paragraph "The following points are unmet or were not run."]
    lappend out \
        "* The bias_change row misses at ss, sf and fs at -40 C and 0.4 V (section 3), and tt at -40 C is within [f1 [expr {10 - abs([change $cold tot])}]] % of the limit." \
        "* The simulated law rises [f2 $sim_rise] times, not 4, and the current at 27 C is [f2 [expr {[dict get $warm irep_na] / [law_na 27]}]] times the law at 0.4 V." \
        "* The follow row still misses at ss_cold_lo and ff_hot_lo, and no bias current meets it there (section 6.2)." \
        "* XMR needs a new leaf cell, an nfet with body at VSS outside a deep n-well." \
        "* The start-up acts on a supply ramp only (section 6.4)." \
        "* Not run: mismatch, extraction, the passive corners (the current scales as 1/R, so the R spread of 0.85 to 1.15 moves it by about 15 %), the leakage of the deep n-wells, and the loop with a VAG buffer's input on VAGR and IBN. In the follow bench VAGR drives the gates of M9 and M10 directly." \
        ""
    return "[join $out \n]"
}

main $argv
