namespace eval igwave::path {
    # instance, cell and the arc in force of each stage, in path order
    variable stages {
        u1 NAND2xp5_ASAP7_75t_R A_Y_Bh
        u2 AOI22xp5_ASAP7_75t_L A1_Y_A2h_B1l_B2l
        u3 XOR2xp5_ASAP7_75t_SL A_Y_Bl
        u4 MAJIxp5_ASAP7_75t_R A_Y_Bl_Ch
        u5 FAx1_ASAP7_75t_L A_CON_Bl_CIh
        u6 BUFx8_ASAP7_75t_SL A_Y
    }

    # the two RC nets: driver, load (a pin, or the port out), layer, length
    # in microns, pi segments and a receiver capacitance in fF at the load
    variable wires {
        n3 {driver u3:Y load u4:A layer M2 length 25 segments 10 receiver 0}
        out {driver u6:Y load out layer M4 length 150 segments 10 receiver 20}
    }

    variable slews {20 80}
    variable calculators {dmp_ceff_two_pole arnoldi prima}

    # share of the ngspice path delay that the STA arrival may miss by
    variable bound 0.10
}

proc igwave::path::Text {file what} {
    if {![file isfile $file]} {
        error "$what $file is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# the stages with their pins and side values, read from the arc names
proc igwave::path::stage_table {{stages {}}} {
    if {$stages eq ""} {
        set stages $igwave::path::stages
    }
    set table {}
    foreach {instance cell id} $stages {
        set parts [split $id _]
        set sides {}
        foreach part [lrange $parts 2 end] {
            if {![regexp {^(.+)([hl])$} $part -> side level]} {
                error "arc $id of $cell has a side [list $part] that is neither high nor low"
            }
            lappend sides $side [expr {$level eq "h"}]
        }
        lappend table [dict create instance $instance cell $cell arc $id pin [lindex $parts 0] \
            output [lindex $parts 1] sides $sides]
    }
    return $table
}

# the pin that a stage output drives, or the port out after the last stage
proc igwave::path::receiver {table index} {
    if {$index + 1 < [llength $table]} {
        set next [lindex $table [expr {$index + 1}]]
        return [list [dict get $next instance] [dict get $next cell] [dict get $next pin]]
    }
    return {}
}

# Resistance and capacitance of a routing layer from the flow platform's
# set_layer_rc lines, in the platform's Liberty units: kohm and fF a micron.
proc igwave::path::layer_rc {file layer} {
    set text [Text $file "layer RC file"]
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "set_layer_rc" || [lsearch -exact $words -layer] < 0} continue
        set values {}
        foreach {option value} [lrange $words 1 end] {
            dict set values $option $value
        }
        if {[dict get $values -layer] ne $layer} continue
        if {$found ne ""} {
            error "$file line $number: layer $layer is set a second time"
        }
        foreach option {-resistance -capacitance} {
            if {![dict exists $values $option] || ![igwave::header::is_number [dict get $values $option]]
                    || [dict get $values $option] <= 0} {
                error "$file line $number: layer $layer has no positive $option"
            }
        }
        set found [dict create kohms [expr {double([dict get $values -resistance])}] \
            femtofarads [expr {double([dict get $values -capacitance])}]]
    }
    if {$found eq ""} {
        error "$file sets no RC for layer $layer"
    }
    return $found
}

# one net of the chain's SPEF: pi segments with half of each segment's
# capacitance at either end, and the receiver at the load node
proc igwave::path::spef_net {name wire rc} {
    foreach key {driver load layer length segments receiver} {
        if {![dict exists $wire $key]} {
            error "wire $name has no $key"
        }
    }
    set segments [dict get $wire segments]
    if {![string is integer -strict $segments] || $segments < 1} {
        error "wire $name has [list $segments] segments, not a positive count"
    }
    set length [dict get $wire length]
    set receiver [dict get $wire receiver]
    if {![igwave::header::is_number $length] || $length <= 0} {
        error "wire $name has length [list $length], not a positive number"
    }
    if {![igwave::header::is_number $receiver] || $receiver < 0} {
        error "wire $name has receiver [list $receiver], not a capacitance"
    }
    set ohms [expr {1000.0 * [dict get $rc kohms] * $length / $segments}]
    set farads [expr {[dict get $rc femtofarads] * $length / $segments}]

    set driver [dict get $wire driver]
    set load [dict get $wire load]
    set nodes [list $driver]
    for {set k 1} {$k < $segments} {incr k} {
        lappend nodes $name:$k
    }
    lappend nodes $load
    set caps {}
    foreach node $nodes {
        dict set caps $node 0.0
    }
    for {set k 0} {$k < $segments} {incr k} {
        dict set caps [lindex $nodes $k] [expr {[dict get $caps [lindex $nodes $k]] + $farads / 2}]
        dict set caps [lindex $nodes $k+1] [expr {[dict get $caps [lindex $nodes $k+1]] + $farads / 2}]
    }
    dict set caps $load [expr {[dict get $caps $load] + $receiver}]
    set total [expr {[dict get $rc femtofarads] * $length + $receiver}]

    set lines [list "*D_NET $name [format %.6g $total]" "*CONN" "*I $driver O"]
    lappend lines [expr {[string first : $load] < 0 ? "*P $load O" : "*I $load I"}]
    lappend lines *CAP
    set count 0
    dict for {node value} $caps {
        lappend lines "[incr count] $node [format %.6g $value]"
    }
    lappend lines *RES
    for {set k 0} {$k < $segments} {incr k} {
        lappend lines "[expr {$k + 1}] [lindex $nodes $k] [lindex $nodes $k+1] [format %.6g $ohms]"
    }
    lappend lines *END
    return [join $lines \n]
}

