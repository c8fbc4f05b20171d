package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval netlist_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test [pid] netlist]
    file delete -force $scratch
    file mkdir $scratch
    variable kit [igwave::kit::open]

    proc cell_file {cell} {
        variable kit
        variable scratch
        set file [file join $scratch $cell.sp]
        if {![file exists $file]} {
            igwave::kit::cell_netlist $kit $cell $file
        }
        return $file
    }

    proc cell {cell} {
        igwave::netlist::read [cell_file $cell] $cell
    }

    proc case {name cell} {
        variable cases
        igwave::netlist::read [file join $cases $name] $cell
    }

    proc devices {circuit} {
        lmap device [dict get $circuit devices] {dict remove $device subnodes}
    }

    proc brief {stages} {
        lmap stage $stages {list [dict get $stage inputs] [dict get $stage outputs] [dict get $stage internal]}
    }
}

# reading the kit cells

test netlist-read-1 {NAND2xp5 ports, directions and port nets} -body {
    set circuit [netlist_test::cell NAND2xp5_ASAP7_75t_R]
    list [dict get $circuit ports] [dict get $circuit inputs] [dict get $circuit outputs] \
        [dict get $circuit portnets]
} -result {{VSS VDD A B Y} {A B} Y {VSS VSS VDD VDD A A B B Y Y}}

test netlist-read-2 {NAND2xp5 transistors on merged nets} -body {
    netlist_test::devices [netlist_test::cell NAND2xp5_ASAP7_75t_R]
} -result {{name NM0 d 6 g A s VSS b VSS model nmos_rvt nfin 3} {name NM1 d Y g B s 6 b VSS model nmos_rvt nfin 3} {name NM2 d Y g A s VDD b VDD model pmos_rvt nfin 2} {name NM3 d VDD g B s Y b VDD model pmos_rvt nfin 2}}

test netlist-read-3 {NAND2xp5 stack net joins both transistor terminals through its PM_ resistors} -body {
    dict get [netlist_test::cell NAND2xp5_ASAP7_75t_R] nets 6
} -result {xdut.N_6_1 xdut.N_M0_d xdut.N_M1_s}

test netlist-read-4 {NAND2xp5 output net holds cell nodes and PM_ internal nodes} -body {
    set members [dict get [netlist_test::cell NAND2xp5_ASAP7_75t_R] nets Y]
    list [llength $members] [lrange $members 0 3] \
        [expr {"xdut.x_PM_NAND2xp5_ASAP7_75t_R%Y.1" in $members}] [expr {"Y" in $members}]
} -result {20 {xdut.N_M1_d xdut.N_M2_d xdut.N_M3_s xdut.N_Y_2} 1 0}

test netlist-read-5 {AOI22xp5 inputs come in pin order, not port order} -body {
    set circuit [netlist_test::cell AOI22xp5_ASAP7_75t_L]
    list [dict get $circuit ports] [dict get $circuit inputs] [dict get $circuit outputs]
} -result {{VSS VDD A1 A2 B2 B1 Y} {A1 A2 B1 B2} Y}

test netlist-read-6 {FAx1 has two outputs} -body {
    set circuit [netlist_test::cell FAx1_ASAP7_75t_L]
    list [dict get $circuit inputs] [dict get $circuit outputs]
} -result {{A B CI} {CON SN}}

# parsing rules on a hand-written cell

test netlist-rules-1 {resistors merge nets, coupling capacitors do not} -body {
    set circuit [netlist_test::case netlist_rc_inverter.sp RCINV]
    dict get $circuit nets
} -result {A {xdut.N_M0_g xdut.N_M1_g xdut.x_PM_RCINV%A.1} VDD {} VSS {} Y {xdut.N_M0_d xdut.N_M1_d xdut.x_PM_RCINV%Y.1 xdut.x_PM_RCINV%Y.4}}

test netlist-rules-2 {continuation lines and inline comments} -body {
    netlist_test::devices [netlist_test::case netlist_rc_inverter.sp RCINV]
} -result {{name NM0 d Y g A s VSS b VSS model nmos_rvt nfin 2} {name NM1 d Y g A s VDD b VDD model pmos_rvt nfin 2}}

