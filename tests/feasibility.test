# ----------------------------------------------------------------------------
# feasibility.test: follow-row supply map and its parts
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root studies feasibility feasibility.tcl]

proc made_up_tables {name} {
    set folder [scratch $name]
    file copy [file join $::cases feasibility_tt_27.tsv] [file join $folder tt_27.tsv]
    return $folder
}

proc scan_of {pairs} {
    set scan [dict create]
    foreach {step value} $pairs {
        dict set scan $step $value
    }
    return $scan
}

proc reversed {pairs} {
    set result {}
    foreach {step value} $pairs {
        set result [linsert $result 0 $step $value]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Table estimate
# ----------------------------------------------------------------------------
# Made-up curves: pfet DTMOS 1 pA/um x 10^(VGS/80 mV), nfet 1 pA/um x
# 10^(VGS/100 mV), L = 2 um. At 100 nA, M1 of 6 x 4 um and M3 of 10 x 4 um:
#   VSG  = 0.08 log10(4166.67) = 0.289583 V
#   VGS3 = 0.10 log10(2500)    = 0.339794 V
#   4 UT = 4 / 38.6619         = 0.103461 V at 27 C
#   sink   = 0.289583 + 0.103461 + 0.060 = 0.453044 V (binding)
#   mirror = 0.339794 + 0.103461         = 0.443255 V
#   bare   = max(0.349583, 0.339794)     = 0.349583 V
test feasibility-1.1 {table estimate at tt 27 C against a hand calculation} -body {
    set devices [::nq::feasibility::devices [file join $::cases feasibility_ccii.spice]]
    set entry [::nq::feasibility::estimate $devices [made_up_tables feasibility-1.1] tt 27 100e-9]
    set wrong {}
    foreach {key hand} {vsg 0.289583 vgs3 0.339794 estimate 0.453044 bare 0.349583 source 0.126122} {
        if {abs([dict get $entry $key] - $hand) > 5e-6} {
            lappend wrong "$key [dict get $entry $key] hand $hand"
        }
    }
    list $wrong [dict get $entry binding]
} -result {{} sink}

test feasibility-1.2 {fingers and body read from the netlist} -body {
    set devices [::nq::feasibility::devices [file join $::cases feasibility_ccii.spice]]
    lmap device {M1 M3 M4} {
        list [dict get $devices $device fingers] [dict get $devices $device body] [dict get $devices $device l]
    }
} -result {{6 dtmos 2} {10 rail 2} {1 rail 2}}

test feasibility-1.3 {a density below the table is an error, never a guess} -body {
    set devices [::nq::feasibility::devices [file join $::cases feasibility_ccii.spice]]
    ::nq::feasibility::estimate $devices [made_up_tables feasibility-1.3] tt 27 1e-12
} -returnCodes error -match glob -result {lookup of id_w = * outside the table*}

# ----------------------------------------------------------------------------
# Lowest holding supply, both orders
# ----------------------------------------------------------------------------
test feasibility-2.1 {a dip that recovers does not count} -body {
    set pairs {300 50.0 325 8.0 350 12.0 375 9.0 400 7.0}
    list [::nq::feasibility::lowest [scan_of $pairs]] [::nq::feasibility::lowest [scan_of [reversed $pairs]]]
} -result {375 375}

test feasibility-2.2 {a pass only at the top counts} -body {
    set pairs {300 80.0 325 40.0 350 20.0 375 11.0 400 9.5}
    list [::nq::feasibility::lowest [scan_of $pairs]] [::nq::feasibility::lowest [scan_of [reversed $pairs]]]
} -result {400 400}

test feasibility-2.3 {a failing top step gives none} -body {
    set pairs {300 4.0 325 3.0 350 2.0 375 1.0 400 25.0}
    list [::nq::feasibility::lowest [scan_of $pairs]] [::nq::feasibility::lowest [scan_of [reversed $pairs]]]
} -result {none none}

test feasibility-2.4 {10.0 % holds and 10.01 % fails} -body {
    list [::nq::feasibility::lowest [scan_of {575 10.01 600 10.0}]] \
         [::nq::feasibility::lowest [scan_of {575 10.0 600 10.0}]] \
         [::nq::feasibility::lowest [scan_of {575 10.0 600 10.01}]]
} -result {600 575 none}

# ----------------------------------------------------------------------------
# Scan result files
# ----------------------------------------------------------------------------
test feasibility-3.1 {a good scan file is read and judged} -body {
    set scan [::nq::feasibility::read_scan [file join $::cases feasibility_scan_ok.txt]]
    list [dict size $scan] [dict get $scan 400] [::nq::feasibility::lowest $scan]
} -result {13 9.9 400}

test feasibility-3.2 {a missing scan file fails, naming it} -body {
    ::nq::feasibility::read_scan [file join $::cases feasibility_scan_none.txt]
} -returnCodes error -match glob -result {scan result */feasibility_scan_none.txt: file not found}

test feasibility-3.3 {a garbled figure fails, naming the file} -body {
    ::nq::feasibility::read_scan [file join $::cases feasibility_scan_garbled.txt]
} -returnCodes error -match glob -result {scan result */feasibility_scan_garbled.txt: err_425 = '8.2.1' is not a number}

test feasibility-3.4 {a scan with missing steps fails, naming the file} -body {
    ::nq::feasibility::read_scan [file join $::cases feasibility_scan_short.txt]
} -returnCodes error -match glob -result {scan result */feasibility_scan_short.txt: no error figure at 500, 525, 550, 575 mV}

test feasibility-3.5 {an ngspice error line fails the scan} -body {
    set folder [scratch feasibility-3.5]
    set path [file join $folder run.log]
    set handle [open $path w]
    puts $handle "[read_file [file join $::cases feasibility_scan_ok.txt]]Error: no such vector x"
    close $handle
    ::nq::feasibility::read_scan $path
} -returnCodes error -match glob -result {scan result *run.log: Error: no such vector x}

# ----------------------------------------------------------------------------
# Stand-in file
# ----------------------------------------------------------------------------
# 35.7 nA exp(0.01109 (T - 27)): 35.7 nA at 27 C, 35.7 exp(-0.74303) =
# 16.981 nA at -40 C and 35.7 exp(0.64322) = 67.923 nA at 85 C.
test feasibility-4.1 {the stand-in file gives fingers and law} -body {
    set entry [::nq::feasibility::standin [file join $::cases standin_law.sp]]
    list [dict get $entry fingers] [dict get $entry current] [dict get $entry tc] \
        [format %.3f [expr {1e9 * [::nq::feasibility::standin_current $entry -40]}]] \
        [format %.3f [expr {1e9 * [::nq::feasibility::standin_current $entry 85]}]]
} -result {12 3.57e-08 0.01109 16.981 67.923}

test feasibility-4.2 {a stand-in without its sink law fails, naming the file} -body {
    ::nq::feasibility::standin [file join $::cases standin_no_law.sp]
} -returnCodes error -match glob -result {VAG stand-in */standin_no_law.sp: no replica fingers or no sink law}

test feasibility-4.3 {a missing stand-in file fails, naming it} -body {
    ::nq::feasibility::standin [file join $::cases standin_none.sp]
} -returnCodes error -match glob -result {VAG stand-in */standin_none.sp: file not found}

test feasibility-4.4 {a fixed-current copy keeps the replica and takes the current} -body {
    set entry [::nq::feasibility::standin [file join $::cases standin_law.sp]]
    set text [::nq::feasibility::fixed_standin $entry 4.66e-9]
    list [regexp -all -line {^XR\d+ } $text] [lindex [regexp -line -inline {^BSINK.*$} $text] 0]
} -result {12 {BSINK VAG 0 I = 4.66e-09}}

# Same made-up curves, a stand-in of 3 fingers at 100 nA: the replica runs
# 8.3333 nA/um, so M1 carries 6 x 4 x 8.3333 = 200 nA and M3 5 nA/um.
#   VSG  = 0.08 log10(8333.33) = 0.313666 V
#   VGS3 = 0.10 log10(5000)    = 0.369897 V
#   sink   = 0.313666 + 0.103461 + 0.060 = 0.477127 V (binding)
#   mirror = 0.369897 + 0.103461         = 0.473358 V
test feasibility-4.5 {estimate with a replica of its own finger count} -body {
    set devices [::nq::feasibility::devices [file join $::cases feasibility_ccii.spice]]
    set entry [::nq::feasibility::estimate $devices [made_up_tables feasibility-4.5] tt 27 {fingers 3 current 100e-9}]
    set wrong {}
    foreach {key hand} {vsg 0.313666 vgs3 0.369897 estimate 0.477127} {
        if {abs([dict get $entry $key] - $hand) > 5e-6} {
            lappend wrong "$key [dict get $entry $key] hand $hand"
        }
    }
    list $wrong [dict get $entry binding]
} -result {{} sink}

# ----------------------------------------------------------------------------
# Supply scan deck on the six-port CCII
# ----------------------------------------------------------------------------
# The series stub gives X = Y through 1 kohm, so its error into 100 kohm
# is 1 - 100/101 = 0.990 % at every supply.
test feasibility-5.1 {the scan deck runs on a six-port CCII with the stand-in} -body {
    set folder [scratch feasibility-5.1]
    set stub [file join $::cases ccii_series.spice]
    set header [::nq::ngspice::header tt 27 0.5 [list $stub] {rseries 1k}]
    ::nq::feasibility::write_bench $folder $::nq::feasibility::scan $header [file join $::cases standin_law.sp]
    ::nq::ngspice::pool [list $folder] 1 feasibility-5.1
    set scan [::nq::feasibility::read_scan [file join $folder run.log]]
    list [dict size $scan] [format %.3f [dict get $scan 400]]
} -result {13 0.990}

test feasibility-5.2 {a fixed current is written into the run folder} -body {
    set folder [scratch feasibility-5.2]
    set header [::nq::ngspice::header tt 27 0.5 [list [file join $::cases ccii_series.spice]] {rseries 1k}]
    ::nq::feasibility::write_bench $folder $::nq::feasibility::scan $header [file join $::cases standin_law.sp] 50e-9
    list [regexp -all -line {^BSINK VAG 0 I = 5e-08$} [read_file [file join $folder vag_standin.sp]]] \
         [regexp -all -line "^\\.include .*[file join $folder vag_standin.sp]\$" [read_file [file join $folder deck.sp]]]
} -result {1 1}

# ----------------------------------------------------------------------------
# Corners of the lock
# ----------------------------------------------------------------------------
# Writes the made-up lock with one change into a scratch folder. A change
# that finds nothing to replace is an error, so the base is never tested
# by mistake.
proc lock_variant {name from to} {
    set text [read_file [file join $::cases lock_corners.toml]]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "lock_corners.toml holds no '$from'"
    }
    ::nq::write_text [file join [scratch $name] lock.toml] $changed
}

test feasibility-6.1 {the map covers the corners of the lock, each with its tables} -body {
    set path [file join $::root signoff nervequad.limits.toml]
    set text [read_file $path]
    set held_temps {}
    foreach {-> temp} [regexp -all -inline -line {^temp\s*=\s*(\S+)\s*$} $text] {
        lappend held_temps $temp
    }
    set held_processes {}
    foreach {-> process} [regexp -all -inline -line {^process\s*=\s*"(\w+)"\s*$} $text] {
        lappend held_processes $process
    }
    lassign [::nq::feasibility::grid $path] processes temps
    set lock_processes [lrange $processes 0 [expr {[llength [lsort -unique $held_processes]] - 1}]]
    set missing {}
    foreach process $processes {
        foreach temp $temps {
            set table [file join $::root tables [::nq::gmid::table_name $process $temp]]
            if {![file readable $table]} {
                lappend missing [file tail $table]
            }
        }
    }
    list [expr {[llength $held_temps] > 0}] \
         [expr {$temps eq [lsort -integer -unique $held_temps]}] \
         [expr {[lsort $lock_processes] eq [lsort -unique $held_processes]}] \
         [expr {[lsort $processes] eq [lsort $::nq::gmid::corners]}] $missing
} -result {1 1 1 1 {}}

test feasibility-6.2 {lock processes come first, then the skew corners of the tables} -body {
    ::nq::feasibility::grid [file join $::cases lock_corners.toml]
} -result {{ss tt ff sf fs} {-40 27 85}}

test feasibility-6.3 {a lock temperature just past the tables fails, naming it} -body {
    lmap temp {84 86 170} {
        set path [lock_variant feasibility-6.3-$temp "temp    = 85" "temp    = $temp"]
        list [catch {::nq::feasibility::grid $path} message] [string match "lock $path: temperature $temp C has no gm/ID tables*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

test feasibility-6.4 {a lock process without tables fails, naming it} -body {
    set path [lock_variant feasibility-6.4 {process = "ss"} {process = "xx"}]
    ::nq::feasibility::grid $path
} -returnCodes error -match glob -result {lock */lock.toml: process xx has no gm/ID tables (tables at tt, ss, ff, sf, fs)}

test feasibility-6.5 {a missing lock fails, naming it} -body {
    ::nq::feasibility::grid [file join $::cases lock_none.toml]
} -returnCodes error -match glob -result {lock */lock_none.toml: file not found}

test feasibility-6.6 {a temperature that is not a whole number fails} -body {
    lmap value {-40.5 cold} {
        set path [lock_variant feasibility-6.6 "temp    = -40" "temp    = $value"]
        list [catch {::nq::feasibility::grid $path} message] [string match "lock $path: corner cold: temp = '$value' is not a whole number" $message]
    }
} -result {{1 1} {1 1}}

test feasibility-6.7 {a corner line that does not read fails, naming the line} -body {
    set path [lock_variant feasibility-6.7 "vdd     = 0.6" "vdd 0.6"]
    ::nq::feasibility::grid $path
} -returnCodes error -match glob -result {lock */lock.toml: line 22: 'vdd 0.6' does not read as key = value}

test feasibility-6.8 {a corner without its temperature fails} -body {
    set path [lock_variant feasibility-6.8 "temp    = 27\n" ""]
    ::nq::feasibility::grid $path
} -returnCodes error -match glob -result {lock */lock.toml: corner at line 25 has no temp}

test feasibility-6.9 {a lock without corners fails} -body {
    set path [lock_variant feasibility-6.9 {[[corner]]} {[[spec]]}]
    ::nq::feasibility::grid $path
} -returnCodes error -result "lock [file join $::root build test feasibility-6.9 lock.toml]: no \[\[corner\]\] table"

test feasibility-6.10 {a key given twice in a corner fails} -body {
    set path [lock_variant feasibility-6.10 "temp    = 27\n" "temp    = 27\ntemp    = 85\n"]
    ::nq::feasibility::grid $path
} -returnCodes error -match glob -result {lock */lock.toml: line 30: temp given twice}

test feasibility-6.11 {a supply that is not a number fails} -body {
    set path [lock_variant feasibility-6.11 "vdd     = 0.5" "vdd     = 0.5V"]
    ::nq::feasibility::grid $path
} -returnCodes error -match glob -result {lock */lock.toml: corner mid: vdd = '0.5V' is not a number}

# ----------------------------------------------------------------------------
# Rows of the record
# ----------------------------------------------------------------------------
proc made_up_result {} {
    dict create \
        {tt 27} {vsg 0.185 vgs3 0.207 ut 0.025852 estimate 0.349 binding sink bare 0.245 source 0.022
                 current 3.57e-8 scan {400 6.64 425 6.5} lowest 350} \
        {ff 85} {outside {lookup of id_w = 1e-15 outside the table} current 6.8e-8 scan {400 18.5 425 18.0} lowest none}
}

test feasibility-7.1 {an outside entry gives an outside row, an estimate a full one} -body {
    ::nq::feasibility::rows [made_up_result]
} -result {{tt 27 185 207 103 349 sink 245 22 6.64 0.350} {ff 85 - - - - outside - - 18.5 none}}

test feasibility-7.2 {the record holds both rows and the command that made it} -body {
    set path [file join [scratch feasibility-7.2] feasibility.rst]
    ::nq::feasibility::write_rst $path [made_up_result] "tclsh studies/feasibility/feasibility.tcl" "made-up entries" 8 3
    set text [read_file $path]
    list [string match "*written by ``tclsh studies/feasibility/feasibility.tcl`` from made-up entries, run on * on 8 cores with 3 workers.*" $text] \
         [string match "*   \\* - ff\n     - 85\n     - -\n     - -\n     - -\n     - -\n     - outside\n     - -\n     - -\n     - 18.5\n     - none\n*" $text] \
         [string match "*   \\* - tt\n     - 27\n     - 185\n*     - sink\n*" $text]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Errors of the map
# ----------------------------------------------------------------------------
# Made-up curves: the pfet starts at 1.7783e-11 A/um, so 6 fingers of 4 um
# leave it below 4.26792e-10 A. The nfet ends at 1e-8 A/um, which M3 of
# 10 x 4 um reaches at 4e-7 A through M1.
test feasibility-8.1 {only a density 0.1 % past either end of the table is outside} -body {
    set devices [::nq::feasibility::devices [file join $::cases feasibility_ccii.spice]]
    set tables [made_up_tables feasibility-8.1]
    lmap current {4.2637e-10 4.2722e-10 3.996e-7 4.004e-7} {
        set point [::nq::feasibility::point $devices $tables tt 27 [dict create fingers 6 current $current]]
        if {[dict exists $point outside]} {
            regexp -inline {for \S+ \S+} [dict get $point outside]
        } else {
            list inside
        }
    }
} -result {{{for pfet dtmos}} inside inside {{for nfet rail}}}

test feasibility-8.2 {a zero sink current stops the estimate} -body {
    set devices [::nq::feasibility::devices [file join $::cases feasibility_ccii.spice]]
    ::nq::feasibility::point $devices [made_up_tables feasibility-8.2] tt 27 {fingers 6 current 0}
} -returnCodes error -result {lookup of id_w needs a positive value}

test feasibility-8.3 {a missing table stops the map before any run, naming the file} -body {
    set runs [file join [scratch feasibility-8.3] runs]
    set code [catch {
        ::nq::feasibility::map [file join $::cases feasibility_ccii.spice] [file join $::cases standin_law.sp] \
            [made_up_tables feasibility-8.3-tables] $runs 1 {tt} {27 85}
    } message]
    list $code [string match "table */feasibility-8.3-tables/tt_85.tsv: file not found" $message] [file exists $runs]
} -result {1 1 0}

test feasibility-8.4 {a garbled table stops the map, naming the file} -body {
    set tables [scratch feasibility-8.4]
    file copy [file join $::cases table_garbled.tsv] [file join $tables tt_27.tsv]
    ::nq::feasibility::map [file join $::cases feasibility_ccii.spice] [file join $::cases standin_law.sp] \
        $tables [file join $tables runs] 1 {tt} {27}
} -returnCodes error -match glob -result {table */feasibility-8.4/tt_27.tsv: line *}

test feasibility-8.5 {a missing netlist stops the map, naming it} -body {
    set folder [scratch feasibility-8.5]
    ::nq::feasibility::map [file join $::cases feasibility_none.spice] [file join $::cases standin_law.sp] \
        [made_up_tables feasibility-8.5-tables] [file join $folder runs] 1 {tt} {27}
} -returnCodes error -match glob -result {netlist */feasibility_none.spice: file not found}

test feasibility-8.6 {a table without the unit's curve stops the map} -body {
    set folder [scratch feasibility-8.6]
    file copy [file join $::cases table_small.tsv] [file join $folder tt_27.tsv]
    ::nq::feasibility::map [file join $::cases feasibility_ccii.spice] [file join $::cases standin_law.sp] \
        $folder [file join $folder runs] 1 {tt} {27}
} -returnCodes error -match glob -result {table tt_27.tsv: no curve for pfet dtmos L=2 VDS=0.2}

# One scan of the made-up netlist with a 1 pA sink, about 5 s of ngspice
test feasibility-8.7 {a density below the table still gives an outside row} -body {
    set folder [scratch feasibility-8.7]
    set result [::nq::feasibility::map [file join $::cases feasibility_ccii.spice] [file join $::cases standin_tiny.sp] \
        [made_up_tables feasibility-8.7-tables] [file join $folder runs] 1 {tt} {27} feasibility-8.7]
    list [string match "lookup of id_w = * outside the table for pfet dtmos*" [dict get $result {tt 27} outside]] \
         [dict size [dict get $result {tt 27} scan]] [lrange [lindex [::nq::feasibility::rows $result] 0] 0 8]
} -result {1 13 {tt 27 - - - - outside - -}}

# ----------------------------------------------------------------------------
# Study command line
# ----------------------------------------------------------------------------
proc study {args} {
    set code [catch {exec tclsh [file join $::root studies feasibility feasibility.tcl] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

test feasibility-9.1 {more than one argument stops the study with its usage} -body {
    study a.tcl b.tcl
} -result {2 {usage: tclsh studies/feasibility/feasibility.tcl ?DESIGN?}}

test feasibility-9.2 {a missing design stops the study and leaves the record alone} -body {
    set record [file join $::root doc feasibility.rst]
    set before [read_file $record]
    lassign [study [file join $::cases no_such_design.tcl]] status output
    list $status [string match "feasibility: design */no_such_design.tcl: file not found" $output] [expr {[read_file $record] eq $before}]
} -result {1 1 1}

test feasibility-9.3 {the sizer has no feasibility step} -body {
    lassign [nq feasibility] code output
    list $code [string match "nq: unknown step 'feasibility'\nusage: tclsh sizer/nq.tcl tables|size|netlist|layout|views *" $output]
} -result {1 1}

cleanupTests
