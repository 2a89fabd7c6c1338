# ----------------------------------------------------------------------------
# ngspice.tcl: deck writing, batch runs and result reading
# ----------------------------------------------------------------------------
namespace eval ::nq::ngspice {
    variable library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
}

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
# Process corner, temperature and supply for a bench written with {vdd}.
proc ::nq::ngspice::header {process temp vdd includes {params {}}} {
    variable library
    set lib [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $library]
    set lines [list ".lib $lib $process" ".temp $temp" ".param vdd=$vdd"]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    foreach path $includes {
        lappend lines ".include [file normalize $path]"
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
# Runs a deck in its own folder and returns the figures it echoed as
# "name = value". Any ngspice error, or no figure at all, is an error that
# names the folder.
proc ::nq::ngspice::run {folder deck header} {
    file mkdir $folder
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set title [lindex $lines 0]
    set body  [join [lrange $lines 1 end] \n]

    set path [file join $folder deck.sp]
    set handle [open $path w]
    puts $handle $title
    puts $handle $header
    puts $handle $body
    close $handle

    set log [file join $folder run.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        if {![file exists $log]} {
            error "ngspice run in $folder failed to start ($message)"
        }
    }
    return [figures $folder]
}

proc ::nq::ngspice::figures {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "ngspice run in $folder: no log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match -nocase "*failed*" $line]} {
            error "ngspice run in $folder: $line"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "ngspice run in $folder: $name = $value is not a number"
            }
            dict set result $name $value
        }
    }
    if {[dict size $result] == 0} {
        error "ngspice run in $folder: no figures printed"
    }
    return $result
}
