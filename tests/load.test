package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval load_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test [pid] load]
    file delete -force $scratch
    file mkdir $scratch
    variable net [file join $cases nonramp_net.spef]
    variable pins {INVx1_ASAP7_75t_R/A 0.6e-15 NAND2xp5_ASAP7_75t_R/B 0.5e-15}

    proc near {a b {relative 1e-9}} {
        expr {abs($a - $b) <= $relative * max(abs($a), abs($b))}
    }

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    proc spef_error {name args} {
        variable pins
        catch {igwave::load::spef [case $name] $pins {*}$args} message
        return [string map [list [case $name] FILE] $message]
    }

    # capacitance at each node, summed
    proc node_caps {load} {
        set sums {}
        foreach capacitor [dict get $load caps] {
            lassign $capacitor node farads
            dict set sums $node [expr {([dict exists $sums $node] ? [dict get $sums $node] : 0.0) + $farads}]
        }
        return $sums
    }
}

namespace eval load_test {

# builders

test load-capacitor-1 {a capacitor load} -body {
    igwave::load::capacitor 2e-15
} -result {kind C farads 2e-15}

test load-capacitor-2 {zero is a load, just below zero is not} -body {
    list [igwave::load::capacitor 0] [catch {igwave::load::capacitor -1e-30} message] $message
} -result {{kind C farads 0} 1 {negative capacitance -1e-30 F}}

test load-pi-1 {a pi net's elements} -body {
    igwave::load::pi 1e-15 2000 3e-15
} -result {kind net res {{out far 2000}} caps {{out 1e-15} {far 3e-15}}}

test load-ladder-1 {a three-segment ladder's elements} -body {
    set load [igwave::load::ladder 3 900 3e-15]
    list [lmap resistor [dict get $load res] {
        lassign $resistor a b ohms
        list $a $b [format %.6g $ohms]
    }] [lmap capacitor [dict get $load caps] {
        lassign $capacitor node farads
        list $node [format %.6g $farads]
    }]
} -result {{{out 1 300} {1 2 300} {2 3 300}} {{1 1e-15} {2 1e-15} {3 1e-15}}}

test load-ladder-2 {a ladder of one segment is a pi without a near capacitor} -body {
    igwave::load::ladder 1 500 2e-15
} -result {kind net res {{out 1 500.0}} caps {{1 2e-15}}}

test load-ladder-3 {a ladder count below one fails} -body {
    igwave::load::ladder 0 500 2e-15
} -returnCodes error -result {ladder count 0 is not a positive count}

test load-ladder-4 {a ladder count that is not whole fails} -body {
    igwave::load::ladder 2.5 500 2e-15
} -returnCodes error -result {ladder count 2.5 is not a positive count}

test load-ladder-5 {a ladder of zero ohms fails} -body {
    igwave::load::ladder 2 0 2e-15
} -returnCodes error -result {resistor {out 1 0.0} has zero or negative ohms}

# totals

test load-total-1 {totals by hand} -body {
    list [igwave::load::total [igwave::load::capacitor 2e-15]] \
        [near [igwave::load::total [igwave::load::pi 1e-15 2000 3e-15]] 4e-15] \
        [near [igwave::load::total [igwave::load::ladder 3 900 3e-15]] 3e-15]
} -result {2e-15 1 1}

test load-lumped-1 {a net lumped to its total} -body {
    set load [igwave::load::lumped [igwave::load::pi 1e-15 2000 3e-15]]
    list [dict get $load kind] [near [dict get $load farads] 4e-15]
} -result {C 1}

# Elmore delays

test load-elmore-1 {a capacitor has no delay} -body {
    igwave::load::elmore [igwave::load::capacitor 5e-15]
} -result 0.0

test load-elmore-2 {a pi: the far capacitor through the resistor, the near one adds nothing} -body {
    list [near [igwave::load::elmore [igwave::load::pi 1e-15 2000 3e-15]] [expr {2000 * 3e-15}]] \
        [near [igwave::load::elmore [igwave::load::pi 0 2000 3e-15]] [expr {2000 * 3e-15}]]
} -result {1 1}

test load-elmore-3 {a two-segment ladder written out} -body {
    # 500 ohm carries both 1 fF capacitors, the second 500 ohm the far one
    set by_hand [expr {500 * (1e-15 + 1e-15) + 500 * 1e-15}]
    list [format %.6g $by_hand] [near [igwave::load::elmore [igwave::load::ladder 2 1000 2e-15]] $by_hand]
} -result {1.5e-12 1}

test load-elmore-4 {a long ladder against R C (N + 1) / 2N} -body {
    set count 1000
    near [igwave::load::elmore [igwave::load::ladder $count 1000 1e-15]] \
        [expr {1000 * 1e-15 * ($count + 1) / (2.0 * $count)}]
} -result 1

test load-elmore-5 {the longer of two branches wins in either order} -body {
    set short {{out a 100} {a b 100}}
    set long {{out c 300} {c d 400}}
    set caps {{b 1e-15} {d 2e-15} {a 1e-15} {c 1e-15}}
    # b: 100 (2 fF) + 100 (1 fF) = 0.3 ps; d: 300 (3 fF) + 400 (2 fF) = 1.7 ps
    list [near [igwave::load::elmore [dict create kind net res [concat $short $long] caps $caps]] 1.7e-12] \
        [near [igwave::load::elmore [dict create kind net res [concat $long $short] caps [lreverse $caps]]] 1.7e-12]
} -result {1 1}

test load-elmore-6 {a ring of three 1 kohm resistors, solved by hand} -body {
    # G = 1e-3 [[2 -1] [-1 2]], so T = 1000/3 [[2 1] [1 2]] (1 fF, 2 fF):
    # a 4/3 ps, b 5/3 ps
    set load {kind net res {{out a 1000} {a b 1000} {b out 1000}} caps {{a 1e-15} {b 2e-15}}}
    near [igwave::load::elmore $load] [expr {5e-12 / 3}]
} -result 1

# checks

test load-check-1 {an unknown kind fails} -body {
    igwave::load::check {kind RC near 1e-15 segments {{2000 4e-15}}}
} -returnCodes error -result {unknown load kind RC, expected C or net}

test load-check-2 {a load without a kind fails} -body {
    igwave::load::check {farads}
} -returnCodes error -result {load farads has no kind}

test load-check-3 {a resistor of zero ohms fails} -body {
    igwave::load::check {kind net res {{out a 0}} caps {{a 1e-15}}}
} -returnCodes error -result {resistor {out a 0} has zero or negative ohms}

test load-check-4 {a negative resistor fails, a tiny positive one passes} -body {
    list [catch {igwave::load::check {kind net res {{out a -1e-30}} caps {}}} message] $message \
        [dict get [igwave::load::check {kind net res {{out a 1e-30}} caps {}}] res]
} -result {1 {resistor {out a -1e-30} has zero or negative ohms} {{out a 1e-30}}}

test load-check-5 {a negative capacitance in a net fails, zero passes} -body {
    list [catch {igwave::load::check {kind net res {{out a 10}} caps {{a -1e-18}}}} message] $message \
        [dict get [igwave::load::check {kind net res {{out a 10}} caps {{a 0}}}] caps]
} -result {1 {negative capacitance -1e-18 F at node a} {{a 0}}}

test load-check-6 {a capacitor on a node without a resistor dangles} -body {
    igwave::load::check {kind net res {{out a 10}} caps {{a 1e-15} {b 1e-15}}}
} -returnCodes error -result {dangling node b}

test load-check-7 {an island of resistors away from out dangles} -body {
    igwave::load::check {kind net res {{out a 10} {b c 10}} caps {{a 1e-15}}}
} -returnCodes error -result {dangling node b}

test load-check-8 {a resistor to ground fails} -body {
    igwave::load::check {kind net res {{out 0 10}} caps {}}
} -returnCodes error -result {resistor {out 0 10} connects to ground}

test load-check-9 {ohms that are not a number fail} -body {
    igwave::load::check {kind net res {{out a 1k}} caps {}}
} -returnCodes error -result {resistor {out a 1k} has ohms that are not a number}

test load-check-10 {a net without capacitors named fails} -body {
    igwave::load::check {kind net res {{out a 10}}}
} -returnCodes error -result {net load has no caps}

test load-check-11 {a resistor with two fields fails} -body {
    igwave::load::check {kind net res {{out 10}} caps {}}
} -returnCodes error -result {resistor {out 10} is not two nodes and ohms}

test load-check-12 {a node name with a space fails} -body {
    igwave::load::check {kind net res {{out {a b} 10}} caps {}}
} -returnCodes error -result {node name {a b} is not a word}

# SPICE lines

test load-lines-1 {a capacitor gives the line decks use today} -body {
    igwave::load::spice_lines [igwave::load::capacitor 5e-15]
} -result {cload out 0 5e-15}

test load-lines-2 {a pi's lines} -body {
    split [igwave::load::spice_lines [igwave::load::pi 1e-15 2000 3e-15]] \n
} -result {{rload_1 out load_far 2000} {cload_1 out 0 1e-15} {cload_2 load_far 0 3e-15}}

test load-lines-3 {values in six digits} -body {
    split [igwave::load::spice_lines [igwave::load::ladder 3 1000 1e-15]] \n
} -result {{rload_1 out load_1 333.333} {rload_2 load_1 load_2 333.333} {rload_3 load_2 load_3 333.333} {cload_1 load_1 0 3.33333e-16} {cload_2 load_2 0 3.33333e-16} {cload_3 load_3 0 3.33333e-16}}

test load-lines-4 {names that differ only in case fail} -body {
    igwave::load::spice_lines {kind net res {{out u2:A 10} {u2:A u2:a 10}} caps {}}
} -returnCodes error -result {nodes u2:A and u2:a differ only in case, which SPICE ignores}

test load-lines-5 {a bus bracket fails} -body {
    igwave::load::spice_lines {kind net res {{out {u2:D[3]} 10}} caps {}}
} -returnCodes error -result {node {u2:D[3]} holds characters a SPICE deck cannot take}

test load-lines-6 {the SPEF net's lines} -body {
    split [igwave::load::spice_lines [dict get [igwave::load::spef $net $pins] load]] \n
} -result {{rload_1 out load_n_out:1 450} {rload_2 load_n_out:1 load_n_out:2 500} {rload_3 load_n_out:2 load_n_out:3 520} {rload_4 load_n_out:3 load_u3:B 530} {rload_5 load_n_out:2 load_n_out:4 300} {rload_6 load_n_out:4 load_u2:A 250} {cload_1 out 0 2e-16} {cload_2 load_n_out:1 0 7e-16} {cload_3 load_n_out:2 0 8e-16} {cload_4 load_n_out:3 0 6.5e-16} {cload_5 load_n_out:3 0 1.5e-16} {cload_6 load_u3:B 0 5.5e-16} {cload_7 load_n_out:4 0 6e-16} {cload_8 load_u2:A 0 3.5e-16} {cload_9 load_u2:A 0 6e-16} {cload_10 load_u3:B 0 5e-16}}

# SPEF

test load-spef-1 {the net, its driver at out and its nodes} -body {
    set read [igwave::load::spef $net $pins]
    set nodes {}
    foreach resistor [dict get $read load res] {
        dict set nodes [lindex $resistor 0] 1
        dict set nodes [lindex $resistor 1] 1
    }
    list [dict get $read net] [dict get $read driver] [lsort [dict keys $nodes]] \
        [lindex [dict get $read load res] 0]
} -result {n_out u1:Y {n_out:1 n_out:2 n_out:3 n_out:4 out u2:A u3:B} {out n_out:1 450.0}}

test load-spef-2 {receivers with their pin capacitances} -body {
    dict get [igwave::load::spef $net $pins] receivers
} -result {{connection u2:A cell INVx1_ASAP7_75t_R pin A node u2:A farads 6e-16} {connection u3:B cell NAND2xp5_ASAP7_75t_R pin B node u3:B farads 5e-16}}

test load-spef-3 {totals: 4 fF and 2550 ohm of wire, 5.1 fF with the pins} -body {
    set read [igwave::load::spef $net $pins]
    list [near [dict get $read wire_farads] 4e-15] [near [dict get $read wire_ohms] 2550] \
        [near [igwave::load::total [dict get $read load]] 5.1e-15]
} -result {1 1 1}

test load-spef-4 {the coupling capacitor is grounded at its first node} -body {
    set caps [node_caps [dict get [igwave::load::spef $net $pins] load]]
    list [near [dict get $caps n_out:3] 0.8e-15] [dict exists $caps n_other:2]
} -result {1 0}

test load-spef-5 {the Elmore delay to the far receiver written out} -body {
    # capacitance below each resistor, wire and pin, in fF:
    # u3:B 0.55+0.5, n_out:3 0.8+1.05, n_out:4 branch 0.6+0.35+0.6,
    # n_out:2 0.8+1.85+1.55, n_out:1 0.7+4.2
    set by_hand [expr {(450 * 4.9 + 500 * 4.2 + 520 * 1.85 + 530 * 1.05) * 1e-15}]
    list [format %.6g $by_hand] [near [igwave::load::elmore [dict get [igwave::load::spef $net $pins] load]] $by_hand]
} -result {5.8235e-12 1}

test load-spef-6 {-scale 10: ten times the wire capacitance, a tenth of its resistance, pins the same} -body {
    set plain [igwave::load::spef $net $pins]
    set scaled [igwave::load::spef $net $pins -scale 10]
    set plain_caps [node_caps [dict get $plain load]]
    set scaled_caps [node_caps [dict get $scaled load]]
    # the wire's own time constants stay, so only the pins' share of the
    # delay, 2000 ohm (0.5 fF) + 950 ohm (0.6 fF), falls tenfold
    set by_hand [expr {5.8235e-12 - 0.9 * (2000 * 0.5e-15 + 950 * 0.6e-15)}]
    list [near [dict get $scaled wire_farads] [expr {10 * [dict get $plain wire_farads]}]] \
        [near [dict get $scaled wire_ohms] [expr {[dict get $plain wire_ohms] / 10}]] \
        [expr {[dict get $scaled receivers] eq [dict get $plain receivers]}] \
        [near [dict get $scaled_caps n_out:1] [expr {10 * [dict get $plain_caps n_out:1]}]] \
        [near [dict get $scaled_caps u3:B] [expr {10 * 0.55e-15 + 0.5e-15}]] \
        [near [lindex [dict get $scaled load res] 0 2] 45] \
        [near [igwave::load::elmore [dict get $scaled load]] $by_hand]
} -result {1 1 1 1 1 1 1}

test load-spef-7 {an empty net name reads the file's one net} -body {
    set scaled [igwave::load::spef $net $pins {} -scale 10]
    list [dict get $scaled net] [near [dict get $scaled wire_farads] 4e-14]
} -result {n_out 1}

test load-spef-8 {-scale must be a positive number} -body {
    list [spef_error nonramp_net.spef -scale 0] [spef_error nonramp_net.spef -scale -2] \
        [spef_error nonramp_net.spef -scale ten] [spef_error nonramp_net.spef -scale]
} -result {{-scale 0 is not a positive number} {-scale -2 is not a positive number} {-scale ten is not a positive number} {-scale has no value}}

test load-spef-9 {kohm and pF read as ohm and fF} -body {
    set plain [igwave::load::spef $net $pins]
    set other [igwave::load::spef [case load_units_kohm.spef] $pins]
    set same 1
    foreach a [dict get $plain load res] b [dict get $other load res] {
        if {[lrange $a 0 1] ne [lrange $b 0 1] || ![near [lindex $a 2] [lindex $b 2]]} {
            set same 0
        }
    }
    foreach a [dict get $plain load caps] b [dict get $other load caps] {
        if {[lindex $a 0] ne [lindex $b 0] || ![near [lindex $a 1] [lindex $b 1]]} {
            set same 0
        }
    }
    list $same [llength [dict get $other load res]] [llength [dict get $other load caps]] \
        [near [dict get $other wire_farads] 4e-15] [near [dict get $other wire_ohms] 2550]
} -result {1 6 10 1 1}

test load-spef-10 {units of 10 fF and 10 ohm, attributes on lines of their own} -body {
    set other [igwave::load::spef [case load_units_multiplier.spef] $pins]
    list [near [dict get $other wire_farads] 4e-15] [near [dict get $other wire_ohms] 2550] \
        [dict get $other driver] [lmap receiver [dict get $other receivers] {dict get $receiver cell}] \
        [near [igwave::load::elmore [dict get $other load]] 5.8235e-12]
} -result {1 1 u1:Y {INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R} 1}

test load-spef-11 {an unknown unit fails} -body {
    spef_error load_unknown_unit.spef
} -result {FILE line 5: *C_UNIT unit AF is not one of FF, PF}

test load-spef-12 {a net without a driver fails} -body {
    spef_error load_no_driver.spef
} -result {FILE line 9: net n_a has no driver}

test load-spef-13 {a net with two drivers fails} -body {
    spef_error load_two_drivers.spef
} -result {FILE line 13: net n_a has a second driver u4:Y after u1:Y}

test load-spef-14 {a dangling node fails} -body {
    spef_error load_dangling.spef
} -result {FILE net n_a: dangling node n_a:9}

test load-spef-15 {a receiver without a cell fails} -body {
    spef_error load_no_cell.spef
} -result {FILE line 12: receiver u2:A has no *D cell}

test load-spef-16 {a resistor line without a value fails} -body {
    spef_error load_garbled.spef
} -result {FILE line 19: resistor is not an index, two nodes and a value}

test load-spef-17 {a net without *END fails} -body {
    spef_error load_no_end.spef
} -result {FILE: net n_a has no *END}

test load-spef-18 {a resistor to another net's node fails} -body {
    spef_error load_foreign_node.spef
} -result {FILE line 19: node n_b:1 is neither a connection nor a node of net n_a}

test load-spef-19 {several nets need a name} -body {
    spef_error load_two_nets.spef
} -result {FILE holds 2 nets (n_a, n_b), name the one to read}

test load-spef-20 {the named net of several} -body {
    set read [igwave::load::spef [case load_two_nets.spef] {INVx1_ASAP7_75t_R/A 1e-15} n_b]
    list [dict get $read net] [dict get $read driver] [dict get $read load res]
} -result {n_b u3:Y {{out n_b:1 100.0} {n_b:1 u4:A 100.0}}}

test load-spef-21 {a net that is not there fails} -body {
    spef_error load_two_nets.spef n_c
} -result {net n_c is not in FILE, which holds n_a, n_b}

test load-spef-22 {a receiver pin missing from the pin capacitances fails} -body {
    catch {igwave::load::spef $net {INVx1_ASAP7_75t_R/A 0.6e-15}} message
    string map [list $net FILE] $message
} -result {FILE line 28: receiver u3:B has no pin capacitance for NAND2xp5_ASAP7_75t_R/B}

test load-spef-23 {a missing file fails} -body {
    spef_error load_none.spef
} -result {SPEF file FILE not found}

# variants of nonramp_net.spef written under the scratch folder
proc variant {name mapping} {
    variable net
    variable scratch
    set channel [open $net r]
    set text [read $channel]
    close $channel
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    set file [file join $scratch $name.spef]
    set channel [open $file w]
    puts -nonewline $channel $changed
    close $channel
    return $file
}

proc variant_error {name mapping args} {
    variable pins
    set file [variant $name $mapping]
    catch {igwave::load::spef $file $pins {*}$args} message
    return [string map [list $file FILE] $message]
}

test load-spef-24 {a missing unit fails} -body {
    variant_error no_r_unit {"*R_UNIT 1 OHM\n" ""}
} -result {FILE line 23: *D_NET before *R_UNIT}

test load-spef-25 {a unit multiplier of zero fails} -body {
    variant_error zero_unit {"*C_UNIT 1 FF" "*C_UNIT 0 FF"}
} -result {FILE line 12: *C_UNIT multiplier 0 is not positive}

test load-spef-26 {a unit given twice fails} -body {
    variant_error twice_unit {"*C_UNIT 1 FF" "*C_UNIT 1 FF\n*C_UNIT 1 PF"}
} -result {FILE line 13: *C_UNIT is given twice}

test load-spef-27 {units in lower case read the same} -body {
    set read [igwave::load::spef [variant lower_unit {"1 FF" "1 ff" "1 OHM" "1 ohm"}] $pins]
    list [near [dict get $read wire_farads] 4e-15] [near [dict get $read wire_ohms] 2550]
} -result {1 1}

test load-spef-28 {a name missing from the name map fails} -body {
    variant_error unmapped {"*5 n_other\n" ""}
} -result {FILE line 33: *5 is not in the name map}

test load-spef-29 {a triplet value fails} -body {
    variant_error triplet {"1 *2:Y *1:1 450" "1 *2:Y *1:1 400:450:500"}
} -result {FILE line 39: value 400:450:500 is not a number}

test load-spef-30 {a negative capacitor fails, a zero one passes} -body {
    list [variant_error negative_cap {"8 *3:A 0.35" "8 *3:A -0.01"}] \
        [lindex [dict get [igwave::load::spef [variant zero_cap {"8 *3:A 0.35" "8 *3:A 0"}] $pins] load caps] 7]
} -result {{FILE line 37: negative capacitance -0.01} {u2:A 0.0}}

test load-spef-31 {a resistor of zero ohms fails} -body {
    variant_error zero_res {"6 *1:4 *3:A 250" "6 *1:4 *3:A 0.0"}
} -result {FILE line 44: resistor of 0.0 is not positive}

test load-spef-32 {a section the reader does not know fails} -body {
    variant_error induc {"*RES\n" "*INDUC\n1 *1:1 *1:2 1.0\n*RES\n"}
} -result {FILE line 38: keyword *INDUC is not read}

test load-spef-33 {a bidirectional connection fails} -body {
    variant_error bidirectional {"*I *3:A I" "*I *3:A B"}
} -result {FILE line 27: connection u2:A is bidirectional, which is not read}

test load-spef-34 {an input port drives the net and an output port only loads it} -body {
    set read [igwave::load::spef [variant ports {"*I *2:Y O *C 0.54 1.08 *D INVx2_ASAP7_75t_R" "*P in I" "*2:Y" "in" "*I *4:B I" "*P out_b O" "*4:B" "out_b"}] $pins]
    list [dict get $read driver] [lmap receiver [dict get $read receivers] {dict get $receiver connection}] \
        [lindex [dict get $read load res] 3] [near [igwave::load::total [dict get $read load]] 4.6e-15]
} -result {in u2:A {n_out:3 out_b 530.0} 1}

test load-spef-35 {a node named out besides the driver fails} -body {
    variant_error out_node {"*I *4:B I *C 6.48 2.16 *L 0.52 *D NAND2xp5_ASAP7_75t_R" "*P out O" "*4:B" "out"}
} -result {FILE line 28: node out would join the driver or ground}

test load-spef-36 {a line outside every section fails} -body {
    variant_error stray {"*NAME_MAP" "n_out 4.0\n*NAME_MAP"}
} -result {FILE line 17: line does not parse}

test load-spef-37 {an unknown connection attribute fails} -body {
    variant_error attribute {"*L 0.62" "*Q 0.62"}
} -result {FILE line 27: unknown connection attribute *Q}

test load-spef-38 {a second net before the first one's *END fails} -body {
    variant_error no_end {"*CONN\n" "*D_NET *5 1.0\n*CONN\n"}
} -result {FILE line 25: *D_NET inside net n_out, which has no *END}

test load-spef-39 {pin capacitances from the kit's Liberty files} -body {
    set kit [igwave::kit::open]
    set kit_pins {}
    foreach cell {INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R} {
        dict for {pin farads} [igwave::header::pin_capacitances [igwave::kit::reference_liberty $kit $cell] $cell] {
            dict set kit_pins $cell/$pin $farads
        }
    }
    lmap receiver [dict get [igwave::load::spef $net $kit_pins] receivers] {
        format "%s %.6g" [dict get $receiver pin] [dict get $receiver farads]
    }
} -result {{A 6.19928e-16} {B 5.23909e-16}}

}

