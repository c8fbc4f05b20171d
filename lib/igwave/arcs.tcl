namespace eval igwave::arcs {
    # a logic level inside this band of VDD is neither 0 nor 1
    variable band {0.1 0.9}
    variable max_inputs 6
}

proc igwave::arcs::level {volts vdd} {
    variable band
    lassign $band low high
    set finite {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $finite $volts] || ![regexp $finite $vdd] || $vdd <= 0} {
        error "level of [list $volts] against VDD [list $vdd]"
    }
    if {$volts > $low * $vdd && $volts < $high * $vdd} {
        error "$volts V is no logic level at VDD $vdd V"
    }
    return [expr {$volts > $vdd / 2.0 ? 1 : 0}]
}

# one operating point per input vector, first input the most significant bit
proc igwave::arcs::logic {kit cell netfile workdir} {
    set circuit [igwave::netlist::read $netfile $cell]
    set inputs [dict get $circuit inputs]
    set outputs [dict get $circuit outputs]
    foreach key {models spiceinit vdd temp} {
        if {![dict exists $kit $key]} {
            error "kit has no $key"
        }
    }
    set vdd [dict get $kit vdd]

    # internal stage outputs
    set outnets [lmap port $outputs {dict get $circuit portnets $port}]
    set internal {}
    foreach stage [igwave::netlist::stages $circuit] {
        foreach net [dict get $stage outputs] {
            if {$net ni $outnets && $net ni $internal} {
                lappend internal $net
            }
        }
    }
    set internal [lsort -dictionary $internal]

    # nets inside a stage, recorded as voltages, never as logic levels,
    # because a stack node between two off transistors floats
    set stack {}
    foreach stage [igwave::netlist::stages $circuit] {
        foreach net [dict get $stage internal] {
            if {$net ni $stack} {
                lappend stack $net
            }
        }
    }
    set stack [lsort -dictionary $stack]

    set probes {}
    foreach port $outputs {
        lappend probes "v($port)"
    }
    foreach net $internal {
        lappend probes "v([igwave::netlist::force_node $circuit $net])"
    }
    foreach net $stack {
        lappend probes "v([igwave::netlist::stack_node $circuit $net])"
    }

    # testbench
    set nodes {}
    foreach port [dict get $circuit ports] {
        set net [dict get $circuit portnets $port]
        lappend nodes [expr {$net in [dict get $circuit supplies] ? [string tolower $net] : $port}]
    }
    set sources {}
    foreach pin $inputs {
        lappend sources "vin_$pin $pin 0 0"
    }
    set output logic.dat
    set count [expr {1 << [llength $inputs]}]
    set vectors {}
    for {set index 0} {$index < $count} {incr index} {
        set bits [vector_bits $index [llength $inputs]]
        foreach pin $inputs bit $bits {
            lappend vectors "alter vin_$pin [expr {$bit ? $vdd : 0}]"
        }
        lappend vectors op "wrdata $output [join $probes { }]"
    }
    set columns [expr {[llength $probes] + 1}]
    set deck [igwave::spice::render [file join $igwave::root decks logic.sp] [dict create \
        title $cell models [dict get $kit models] netlist [file normalize $netfile] \
        temp [dict get $kit temp] vdd $vdd sources [join $sources \n] \
        nodes [join $nodes { }] cell [dict get $circuit cell] \
        vectors [join $vectors \n]]]

    set name logic_$cell
    set dest [file normalize $workdir]
    set run [dict create name $name deck $deck outputs [list $output $columns] \
        rows $count dest $dest]
    set results [igwave::spice::run [list $run] -jobs 1 -root [file join $dest run] \
        -spiceinit [dict get $kit spiceinit] -label "logic $cell"]
    set result [dict get $results $name]
    if {![dict get $result ok]} {
        error "logic run of $cell failed: [dict get $result reason] (log [dict get $result log])"
    }
    set data [igwave::spice::read_vectors [file join $dest $output] $columns]
    if {[llength $data] != $count} {
        error "logic run of $cell wrote [llength $data] rows for $count vectors"
    }

    set rows {}
    set volts {}
    set index 0
    foreach values $data {
        set row {}
        foreach pin $inputs bit [vector_bits $index [llength $inputs]] {
            dict set row $pin $bit
        }
        set measured {}
        set leveled [concat $outputs $internal]
        foreach key [concat $leveled $stack] value [lrange $values 1 end] {
            dict set measured $key $value
            if {$key ni $leveled} continue
            if {[catch {level $value $vdd} bit]} {
                error "logic run of $cell, vector [list $row]: $key at $bit"
            }
            dict set row $key $bit
        }
        lappend rows $row
        lappend volts $measured
        incr index
    }
    return [dict create cell [dict get $circuit cell] vdd $vdd inputs $inputs \
        outputs $outputs internal $internal stack $stack rows $rows volts $volts \
        cost [dict create runs 1 analyses $count cpu [dict get $result cpu] seconds [dict get $result seconds]]]
}

