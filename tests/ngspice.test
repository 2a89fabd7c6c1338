# ----------------------------------------------------------------------------
# ngspice.test: figure reading from run logs
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc log_with {name text} {
    set folder [scratch $name]
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

test ngspice-1.1 {figures are read by name} -body {
    ::nq::ngspice::figures [log_with ngspice-1.1 "Circuit: x\nerr_pct = 4.12\nrx_kohm = -6.2e+00\n"]
} -result {err_pct 4.12 rx_kohm -6.2e+00}

test ngspice-1.2 {an ngspice error fails the run} -body {
    ::nq::ngspice::figures [log_with ngspice-1.2 "err_pct = 4.1\nError: no such vector x\n"]
} -returnCodes error -match glob -result {*Error: no such vector x}

test ngspice-1.3 {a garbled figure fails} -body {
    ::nq::ngspice::figures [log_with ngspice-1.3 "err_pct = 4.1.2\n"]
} -returnCodes error -match glob -result {*err_pct = 4.1.2 is not a number}

test ngspice-1.4 {a log with no figure fails} -body {
    ::nq::ngspice::figures [log_with ngspice-1.4 "Circuit: x\n"]
} -returnCodes error -match glob -result {*no figures printed}

test ngspice-1.5 {a missing log fails} -body {
    ::nq::ngspice::figures [scratch ngspice-1.5]
} -returnCodes error -match glob -result {*no log}

test ngspice-1.6 {a failed measure fails} -body {
    ::nq::ngspice::figures [log_with ngspice-1.6 "meas tran x_peak failed!\nerr_pct = 1\n"]
} -returnCodes error -match glob -result {*failed*}

cleanupTests
