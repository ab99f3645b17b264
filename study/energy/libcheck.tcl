namespace eval libcheck {
    # grid rows of the input transition index that the energy check judges,
    # 0.0531 ns and 1.5 ns
    variable rows {2 6}
    variable loads 4
    variable energyShare 0.10
    variable energyFloor 0.05
    variable capacitanceShare 0.05

    # simulation timing in seconds, as in the characteriser
    variable start 0.1e-9
    variable maxStep 5e-12
}

# options of both checks over their defaults; a wrong one fails
proc libcheck::options {arguments gates corners defaults} {
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    set options [dict merge [dict create jobs 1 cells $gates corners [dict keys $corners]] $defaults]
    foreach {option value} $arguments {
        switch -- $option {
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "-jobs takes a count, not '$value'"
                }
            }
            -cells {
                foreach name $value {
                    if {$name ni $gates} {
                        error "$name is no gate of char/cells.tcl"
                    }
                }
            }
            -corners {
                foreach name $value {
                    if {![dict exists $corners $name]} {
                        error "no corner $name in char/corners.tcl"
                    }
                }
            }
            -lib - -build {
                set value [file normalize $value]
            }
            default {
                error "no option $option"
            }
        }
        dict set options [string range $option 1 end] $value
    }
    return $options
}

# the gates of the cell table: every cell without a clock
# the model library, the extracted INV_X1 of the load and its ports
proc libcheck::inputs {root} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set inverter [file join $root build extracted INV_X1.spice]
    foreach path [list $models $inverter] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    if {[catch {char::subcktPorts [slurp $inverter] INV_X1} ports]} {
        error "INV_X1: $ports"
    }
    return [list $models $inverter $ports]
}

proc libcheck::gates {cells} {
    set gates {}
    dict for {name cell} $cells {
        if {![dict exists $cell clock]} {
            lappend gates $name
        }
    }
    return $gates
}

proc libcheck::inputsOf {cell} {
    if {![dict exists $cell inputs]} {
        return {}
    }
    return [dict get $cell inputs]
}

proc libcheck::outputOf {name cell} {
    set outputs [dict keys [dict get $cell outputs]]
    if {[llength $outputs] != 1} {
        error "$name has [llength $outputs] outputs, the testbench takes one"
    }
    return [lindex $outputs 0]
}

# a path inside the work tree as relative to it, for messages
proc libcheck::shown {path root} {
    set parts [file split [file normalize $path]]
    set top [file split $root]
    if {[lrange $parts 0 [llength $top]-1] eq $top && [llength $parts] > [llength $top]} {
        return [file join {*}[lrange $parts [llength $top] end]]
    }
    return $path
}

# the Liberty of one corner, with the named cells only
proc libcheck::readLibrary {path corner cellNames} {
    if {![file readable $path]} {
        error "no such file"
    }
    return [char::cornerLibrary [slurp $path] $corner $cellNames]
}

proc libcheck::cellOf {library name} {
    set found [char::children $library cell $name]
    if {[llength $found] != 1} {
        error [expr {[llength $found] ? "[llength $found] cells $name" : "no cell $name"}]
    }
    return [lindex $found 0]
}

proc libcheck::number {group key} {
    if {![dict exists $group attributes $key]} {
        error "[dict get $group type] [dict get $group name] has no $key"
    }
    set value [dict get $group attributes $key]
    if {![string is double -strict $value]} {
        error "$key '$value' of [dict get $group type] [dict get $group name] is no number"
    }
    return $value
}

# energy

# the load of four INV_X1 inputs in pF, from the Liberty's own INV_X1
proc libcheck::inverterLoad {library} {
    variable loads
    set pin [char::child [cellOf $library INV_X1] pin A]
    set capacitance [number $pin capacitance]
    if {$capacitance <= 0} {
        error "INV_X1 pin A has capacitance $capacitance pF"
    }
    return [expr {$loads * $capacitance}]
}

# a power table as index_1, index_2 and rows, refused unless it is full
proc libcheck::powerTable {group key} {
    set found [char::children $group $key]
    if {[llength $found] != 1} {
        error [expr {[llength $found] ? "[llength $found] $key tables" : "no $key table"}]
    }
    set table [lindex $found 0]
    set rowIndex [char::indexOf $table index_1]
    set columnIndex [char::indexOf $table index_2]
    set values [char::tableOf $table]
    if {[llength $values] != [llength $rowIndex]} {
        error "$key has [llength $values] rows for [llength $rowIndex] transitions"
    }
    foreach row $values {
        if {[llength $row] != [llength $columnIndex]} {
            error "$key has a row of [llength $row] values for [llength $columnIndex] loads"
        }
    }
    return [list $rowIndex $columnIndex $values]
}