# the chain's SPEF, the layers' RC read from the platform's file
proc igwave::path::spef {wires rc_file made} {
    set lines [list "// $made" \
        "// layer RC from [file tail $rc_file] of the flow platform, in kohm and fF a micron" \
        {*SPEF "IEEE 1481-1998"} {*DESIGN "chain"} {*DATE ""} {*VENDOR ""} {*PROGRAM "igwave-cellmodel"} \
        {*VERSION ""} {*DESIGN_FLOW "EXTERNAL_LOADS"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY}]
    dict for {name wire} $wires {
        set layer [dict get $wire layer]
        set rc [layer_rc $rc_file $layer]
        lappend lines "" "// $layer: [dict get $wire length] um, [dict get $wire segments] pi segments,\
            [dict get $rc kohms] kohm and [dict get $rc femtofarads] fF a micron"
        lappend lines [spef_net $name $wire $rc]
    }
    return [join $lines \n]
}

# The rows of a report_checks -format full report with the slew and
# capacitance fields: per pin its edge, capacitance (empty on input pins),
# slew, delay and arrival in ps, and the data arrival time.
proc igwave::path::read_report {file} {
    set text [Text $file report]

    set number 0
    set inside 0
    set rows {}
    set arrival {}
    set number_pattern {-?[0-9]+\.[0-9]+}
    foreach line [split $text \n] {
        incr number
        set where "$file line $number"
        if {!$inside} {
            if {[regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} $line]} {
                set inside 1
            }
            continue
        }
        if {[regexp {^-+$} [string trim $line]] || [string trim $line] eq ""} {
            if {$arrival ne ""} break
            continue
        }
        if {[regexp "^\\s*($number_pattern)\\s+data arrival time\\s*$" $line -> time]} {
            set arrival $time
            continue
        }
        if {[regexp "^\\s*$number_pattern\\s+$number_pattern\\s+\\^?v?\\s*input external delay\\s*$" $line]} {
            continue
        }
        if {![regexp {^(.*\S)\s+([\^v])\s+(\S+)\s+\(([^()]*)\)\s*$} $line -> figures edge pin cell]} {
            error "$where is not a row of the path: [string trim $line]"
        }
        set values [regexp -all -inline {\S+} $figures]
        foreach value $values {
            if {![regexp "^$number_pattern\$" $value]} {
                error "$where: [list $value] is not a number"
            }
        }
        switch -- [llength $values] {
            3 {lassign [list {} {*}$values] cap slew delay time}
            4 {lassign $values cap slew delay time}
            default {error "$where has [llength $values] figures, not 3 or 4"}
        }
        lappend rows [dict create pin $pin cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] \
            cap $cap slew $slew delay $delay time $time]
    }
    if {!$inside} {
        error "$file has no path table"
    }
    if {$arrival eq ""} {
        error "$file has no data arrival time"
    }
    if {![llength $rows]} {
        error "$file has no pin rows"
    }
    return [dict create rows $rows arrival $arrival]
}

# the pins that the path must pass, in order
proc igwave::path::path_pins {table} {
    set pins in
    foreach stage $table {
        set instance [dict get $stage instance]
        lappend pins $instance/[dict get $stage pin] $instance/[dict get $stage output]
    }
    lappend pins out
    return $pins
}

# the report's rows by pin, failing unless they are exactly the path's pins
proc igwave::path::path_rows {report table where} {
    set expected [path_pins $table]
    set found [lmap row [dict get $report rows] {dict get $row pin}]
    if {$found ne $expected} {
        set missing [lmap pin $expected {expr {$pin in $found ? [continue] : $pin}}]
        set extra [lmap pin $found {expr {$pin in $expected ? [continue] : $pin}}]
        error "$where runs through [join $found { }], not the chain's [join $expected { }]\
            (missing: [expr {[llength $missing] ? [join $missing {, }] : "none"}];\
            extra: [expr {[llength $extra] ? [join $extra {, }] : "none"}])"
    }
    set rows {}
    foreach row [dict get $report rows] {
        dict set rows [dict get $row pin] $row
    }
    return $rows
}

