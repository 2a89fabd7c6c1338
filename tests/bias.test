# ----------------------------------------------------------------------------
# bias.test: bias block sizing, checks and benches
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $::root tables]

# Default design with its CCII law, no runs
proc law_design {} {
    set design [::nq::design::load [file join $::root design default.tcl] 0]
    ::nq::ccii::size $design $::tables {}
}

# Bias target with one device or passive entry changed
proc changed_target {design kind group entry} {
    set target [dict get $design target bias]
    dict set target $kind $group $entry
    dict set design target bias $target
    return $design
}

# A bias bench on a behavioural block, no kit models
proc fake_run {name bench vdd block} {
    set folder [scratch $name]
    set header [join [list ".param vdd=$vdd" ".subckt bias VDD VSS VAG HOLD" {*}$block ".ends bias"] \n]
    ::nq::ngspice::run $folder [file join $::root benches $bench.sp] $header
}

# ----------------------------------------------------------------------------
# Resistor choice
# ----------------------------------------------------------------------------
test bias-1.1 {the largest resistor at or just above the law wins} -body {
    ::nq::bias::choose {24 17.01e-9 26 16.99e-9 22 18.5e-9} 17.0e-9
} -result 24

test bias-1.2 {the same choice with the candidates in the other order} -body {
    ::nq::bias::choose {22 18.5e-9 26 16.99e-9 24 17.01e-9} 17.0e-9
} -result 24

test bias-1.3 {a candidate exactly at the law is taken} -body {
    ::nq::bias::choose {24 17.0e-9 26 16.99e-9} 17.0e-9
} -result 24