proc igwave::arcs::vector_bits {index width} {
    set bits {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($index >> $bit) & 1}]
    }
    return $bits
}

# every input vector exactly once, each with a 0 or 1 on every pin
proc igwave::arcs::check_truth {truth} {
    variable max_inputs
    foreach key {inputs outputs rows} {
        if {![dict exists $truth $key]} {
            error "truth table has no $key"
        }
    }
    set inputs [dict get $truth inputs]
    set outputs [dict get $truth outputs]
    if {![llength $inputs] || ![llength $outputs]} {
        error "truth table needs inputs and outputs"
    }
    if {[llength $inputs] > $max_inputs} {
        error "truth table has [llength $inputs] inputs, at most $max_inputs are supported"
    }
    set pins [concat $inputs $outputs]
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        error "truth table repeats a pin name"
    }
    set table {}
    foreach row [dict get $truth rows] {
        if {[llength $row] % 2} {
            error "truth table row [list $row] is not a dictionary"
        }
        foreach pin $pins {
            if {![dict exists $row $pin]} {
                error "truth table row [list $row] has no $pin"
            }
            if {[dict get $row $pin] ni {0 1}} {
                error "truth table row [list $row]: $pin is not 0 or 1"
            }
        }
        set index 0
        foreach pin $inputs {
            set index [expr {$index * 2 + [dict get $row $pin]}]
        }
        if {[dict exists $table $index]} {
            error "truth table holds input vector [vector_bits $index [llength $inputs]] twice"
        }
        dict set table $index $row
    }
    set count [expr {1 << [llength $inputs]}]
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $table $index]} {
            error "truth table has no row for input vector [vector_bits $index [llength $inputs]] of [join $inputs { }]"
        }
    }
    return $table
}

# minimal sum of products in Liberty syntax
proc igwave::arcs::function {truth output} {
    set table [check_truth $truth]
    if {$output ni [dict get $truth outputs]} {
        error "truth table has no output $output"
    }
    set inputs [dict get $truth inputs]
    set width [llength $inputs]
    set minterms {}
    dict for {index row} $table {
        if {[dict get $row $output]} {
            lappend minterms $index
        }
    }
    if {![llength $minterms]} {
        error "output $output is 0 for every input vector"
    }
    if {[llength $minterms] == [dict size $table]} {
        error "output $output is 1 for every input vector"
    }

    set cover [minimal_cover [prime_implicants $minterms $width] $minterms]

    # order terms by pin, negated literal before plain, absent last
    set keyed {}
    foreach cube $cover {
        lappend keyed [list [string map {0 a 1 b - c} $cube] $cube]
    }
    set terms {}
    foreach pair [lsort -index 0 $keyed] {
        set literals {}
        foreach pin $inputs value [split [lindex $pair 1] ""] {
            switch -- $value {
                0 {lappend literals "!$pin"}
                1 {lappend literals $pin}
            }
        }
        lappend terms "([join $literals { * }])"
    }
    return [join $terms { + }]
}

