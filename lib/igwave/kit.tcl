namespace eval igwave::kit {
    variable corners {tt TT ss SS ff FF}
    variable flavours {R L SL}
    variable cell_index {}
    variable texts {}
    variable subckts {}
}

proc igwave::kit::Env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc igwave::kit::Need {path what} {
    if {![file isfile $path]} {
        error "$what $path not found"
    }
    return $path
}

proc igwave::kit::open {{kit asap7} {corner tt}} {
    variable corners
    variable flavours
    if {$kit ne "asap7"} {
        error "unknown kit $kit"
    }
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner of kit $kit"
    }
    set tag [dict get $corners $corner]
    set pdk [file join [Env PDK_ROOT] $kit]
    set platform [file join [Env FLOW_HOME] platforms $kit]

    set models [Need [file join $pdk models ngspice 7nm_$tag.pm] "model card"]
    set osdi [Need [file join $pdk models osdi bsimcmg.osdi] "OSDI model"]

    set netlists {}
    set lefs {}
    foreach flavour $flavours {
        dict set netlists $flavour [Need [file join $pdk netlist asap7sc7p5t_28_$flavour.sp] \
            "cell netlist"]
        set pattern [file join $platform lef asap7sc7p5t_28_${flavour}_1x_*.lef]
        set found [glob -nocomplain -types f $pattern]
        if {[llength $found] != 1} {
            error "expected one LEF file $pattern, found [llength $found]"
        }
        dict set lefs $flavour [lindex $found 0]
    }

    set nldm [file join $platform lib NLDM]
    if {![file isdirectory $nldm]} {
        error "NLDM folder $nldm not found"
    }
    set pattern [file join $nldm asap7sc7p5t_*_${tag}_nldm_*.lib*]
    set libraries [lsort [glob -nocomplain -types f $pattern]]
    set libraries [lsearch -all -inline -regexp $libraries {\.lib(\.gz)?$}]
    if {[llength $libraries] == 0} {
        error "no reference Liberty file $pattern"
    }

    # every library of the corner must state the same conditions
    set conditions {}
    foreach file $libraries {
        set header [igwave::header::read $file]
        set these [list [dict get $header nom_voltage] [dict get $header nom_temperature]]
        if {$conditions eq ""} {
            set conditions $these
            set first $file
        } elseif {$these != $conditions} {
            error "reference Liberty $file has nom_voltage and nom_temperature\
                {$these}, $first has {$conditions}"
        }
    }
    lassign $conditions vdd temp

    return [dict create name $kit corner $corner vdd $vdd temp $temp \
        models $models osdi $osdi netlists $netlists nldm $nldm liberty $libraries \
        lef $lefs platform $platform spiceinit [list "set num_threads=1" "osdi $osdi"]]
}

proc igwave::kit::flavour {cell} {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} {
        error "cell $cell has no _ASAP7_75t_R, _L or _SL suffix"
    }
    return $flavour
}

proc igwave::kit::Cells {file} {
    set channel [::open $file rb]
    try {
        if {[string match *.gz $file]} {
            zlib push gunzip $channel
        }
        fconfigure $channel -translation auto -encoding iso8859-1
        set text [::read $channel]
    } on error message {
        error "reference Liberty $file is not readable: $message"
    } finally {
        close $channel
    }
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^\s")]+)"?\s*\)} $text] {
        lappend cells $cell
    }
    return $cells
}

# scanning every library takes seconds, so the index is built once per file list
proc igwave::kit::reference_liberty {kit cell} {
    variable cell_index
    set libraries [dict get $kit liberty]
    set key {}
    foreach file $libraries {
        if {![file isfile $file]} {
            error "reference Liberty $file not found"
        }
        lappend key $file [file size $file] [file mtime $file]
    }
    if {![dict exists $cell_index $key]} {
        set index {}
        foreach file $libraries {
            foreach name [Cells $file] {
                dict lappend index $name $file
            }
        }
        dict set cell_index $key $index
    }
    set index [dict get $cell_index $key]
    if {![dict exists $index $cell]} {
        error "cell $cell is in no reference Liberty of corner [dict get $kit corner]"
    }
    set files [lsort -unique [dict get $index $cell]]
    if {[llength $files] > 1} {
        error "cell $cell is in more than one reference Liberty: [join $files {, }]"
    }
    return [lindex $files 0]
}

proc igwave::kit::Text {file what} {
    if {![file isfile $file]} {
        error "$what $file not found"
    }
    variable texts
    set key [list $file [file size $file] [file mtime $file]]
    if {![dict exists $texts $key]} {
        set channel [::open $file r]
        fconfigure $channel -translation auto -encoding iso8859-1
        set text [::read $channel]
        close $channel
        dict set texts $key $text
    }
    return [dict get $texts $key]
}

