# ----------------------------------------------------------------------------
# headroom.test: follow-row attempts and their run records
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root sizer headroom.tcl]

proc made_up_tables {name} {
    set folder [scratch $name]
    file copy [file join $::cases feasibility_tt_27.tsv] [file join $folder tt_27.tsv]
    return $folder
}

proc made_up_devices {} {
    ::nq::feasibility::devices [file join $::cases feasibility_ccii.spice]
}

# Run folder holding a case log as its run.log
proc run_of {folder log} {
    file mkdir $folder
    file copy -force [file join $::cases $log] [file join $folder run.log]
    return $folder
}

# Made-up runs of one case, every log the same unless named
proc case_runs {runs name {logs {}}} {
    foreach run [::nq::headroom::run_names] {
        set log [expr {[string match scan_* $run] ? "feasibility_scan_ok.txt" : "headroom_follow_ok.txt"}]
        if {[dict exists $logs $run]} {
            set log [dict get $logs $run]
        }
        run_of [file join $runs $name $run] $log
    }
}

proc solved {err} {
    dict create solved 1 err_pct $err rx_kohm 5.0 iq_ua 0.6 vag_mv 250.0
}

proc unsolved {} {
    dict create solved 0 reason "dynamic gmin stepping failed"
}

proc near {value hand} {
    expr {abs($value - $hand) <= 1e-3 * abs($hand)}
}

# ----------------------------------------------------------------------------
# Replica windows
# ----------------------------------------------------------------------------
# Made-up curves of feasibility_tt_27.tsv, M1 of 6 x 4 um and M3 of 10 x 4 um,
# 27 C and 0.4 V:
#   4 UT        = 0.103460 V
#   VSG low     = 0.163460 V, 24 um x 1 pA/um x 10^(0.163460/0.08) = 2.65129 nA
#   VSG high    = 0.236540 V, 24 um x 1 pA/um x 10^(0.236540/0.08) = 21.7253 nA
#   VGS M3      = 0.296540 V, 40 um x 1 pA/um x 10^(0.296540/0.10) = 36.9371 nA
test headroom-1.1 {window at 27 C and 0.4 V against a hand calculation} -body {
    set entry [::nq::headroom::window [made_up_devices] [made_up_tables headroom-1.1] 27 0.4]
    set wrong {}
    foreach {key hand} {vsg_low 0.163460 vsg_high 0.236540 vgs_mirror 0.296540
                        current_low 2.65129e-9 current_high 21.7253e-9 current_mirror 36.9371e-9} {
        if {![near [dict get $entry $key] $hand]} {
            lappend wrong "$key [dict get $entry $key] hand $hand"
        }
    }
    set wrong
} -result {}

test headroom-1.2 {a window that lies above the table fails} -body {
    ::nq::headroom::window [made_up_devices] [made_up_tables headroom-1.2] 27 0.6
} -returnCodes error -match glob -result {lookup of vgs = 0.4365* outside the table for pfet dtmos*}

test headroom-1.3 {ratio takes the coldest and hottest window in either order} -body {
    set cold {current_low 0.03e-9 current_high 4.0e-9}
    set warm {current_low 9.0e-9  current_high 70e-9}
    set hot  {current_low 160e-9  current_high 360e-9}
    set forward [::nq::headroom::ratios [dict create -40 $cold 27 $warm 85 $hot]]
    set backward [::nq::headroom::ratios [dict create 85 $hot 27 $warm -40 $cold]]
    list [format %.2f [dict get $forward needed]] [format %.2f [dict get $backward needed]] \
         [format %.4f [dict get $forward ptat]] [format %.4f [dict get $backward ptat]]
} -result {40.00 40.00 1.5361 1.5361}

test headroom-1.4 {laws: PTAT over temperature, mirror and window at -40 C only} -body {
    set windows [dict create -40 {current_high 4.66e-9 current_mirror 14.6e-9}]
    set laws [::nq::headroom::laws $windows]
    list [format %.4g [dict get $laws ptat -40]] [format %.4g [dict get $laws ptat 85]] \
         [dict get $laws mirror -40] [dict get $laws mirror 85] \
         [dict get $laws window -40] [dict get $laws window 27]
} -result {7.768e-08 1.193e-07 14.6e-9 100e-9 4.66e-9 100e-9}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
test headroom-2.1 {40 runs are planned and 41 are refused} -body {
    list [::nq::headroom::check_count 40] [catch {::nq::headroom::check_count 41} message] $message
} -result {40 1 {headroom: 41 runs planned, more than 40}}