# the rise_power and fall_power tables of each input of a gate, from the
# internal_power group without 'when', and its output's max_capacitance
proc libcheck::energyTables {library name cell} {
    set output [outputOf $name $cell]
    set pin [char::child [cellOf $library $name] pin $output]
    set facts [dict create max_capacitance [number $pin max_capacitance]]
    foreach arc [char::arcs $cell] {
        set input [dict get $arc input]
        set groups {}
        foreach group [char::children $pin internal_power] {
            if {[dict exists $group attributes related_pin]
                    && [dict get $group attributes related_pin] eq $input
                    && ![dict exists $group attributes when]} {
                lappend groups $group
            }
        }
        if {[llength $groups] != 1} {
            error "$name has [llength $groups] internal_power groups without 'when' from $input"
        }
        foreach edge {rise fall} {
            if {[catch {powerTable [lindex $groups 0] ${edge}_power} table]} {
                error "$name, $input: $table"
            }
            dict set facts $input $edge $table
        }
    }
    return $facts
}

# the Liberty's VPWR energy of an output edge in fJ: the table at the input
# transition and load, plus the load's C V^2 where the output rises; the
# transition must be a point of the table's index
proc libcheck::libertyEnergy {table transition load vdd edge} {
    lassign $table rowIndex columnIndex values
    set found 0
    foreach point $rowIndex {
        if {abs($point - $transition) <= 1e-6 * $transition} {
            set found 1
        }
    }
    if {!$found} {
        error "$transition ns is no point of the transition index"
    }
    set energy [expr {1000.0 * [char::lookup $rowIndex $columnIndex $values $transition $load]}]
    if {$edge eq "rise"} {
        set energy [expr {$energy + 1000.0 * $load * $vdd * $vdd}]
    }
    return $energy
}

# the window of one edge in seconds: the ramp and the characteriser's
# settle time at the load
proc libcheck::window {transition load maxCapacitance} {
    return [expr {$transition * 1e-9 / 0.6 + [char::settle $load $maxCapacitance]}]
}

# one session of a gate at a corner: both input edges of every block at
# each judged transition. The four INV_X1 loads run on vload, so that
# vsupply carries the gate's current alone. Each run also reads the supply
# current of its DC start state, which is the leakage at the end of the
# block's other edge; an op of every input state would cost a reset each.
proc libcheck::energyDeck {name cell corner cellNetlist cellPorts inverterNetlist inverterPorts
        models windows} {
    variable start
    variable maxStep
    variable loads
    variable rows

    set vdd [dict get $corner vdd]
    set inputs [inputsOf $cell]
    set output [outputOf $name $cell]
    set transitions [char::transitions]
    set t1 [char::num $start]

    set lines [list "* energy check of $name at [dict get $corner name],\
        generated by study/energy/check_energy.tcl, do not edit"]
    lappend lines {*}[datasheet::deckHead $corner $models $inverterNetlist $cellNetlist]
    set parameters {tr=0.01n}
    foreach input $inputs {
        lappend parameters ${input}_lo=0 ${input}_hi=0
    }
    lappend lines ".param [join $parameters]" "" "vsupply supply 0 $vdd" "vload vload 0 $vdd"
    foreach input $inputs {
        lappend lines "v$input $input 0 pwl(0 {${input}_lo} $t1 {${input}_lo}\
            {$t1+tr/0.6} {${input}_hi})"
    }
    lappend lines "xcell [join [char::portNodes $cellPorts $cell]] $name"
    for {set index 1} {$index <= $loads} {incr index} {
        lappend lines "xload$index [join [datasheet::nodes $inverterPorts \
            [dict create A $output Y loaded$index VPWR vload]]] INV_X1"
    }

    lappend lines "" ".control" "set noaskquit" "echo \"cell $name\" > result.txt"
    set block 0
    foreach item [char::blocks $cell] {
        set input [dict get $item input]
        lappend lines "" "* block $block: $input to $output, [char::when [dict get $item side]]" \
            {*}[char::sideSetup $item $inputs $vdd]
        foreach inputEdge {rise fall} {
            set edge [char::outputEdge [dict get $item sense] $inputEdge]
            lappend lines {*}[char::edgeSetup $input $inputEdge $vdd]
            foreach row $rows {
                set transition [lindex $transitions $row]
                set t2 [char::num [expr {$start + [dict get $windows $row]}]]
                lappend lines \
                    "alterparam tr = [char::num [expr {$transition * 1e-9}]]" \
                    reset \
                    "tran 1p [char::num [expr {$t2 + 10e-12}]] 0 [char::num $maxStep]" \
                    "meas tran supply integ i(vsupply) from=$t1 to=$t2" \
                    "meas tran final find v($output) at=$t2" \
                    "meas tran start find i(vsupply) at=0"
                foreach quantity {supply final start} {
                    lappend lines "echo \"$quantity:$block:$row:$edge \$&$quantity\" >> result.txt"
                }
                lappend lines "destroy all"
            }
        }
        incr block
    }
    lappend lines "" "echo \"end $name\" >> result.txt" quit .endc .end
    return "[join $lines \n]\n"
}

