#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# block.tcl: bias block runs over process, temperature and supply
# ----------------------------------------------------------------------------
# Runs the signed-off netlist of the bias block and variants of it written
# here: stacked sinks against the supply change, a second CC unit against
# the ring. The variants are study netlists only; the flow does not use them.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach part {design lock ngspice} {
    source [file join $root sizer $part.tcl]
}

set processes {tt ss ff sf fs}
set temps     {-40 27 85}
set supplies  {0.4 0.5 0.6}

# Lock corners with typical passives, read in main. The two crossings are
# in the law table; the op of the supply bench at ss, 0.4 V and -40 C needs
# source stepping, which voids it.
set corners {}

# Variant: groups stacked as two series devices, RZ units, CC units
set variants {
    base         {stack {}                                     rz 16 cc 1}
    stack_sink   {stack {MSINK}                                rz 16 cc 1}
    stack_tail   {stack {MSINK MI}                             rz 16 cc 1}
    cc2          {stack {}                                     rz 16 cc 2}
}

# Ring runs only where the compensation moves
set ring_variants {base cc2}

proc tag {args} {
    string map {- m} [join $args _]
}

# ----------------------------------------------------------------------------
# Variant netlists
# ----------------------------------------------------------------------------
# A stacked group keeps its fingers and gate; each finger becomes a top
# device from the drain to MID_<group> and a bottom one from there to the
# source. A body on the source moves to MID for the top device.
proc variant_text {text setting} {
    set stack [dict get $setting stack]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^X(RZ|CC)_\d+ } $line]} {
            continue
        }
        if {[regexp {^X(\w+?)_(\d+) (\S+) (\S+) (\S+) (\S+) (sky130\S+ .*)$} $line -> group k d g s b rest]
                && $group in $stack} {
            set mid MID_$group
            set top_body [expr {$b eq $s ? $mid : $b}]
            lappend lines "X${group}T_$k $d $g $mid $top_body $rest" "X${group}B_$k $mid $g $s $b $rest"
            continue
        }
        lappend lines $line
        if {$line eq "* RZ"} {
            set count [dict get $setting rz]
            for {set k 0} {$k < $count} {incr k} {
                set a [expr {$k == 0 ? "N" : "RZ_$k"}]
                set z [expr {$k == $count - 1 ? "CM" : "RZ_[expr {$k + 1}]"}]
                lappend lines "XRZ_$k $a $z VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16"
            }
        }
        if {$line eq "* CC"} {
            for {set k 0} {$k < [dict get $setting cc]} {incr k} {
                lappend lines "XCC_$k CM VAG sky130_fd_pr__cap_mim_m3_1 W=20 L=20"
            }
        }
    }
    set result [join $lines \n]
    foreach group $stack {
        if {[string first "X${group}T_0 " $result] < 0} {
            error "bias netlist: group $group not found"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc main {argv} {
    global root here processes temps supplies corners variants ring_variants
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh studies/bias/block.tcl ?RECORD?"
        exit 2
    }
    set record [expr {[llength $argv] ? [lindex $argv 0] : "doc/bias_block_runs.rst"}]
    ::nq::require_tools "bias block study" {ngspice bash setpriv git}
    set workers [::nq::workers]
    set runs [file join $root build runs bias_block]
    file delete -force $runs
    set corners [::nq::lock::device_corners [file join $root signoff nervequad.limits.toml]]

    set netlist [file join $root netlist bias.spice]
    set text [::nq::read_text $netlist "bias netlist"]
    if {[string first "XREP_11 " $text] < 0 || [string first "XREP_12 " $text] >= 0
            || [string first "* RZ\n" $text] < 0 || [string first "* CC\n" $text] < 0} {
        error "bias netlist $netlist: REP is not 12 fingers, or RZ or CC not found"
    }
    set files [dict create]
    dict for {name setting} $variants {
        dict set files $name [::nq::write_text [file join $runs netlists $name.spice] [variant_text $text $setting]]
    }

    set decks {}
    set law [file join $here block.sp]
    foreach process $processes {
        foreach temp $temps {
            foreach vdd $supplies {
                set folder [file join $runs law [tag $process $temp $vdd]]
                ::nq::ngspice::write_deck $folder $law [::nq::ngspice::header $process $temp $vdd [list $netlist]]
                lappend decks $folder
            }
        }
    }
    dict for {name file} $files {
        foreach {corner setting} $corners {
            lassign $setting process vdd temp
            set header [::nq::ngspice::header $process $temp $vdd [list $file]]
            set benches {bias vag_zout}
            if {$name in $ring_variants} {
                lappend benches vag_step
            }
            foreach bench $benches {
                set folder [file join $runs $bench [tag $name $corner]]
                ::nq::ngspice::write_deck $folder [file join $root benches $bench.sp] $header
                lappend decks $folder
            }
        }
    }

    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- studies/bias netlist benches] ne ""} {
        append commit " with uncommitted changes"
    }
    ::nq::ngspice::pool $decks $workers "bias block"

    set results [dict create]
    foreach folder $decks {
        dict set results [file tail [file dirname $folder]] [file tail $folder] [::nq::ngspice::figures $folder]
    }
    ::nq::write_text [file join $root $record] [record_text $results $commit $workers [llength $decks]]
    puts "bias block: wrote $record"
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
proc f {format value} { format $format $value }

