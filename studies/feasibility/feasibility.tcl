#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# feasibility.tcl: lowest supply of the follow row
# ----------------------------------------------------------------------------
namespace eval ::nq::feasibility {
    variable here     [file dirname [file normalize [info script]]]
    variable root     [file dirname [file dirname $here]]
    variable lock     [file join $root signoff nervequad.limits.toml]
    variable steps    {300 325 350 375 400 425 450 475 500 525 550 575 600}
    variable limit    10.0
    variable vds      0.2
    variable swing    0.060
    variable margin   4
    variable heads    {
        Process Temp {VSG replica} {VGS M3} {4 UT} Estimate Binding
        {Without margins} {M5 margin} {Error at 0.4 V} {Lowest VDD}
    }
    variable scan     [file join $here follow_scan.sp]
}
foreach part {design lock netlist ngspice gmid} {
    source [file join $::nq::feasibility::root sizer $part.tcl]
}

proc ::nq::feasibility::run_name {corner temp} {
    file rootname [::nq::gmid::table_name $corner $temp]
}

# ----------------------------------------------------------------------------
# Corners of the lock
# ----------------------------------------------------------------------------
proc ::nq::feasibility::lock_fail {path message} {
    error "lock $path: $message"
}

# Corners of the lock as dicts of name, process, vdd and temp
proc ::nq::feasibility::lock_corners {path} {
    lmap entry [::nq::lock::tables $path corner] {
        lock_entry $path $entry
    }
}

proc ::nq::feasibility::lock_entry {path entry} {
    set line [dict get $entry line]
    foreach key {name process vdd temp} {
        if {![dict exists $entry $key]} {
            lock_fail $path "corner at line $line has no $key"
        }
    }
    set name [dict get $entry name]
    if {![regexp {^[a-z]+$} [dict get $entry process]]} {
        lock_fail $path "corner $name: process '[dict get $entry process]' is not a corner name"
    }
    if {![string is double -strict [dict get $entry vdd]]} {
        lock_fail $path "corner $name: vdd = '[dict get $entry vdd]' is not a number"
    }
    if {![regexp {^-?(0|[1-9]\d*)$} [dict get $entry temp]]} {
        lock_fail $path "corner $name: temp = '[dict get $entry temp]' is not a whole number"
    }
    dict create name $name process [dict get $entry process] vdd [dict get $entry vdd] temp [dict get $entry temp]
}

# Processes and temperatures of the map: those of the lock, then the skew
# corners that the gm/ID tables hold as well. A lock corner without tables
# stops the study, because the estimate could not be read there.
proc ::nq::feasibility::grid {path} {
    set processes {}
    set temps {}
    foreach corner [lock_corners $path] {
        set process [dict get $corner process]
        set temp    [dict get $corner temp]
        if {$process ni $::nq::gmid::corners} {
            lock_fail $path "process $process has no gm/ID tables (tables at [join $::nq::gmid::corners {, }])"
        }
        if {$temp ni $::nq::gmid::temps} {
            lock_fail $path "temperature $temp C has no gm/ID tables (tables at [join $::nq::gmid::temps {, }] C)"
        }
        if {$process ni $processes} {
            lappend processes $process
        }
        if {$temp ni $temps} {
            lappend temps $temp
        }
    }
    foreach process $::nq::gmid::corners {
        if {$process ni $processes} {
            lappend processes $process
        }
    }
    list $processes [lsort -integer $temps]
}

