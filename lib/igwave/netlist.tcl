namespace eval igwave::netlist {
    variable supplies {VDD VSS}
}

# cards of one file, continuation lines joined and comments removed
proc igwave::netlist::cards {file} {
    if {![file isfile $file]} {
        error "netlist $file does not exist"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set cards {}
    set card ""
    set number 0
    set start 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r"]
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }

        # a dollar sign after white space starts an inline comment in ngspice
        regsub {\s\$.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {$card eq ""} {
                error "$file line $number: continuation with no card before it"
            }
            append card " " [string range $line 1 end]
            continue
        }
        if {$card ne ""} {
            lappend cards $start [string trim $card]
        }
        set card $line
        set start $number
    }
    if {$card ne ""} {
        lappend cards $start [string trim $card]
    }
    return $cards
}

# subcircuit definitions by lower-case name
proc igwave::netlist::subcircuits {file} {
    set definitions {}
    set current ""
    foreach {number card} [cards $file] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "$file line $number: .subckt inside subcircuit [dict get $definitions $current name]"
            }
            if {[llength $words] < 2} {
                error "$file line $number: .subckt with no name"
            }
            set name [lindex $words 1]
            set current [string tolower $name]
            if {[dict exists $definitions $current]} {
                error "$file line $number: subcircuit $name is defined twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    error "$file line $number: subcircuit parameters are not supported ($word)"
                }
                lappend ports $word
            }
            dict set definitions $current [dict create name $name ports $ports elements {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                error "$file line $number: .ends with no .subckt"
            }
            set current ""
            continue
        }
        if {$current eq ""} {
            error "$file line $number: card outside a subcircuit: [string range $card 0 40]"
        }
        if {[string index $first 0] eq "."} {
            error "$file line $number: control card $first inside subcircuit"
        }
        set element [dict get $definitions $current elements]
        lappend element [list $number $words]
        dict set definitions $current elements $element
    }
    if {$current ne ""} {
        error "$file: subcircuit [dict get $definitions $current name] has no .ends"
    }
    return $definitions
}

# union-find on lower-case node keys
proc igwave::netlist::find {parentVar key} {
    upvar 1 $parentVar parent
    set root $key
    while {[dict get $parent $root] ne $root} {
        set root [dict get $parent $root]
    }
    while {[dict get $parent $key] ne $root} {
        set next [dict get $parent $key]
        dict set parent $key $root
        set key $next
    }
    return $root
}

proc igwave::netlist::join_nodes {parentVar a b} {
    upvar 1 $parentVar parent
    set ra [find parent $a]
    set rb [find parent $b]
    if {$ra ne $rb} {
        dict set parent $rb $ra
    }
}

# flatten one subcircuit instance into the state array
proc igwave::netlist::expand {stateVar definitions key path mapping within} {
    variable supplies
    upvar 1 $stateVar state

    if {$key in $within} {
        error "subcircuit [dict get $definitions $key name] instantiates itself at $path"
    }
    lappend within $key
    set definition [dict get $definitions $key]
    set subname [dict get $definition name]
    set suffix ""
    regexp {^PM_.*%([^%]+)$} $subname -> suffix

    # local node to flat node, with the display spelling kept
    set local [list apply {{path mapping node} {
        set lower [string tolower $node]
        if {[dict exists $mapping $lower]} {
            return [dict get $mapping $lower]
        }
        if {$lower in {0 gnd}} {
            error "global node $node inside the cell is not supported"
        }
        if {$path eq ""} {
            return $node
        }
        return $path.$node
    }} $path $mapping]

    foreach item [dict get $definition elements] {
        lassign $item number words
        set name [lindex $words 0]
        set letter [string tolower [string index $name 0]]
        set where "$state(file) line $number ($name)"
        set here [expr {$path eq "" ? $name : "$path.$name"}]
        switch -- $letter {
            r - c {
                if {[llength $words] < 4} {
                    error "$where: needs two nodes and a value"
                }
                set nodes {}
                foreach node [lrange $words 1 2] {
                    set flat [{*}$local $node]
                    note_node state $flat
                    lappend nodes $flat
                }
                if {$letter eq "r"} {
                    join_nodes state(parent) {*}[lmap node $nodes {string tolower $node}]
                    if {$suffix ne ""} {
                        foreach node $nodes {
                            dict lappend state(owner) [string tolower $node] $suffix
                        }
                    }
                }
            }
            m - n {
                if {[llength $words] < 6} {
                    error "$where: a transistor needs four nodes and a model"
                }
                set nfin ""
                foreach word [lrange $words 6 end] {
                    if {[regexp -nocase {^nfin=(.+)$} $word -> value]} {
                        set nfin $value
                    }
                }
                if {![string is double -strict $nfin] || $nfin <= 0} {
                    error "$where: no valid nfin"
                }
                set terminals {}
                foreach terminal {d g s b} node [lrange $words 1 4] {
                    set flat [{*}$local $node]
                    note_node state $flat
                    dict set terminals $terminal $flat
                }
                lappend state(devices) [dict create name $here terminals $terminals \
                    model [lindex $words 5] nfin $nfin]
            }
            x {
                lassign [Call $where $words $definitions] target ports nodes
                set inner {}
                set target_suffix ""
                regexp {^PM_.*%([^%]+)$} [dict get $definitions $target name] -> target_suffix
                foreach port $ports node $nodes {
                    set flat [{*}$local $node]
                    note_node state $flat
                    dict set inner [string tolower $port] $flat
                    if {$target_suffix ne "" && [string toupper $flat] ni $supplies} {
                        dict lappend state(owner) [string tolower $flat] $target_suffix
                    }
                }
                expand state $definitions $target $here $inner $within
            }
            default {
                error "$where: element type $letter is not supported"
            }
        }
    }
}