# The arc blocks of a report_dcalc report: per block the pins and edges, the
# input transition and output capacitance of the slew lookup, its table
# value and the slew that the calculator gives (the driver waveform's where
# it names one).
proc igwave::path::read_dcalc {file} {
    set text [Text $file "delay calculation report"]

    set blocks {}
    set block {}
    set number 0
    set number_pattern {-?[0-9]+(\.[0-9]+)?}
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from from_edge to to_edge]} {
            if {$block ne ""} {
                lappend blocks $block
            }
            set block [dict create from $from from_edge [expr {$from_edge eq "^" ? "rise" : "fall"}] \
                to $to to_edge [expr {$to_edge eq "^" ? "rise" : "fall"}] line $number lookups {}]
            continue
        }
        if {$block eq ""} continue
        foreach {key pattern} {
            transition {^-+ input_net_transition = (\S+)$}
            capacitance {^\| +total_output_net_capacitance = (\S+)$}
            table {^Table value = (\S+)$}
            delay {^Delay = (\S+)$}
            slew {^Slew = (\S+)$}
            driver {^Driver waveform slew = (\S+)$}
        } {
            if {![regexp $pattern $line -> value]} continue
            if {![regexp "^$number_pattern\$" $value]} {
                error "$file line $number: $key [list $value] is not a number"
            }
            dict lappend block $key $value
        }
    }
    if {$block ne ""} {
        lappend blocks $block
    }
    if {![llength $blocks]} {
        error "$file holds no arc"
    }

    # two lookups a block: the delay, then the slew
    set result {}
    foreach block $blocks {
        set where "$file line [dict get $block line]"
        foreach key {transition capacitance table delay slew} {
            if {![dict exists $block $key]} {
                error "$where: the arc has no $key"
            }
        }
        if {[llength [dict get $block transition]] != 2 || [llength [dict get $block capacitance]] != 2
                || [llength [dict get $block table]] != 2} {
            error "$where: the arc has not exactly a delay and a slew lookup"
        }
        set final [expr {[dict exists $block driver] ? [dict get $block driver] : [dict get $block slew]}]
        lappend result [dict create from [dict get $block from] from_edge [dict get $block from_edge] \
            to [dict get $block to] to_edge [dict get $block to_edge] \
            transition [lindex [dict get $block transition] 1] capacitance [lindex [dict get $block capacitance] 1] \
            table [lindex [dict get $block table] 1] slew $final]
    }
    return $result
}

# A write_path_spice deck: its lines, and per stage subcircuit the gate it
# instantiates, the sources that hold the gate's other pins, and the
# resistors and capacitors of the net it drives.
proc igwave::path::read_deck {file} {
    set text [Text $file "path deck"]

    set stages {}
    set stage {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$file line $number"
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] in {* +}} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$stage ne ""} {
                error "$where: .subckt inside subcircuit [dict get $stage name]"
            }
            set stage [dict create name [lindex $words 1] ports [lrange $words 2 end] gate {} \
                sources {} resistors {} capacitors {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$stage eq ""} {
                error "$where: .ends with no .subckt"
            }
            lappend stages $stage
            set stage {}
            continue
        }
        if {$stage eq ""} continue
        switch -- [string index $first 0] {
            x {
                if {[dict get $stage gate] ne ""} {
                    error "$where: stage [dict get $stage name] instantiates a second gate"
                }
                dict set stage gate [dict create instance [string range [lindex $words 0] 1 end] \
                    nodes [lrange $words 1 end-1] cell [lindex $words end]]
            }
            v - r - c {
                if {[llength $words] != 4 || ![igwave::header::is_number [lindex $words 3]]} {
                    error "$where is not an element with two nodes and a value: [string trim $line]"
                }
                lassign $words name a b value
                set key [dict get {v sources r resistors c capacitors} [string index $first 0]]
                dict lappend stage $key [dict create name $name a $a b $b value $value line $number]
            }
            default {
                error "$where: element [lindex $words 0] is not read in a path stage"
            }
        }
    }
    if {$stage ne ""} {
        error "$file: subcircuit [dict get $stage name] has no .ends"
    }
    if {![llength $stages]} {
        error "$file holds no stage subcircuit"
    }
    return [dict create file $file text $text stages $stages]
}

# the stage subcircuit whose gate is the instance, failing where none is
proc igwave::path::deck_stage {deck instance} {
    foreach stage [dict get $deck stages] {
        if {[dict get $stage gate] ne "" && [dict get $stage gate instance] eq $instance} {
            return $stage
        }
    }
    error "[dict get $deck file] has no stage of instance $instance"
}

# Each side pin of each stage is held by a source at its side value, within
# a millivolt: the deck runs the state that report_checks timed.
proc igwave::path::check_sides {deck table vdd} {
    set problems {}
    foreach entry $table {
        set instance [dict get $entry instance]
        set stage [deck_stage $deck $instance]
        set held {}
        foreach source [dict get $stage sources] {
            if {[dict get $source b] ne "0"} continue
            dict set held [dict get $source a] [dict get $source value]
        }
        foreach {side value} [dict get $entry sides] {
            set node $instance/$side
            if {![dict exists $held $node]} {
                lappend problems "[file tail [dict get $deck file]]: side input $node of [dict get $entry arc] has no source"
                continue
            }
            set volts [dict get $held $node]
            if {abs($volts - $value * $vdd) > 1e-3} {
                lappend problems "[file tail [dict get $deck file]]: side input $node is held at $volts V,\
                    where [dict get $entry arc] needs [expr {$value ? "$vdd V" : "0 V"}]"
            }
        }
    }
    return $problems
}