# cubes are strings of 0, 1 and -, first input first
proc igwave::arcs::prime_implicants {minterms width} {
    set current {}
    foreach index $minterms {
        dict set current [join [vector_bits $index $width] ""] 1
    }
    set primes {}
    while {[dict size $current]} {
        set merged {}
        set used {}
        set cubes [dict keys $current]
        foreach a $cubes {
            foreach b $cubes {
                if {[string compare $a $b] >= 0} {
                    continue
                }
                set differ -1
                set ok 1
                for {set position 0} {$position < $width} {incr position} {
                    set x [string index $a $position]
                    set y [string index $b $position]
                    if {$x eq $y} {
                        continue
                    }
                    if {$x eq "-" || $y eq "-" || $differ >= 0} {
                        set ok 0
                        break
                    }
                    set differ $position
                }
                if {$ok && $differ >= 0} {
                    dict set merged [string replace $a $differ $differ -] 1
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach cube $cubes {
            if {![dict exists $used $cube]} {
                lappend primes $cube
            }
        }
        set current $merged
    }
    return [lsort $primes]
}

proc igwave::arcs::covers {cube index width} {
    foreach value [split $cube ""] bit [vector_bits $index $width] {
        if {$value ne "-" && $value != $bit} {
            return 0
        }
    }
    return 1
}

# fewest terms, then fewest literals, by branching on the least covered minterm
proc igwave::arcs::minimal_cover {primes minterms} {
    set width [string length [lindex $primes 0]]
    set covering {}
    foreach index $minterms {
        set list {}
        foreach cube $primes {
            if {[covers $cube $index $width]} {
                lappend list $cube
            }
        }
        dict set covering $index $list
    }
    set best {}
    search_cover $covering $minterms {} best
    return [lindex $best 1]
}

proc igwave::arcs::cover_cost {cubes} {
    set literals 0
    foreach cube $cubes {
        incr literals [string length [string map {- ""} $cube]]
    }
    return [list [llength $cubes] $literals]
}

proc igwave::arcs::search_cover {covering left chosen bestVar} {
    upvar 1 $bestVar best

    # a branch longer than the best cover cannot win
    if {$best ne "" && [llength $chosen] > [lindex $best 0 0]} {
        return
    }
    set open {}
    foreach index $left {
        set hit 0
        foreach cube $chosen {
            if {$cube in [dict get $covering $index]} {
                set hit 1
                break
            }
        }
        if {!$hit} {
            lappend open $index
        }
    }
    if {![llength $open]} {
        set cost [cover_cost $chosen]
        if {$best eq "" || [better $cost [lindex $best 0]]} {
            set best [list $cost [lsort $chosen]]
        }
        return
    }
    set pick [lindex $open 0]
    foreach index $open {
        if {[llength [dict get $covering $index]] < [llength [dict get $covering $pick]]} {
            set pick $index
        }
    }
    foreach cube [dict get $covering $pick] {
        search_cover $covering $open [concat $chosen [list $cube]] best
    }
}

proc igwave::arcs::better {cost than} {
    lassign $cost terms literals
    lassign $than best_terms best_literals
    return [expr {$terms < $best_terms || ($terms == $best_terms && $literals < $best_literals)}]
}

# related pin, output and side state where the pin toggles the output
proc igwave::arcs::find {truth} {
    set table [check_truth $truth]
    set inputs [dict get $truth inputs]
    set arcs {}
    foreach output [dict get $truth outputs] {
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]
            set count [expr {1 << [llength $others]}]
            for {set state 0} {$state < $count} {incr state} {
                set side {}
                foreach other $others bit [vector_bits $state [llength $others]] {
                    dict set side $other $bit
                }
                set values {}
                foreach bit {0 1} {
                    set index 0
                    foreach input $inputs {
                        set value [expr {$input eq $pin ? $bit : [dict get $side $input]}]
                        set index [expr {$index * 2 + $value}]
                    }
                    lappend values [dict get $table $index $output]
                }
                lassign $values low high
                if {$low == $high} {
                    continue
                }
                lappend arcs [arc $pin $output $side [expr {$high ? "positive_unate" : "negative_unate"}]]
            }
        }
    }
    return $arcs
}

proc igwave::arcs::arc {pin output side sense} {
    set id "${pin}_$output"
    set literals {}
    set conditions {}
    dict for {other bit} $side {
        append id _$other[expr {$bit ? "h" : "l"}]
        lappend literals [expr {$bit ? $other : "!$other"}]
        lappend conditions "$other == 1'b$bit"
    }
    set when [expr {[llength $literals] ? "([join $literals { * }])" : ""}]
    return [dict create id $id related $pin output $output side $side \
        when $when sdf_cond [join $conditions { && }] sense $sense]
}

# the logic rows of an arc with its pin at 0 and at 1
proc igwave::arcs::rows {arc levels} {
    set pin [dict get $arc related]
    set side [dict get $arc side]
    set name [expr {[dict exists $arc id] ? [dict get $arc id] : "$pin to [dict get $arc output]"}]
    set pair {}
    foreach bit {0 1} {
        set found {}
        foreach row [dict get $levels rows] {
            if {![dict exists $row $pin] || [dict get $row $pin] != $bit} {
                continue
            }
            set match 1
            dict for {other value} $side {
                if {![dict exists $row $other] || [dict get $row $other] != $value} {
                    set match 0
                    break
                }
            }
            if {$match} {
                lappend found $row
            }
        }
        if {[llength $found] != 1} {
            error "arc $name: [llength $found] logic rows with $pin at $bit and its side state"
        }
        lappend pair [lindex $found 0]
    }
    return $pair
}

# stage outputs that switch with the related pin, from pin to output
proc igwave::arcs::classify {cell arc levels} {
    foreach key {related output side} {
        if {![dict exists $arc $key]} {
            error "arc has no $key"
        }
    }
    set pin [dict get $arc related]
    set output [dict get $arc output]
    set name [expr {[dict exists $arc id] ? [dict get $arc id] : "$pin to $output"}]
    lassign [rows $arc $levels] low high

    set stages [igwave::netlist::stages $cell]
    set pinnet [dict get $cell portnets $pin]
    set outnet [dict get $cell portnets $output]
    set switching {}
    foreach stage $stages {
        foreach net [dict get $stage outputs] {
            if {![dict exists $low $net] || ![dict exists $high $net]} {
                error "arc $name: logic levels hold no value for stage output $net"
            }
            if {[dict get $low $net] != [dict get $high $net] && $net ni $switching} {
                lappend switching $net
            }
        }
    }
    if {$outnet ni $switching} {
        error "arc $name: output $output does not switch with $pin"
    }

    # forward from the pin through switching stage outputs
    set distance [dict create $pinnet 0]
    set frontier [list $pinnet]
    while {[llength $frontier]} {
        set next {}
        foreach net $frontier {
            foreach stage $stages {
                if {$net ni [dict get $stage inputs]} {
                    continue
                }
                foreach driven [dict get $stage outputs] {
                    if {$driven in $switching && ![dict exists $distance $driven]} {
                        dict set distance $driven [expr {[dict get $distance $net] + 1}]
                        lappend next $driven
                    }
                }
            }
        }
        set frontier $next
    }
    if {![dict exists $distance $outnet]} {
        error "arc $name: no switching stage path from $pin to $output"
    }

    # backward from the output
    set toward [list $outnet]
    set frontier [list $outnet]
    while {[llength $frontier]} {
        set next {}
        foreach net $frontier {
            foreach stage $stages {
                if {$net ni [dict get $stage outputs]} {
                    continue
                }
                foreach gate [dict get $stage inputs] {
                    if {$gate in $switching && $gate ni $toward} {
                        lappend toward $gate
                        lappend next $gate
                    }
                }
            }
        }
        set frontier $next
    }

    set between {}
    foreach net $switching {
        if {$net ne $outnet && [dict exists $distance $net] && $net in $toward} {
            lappend between [list [dict get $distance $net] $net]
        }
    }
    set between [lmap pair [lsort -integer -index 0 $between] {lindex $pair 1}]

    if {[llength $between] == 0} {
        return [dict create kind single nodes [list $pin $output]]
    }
    if {[llength $between] > 1} {
        error "arc $name: [llength $between] internal stage outputs switch ([join $between {, }]), at most one is modelled"
    }
    set node [lindex $between 0]
    set kind two
    foreach stage $stages {
        if {$outnet in [dict get $stage outputs] && $pinnet in [dict get $stage inputs]} {
            set kind two3
        }
    }
    return [dict create kind $kind nodes [list $pin $node $output]]
}