# ----------------------------------------------------------------------------
# Devices of the netlist
# ----------------------------------------------------------------------------
# Reads the kit instances X<device>_<finger> d g s b model W= L= of a
# schematic netlist into device, fingers, model, W, L and body connection.
proc ::nq::feasibility::devices {netlist} {
    set text [::nq::read_text $netlist netlist]
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(M\d+)_\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)(.*)$} $line -> device d g s b model w l junction]} {
            continue
        }
        set kind [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
        set body [expr {$b eq $g ? "dtmos" : "rail"}]
        if {[dict exists $result $device]} {
            dict with result $device {
                incr fingers
            }
            continue
        }
        dict set result $device [dict create fingers 1 model $model kind $kind body $body w $w l $l junction [string trim $junction]]
    }
    foreach device {M1 M3} {
        if {![dict exists $result $device]} {
            error "netlist $netlist: no fingers of $device"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Table estimate
# ----------------------------------------------------------------------------
# The replica and M1 share the unit, so M1 runs at the replica's density.
# M3 carries M1's current and that of the keep-alive device M9, if any.
# Conditions, with m = 4 UT, or 0 for the bare estimate:
#   VAG = VDD - VSG(replica) >= m + swing    M6 keeps its VDS at Vy = -swing
#   VDD - VGS(M3)            >= m            M1 stays saturated
# VDD - VAG >= m + swing does not depend on VDD and is reported as a margin.
# The stand-in is {fingers N current I}, or a bare current for a replica
# of M1's own fingers.
proc ::nq::feasibility::estimate {devices tables corner temp stand_in} {
    variable vds
    variable swing
    variable margin
    set m1 [dict get $devices M1]
    set m3 [dict get $devices M3]
    if {[llength $stand_in] == 1} {
        set stand_in [dict create fingers [dict get $m1 fingers] current $stand_in]
    }
    set replica [dict get $stand_in fingers]
    set current [dict get $stand_in current]
    set keepalive [expr {[dict exists $devices M9] ? [dict get $devices M9 fingers] : 0}]

    set replica_density [expr {$current / ($replica * [dict get $m1 w])}]
    set vsg [dict get [::nq::gmid::lookup $tables $corner $temp pfet [dict get $m1 body] [dict get $m1 l] $vds id_w $replica_density] vgs]
    set mirror_current [expr {$replica_density * [dict get $m1 w] * ([dict get $m1 fingers] + $keepalive)}]
    set mirror_density [expr {$mirror_current / ([dict get $m3 fingers] * [dict get $m3 w])}]
    set vgs3 [dict get [::nq::gmid::lookup $tables $corner $temp nfet [dict get $m3 body] [dict get $m3 l] $vds id_w $mirror_density] vgs]

    set ut [expr {1.0 / [::nq::gmid::inverse_ut $temp]}]
    set room [expr {$margin * $ut}]
    set sink   [expr {$vsg + $room + $swing}]
    set mirror [expr {$vgs3 + $room}]
    dict create vsg $vsg vgs3 $vgs3 ut $ut \
        estimate [expr {max($sink, $mirror)}] \
        binding  [expr {$sink >= $mirror ? "sink" : "mirror"}] \
        bare     [expr {max($vsg + $swing, $vgs3)}] \
        source   [expr {$vsg - $room - $swing}]
}

# ----------------------------------------------------------------------------
# Stand-in
# ----------------------------------------------------------------------------
# Reads the replica of a VAG stand-in file: fingers, the kit instance line
# of one finger and the sink law I = a*exp(b*(temper-27)).
proc ::nq::feasibility::standin {path} {
    set text [::nq::read_text $path "VAG stand-in"]
    set fingers 0
    set finger ""
    set law ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^XR\d+\s+(.*)$} $line -> rest]} {
            incr fingers
            set finger $rest
        } elseif {[regexp -nocase {^BSINK\s+\S+\s+\S+\s+I\s*=\s*(\S+)\*exp\((\S+)\*\(temper-27\)\)\s*$} $line -> current tc]} {
            set law [list $current $tc]
        }
    }
    if {$fingers == 0 || $law eq ""} {
        error "VAG stand-in $path: no replica fingers or no sink law"
    }
    foreach value $law {
        if {![string is double -strict $value]} {
            error "VAG stand-in $path: sink law value '$value' is not a number"
        }
    }
    dict create fingers $fingers finger $finger current [lindex $law 0] tc [lindex $law 1]
}

