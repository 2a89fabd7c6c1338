# ----------------------------------------------------------------------------
# gmid.test: gm/ID tables and their lookup
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $::root tables]

proc near_pct {value expected percent} {
    expr {abs($value - $expected) <= abs($expected) * $percent / 100.0}
}

# ----------------------------------------------------------------------------
# Thermal voltage
# ----------------------------------------------------------------------------
# q/k = 11604.518 K/V, so 1/UT is 49.773, 38.662 and 32.401 /V.
test gmid-1.1 {1/UT at -40, 27 and 85 C against a hand calculation} -body {
    lmap {temp hand} {-40 49.773 27 38.662 85 32.401} {
        near_pct [::nq::gmid::inverse_ut $temp] $hand 0.01
    }
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Tables against a direct operating point
# ----------------------------------------------------------------------------
# A second simulation of each device kind and body connection at L = 1 um,
# VDS = 0.2 V and VGS = 0.25 V, tt and 27 C, within 1 %.
test gmid-2.1 {one point of each kind against a direct operating point} -body {
    set folder [scratch gmid-2.1]
    set op [::nq::ngspice::run $folder [file join $::cases gmid_point.sp] [::nq::ngspice::header tt 27 0.5 {}]]
    set wrong {}
    foreach {device body name} {pfet dtmos xpd pfet rail xpr nfet dtmos xnd nfet rail xnr} {
        set point [::nq::gmid::lookup $tables tt 27 $device $body 1 0.2 vgs 0.25]
        set id  [dict get $op id_$name]
        set gm  [dict get $op gm_$name]
        if {$body eq "dtmos"} {
            set gm [expr {$gm + [dict get $op gmbs_$name]}]
        }
        set direct [dict create id_w [expr {$id / 4.0}] gm_id [expr {$gm / $id}] gds_id [expr {[dict get $op gds_$name] / $id}]]
        dict for {key value} $direct {
            if {![near_pct [dict get $point $key] $value 1.0]} {
                lappend wrong "$device $body $key table [dict get $point $key] direct $value"
            }
        }
    }
    set wrong
} -result {}

# ----------------------------------------------------------------------------
# Body connections told apart
# ----------------------------------------------------------------------------
test gmid-3.1 {DTMOS carries more current than the rail device at equal VGS} -body {
    set wrong {}
    foreach device {pfet nfet} {
        foreach temp {-40 27 85} {
            set dtmos [dict get [::nq::gmid::lookup $tables tt $temp $device dtmos 1 0.2 vgs 0.25] id_w]
            set rail  [dict get [::nq::gmid::lookup $tables tt $temp $device rail 1 0.2 vgs 0.25] id_w]
            if {$dtmos < 3.0 * $rail} {
                lappend wrong "$device $temp: dtmos $dtmos rail $rail"
            }
        }
    }
    set wrong
} -result {}

test gmid-3.2 {DTMOS gm/ID above the rail device's at equal density and below 1/UT} -body {
    set wrong {}
    foreach device {pfet nfet} {
        foreach temp {-40 27 85} {
            foreach l {0.5 1 4} {
                set dtmos [dict get [::nq::gmid::lookup $tables tt $temp $device dtmos $l 0.2 id_w 10e-9] gm_id]
                set rail  [dict get [::nq::gmid::lookup $tables tt $temp $device rail $l 0.2 id_w 10e-9] gm_id]
                set limit [::nq::gmid::inverse_ut $temp]
                if {!($dtmos > $rail && $dtmos < $limit)} {
                    lappend wrong "$device $temp $l: dtmos $dtmos rail $rail 1/UT $limit"
                }
            }
        }
    }
    set wrong
} -result {}

# ----------------------------------------------------------------------------
# Lookup at and past the table's edges
# ----------------------------------------------------------------------------
set small [file join $::cases table_small.tsv]

test gmid-4.1 {every column at the top grid point} -body {
    set curves [::nq::gmid::read_table $small]
    set curve [dict get $curves {pfet dtmos 1.0 0.2}]
    list [llength [dict get $curve vgs]] [lindex [dict get $curve vgs] end] [lindex [dict get $curve gm_id] end]
} -result {25 0.220 22.6}

test gmid-4.2 {query at the top VGS is inside, just past it is outside} -body {
    set inside [dict get [::nq::gmid::lookup $tables tt 27 pfet dtmos 1 0.2 vgs 0.6] vgs]
    list $inside [catch {::nq::gmid::lookup $tables tt 27 pfet dtmos 1 0.2 vgs 0.601} message] $message
} -match glob -result {0.6 1 {lookup of vgs = 0.601 outside the table*}}

test gmid-4.3 {query just under the bottom VGS of a full curve is outside} -body {
    ::nq::gmid::lookup $tables tt 27 nfet rail 1 0.2 vgs -0.001
} -returnCodes error -match glob -result {lookup of vgs = -0.001 outside*}

test gmid-4.4 {ID/W just above the top of the curve is outside} -body {
    set top [lindex [dict get [dict get [::nq::gmid::load $tables tt 27] {pfet dtmos 1.0 0.2}] id_w] end]
    list [catch {::nq::gmid::lookup $tables tt 27 pfet dtmos 1 0.2 id_w $top}] \
         [catch {::nq::gmid::lookup $tables tt 27 pfet dtmos 1 0.2 id_w [expr {$top * 1.001}]}]
} -result {0 1}

test gmid-4.5 {gm/ID just above the curve's peak is outside} -body {
    set curve [dict get [::nq::gmid::load $tables tt 27] {nfet rail 1.0 0.2}]
    set peak [::nq::gmid::peak [dict get $curve gm_id]]
    catch {::nq::gmid::lookup $tables tt 27 nfet rail 1 0.2 gm_id [expr {$peak * 1.001}]}
} -result 1

test gmid-4.6 {L off the grid is refused} -body {
    ::nq::gmid::lookup $tables tt 27 pfet dtmos 0.7 0.2 vgs 0.25
} -returnCodes error -match glob -result {*no curve for pfet dtmos L=0.7 VDS=0.2}

test gmid-4.7 {a corner with no table is refused, naming the file} -body {
    ::nq::gmid::lookup $tables nokit 27 pfet dtmos 1 0.2 vgs 0.25
} -returnCodes error -match glob -result {table */nokit_27.tsv: file not found}

test gmid-4.8 {interpolation between grid points, ID/W in its logarithm} -body {
    set curve [dict get [::nq::gmid::read_table $small] {pfet dtmos 1.0 0.2}]
    set a [lindex [dict get $curve id_w] 4]
    set b [lindex [dict get $curve id_w] 5]
    set middle [expr {sqrt($a * $b)}]
    set folder [scratch gmid-4.8]
    file copy [file join $::cases table_small.tsv] [file join $folder tt_27.tsv]
    set point [::nq::gmid::lookup $folder tt 27 pfet dtmos 1 0.2 id_w $middle]
    list [format %.4f [dict get $point vgs]] [format %.3f [dict get $point gm_id]]
} -result {0.1225 24.550}

# ----------------------------------------------------------------------------
# Broken tables
# ----------------------------------------------------------------------------
test gmid-5.1 {truncated table} -body {
    ::nq::gmid::read_table [file join $::cases table_truncated.tsv]
} -returnCodes error -match glob -result {table */table_truncated.tsv: curve * ends at VGS 0.205, not at 0.22}

test gmid-5.2 {garbled number} -body {
    ::nq::gmid::read_table [file join $::cases table_garbled.tsv]
} -returnCodes error -match glob -result {table */table_garbled.tsv: line * '1.0.3' is not a number}

test gmid-5.3 {missing table} -body {
    ::nq::gmid::read_table [file join $::cases no_such_table.tsv]
} -returnCodes error -match glob -result {table */no_such_table.tsv: file not found}

test gmid-5.4 {a point missing inside a curve} -body {
    ::nq::gmid::read_table [file join $::cases table_gap.tsv]
} -returnCodes error -match glob -result {table */table_gap.tsv: curve * skips a step after VGS 0.155}

# ----------------------------------------------------------------------------
# Largest and first values, both orders
# ----------------------------------------------------------------------------
test gmid-6.1 {peak picks the largest value wherever it lies} -body {
    list [::nq::gmid::peak {1 5 3}] [::nq::gmid::peak {3 5 1}] [::nq::gmid::peak {5 1}] [::nq::gmid::peak {1 5}]
} -result {5 5 5 5}

test gmid-6.2 {bracket finds the value on rising and falling axes} -body {
    list [::nq::gmid::bracket {1 2 3 4} 2.5 1] [::nq::gmid::bracket {4 3 2 1} 2.5 -1] \
         [::nq::gmid::bracket {1 2 3 4} 4.5 1] [::nq::gmid::bracket {4 3 2 1} 0.5 -1]
} -result {{1 0.5} {1 0.5} {} {}}

test gmid-6.3 {bracket stops where the axis turns} -body {
    list [::nq::gmid::bracket {5 2 3 4} 4.5 1] [::nq::gmid::bracket {1 4 3 2} 1.5 -1]
} -result {{} {}}

# ----------------------------------------------------------------------------
# Committed tables against a rebuild
# ----------------------------------------------------------------------------
test gmid-7.1 {committed tables equal freshly built ones} -body {
    set folder [scratch gmid-7.1]
    set code [catch {exec tclsh [file join $::root sizer nq.tcl] tables -out $folder 2>@1} output]
    set differ {}
    foreach path [lsort [glob -directory $tables *.tsv]] {
        set built [file join $folder tables [file tail $path]]
        if {![file exists $built] || [read_file $built] ne [read_file $path]} {
            lappend differ [file tail $path]
        }
    }
    list $code [llength [glob -directory $tables *.tsv]] $differ
} -result {0 16 {}}

cleanupTests