# ngspice runs of the load lines. out is driven from a 0.7 V ramp of 1 ps
# through 1 kohm, because an ideal source at out would leave the net's own
# elements untested at out.
namespace eval load_test {
    variable source_ohms 1000.0
    variable swing 0.7
    variable rise 1e-12
    variable pi_load [igwave::load::pi 1e-15 2000 3e-15]
    variable spef_load [dict get [igwave::load::spef $net $pins] load]

    proc deck {name lines probes stop} {
        variable source_ohms
        variable swing
        variable rise
        variable scratch
        set vectors [lmap node $probes {string cat v( $node )}]
        set text [join [list "* load lines in a step response, $name" \
            "vstep src 0 pwl(0 0 $rise $swing)" \
            "rdrive src out $source_ohms" \
            $lines \
            ".tran 0.02p $stop 0 0.02p" \
            .control run "wrdata $name.dat [join $vectors]" quit .endc .end] \n]
        return [dict create name $name deck $text\n outputs [list $name.dat [expr {2 * [llength $probes]}]] \
            rows 1000 dest [file join $scratch tran]]
    }

    variable spef_probes {out load_n_out:1 load_n_out:2 load_n_out:3 load_u3:B load_n_out:4 load_u2:A}
    variable results [igwave::spice::run [list \
        [deck pi [igwave::load::spice_lines $pi_load] {out load_far} 100p] \
        [deck spef [igwave::load::spice_lines $spef_load] $spef_probes 200p]] \
        -jobs 2 -root [file join $scratch run] -spiceinit {{set num_threads=1}} -label load]