# every result name of a gate's energy session
proc libcheck::energyKeys {cell} {
    variable rows
    set keys {}
    for {set block 0} {$block < [llength [char::blocks $cell]]} {incr block} {
        foreach row $rows {
            foreach edge {rise fall} {
                lappend keys supply:$block:$row:$edge final:$block:$row:$edge start:$block:$row:$edge
            }
        }
    }
    return $keys
}

proc libcheck::readEnergy {path name cell} {
    if {![file readable $path]} {
        error "no results"
    }
    return [char::parseNamed [slurp $path] $name [energyKeys $cell]]
}

# simulated energy in fJ of each arc, edge and judged row: VDD times the
# charge drawn from VPWR over the window, less the leakage of the end state
# over it, as the characteriser takes it off, and the mean over the side
# states that the arc's table averages
proc libcheck::simulatedEnergies {values cell vdd windows} {
    variable rows
    set energies [dict create]
    set block 0
    foreach item [char::blocks $cell] {
        set input [dict get $item input]
        foreach edge {rise fall} {
            set other [expr {$edge eq "rise" ? "fall" : "rise"}]
            set target [expr {$edge eq "rise" ? $vdd : 0.0}]
            foreach row $rows {
                set final [dict get $values final:$block:$row:$edge]
                if {abs($final - $target) > $char::settledShare * $vdd} {
                    error "block $block ($edge, row $row): output ends at $final V, not settled\
                        to $target V"
                }
                set charge [dict get $values supply:$block:$row:$edge]
                set leakage [expr {-[dict get $values start:$block:$row:$other]}]
                dict lappend energies $input:$edge:$row [expr {1e15 * (-$vdd * $charge
                    - $vdd * $leakage * [dict get $windows $row])}]
            }
        }
        incr block
    }
    dict for {key list} $energies {
        dict set energies $key [char::mean $list]
    }
    return $energies
}

# the limit in fJ, 10 % of the simulated energy or 0.05 fJ, and whether the
# Liberty's value lies within it
proc libcheck::energyVerdict {simulated liberty} {
    variable energyShare
    variable energyFloor
    set limit [expr {max($energyShare * abs($simulated), $energyFloor)}]
    return [list $limit [expr {abs($liberty - $simulated) <= $limit}]]
}

# one outcome for each input, output edge and judged row
proc libcheck::judgeEnergy {name cell corner tables load energies} {
    variable rows
    set vdd [dict get $corner vdd]
    set transitions [char::transitions]
    set outcomes {}
    foreach arc [char::arcs $cell] {
        set input [dict get $arc input]
        foreach edge {rise fall} {
            foreach row $rows {
                set transition [lindex $transitions $row]
                set liberty [libertyEnergy [dict get $tables $input $edge] $transition $load $vdd $edge]
                set simulated [dict get $energies $input:$edge:$row]
                lassign [energyVerdict $simulated $liberty] limit pass
                lappend outcomes [dict create cell $name pin $input edge $edge \
                    transition $transition corner [dict get $corner name] simulated $simulated \
                    liberty $liberty limit $limit pass $pass]
            }
        }
    }
    return $outcomes
}

# the name of an edge in the pending list, energy:CELL/PIN/EDGE/TRANSITION/CORNER
proc libcheck::energyName {outcome} {
    return [format %s/%s/%s/%g/%s {*}[lmap key {cell pin edge transition corner} {
        dict get $outcome $key
    }]]
}

