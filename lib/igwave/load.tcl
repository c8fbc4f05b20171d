namespace eval igwave::load {
    variable units {
        *T_UNIT {PS 1e-12 NS 1e-9}
        *C_UNIT {FF 1e-15 PF 1e-12}
        *R_UNIT {OHM 1.0 KOHM 1e3}
        *L_UNIT {HENRY 1.0 MH 1e-3 UH 1e-6 NH 1e-9}
    }
    variable ignored {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW *DIVIDER *BUS_DELIMITER}
}

# A load is {kind C farads F} or {kind net res {{A B OHMS} ...} caps
# {{NODE FARADS} ...}}, with the driver at node out and ground at 0.

proc igwave::load::capacitor {farads} {
    return [check [dict create kind C farads $farads]]
}

proc igwave::load::pi {near ohms far} {
    return [check [dict create kind net res [list [list out far $ohms]] \
        caps [list [list out $near] [list far $far]]]]
}

proc igwave::load::ladder {count ohms farads} {
    if {![string is integer -strict $count] || $count < 1} {
        error "ladder count [list $count] is not a positive count"
    }
    foreach value [list $ohms $farads] {
        if {![igwave::header::is_number $value]} {
            error "ladder value [list $value] is not a number"
        }
    }
    set res {}
    set caps {}
    set previous out
    for {set k 1} {$k <= $count} {incr k} {
        lappend res [list $previous $k [expr {double($ohms) / $count}]]
        lappend caps [list $k [expr {double($farads) / $count}]]
        set previous $k
    }
    return [check [dict create kind net res $res caps $caps]]
}

proc igwave::load::Field {load key} {
    if {![dict exists $load $key]} {
        error "[dict get $load kind] load has no $key"
    }
    return [dict get $load $key]
}

proc igwave::load::Node {name} {
    if {![regexp {^\S+$} $name]} {
        error "node name [list $name] is not a word"
    }
}

proc igwave::load::check {load} {
    if {[catch {dict size $load}] || ![dict exists $load kind]} {
        error "load [list $load] has no kind"
    }
    switch -- [dict get $load kind] {
        C {
            set farads [Field $load farads]
            if {![igwave::header::is_number $farads]} {
                error "capacitance [list $farads] is not a number"
            }
            if {$farads < 0} {
                error "negative capacitance $farads F"
            }
        }
        net {
            Net_check [Field $load res] [Field $load caps]
        }
        default {
            error "unknown load kind [list [dict get $load kind]], expected C or net"
        }
    }
    return $load
}