test bias-1.4 {no candidate reaches the law, the nearest is named} -body {
    ::nq::bias::choose {26 16.99e-9 24 16.5e-9} 17.0e-9
} -returnCodes error -result {size: bias: no resistor reaches the law's 17.00 nA at the cold corner; 26 units give 16.99 nA}

test bias-1.5 {a garbled current fails} -body {
    ::nq::bias::choose {24 17.1e-9 26 nan} 17.0e-9
} -returnCodes error -result {size: bias: resistor candidate 26: replica current 'nan' is not a positive number}

test bias-1.6 {no candidates fail} -body {
    ::nq::bias::choose {} 17.0e-9
} -returnCodes error -result {size: bias: no resistor candidates to choose from}

test bias-1.7 {a candidate that is no whole count fails} -body {
    ::nq::bias::choose {24.5 17.1e-9} 17.0e-9
} -returnCodes error -result {size: bias: resistor candidate '24.5' is not a whole number of units}

# ----------------------------------------------------------------------------
# Cell from the targets
# ----------------------------------------------------------------------------
test bias-2.1 {the default targets give a checked cell with the chosen resistor} -body {
    set design [::nq::bias::cell [law_design] 26]
    list [dict get $design cell bias ports] [dict get $design cell bias passive R units] \
        [dict get $design cell bias device REP fingers]
} -result {{VDD VSS VAG HOLD} 26 12}

test bias-2.2 {a replica other than the CCII's law fails} -body {
    set design [law_design]
    ::nq::bias::cell [changed_target $design device REP {unit dtmos fingers 11 d VAGR g VAGR s VDD}] 26
} -returnCodes error -result {size: bias: replica REP has fingers '11', the CCII's law needs '12'}

test bias-2.3 {a body-on-VSS nfet with its source off VSS fails} -body {
    set design [law_design]
    ::nq::bias::cell [changed_target $design device MR {unit nfet fingers 10 d Y g IBN s Y2}] 26
} -returnCodes error -result {size: bias: device MR of unit nfet has its body on VSS, so its source must be VSS, not Y2}

test bias-2.4 {a body-at-gate nfet may sit off VSS} -body {
    set design [::nq::bias::cell [law_design] 26]
    dict get $design cell bias device MC s
} -result Y

test bias-2.5 {a garbled device list fails} -body {
    set design [law_design]
    dict set design target bias device {REP}
    ::nq::bias::cell $design 26
} -returnCodes error -result {size: bias: device and passive targets must be lists of keys and values}

test bias-2.6 {a resistor count of 0 fails} -body {
    ::nq::bias::cell [law_design] 0
} -returnCodes error -result {size: bias: resistor units '0' is not a whole number of 1 or more}

test bias-2.7 {a passive without units other than the resistor fails} -body {
    set design [law_design]
    ::nq::bias::cell [changed_target $design passive CU {unit mim a SX b VDD}] 26
} -returnCodes error -result {size: bias: passive CU has no units}

# ----------------------------------------------------------------------------
# Silicon resistor scale and netlist stretch
# ----------------------------------------------------------------------------
# By hand from the kit's coefficients in the table: 1 + tc1 dT + tc2 dT^2
test bias-3.1 {the resistor scale at -40 C against a hand calculation} -body {
    set coefficients [dict get [::nq::passive::load $::tables] coefficients tt]
    set delta [expr {-40.0 - [dict get $coefficients tnom]}]
    set hand [expr {1.0 + [dict get $coefficients tc1] * $delta + [dict get $coefficients tc2] * $delta * $delta}]
    set scale [::nq::bias::res_scale -40 $::tables]
    list [expr {abs($scale - $hand) < 1e-9}] [expr {$scale > 1.15 && $scale < 1.2}]
} -result {1 1}

test bias-3.2 {the netlist stretches every resistor body and nothing else} -body {
    set design [::nq::bias::cell [law_design] 26]
    set text [::nq::netlist::cell $design bias test [dict create res 1.1]]
    list [regexp -all -line {^XR_\d+ .* L=44\.176$} $text] [regexp -all -line {^XRZ_\d+ .* L=44\.176$} $text] \
        [regexp -all -line {^XCVAG_\d+ .* W=20 L=20$} $text] [regexp -all -line {^XREP_\d+ .* L=2 } $text]
} -result {26 16 10 12}

# ----------------------------------------------------------------------------
# Worst and misses
# ----------------------------------------------------------------------------
test bias-4.1 {the worst figure is the largest magnitude, either sign} -body {
    list [::nq::bias::worst {tt {change_pct 3.0} ss {change_pct -7.5}} change_pct] \
         [::nq::bias::worst {ss {change_pct -7.5} tt {change_pct 3.0}} change_pct] \
         [::nq::bias::worst {tt {change_pct 8.0} ss {change_pct -7.5}} change_pct]
} -result {{ss -7.5} {ss -7.5} {tt 8.0}}

test bias-4.2 {a garbled figure fails the worst} -body {
    ::nq::bias::worst {tt {change_pct 3.0} ss {change_pct x}} change_pct
} -returnCodes error -result {size: bias: ss: change_pct = 'x' is not a number}

test bias-4.3 {a figure that no corner printed fails} -body {
    ::nq::bias::worst {tt {idd_ua 1.0}} change_pct
} -returnCodes error -result {size: bias: no corner printed change_pct}

test bias-4.4 {just past each limit is a miss, just inside is not} -body {
    set design [law_design]
    set measured {
        tt  {change_pct 9.99  start_idd_pct 4.99  start_vag_pct -4.99 zout_kohm 10.13}
        ss  {change_pct -10.01 start_idd_pct -5.01 start_vag_pct 5.01 zout_kohm 10.14}
        ff  {change_pct 10.01}
    }
    lsort [::nq::bias::misses $design $measured 506.5e3]
} -result {{change_pct ff 10.01} {change_pct ss -10.01} {start_idd_pct ss -5.01} {start_vag_pct ss 5.01} {zout_kohm ss 10.14}}

test bias-4.5 {a garbled figure fails the misses} -body {
    ::nq::bias::misses [law_design] {tt {change_pct ten}} 507e3
} -returnCodes error -result {size: bias: tt: change_pct = 'ten' is not a number}

# ----------------------------------------------------------------------------
# Hot budget
# ----------------------------------------------------------------------------
# By hand: replica 5.0 to 5.5 nA a finger with tc is 1.1 times, so the CCII's
# 1.8 uA becomes 1.98 uA; 1.98 + 1.6 = 3.58 uA with tc, 1.8 + 1.5 = 3.3 uA
# as simulated.
proc hot_bias {sim tc} {
    set design [law_design]
    dict set design hot [dict create sim [list idd_ua $sim rep_finger_na 5.0] tc [list idd_ua $tc rep_finger_na 5.5]]
    return $design
}

test bias-6.1 {hot budget against a hand calculation} -body {
    set budget [::nq::bias::budget [hot_bias 1.5 1.6] 1.8]
    lmap name {total_ua ccii_tc_ua total_tc_ua limit_ua} {format %.3f [dict get $budget $name]}
} -result {3.300 1.980 3.580 4.200}

test bias-6.2 {a simulated total just past the budget is a miss, just inside is not} -body {
    set design [hot_bias 2.41 2.5]
    set over  [::nq::bias::misses $design {} 506.5e3 [::nq::bias::budget $design 1.8]]
    set design [hot_bias 2.39 2.5]
    set under [::nq::bias::misses $design {} 506.5e3 [::nq::bias::budget $design 1.8]]
    list $over $under
} -match glob -result {{{total_ua hot 4.21*}} {}}

test bias-6.3 {a garbled hot current fails} -body {
    ::nq::bias::budget [hot_bias 1.5 none] 1.8
} -returnCodes error -result {size: bias: hot budget: 'none' is not a positive current}

# ----------------------------------------------------------------------------
# Hand calculation of the VAG impedance
# ----------------------------------------------------------------------------
# A one-device cell whose answer is known: a conductance or a diode on VAG
# in parallel with the 250 kohm and 70 pF load.
proc toy_design {entry passives} {
    set design [law_design]
    dict set design target bias hand_ground {VDD VSS}
    dict set design cell bias [dict create ports {VDD VSS VAG} device [dict create MX $entry] passive $passives]
    return $design
}

proc toy_figures {gm gds} {
    set figures [dict create]
    foreach parameter {gm gmbs gds cgg cbb cgb capbs capbd} {
        dict set figures mx_$parameter 0.0
    }
    dict set figures mx_gm $gm
    dict set figures mx_gds $gds
    return $figures
}

proc load_z {g c} {
    set omega [expr {2 * acos(-1) * 1e4}]
    expr {1.0 / hypot($g + 1.0 / 250e3, $omega * (70e-12 + $c))}
}

test bias-7.1 {a drain conductance on VAG by the nodal solution and by hand} -body {
    set design [toy_design {unit nfet fingers 2 d VAG g VSS s VSS} {}]
    set z [::nq::bias::hand_zout $design [toy_figures 0.0 5e-5] $::tables]
    list [format %.1f $z] [format %.1f [load_z 1e-4 0.0]]
} -result {9606.8 9606.8}

test bias-7.3 {a diode and three MiM units on VAG agree with the hand value to a part in a million} -body {
    set design [toy_design {unit nfet fingers 1 d VAG g VAG s VSS} {CX {unit mim units 3 a VAG b VSS}}]
    set c [expr {3 * [dict get [::nq::passive::unit $::tables tt 27] c]}]
    set z [::nq::bias::hand_zout $design [toy_figures 2e-4 0.0] $::tables]
    expr {abs($z / [load_z 2e-4 $c] - 1) < 1e-6}
} -result 1

test bias-7.4 {a missing operating-point figure fails} -body {
    set design [toy_design {unit nfet fingers 1 d VAG g VAG s VSS} {}]
    ::nq::bias::hand_zout $design [dict remove [toy_figures 2e-4 0.0] mx_gds] $::tables
} -returnCodes error -result {size: bias: hand calculation: no number for mx_gds}

test bias-7.5 {a cell whose devices all sit on AC ground fails} -body {
    set design [toy_design {unit nfet fingers 1 d VDD g VDD s VSS} {}]
    ::nq::bias::hand_deck $design
} -returnCodes error -result {size: bias: hand calculation: every device sits on the AC ground nets}

test bias-7.6 {a hand error just past the tolerance is a miss, in either sense} -body {
    set design [law_design]
    set result {}
    foreach error {19.99 20.01 -19.99 -20.01} {
        dict set design hand [dict create hand_kohm 1 sim_kohm 1 err_pct $error]
        lappend result [llength [::nq::bias::misses $design {} 506.5e3]]
    }
    return $result
} -result {0 1 0 1}

# The default bias at tt: the nodal solution from one op against the AC run
# of vag_zout.sp, both with the heavy load
test bias-7.7 {VAG impedance by hand within 10 % of the simulation at tt} -body {
    set folder [scratch bias-7.7]
    set design [::nq::bias::cell [law_design] 32]
    set netlist [::nq::write_text [file join $folder bias.spice] [::nq::netlist::cell $design bias test]]
    set header [::nq::ngspice::header tt 27 0.5 [list $netlist]]
    ::nq::ngspice::place_deck [file join $folder op] [::nq::bias::hand_deck $design] $header
    ::nq::ngspice::write_deck [file join $folder zout] [file join $::root benches vag_zout.sp] $header
    ::nq::ngspice::pool [list [file join $folder op] [file join $folder zout]] 2 bias-7.7
    set hand [expr {[::nq::bias::hand_zout $design [::nq::ngspice::figures [file join $folder op]] $::tables] / 1e3}]
    set simulated [dict get [::nq::ngspice::figures [file join $folder zout]] zout_kohm]
    list [expr {abs($hand / $simulated - 1) < 0.1}] [format "hand %.3f kohm, simulated %.3f kohm" $hand $simulated]
} -match glob -result {1 *}

# ----------------------------------------------------------------------------
# Benches on behavioural blocks
# ----------------------------------------------------------------------------
# I = k VDD^2: at 0.5 V the sweep ends at -36 % and +44 %; at 0.6 V the
# largest deviation is -55.6 %, at 0.4 V +125 %.
set square {"Bsup VDD VSS I = 1e-6*V(VDD,VSS)*V(VDD,VSS)" "Rvag VAG VSS 1e12" "Rtop VDD VAG 1e12"}

test bias-5.1 {supply change picks the larger side, positive} -body {
    set figures [fake_run bias-5.1 bias 0.5 $::square]
    list [expr {abs([dict get $figures change_pct] - 44.0) < 0.1}] [format %.4f [dict get $figures idd_ua]] \
        [format %.1f [dict get $figures vag_mv]]
} -result {1 0.2500 250.0}

test bias-5.2 {supply change picks the larger side, negative} -body {
    expr {abs([dict get [fake_run bias-5.2 bias 0.6 $::square] change_pct] + 55.56) < 0.1}
} -result 1

test bias-5.3 {supply change from the low end} -body {
    expr {abs([dict get [fake_run bias-5.3 bias 0.4 $::square] change_pct] - 125.0) < 0.1}
} -result 1

# |Z| = 1 / |1/10k + 1/250k + j w 70p| at 10 kHz = 9.607 kohm by hand
test bias-5.4 {VAG impedance against a hand calculation} -body {
    set figures [fake_run bias-5.4 vag_zout 0.5 {"Vmid MID VSS 0.3" "Rout VAG MID 10k" "Rsup VDD VSS 1meg"}]
    set hand [expr {1.0 / hypot(1.0 / 10e3 + 1.0 / 250e3, 2 * acos(-1) * 1e4 * 70e-12) / 1e3}]
    list [format %.3f $hand] [expr {abs([dict get $figures zout_kohm] - $hand) < 0.005 * $hand}]
} -result {9.607 1}

test bias-5.5 {a block that settles at once starts within a hair} -body {
    set figures [fake_run bias-5.5 bias_startup 0.5 {"Rtop VDD VAG 1meg" "Rvag VAG VSS 1meg"}]
    list [expr {abs([dict get $figures start_idd_pct]) < 0.01}] [expr {abs([dict get $figures start_vag_pct]) < 0.5}]
} -result {1 1}

# VAG behind 1.5 Mohm onto 1 nF ends about 14 % short after 2.9 ms
test bias-5.6 {a slow VAG is caught by the start-up bench} -body {
    set figures [fake_run bias-5.6 bias_startup 0.5 {"Rtop VDD MID 1meg" "Rmid MID VSS 1meg" "Rslow MID VAG 1meg" "Cslow VAG VSS 1n"}]
    expr {[dict get $figures start_vag_pct] < -5.0}
} -result 1

test bias-5.7 {a block that prints nothing fails the bench} -body {
    fake_run bias-5.7 bias 0.5 {"Rbad VDD VSS"}
} -returnCodes error -match glob -result {*}

# Decay of a pole pair: each swing past the settled value is
# exp(-pi zeta / sqrt(1 - zeta^2)) of the one before, whatever the zeros.
proc ring_hand {zeta} {
    expr {100.0 * exp(-acos(-1) * $zeta / sqrt(1.0 - $zeta * $zeta))}
}

# Series R and L from a stiff source: the 2 pF load rings more than the
# heavy one. Light zeta = R/2 sqrt(C/L) = 0.0667; heavy, with 250 kohm,
# zeta = (RC + L/RL) / (2 sqrt(LC (1 + R/RL))) = 0.457.
set series {"Vsrc SRC VSS 0.3" "Rout SRC MID 35.36k" "Lout MID VAG 0.1407" "Rsup VDD VSS 1meg"}

test bias-5.8 {VAG ring against the decay of a pole pair, light load worst} -body {
    set figures [fake_run bias-5.8 vag_step 0.5 $::series]
    set r 35.36e3; set l 0.1407; set rl 250e3
    set light [ring_hand [expr {$r / 2.0 * sqrt(2e-12 / $l)}]]
    set heavy [ring_hand [expr {($r * 72e-12 + $l / $rl) / (2.0 * sqrt($l * 72e-12 * (1.0 + $r / $rl)))}]]
    set result [format "hand %.1f %.1f" $light $heavy]
    foreach {name hand} [list ring_light_drawn_pct $light ring_light_pushed_pct $light \
            ring_heavy_drawn_pct $heavy ring_heavy_pushed_pct $heavy ring_pct $light] {
        lappend result [expr {abs([dict get $figures $name] - $hand) < 0.02 * $hand + 0.3}]
    }
    return $result
} -result {hand 81.1 19.9 1 1 1 1 1}

# R and L in parallel from a stiff source, DC deviation zero: the heavy
# load rings, the light one is past critical damping. Heavy zeta =
# (1/R + 1/RL)/2 sqrt(L/C) = 0.488; light zeta = 2.4.
set parallel {"Vsrc SRC VSS 0.3" "Rout SRC VAG 55.26k" "Lout SRC VAG 0.1407" "Rsup VDD VSS 1meg"}

test bias-5.9 {VAG ring, heavy load worst} -body {
    set figures [fake_run bias-5.9 vag_step 0.5 $::parallel]
    set heavy [ring_hand [expr {(1.0 / 55.26e3 + 1.0 / 250e3) / 2.0 * sqrt(0.1407 / 72e-12)}]]
    list [format "hand %.1f" $heavy] [expr {abs([dict get $figures ring_pct] - $heavy) < 0.02 * $heavy + 0.3}] \
        [expr {abs([dict get $figures ring_light_drawn_pct]) < 0.5}]
} -result {{hand 17.2} 1 1}

test bias-5.10 {a block that prints nothing fails the ring bench} -body {
    fake_run bias-5.10 vag_step 0.5 {"Rbad VDD VSS"}
} -returnCodes error -match glob -result {*}

# The parallel block with a second damping resistor switched between the
# steps, at 390 us, when no current flows in it: the drawn and the pushed
# step ring by different amounts. With Rp, heavy zeta =
# (1/R + 1/Rp + 1/RL)/2 sqrt(L/C) = 0.709.
proc ring_switched {closed_at_start} {
    set from [expr {$closed_at_start ? 1 : 0}]
    list "Vsrc SRC VSS 0.3" "Rout SRC VAG 55.26k" "Lout SRC VAG 0.1407" "Rsup VDD VSS 1meg" \
        "Rp SRC SW 100k" "Sp SW VAG CT VSS swp" "Vct CT VSS pwl(0 $from 390u $from 391u [expr {1 - $from}])" \
        ".model swp sw vt=0.5 vh=0 ron=1 roff=1e15"
}

proc ring_switched_hands {} {
    set root [expr {sqrt(0.1407 / 72e-12) / 2.0}]
    list [ring_hand [expr {(1.0 / 55.26e3 + 1.0 / 250e3) * $root}]] \
        [ring_hand [expr {(1.0 / 55.26e3 + 1.0 / 100e3 + 1.0 / 250e3) * $root}]]
}

proc ring_near {figure hand} {
    expr {abs($figure - $hand) < 0.02 * $hand + 0.3}
}

test bias-5.11 {VAG ring, drawn step worst} -body {
    set figures [fake_run bias-5.11 vag_step 0.5 [ring_switched 0]]
    lassign [ring_switched_hands] bare damped
    list [format "hand %.1f %.1f" $bare $damped] [ring_near [dict get $figures ring_heavy_drawn_pct] $bare] \
        [ring_near [dict get $figures ring_heavy_pushed_pct] $damped] [ring_near [dict get $figures ring_pct] $bare]
} -result {{hand 17.2 4.2} 1 1 1}

test bias-5.12 {VAG ring, pushed step worst} -body {
    set figures [fake_run bias-5.12 vag_step 0.5 [ring_switched 1]]
    lassign [ring_switched_hands] bare damped
    list [format "hand %.1f %.1f" $bare $damped] [ring_near [dict get $figures ring_heavy_drawn_pct] $damped] \
        [ring_near [dict get $figures ring_heavy_pushed_pct] $bare] [ring_near [dict get $figures ring_pct] $bare]
} -result {{hand 17.2 4.2} 1 1 1}

# ----------------------------------------------------------------------------
# Power-on release
# ----------------------------------------------------------------------------
test bias-8.1 {the fewest units that hold long enough and let go in time} -body {
    ::nq::bias::choose_release {20 {hold 1.02 release 6.52} 16 {hold 0.81 release 5.18} 18 {hold 0.86 release 5.85}} 0.8e-3 6e-3
} -result 16

test bias-8.2 {the same choice with the candidates in the other order} -body {
    ::nq::bias::choose_release {18 {hold 0.86 release 5.85} 16 {hold 0.81 release 5.18} 20 {hold 1.02 release 6.52}} 0.8e-3 6e-3
} -result 16

test bias-8.3 {a hold just short of the least is refused} -body {
    ::nq::bias::choose_release {16 {hold 0.799 release 5.18} 18 {hold 0.86 release 5.85}} 0.8e-3 6e-3
} -result 18

test bias-8.4 {a release just past the latest is refused} -body {
    ::nq::bias::choose_release {18 {hold 0.86 release 6.001}} 0.8e-3 6e-3
} -returnCodes error -result {size: bias: no release capacitor holds 0.80 ms and lets go within 6.00 ms: 18 units let go after 6.00 ms}

test bias-8.5 {a hold that never lets go is refused} -body {
    ::nq::bias::choose_release {24 {hold -1 release -1}} 0.8e-3 6e-3
} -returnCodes error -result {size: bias: no release capacitor holds 0.80 ms and lets go within 6.00 ms: 24 units never let go}

test bias-8.6 {a garbled hold fails} -body {
    ::nq::bias::choose_release {16 {hold nan release 5.18}} 0.8e-3 6e-3
} -returnCodes error -result {size: bias: release candidate 16: hold 'nan' is not a number}

test bias-8.7 {a missing release fails} -body {
    ::nq::bias::choose_release {16 {hold 0.9}} 0.8e-3 6e-3
} -returnCodes error -result {size: bias: release candidate 16: release '' is not a number}

test bias-8.8 {no candidates and a garbled limit fail} -body {
    list [catch {::nq::bias::choose_release {} 0.8e-3 6e-3} one] $one \
        [catch {::nq::bias::choose_release {16 {hold 0.9 release 5}} none 6e-3} two] $two
} -result {1 {size: bias: no release candidates to choose from} 1 {size: bias: hold_min 'none' is not a positive time}}

test bias-8.9 {the cell takes the chosen release units, and refuses a count of 0} -body {
    set design [law_design]
    set sized [::nq::bias::cell $design 26 18]
    list [dict get $sized cell bias passive CP units] [dict get $sized cell bias passive R units] \
        [catch {::nq::bias::cell $design 26 0} message] $message
} -result {18 26 1 {size: bias: release units '0' is not a whole number of 1 or more}}

# VAG reaches 95 % of 0.3 V at 0.95 ms and POR falls through 0.3 V at
# 2.25 ms, so the hold lasts 1.30 ms and lets go 1.25 ms after the ramp.
proc release_run {name por} {
    set folder [scratch $name]
    set block [list "Vvag VAG VSS pwl(0 0 1m 0.3)" "Vpor POR VSS $por"]
    set header [join [list ".param vdd=0.4" ".param tramp=1m" ".subckt bias VDD VSS VAG HOLD" {*}$block ".ends bias"] \n]
    ::nq::ngspice::run $folder [file join $::root benches bias_release.sp] $header
}

test bias-8.10 {release deck against the hand times of a known POR} -body {
    set figures [release_run bias-8.10 "pwl(0 0 1m 0.4 2m 0.4 3m 0)"]
    list [expr {abs([dict get $figures hold_ms] - 1.30) < 0.01}] \
        [expr {abs([dict get $figures release_ms] - 1.25) < 0.01}]
} -result {1 1}

test bias-8.11 {a POR that stays above VAG prints no release} -body {
    set figures [release_run bias-8.11 "dc 0.4"]
    list [dict get $figures hold_ms] [dict get $figures release_ms]
} -result {-1 -1}
