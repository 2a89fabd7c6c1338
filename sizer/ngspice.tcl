# ----------------------------------------------------------------------------
# ngspice.tcl: deck writing, worker pool and result reading
# ----------------------------------------------------------------------------
namespace eval ::nq::ngspice {
    variable library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
    variable running 0
    variable queue   {}
    variable results {}
    variable done    0
    variable planned 0
    variable label   ""
}

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
# Process corner, temperature and supply for a bench written with {vdd}.
proc ::nq::ngspice::header {process temp vdd includes {params {}}} {
    set lines [list [library_lines $process] ".temp $temp" ".param vdd=$vdd"]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    foreach path $includes {
        lappend lines ".include [file normalize $path]"
    }
    join $lines \n
}

proc ::nq::ngspice::library_path {} {
    variable library
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $library]
    if {![file readable $path]} {
        error "kit library $path not found"
    }
    return $path
}

# The cards of one section of the combined library, written out. A .lib
# card makes ngspice open the files of every section, each model file 19
# times, so a run loaded in 14 s against 5 s for the same cards alone.
proc ::nq::ngspice::library_lines {process} {
    join [section_cards [library_path] $process] \n
}

# Cards of a library section with whole include paths, nested sections
# written out
proc ::nq::ngspice::section_cards {library section} {
    set inside 0
    set found 0
    set cards {}
    foreach line [split [::nq::read_text $library "kit library"] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && $name eq $section} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            break
        }
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)} $line -> path]} {
            lappend cards ".include [file normalize [file join [file dirname $library] [string trim $path {"'}]]]"
        } elseif {[regexp -nocase {^\s*\.lib\s+(\S+)\s+(\S+)} $line -> path name]} {
            lappend cards {*}[section_cards [file join [file dirname $library] [string trim $path {"'}]] $name]
        } elseif {[regexp {^\s*\.} $line]} {
            lappend cards [string trim $line]
        } elseif {[string trim $line] ne "" && ![regexp {^\s*\*} $line]} {
            error "kit library $library, section $section: line '[string trim $line]' is not a card that is read"
        }
    }
    if {!$found} {
        error "kit library $library: no section $section"
    }
    return $cards
}

# ----------------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------------
# Writes a bench deck into a run folder, with the header after its title.
# An include whose file name is a key of overrides reads the given file
# instead, so that the sizer can run a bench on its own stand-in.
proc ::nq::ngspice::write_deck {folder deck header {overrides {}}} {
    set base [file dirname [file normalize $deck]]
    place_deck $folder [::nq::read_text $deck "bench deck"] $header $base $overrides
}

# The same for a deck given as text. A relative include is made absolute
# from base, the folder the deck came from, because the copy runs elsewhere.
proc ::nq::ngspice::place_deck {folder text header {base ""} {overrides {}}} {
    set lines [split $text \n]
    set body  [list [lindex $lines 0] $header]
    foreach line [lrange $lines 1 end] {
        lappend body [include_line $line $base $overrides]
    }
    ::nq::write_text [file join $folder deck.sp] "[join $body \n]\n"
}

proc ::nq::ngspice::include_line {line base {overrides {}}} {
    if {![regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)\s*$} $line -> path]} {
        return $line
    }
    set path [string trim $path {"'}]
    if {[dict exists $overrides [file tail $path]]} {
        set path [dict get $overrides [file tail $path]]
    } elseif {[file pathtype $path] ne "absolute"} {
        if {$base eq ""} {
            error "bench include $path: relative, and the deck has no folder"
        }
        set path [file join $base $path]
    }
    if {![file readable $path]} {
        error "bench include [file normalize $path]: file not found"
    }
    return ".include [file normalize $path]"
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
# Tcl cannot trap a kill, so each shell and each ngspice gets a parent-death
# signal instead. Killing the sizer then ends its whole chain of runs.
proc ::nq::ngspice::guarded {command} {
    list setpriv --pdeathsig KILL $command
}

# Runs a bench deck in its own folder and returns the figures it echoed as
# "name = value".
proc ::nq::ngspice::run {folder deck header} {
    write_deck $folder $deck $header
    set log [file join $folder run.log]
    set script "cd '[file normalize $folder]' && [guarded ngspice] -b deck.sp > run.log 2>&1"
    if {[catch {exec {*}[guarded bash] -c $script} message]} {
        if {![file exists $log]} {
            error "ngspice run in $folder failed to start ($message)"
        }
    }
    return [figures $folder]
}

# First line of a log that voids the run, or "" when there is none
proc ::nq::ngspice::problem {text} {
    foreach line [split $text \n] {
        # A missing vector is only a warning in ngspice, and prints nothing
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match -nocase "*failed*" $line]
                || [string match "Warning from checkvalid*" $line]} {
            return $line
        }
    }
    return ""
}

# Fails on any error line of the log, so a broken run never reads as data.
proc ::nq::ngspice::check_log {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "ngspice run in $folder: no log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set line [problem $text]
    if {$line ne ""} {
        error "ngspice run in $folder: $line"
    }
    return $text
}

proc ::nq::ngspice::figures {folder} {
    set text [check_log $folder]
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "ngspice run in [file join $folder run.log]: $name = $value is not a number"
            }
            dict set result $name $value
        }
    }
    if {[dict size $result] == 0} {
        error "ngspice run in $folder: no figures printed"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Worker pool
# ----------------------------------------------------------------------------
# Runs many decks, at most workers at a time. Each deck is already written
# as deck.sp in its own folder. The CPU time of every run is kept in cpu.txt.
# Returns a dict of folder to CPU seconds; any failed run is an error that
# names its folder once every run has ended.
proc ::nq::ngspice::pool {folders workers label} {
    variable running 0
    variable queue   $folders
    variable results [dict create]
    variable done    0
    variable planned [llength $folders]
    variable errors  {}
    set ::nq::ngspice::label $label
    if {![string is integer -strict $workers] || $workers < 1} {
        error "worker count '$workers' is not a whole number of 1 or more"
    }
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            start $folder
        }
        vwait ::nq::ngspice::running
    }
    if {[llength $errors] > 0} {
        error [join $errors \n]
    }
    return $results
}

proc ::nq::ngspice::start {folder} {
    variable running
    set cpu  [file join $folder cpu.txt]
    set script "cd '[file normalize $folder]' && TIMEFORMAT='%U %S' && time [guarded ngspice] -b deck.sp > run.log 2>&1"
    set channel [open |[list {*}[guarded bash] -c $script 2> $cpu] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::nq::ngspice::finish $channel $folder]
    incr running
}

# User and system seconds that bash's time left as the last line of a file
proc ::nq::ngspice::cpu_seconds {path} {
    set text [string trim [::nq::read_text $path "CPU time"]]
    if {![regexp {(?:^|\n)([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)$} $text -> user system]} {
        error "CPU time $path: last line '[lindex [split $text \n] end]' is not two times"
    }
    expr {$user + $system}
}

proc ::nq::ngspice::finish {channel folder} {
    variable running
    variable results
    variable done
    variable planned
    variable errors
    variable label
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    incr done
    if {[catch {check_log $folder} problem]} {
        lappend errors $problem
    } elseif {$failed} {
        lappend errors "ngspice run in $folder: $message"
    }
    if {[catch {cpu_seconds [file join $folder cpu.txt]} seconds]} {
        lappend errors $seconds
        set seconds ""
    }
    dict set results $folder $seconds
    puts "$label: $done of $planned runs done"
    flush stdout
    incr running -1
}