# outcomes against the rows energy:NAME of the pending list: known misses,
# failures and stale rows; a row of a cell and corner that this run did not
# judge belongs to another run
proc libcheck::energyMisses {outcomes pendingText} {
    set passes [dict create]
    set byName [dict create]
    set judged {}
    foreach outcome $outcomes {
        set name [energyName $outcome]
        dict set passes $name [dict get $outcome pass]
        dict set byName $name $outcome
        lappend judged [dict get $outcome cell]/[dict get $outcome corner]
    }
    set skip {}
    foreach line [split $pendingText \n] {
        if {[regexp {^energy:(([^/\s]+)/[^/\s]+/[^/\s]+/[^/\s]+/([^/\s]+))(\s|$)} $line -> name cell corner]
                && "$cell/$corner" ni $judged} {
            lappend skip $name
        }
    }
    lassign [pendingMisses energy $passes $pendingText $skip] misses failures stale
    return [list [lmap name $misses {dict get $byName $name}] \
        [lmap name $failures {dict get $byName $name}] $stale]
}

proc libcheck::energyLine {outcome} {
    return [format "%-9s %-3s %-4s %6.4f ns %-12s simulated %8.3f fJ  Liberty %8.3f fJ  limit %6.3f fJ  %s" \
        {*}[lmap key {cell pin edge transition corner simulated liberty limit} {
            dict get $outcome $key
        }] [expr {[dict get $outcome pass] ? "pass" : "FAIL"}]]
}

# capacitance

# the Liberty's 'capacitance' of an input in fF, which the characteriser
# writes as the larger of rise_capacitance and fall_capacitance
proc libcheck::libertyCapacitance {library name input} {
    set pin [char::child [cellOf $library $name] pin $input]
    return [expr {1000.0 * [number $pin capacitance]}]
}

# each input's rising and falling charge over swing in fF from the
# datasheet testbench, the largest over its side states
proc libcheck::benchCapacitance {path name cell vdd} {
    if {![file readable $path]} {
        error "no results"
    }
    set values [char::parseNamed [slurp $path] $name [datasheet::keys $cell]]
    return [dict get [datasheet::figures $values $cell $vdd] capacitance]
}

proc libcheck::capacitanceVerdict {bench liberty} {
    variable capacitanceShare
    set limit [expr {$capacitanceShare * $bench}]
    return [list $limit [expr {abs($liberty - $bench) <= $limit}]]
}

# The Liberty's 'capacitance' is compared with the larger of the bench's
# rising and falling figure. The characteriser writes each edge as the
# largest source charge over the side states divided by VDD, and
# 'capacitance' as the larger edge. Both benches integrate the whole charge
# of a full pin edge, so the gate, overlap and Miller charge of the
# output's full swing count in each, and the bench's INV_X1 driver and load
# of four INV_X1 inputs change the edge's shape but not that total.
proc libcheck::judgeCapacitance {name cell corner library figures} {
    set outcomes {}
    foreach input [inputsOf $cell] {
        set rise [dict get $figures $input rise]
        set fall [dict get $figures $input fall]
        set bench [expr {max($rise, $fall)}]
        set liberty [libertyCapacitance $library $name $input]
        lassign [capacitanceVerdict $bench $liberty] limit pass
        lappend outcomes [dict create cell $name pin $input corner [dict get $corner name] \
            rise $rise fall $fall bench $bench liberty $liberty limit $limit pass $pass]
    }
    return $outcomes
}

proc libcheck::capacitanceLine {outcome} {
    return [format "%-9s %-3s %-12s bench %6.3f / %6.3f fF, larger %6.3f fF  Liberty %6.3f fF  limit %5.3f fF  %s" \
        {*}[lmap key {cell pin corner rise fall bench liberty limit} {
            dict get $outcome $key
        }] [expr {[dict get $outcome pass] ? "pass" : "FAIL"}]]
}

# sessions

# folders in order of their count of blocks, most first, so that the
# longest sessions start first
proc libcheck::longestFirst {folders counts} {
    set pairs [lmap folder $folders count $counts {list $folder $count}]
    return [lmap pair [lsort -integer -decreasing -index 1 $pairs] {lindex $pair 0}]
}

proc libcheck::passCount {outcomes} {
    return [llength [lmap outcome $outcomes {expr {[dict get $outcome pass] ? 1 : [continue]}}]]
}

# run the session folders on jobs workers; a session that fails is
# reported, and its missing results fail the judgement later
proc libcheck::runSessions {folders jobs} {
    if {[llength $folders] == 0} {
        return [list 0.0 {}]
    }
    if {[catch {race::runAll $folders $jobs} cpu]} {
        return [list 0.0 [split $cpu \n]]
    }
    return [list $cpu {}]
}
