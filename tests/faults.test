# ----------------------------------------------------------------------------
# faults.test: planted-fault patches still apply to the design
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A patch that no longer applies would make its fault crash, which catches
# nothing, so each is tried against the tree as it is built now.
foreach patch [lsort [glob -directory [file join $::root tests faults] *.patch]] {
    set name [file rootname [file tail $patch]]
    test faults-$name "$name applies to the current tree" -body {
        set code [catch {exec patch -p1 --dry-run -d $::root -i $patch} output]
        list $code [string match "*deliberate test bug*" [string tolower [read_file $patch]]]
    } -result {0 1}
}

cleanupTests
