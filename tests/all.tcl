# ----------------------------------------------------------------------------
# all.tcl: runs the own tests and counts listed misses
# ----------------------------------------------------------------------------
package require tcltest 2

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# ----------------------------------------------------------------------------
# One file
# ----------------------------------------------------------------------------
# A child process runs one test file and prints tcltest's output.
if {[lindex $argv 0] eq "-child"} {
    set file [lindex $argv 1]
    tcltest::configure -testdir $here -singleproc 1 -verbose {pass error} {*}[lrange $argv 2 end] -file $file
    tcltest::runAllTests
    exit 0
}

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
# Files and workers
# ----------------------------------------------------------------------------
# -file selects files by pattern, as in tcltest; every other option goes to
# the children.
source [file join $root sizer design.tcl]
set patterns *.test
set options {}
foreach {key value} $argv {
    if {$key eq "-file"} {
        set patterns $value
    } else {
        lappend options $key $value
    }
}
set files {}
foreach pattern $patterns {
    lappend files {*}[glob -nocomplain -directory $here -tails $pattern]
}
set files [lsort -unique $files]
set workers [::nq::workers]

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# Files run in child processes, as many at once as there are workers. The
# output of each is kept whole and printed in file order at the end.
set queue   $files
set running 0
set died    {}

proc start {file} {
    global here options running
    set command [list [info nameofexecutable] [file join $here all.tcl] -child $file {*}$options]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $file]
    incr running
    puts "own tests: $file"
    flush stdout
}

proc collect {channel file} {
    global output died running
    append output($file) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend died "$file: $message"
    }
    incr running -1
}

while {[llength $queue] > 0 || $running > 0} {
    while {$running < $workers && [llength $queue] > 0} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}

set text ""
foreach file $files {
    append text $output($file)
}

# One log a run, so that two runs in one tree never share a file
set progress_log [file join $root build tests.[pid].log]
file mkdir [file dirname $progress_log]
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

# A source file that failed to load runs no test and shows no FAILED line,
# and a child that died reports no summary.
set broken [regexp -all {Test files exiting with errors} $text]
foreach file $files {
    if {![regexp {Sourced \d+ Test Files} $output($file)] && [lsearch -glob $died "$file: *"] < 0} {
        lappend died "$file: no summary"
    }
}
set broken [expr {$broken + [llength $died]}]

puts ""
puts "own tests: [llength $passed] passed, [llength $real] failed, [llength $listed] listed misses"
foreach name $listed {
    puts "  listed miss $name: [dict get $misses $name]"
}
foreach name $real {
    puts "  failed $name"
}
foreach entry $died {
    puts "  broken $entry"
}
set counts [file join $root build tests.counts]
set handle [open $counts w]
puts $handle "[llength $passed] [expr {[llength $real] + $broken}] [llength $listed]"
close $handle
if {[llength $real] > 0 || $broken > 0 || [llength $passed] == 0} {
    exit 1
}
exit 0
