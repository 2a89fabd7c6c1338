# ----------------------------------------------------------------------------
# tile.test: tiler placement and refusals
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set design [::nq::design::load [file join $::root build size ccii.tcl]]

# Uses of a leaf cell in a built .mag, counted by device name
proc uses {path} {
    set counts [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^use (\S+)\s+(\S+)_(\d+|D\d+[ab])(\s|$)} $line -> cell device index]} {
            dict incr counts [list $cell $device [string match D* $index]]
        }
    }
    return $counts
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
test tile-1.1 {finger counts split into columns of at most ten} -body {
    lmap fingers {1 10 11 20 21} {::nq::tile::columns $fingers}
} -result {1 10 {6 5} {10 10} {7 7 7}}

# ----------------------------------------------------------------------------
# Built layout against the netlist
# ----------------------------------------------------------------------------
test tile-2.1 {every finger of the netlist is placed once, dummies at both column ends} -body {
    set folder [scratch tile-2.1]
    lassign [nq layout -out $folder -design [file join $::root build size ccii.tcl]] code output
    set counts [uses [file join $folder build mag ccii.mag]]
    set text [read_file [file join $::root netlist ccii.spice]]
    set wrong {}
    dict for {device entry} [dict get $design cell ccii device] {
        set unit [dict get $entry unit]
        set cell [dict get $design unit $unit cell]
        set dummy [dict get $design unit $unit dummy]
        set drawn [expr {[dict exists $counts [list $cell $device 0]] ? [dict get $counts [list $cell $device 0]] : 0}]
        set listed [regexp -all -line "^X${device}_\\d+ " $text]
        set dummies [expr {[dict exists $counts [list $dummy $device 1]] ? [dict get $counts [list $dummy $device 1]] : 0}]
        set columns [llength [::nq::tile::columns [dict get $entry fingers]]]
        if {$drawn != $listed || $dummies != 2 * $columns} {
            lappend wrong "$device drawn $drawn listed $listed dummies $dummies"
        }
    }
    list $code $wrong
} -result {0 {}}

test tile-2.2 {drawn gates equal the netlist's W and L} -body {
    set text [read_file [file join $::root netlist ccii.spice]]
    set wrong {}
    foreach device {M1 M3} {
        set unit [dict get $design cell ccii device $device unit]
        regexp -line "^X${device}_0 .* W=(\\S+) L=(\\S+)" $text -> w l
        set leaf [::nq::tile::leaf [file join $::root cells [dict get $design unit $unit cell].mag]]
        lassign [lindex [dict get $leaf gate] 0] layer length width
        if {abs($width - $w) > 1e-6 || abs($length - $l) > 1e-6} {
            lappend wrong "$device netlist $w/$l drawn $width/$length"
        }
    }
    set wrong
} -result {}

test tile-2.3 {passive units placed as the netlist counts them} -body {
    set folder [file join $::root build test tile-2.1]
    set counts [uses [file join $folder build mag ccii.mag]]
    set text [read_file [file join $::root netlist ccii.spice]]
    list [expr {[dict get $counts {mim_unit CC 0}] == [regexp -all -line {^XCC_\d+ } $text]}] \
         [expr {[dict get $counts {res_unit RC 0}] == [regexp -all -line {^XRC_\d+ } $text]}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
test tile-3.1 {missing design file} -body {
    set folder [scratch tile-3.1]
    lassign [nq layout -design [file join $::cases no_such_design.tcl] -out $folder] code output
    list $code [string match "*file not found*" $output] [file exists [file join $folder build mag]]
} -result {1 1 0}

test tile-3.2 {garbled design file} -body {
    set folder [scratch tile-3.2]
    lassign [nq layout -design [file join $::cases garbled.tcl] -out $folder] code output
    list $code [string match "*not readable*" $output]
} -result {1 1}

test tile-3.3 {zero fingers} -body {
    set folder [scratch tile-3.3]
    lassign [nq layout -design [file join $::cases fingers_zero.tcl] -out $folder] code output
    list $code [string match "*fingers = '0'*" $output] [file exists [file join $folder build mag pair.mag]]
} -result {1 1 0}

test tile-3.4 {W under the kit minimum} -body {
    set folder [scratch tile-3.4]
    lassign [nq layout -design [file join $::cases w_below_min.tcl] -out $folder] code output
    list $code [string match "*w = 0.41 um*" $output]
} -result {1 1}

test tile-3.5 {unit W that differs from the drawn leaf} -body {
    set folder [scratch tile-3.5]
    lassign [nq layout -design [file join $::cases w_mismatch.tcl] -out $folder] code output
    list $code [string match "*leaf cell dtmos_unit: drawn W=4* design unit dtmos has W=5.0*" $output]
} -result {1 1}

test tile-3.11 {unit junction that differs from the drawn leaf} -body {
    set folder [scratch tile-3.11]
    lassign [nq layout -design [file join $::cases ad_mismatch.tcl] -out $folder] code output
    list $code [string match "*leaf cell dtmos_unit: drawn left diffusion of 2 um2 and 9 um, design unit dtmos has ad=2.5 pd=9.0*" $output]
} -result {1 1}

test tile-3.6 {missing leaf cell} -body {
    set folder [scratch tile-3.6]
    lassign [nq layout -design [file join $::cases missing_leaf.tcl] -out $folder] code output
    list $code [string match "*nfet_missing.mag: file not found*" $output]
} -result {1 1}

test tile-3.7 {leaf that is not a Magic layout} -body {
    ::nq::tile::leaf [file join $::cases garbled.mag]
} -returnCodes error -match glob -result {*garbled.mag: not a Magic layout}

test tile-3.8 {leaf with no geometry} -body {
    ::nq::tile::leaf [file join $::cases empty.mag]
} -returnCodes error -match glob -result {*empty.mag: no geometry}

test tile-3.9 {stripe short of the cell height} -body {
    ::nq::tile::stripe [::nq::tile::leaf [file join $::cases short_stripe.mag]] short_stripe G
} -returnCodes error -result {leaf cell short_stripe: G stripe does not span the cell height}

test tile-3.10 {full stripes are read} -body {
    ::nq::tile::stripe [::nq::tile::leaf [file join $::cases short_stripe.mag]] short_stripe D
} -result {2.0 2.5}

cleanupTests