# the written tables of a stage's arc in force, found by its when
proc igwave::path::arc_tables {liberty entry} {
    set when [dict get [igwave::arcs::arc [dict get $entry pin] [dict get $entry output] \
        [dict get $entry sides] {}] when]
    set found {}
    foreach arc [igwave::header::cell_tables $liberty [dict get $entry cell]] {
        if {[dict get $arc related_pin] eq [dict get $entry pin] && [dict get $arc output] eq [dict get $entry output]
                && [dict get $arc when] eq $when} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        error "$liberty has [llength $found] timing groups of [dict get $entry cell] [dict get $entry arc]\
            ([dict get $entry pin] to [dict get $entry output] when [list $when]), not one"
    }
    return [lindex $found 0]
}

# the Liberty capacitance of an input pin for an edge, in fF
proc igwave::path::pin_capacitance {liberty cell pin edge} {
    set caps [igwave::header::pin_capacitances $liberty $cell ${edge}_capacitance]
    if {![dict exists $caps $pin]} {
        error "$liberty has no input pin $pin of $cell"
    }
    return [expr {[dict get $caps $pin] * 1e15}]
}

# The capacitors of each stage's net in the deck, with the receiving pin's
# Liberty capacitance, add up to the Cap column of report_checks: within the
# report's last digit and 0.1%, the rounding of the deck's four digits.
proc igwave::path::check_caps {deck rows table liberty} {
    set problems {}
    set index -1
    foreach entry $table {
        incr index
        set instance [dict get $entry instance]
        set output $instance/[dict get $entry output]
        set stage [deck_stage $deck $instance]
        set deck_ff 0.0
        foreach capacitor [dict get $stage capacitors] {
            if {[dict get $capacitor b] ne "0"} {
                lappend problems "[file tail [dict get $deck file]]: capacitor [dict get $capacitor name] of net\
                    $output ends at [dict get $capacitor b], not ground"
                continue
            }
            set deck_ff [expr {$deck_ff + [dict get $capacitor value] * 1e15}]
        }
        set pins_ff 0.0
        set receiver [receiver $table $index]
        if {[llength $receiver]} {
            lassign $receiver next_instance next_cell next_pin
            set pins_ff [pin_capacitance $liberty $next_cell $next_pin [dict get $rows $next_instance/$next_pin edge]]
        }
        set cap [dict get $rows $output cap]
        set total [expr {$deck_ff + $pins_ff}]
        if {abs($total - $cap) > 0.0005 + 0.001 * $cap} {
            lappend problems [format "%s: net of %s holds %.4f fF in the deck and %.4f fF of pins, %.4f fF,\
                where report_checks has %.3f fF" [file tail [dict get $deck file]] $output $deck_ff $pins_ff \
                $total $cap]
        }
    }
    return $problems
}

# Each stage's slew in report_checks is the slew that the calculator gives
# for the arc in force: the report_dcalc arc whose slew table value is the
# written table's bilinear lookup at that arc's transition and capacitance.
# Another arc's slew, or no arc matching the table, is a problem.
proc igwave::path::check_slews {rows dcalc table liberty where} {
    set problems {}
    foreach entry $table {
        set instance [dict get $entry instance]
        set pin $instance/[dict get $entry pin]
        set output $instance/[dict get $entry output]
        set in_edge [dict get $rows $pin edge]
        set out_edge [dict get $rows $output edge]
        set arc [arc_tables $liberty $entry]
        set kind ${out_edge}_transition
        if {![dict exists $arc $kind]} {
            error "$liberty: [dict get $entry cell] [dict get $entry arc] has no $kind table"
        }
        set lookup [dict get $arc $kind]
        set matched {}
        set others {}
        foreach block [dict get $dcalc $instance] {
            if {[dict get $block from] ne [dict get $entry pin] || [dict get $block to] ne [dict get $entry output]
                    || [dict get $block from_edge] ne $in_edge || [dict get $block to_edge] ne $out_edge} continue
            set value [igwave::interp::bilinear [dict get $lookup index_1] [dict get $lookup index_2] \
                [dict get $lookup values] [dict get $block transition] [dict get $block capacitance]]
            if {abs($value - [dict get $block table]) <= 0.002} {
                lappend matched $block
            }
        }
        foreach block [dict get $dcalc $instance] {
            if {[dict get $block to_edge] eq $out_edge && $block ni $matched} {
                lappend others $block
            }
        }
        set reported [dict get $rows $output slew]
        if {[llength $matched] != 1} {
            lappend problems "$where: [llength $matched] arcs of report_dcalc from $pin to $output match the\
                [dict get $entry arc] table, not one"
            continue
        }
        set slew [dict get [lindex $matched 0] slew]
        if {abs($reported - $slew) > 0.001} {
            set from_other [lmap block $others {
                expr {abs($reported - [dict get $block slew]) <= 0.001 ? [dict get $block slew] : [continue]}
            }]
            lappend problems "$where: slew at $output is $reported ps where [dict get $entry arc] gives $slew ps\
                [expr {[llength $from_other] ? "(another arc gives $reported ps)" : ""}]"
        }
    }
    return $problems
}