test netlist-rules-3 {cell name matches in any case} -body {
    dict get [netlist_test::case netlist_rc_inverter.sp rcinv] cell
} -result RCINV

test netlist-rules-4 {testbench instance name is a parameter} -body {
    set circuit [igwave::netlist::read [file join $netlist_test::cases netlist_rc_inverter.sp] RCINV xcell]
    dict get $circuit nets A
} -result {xcell.N_M0_g xcell.N_M1_g xcell.x_PM_RCINV%A.1}

# bad input

test netlist-error-1 {a missing netlist file fails} -body {
    igwave::netlist::read [file join $netlist_test::scratch none.sp] NAND2xp5_ASAP7_75t_R
} -returnCodes error -match glob -result {netlist * does not exist}

test netlist-error-2 {a cell the file does not define fails} -body {
    igwave::netlist::read [netlist_test::cell_file NAND2xp5_ASAP7_75t_R] NAND3xp33_ASAP7_75t_R
} -returnCodes error -match glob -result {netlist * has no subcircuit NAND3xp33_ASAP7_75t_R}

test netlist-error-3 {a subcircuit without .ends fails} -body {
    netlist_test::case netlist_no_ends.sp OPEN
} -returnCodes error -match glob -result {*subcircuit OPEN has no .ends}

test netlist-error-4 {an instance with the wrong node count fails} -body {
    netlist_test::case netlist_port_count.sp BAD
} -returnCodes error -match glob -result {*3 nodes for 4 ports of PM_BAD%Y}

test netlist-error-5 {a subcircuit that calls itself fails} -body {
    netlist_test::case netlist_self_call.sp LOOP
} -returnCodes error -match glob -result {subcircuit PM_LOOP%Y instantiates itself*}

test netlist-error-6 {an unknown element type fails} -body {
    netlist_test::case netlist_inductor.sp COIL
} -returnCodes error -match glob -result {*element type l is not supported}

test netlist-error-7 {a transistor without nfin fails} -body {
    netlist_test::case netlist_no_nfin.sp NOFIN
} -returnCodes error -match glob -result {*(NM0): no valid nfin}

# forcing node

test netlist-force-1 {forcing sub-node is the first channel terminal on the net} -body {
    set circuit [netlist_test::cell NAND2xp5_ASAP7_75t_R]
    list [igwave::netlist::force_node $circuit Y] [igwave::netlist::force_node $circuit 6]
} -result {xdut.N_M1_d xdut.N_M0_d}

test netlist-force-2 {a net on no channel has no forcing node} -body {
    igwave::netlist::force_node [netlist_test::cell NAND2xp5_ASAP7_75t_R] A
} -returnCodes error -result {net A of cell NAND2xp5_ASAP7_75t_R is on no transistor channel}

test netlist-force-3 {an unknown net fails} -body {
    igwave::netlist::force_node [netlist_test::cell NAND2xp5_ASAP7_75t_R] 7
} -returnCodes error -result {cell NAND2xp5_ASAP7_75t_R has no net 7}

test netlist-stack-1 {a stack net is forced at a terminal of a transistor whose other channel terminal is no supply} -body {
    set fax1 [netlist_test::cell FAx1_ASAP7_75t_L]
    set nand2 [netlist_test::cell NAND2xp5_ASAP7_75t_R]
    list [igwave::netlist::force_node $fax1 8] [igwave::netlist::stack_node $fax1 8] \
        [igwave::netlist::force_node $fax1 7] [igwave::netlist::stack_node $fax1 7] \
        [igwave::netlist::stack_node $nand2 6]
} -result {xdut.N_M12_s xdut.N_M15_d xdut.N_M0_s xdut.N_M3_d xdut.N_M1_s}

test netlist-stack-2 {a net whose transistors all end on a supply keeps its first terminal} -body {
    igwave::netlist::stack_node [netlist_test::cell BUFx8_ASAP7_75t_SL] 4
} -result xdut.N_M0_d

test netlist-stack-3 {an unknown stack net fails} -body {
    igwave::netlist::stack_node [netlist_test::cell NAND2xp5_ASAP7_75t_R] 7
} -returnCodes error -result {cell NAND2xp5_ASAP7_75t_R has no net 7}

