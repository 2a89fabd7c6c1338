# ----------------------------------------------------------------------------
# all.tcl: runs the own tests and counts listed misses
# ----------------------------------------------------------------------------
package require tcltest 2

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
# A case that fails and is listed in misses.txt is reported but does not
# fail the run. Lines hold a test name and the reason.
set misses [dict create]
set handle [open [file join $here misses.txt] r]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $handle

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# One log a run, so that two runs in one tree never share a file
set progress_log [file join $root build tests.[pid].log]
file mkdir [file dirname $progress_log]
file delete $progress_log

# tcltest names each file on a line of its own before running it; that
# line is echoed as it comes, and the rest waits for the end.
namespace eval progress {
    variable log ""
    proc initialize {channel mode} {
        return {initialize finalize watch write}
    }
    proc finalize {channel} {}
    proc watch {channel events} {}
    proc write {channel data} {
        variable log
        append log $data
        foreach line [split $data \n] {
            if {[regexp {^\S+\.test$} $line]} {
                puts "own tests: $line"
                flush stdout
            }
        }
        return [string length $data]
    }
    namespace export *
    namespace ensemble create
}
tcltest::configure -testdir $here -singleproc 1 -verbose {pass error} {*}$argv
set tcltest::outputChannel [chan create write ::progress]
chan configure $tcltest::outputChannel -buffering line
tcltest::runAllTests
flush $tcltest::outputChannel
set text $progress::log

set handle [open $progress_log w]
puts -nonewline $handle $text
close $handle
puts -nonewline $text

set passed {}
set failed {}
foreach line [split $text \n] {
    if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
        lappend passed $name
    } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
        lappend failed $name
    }
}

set real {}
set listed {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        lappend listed $name
    } else {
        lappend real $name
    }
}

# A source file that failed to load runs no test and shows no FAILED line.
set broken [regexp -all {Test files exiting with errors} $text]

puts ""
puts "own tests: [llength $passed] passed, [llength $real] failed, [llength $listed] listed misses"
foreach name $listed {
    puts "  listed miss $name: [dict get $misses $name]"
}
foreach name $real {
    puts "  failed $name"
}
set counts [file join $root build tests.counts]
set handle [open $counts w]
puts $handle "[llength $passed] [expr {[llength $real] + $broken}] [llength $listed]"
close $handle
if {[llength $real] > 0 || $broken > 0 || [llength $passed] == 0} {
    exit 1
}
exit 0