    # time and node voltages of a run, one row a sample
    proc waveform {name} {
        variable results
        variable scratch
        set result [dict get $results $name]
        if {![dict get $result ok]} {
            error "run $name failed: [dict get $result reason]"
        }
        lmap row [igwave::spice::read_vectors [file join $scratch tran $name.dat]] {
            set values [list [lindex $row 0]]
            foreach {time value} $row {
                lappend values $value
            }
            set values
        }
    }

    # the pi behind the source resistor in closed form: the denominator
    # a s^2 + b s + 1 has two real poles, and a ramp of the step response
    # 1 + sum k e^(p t) over the rise gives each node exactly
    proc pi_closed_form {near ohms far time} {
        variable source_ohms
        variable swing
        variable rise
        set a [expr {$source_ohms * $ohms * $near * $far}]
        set b [expr {$source_ohms * ($near + $far) + $ohms * $far}]
        set root [expr {sqrt($b * $b - 4 * $a)}]
        set poles [list [expr {(-$b + $root) / (2 * $a)}] [expr {(-$b - $root) / (2 * $a)}]]
        set values {}
        foreach zero [list [expr {$ohms * $far}] 0.0] {
            set integral [list apply {{poles a b zero t} {
                if {$t <= 0} {
                    return 0.0
                }
                set sum $t
                foreach p $poles {
                    set k [expr {(1 + $p * $zero) / ($p * (2 * $a * $p + $b))}]
                    set sum [expr {$sum + $k * (exp($p * $t) - 1) / $p}]
                }
                return $sum
            }} $poles $a $b $zero]
            lappend values [expr {$swing / $rise * ([{*}$integral $time] - [{*}$integral [expr {$time - $rise}]])}]
        }
        return $values
    }

