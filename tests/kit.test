package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require igwave

set cases [file join $igwave::root tests cases]
set scratch [file join $igwave::root build test [pid] kit]
file delete -force $scratch
file mkdir $scratch
set kit [igwave::kit::open]

proc with_env {name value script} {
    set saved [array get ::env $name]
    if {$value eq ""} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env($name)
        array set ::env $saved
    }
}

test kit-open-1 {the tt corner takes its conditions from the reference headers} -body {
    list [dict get $kit name] [dict get $kit corner] [dict get $kit vdd] [dict get $kit temp] \
        [file tail [dict get $kit models]] [file tail [dict get $kit osdi]]
} -result {asap7 tt 0.7 25 7nm_TT.pm bsimcmg.osdi}

test kit-open-2 {netlists and LEF files for each flavour} -body {
    set names {}
    foreach flavour {R L SL} {
        lappend names [file tail [dict get $kit netlists $flavour]] \
            [file exists [dict get $kit lef $flavour]]
    }
    set names
} -result {asap7sc7p5t_28_R.sp 1 asap7sc7p5t_28_L.sp 1 asap7sc7p5t_28_SL.sp 1}

test kit-open-3 {spiceinit holds one thread and the OSDI model} -body {
    dict get $kit spiceinit
} -result [list "set num_threads=1" "osdi [dict get $kit osdi]"]

test kit-open-4 {an unknown kit fails} -body {
    igwave::kit::open nokit
} -returnCodes error -result {unknown kit nokit}

test kit-open-5 {an unknown corner fails} -body {
    igwave::kit::open asap7 xx
} -returnCodes error -match glob -result {unknown corner xx*}

test kit-open-6 {a missing PDK_ROOT fails} -body {
    with_env PDK_ROOT "" { igwave::kit::open }
} -returnCodes error -result {environment variable PDK_ROOT is not set}

test kit-open-7 {a missing FLOW_HOME fails} -body {
    with_env FLOW_HOME "" { igwave::kit::open }
} -returnCodes error -result {environment variable FLOW_HOME is not set}

test kit-open-8 {a PDK_ROOT without the kit fails naming the model card} -body {
    with_env PDK_ROOT $scratch { igwave::kit::open }
} -returnCodes error -match glob -result "model card $scratch/asap7/models/ngspice/7nm_TT.pm not found"

test kit-open-9 {a FLOW_HOME without the kit fails naming the LEF file} -body {
    with_env FLOW_HOME $scratch { igwave::kit::open }
} -returnCodes error -match glob -result "expected one LEF file $scratch/platforms/asap7/lef/*, found 0"

# a stand-in FLOW_HOME whose NLDM folder holds the given headers
proc platform {name headers} {
    set home [file join $::scratch $name]
    set platform [file join $home platforms asap7]
    file mkdir [file join $platform lef] [file join $platform lib NLDM]
    foreach flavour {R L SL} {
        close [open [file join $platform lef asap7sc7p5t_28_${flavour}_1x_case.lef] w]
    }
    set channel [open [file join $::cases header_good.lib]]
    set text [read $channel]
    close $channel
    set number 0
    foreach changes $headers {
        set file [file join $platform lib NLDM asap7sc7p5t_CASE[incr number]_TT_nldm_case.lib]
        set channel [open $file w]
        puts -nonewline $channel [string map $changes $text]
        close $channel
    }
    return $home
}

test kit-open-10 {conditions are read from the headers} -body {
    set home [platform stated {
        {"nom_voltage : 0.7" "nom_voltage : 0.75" "nom_temperature : 25" "nom_temperature : 30"}
        {"nom_voltage : 0.7" "nom_voltage : 0.75" "nom_temperature : 25" "nom_temperature : 30"}
    }]
    with_env FLOW_HOME $home {
        set opened [igwave::kit::open]
    }
    list [dict get $opened vdd] [dict get $opened temp] [llength [dict get $opened liberty]]
} -result {0.75 30 2}

test kit-open-11 {headers that disagree on nom_voltage fail, either way round} -body {
    lmap changes {
        {{} {"nom_voltage : 0.7" "nom_voltage : 0.75"}}
        {{"nom_voltage : 0.7" "nom_voltage : 0.75"} {}}
    } name {disagree1 disagree2} {
        set home [platform $name $changes]
        with_env FLOW_HOME $home {
            list [catch {igwave::kit::open} message] \
                [string match "reference Liberty */asap7sc7p5t_CASE2_TT_nldm_case.lib has nom_voltage*" $message]
        }
    }
} -result {{1 1} {1 1}}

