# ----------------------------------------------------------------------------
# cli.test: command line, tool checks and interrupted steps
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set nq_script [file join $::root sizer nq.tcl]
set tclsh     [info nameofexecutable]

# Runs the command line with a given PATH and returns {exit-code output}.
proc nq_path {path args} {
    set code [catch {exec env PATH=$path $::tclsh $::nq_script {*}$args 2>@1} output]
    list $code [string map {"\nchild process exited abnormally" ""} $output]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Folder of links to the given tools only
proc tool_folder {folder tools} {
    set bin [file join $folder bin]
    file mkdir $bin
    foreach tool $tools {
        file link -symbolic [file join $bin $tool] [auto_execok $tool]
    }
    return $bin
}

# ----------------------------------------------------------------------------
# Usage
# ----------------------------------------------------------------------------
test cli-1.1 {help prints every step and exits 0} -body {
    lassign [nq help] code output
    list $code [string match "*tables|size|netlist|layout|views*" $output]
} -result {0 1}

test cli-1.2 {a bad option is named} -body {
    lassign [nq netlist -colour red] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {nq: unknown option '-colour' of netlist}}

test cli-1.3 {an unknown step is named} -body {
    lassign [nq feasibility] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {nq: unknown step 'feasibility'}}

test cli-1.4 {an option without its value is named} -body {
    lassign [nq layout -design] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {nq: option -design of layout needs a value}}

test cli-1.5 {no step at all} -body {
    lassign [nq] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {nq: no step given}}

test cli-1.6 {views is listed and stops as not built} -body {
    lassign [nq views] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {nq views: this step is not built yet}}

# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------
test cli-2.1 {NQ_WORKERS sets the worker count} -setup {
    set saved [array get ::env NQ_WORKERS]
} -body {
    set ::env(NQ_WORKERS) 3
    ::nq::workers
} -cleanup {
    unset -nocomplain ::env(NQ_WORKERS)
    array set ::env $saved
} -result 3

test cli-2.2 {a worker count of 0 or a word is refused} -setup {
    set saved [array get ::env NQ_WORKERS]
} -body {
    set result {}
    foreach value {0 two} {
        set ::env(NQ_WORKERS) $value
        catch {::nq::workers} message
        lappend result $message
    }
    set result
} -cleanup {
    unset -nocomplain ::env(NQ_WORKERS)
    array set ::env $saved
} -result {{NQ_WORKERS = '0' is not a whole number of 1 or more} {NQ_WORKERS = 'two' is not a whole number of 1 or more}}

test cli-2.3 {without NQ_WORKERS the machine's cores} -setup {
    set saved [array get ::env NQ_WORKERS]
    unset -nocomplain ::env(NQ_WORKERS)
} -body {
    expr {[::nq::workers] == [exec nproc]}
} -cleanup {
    array set ::env $saved
} -result 1

# ----------------------------------------------------------------------------
# Missing tools
# ----------------------------------------------------------------------------
test cli-3.1 {tables without ngspice names it and leaves the tables} -body {
    set folder [scratch cli-3.1]
    set bin [tool_folder $folder {bash setpriv}]
    set old [write_file [file join $folder tables tt_27.tsv] "previous\n"]
    lassign [nq_path $bin tables -out $folder] code output
    list $code $output [read_file $old] [glob -tails -directory [file join $folder tables] *]
} -result {1 {nq tables: ngspice is not on the PATH, and the tables step needs it} {previous
} tt_27.tsv}

test cli-3.2 {size without setpriv names it and leaves the result} -body {
    set folder [scratch cli-3.2]
    set bin [tool_folder $folder {bash ngspice}]
    set old [write_file [file join $folder build size ccii.tcl] "# previous result\n"]
    lassign [nq_path $bin size -out $folder] code output
    list $code $output [read_file $old]
} -result {1 {nq size: setpriv is not on the PATH, and the size step needs it} {# previous result
}}

test cli-3.3 {layout without magic names it and leaves the layout} -body {
    set folder [scratch cli-3.3]
    set bin [tool_folder $folder {bash ngspice setpriv}]
    set old [write_file [file join $folder build mag ccii.mag] "previous\n"]
    lassign [nq_path $bin layout -out $folder -design [file join $::root build size ccii.tcl]] code output
    list $code $output [read_file $old]
} -result {1 {nq layout: magic is not on the PATH, and the layout step needs it} {previous
}}

# ----------------------------------------------------------------------------
# Bad inputs lead with their file
# ----------------------------------------------------------------------------
test cli-4.1 {a missing target names the design file} -body {
    set folder [scratch cli-4.1]
    set old [write_file [file join $folder build size ccii.tcl] "# previous result\n"]
    set design [file join $folder target_missing.tcl]
    set lines [lsearch -all -inline -not -regexp [split [read_file [file join $::root design default.tcl]] \n] {^\s+cold_vdd\s}]
    write_file $design [join $lines \n]
    lassign [nq size -design $design -out $folder] code output
    set output [string map {"\nchild process exited abnormally" ""} $output]
    list $code [expr {$output eq "nq size: design $design: target cold_vdd is missing"}] [read_file $old]
} -result {1 1 {# previous result
}}

test cli-4.2 {a bad target value names the design file} -body {
    set design [::nq::design::load [file join $::root design default.tcl] 0]
    dict set design target ccii bias_current -1
    ::nq::ccii::number $design bias_current
} -returnCodes error -match glob -result {size: design */design/default.tcl: target bias_current = '-1' is not a positive number}

test cli-4.3 {a target from a dict without a file has no prefix} -body {
    ::nq::ccii::target {target {ccii {}}} load
} -returnCodes error -result {size: target load is missing}

test cli-4.4 {a truncated table is named before any device} -body {
    set folder [scratch cli-4.4]
    file copy [file join $::cases table_truncated.tsv] [file join $folder tt_27.tsv]
    ::nq::ccii::point $folder tt 27 pfet dtmos 2 vgs 0.2 M1
} -returnCodes error -match glob -result {table */cli-4.4/tt_27.tsv: curve * ends at VGS 0.205, not at 0.22}

test cli-4.5 {a truncated table stops size with the file first} -body {
    set folder [scratch cli-4.5]
    foreach part {sizer design benches} {
        file copy [file join $::root $part] [file join $folder $part]
    }
    file mkdir [file join $folder tables]
    file copy [file join $::cases table_truncated.tsv] [file join $folder tables tt_m40.tsv]
    set old [write_file [file join $folder build size ccii.tcl] "# previous result\n"]
    set code [catch {exec $::tclsh [file join $folder sizer nq.tcl] size -out $folder 2>@1} output]
    set output [string map {"\nchild process exited abnormally" ""} $output]
    list $code [string match "nq size: table $folder/tables/tt_m40.tsv: curve * ends at VGS 0.205, not at 0.22" $output] [read_file $old]
} -result {1 1 {# previous result
}}

# ----------------------------------------------------------------------------
# Interrupted table step
# ----------------------------------------------------------------------------
# The fake ngspice holds three runs open. Killing the sizer must end them,
# and no table may be written or left half-written.
proc alive {pid} {
    expr {![catch {exec kill -0 $pid}]}
}

test cli-5.1 {killing the table step ends its runs and keeps the tables} -body {
    set folder [scratch cli-5.1]
    set bin [file join $folder bin]
    file mkdir $bin
    file link -symbolic [file join $bin ngspice] [file join $::cases fake_ngspice.sh]
    set pids [file join $folder pids]
    file mkdir $pids
    set old [write_file [file join $folder tables tt_27.tsv] "previous\n"]
    set pipe [open |[list env PATH=$bin:$::env(PATH) NQ_WORKERS=3 NQ_FAKE_PIDS=$pids \
        $::tclsh $::nq_script tables -out $folder 2>@1] r]
    set sizer [pid $pipe]
    for {set poll 0} {$poll < 400 && [llength [glob -nocomplain -directory $pids *.pid]] < 3} {incr poll} {
        after 50
    }
    set started [llength [glob -nocomplain -directory $pids *.pid]]
    exec kill $sizer
    catch {close $pipe}
    set runs {}
    foreach path [glob -nocomplain -directory $pids *.pid] {
        lappend runs [string trim [read_file $path]]
    }
    for {set poll 0} {$poll < 400 && [llength [lmap run $runs {expr {[alive $run] ? $run : [continue]}}]] > 0} {incr poll} {
        after 50
    }
    set left [lmap run $runs {expr {[alive $run] ? $run : [continue]}}]
    list $started [llength $left] [read_file $old] [glob -tails -directory [file join $folder tables] *]
} -cleanup {
    foreach run [lmap run $runs {expr {[alive $run] ? $run : [continue]}}] {
        catch {exec kill $run}
    }
} -result {3 0 {previous
} tt_27.tsv}

test cli-5.2 {a written file replaces the old one whole} -body {
    set folder [scratch cli-5.2]
    set path [write_file [file join $folder table.tsv] "previous\n"]
    ::nq::write_text $path "new\n"
    list [read_file $path] [glob -tails -directory $folder *]
} -result {{new
} table.tsv}

cleanupTests
