# ----------------------------------------------------------------------------
# running.test: netlist edits of the balance study
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root studies running balance.tcl]

proc case_netlist {} {
    read_file [file join $::cases balance_ccii.spice]
}

proc lines_matching {text pattern} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found $line
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Drain hold
# ----------------------------------------------------------------------------
test running-1.1 {M1 drains move to B1, held at A, current into B} -body {
    set text [equalize [case_netlist] M1]
    list [llength [lines_matching $text {^XM1_\d+ B1 X VDD X }]] \
        [llength [lines_matching $text {^XM1_\d+ B }]] \
        [lines_matching $text {^(EB1|RB1|VB1|FB1) }] \
        [lindex [lines_matching $text {^XM4_0 }] 0]
} -result {2 0 {{EB1 B1r 0 A 0 1} {RB1 B1r B1e 1k} {VB1 B1 B1e 0} {FB1 0 B VB1 1}} {XM4_0 A B VSS B sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92}}

test running-1.2 {M4 drains move to A4, held at B, current out of A} -body {
    set text [equalize [case_netlist] M4]
    list [llength [lines_matching $text {^XM4_\d+ A4 B VSS B }]] \
        [lines_matching $text {^(EA4|RA4|VA4|FA4) }] \
        [llength [lines_matching $text {^XM1_\d+ B X }]]
} -result {2 {{EA4 A4r 0 B 0 1} {RA4 A4r A4e 1k} {VA4 A4 A4e 0} {FA4 0 A VA4 1}} 2}

test running-1.3 {the hold lines sit inside the subcircuit} -body {
    set lines [split [equalize [case_netlist] M1] \n]
    expr {[lsearch $lines "FB1 0 B VB1 1"] < [lsearch $lines ".ends ccii"]}
} -result 1

test running-1.4 {a group other than M1 or M4 is an error} -body {
    equalize [case_netlist] M5
} -returnCodes error -result {equalize takes M1 or M4, not M5}

test running-1.5 {a netlist without the group is an error} -body {
    equalize ".subckt ccii VDD VSS X Y Z VAG\n.ends ccii" M4
} -returnCodes error -result {ccii netlist has no group M4 on A}

# ----------------------------------------------------------------------------
# Bare nfets
# ----------------------------------------------------------------------------
test running-2.1 {nfet junctions drop, pfet junctions stay} -body {
    set text [bare [case_netlist]]
    list [llength [lines_matching $text {nfet.*AD=0 AS=0 PD=0 PS=0$}]] \
        [llength [lines_matching $text {pfet.*AD=0 }]] \
        [llength [lines_matching $text {pfet.*AD=2 AS=2 PD=9 PS=9$}]]
} -result {2 0 2}

test running-2.2 {a netlist without an nfet is an error} -body {
    bare ".subckt ccii VDD VSS X Y Z VAG\nXM1_0 B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9\n.ends ccii"
} -returnCodes error -result {ccii netlist has no nfet finger}

# ----------------------------------------------------------------------------
# Redrawn groups and the cell of an edit
# ----------------------------------------------------------------------------
proc bias_netlist {} {
    read_file [file join $::cases balance_bias.spice]
}

test running-3.1 {a bias edit redraws REP at L 6, the CCII stays} -body {
    set edits {{bias REP 3 4 6} {M1 1}}
    set bias [edit_cell [bias_netlist] bias $edits]
    set ccii [edit_cell [case_netlist] ccii $edits]
    list [lines_matching $bias {^XREP_}] [llength [lines_matching $bias {^XMA_0 .* L=2 }]] \
        [llength [lines_matching $ccii {^XM1_}]] [llength [lines_matching $ccii {^XM4_}]]
} -result {{{XREP_0 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=6 AD=2.0 AS=2.0 PD=9 PS=9} {XREP_1 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=6 AD=2.0 AS=2.0 PD=9 PS=9} {XREP_2 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=6 AD=2.0 AS=2.0 PD=9 PS=9}} 1 1 2}

test running-3.2 {a CCII edit leaves the bias netlist as read} -body {
    expr {[edit_cell [bias_netlist] bias {{M1 1} {equalize M4} {bare}}] eq [bias_netlist]}
} -result 1

test running-3.3 {a bias edit of a group the block lacks is an error} -body {
    edit_cell [bias_netlist] bias {{bias MX 2}}
} -returnCodes error -result {netlist has no group MX}

test running-3.4 {a CCII group is not looked for in the bias netlist} -body {
    edit_cell [bias_netlist] bias {{REP 2}}
} -result [bias_netlist]

test running-3.5 {iterations lead the CCII netlist} -body {
    lindex [split [edit_cell [case_netlist] ccii {{iterations 5000}}] \n] 0
} -result {.option itl1=5000}

test running-3.6 {iterations that are no whole number are an error} -body {
    edit_cell [case_netlist] ccii {{iterations 5k}}
} -returnCodes error -result {iterations takes a whole number, not '5k'}

test running-3.7 {no iterations at all is an error} -body {
    edit_cell [case_netlist] ccii {{iterations 0}}
} -returnCodes error -result {iterations takes a whole number, not '0'}

cleanupTests