# The law of a CCII sizing as a stand-in: its replica over an ideal sink
proc ::nq::feasibility::law_standin {design source} {
    set law   [dict get $design law]
    set entry [dict get $design unit [dict get $law unit]]
    set lines [list "* VAG stand-in on the law of $source, written by studies/feasibility/feasibility.tcl" \
        ".subckt vag_standin VDD VAG"]
    set junction ""
    if {[dict exists $entry ad]} {
        set junction [format " AD=%g AS=%g PD=%g PS=%g" [dict get $entry ad] [dict get $entry ad] [dict get $entry pd] [dict get $entry pd]]
    }
    for {set index 0} {$index < [dict get $law fingers]} {incr index} {
        lappend lines [format "XR%d VAG VAG VDD VAG %s W=%g L=%g%s" $index \
            [dict get $entry model] [dict get $entry w] [dict get $entry l] $junction]
    }
    lappend lines [format "BSINK VAG 0 I = %g*exp(%g*(temper-27))" [dict get $law current] [dict get $law tc]] ".ends vag_standin"
    return "[join $lines \n]\n"
}

# Sink current of a stand-in at one temperature
proc ::nq::feasibility::standin_current {entry temp} {
    expr {[dict get $entry current] * exp([dict get $entry tc] * ($temp - 27.0))}
}

# A stand-in of the same replica with a fixed sink current
proc ::nq::feasibility::fixed_standin {entry current} {
    set lines [list "* fixed-current VAG stand-in, written by studies/feasibility/feasibility.tcl" ".subckt vag_standin VDD VAG"]
    for {set index 0} {$index < [dict get $entry fingers]} {incr index} {
        lappend lines "XR$index [dict get $entry finger]"
    }
    lappend lines [format "BSINK VAG 0 I = %g" $current] ".ends vag_standin"
    join $lines \n
}

# Writes a scan deck on the stand-in file, or on a fixed-current copy of
# it where a current is given.
proc ::nq::feasibility::write_bench {folder deck header path {current ""}} {
    file mkdir $folder
    if {$current ne ""} {
        set path [::nq::write_text [file join $folder vag_standin.sp] "[fixed_standin [standin $path] $current]\n"]
    }
    ::nq::ngspice::write_deck $folder $deck $header [dict create vag_standin.sp $path]
}

# ----------------------------------------------------------------------------
# Scan results
# ----------------------------------------------------------------------------
proc ::nq::feasibility::read_scan {path} {
    variable steps
    set text [::nq::read_text $path "scan result"]
    set result [dict create]
    set problem [::nq::ngspice::problem $text]
    if {$problem ne ""} {
        error "scan result $path: $problem"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*err_(\S+)\s*=\s*(\S*)\s*$} $line -> step value]} {
            if {![string is double -strict $value]} {
                error "scan result $path: err_$step = '$value' is not a number"
            }
            dict set result $step $value
        }
    }
    set missing {}
    foreach step $steps {
        if {![dict exists $result $step]} {
            lappend missing $step
        }
    }
    if {[llength $missing] > 0} {
        error "scan result $path: no error figure at [join $missing {, }] mV"
    }
    return $result
}

# Lowest step whose error holds the limit there and at every step above.
# Steps may come in any order. Returns "none" when the top step fails.
proc ::nq::feasibility::lowest {scan {limit ""}} {
    if {$limit eq ""} {
        set limit $::nq::feasibility::limit
    }
    set found none
    foreach step [lsort -real -decreasing [dict keys $scan]] {
        if {[dict get $scan $step] > $limit} {
            break
        }
        set found $step
    }
    return $found
}

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------
# Table estimate at one corner. Only a density outside the table's curves
# is kept, as an outside point, because the simulated figure stands without
# it. Any other error stops the study.
proc ::nq::feasibility::point {devices tables corner temp stand_in} {
    try {
        estimate $devices $tables $corner $temp $stand_in
    } trap {NQ GMID OUTSIDE} {message} {
        dict create outside $message
    }
}