test netlist-force-4 {ngspice drives the BUFx8 internal net from its forcing node and reads it at a PM_ node} -body {
    set circuit [netlist_test::cell BUFx8_ASAP7_75t_SL]
    set force [igwave::netlist::force_node $circuit 4]
    set probe [lsearch -inline -glob [dict get $circuit nets 4] {xdut.x_PM_*%4.*}]
    set deck [igwave::spice::render [file join $netlist_test::cases netlist_force.sp] [dict create \
        models [dict get $netlist_test::kit models] \
        netlist [netlist_test::cell_file BUFx8_ASAP7_75t_SL] force $force probe $probe]]
    set dest [file join $netlist_test::scratch force]
    set result [dict get [igwave::spice::run [list [dict create name force deck $deck \
        outputs {force.dat 3} rows 1 dest $dest]] -jobs 1 -root [file join $dest run] \
        -spiceinit [dict get $netlist_test::kit spiceinit] -label force] force]
    if {![dict get $result ok]} {
        error [dict get $result reason]
    }
    lassign [lindex [igwave::spice::read_vectors [file join $dest force.dat] 3] 0] scale current volts

    # the pull-up current crosses the net's resistors, a few mV; a source on
    # a node name ngspice does not know would float and leave the net at VDD
    list $force [expr {$current > 1e-6}] [expr {abs($volts - 0.35) < 0.02}]
} -result {xdut.N_M0_d 1 1}

# stages

test netlist-stages-1 {NAND2xp5 is one stage and its stack net stays inside} -body {
    netlist_test::brief [igwave::netlist::stages [netlist_test::cell NAND2xp5_ASAP7_75t_R]]
} -result {{{A B} Y 6}}

test netlist-stages-2 {AOI22xp5 and MAJIxp5 are one stage each} -body {
    list [netlist_test::brief [igwave::netlist::stages [netlist_test::cell AOI22xp5_ASAP7_75t_L]]] \
        [netlist_test::brief [igwave::netlist::stages [netlist_test::cell MAJIxp5_ASAP7_75t_R]]]
} -result {{{{A1 A2 B1 B2} Y {noxref_7 noxref_9 noxref_10}}} {{{A B C} Y {6 7 9 10}}}}

test netlist-stages-3 {BUFx8 is an inverter driving an inverter} -body {
    set stages [igwave::netlist::stages [netlist_test::cell BUFx8_ASAP7_75t_SL]]
    list [netlist_test::brief $stages] [lmap stage $stages {llength [dict get $stage devices]}]
} -result {{{A 4 {}} {4 Y {}}} {4 16}}

test netlist-stages-4 {XOR2xp5 output stage is gated by both pins and the first stage} -body {
    netlist_test::brief [igwave::netlist::stages [netlist_test::cell XOR2xp5_ASAP7_75t_SL]]
} -result {{{A B} 5 9} {{5 A B} Y {noxref_6 noxref_8}}}

test netlist-stages-5 {FAx1 sum stage is gated by the carry output} -body {
    netlist_test::brief [igwave::netlist::stages [netlist_test::cell FAx1_ASAP7_75t_L]]
} -result {{{A B CI} CON {7 8 12 15}} {{A B CI CON} SN {10 11 13 14 16 17}}}

test netlist-stages-6 {a chain of three inverters has three stage outputs} -body {
    netlist_test::brief [igwave::netlist::stages [netlist_test::case netlist_chain3.sp CHAIN3]]
} -result {{A n1 {}} {n1 n2 {}} {n2 Y {}}}

# stage-only netlists

namespace eval netlist_test {
    proc stage_of {circuit output} {
        foreach stage [igwave::netlist::stages $circuit] {
            if {$output in [dict get $stage outputs]} {
                return $stage
            }
        }
        error "no stage drives $output"
    }

    # cards of the subcircuit of a written netlist
    proc body {file name} {
        dict get [igwave::netlist::subcircuits $file] [string tolower $name] elements
    }
}