# subcircuit name -> character range, per netlist file
proc igwave::kit::Subckts {file} {
    variable subckts
    set text [Text $file "cell netlist"]
    set key [list $file [file size $file] [file mtime $file]]
    if {[dict exists $subckts $key]} {
        return [dict get $subckts $key]
    }
    set starts [regexp -all -inline -indices -line -nocase {^\.subckt\s+(\S+)} $text]
    set ends [regexp -all -indices -inline -line -nocase {^\.ends\M.*$} $text]
    set index {}
    set end_number 0
    foreach {whole name} $starts {
        set name [string range $text {*}$name]
        while {$end_number < [llength $ends]
                && [lindex $ends $end_number 0] < [lindex $whole 0]} {
            incr end_number
        }
        if {$end_number >= [llength $ends]} {
            error "cell netlist $file: subcircuit $name has no .ends"
        }
        if {[dict exists $index $name]} {
            error "cell netlist $file: subcircuit $name is defined twice"
        }
        dict set index $name [list [lindex $whole 0] [lindex $ends $end_number 1]]
    }
    dict set subckts $key $index
    return $index
}

proc igwave::kit::Netlist {kit cell} {
    set file [dict get $kit netlists [flavour $cell]]
    set index [Subckts $file]
    if {![dict exists $index $cell]} {
        error "cell $cell not found in cell netlist $file"
    }
    return [list $file $index]
}

# logical statements of a subcircuit, each a list of its physical lines
proc igwave::kit::Statements {text} {
    set statements {}
    set current {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $current] > 0} {
            lappend current $line
            continue
        }
        if {[llength $current] > 0} {
            lappend statements $current
        }
        set current [list $line]
    }
    if {[llength $current] > 0} {
        lappend statements $current
    }
    return $statements
}

proc igwave::kit::cell_ports {kit cell} {
    lassign [Netlist $kit $cell] file index
    set text [string range [Text $file "cell netlist"] {*}[dict get $index $cell]]
    set first [lindex [Statements $text] 0]
    set words {}
    foreach line $first {
        lappend words {*}[regexp -all -inline {[^\s+]\S*} $line]
    }
    set ports [lrange $words 2 end]
    if {[llength $ports] == 0} {
        error "cell $cell in cell netlist $file has no ports"
    }
    return $ports
}

# the cell and its PM_ subcircuits, transistors renamed to NM... without W= for OSDI
proc igwave::kit::cell_netlist {kit cell file} {
    lassign [Netlist $kit $cell] source index
    set text [Text $source "cell netlist"]

    set wanted [list $cell]
    set done {}
    set output {}
    while {[llength $wanted] > 0} {
        set wanted [lassign $wanted name]
        if {[dict exists $done $name]} {
            continue
        }
        dict set done $name 1
        if {![dict exists $index $name]} {
            error "subcircuit $name called by $cell not found in cell netlist $source"
        }
        set lines {}
        foreach statement [Statements [string range $text {*}[dict get $index $name]]] {
            set first [lindex $statement 0]
            switch -glob -- $first {
                [Mm]* {
                    set renamed {}
                    foreach line $statement {
                        regsub -nocase {\s+W=\S+} $line "" line
                        lappend renamed $line
                    }
                    lset renamed 0 N[lindex $renamed 0]
                    set statement $renamed
                }
                [Xx]* {
                    set words {}
                    foreach line $statement {
                        lappend words {*}[regexp -all -inline {[^\s+]\S*} $line]
                    }
                    set called [lindex $words end]
                    if {![string match PM_$cell%* $called]} {
                        error "cell $cell in $source calls $called, which is not one of its PM_ subcircuits"
                    }
                    lappend wanted $called
                }
            }
            lappend lines {*}$statement
        }
        dict set output $name [join $lines \n]
    }

    # parasitic subcircuits first, in file order
    set names [lsort -command [list apply {{index a b} {
        expr {[lindex [dict get $index $a] 0] - [lindex [dict get $index $b] 0]}
    }} $index] [dict keys $output]]
    set names [concat [lsearch -all -inline -not -exact $names $cell] [list $cell]]

    set temporary $file.[pid].tmp
    set channel [::open $temporary w]
    try {
        puts $channel "* $cell and its PM_ subcircuits from [file tail $source], transistors renamed for OSDI"
        foreach name $names {
            puts $channel ""
            puts $channel [dict get $output $name]
        }
        close $channel
        file rename -force $temporary $file
    } on error message {
        catch {close $channel}
        file delete -force $temporary
        error "cell netlist $file not written: $message"
    }
    return $file
}

proc igwave::kit::cell_area {kit cell} {
    set file [dict get $kit lef [flavour $cell]]
    set text [Text $file "LEF file"]
    set name [regsub -all {\W} $cell {\\&}]
    if {![regexp -indices -line "^\\s*MACRO\\s+$name\\s*$" $text start]} {
        error "cell $cell not found in LEF file $file"
    }
    if {![regexp -indices -line -start [lindex $start 1] "^\\s*END\\s+$name\\s*$" $text end]} {
        error "LEF file $file is garbled: MACRO $cell has no END"
    }
    set macro [string range $text [lindex $start 1] [lindex $end 0]]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]} {
        error "LEF file $file is garbled: MACRO $cell has no SIZE w BY h ;"
    }
    foreach value [list $width $height] {
        if {![igwave::header::is_number $value] || $value <= 0} {
            error "LEF file $file is garbled: MACRO $cell has SIZE $width BY $height"
        }
    }
    return [format %.10g [expr {$width * $height}]]
}