proc igwave::load::Net_check {res caps} {
    set links {}
    foreach resistor $res {
        if {[catch {llength $resistor} size] || $size != 3} {
            error "resistor [list $resistor] is not two nodes and ohms"
        }
        lassign $resistor a b ohms
        Node $a
        Node $b
        if {![igwave::header::is_number $ohms]} {
            error "resistor [list $resistor] has ohms that are not a number"
        }
        if {$ohms <= 0} {
            error "resistor [list $resistor] has zero or negative ohms"
        }
        if {$a eq $b} {
            error "resistor [list $resistor] joins node $a to itself"
        }
        if {"0" in [list $a $b]} {
            error "resistor [list $resistor] connects to ground"
        }
        dict lappend links $a $b
        dict lappend links $b $a
    }

    # nodes in order of first appearance
    set nodes {}
    foreach resistor $res {
        dict set nodes [lindex $resistor 0] 1
        dict set nodes [lindex $resistor 1] 1
    }
    foreach capacitor $caps {
        if {[catch {llength $capacitor} size] || $size != 2} {
            error "capacitor [list $capacitor] is not a node and farads"
        }
        lassign $capacitor node farads
        Node $node
        if {![igwave::header::is_number $farads]} {
            error "capacitor [list $capacitor] has farads that are not a number"
        }
        if {$farads < 0} {
            error "negative capacitance $farads F at node $node"
        }
        if {$node eq "0"} {
            error "capacitor [list $capacitor] is at ground"
        }
        dict set nodes $node 1
    }

    # reach from the driver through resistors
    set reached [dict create out 1]
    set queue out
    while {[llength $queue]} {
        set node [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        if {![dict exists $links $node]} continue
        foreach other [dict get $links $node] {
            if {![dict exists $reached $other]} {
                dict set reached $other 1
                lappend queue $other
            }
        }
    }
    foreach node [dict keys $nodes] {
        if {![dict exists $reached $node]} {
            error "dangling node $node"
        }
    }
}

proc igwave::load::total {load} {
    check $load
    if {[dict get $load kind] eq "C"} {
        return [expr {double([dict get $load farads])}]
    }
    set sum 0.0
    foreach capacitor [dict get $load caps] {
        set sum [expr {$sum + [lindex $capacitor 1]}]
    }
    return $sum
}

proc igwave::load::lumped {load} {
    return [capacitor [total $load]]
}

# Elmore delay of every node is the first moment of its step response,
# the solution T of G T = c with the driver held, where G is the
# conductance matrix and c the node capacitances. It is found by symmetric
# elimination, leaves first, so a tree costs one pass and a mesh is exact too.
proc igwave::load::elmore {load} {
    check $load
    if {[dict get $load kind] eq "C"} {
        return 0.0
    }

    # conductance rows and charges of the free nodes
    set rows {}
    set charge {}
    foreach resistor [dict get $load res] {
        lassign $resistor a b ohms
        set g [expr {1.0 / $ohms}]
        foreach {i j} [list $a $b $b $a] {
            if {$i eq "out"} continue
            dict set rows $i $i [expr {([dict exists $rows $i $i] ? [dict get $rows $i $i] : 0.0) + $g}]
            if {$j ne "out"} {
                dict set rows $i $j [expr {([dict exists $rows $i $j] ? [dict get $rows $i $j] : 0.0) - $g}]
            }
            if {![dict exists $charge $i]} {
                dict set charge $i 0.0
            }
        }
    }
    foreach capacitor [dict get $load caps] {
        lassign $capacitor node farads
        if {$node ne "out"} {
            dict set charge $node [expr {[dict get $charge $node] + $farads}]
        }
    }

    # elimination
    set eliminated {}
    set ready {}
    dict for {node row} $rows {
        if {[dict size $row] <= 2} {
            lappend ready $node
        }
    }
    while {[dict size $rows]} {
        set node {}
        while {[llength $ready]} {
            set candidate [lindex $ready end]
            set ready [lrange $ready 0 end-1]
            if {[dict exists $rows $candidate]} {
                set node $candidate
                break
            }
        }
        if {$node eq ""} {
            set least {}
            dict for {candidate row} $rows {
                if {$least eq "" || [dict size $row] < $least} {
                    set least [dict size $row]
                    set node $candidate
                }
            }
        }
        set row [dict get $rows $node]
        dict unset rows $node
        set pivot [dict get $row $node]
        set node_charge [dict get $charge $node]
        dict for {j gj} $row {
            if {$j eq $node} continue
            set factor [expr {$gj / $pivot}]
            dict set charge $j [expr {[dict get $charge $j] - $factor * $node_charge}]
            dict unset rows $j $node
            dict for {k gk} $row {
                if {$k eq $node} continue
                set value [expr {-$factor * $gk}]
                if {[dict exists $rows $j $k]} {
                    set value [expr {[dict get $rows $j $k] + $value}]
                }
                dict set rows $j $k $value
            }
            if {[dict size [dict get $rows $j]] <= 2} {
                lappend ready $j
            }
        }
        lappend eliminated $node $row
    }

    # back substitution, keeping the largest
    set delays {}
    set largest 0.0
    foreach {row node} [lreverse $eliminated] {
        set sum [dict get $charge $node]
        dict for {j gj} $row {
            if {$j ne $node} {
                set sum [expr {$sum - $gj * [dict get $delays $j]}]
            }
        }
        set delay [expr {$sum / [dict get $row $node]}]
        dict set delays $node $delay
        set largest [expr {max($largest, $delay)}]
    }
    return $largest
}

# element lines as text, one element a line. ngspice folds node names to
# lower case and reads some punctuation as syntax, so names outside
# letters, digits and _ : . / fail here rather than in the deck.
proc igwave::load::spice_lines {load} {
    check $load
    if {[dict get $load kind] eq "C"} {
        return [format "cload out 0 %.6g" [dict get $load farads]]
    }
    set points {out out}
    set folded {}
    set names {}
    foreach resistor [dict get $load res] {
        lappend names [lindex $resistor 0] [lindex $resistor 1]
    }
    foreach capacitor [dict get $load caps] {
        lappend names [lindex $capacitor 0]
    }
    foreach name $names {
        if {[dict exists $points $name]} continue
        if {![regexp {^[A-Za-z0-9_:./]+$} $name]} {
            error "node [list $name] holds characters a SPICE deck cannot take"
        }
        set point load_$name
        set key [string tolower $point]
        if {[dict exists $folded $key]} {
            error "nodes [dict get $folded $key] and $name differ only in case, which SPICE ignores"
        }
        dict set folded $key $name
        dict set points $name $point
    }

    set lines {}
    set k 0
    foreach resistor [dict get $load res] {
        lassign $resistor a b ohms
        lappend lines [format "rload_%d %s %s %.6g" [incr k] [dict get $points $a] [dict get $points $b] $ohms]
    }
    set k 0
    foreach capacitor [dict get $load caps] {
        lassign $capacitor node farads
        lappend lines [format "cload_%d %s 0 %.6g" [incr k] [dict get $points $node] $farads]
    }
    return [join $lines \n]
}

# SPEF reader

proc igwave::load::Spef_fail {file line message} {
    error "$file line $line: $message"
}

proc igwave::load::Spef_number {file line value} {
    if {![igwave::header::is_number $value]} {
        Spef_fail $file $line "value [list $value] is not a number"
    }
    return [expr {double($value)}]
}

proc igwave::load::Spef_name {file line map name} {
    set expanded ""
    set start 0
    foreach pair [regexp -all -inline -indices {\*[0-9]+} $name] {
        lassign $pair first last
        set key [string range $name $first $last]
        if {![dict exists $map $key]} {
            Spef_fail $file $line "$key is not in the name map"
        }
        append expanded [string range $name $start [expr {$first - 1}]] [dict get $map $key]
        set start [expr {$last + 1}]
    }
    append expanded [string range $name $start end]
    return $expanded
}

# attributes of a connection: *C x y, *L cap, *S rise fall, *D cell
proc igwave::load::Spef_attributes {file line words connection} {
    set counts {*C 2 *L 1 *S 2 *D 1}
    while {[llength $words]} {
        set words [lassign $words keyword]
        if {![dict exists $counts $keyword]} {
            Spef_fail $file $line "unknown connection attribute [list $keyword]"
        }
        set count [dict get $counts $keyword]
        if {[llength $words] < $count} {
            Spef_fail $file $line "$keyword needs $count values"
        }
        set values [lrange $words 0 [expr {$count - 1}]]
        set words [lrange $words $count end]
        if {$keyword eq "*D"} {
            dict set connection cell [lindex $values 0]
        } else {
            foreach value $values {
                Spef_number $file $line $value
            }
        }
    }
    return $connection
}

# every net of the file, each a dict: line, conns, caps {line node other
# value}, res {line a b value}
proc igwave::load::Spef_parse {file} {
    variable units
    variable ignored
    if {![file isfile $file]} {
        error "SPEF file $file not found"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set scale {}
    set map {}
    set nets {}
    set net {}
    set mode header
    set number 0
    foreach raw [split $text \n] {
        incr number
        regsub {//.*$} $raw {} raw
        set words [regexp -all -inline {"[^"]*"|\S+} $raw]
        if {![llength $words]} continue
        set first [lindex $words 0]

        # a keyword line ends a list of name map entries, ports or elements
        if {[regexp {^\*[A-Z_]+$} $first] && $first ni {*I *P *N *C *L *S *D}} {
            switch -- $first {
                *T_UNIT - *C_UNIT - *R_UNIT - *L_UNIT {
                    if {$mode ne "header"} {
                        Spef_fail $file $number "$first after the header"
                    }
                    if {[llength $words] != 3} {
                        Spef_fail $file $number "$first needs a multiplier and a unit"
                    }
                    lassign $words - multiplier unit
                    set multiplier [Spef_number $file $number $multiplier]
                    if {$multiplier <= 0} {
                        Spef_fail $file $number "$first multiplier [lindex $words 1] is not positive"
                    }
                    set known [dict get $units $first]
                    set unit [string toupper $unit]
                    if {![dict exists $known $unit]} {
                        Spef_fail $file $number "$first unit [lindex $words 2] is not one of [join [dict keys $known] {, }]"
                    }
                    if {[dict exists $scale $first]} {
                        Spef_fail $file $number "$first is given twice"
                    }
                    dict set scale $first [expr {$multiplier * [dict get $known $unit]}]
                }
                *DELIMITER {
                    if {[llength $words] != 2 || [lindex $words 1] ne ":"} {
                        Spef_fail $file $number "*DELIMITER must be :"
                    }
                }
                *NAME_MAP {
                    if {$mode ne "header"} {
                        Spef_fail $file $number "*NAME_MAP after the header"
                    }
                    set mode map
                }
                *PORTS {
                    if {$mode ni {header map}} {
                        Spef_fail $file $number "*PORTS after the header"
                    }
                    set mode ports
                }
                *D_NET {
                    if {$mode in {net conn cap res}} {
                        Spef_fail $file $number "*D_NET inside net [dict get $net name], which has no *END"
                    }
                    foreach key [dict keys $units] {
                        if {![dict exists $scale $key]} {
                            Spef_fail $file $number "*D_NET before $key"
                        }
                    }
                    if {[llength $words] != 3} {
                        Spef_fail $file $number "*D_NET needs a net name and a total"
                    }
                    set name [Spef_name $file $number $map [lindex $words 1]]
                    Spef_number $file $number [lindex $words 2]
                    if {[dict exists $nets $name]} {
                        Spef_fail $file $number "net $name is given twice"
                    }
                    set net [dict create name $name line $number conns {} caps {} res {}]
                    set mode net
                }
                *CONN - *CAP - *RES {
                    set order {*CONN {net} *CAP {net conn} *RES {net conn cap}}
                    if {$mode ni [dict get $order $first]} {
                        Spef_fail $file $number "$first out of place"
                    }
                    set mode [string tolower [string range $first 1 end]]
                }
                *END {
                    if {$mode ni {net conn cap res}} {
                        Spef_fail $file $number "*END outside a net"
                    }
                    dict set nets [dict get $net name] $net
                    set mode nets
                }
                default {
                    if {$first ni $ignored} {
                        Spef_fail $file $number "keyword $first is not read"
                    }
                    if {$mode ne "header"} {
                        Spef_fail $file $number "$first after the header"
                    }
                }
            }
            continue
        }

        switch -- $mode {
            map {
                if {[llength $words] != 2 || ![regexp {^\*[0-9]+$} $first]} {
                    Spef_fail $file $number "name map entry is not an index and a name"
                }
                if {[dict exists $map $first]} {
                    Spef_fail $file $number "$first is mapped twice"
                }
                dict set map $first [lindex $words 1]
            }
            ports {
                if {[llength $words] < 2 || [lindex $words 1] ni {I O B}} {
                    Spef_fail $file $number "port entry is not a name and a direction I, O or B"
                }
                Spef_attributes $file $number [lrange $words 2 end] {}
            }
            conn {
                if {$first in {*C *L *S *D}} {
                    # attributes carried over from the line before
                    set conns [dict get $net conns]
                    if {![llength $conns]} {
                        Spef_fail $file $number "attribute $first before any connection"
                    }
                    lset conns end [Spef_attributes $file $number $words [lindex $conns end]]
                    dict set net conns $conns
                    continue
                }
                # coordinates of an internal node
                if {$first eq "*N"} {
                    if {[llength $words] < 2} {
                        Spef_fail $file $number "*N has no node"
                    }
                    Spef_name $file $number $map [lindex $words 1]
                    Spef_attributes $file $number [lrange $words 2 end] {}
                    continue
                }
                if {$first ni {*I *P} || [llength $words] < 3} {
                    Spef_fail $file $number "connection is not *I or *P with a name and a direction"
                }
                lassign $words kind name direction
                if {$direction ni {I O B}} {
                    Spef_fail $file $number "connection direction [list $direction] is not I, O or B"
                }
                set name [Spef_name $file $number $map $name]
                if {$kind eq "*I" && ![regexp {^.+:[^:]+$} $name]} {
                    Spef_fail $file $number "*I connection $name is not instance:pin"
                }
                foreach conn [dict get $net conns] {
                    if {[dict get $conn name] eq $name} {
                        Spef_fail $file $number "connection $name is given twice"
                    }
                }
                set conn [dict create kind $kind name $name direction $direction line $number]
                dict lappend net conns [Spef_attributes $file $number [lrange $words 3 end] $conn]
            }
            cap {
                if {[llength $words] ni {3 4} || ![string is integer -strict $first]} {
                    Spef_fail $file $number "capacitor is not an index, one or two nodes and a value"
                }
                set node [Spef_name $file $number $map [lindex $words 1]]
                set other {}
                if {[llength $words] == 4} {
                    set other [Spef_name $file $number $map [lindex $words 2]]
                }
                set value [Spef_number $file $number [lindex $words end]]
                if {$value < 0} {
                    Spef_fail $file $number "negative capacitance [lindex $words end]"
                }
                dict lappend net caps [list $number $node $other $value]
            }
            res {
                if {[llength $words] != 4 || ![string is integer -strict $first]} {
                    Spef_fail $file $number "resistor is not an index, two nodes and a value"
                }
                lassign $words - a b value
                set value [Spef_number $file $number $value]
                if {$value <= 0} {
                    Spef_fail $file $number "resistor of [lindex $words 3] is not positive"
                }
                dict lappend net res [list $number [Spef_name $file $number $map $a] \
                    [Spef_name $file $number $map $b] $value]
            }
            default {
                Spef_fail $file $number "line does not parse"
            }
        }
    }
    if {$mode in {net conn cap res}} {
        error "$file: net [dict get $net name] has no *END"
    }
    if {![dict size $nets]} {
        error "$file holds no *D_NET"
    }
    return [list $scale $nets]
}

# the load node of a SPEF node: a connection, the driver as out, or an
# internal node NET:N of the net; empty for a node of another net
proc igwave::load::Spef_node {nodes net node} {
    if {[dict exists $nodes $node]} {
        return [dict get $nodes $node]
    }
    set prefix [string length $net:]
    if {[string length $node] > $prefix && [string equal -length $prefix $net: $node]} {
        return $node
    }
    return {}
}

proc igwave::load::spef {file pins args} {
    set name {}
    set factor 1.0
    while {[llength $args]} {
        set args [lassign $args word]
        if {$word eq "-scale"} {
            if {![llength $args]} {
                error "-scale has no value"
            }
            set args [lassign $args factor]
            if {![igwave::header::is_number $factor] || $factor <= 0} {
                error "-scale [list $factor] is not a positive number"
            }
        } elseif {$name eq ""} {
            set name $word
        } else {
            error "unexpected argument [list $word], expected ?NET? ?-scale K?"
        }
    }
    if {[catch {dict size $pins}]} {
        error "pin capacitances [list $pins] are not a dict"
    }

    lassign [Spef_parse $file] scale nets
    if {$name eq ""} {
        if {[dict size $nets] > 1} {
            error "$file holds [dict size $nets] nets ([join [dict keys $nets] {, }]), name the one to read"
        }
        set name [lindex [dict keys $nets] 0]
    } elseif {![dict exists $nets $name]} {
        error "net $name is not in $file, which holds [join [dict keys $nets] {, }]"
    }
    set net [dict get $nets $name]
    set farads [expr {[dict get $scale *C_UNIT] * $factor}]
    set ohms [expr {[dict get $scale *R_UNIT] / $factor}]

    # driver and receivers
    set driver {}
    set sinks {}
    foreach conn [dict get $net conns] {
        set line [dict get $conn line]
        set connection [dict get $conn name]
        if {[dict get $conn direction] eq "B"} {
            Spef_fail $file $line "connection $connection is bidirectional, which is not read"
        }
        set role [dict get {*I,O driver *P,I driver *I,I receiver *P,O port} \
            [dict get $conn kind],[dict get $conn direction]]
        if {$role eq "driver"} {
            if {$driver ne ""} {
                Spef_fail $file $line "net $name has a second driver $connection after $driver"
            }
            set driver $connection
        } elseif {$role eq "receiver"} {
            if {![dict exists $conn cell]} {
                Spef_fail $file $line "receiver $connection has no *D cell"
            }
            set cell [dict get $conn cell]
            set pin [lindex [split $connection :] end]
            if {![dict exists $pins $cell/$pin]} {
                Spef_fail $file $line "receiver $connection has no pin capacitance for $cell/$pin"
            }
            set pin_farads [dict get $pins $cell/$pin]
            if {![igwave::header::is_number $pin_farads] || $pin_farads < 0} {
                Spef_fail $file $line "pin capacitance [list $pin_farads] of $cell/$pin is not a capacitance"
            }
            lappend sinks [dict create connection $connection cell $cell pin $pin \
                node $connection farads [expr {double($pin_farads)}]]
        }
    }
    if {$driver eq ""} {
        Spef_fail $file [dict get $net line] "net $name has no driver"
    }

    # nodes of the net: its connections and its own internal nodes
    set nodes {}
    foreach conn [dict get $net conns] {
        set connection [dict get $conn name]
        if {$connection in {out 0} && $connection ne $driver} {
            Spef_fail $file [dict get $conn line] "node $connection would join the driver or ground"
        }
        dict set nodes $connection [expr {$connection eq $driver ? "out" : $connection}]
    }
    set res {}
    set wire_ohms 0.0
    foreach resistor [dict get $net res] {
        lassign $resistor line a b value
        set ends {}
        foreach node [list $a $b] {
            set mapped [Spef_node $nodes $name $node]
            if {$mapped eq ""} {
                Spef_fail $file $line "node $node is neither a connection nor a node of net $name"
            }
            lappend ends $mapped
        }
        set value [expr {$value * $ohms}]
        lappend res [list {*}$ends $value]
        set wire_ohms [expr {$wire_ohms + $value}]
    }

    # a coupling capacitor goes to ground at the node of this net
    set caps {}
    set wire_farads 0.0
    foreach capacitor [dict get $net caps] {
        lassign $capacitor line node other value
        set mapped [Spef_node $nodes $name $node]
        if {$mapped eq "" && $other ne ""} {
            set mapped [Spef_node $nodes $name $other]
        }
        if {$mapped eq ""} {
            Spef_fail $file $line "capacitor has no node of net $name"
        }
        set value [expr {$value * $farads}]
        lappend caps [list $mapped $value]
        set wire_farads [expr {$wire_farads + $value}]
    }
    foreach sink $sinks {
        lappend caps [list [dict get $sink node] [dict get $sink farads]]
    }

    set load [dict create kind net res $res caps $caps]
    if {[catch {check $load} message]} {
        error "$file net $name: $message"
    }
    return [dict create load $load net $name driver $driver receivers $sinks \
        wire_farads $wire_farads wire_ohms $wire_ohms]
}
