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

test ngspice-1.7 {a missing bench deck fails, naming it} -body {
    ::nq::ngspice::write_deck [scratch ngspice-1.7] [file join $::cases no_such_deck.sp] "* header"
} -returnCodes error -match glob -result {bench deck */no_such_deck.sp: file not found}

test ngspice-1.8 {the header goes after the deck's title line} -body {
    set path [::nq::ngspice::write_deck [scratch ngspice-1.8] [file join $::cases deck_ok.sp] "* header"]
    lrange [split [read_file $path] \n] 0 2
} -result {{* deck_ok: a divider that prints one figure} {* header} {Vin   in   0    1}}

# ----------------------------------------------------------------------------
# Worker pool
# ----------------------------------------------------------------------------
proc pool_folders {name decks} {
    set folders {}
    set index 0
    foreach deck $decks {
        set folder [scratch $name/run$index]
        file copy [file join $::cases $deck] [file join $folder deck.sp]
        lappend folders $folder
        incr index
    }
    return $folders
}

test ngspice-2.1 {three runs on two workers all finish} -body {
    set folders [pool_folders ngspice-2.1 {deck_ok.sp deck_ok.sp deck_ok.sp}]
    set result [::nq::ngspice::pool $folders 2 test]
    list [dict size $result] [lmap folder $folders {dict get [::nq::ngspice::figures $folder] half}]
} -result {3 {0.5 0.5 0.5}}

test ngspice-2.2 {a failing run is an error naming its folder} -body {
    set folders [pool_folders ngspice-2.2 {deck_ok.sp deck_broken.sp}]
    ::nq::ngspice::pool $folders 2 test
} -returnCodes error -match glob -result {ngspice run in */ngspice-2.2/run1: *}

test ngspice-2.3 {a worker count of zero is refused} -body {
    ::nq::ngspice::pool [pool_folders ngspice-2.3 {deck_ok.sp}] 0 test
} -returnCodes error -result {worker count '0' is not a whole number of 1 or more}

# A real run spends user and system time, so a reader that drops it reads 0
test ngspice-2.6 {a real run reports a positive CPU time} -body {
    set folders [pool_folders ngspice-2.6 {deck_busy.sp}]
    set seconds [dict get [::nq::ngspice::pool $folders 1 test] [lindex $folders 0]]
    list [string is double -strict $seconds] [expr {$seconds > 0.01}] "$seconds s"
} -match glob -result {1 1 *}

test ngspice-2.7 {CPU time is the sum of the last line's two times} -body {
    format %.3f [::nq::ngspice::cpu_seconds [file join $::cases cpu_ok.txt]]
} -result 0.459

test ngspice-2.8 {a CPU time file with one time is refused} -body {
    ::nq::ngspice::cpu_seconds [file join $::cases cpu_garbled.txt]
} -returnCodes error -match glob -result {CPU time */cpu_garbled.txt: last line '0.137' is not two times}

test ngspice-2.9 {a missing CPU time file is refused} -body {
    ::nq::ngspice::cpu_seconds [file join $::cases no_such_cpu.txt]
} -returnCodes error -match glob -result {CPU time */no_such_cpu.txt: file not found}

test ngspice-2.4 {a missing sweep output is an error naming the file} -body {
    ::nq::gmid::read_curve [file join [scratch ngspice-2.4] curve0.txt]
} -returnCodes error -match glob -result {sweep output */ngspice-2.4/curve0.txt: file not found}

test ngspice-2.5 {a sweep output line with a field missing is refused} -body {
    ::nq::gmid::read_curve [file join $::cases curve_short_line.txt]
} -returnCodes error -match glob -result {sweep output */curve_short_line.txt: line * has 7 fields, not 8}

# ----------------------------------------------------------------------------
# Includes of a written deck
# ----------------------------------------------------------------------------
# deck_include.sp divides 1 V over 1 kohm and the included rlow: 1 kohm in
# deck_part.sp gives 0.5, 3 kohm in deck_part_other.sp gives 0.75.
proc run_written {folder} {
    ::nq::ngspice::pool [list $folder] 1 test
    ::nq::ngspice::figures $folder
}

proc include_lines {folder} {
    regexp -all -inline -line {^\.include .*$} [read_file [file join $folder deck.sp]]
}

