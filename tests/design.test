# ----------------------------------------------------------------------------
# design.test: design file loading and kit limits
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc loads {name} {
    ::nq::design::load [file join $::cases $name]
    return ok
}

# ----------------------------------------------------------------------------
# Accepted
# ----------------------------------------------------------------------------
test design-1.1 {minimal design loads} -body {
    loads minimal.tcl
} -result ok

test design-1.2 {default targets load without cells, the sizing result with them} -body {
    ::nq::design::load [file join $::root design default.tcl] 0
    ::nq::design::load [file join $::root build size ccii.tcl]
    return ok
} -result ok

test design-1.7 {targets alone are refused where cells are needed} -body {
    ::nq::design::load [file join $::root design default.tcl]
} -returnCodes error -match glob -result {design */default.tcl: has no cell section}

test design-1.3 {one finger is the least count} -body {
    loads fingers_one.tcl
} -result ok

test design-1.4 {pfet W at the kit minimum} -body {
    loads w_at_min.tcl
} -result ok

test design-1.5 {pfet L at the design minimum} -body {
    loads pl_at_min.tcl
} -result ok

test design-1.6 {nfet L at the kit minimum} -body {
    loads nl_at_min.tcl
} -result ok

# ----------------------------------------------------------------------------
# Refused
# ----------------------------------------------------------------------------
test design-2.1 {missing file} -body {
    loads no_such_design.tcl
} -returnCodes error -match glob -result {design */no_such_design.tcl: file not found}

test design-2.2 {file cut off inside a brace} -body {
    loads garbled.tcl
} -returnCodes error -match glob -result {design */garbled.tcl: not readable*}

test design-2.3 {no design dictionary} -body {
    loads no_design.tcl
} -returnCodes error -match glob -result {design */no_design.tcl: *}

test design-2.4 {zero fingers} -body {
    loads fingers_zero.tcl
} -returnCodes error -match glob -result {*device MP of pair has fingers = '0'*}

test design-2.5 {fractional fingers} -body {
    loads fingers_fraction.tcl
} -returnCodes error -match glob -result {*device MP of pair has fingers = '2.5'*}

test design-2.6 {pfet W just under the kit minimum} -body {
    loads w_below_min.tcl
} -returnCodes error -match glob -result {*unit dtmos has w = 0.41 um, outside 0.42*}

test design-2.7 {nfet W just under the kit minimum} -body {
    loads nw_below_min.tcl
} -returnCodes error -match glob -result {*unit nfet has w = 0.41 um, outside 0.42*}

test design-2.8 {pfet L just under the design minimum} -body {
    loads pl_below_min.tcl
} -returnCodes error -match glob -result {*unit dtmos has l = 0.34 um, outside 0.35*}

test design-2.9 {nfet L just under the kit minimum} -body {
    loads nl_below_min.tcl
} -returnCodes error -match glob -result {*unit nfet has l = 0.14 um, outside 0.15*}

test design-2.10 {L just over the largest model} -body {
    loads l_above_max.tcl
} -returnCodes error -match glob -result {*unit dtmos has l = 20.01 um, outside 0.35 to 20.0*}

test design-2.11 {W that is not a number} -body {
    loads w_garbled.tcl
} -returnCodes error -match glob -result {*unit dtmos has w = '4.O', not a number*}

test design-2.12 {unknown unit} -body {
    loads unknown_unit.tcl
} -returnCodes error -match glob -result {*device MN of pair uses unknown unit nfet3*}

test design-2.13 {model of another kit} -body {
    loads nokit_model.tcl
} -returnCodes error -match glob -result {*unit nfet uses nokit_nfet, which is not a device*}

test design-2.14 {entry with a key and no value} -body {
    loads odd_entry.tcl
} -returnCodes error -match glob -result {design */odd_entry.tcl: device MN of pair is not a list of keys and values}

# ----------------------------------------------------------------------------
# Record tables
# ----------------------------------------------------------------------------
test design-3.1 {list table: header row first, then the rows in order} -body {
    join [::nq::rst_table {corner {Idd uA}} {{tt 1.271} {cold_lo 0.501}}] \n
} -result {.. list-table::
   :header-rows: 1

   * - corner
     - Idd uA
   * - tt
     - 1.271
   * - cold_lo
     - 0.501}

test design-3.2 {a table with no rows is its header alone} -body {
    llength [::nq::rst_table {a b} {}]
} -result 5

test design-3.3 {a row short of the header is refused} -body {
    ::nq::rst_table {corner {Idd uA}} {{tt 1.271} {cold_lo}}
} -returnCodes error -result {table row 2 has 1 cells, the header 2}

test design-3.4 {a row past the header is refused} -body {
    ::nq::rst_table {corner {Idd uA}} {{tt 1.271 9}}
} -returnCodes error -result {table row 1 has 3 cells, the header 2}

# ----------------------------------------------------------------------------
# Body pins
# ----------------------------------------------------------------------------
test design-4.1 {a body pin with its b net loads} -body {
    set design [::nq::design::load [file join $::cases body_pin.tcl]]
    dict get $design cell pair device MN b
} -result NB

test design-4.2 {a body pin without b is refused} -body {
    loads body_pin_no_b.tcl
} -returnCodes error -match glob -result {*device MN of pair has no b, and unit nfet_db brings its body out on a pin*}

test design-4.3 {b on a unit that ties its body is refused} -body {
    loads body_tied_b.tcl
} -returnCodes error -match glob -result {*device MN of pair has b, but unit nfet_dt ties its body*}

test design-4.4 {a body that is none of gate, rail or pin is refused} -body {
    loads body_garbled.tcl
} -returnCodes error -match glob -result {*unit nfet_db has body = 'pn', not gate, rail or pin*}

# ----------------------------------------------------------------------------
# Twins
# ----------------------------------------------------------------------------
test design-5.1 {a twin of another name loads} -body {
    set design [::nq::design::load [file join $::cases twin_ok.tcl]]
    dict get $design cell filter twin
} -result filter_xcore

test design-5.2 {a twin named as the cell the instance holds is refused} -body {
    loads twin_held.tcl
} -returnCodes error -match glob -result {*cell filter has twin core, the name of a cell of the design or of one it holds}

test design-5.3 {a twin named as its own cell is refused} -body {
    loads twin_self.tcl
} -returnCodes error -match glob -result {*cell filter has twin filter, the name of a cell of the design or of one it holds}

test design-5.4 {a twin that is no name is refused} -body {
    loads twin_garbled.tcl
} -returnCodes error -match glob -result {*cell filter has twin 'filter x', not a name}

cleanupTests