test headroom-2.2 {fingers factor: 2 is taken and 1 is refused} -body {
    set design [::nq::design::load [file join $::cases headroom_sized.tcl]]
    set doubled [::nq::headroom::density_variant $design 2]
    list [dict get $doubled cell ccii device M1 fingers] [dict get $doubled cell ccii device M2 fingers] \
         [dict get $doubled cell ccii device M3 fingers] \
         [catch {::nq::headroom::density_variant $design 1} message] $message
} -result {12 12 11 1 {fingers factor '1' is not a whole number of 2 or more}}

test headroom-2.3 {a fraction is refused as a fingers factor} -body {
    set design [::nq::design::load [file join $::cases headroom_sized.tcl]]
    ::nq::headroom::density_variant $design 2.5
} -returnCodes error -result {fingers factor '2.5' is not a whole number of 2 or more}

test headroom-2.4 {96 fingers are taken and 102 are refused} -body {
    set design [::nq::design::load [file join $::cases headroom_sized.tcl]]
    list [dict get [::nq::headroom::density_variant $design 16] cell ccii device M1 fingers] \
         [catch {::nq::headroom::density_variant $design 17} message] $message
} -result {96 1 {M1 would need 102 fingers, more than 100}}

# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------
test headroom-3.1 {a clean follow log gives its figures} -body {
    set folder [run_of [file join [scratch headroom-3.1] run] headroom_follow_ok.txt]
    ::nq::headroom::follow_outcome $folder
} -result {solved 1 err_pct 4.25 rx_kohm 4.43 iq_ua 0.152 vag_mv 61.5}

test headroom-3.2 {a gmin fallback is no solution with its reason, and no figure} -body {
    set folder [run_of [file join [scratch headroom-3.2] run] headroom_follow_gmin.txt]
    set outcome [::nq::headroom::follow_outcome $folder]
    list [catch {::nq::ngspice::check_log $folder}] $outcome
} -result {1 {solved 0 reason {dynamic gmin stepping failed, true gmin stepping failed, source stepping completed}}}

test headroom-3.3 {a missing log fails, naming the file} -body {
    ::nq::headroom::follow_outcome [file join [scratch headroom-3.3] run]
} -returnCodes error -match glob -result {run log */headroom-3.3/run/run.log: file not found}

test headroom-3.4 {a garbled figure fails, naming the file} -body {
    ::nq::headroom::follow_outcome [run_of [file join [scratch headroom-3.4] run] headroom_follow_garbled.txt]
} -returnCodes error -match glob -result {ngspice run in */headroom-3.4/run/run.log: iq_ua = 0.15.2 is not a number}

test headroom-3.5 {a missing figure fails, naming the file} -body {
    ::nq::headroom::follow_outcome [run_of [file join [scratch headroom-3.5] run] headroom_follow_short.txt]
} -returnCodes error -match glob -result {run log */headroom-3.5/run/run.log: no vag_mv printed}

test headroom-3.6 {an error line other than a fallback fails, naming the file} -body {
    ::nq::headroom::follow_outcome [run_of [file join [scratch headroom-3.6] run] headroom_follow_error.txt]
} -returnCodes error -match glob -result {run log */headroom-3.6/run/run.log: Error: no such vector vag}

test headroom-3.7 {a scan with two fallbacks gives the first and the count} -body {
    ::nq::headroom::scan_outcome [run_of [file join [scratch headroom-3.7] run] headroom_scan_gmin.txt]
} -result {solved 0 reason {dynamic gmin stepping failed, true gmin stepping failed, source stepping failed (2 operating points)}}

test headroom-3.8 {a clean scan gives its lowest supply} -body {
    set outcome [::nq::headroom::scan_outcome [run_of [file join [scratch headroom-3.8] run] feasibility_scan_ok.txt]]
    list [dict get $outcome solved] [dict get $outcome lowest] [dict get $outcome scan 400]
} -result {1 400 9.9}

test headroom-3.9 {an error line after a fallback still fails, naming the file} -body {
    ::nq::headroom::follow_outcome [run_of [file join [scratch headroom-3.9] run] headroom_follow_gmin_error.txt]
} -returnCodes error -match glob -result {run log */headroom-3.9/run/run.log: Error: no such vector vag}

# ----------------------------------------------------------------------------
# Collecting the pool
# ----------------------------------------------------------------------------
test headroom-4.1 {a run the pool failed with a clean log is an error, never a figure} -body {
    set runs [scratch headroom-4.1]
    case_runs $runs base
    ::nq::headroom::collect {base {}} $runs "ngspice run in [file join $runs base tt]: child process exited abnormally"
} -returnCodes error -match glob -result {ngspice run in */base/tt: child process exited abnormally}