# a subcircuit call checked against its definition: the called
# subcircuit's key, its ports and the call's nodes
proc igwave::netlist::Call {where words definitions} {
    foreach word $words {
        if {[string first = $word] >= 0} {
            error "$where: instance parameters are not supported"
        }
    }
    if {[llength $words] < 3} {
        error "$where: instance needs nodes and a subcircuit"
    }
    set target [string tolower [lindex $words end]]
    if {![dict exists $definitions $target]} {
        error "$where: subcircuit [lindex $words end] is not defined"
    }
    set ports [dict get $definitions $target ports]
    set nodes [lrange $words 1 end-1]
    if {[llength $ports] != [llength $nodes]} {
        error "$where: [llength $nodes] nodes for [llength $ports] ports of [lindex $words end]"
    }
    return [list $target $ports $nodes]
}

proc igwave::netlist::note_node {stateVar node} {
    upvar 1 $stateVar state
    set key [string tolower $node]
    if {![dict exists $state(parent) $key]} {
        dict set state(parent) $key $key
        dict set state(display) $key $node
    }
}

proc igwave::netlist::read {file cell {instance xdut}} {
    variable supplies

    set definitions [subcircuits $file]
    set key [string tolower $cell]
    if {![dict exists $definitions $key]} {
        error "netlist $file has no subcircuit $cell"
    }
    set ports [dict get $definitions $key ports]
    set upper [lmap port $ports {string toupper $port}]
    foreach supply $supplies {
        if {$supply ni $upper} {
            error "cell $cell has no $supply port"
        }
    }
    if {[llength [lsort -unique $upper]] != [llength $upper]} {
        error "cell $cell has a repeated port"
    }

    # flatten, ports standing for themselves
    array set state {parent {} display {} owner {} devices {}}
    set state(file) $file
    set mapping {}
    foreach port $ports {
        dict set mapping [string tolower $port] $port
        note_node state $port
    }
    expand state $definitions $key "" $mapping {}

    # merged sets
    set sets {}
    dict for {node root} $state(parent) {
        dict lappend sets [find state(parent) $node] $node
    }

    # a set is named after its port, else its PM_ net, else its first node
    set names {}
    set taken {}
    dict for {root nodes} $sets {
        set held {}
        foreach port $ports {
            if {[string tolower $port] in $nodes} {
                lappend held $port
            }
        }
        if {[llength $held] > 1} {
            error "cell $cell: ports [join $held {, }] are joined by resistors"
        }
        if {[llength $held]} {
            set name [lindex $held 0]
            if {[string toupper $name] in $supplies} {
                set name [string toupper $name]
            }
        } else {
            set owners {}
            foreach node $nodes {
                if {[dict exists $state(owner) $node]} {
                    lappend owners {*}[dict get $state(owner) $node]
                }
            }
            set owners [lsort -dictionary -unique $owners]
            if {[llength $owners]} {
                set name [lindex $owners 0]
            } else {
                set name [dict get $state(display) [lindex [lsort -dictionary $nodes] 0]]
            }
        }
        if {[dict exists $taken [string tolower $name]]} {
            error "cell $cell: two merged nets would both be named $name"
        }
        dict set taken [string tolower $name] 1
        dict set names $root $name
    }

    # members as testbench names, port nodes left out
    set lowered [lmap port $ports {string tolower $port}]
    set nets {}
    foreach root [lsort -dictionary [dict keys $sets]] {
        set members {}
        foreach node [lsort -dictionary [dict get $sets $root]] {
            if {$node ni $lowered} {
                lappend members $instance.[dict get $state(display) $node]
            }
        }
        dict set nets [dict get $names $root] $members
    }
    set nets [lsort -dictionary -stride 2 -index 0 $nets]

    set portnets {}
    foreach port $ports {
        dict set portnets $port [dict get $names [find state(parent) [string tolower $port]]]
    }

    # devices on merged nets, and the sub-nodes at their channel terminals
    set devices {}
    set channel {}
    foreach device $state(devices) {
        set record [dict create name [dict get $device name]]
        set subnodes {}
        foreach terminal {d g s b} {
            set node [dict get $device terminals $terminal]
            set lower [string tolower $node]
            set net [dict get $names [find state(parent) $lower]]
            dict set record $terminal $net
            set subnode [expr {$lower in $lowered ? $node : "$instance.$node"}]
            dict set subnodes $terminal $subnode
            if {$terminal in {d s} && $lower ni $lowered} {
                if {![dict exists $channel $net] || $subnode ni [dict get $channel $net]} {
                    dict lappend channel $net $subnode
                }
            }
        }
        dict set record model [dict get $device model]
        dict set record nfin [dict get $device nfin]
        dict set record subnodes $subnodes
        lappend devices $record
    }
    if {![llength $devices]} {
        error "cell $cell has no transistors"
    }

    # port directions: an input only gates, an output is on a channel
    set inputs {}
    set outputs {}
    foreach port $ports {
        set net [dict get $portnets $port]
        if {$net in $supplies} {
            continue
        }
        set gates 0
        set drives 0
        foreach device $devices {
            if {[dict get $device g] eq $net} {
                incr gates
            }
            if {$net in [list [dict get $device d] [dict get $device s]]} {
                incr drives
            }
        }
        if {$drives} {
            lappend outputs $port
        } elseif {$gates} {
            lappend inputs $port
        } else {
            error "cell $cell: port $port reaches no transistor"
        }
    }
    if {![llength $outputs]} {
        error "cell $cell has no output port"
    }

    return [dict create cell [dict get $definitions $key name] file $file \
        instance $instance ports $ports \
        inputs [lsort -dictionary $inputs] outputs $outputs \
        supplies $supplies portnets $portnets devices $devices nets $nets \
        channel $channel]
}

