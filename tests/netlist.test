# ----------------------------------------------------------------------------
# netlist.test: schematic writer
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Instances of one device in a netlist text: {count {d g s b model w l}}
proc instances {text device} {
    set count 0
    set shape ""
    foreach line [split $text \n] {
        if {[regexp "^X${device}_\\d+ (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) W=(\\S+) L=(\\S+)" $line -> d g s b model w l]} {
            incr count
            set shape [list $d $g $s $b $model $w $l]
        }
    }
    list $count $shape
}

set design [::nq::design::load [file join $::root build size ccii.tcl]]

# ----------------------------------------------------------------------------
# Content
# ----------------------------------------------------------------------------
test netlist-1.1 {committed netlist equals one written from the sizing result} -body {
    set folder [scratch netlist-1.1]
    lassign [nq netlist -out $folder -design [file join $::root build size ccii.tcl]] code output
    set committed [exec git -C $::root show HEAD:netlist/ccii.spice]
    expr {$code == 0 && [string trimright [read_file [file join $folder netlist ccii.spice]]] eq [string trimright $committed]}
} -result 1

test netlist-1.2 {finger counts follow the design} -body {
    set text [::nq::netlist::cell $design ccii ccii.tcl]
    set wrong {}
    dict for {device entry} [dict get $design cell ccii device] {
        lassign [instances $text $device] count
        if {$count != [dict get $entry fingers]} {
            lappend wrong $device $count
        }
    }
    set wrong
} -result {}

# The sized design ties M3 and M4 to their gates and brings the bodies of
# M6 and M8 out on BB; the latching case keeps a rail-tied mirror
# (nrail82) for the rail side.
test netlist-1.3 {DTMOS body on its gate, body-gate nfet on its gate, body-pin nfet on its b, rail nfet on VSS} -body {
    set text  [::nq::netlist::cell $design ccii ccii.tcl]
    set latch [::nq::netlist::cell [::nq::design::load [file join $::cases ccii_latching.tcl]] ccii ccii_latching.tcl]
    list [lindex [instances $text M5] 1] [lindex [instances $text M3] 1] [lindex [instances $text M6] 1] [lindex [instances $latch M3] 1]
} -result {{X A VDD A sky130_fd_pr__pfet_01v8_lvt 8 1} {B B VSS B sky130_fd_pr__nfet_01v8_lvt 8 0.5} {X BF VSS BB sky130_fd_pr__nfet_01v8_lvt 8 0.5} {B B VSS VSS sky130_fd_pr__nfet_01v8_lvt 8 2}}

test netlist-1.4 {capacitor top plate first, resistor units in series} -body {
    set text  [::nq::netlist::cell $design ccii ccii.tcl]
    set caps  [dict get $design cell ccii passive CC units]
    set units [dict get $design cell ccii passive RC units]
    set last  [expr {$units - 1}]
    list [expr {[regexp -all -line {^XCC_\d+ CM X sky130_fd_pr__cap_mim_m3_1 W=20 L=20$} $text] == $caps}] \
         [regexp -all -line {^XRC_0 A RC_1 VSS } $text] \
         [regexp -all -line "^XRC_$last RC_$last CM VSS " $text]
} -result {1 1 1}