    # the same source and net integrated by the trapezoidal rule at a fixed
    # step, every node at every step
    proc trapezoid {load nodes step stop} {
        variable source_ohms
        variable swing
        variable rise
        set size [llength $nodes]
        set index {}
        foreach node $nodes {
            dict set index $node [dict size $index]
        }
        set g [lrepeat $size [lrepeat $size 0.0]]
        set c [lrepeat $size 0.0]
        foreach resistor [dict get $load res] {
            lassign $resistor a b ohms
            set i [dict get $index $a]
            set j [dict get $index $b]
            foreach {x y sign} [list $i $i 1 $j $j 1 $i $j -1 $j $i -1] {
                lset g $x $y [expr {[lindex $g $x $y] + $sign / $ohms}]
            }
        }
        set out [dict get $index out]
        lset g $out $out [expr {[lindex $g $out $out] + 1 / $source_ohms}]
        foreach capacitor [dict get $load caps] {
            lassign $capacitor node farads
            set i [dict get $index $node]
            lset c $i [expr {[lindex $c $i] + $farads}]
        }

        # (C/h + G/2) v' = (C/h - G/2) v + (u + u') / 2R, by the inverse of the left
        set left {}
        set right {}
        for {set i 0} {$i < $size} {incr i} {
            set row_left {}
            set row_right {}
            for {set j 0} {$j < $size} {incr j} {
                set diagonal [expr {$i == $j ? [lindex $c $i] / $step : 0.0}]
                lappend row_left [expr {$diagonal + [lindex $g $i $j] / 2}]
                lappend row_right [expr {$diagonal - [lindex $g $i $j] / 2}]
            }
            lappend left $row_left
            lappend right $row_right
        }
        set inverse [inverse $left]
        set voltages [lrepeat $size 0.0]
        set rows [list [list 0.0 {*}$voltages]]
        set count [expr {int(round($stop / $step))}]
        for {set n 1} {$n <= $count} {incr n} {
            set before [expr {$swing * min(1.0, ($n - 1) * $step / $rise)}]
            set after [expr {$swing * min(1.0, $n * $step / $rise)}]
            set forced {}
            foreach row $right {
                set sum 0.0
                foreach x $row v $voltages {
                    set sum [expr {$sum + $x * $v}]
                }
                lappend forced $sum
            }
            lset forced $out [expr {[lindex $forced $out] + ($before + $after) / (2 * $source_ohms)}]
            set voltages {}
            foreach row $inverse {
                set sum 0.0
                foreach x $row f $forced {
                    set sum [expr {$sum + $x * $f}]
                }
                lappend voltages $sum
            }
            lappend rows [list [expr {$n * $step}] {*}$voltages]
        }
        return $rows
    }