# sub-node where a source forcing a merged net is attached, the first drain
# or source terminal on the net. Take names from here only, because ngspice
# makes a new floating node of a hierarchical name it does not know.
proc igwave::netlist::force_node {cell net} {
    if {![dict exists $cell nets $net]} {
        error "cell [dict get $cell cell] has no net $net"
    }
    if {![dict exists $cell channel $net]} {
        error "net $net of cell [dict get $cell cell] is on no transistor channel"
    }
    return [lindex [dict get $cell channel $net] 0]
}

# Sub-node where a source forcing a stack net is attached: the first drain
# or source terminal on the net of a transistor whose other channel terminal
# is not a supply, else the first terminal on the net. With net 7 of FAx1
# forced at the source of an NMOS whose drain is VSS, the ramps of B_CON_Al_CIh
# and A_CON_Bl_CIh logged singular-matrix warnings at that transistor's
# internal drain node.
proc igwave::netlist::stack_node {cell net} {
    set first [force_node $cell $net]
    foreach device [dict get $cell devices] {
        foreach {terminal other} {d s s d} {
            if {[dict get $device $terminal] eq $net && [dict get $device $other] ni [dict get $cell supplies]} {
                return [dict get $device subnodes $terminal]
            }
        }
    }
    return $first
}

proc igwave::netlist::stages {cell} {
    set supplies [dict get $cell supplies]
    set devices [dict get $cell devices]

    # channel-connected groups
    set parent {}
    foreach device $devices {
        set name [dict get $device name]
        dict set parent $name $name
    }
    set holder {}
    foreach device $devices {
        set name [dict get $device name]
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {$net in $supplies} {
                continue
            }
            if {[dict exists $holder $net]} {
                join_nodes parent [dict get $holder $net] $name
            } else {
                dict set holder $net $name
            }
        }
    }
    set groups {}
    foreach device $devices {
        dict lappend groups [find parent [dict get $device name]] $device
    }

    # gate and channel nets per group
    set records {}
    set gated {}
    dict for {root members} $groups {
        set names {}
        set channel {}
        set gates {}
        foreach device $members {
            lappend names [dict get $device name]
            foreach terminal {d s} {
                set net [dict get $device $terminal]
                if {$net ni $supplies && $net ni $channel} {
                    lappend channel $net
                }
            }
            set gate [dict get $device g]
            if {$gate ni $gates} {
                lappend gates $gate
            }
        }
        foreach gate $gates {
            dict lappend gated $gate $root
        }
        dict set records $root [dict create devices $names channel $channel inputs $gates]
    }

    set outputs [lmap port [dict get $cell outputs] {dict get $cell portnets $port}]
    set result {}
    dict for {root record} $records {
        set drives {}
        set internal {}
        foreach net [dict get $record channel] {
            set elsewhere 0
            if {[dict exists $gated $net]} {
                foreach other [dict get $gated $net] {
                    if {$other ne $root} {
                        set elsewhere 1
                    }
                }
            }
            if {$elsewhere || $net in $outputs} {
                lappend drives $net
            } else {
                lappend internal $net
            }
        }
        if {![llength $drives]} {
            error "cell [dict get $cell cell]: stage of [join [dict get $record devices] {, }] drives no stage and no output"
        }
        lappend result [dict create devices [dict get $record devices] \
            inputs [lsort -dictionary [dict get $record inputs]] \
            outputs [lsort -dictionary $drives] internal [lsort -dictionary $internal]]
    }
    return $result
}

