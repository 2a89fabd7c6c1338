# ----------------------------------------------------------------------------
# passive.test: kit passive unit table and its lookup
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $::root tables]

proc near_pct {value expected percent} {
    expr {abs($value - $expected) <= abs($expected) * $percent / 100.0}
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Committed table with one line changed by a map, or dropped by a pattern
proc broken_table {name map {drop ""}} {
    set folder [scratch $name]
    set lines {}
    foreach line [split [read_file [file join $::tables passives.tsv]] \n] {
        if {$drop ne "" && [string match $drop $line]} {
            continue
        }
        lappend lines [string map $map $line]
    }
    write_file [file join $folder passives.tsv] [join $lines \n]
    return $folder
}

# ----------------------------------------------------------------------------
# Committed table against a rebuild
# ----------------------------------------------------------------------------
test passive-1.1 {committed table equals a freshly built one} -body {
    set folder [scratch passive-1.1]
    set design [::nq::design::load [file join $::root design default.tcl] 0]
    set path [::nq::passive::build [file join $folder runs] $folder [::nq::workers] $design]
    expr {[read_file $path] eq [read_file [file join $tables passives.tsv]]}
} -result 1

test passive-1.2 {the deck instances the units as the schematic cells do} -body {
    set design [::nq::design::load [file join $::root design default.tcl] 0]
    set library [::nq::ngspice::library_path]
    set kit [::nq::passive::dropped_coefficients $library tt [dict get $design unit res model]]
    set deck [::nq::passive::deck $design tt $kit]
    lmap cell {res_unit mim_unit} {
        regexp -line {^X0\s.*?\s(sky130_fd_pr__\S+\s.*\S)\s*$} [read_file [file join $::root cells $cell.spice]] -> instance
        expr {[string first " $instance\n" $deck] > 0}
    }
} -result {1 1}

# ----------------------------------------------------------------------------
# Kit figures against a hand calculation
# ----------------------------------------------------------------------------
# sky130_fd_pr__res_xhigh_po at w = 0.69, l = 40.16 in the kit's combined
# library gives leff = l - 0.0592 = 40.1008 um and weff = w - 0.056 =
# 0.634 um. The body is rs x leff / weff and each of the two heads is
# 188.2 / (weff + 1.41) = 92.074 ohm times sw_poly_head_res.
#   tt: rs 2000, heads x 1.000: 126500.9 + 2 x  92.07 = 126685.1 ohm
#   hh: rs 2300, heads x 1.125: 145476.1 + 2 x 103.58 = 145683.3 ohm
#   ll: rs 1700, heads x 0.875: 107525.8 + 2 x  80.57 = 107686.9 ohm
test passive-2.1 {unit R of each section at 27 C against the kit's parameters} -body {
    lmap {section hand} {tt 126685.1 hh 145683.3 ll 107686.9} {
        near_pct [dict get [::nq::passive::unit $tables $section 27] r] $hand 0.05
    }
} -result {1 1 1}

# sky130_fd_pr__cap_mim_m3_1 has no edge term. Its W and L each grow by
# sw_cap_mim_dw, and sw_cap_mim_ca is the area capacitance.
#   tt: 2.00 fF/um2 x (20 + 0.150)^2 = 2.00 x 406.023 = 812.045 fF
#   hh: 2.23 fF/um2 x (20 + 0.245)^2 = 2.23 x 409.860 = 913.988 fF
#   ll: 1.78 fF/um2 x (20 + 0.055)^2 = 1.78 x 402.203 = 715.921 fF
test passive-2.2 {unit C of each section at 27 C against the kit's parameters} -body {
    lmap {section hand} {tt 812.045e-15 hh 913.988e-15 ll 715.921e-15} {
        near_pct [dict get [::nq::passive::unit $tables $section 27] c] $hand 0.05
    }
} -result {1 1 1}

# silicon_r would count the coefficients twice if ngspice applied them.
test passive-2.3 {ngspice holds each unit R within 0.02 % from -40 to 85 C} -body {
    lmap section {tt hh ll} {
        set middle [dict get [::nq::passive::unit $tables $section 27] r]
        expr {[near_pct [dict get [::nq::passive::unit $tables $section -40] r] $middle 0.02]
            && [near_pct [dict get [::nq::passive::unit $tables $section 85] r] $middle 0.02]}
    }
} -result {1 1 1}

test passive-2.4 {the body coefficients of each section are read from the kit} -body {
    set coefficients [dict get [::nq::passive::load $tables] coefficients]
    lmap section {tt hh ll} {
        dict with coefficients $section {}
        list $section $tc1 $tc2 $tnom
    }
} -result {{tt -0.00247 2.7e-06 25} {hh -0.00262 2.7e-06 25} {ll -0.00232 2.7e-06 25}}

# The corner-dependent passive files are the parameters_res_* and
# parameters_cap_* sets and the rescap corner files res_*.
test passive-2.5 {the ss and ff sections read the passive files of tt, hh does not} -body {
    set library [::nq::ngspice::library_path]
    set files [dict create]
    foreach section {tt ss ff hh} {
        dict set files $section [lmap path [::nq::passive::section_files $library $section] {
            expr {[regexp {^(parameters_(res|cap)_|res_)} [file tail $path]] ? [file tail $path] : [continue]}
        }]
    }
    set typical [dict get $files tt]
    list [llength $typical] [expr {[dict get $files ss] eq $typical}] [expr {[dict get $files ff] eq $typical}] \
        [expr {[dict get $files hh] eq $typical}]
} -result {4 1 1 0}

test passive-2.6 {a section the kit library lacks is named} -body {
    set library [::nq::ngspice::library_path]
    ::nq::passive::section_files $library nokit
} -returnCodes error -match glob -result {kit library */sky130.lib.spice: no section nokit}

# ----------------------------------------------------------------------------
# Silicon estimate
# ----------------------------------------------------------------------------
# R x (1 + tc1 dT + tc2 dT^2) about tnom = 25 C, for R = 100 kohm:
#   tt, 85 C:  dT =  60, 1 - 0.00247 x 60 + 2.7e-6 x 3600 = 0.86152   -> 86152.0 ohm
#   tt, -40 C: dT = -65, 1 + 0.00247 x 65 + 2.7e-6 x 4225 = 1.1719575 -> 117195.75 ohm
#   hh, 85 C:  dT =  60, 1 - 0.00262 x 60 + 2.7e-6 x 3600 = 0.85252   -> 85252.0 ohm
test passive-3.1 {silicon R at 85 and -40 C against a hand calculation} -body {
    list [near_pct [::nq::passive::silicon_r 100e3 85] 86152.0 1e-6] \
        [near_pct [::nq::passive::silicon_r 100e3 -40] 117195.75 1e-6] \
        [near_pct [::nq::passive::silicon_r 100e3 85 hh $tables] 85252.0 1e-6]
} -result {1 1 1}

test passive-3.2 {silicon R of a section the table lacks is refused} -body {
    ::nq::passive::silicon_r 100e3 85 hl $tables
} -returnCodes error -match glob -result {*/passives.tsv: no section hl}

# ----------------------------------------------------------------------------
# Section mapping
# ----------------------------------------------------------------------------
test passive-4.1 {typical, high and low pairs map to tt, hh and ll} -body {
    list [::nq::passive::section "" ""] [::nq::passive::section high high] [::nq::passive::section low low]
} -result {tt hh ll}

test passive-4.2 {a mixed pair is refused in both orders} -body {
    lmap {res cap} {high low low high high "" "" low} {
        list [catch {::nq::passive::section $res $cap} message] $message
    }
} -result {{1 {res = 'high' with cap = 'low' is a mixed pair, and the table holds only tt, hh, ll}} {1 {res = 'low' with cap = 'high' is a mixed pair, and the table holds only tt, hh, ll}} {1 {res = 'high' with cap = '' is a mixed pair, and the table holds only tt, hh, ll}} {1 {res = '' with cap = 'low' is a mixed pair, and the table holds only tt, hh, ll}}}

test passive-4.3 {a value other than high, low or empty is refused} -body {
    ::nq::passive::section typical typical
} -returnCodes error -result {res = 'typical' is not high, low or empty}

# ----------------------------------------------------------------------------
# Broken tables
# ----------------------------------------------------------------------------
test passive-5.1 {a missing table is named} -body {
    ::nq::passive::load [scratch passive-5.1]
} -returnCodes error -match glob -result {*/passive-5.1/passives.tsv: file not found}

test passive-5.2 {a garbled number is named with its line} -body {
    ::nq::passive::load [broken_table passive-5.2 [list "\t126685\t" "\t126x685\t"]]
} -returnCodes error -match glob -result {*/passive-5.2/passives.tsv: line 12: unit_r_ohm '126x685' is not a number}

test passive-5.3 {a missing row of a section is named} -body {
    ::nq::passive::load [broken_table passive-5.3 {} "hh\t85\t*"]
} -returnCodes error -match glob -result {*/passive-5.3/passives.tsv: no row for section hh at 85 C}

test passive-5.4 {a missing section is named} -body {
    ::nq::passive::load [broken_table passive-5.4 {} "ll\t*"]
} -returnCodes error -match glob -result {*/passive-5.4/passives.tsv: no rows for section ll}

test passive-5.5 {a row with a field too few is named} -body {
    ::nq::passive::load [broken_table passive-5.5 [list "\t2.7e-06\t25" "\t2.7e-06"]]
} -returnCodes error -match glob -result {*/passive-5.5/passives.tsv: line 11: 6 fields, expected 7}

test passive-5.6 {a temperature the table lacks is refused} -body {
    ::nq::passive::unit $tables tt 50
} -returnCodes error -match glob -result {*/passives.tsv: no row for section tt at 50 C (rows at -40, 27, 85 C)}

cleanupTests