    proc inverse {matrix} {
        set size [llength $matrix]
        set work {}
        for {set i 0} {$i < $size} {incr i} {
            set unit [lrepeat $size 0.0]
            lset unit $i 1.0
            lappend work [concat [lindex $matrix $i] $unit]
        }
        for {set column 0} {$column < $size} {incr column} {
            set pivot [lindex $work $column $column]
            lset work $column [lmap x [lindex $work $column] {expr {$x / $pivot}}]
            for {set i 0} {$i < $size} {incr i} {
                if {$i == $column} continue
                set factor [lindex $work $i $column]
                lset work $i [lmap x [lindex $work $i] y [lindex $work $column] {expr {$x - $factor * $y}}]
            }
        }
        lmap row $work {lrange $row $size end}
    }

    # largest difference of each node between ngspice samples and a
    # reference on a fixed step, interpolated
    proc worst {samples reference step} {
        set worst {}
        foreach sample $samples {
            set time [lindex $sample 0]
            set k [expr {min(int($time / $step), [llength $reference] - 2)}]
            set fraction [expr {($time - $k * $step) / $step}]
            set low [lindex $reference $k]
            set high [lindex $reference $k+1]
            set column 0
            foreach value [lrange $sample 1 end] a [lrange $low 1 end] b [lrange $high 1 end] {
                set error [expr {abs($value - ($a + $fraction * ($b - $a)))}]
                if {[llength $worst] <= $column} {
                    lappend worst $error
                } elseif {$error > [lindex $worst $column]} {
                    lset worst $column $error
                }
                incr column
            }
        }
        return $worst
    }