test netlist-cut-1 {the FAx1 SN stage alone keeps its 14 transistors, the networks of its own and its gate nets, and the dangling end of CON where it is forced} -body {
    set circuit [netlist_test::cell FAx1_ASAP7_75t_L]
    set stage [netlist_test::stage_of $circuit SN]
    set cut [igwave::netlist::stage_netlist $circuit $stage [file join $netlist_test::scratch sn_stage.sp]]
    set elements [netlist_test::body [dict get $cut file] [dict get $cut name]]
    set transistors 0
    set networks {}
    foreach element $elements {
        set words [lindex $element 1]
        switch -glob -- [lindex $words 0] {
            NM* {incr transistors}
            x_PM_* {lappend networks [lindex [split [lindex $words end] %] end]}
        }
    }
    list [dict get $cut name] $transistors [lsort -dictionary $networks] \
        [expr {"xdut.N_M2_d" in [dict get $cut nodes]}] [expr {"xdut.N_M0_s" in [dict get $cut nodes]}] \
        [expr {[igwave::netlist::force_node $circuit CON] eq "xdut.N_M2_d"}]
} -result {FAx1_ASAP7_75t_L_stage_SN 14 {10 11 13 14 16 17 A B CI CON SN} 1 0 1}

test netlist-cut-2 {the FAx1 CON stage alone keeps its own transistors and the couplings between its own nets only} -body {
    set circuit [netlist_test::cell FAx1_ASAP7_75t_L]
    set stage [netlist_test::stage_of $circuit CON]
    set cut [igwave::netlist::stage_netlist $circuit $stage [file join $netlist_test::scratch con_stage.sp]]
    set own [concat [dict get $stage outputs] [dict get $stage internal] [dict get $stage inputs] VDD VSS]
    set net_of {}
    dict for {net members} [dict get $circuit nets] {
        foreach member $members {
            dict set net_of [string range $member 5 end] $net
        }
    }
    dict for {port net} [dict get $circuit portnets] {
        dict set net_of $port $net
    }
    set kept 0
    set foreign 0
    foreach element [netlist_test::body [dict get $cut file] [dict get $cut name]] {
        set words [lindex $element 1]
        if {![string match cc_* [lindex $words 0]]} continue
        incr kept
        foreach node [lrange $words 1 2] {
            if {[dict get $net_of $node] ni $own} {
                incr foreign
            }
        }
    }
    set transistors [lsearch -all -inline -glob [lmap element [netlist_test::body [dict get $cut file] \
        [dict get $cut name]] {lindex $element 1 0}] NM*]
    list [expr {$kept > 0}] $foreign [expr {[lsort $transistors] eq [lsort [dict get $stage devices]]}] \
        [dict get $stage internal]
} -result {1 0 1 {7 8 12 15}}

test netlist-cut-3 {a parasitic subcircuit that spans a net of the stage and one outside it fails; the other stage, which owns both nets, is written} -body {
    set circuit [netlist_test::case netlist_stage_join.sp JOIN]
    set first [netlist_test::stage_of $circuit n1]
    set second [netlist_test::stage_of $circuit Y]
    set written [igwave::netlist::stage_netlist $circuit $second [file join $netlist_test::scratch join_y.sp]]
    list [catch {igwave::netlist::stage_netlist $circuit $first [file join $netlist_test::scratch join_n1.sp]} message] \
        $message [lmap element [netlist_test::body [dict get $written file] [dict get $written name]] {lindex $element 1 0}]
} -match glob -result {1 {*netlist_stage_join.sp line 17 (x_PM_JOIN%z): joins nets inside and outside the stage} {x_PM_JOIN%n1 NM2 NM3 x_PM_JOIN%z}}

test netlist-cut-4 {a stage naming a transistor the cell does not have fails} -body {
    set circuit [netlist_test::cell NAND2xp5_ASAP7_75t_R]
    igwave::netlist::stage_netlist $circuit {devices {NM0 NM9} inputs {A B} outputs Y internal 6} \
        [file join $netlist_test::scratch bad_stage.sp]
} -returnCodes error -result {stage transistor NM9 is not in cell NAND2xp5_ASAP7_75t_R}

namespace delete netlist_test
cleanupTests