proc record_text {results commit workers count} {
    global processes temps supplies corners variants ring_variants
    set out {}
    set title "nervequad sizer: bias block runs"
    set rule [string repeat = [string length $title]]
    lappend out $rule $title $rule ""
    lappend out "Written by studies/bias/block.tcl at commit $commit: $count ngspice runs," \
        "$workers at a time, one thread each. The law and corner runs are of" \
        "netlist/bias.spice; the variants of section 3 are netlists written by" \
        "the study from it and are not part of the flow." ""

    lappend out "1. Law of the block" "-------------------" ""
    lappend out "Replica current of REP (12 fingers of the M1 unit), supply current," \
        "VAG and the buffer's offset VAG - VAGR of the block, unloaded. Rise is" \
        "the replica current at 85 C over -40 C at the same supply." ""
    set rows {}
    foreach process $processes {
        foreach vdd $supplies {
            set row [list $process $vdd]
            foreach temp $temps {
                set figures [dict get $results law [tag $process $temp $vdd]]
                lappend row [f %.2f [dict get $figures irep_na]]
            }
            set cold [dict get $results law [tag $process -40 $vdd] irep_na]
            set hot [dict get $results law [tag $process 85 $vdd] irep_na]
            lappend row [f %.2f [expr {$hot / $cold}]]
            foreach key {idd_ua vag_mv offset} format {%.3f %.1f %+.1f} {
                foreach temp $temps {
                    set figures [dict get $results law [tag $process $temp $vdd]]
                    dict set figures offset [expr {[dict get $figures vag_mv] - [dict get $figures vagr_mv]}]
                    lappend row [f $format [dict get $figures $key]]
                }
            }
            lappend rows $row
        }
    }
    lappend out {*}[::nq::rst_table {Process "VDD (V)" "REP -40 C (nA)" "REP 27 C (nA)" "REP 85 C (nA)" "Rise" "Idd -40 C (uA)" "Idd 27 C (uA)" "Idd 85 C (uA)" "VAG -40 C (mV)" "VAG 27 C (mV)" "VAG 85 C (mV)" "VAG - VAGR -40 C (mV)" "VAG - VAGR 27 C (mV)" "VAG - VAGR 85 C (mV)"} $rows] ""

    lappend out "2. Corners of the signed-off block" "----------------------------------" ""
    lappend out "Supply change over 0.4 to 0.6 V from the corner's own supply" \
        "(benches/bias.sp), VAG impedance at 10 kHz with the heavy load" \
        "(benches/vag_zout.sp) and the ring after a 50 nA step" \
        "(benches/vag_step.sp)." ""
    lappend out {*}[corner_table $results base] ""

    lappend out "3. Variants" "-----------" ""
    lappend out "stack_sink stacks MSINK as two series devices, stack_tail also MI." \
        "cc2 has two CC units in place of one. Each keeps every other device" \
        "of the block." ""
    dict for {name setting} $variants {
        if {$name eq "base"} {
            continue
        }
        lappend out $name [string repeat ~ [string length $name]] "" {*}[corner_table $results $name] ""
    }
    return "[join $out \n]\n"
}

proc corner_table {results name} {
    global corners ring_variants
    set rows {}
    foreach {corner setting} $corners {
        set bias [dict get $results bias [tag $name $corner]]
        set zout [dict get $results vag_zout [tag $name $corner]]
        set row [list $corner [f %.3f [dict get $bias idd_ua]] [f %.1f [dict get $bias vag_mv]] \
            [f %+.1f [dict get $bias change_pct]] [f %.2f [dict get $zout zout_kohm]] [f %.1f [dict get $zout zout_peak_kohm]]]
        if {$name in $ring_variants} {
            set step [dict get $results vag_step [tag $name $corner]]
            lappend row [f %.1f [dict get $step ring_heavy_drawn_pct]] [f %.1f [dict get $step ring_light_drawn_pct]] \
                [f %.1f [dict get $step ring_pct]]
        }
        lappend rows $row
    }
    set header {Corner "Idd (uA)" "VAG (mV)" "Change (%)" "Zout (kohm)" "Peak (kohm)"}
    if {$name in $ring_variants} {
        lappend header "Ring, heavy (%)" "Ring, light (%)" "Ring (%)"
    }
    ::nq::rst_table $header $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