# Every estimate is read before the first ngspice run, so a missing or
# garbled table stops the study at once. Then one ngspice process per
# process corner and temperature scans every supply step, with the
# stand-in of the benches.
proc ::nq::feasibility::map {netlist path tables runs workers processes temps {label feasibility}} {
    variable scan
    set devices [devices $netlist]
    set entry [standin $path]
    set result [dict create]
    foreach corner $processes {
        foreach temp $temps {
            set current [standin_current $entry $temp]
            set values [point $devices $tables $corner $temp [dict create fingers [dict get $entry fingers] current $current]]
            dict set values current $current
            dict set result [list $corner $temp] $values
        }
    }

    set folders {}
    foreach corner $processes {
        foreach temp $temps {
            set folder [file join $runs [run_name $corner $temp]]
            file delete -force $folder
            set header [::nq::ngspice::header $corner $temp 0.4 [list $netlist]]
            write_bench $folder $scan $header $path
            lappend folders $folder
        }
    }
    ::nq::ngspice::pool $folders $workers $label

    foreach key [dict keys $result] {
        set errors [read_scan [file join $runs [run_name {*}$key] run.log]]
        dict set result $key scan $errors
        dict set result $key lowest [lowest $errors]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc ::nq::feasibility::millivolts {value} {
    format %.0f [expr {1000.0 * $value}]
}

proc ::nq::feasibility::volts {step} {
    if {$step eq "none"} {
        return none
    }
    format %.3f [expr {$step / 1000.0}]
}

proc ::nq::feasibility::rows {result} {
    set rows {}
    dict for {key entry} $result {
        lassign $key corner temp
        set at_low [dict get $entry scan 400]
        if {[dict exists $entry outside]} {
            lappend rows [list $corner $temp - - - - outside - - [format %.3g $at_low] [volts [dict get $entry lowest]]]
            continue
        }
        lappend rows [list $corner $temp \
            [millivolts [dict get $entry vsg]] [millivolts [dict get $entry vgs3]] \
            [millivolts [expr {4 * [dict get $entry ut]}]] \
            [millivolts [dict get $entry estimate]] [dict get $entry binding] \
            [millivolts [dict get $entry bare]] [millivolts [dict get $entry source]] \
            [format %.3g $at_low] [volts [dict get $entry lowest]]]
    }
    return $rows
}

proc ::nq::feasibility::text {result} {
    set lines [list [format "%-7s %5s %7s %7s %6s %8s %-7s %7s %7s %12s %7s" \
        process temp vsg_mv vgs3_mv 4ut_mv est_mv binding bare_mv m5_mv err_0v4_pct lowest_v]]
    foreach row [rows $result] {
        lappend lines [format "%-7s %5s %7s %7s %6s %8s %-7s %7s %7s %12s %7s" {*}$row]
    }
    join $lines \n
}

proc ::nq::feasibility::write_rst {path result command from cores workers {netlist ""}} {
    variable heads
    variable limit
    variable steps
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set lines {}
    set title "nervequad sizer: feasibility map of the follow row"
    lappend lines [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""
    lappend lines "1 Map" "=====" ""
    lappend lines "The map gives, for each process corner and temperature, the lowest supply at which the follow row (follow_err, at most [format %g $limit] %) holds on the schematic of ccii. The table estimate comes from the gm/ID tables and the simulated supply from the follow bench logic, scanned from [volts [lindex $steps 0]] to [volts [lindex $steps end]] V in [expr {[lindex $steps 1] - [lindex $steps 0]}] mV steps. A supply counts only when the error holds there and at every step above it, and \"none\" means that no step holds up to [volts [lindex $steps end]] V."
    lappend lines ""
    lappend lines "The table below was written by \`\`$command\`\` from $from, run on $date on $cores cores with $workers workers. Temperatures are in C, voltages in mV and the error in %, except the lowest VDD, which is in V."
    lappend lines ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    set first 1
    foreach head $heads {
        lappend lines "   [expr {$first ? {*} : { }}] - $head"
        set first 0
    }
    foreach row [rows $result] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? {*} : { }}] - $cell"
            set first 0
        }
    }
    lappend lines ""
    if {$netlist ne ""} {
        lappend lines "The netlist mapped holds the devices below, each finger of W and L as given."
        lappend lines "" ".. list-table::" "   :header-rows: 1" ""
        lappend lines "   * - Device" "     - Fingers" "     - W (um)" "     - L (um)" "     - Body"
        dict for {device entry} [devices $netlist] {
            lappend lines "   * - $device" "     - [dict get $entry fingers]" "     - [dict get $entry w]" "     - [dict get $entry l]" \
                "     - [expr {[dict get $entry body] eq "dtmos" ? "gate" : "rail"}]"
        }
        lappend lines ""
    }
    lappend lines "2 Columns" "=========" ""
    lappend lines "The stand-in of the benches sets VAG at VDD minus the VSG of a DTMOS replica of the unit of M1, fed by an ideal sink whose current follows the bias law of the stand-in file. The estimate reads that VSG from the tables at the replica's density, at which M1 runs as well, and reads VGS of M3 at its own density for the current of M1 and the keep-alive device M9. Both lookups use L of the unit and VDS = [format %g $::nq::feasibility::vds] V. The columns are listed below."
    lappend lines ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - Column" "     - Meaning"
    foreach {name meaning} {
        Estimate          "Larger of VSG + 4 UT + 60 mV (M6 keeps 4 UT of VDS at Vy = -60 mV) and VGS(M3) + 4 UT (M1 saturated)"
        Binding           "Which of the two conditions sets the estimate (sink or mirror)"
        {Without margins} "The same conditions with the 4 UT terms left out"
        {M5 margin}       "VSG - 4 UT - 60 mV, the room of M5 at Vy = +60 mV, which the supply does not change"
        {Error at 0.4 V}  "Simulated follow error in % at the lowest specified supply"
        {Lowest VDD}      "Simulated lowest supply in V that holds with every step above it"
    } {
        lappend lines "   * - $name" "     - $meaning"
    }
    ::nq::write_text $path "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------