# One OpenSTA session on sta/chain.tcl with the variables given. Its log is
# kept; an exit status other than 0 and any warning or error line fail it.
proc igwave::path::sta_session {folder name variables} {
    file mkdir $folder
    set script [file join $folder $name.tcl]
    set lines {}
    dict for {variable value} $variables {
        lappend lines [list set $variable $value]
    }
    lappend lines [list source [file join $igwave::root sta chain.tcl]]
    igwave::write_file $script [join $lines \n]
    set log [file join $folder $name.log]
    set status [catch {exec sta -no_init -no_splash -exit $script > $log 2>@1} message]
    set problems [session_problems $log]
    if {$status} {
        error "OpenSTA session $name failed[expr {[llength $problems] ? ": [lindex $problems 0]" : ": $message"}]"
    }
    if {[llength $problems]} {
        error "OpenSTA session $name: [lindex $problems 0]"
    }
    return $log
}

# the warning and error lines of an OpenSTA log
proc igwave::path::session_problems {log} {
    set text [Text $log "OpenSTA log"]
    set problems {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(warning|error)\M} $line]} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

# the deck's text for the pool: its included files named whole, the stage
# pins written as wrdata columns
# in place of its .print line, and with lumped, every resistor of the RC
# nets' stages at the 0.1 mohm that write_path_spice gives a net without
# parasitics, so that each net's capacitance sits at its driver
proc igwave::path::runnable {deck table output {lumped {}}} {
    set lines [split [dict get $deck text] \n]
    set vectors [join [lmap pin [path_pins $table] {string cat v( $pin )}]]
    # write_path_spice names its subcircuit file beside the deck, and the
    # pool runs elsewhere
    set folder [file dirname [file normalize [dict get $deck file]]]
    foreach index [lsearch -all -regexp $lines {^\.include\M}] {
        if {![regexp {^\.include\s+"?([^"]+)"?\s*$} [lindex $lines $index] -> included]} {
            error "[dict get $deck file] line [expr {$index + 1}] is not an include of one file"
        }
        lset lines $index ".include \"[file join $folder $included]\""
    }
    set printed 0
    foreach index [lsearch -all -regexp $lines {^\.print\M}] {
        lset lines $index [join [list .control run "wrdata $output $vectors" quit .endc] \n]
        incr printed
    }
    if {$printed != 1} {
        error "[dict get $deck file] has $printed .print lines, not one"
    }
    foreach instance $lumped {
        set stage [deck_stage $deck $instance]
        if {![llength [dict get $stage resistors]]} {
            error "[dict get $deck file]: the net of $instance has no resistor to lump"
        }
        foreach resistor [dict get $stage resistors] {
            set index [expr {[dict get $resistor line] - 1}]
            lset lines $index [join [list [dict get $resistor name] [dict get $resistor a] [dict get $resistor b] 1e-4]]
        }
    }
    return [join $lines \n]
}

# 50% crossing times of every path pin in a path run, in seconds from the
# input's, the edges taken from the report
proc igwave::path::spice_arrivals {file rows table vdd thresholds} {
    set pins [path_pins $table]
    set data [igwave::spice::read_vectors $file [expr {2 * [llength $pins]}]]
    set times [lmap row $data {lindex $row 0}]
    set arrivals {}
    set start {}
    set column -1
    foreach pin $pins {
        incr column
        set values [lmap row $data {lindex $row [expr {2 * $column + 1}]}]
        set edge [dict get $rows $pin edge]
        set key [expr {$pin eq "in" ? "input_threshold_pct_$edge" : "output_threshold_pct_$edge"}]
        set level [expr {[dict get $thresholds $key] * $vdd / 100.0}]
        if {[catch {igwave::measure::crossing $times $values $level $edge {} \
                [expr {$pin eq "in" ? "linear" : "cubic"}]} time]} {
            error "$file: $pin: $time"
        }
        if {$pin eq "in"} {
            set start $time
        }
        dict set arrivals $pin [expr {$time - $start}]
    }
    return $arrivals
}