test headroom-4.2 {a fallback run the pool failed stays in as no solution} -body {
    set runs [scratch headroom-4.2]
    case_runs $runs base {tt headroom_follow_gmin.txt}
    set results [::nq::headroom::collect {base {}} $runs \
        "ngspice run in [file join $runs base tt]: Warning: Dynamic gmin stepping failed"]
    list [dict get $results base tt solved] [dict get $results base cold_lo err_pct] [dict get $results base scan_tt_m40 lowest]
} -result {0 4.25 400}

test headroom-4.3 {a pool message that names no run is an error} -body {
    set runs [scratch headroom-4.3]
    case_runs $runs base
    ::nq::headroom::collect {base {}} $runs "worker count '0' is not a whole number of 1 or more"
} -returnCodes error -result {headroom: worker count '0' is not a whole number of 1 or more}

# ----------------------------------------------------------------------------
# Best case and result
# ----------------------------------------------------------------------------
test headroom-5.1 {best case is the lowest error in either order} -body {
    set forward  [dict create a [dict create cold_lo [solved 353.0]] b [dict create cold_lo [solved 1.2e6]]]
    set backward [dict create b [dict create cold_lo [solved 1.2e6]] a [dict create cold_lo [solved 353.0]]]
    list [::nq::headroom::best $forward cold_lo] [::nq::headroom::best $backward cold_lo]
} -result {{a 353.0} {a 353.0}}

test headroom-5.2 {a run without a solution is never the best} -body {
    set forward  [dict create a [dict create tt [unsolved]] b [dict create tt [solved 9.0]]]
    set backward [dict create b [dict create tt [solved 9.0]] a [dict create tt [unsolved]]]
    list [::nq::headroom::best $forward tt] [::nq::headroom::best $backward tt] \
         [::nq::headroom::best [dict create a [dict create tt [unsolved]]] tt]
} -result {{b 9.0} {b 9.0} {}}

test headroom-5.3 {10.0 % holds and 10.01 % does not} -body {
    set results [dict create]
    foreach {name err} {a 10.0 b 10.01 c 3.0} {
        foreach corner [dict keys $::nq::headroom::corners] {
            dict set results $name $corner [solved $err]
        }
    }
    dict set results c cold_lo [unsolved]
    lindex [::nq::headroom::summary $results] 0
} -result {cold_lo a 10 1 1}

test headroom-5.4 {the record enters no solution with its reason, never a number} -body {
    set folder [scratch headroom-5.4]
    set netlist [file join $::cases feasibility_ccii.spice]
    set records [dict create base [dict create label "As built" netlist $netlist currents 100e-9]]
    set windows [dict create \
        -40 {ut 0.02 vsg_low 0.14 vsg_high 0.26 current_low 3e-11 current_high 4.6e-9 vgs_mirror 0.32 current_mirror 14.4e-9} \
        85  {ut 0.031 vsg_low 0.183 vsg_high 0.217 current_low 176e-9 current_high 365e-9 vgs_mirror 0.277 current_mirror 244e-9}]
    set results [dict create base [dict create cold_lo [unsolved] tt [solved 4.4] hot_lo [solved 5.9] cold_hi [solved 3.2] \
        scan_tt_m40 [dict create solved 1 scan {400 30.0 500 8.0 600 3.0} lowest 500]]]
    set path [::nq::headroom::write_rst [file join $folder runs.rst] $records $windows $results "tclsh sizer/nq.tcl headroom" ccii.tcl 2 2]
    set text [read_file $path]
    list [regexp {\* - base\n     - cold_lo\n     - no solution\n     - -\n     - -\n     - -\n     - dynamic gmin stepping failed\n} $text] \
         [regexp {generated by sizer/headroom.tcl} [lindex [split $text \n] 1]]
} -result {1 1}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
test headroom-6.1 {a missing sizing result fails, naming the file} -body {
    nq headroom -design [file join $::cases headroom_none.tcl] -out [scratch headroom-6.1]
} -match glob -result {1 {nq headroom: design */headroom_none.tcl: file not found*}}

test headroom-6.2 {a garbled sizing result fails, naming the file} -body {
    nq headroom -design [file join $::cases headroom_design_garbled.tcl] -out [scratch headroom-6.2]
} -match glob -result {1 {nq headroom: design */headroom_design_garbled.tcl: not readable as a design file*}}

cleanupTests
