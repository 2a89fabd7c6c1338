#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# nq.tcl: nervequad sizer command line
# ----------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {design netlist tile ngspice gmid} {
    source [file join $root sizer $part.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh sizer/nq.tcl tables|netlist|layout ?-design FILE? ?-out FOLDER?"
    exit 2
}

# Worker count from the machine, never from timing
proc cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
if {[llength $argv] < 1} {
    usage
}
set command [lindex $argv 0]
set options [dict create -design [file join $root design default.tcl] -out $root]
foreach {key value} [lrange $argv 1 end] {
    if {$key ni {-design -out} || $value eq ""} {
        usage
    }
    dict set options $key $value
}
set out [dict get $options -out]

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
            set design [::nq::design::load [dict get $options -design]]
            foreach path [::nq::tile::build $design [file join $root cells] $out] {
                puts "layout: wrote $path"
            }
        }
        tables {
            set workers [expr {[info exists ::env(NQ_WORKERS)] ? $::env(NQ_WORKERS) : [cores]}]
            foreach path [::nq::gmid::build [file join $out build runs] $out $workers] {
                puts "tables: wrote $path"
            }
        }
        size - views {
            error "$command: this step is not built yet"
        }
        default {
            usage
        }
    }
} message]
if {$code} {
    puts stderr "nq $command: $message"
    exit 1
}