# The whole-path comparison: report_checks' arrival at out against the
# ngspice delay, with the bound a share of the ngspice delay.
proc igwave::path::compare {arrival spice_seconds} {
    variable bound
    foreach value [list $arrival $spice_seconds] {
        if {![igwave::measure::finite $value]} {
            error "path delay [list $value] is not a number"
        }
    }
    set spice [expr {$spice_seconds * 1e12}]
    if {$spice <= 0} {
        error "ngspice path delay $spice ps is not positive"
    }
    set error [expr {$arrival - $spice}]
    set share [expr {abs($error) / ($bound * $spice)}]
    return [dict create sta $arrival spice $spice error $error share $share pass [expr {$share <= 1.0}]]
}

# Whether the arrival at out read back from the SDF is the session's: both
# reports round to 0.001 ps and the SDF each of the path's delays to 0.0001.
proc igwave::path::readback_within {readback arrival delays} {
    foreach value [list $readback $arrival] {
        if {![igwave::measure::finite $value]} {
            error "arrival [list $value] is not a number"
        }
    }
    expr {abs($readback - $arrival) <= 0.001 + $delays * 0.00005 + 1e-9}
}

# A hand estimate of the delay that the RC nets add, in ps: for each net
# 0.38 R C of the distributed wire and 0.69 R C of the capacitance at its
# far end (the receiver and the load pin's Liberty capacitance), summed.
proc igwave::path::wire_estimate {wires rc_file liberty table} {
    set cells {}
    foreach entry $table {
        dict set cells [dict get $entry instance] [dict get $entry cell]
    }
    set total 0.0
    dict for {name wire} $wires {
        set rc [layer_rc $rc_file [dict get $wire layer]]
        set ohms [expr {1000.0 * [dict get $rc kohms] * [dict get $wire length]}]
        set wire_ff [expr {[dict get $rc femtofarads] * [dict get $wire length]}]
        set far_ff [dict get $wire receiver]
        lassign [split [dict get $wire load] :] instance pin
        if {$pin ne ""} {
            set far_ff [expr {$far_ff + [pin_capacitance $liberty [dict get $cells $instance] $pin rise]}]
        }
        set total [expr {$total + (0.38 * $ohms * $wire_ff + 0.69 * $ohms * $far_ff) * 1e-3}]
    }
    return $total
}

# the stages as chain.tcl takes them
proc igwave::path::sta_stages {table} {
    set stages {}
    foreach entry $table {
        lappend stages [dict get $entry instance] [dict get $entry pin] [dict get $entry output] [dict get $entry sides]
    }
    return $stages
}

# the arrival at out of one report of a session
proc igwave::path::session_arrival {folder name table} {
    set report [read_report [file join $folder $name.rpt]]
    path_rows $report $table "[file tail $folder] $name"
    return [dict get $report arrival]
}