test kit-open-12 {headers that disagree on nom_temperature fail} -body {
    set home [platform warm {{} {"nom_temperature : 25" "nom_temperature : 26"}}]
    with_env FLOW_HOME $home { igwave::kit::open }
} -returnCodes error -match glob -result {reference Liberty */asap7sc7p5t_CASE2_TT_nldm_case.lib has nom_voltage and nom_temperature {0.7 26}, *}

test kit-open-13 {a garbled header in the corner fails naming it} -body {
    set home [platform garbled {{} {"nom_voltage : 0.7;" ""}}]
    with_env FLOW_HOME $home { igwave::kit::open }
} -returnCodes error -match glob -result {Liberty file */asap7sc7p5t_CASE2_TT_nldm_case.lib has no nom_voltage}

test kit-open-14 {a corner without reference Liberty fails} -body {
    set home [platform empty {}]
    with_env FLOW_HOME $home { igwave::kit::open }
} -returnCodes error -match glob -result {no reference Liberty */asap7sc7p5t_*_TT_nldm_*.lib*}

test kit-flavour-1 {flavours from the suffix} -body {
    lmap cell {NAND2xp5_ASAP7_75t_R AOI22xp5_ASAP7_75t_L BUFx8_ASAP7_75t_SL} {
        igwave::kit::flavour $cell
    }
} -result {R L SL}

test kit-flavour-2 {a cell without a known suffix fails} -body {
    igwave::kit::flavour NAND2xp5_ASAP7_75t_SRAM
} -returnCodes error -match glob -result {cell NAND2xp5_ASAP7_75t_SRAM has no *}

test kit-reference-1 {cells are found in their own library} -body {
    lmap cell {NAND2xp5_ASAP7_75t_R AOI22xp5_ASAP7_75t_L BUFx8_ASAP7_75t_SL} {
        file tail [igwave::kit::reference_liberty $kit $cell]
    }
} -result {asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz}

test kit-reference-2 {a cell in no library fails} -body {
    igwave::kit::reference_liberty $kit NOCELLxp5_ASAP7_75t_R
} -returnCodes error -result {cell NOCELLxp5_ASAP7_75t_R is in no reference Liberty of corner tt}

test kit-reference-3 {a cell in two libraries fails naming both} -body {
    set libraries [list [file join $cases header_good.lib] [file join $cases kit_duplicate.lib]]
    igwave::kit::reference_liberty [dict create corner tt liberty $libraries] caseA
} -returnCodes error -match glob -result {cell caseA is in more than one reference Liberty: *header_good.lib, *kit_duplicate.lib}

test kit-reference-4 {a missing library file fails} -body {
    igwave::kit::reference_liberty [dict create corner tt liberty [file join $scratch none.lib]] caseA
} -returnCodes error -result "reference Liberty [file join $scratch none.lib] not found"

test kit-ports-1 {ports in the order of the subckt line} -body {
    list [igwave::kit::cell_ports $kit NAND2xp5_ASAP7_75t_R] \
        [igwave::kit::cell_ports $kit FAx1_ASAP7_75t_L]
} -result {{VSS VDD A B Y} {VSS VDD A B CI CON SN}}

test kit-netlist-1 {per-cell netlist holds the cell and its four PM_ subcircuits only} -body {
    set file [igwave::kit::cell_netlist $kit NAND2xp5_ASAP7_75t_R [file join $scratch nand2.sp]]
    set text [read [set channel [open $file]]][close $channel]
    list [regexp -all -line {^\.subckt (\S+)} $text] \
        [lsort [lmap {- name} [regexp -all -inline -line {^\.subckt (\S+)} $text] {set name}]] \
        [regexp -all -line {^NM\d+ } $text] [regexp -all -line {^M} $text] \
        [regexp -all -line -nocase {^NM.*\sW=} $text] [regexp -all -line -nocase {^NM.*\snfin=} $text]
} -result {5 {NAND2xp5_ASAP7_75t_R PM_NAND2xp5_ASAP7_75t_R%6 PM_NAND2xp5_ASAP7_75t_R%A PM_NAND2xp5_ASAP7_75t_R%B PM_NAND2xp5_ASAP7_75t_R%Y} 4 0 0 4}