# Netlist of one stage alone, written as a subcircuit with the cell's ports:
# the stage's transistors, the parasitic networks of the nets it touches
# (channel and gate nets) and the couplings between those nets. A network
# of a gate net that another stage drives is kept whole, so its ends at the
# dropped transistors stay as nodes joined to the net by its resistors; the
# forcing sub-node of that net is one of them. Couplings to dropped nets
# are left out, since a capacitor is open in DC.
proc igwave::netlist::stage_netlist {cell stage file} {
    variable supplies
    set definitions [subcircuits [dict get $cell file]]
    set key [string tolower [dict get $cell cell]]
    set instance [dict get $cell instance]
    set devices [dict get $stage devices]
    foreach device $devices {
        if {$device ni [lmap record [dict get $cell devices] {dict get $record name}]} {
            error "stage transistor $device is not in cell [dict get $cell cell]"
        }
    }

    # net of every node of the cell's own level
    set net_of {}
    set prefix $instance.
    dict for {net members} [dict get $cell nets] {
        foreach member $members {
            if {[string first $prefix $member] == 0} {
                dict set net_of [string tolower [string range $member [string length $prefix] end]] $net
            }
        }
    }
    dict for {port net} [dict get $cell portnets] {
        dict set net_of [string tolower $port] $net
    }
    set own [concat [dict get $stage outputs] [dict get $stage internal] [dict get $stage inputs]]

    set kept {}
    set called {}
    set nodes [dict get $cell ports]
    set seen [lmap port $nodes {string tolower $port}]
    foreach item [dict get $definitions $key elements] {
        lassign $item number words
        set name [lindex $words 0]
        set letter [string tolower [string index $name 0]]
        switch -- $letter {
            m - n {set terminals [lrange $words 1 4]}
            x {set terminals [lrange $words 1 end-1]}
            r - c {set terminals [lrange $words 1 2]}
            default {error "[dict get $cell file] line $number ($name): element type $letter is not supported"}
        }
        set inside 0
        set outside 0
        foreach terminal $terminals {
            set lower [string tolower $terminal]
            if {![dict exists $net_of $lower]} {
                error "[dict get $cell file] line $number ($name): node $terminal is on no net of the cell"
            }
            set net [dict get $net_of $lower]
            if {$net in $supplies} continue
            if {$net in $own} {
                incr inside
            } else {
                incr outside
            }
        }
        if {$letter in {m n}} {
            if {$name ni $devices} continue
        } elseif {$outside} {
            if {$inside && $letter ne "c"} {
                error "[dict get $cell file] line $number ($name): joins nets inside and outside the stage"
            }
            continue
        }
        lappend kept [join $words]
        foreach terminal $terminals {
            set lower [string tolower $terminal]
            if {$lower ni $seen} {
                lappend seen $lower
                lappend nodes $terminal
            }
        }
        if {$letter eq "x"} {
            set target [string tolower [lindex $words end]]
            if {$target ni $called} {
                lappend called $target
            }
        }
    }

    set name [dict get $cell cell]_stage_[join [dict get $stage outputs] _]
    set lines [list "* [dict get $cell cell]: the stage driving [join [dict get $stage outputs] {, }] alone"]
    foreach target $called {
        set definition [dict get $definitions $target]
        lappend lines "" ".subckt [dict get $definition name] [join [dict get $definition ports]]"
        foreach element [dict get $definition elements] {
            lappend lines [join [lindex $element 1]]
        }
        lappend lines .ends
    }
    lappend lines "" ".subckt $name [join [dict get $cell ports]]" {*}$kept .ends
    igwave::write_file $file [join $lines \n]
    return [dict create name $name file $file nodes [lmap node $nodes {string cat $prefix $node}]]
}