# The timed path: the chain in OpenSTA on the written library against its
# write_path_spice decks in ngspice, with the checks of every deck, the
# lumped-net runs, the other calculators, every edge enabled, and the SDF
# read back.
proc igwave::path::check {args} {
    variable wires
    variable slews
    variable calculators
    variable bound
    set setup [igwave::study::setup $args]
    dict with setup {}
    set table [stage_table]
    foreach entry $table {
        set cell [dict get $entry cell]
        if {[dict exists $leave cells $cell] || [dict exists $leave arcs $cell [dict get $entry arc]]} {
            error "the chain's arc $cell [dict get $entry arc] is left out of the library by\
                [dict get $options -pending]"
        }
    }
    set vdd [dict get $kit vdd]
    set thresholds [igwave::header::read $liberty]
    set dest [file normalize [file join $build path $corner]]
    file delete -force $dest
    file mkdir $dest
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    # SPEF, cells for write_path_spice and the model file
    set rc_file [file join [dict get $kit platform] setRC.tcl]
    set spef [igwave::write_file [file join $dest chain.spef] \
        [spef $wires $rc_file "generated by bin/igwave-cellmodel path (igwave::path::spef)"]]
    set flat {}
    file mkdir [file join $dest netlists]
    foreach entry $table {
        set cell [dict get $entry cell]
        set netlist [igwave::kit::cell_netlist $kit $cell [file join $dest netlists $cell.sp]]
        lappend flat [igwave::netlist::flat_subcircuit $netlist $cell] ""
    }
    set cells [igwave::write_file [file join $dest cells.sp] \
        [join [list "* the chain's cells, each one subcircuit with its parasitics inlined, renamed for OSDI" "" {*}$flat] \n]]
    set models [igwave::write_file [file join $dest models.sp] \
        [join [list "* device models of the kit at its corner" ".include [dict get $kit models]" \
            ".temp [dict get $kit temp]"] \n]]

    # OpenSTA sessions
    set common [dict create library [file normalize $liberty] spef $spef sdf {} stages [sta_stages $table] \
        calculator {} enabled 0 slews $slews decks {} cells $cells models $models]
    set sessions [file join $dest sta]
    set main [file join $sessions main]
    file mkdir $main [file join $dest decks]
    set logs [list [sta_session $sessions main [dict replace $common folder $main decks [file join $dest decks]]]]
    foreach calculator $calculators {
        file mkdir [file join $sessions $calculator]
        lappend logs [sta_session $sessions $calculator \
            [dict replace $common calculator $calculator folder [file join $sessions $calculator]]]
    }
    file mkdir [file join $sessions enabled]
    lappend logs [sta_session $sessions enabled [dict replace $common enabled 1 folder [file join $sessions enabled]]]
    foreach slew $slews {
        set folder [file join $sessions readback_$slew]
        file mkdir $folder
        lappend logs [sta_session $sessions readback_$slew [dict replace $common spef {} \
            sdf [file join $main chain_$slew.sdf] slews [list $slew] folder $folder]]
    }

    # each deck checked, then run as written and with its RC nets lumped
    set problems {}
    set paths {}
    set runs {}
    set lumped {}
    dict for {name wire} $wires {
        lappend lumped [lindex [split [dict get $wire driver] :] 0]
    }
    set columns [expr {2 * [llength [path_pins $table]]}]
    foreach slew $slews {
        foreach edge {rise fall} {
            set name ${edge}_$slew
            set report [read_report [file join $main $name.rpt]]
            set rows [path_rows $report $table "main $name"]
            set dcalc {}
            foreach entry $table {
                set instance [dict get $entry instance]
                dict set dcalc $instance [read_dcalc [file join $main ${name}_$instance.dcalc]]
            }
            set found [glob -nocomplain -types f [file join $dest decks $name.sp_*.sp]]
            if {[llength $found] != 1} {
                error "write_path_spice wrote [llength $found] decks of path $name, not one"
            }
            set deck [read_deck [lindex $found 0]]
            lappend problems {*}[check_sides $deck $table $vdd] {*}[check_caps $deck $rows $table $liberty] \
                {*}[check_slews $rows $dcalc $table $liberty "path $name"]
            dict set paths $name [dict create edge $edge slew $slew rows $rows arrival [dict get $report arrival] \
                deck [lindex $found 0]]
            foreach {kind nets} [list wired {} lumped $lumped] {
                lappend runs [dict create name ${name}_$kind program ngspice \
                    deck [runnable $deck $table path.txt $nets] outputs [list path.txt $columns] rows 10 \
                    dest [file join $dest runs ${name}_$kind]]
            }
        }
    }
    set results [igwave::spice::run $runs -jobs $job_count -root [file join $build run] \
        -spiceinit [dict get $kit spiceinit] -label path]
    set cpu 0.0
    dict for {run result} $results {
        if {![dict get $result ok]} {
            error "path deck $run was rejected: [dict get $result reason]"
        }
        if {[string is double -strict [dict get $result cpu]]} {
            set cpu [expr {$cpu + [dict get $result cpu]}]
        }
    }

    # figures of every path
    set failures $problems
    dict for {name path} $paths {
        foreach kind {wired lumped} {
            dict set path $kind [spice_arrivals [file join $dest runs ${name}_$kind path.txt] \
                [dict get $path rows] $table $vdd $thresholds]
        }
        set comparison [compare [dict get $path arrival] [dict get $path wired out]]
        dict set path comparison $comparison
        if {![dict get $comparison pass]} {
            lappend failures [format "path %s: report_checks %.3f ps against ngspice %.3f ps (%+.3f ps, %.3f of the bound)" \
                $name [dict get $comparison sta] [dict get $comparison spice] [dict get $comparison error] \
                [dict get $comparison share]]
        }
        foreach calculator $calculators {
            dict set path calculators $calculator [session_arrival [file join $sessions $calculator] $name $table]
        }
        dict set path enabled [session_arrival [file join $sessions enabled] $name $table]
        set readback [session_arrival [file join $sessions readback_[dict get $path slew]] $name $table]
        dict set path readback $readback
        if {![readback_within $readback [dict get $path arrival] [expr {[llength [path_pins $table]] - 1}]]} {
            lappend failures [format "path %s: the SDF read back gives %.3f ps at out, report_checks %.3f ps" \
                $name $readback [dict get $path arrival]]
        }
        dict set paths $name $path
    }

    set estimate [wire_estimate $wires $rc_file $liberty $table]
    set made "bin/igwave-cellmodel path on $date, from $liberty, [dict size $paths] paths,\
        [llength $runs] ngspice runs of [format %.1f $cpu] CPU s"
    set text [report $paths $table $problems $failures [llength $logs] $estimate $corner $made]
    set file [igwave::write_file [file join $build reports $corner timed_path.txt] $text]
    return [dict create report $file failures $failures records [dict size $paths]]
}