# Maps the schematic of the project, or a sizing result that is netlisted
# here, and writes the record into doc/.
proc ::nq::feasibility::main {argv} {
    variable root
    variable lock
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh studies/feasibility/feasibility.tcl ?DESIGN?"
        exit 2
    }
    ::nq::require_tools "feasibility study" {ngspice bash setpriv}
    set workers [::nq::workers]
    set command "tclsh studies/feasibility/feasibility.tcl"
    set runs [file join $root build runs feasibility]
    lassign [grid $lock] processes temps
    if {[llength $argv] == 1} {
        set source [lindex $argv 0]
        set design [::nq::design::load $source]
    }

    file delete -force $runs
    if {[llength $argv] == 1} {
        set netlist [::nq::write_text [file join $runs netlist ccii.spice] [::nq::netlist::cell $design ccii [file tail $source]]]
        set standin [::nq::write_text [file join $runs netlist vag_standin.sp] [law_standin $design [file tail $source]]]
        append command " [file tail $source]"
        set from "[file tail $source], netlisted by the study"
    } else {
        set design  [::nq::design::load [file join $root build size ccii.tcl]]
        set netlist [file join $root netlist ccii.spice]
        set standin [::nq::write_text [file join $runs netlist vag_standin.sp] [law_standin $design build/size/ccii.tcl]]
        set from "netlist/ccii.spice and the law of build/size/ccii.tcl"
    }

    set result [map $netlist $standin [file join $root tables] $runs $workers $processes $temps]
    puts [text $result]
    set path [write_rst [file join $root doc feasibility.rst] $result $command $from [::nq::cores] $workers $netlist]
    puts "feasibility: wrote $path"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::nq::feasibility::main $::argv} message]} {
        puts stderr "feasibility: $message"
        exit 1
    }
}