# One subcircuit of the cell with every subcircuit call it makes inlined, for
# readers that follow no call (write_path_spice stops on an x_PM card with
# Error 1605). Inner nodes and element names take the call's name, so that no
# two calls share one.
proc igwave::netlist::flat_subcircuit {file cell} {
    set definitions [subcircuits $file]
    set key [string tolower $cell]
    if {![dict exists $definitions $key]} {
        error "netlist $file has no subcircuit $cell"
    }
    set ports [dict get $definitions $key ports]
    set mapping {}
    foreach port $ports {
        dict set mapping [string tolower $port] $port
    }
    set lines [list ".subckt [dict get $definitions $key name] [join $ports]"]
    Inline lines $file $definitions $key "" $mapping {}
    lappend lines .ends
    return [join $lines \n]
}

proc igwave::netlist::Inline {linesVar file definitions key path mapping within} {
    upvar 1 $linesVar lines
    if {$key in $within} {
        error "subcircuit [dict get $definitions $key name] instantiates itself at $path"
    }
    lappend within $key

    set local [list apply {{path mapping node} {
        set lower [string tolower $node]
        if {[dict exists $mapping $lower]} {
            return [dict get $mapping $lower]
        }
        if {$lower in {0 gnd}} {
            error "global node $node inside the cell is not supported"
        }
        if {$path eq ""} {
            return $node
        }
        return ${path}_$node
    }} $path $mapping]

    foreach item [dict get $definitions $key elements] {
        lassign $item number words
        set name [lindex $words 0]
        set where "$file line $number ($name)"
        set renamed [expr {$path eq "" ? $name : "${name}_$path"}]
        switch -- [string tolower [string index $name 0]] {
            r - c {
                if {[llength $words] < 4} {
                    error "$where: needs two nodes and a value"
                }
                lappend lines [join [list $renamed {*}[lmap node [lrange $words 1 2] {{*}$local $node}] \
                    {*}[lrange $words 3 end]]]
            }
            m - n {
                if {[llength $words] < 6} {
                    error "$where: a transistor needs four nodes and a model"
                }
                lappend lines [join [list $renamed {*}[lmap node [lrange $words 1 4] {{*}$local $node}] \
                    {*}[lrange $words 5 end]]]
            }
            x {
                lassign [Call $where $words $definitions] target inner_ports nodes
                set inner {}
                foreach port $inner_ports node $nodes {
                    dict set inner [string tolower $port] [{*}$local $node]
                }
                # a call name of letters, digits and underscores
                regsub -all {[^A-Za-z0-9_]} [expr {$path eq "" ? $name : "${path}_$name"}] _ prefix
                Inline lines $file $definitions $target $prefix $inner $within
            }
            default {
                error "$where: element type [string index $name 0] is not supported"
            }
        }
    }
}