test kit-netlist-2 {continuation lines of transistors and calls are kept} -body {
    set file [igwave::kit::cell_netlist $kit XOR2xp5_ASAP7_75t_SL [file join $scratch xor2.sp]]
    set text [read [set channel [open $file]]][close $channel]
    list [regexp -line {^NM\d+ .*\n\+ \$Y=} $text] \
        [regexp -line {^x_PM_\S+ .*\n\+ .*PM_XOR2xp5_ASAP7_75t_SL%} $text]
} -result {1 1}

test kit-netlist-3 {ngspice loads the per-cell netlist and the cell is a NAND} -body {
    set folder [file join $scratch op]
    file mkdir $folder
    igwave::kit::cell_netlist $kit NAND2xp5_ASAP7_75t_R [file join $folder nand2.sp]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [dict get $kit spiceinit] \n]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "* nand2 operating points" \
        ".include [dict get $kit models]" \
        ".include nand2.sp" \
        ".temp [dict get $kit temp]" \
        "vdd vdd 0 [dict get $kit vdd]" \
        "vss vss 0 0" \
        "va a 0 [dict get $kit vdd]" \
        "vb b 0 [dict get $kit vdd]" \
        "xdut vss vdd a b y NAND2xp5_ASAP7_75t_R" \
        ".control" "op" "print v(y)" "alter va 0" "op" "print v(y)" ".endc" ".end"] \n]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp >& log.txt}]
    } finally {
        cd $here
    }
    set log [read [set channel [open [file join $folder log.txt]]]][close $channel]
    set levels [lmap {- value} [regexp -all -inline {v\(y\) = (\S+)} $log] {set value}]
    list $status [regexp {Error} $log] [llength $levels] \
        [expr {[lindex $levels 0] < 0.07}] [expr {[lindex $levels 1] > 0.63}]
} -result {0 0 2 1 1}

test kit-netlist-4 {a cell not in the netlist fails naming the file} -body {
    igwave::kit::cell_netlist $kit NOCELLxp5_ASAP7_75t_R [file join $scratch none.sp]
} -returnCodes error -result "cell NOCELLxp5_ASAP7_75t_R not found in cell netlist [dict get $kit netlists R]"

test kit-netlist-5 {a missing netlist file fails naming it} -body {
    set missing [dict replace $kit netlists [dict create R [file join $scratch none.sp]]]
    igwave::kit::cell_netlist $missing NAND2xp5_ASAP7_75t_R [file join $scratch nand2.sp]
} -returnCodes error -result "cell netlist [file join $scratch none.sp] not found"

test kit-netlist-6 {a failed netlist leaves no file behind} -body {
    catch {igwave::kit::cell_netlist $kit NOCELLxp5_ASAP7_75t_R [file join $scratch none.sp]}
    glob -nocomplain -directory $scratch none.sp*
} -result {}

test kit-area-1 {area from the LEF SIZE} -body {
    list [igwave::kit::cell_area $kit NAND2xp5_ASAP7_75t_R] \
        [igwave::kit::cell_area $kit BUFx8_ASAP7_75t_SL]
} -result {0.05832 0.17496}

test kit-area-2 {a cell not in the LEF fails naming the file} -body {
    igwave::kit::cell_area $kit NOCELLxp5_ASAP7_75t_R
} -returnCodes error -result "cell NOCELLxp5_ASAP7_75t_R not found in LEF file [dict get $kit lef R]"

test kit-area-3 {garbled SIZE statements fail naming the file} -body {
    set lef [file join $cases kit_garbled.lef]
    set garbled [dict replace $kit lef [dict create R $lef]]
    lmap cell {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R NOR2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R} {
        list [catch {igwave::kit::cell_area $garbled $cell} message] \
            [string match "LEF file $lef is garbled: *" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test kit-area-4 {a missing LEF file fails naming it} -body {
    set missing [dict replace $kit lef [dict create R [file join $scratch none.lef]]]
    igwave::kit::cell_area $missing NAND2xp5_ASAP7_75t_R
} -returnCodes error -result "LEF file [file join $scratch none.lef] not found"

file delete -force $scratch
cleanupTests