test ngspice-3.1 {a relative include resolves from the deck's folder} -body {
    set folder [scratch ngspice-3.1]
    ::nq::ngspice::write_deck $folder [file join $::cases deck_include.sp] "* header"
    list [include_lines $folder] [run_written $folder]
} -result [list [list ".include [file join $::cases deck_part.sp]"] {share 0.5}]

test ngspice-3.2 {an override replaces the include of that file name} -body {
    set folder [scratch ngspice-3.2]
    set other [file join $::cases deck_part_other.sp]
    ::nq::ngspice::write_deck $folder [file join $::cases deck_include.sp] "* header" [dict create deck_part.sp $other]
    list [include_lines $folder] [run_written $folder]
} -result [list [list ".include [file join $::cases deck_part_other.sp]"] {share 0.75}]

test ngspice-3.3 {an override for another file name leaves the include alone} -body {
    set folder [scratch ngspice-3.3]
    set other [file join $::cases deck_part_other.sp]
    ::nq::ngspice::write_deck $folder [file join $::cases deck_include.sp] "* header" [dict create vag_standin.sp $other]
    include_lines $folder
} -result [list ".include [file join $::cases deck_part.sp]"]

test ngspice-3.4 {a missing include file fails, naming it} -body {
    ::nq::ngspice::write_deck [scratch ngspice-3.4] [file join $::cases deck_missing_include.sp] "* header"
} -returnCodes error -result "bench include [file join $::cases no_such_part.sp]: file not found"

test ngspice-3.5 {an override naming a missing file fails, naming it} -body {
    set missing [file join $::cases no_such_part.sp]
    ::nq::ngspice::write_deck [scratch ngspice-3.5] [file join $::cases deck_include.sp] "* header" [dict create deck_part.sp $missing]
} -returnCodes error -result "bench include [file join $::cases no_such_part.sp]: file not found"

test ngspice-3.6 {a relative include in a deck given as text, with no folder, fails} -body {
    ::nq::ngspice::place_deck [scratch ngspice-3.6] [read_file [file join $::cases deck_include.sp]] "* header"
} -returnCodes error -result {bench include deck_part.sp: relative, and the deck has no folder}

test ngspice-3.7 {a missing include fails the run of a bench as well} -body {
    ::nq::ngspice::run [scratch ngspice-3.7] [file join $::cases deck_missing_include.sp] "* header"
} -returnCodes error -match glob -result {bench include */no_such_part.sp: file not found}

# ----------------------------------------------------------------------------
# Kit library sections
# ----------------------------------------------------------------------------
test ngspice-4.1 {the tt section is written out as its cards, with whole include paths} -body {
    set cards [::nq::ngspice::section_cards [::nq::ngspice::library_path] tt]
    set includes [lsearch -all -inline -glob $cards {.include *}]
    set params [lsearch -all -inline -glob $cards {.param *}]
    set unread [lmap card $includes {
        set path [lindex $card 1]
        if {[file pathtype $path] eq "absolute" && [file readable $path]} continue
        set path
    }]
    list [llength $params] [llength $includes] [llength [lsearch -all -glob $cards {.lib*}]] \
        [string match */continuous/parameters_fet_tt.spice [lindex $includes 0]] $unread
} -result {5 13 0 1 {}}

test ngspice-4.2 {a nested section is written out in its place} -body {
    ::nq::ngspice::section_cards [file join $::cases lib_nested.spice] outer
} -result [list .param\ depth=1 .param\ inner_value=2 ".include [file join $::cases deck_part.spice]"]

test ngspice-4.3 {a section the library lacks is named} -body {
    ::nq::ngspice::section_cards [file join $::cases lib_nested.spice] nokit
} -returnCodes error -match glob -result {kit library */lib_nested.spice: no section nokit}

test ngspice-4.4 {a missing library is named} -body {
    ::nq::ngspice::section_cards [file join $::cases no_such_library.spice] tt
} -returnCodes error -match glob -result {kit library */no_such_library.spice: file not found}

test ngspice-4.5 {a line of a section that is no card is refused} -body {
    ::nq::ngspice::section_cards [file join $::cases lib_garbled.spice] tt
} -returnCodes error -match glob -result {kit library */lib_garbled.spice, section tt: line '+ process_mc_factor=1' is not a card that is read}

cleanupTests