proc igwave::path::report {paths table problems failures sessions estimate corner made} {
    variable bound
    variable calculators
    variable wires
    set percent [expr {round($bound * 100)}]
    set lines [list "Timed path at $corner" "" "Made by $made."]
    lappend lines "The chain of sta/chain.v, each side input held by set_case_analysis at its stage's when and every\
        other edge into a stage output disabled, is timed by report_checks with OpenSTA's default delay" \
        "calculator and run in ngspice from its write_path_spice deck on the flattened transistor netlists." \
        "Delays run from the 50% crossing of in; the bound is $percent% of the ngspice delay." ""
    lappend lines "stage  instance  cell                   arc"
    foreach entry $table {
        lappend lines [format "%-6s %-9s %-22s %s" [expr {[lsearch -exact $table $entry] + 1}] \
            [dict get $entry instance] [dict get $entry cell] [dict get $entry arc]]
    }
    lappend lines "" "RC nets of the SPEF"
    dict for {name wire} $wires {
        lappend lines [format "  %-4s %s to %s, %s um of %s in %s pi segments, %s fF receiver" $name \
            [dict get $wire driver] [dict get $wire load] [dict get $wire length] [dict get $wire layer] \
            [dict get $wire segments] [dict get $wire receiver]]
    }

    lappend lines "" "Whole path" "" "path       sta ps  ngspice ps  error ps   share  verdict"
    dict for {name path} $paths {
        set comparison [dict get $path comparison]
        lappend lines [format "%-8s %8.3f  %10.3f  %+8.3f  %6.3f  %s" $name [dict get $comparison sta] \
            [dict get $comparison spice] [dict get $comparison error] [dict get $comparison share] \
            [expr {[dict get $comparison pass] ? "pass" : "MISS"}]]
    }

    lappend lines "" "RC nets lumped at their drivers in the same decks (the check sees the wires where the shift is past the bound)," \
        [format "against a hand estimate of the wires' delay of %.1f ps (0.38 RC of each wire and 0.69 RC of its far-end load)" $estimate] \
        "" "path     ngspice ps  lumped ps   shift ps  shift over bound"
    dict for {name path} $paths {
        set wired [expr {[dict get $path wired out] * 1e12}]
        set lumped [expr {[dict get $path lumped out] * 1e12}]
        lappend lines [format "%-8s %10.3f  %9.3f  %+9.3f  %6.3f" $name $wired $lumped [expr {$lumped - $wired}] \
            [expr {abs($lumped - $wired) / ($bound * $wired)}]]
    }

    lappend lines "" "Arrival at out by delay calculator, and with every edge enabled (the figure of a plain STA run), ps" ""
    lappend lines [format "%-8s %9s %s %9s" path default [join [lmap calculator $calculators {format %18s $calculator}]] "all edges"]
    set apart {}
    dict for {name path} $paths {
        set figures {}
        foreach calculator $calculators {
            set arrival [dict get $path calculators $calculator]
            lappend figures [format %18.3f $arrival]
            set spice [dict get $path comparison spice]
            if {abs($arrival - [dict get $path arrival]) > $bound * $spice} {
                lappend apart [format "%s on path %s: %.3f ps against the default's %.3f ps (%+.1f%% of ngspice's %.3f ps)" \
                    $calculator $name $arrival [dict get $path arrival] \
                    [expr {100.0 * ($arrival - [dict get $path arrival]) / $spice}] $spice]
            }
        }
        lappend lines [format "%-8s %9.3f %s %9.3f" $name [dict get $path arrival] [join $figures] [dict get $path enabled]]
    }
    lappend lines "" "Calculators that differ from the default by more than the bound:"
    if {[llength $apart]} {
        foreach line $apart {
            lappend lines "  $line"
        }
    } else {
        lappend lines "  none"
    }

    dict for {name path} $paths {
        lappend lines "" "Arrival at each stage pin, path $name, ps" "" "pin        edge      sta   ngspice  difference"
        dict for {pin row} [dict get $path rows] {
            set spice [expr {[dict get $path wired $pin] * 1e12}]
            lappend lines [format "%-10s %-4s %8.3f  %8.3f  %+9.3f" $pin [dict get $row edge] [dict get $row time] \
                $spice [expr {[dict get $row time] - $spice}]]
        }
    }

    set decks [dict size $paths]
    set sides [llength [concat {*}[lmap entry $table {dict keys [dict get $entry sides]}]]]
    lappend lines "" "Checks of every deck and session" "" \
        "side sources      the $sides side inputs of each of the $decks decks held at their stage's when" \
        "net capacitance   the deck's capacitors and the receiving pin of each of the [llength $table] stage nets\
            against the Cap column of report_checks" \
        "stage slews       each stage's slew in report_checks against report_dcalc's arc whose table value is the\
            written lookup of the arc in force" \
        "read back         $sessions OpenSTA sessions with no warning or error, the SPEF read by all but the\
            SDF sessions; the SDF of each slew read back gives the arrival at out within the rounding of its\
            delays and of both reports" ""
    dict for {name path} $paths {
        lappend lines [format "SDF read back, path %-8s %9.3f ps against %9.3f ps" $name [dict get $path readback] \
            [dict get $path arrival]]
    }
    lappend lines "" "Problems found in the decks: [expr {[llength $problems] ? "" : "none"}]"
    foreach problem $problems {
        lappend lines "  $problem"
    }
    lappend lines "" "Failures: [expr {[llength $failures] ? [llength $failures] : "none"}]"
    foreach failure $failures {
        lappend lines "  $failure"
    }
    return [join $lines \n]
}