test netlist-1.5 {gate filter of M6 and M8: RF from B to BF, CF from BF to VSS, RB from B to BB} -body {
    set text  [::nq::netlist::cell $design ccii ccii.tcl]
    set rf [dict get $design cell ccii passive RF units]
    set cf [dict get $design cell ccii passive CF units]
    set rb [dict get $design cell ccii passive RB units]
    list [regexp -all -line {^XRF_0 B RF_1 VSS } $text] \
         [regexp -all -line "^XRF_[expr {$rf - 1}] RF_[expr {$rf - 1}] BF VSS " $text] \
         [expr {[regexp -all -line {^XCF_\d+ BF VSS sky130_fd_pr__cap_mim_m3_1 } $text] == $cf}] \
         [regexp -all -line [expr {$rb == 1 ? {^XRB_0 B BB VSS } : "^XRB_[expr {$rb - 1}] RB_[expr {$rb - 1}] BB VSS "}] $text]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Refusals through the command line
# ----------------------------------------------------------------------------
test netlist-2.1 {missing design file} -body {
    set folder [scratch netlist-2.1]
    lassign [nq netlist -design [file join $::cases no_such_design.tcl] -out $folder] code output
    list $code [string match "*file not found*" $output] [file exists [file join $folder netlist ccii.spice]]
} -result {1 1 0}

test netlist-2.2 {garbled design file} -body {
    set folder [scratch netlist-2.2]
    lassign [nq netlist -design [file join $::cases garbled.tcl] -out $folder] code output
    list $code [string match "*not readable*" $output] [file exists [file join $folder netlist pair.spice]]
} -result {1 1 0}

test netlist-2.3 {zero fingers} -body {
    set folder [scratch netlist-2.3]
    lassign [nq netlist -design [file join $::cases fingers_zero.tcl] -out $folder] code output
    list $code [string match "*fingers = '0'*" $output] [file exists [file join $folder netlist pair.spice]]
} -result {1 1 0}

test netlist-2.4 {W under the kit minimum} -body {
    set folder [scratch netlist-2.4]
    lassign [nq netlist -design [file join $::cases w_below_min.tcl] -out $folder] code output
    list $code [string match "*w = 0.41 um*" $output]
} -result {1 1}

test netlist-2.5 {unknown option} -body {
    lindex [nq netlist -colour red] 0
} -result 1

test netlist-1.5 {every finger carries the drawn source and drain junctions} -body {
    set text [::nq::netlist::cell $design ccii ccii.tcl]
    expr {[regexp -all -line {^XM5_\d+ X A VDD A sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17$} $text]
          == [dict get $design cell ccii device M5 fingers]}
} -result 1

test netlist-1.6 {a unit without ad and pd is written without junctions} -body {
    set latch [::nq::design::load [file join $::cases ccii_latching.tcl]]
    set text [::nq::netlist::cell $latch ccii ccii_latching.tcl]
    list [regexp -all -line {^XM1_\d+ B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=4$} $text] [regexp -all {AD=} $text]
} -result {24 0}

# ----------------------------------------------------------------------------
# Twins
# ----------------------------------------------------------------------------
test netlist-3.1 {committed biquad and twin equal those written from the sizing result} -body {
    set folder [scratch netlist-3.1]
    lassign [nq netlist -out $folder -design [file join $::root build size biquad.tcl]] code output
    set same {}
    foreach name {biquad biquad_xccii} {
        set committed [exec git -C $::root show HEAD:netlist/$name.spice]
        lappend same [expr {[string trimright [read_file [file join $folder netlist $name.spice]]] eq [string trimright $committed]}]
    }
    list $code $same
} -result {0 {1 1}}

# The twin's body is the cell's, under the twin's name.
test netlist-3.2 {a twin is its cell under another name, written beside it} -body {
    set design [::nq::design::load [file join $::cases twin_ok.tcl]]
    set written [::nq::netlist::write $design twin_ok.tcl [file join [scratch netlist-3.2] netlist]]
    set cell [read_file [lindex $written 0]]
    set twin [read_file [lindex $written 1]]
    set cell_body [string map {"subckt filter " "subckt NAME " ".ends filter" ".ends NAME"} [regexp -inline {(?s)\n\.subckt .*} $cell]]
    set twin_body [string map {filter_xcore NAME} [regexp -inline {(?s)\n\.subckt .*} $twin]]
    list [lmap path $written {file tail $path}] [expr {$twin_body eq $cell_body}] \
        [regexp -line {^\.subckt filter_xcore VDD VSS IN OUT$} $twin] [regexp -line {^XCORE VDD VSS IN OUT core$} $twin] \
        [regexp -all -line {^XR1_\d+ } $twin]
} -result {{filter.spice filter_xcore.spice} 1 1 1 2}

cleanupTests