    # the area above a node's rise, in seconds of the swing
    proc area {samples column} {
        variable swing
        set sum 0.0
        set previous {}
        foreach sample $samples {
            set time [lindex $sample 0]
            set gap [expr {1 - [lindex $sample $column] / $swing}]
            if {$previous ne ""} {
                lassign $previous time0 gap0
                set sum [expr {$sum + ($time - $time0) * ($gap + $gap0) / 2}]
            }
            set previous [list $time $gap]
        }
        return $sum
    }

test load-spice-1 {a pi's lines in ngspice against the closed form at out and far} -body {
    # 0.1 mV is 0.014% of the swing, and ngspice at 0.02 ps steps stays
    # within 10 uV of the closed form
    set worst {0.0 0.0}
    foreach sample [waveform pi] {
        lassign $sample time out far
        foreach column {0 1} value [list $out $far] exact [pi_closed_form 1e-15 2000 3e-15 $time] {
            lset worst $column [expr {max([lindex $worst $column], abs($value - $exact))}]
        }
    }
    list [expr {[llength [waveform pi]] > 1000}] [expr {[lindex $worst 0] < 1e-4}] [expr {[lindex $worst 1] < 1e-4}]
} -result {1 1 1}

test load-spice-2 {the closed form tells a doubled resistor and swapped nodes apart} -body {
    set doubled 0.0
    set swapped 0.0
    foreach sample [waveform pi] {
        lassign $sample time out far
        lassign [pi_closed_form 1e-15 4000 3e-15 $time] - far_doubled
        set doubled [expr {max($doubled, abs($far - $far_doubled))}]
        set swapped [expr {max($swapped, abs($out - $far))}]
    }
    list [expr {$doubled > 0.05}] [expr {$swapped > 0.05}]
} -result {1 1}

test load-spice-3 {the SPEF net's lines in ngspice against the trapezoidal rule at every node} -body {
    # the reference is read linearly between its steps, which leaves up to
    # 0.12 mV at out within the steps at the two corners of the ramp and
    # under 0.02 mV at every other node
    set nodes {out n_out:1 n_out:2 n_out:3 u3:B n_out:4 u2:A}
    set step 0.02e-12
    set worst [worst [waveform spef] [trapezoid $spef_load $nodes $step 200e-12] $step]
    list [llength $worst] [expr {[tcl::mathfunc::max {*}$worst] < 5e-4}]
} -result {7 1}

test load-spice-4 {the area above the far receiver's rise is its Elmore delay with the source} -body {
    # 1 kohm carries every capacitor, and a ramp of 1 ps adds half of it
    set samples [waveform spef]
    set expected [expr {[igwave::load::elmore $spef_load] + $source_ohms * [igwave::load::total $spef_load] + $rise / 2}]
    set far [area $samples 5]
    set branch [area $samples 7]
    list [expr {abs($far - $expected) / $expected < 1e-5}] [expr {$far > $branch}]
} -result {1 1}


test load-spice-5 {the SPEF net in igwave::csm::circuit, integrated by the project, against ngspice} -body {
    # a model without current tables leaves the load alone on the circuit;
    # the source drives out through 1 kohm as in the ngspice deck
    set model {nodes {pin A out Y} caps {total {out 0.0} coupling {}} tables {}}
    set circuit [igwave::csm::circuit $model $spef_load]
    dict lappend circuit res [list pin out $source_ohms]
    foreach node [dict get $circuit nodes] {
        dict set circuit guess $node 0.0
        dict set circuit final_guess $node $swing
    }
    set result [igwave::integrate::run $circuit [igwave::waveform::ramp 0.0 $rise 0.0 $swing]]

    # ngspice read linearly at each time of the integrator, which stays
    # within 0.16 mV of it at every node
    set names {out load:n_out:1 load:n_out:2 load:n_out:3 load:u3:B load:n_out:4 load:u2:A}
    set samples [waveform spef]
    set worst [lrepeat [llength $names] 0.0]
    set k 0
    set index 0
    foreach time [dict get $result times] {
        while {$k < [llength $samples] - 2 && [lindex $samples $k+1 0] < $time} {
            incr k
        }
        set low [lindex $samples $k]
        set high [lindex $samples $k+1]
        set fraction [expr {($time - [lindex $low 0]) / ([lindex $high 0] - [lindex $low 0])}]
        set column 0
        foreach name $names a [lrange $low 1 end] b [lrange $high 1 end] {
            set error [expr {abs([lindex [dict get $result $name] $index] - ($a + $fraction * ($b - $a)))}]
            lset worst $column [expr {max([lindex $worst $column], $error)}]
            incr column
        }
        incr index
    }
    list [expr {[llength [dict get $result times]] > 100}] [expr {[tcl::mathfunc::max {*}$worst] < 5e-4}]
} -result {1 1}
}

file delete -force [file join $load_test::scratch run]
cleanupTests
