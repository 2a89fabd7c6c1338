# ----------------------------------------------------------------------------
# feasibility.test: follow-row supply map and its parts
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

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

cleanupTests
