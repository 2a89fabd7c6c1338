#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# nq.tcl: nervequad sizer command line
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {design lock netlist tile ngspice gmid ccii passive biquad bias} {
    source [file join $root sizer $part.tcl]
}

set steps {tables size netlist layout views}

proc usage {{reason ""}} {
    set channel [expr {$reason eq "" ? "stdout" : "stderr"}]
    if {$reason ne ""} {
        puts stderr "nq: $reason"
    }
    puts $channel "usage: tclsh sizer/nq.tcl [join $::steps |] ?-design FILE? ?-out FOLDER?"
    puts $channel "       tclsh sizer/nq.tcl help"
    exit [expr {$reason eq "" ? 0 : 2}]
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
if {[llength $argv] < 1} {
    usage "no step given"
}
set command [lindex $argv 0]
if {$command in {help -help --help -h}} {
    usage
}
if {$command ni $steps} {
    usage "unknown step '$command'"
}
# The size step reads targets; netlist and layout read its result.
set targets [file join $root design default.tcl]
set options [dict create -out $root]
set rest [lrange $argv 1 end]
while {[llength $rest] > 0} {
    set rest [lassign $rest key]
    if {$key ni {-design -out}} {
        usage "unknown option '$key' of $command"
    }
    if {[llength $rest] == 0 || [lindex $rest 0] eq ""} {
        usage "option $key of $command needs a value"
    }
    set rest [lassign $rest value]
    dict set options $key $value
}
set out [dict get $options -out]
if {![dict exists $options -design]} {
    if {$command eq "size"} {
        dict set options -design $targets
    } else {
        dict set options -design [file join $out build size ccii.tcl]
    }
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
set code [catch {
    switch -- $command {
        netlist {
            set design [::nq::design::load [dict get $options -design]]
            set source [file tail [dict get $options -design]]
            foreach path [::nq::netlist::write $design $source [file join $out netlist]] {
                puts "netlist: wrote $path"
            }
        }
        layout {
            ::nq::require_tools "layout step" {magic}
            set design [::nq::design::load [dict get $options -design]]
            foreach path [::nq::tile::build $design [file join $root cells] $out] {
                puts "layout: wrote $path"
            }
        }
        tables {
            ::nq::require_tools "tables step" {ngspice bash setpriv}
            set workers [::nq::workers]
            set units [::nq::design::load $targets 0]
            foreach path [::nq::gmid::build [file join $out build runs] $out $workers] {
                puts "tables: wrote $path"
            }
            puts "tables: wrote [::nq::passive::build [file join $out build runs] $out $workers $units]"
        }
        size {
            ::nq::require_tools "size step" {ngspice bash setpriv}
            set workers [::nq::workers]
            set design [::nq::design::load [dict get $options -design] 0]
            set loop_corners [::nq::ccii::target $design loop_corners]
            set source [file tail [dict get $options -design]]
            set tables [file join $root tables]
            file mkdir [file join $out build size]

            # Bias block on the CCII's law, before the CCII's bench runs
            set law [::nq::ccii::size $design $tables {}]
            set bias [::nq::bias::size $law $tables $root $out $workers $source]

            set sized [::nq::ccii::run $design $tables $root $out $workers $source $bias]
            set path [file join $out build size ccii.tcl]
            ::nq::ccii::write_result $sized $path $source
            puts [format "size: %-8s %4s %5s  %8s %8s %8s %8s %6s" corner VDD temp "Iq uA" "Rx kohm" "gz nS" "VSG1 V" "PM"]
            dict for {corner values} [dict get $sized predict ccii] {
                set setting [expr {[dict exists $loop_corners $corner] ? [dict get $loop_corners $corner] : {tt 0.5 27}}]
                puts [format "size: %-8s %4.2f %5d  %8.3f %8.2f %8.1f %8.4f %6.1f" $corner \
                    [lindex $setting 1] [lindex $setting 2] [dict get $values iq_ua] [dict get $values rx_kohm] \
                    [dict get $values gz_ns] [dict get $values vsg_input] [dict get $values pm_deg]]
            }
            puts "size: wrote $path"

            # Biquad R and C, predictions and schematic runs
            set lock [file join $root signoff nervequad.limits.toml]
            set biquad [::nq::biquad::size $sized $design $tables $tables [file join $root cells] $lock]
            ::nq::biquad::report $biquad
            set measured [::nq::biquad::bench_runs $biquad $sized $bias $root $out $workers $source]
            dict set biquad misses [::nq::biquad::compare $biquad $measured]
            dict set biquad measured biquad $measured
            set path [file join $out build size biquad.tcl]
            ::nq::biquad::write_result $biquad $path $source
            puts "size: wrote $path"

            # Bias misses, VAG impedance against the biquad's R, hot budget
            dict set bias budget [::nq::bias::budget $bias [dict get $sized measured ccii hot_hi iq_ua]]
            dict set bias misses [::nq::bias::misses $bias [dict get $bias measured bias] \
                [::nq::biquad::resistance $biquad] [dict get $bias budget]]
            ::nq::bias::report $bias
            set path [file join $out build size bias.tcl]
            ::nq::bias::write_result $bias $path $source
            puts "size: wrote $path"
        }
        views {
            error "this step is not built yet"
        }
    }
} message]
if {$code} {
    # Step errors carry the step's own prefix
    if {[string first "$command: " $message] == 0} {
        set message [string range $message [string length "$command: "] end]
    }
    puts stderr "nq $command: $message"
    exit 1
}
