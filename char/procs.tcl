namespace eval char {
    variable points 7
    variable firstTransition 0.01
    variable lastTransition 1.5
    variable firstLoad 0.0005
    variable constraintTransitions {0.01 0.5 1.5}
    variable thresholds {delay 0.5 low 0.2 high 0.8}

    # simulation timing in seconds; the settle time grows with the load and
    # is checked at the end of every window
    variable start 0.1e-9
    variable maxStep 5e-12
    variable settleFloor 0.5e-9
    variable settleAtMaxLoad 10e-9
    variable settledShare 0.02

    # grid point of the pin capacitances and the Verilog delays
    variable reference {2 2}

    # max_capacitance search: the load in pF at which the slowest output
    # transition, driven by the largest input transition, reaches it
    variable limitBounds {0.0005 1.0}
    variable limitSteps 12
    variable limitProbe 0.05
    variable limitRound 0.001
    variable limitWindow 30e-9
}

# grids

proc char::geometric {first last count} {
    if {![string is double -strict $first] || ![string is double -strict $last]} {
        error "not a number: $first to $last"
    }
    if {$first <= 0 || $last <= $first || $count < 2} {
        error "no geometric grid from $first to $last in $count points"
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$first * ($last / $first) ** (double($index) / ($count - 1))}]
    }
    return $values
}

# input transition index in ns, 20 to 80 % times of a straight ramp
proc char::transitions {} {
    variable firstTransition
    variable lastTransition
    variable points
    return [geometric $firstTransition $lastTransition $points]
}

# output load index in pF
proc char::loads {maxCapacitance} {
    variable firstLoad
    variable points
    return [geometric $firstLoad $maxCapacitance $points]
}

# max_capacitance search

# the slowest of a list of slews in ns, the first of equal ones; "" stands
# for an output that never reached its 80 % point, which is slower than any
proc char::slowestIndex {slews} {
    if {[llength $slews] == 0} {
        error "no slew to compare"
    }
    set worst 0
    set index 0
    foreach slew $slews {
        if {$slew ne "" && ![string is double -strict $slew]} {
            error "slew '$slew' is no number"
        }
        set best [lindex $slews $worst]
        if {$best ne "" && ($slew eq "" || $slew > $best)} {
            set worst $index
        }
        incr index
    }
    return $worst
}

proc char::overLimit {slew limit} {
    if {$slew eq ""} {
        return 1
    }
    if {![string is double -strict $slew]} {
        error "slew '$slew' is no number"
    }
    return [expr {$slew > $limit}]
}

# the largest load within the limit, by bisection of the load's logarithm
# to a fixed count of steps; slewAt is a command prefix that takes a load
# in pF and returns the slew in ns, or ""
proc char::limitLoad {slewAt low high steps limit} {
    set slew [{*}$slewAt $low]
    if {$slew eq "" || [overLimit $slew $limit]} {
        error "the slew at the least load $low pF is [expr {$slew eq "" ? "not reached" : "$slew ns"}],\
            over $limit ns"
    }
    if {![overLimit [{*}$slewAt $high] $limit]} {
        error "the slew at the greatest load $high pF stays within $limit ns"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[overLimit [{*}$slewAt $middle] $limit]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $low
}

# a load rounded down to the rounding step, which must leave a load grid
proc char::roundLimit {load} {
    variable limitRound
    variable firstLoad
    if {![string is double -strict $load]} {
        error "load '$load' is no number"
    }
    set rounded [format %.6g [expr {floor($load / $limitRound + 1e-9) * $limitRound}]]
    if {$rounded <= $firstLoad} {
        error "max_capacitance $load pF rounds down to $rounded pF, no more than the first load"
    }
    return $rounded
}

# max_capacitance of one output over its candidate transitions: each is
# probed at one load, the slowest is searched, and every other must stay
# within the limit at the result, or it is searched below it in turn;
# slewOf is a command prefix that takes a candidate and a load
proc char::searchLimit {candidates slewOf limit} {
    variable limitBounds
    variable limitSteps
    variable limitProbe
    set slews [lmap candidate $candidates {{*}$slewOf $candidate $limitProbe}]
    set searched [slowestIndex $slews]
    set high [lindex $limitBounds 1]
    for {set round 0} {$round < [llength $candidates]} {incr round} {
        set found [roundLimit [limitLoad [list {*}$slewOf [lindex $candidates $searched]] \
            [lindex $limitBounds 0] $high $limitSteps $limit]]
        set over {}
        set overSlews {}
        set index 0
        foreach candidate $candidates {
            set slew [{*}$slewOf $candidate $found]
            if {[overLimit $slew $limit]} {
                lappend over $index
                lappend overSlews $slew
            }
            incr index
        }
        if {[llength $over] == 0} {
            return $found
        }
        set searched [lindex $over [slowestIndex $overSlews]]
        set high $found
    }
    error "no load keeps every transition within $limit ns"
}

# the output slews of a cell's figures at the largest input transition and
# max_capacitance, in ns, for a gate's every arc and for a flip-flop's Q
proc char::cornerSlews {figures} {
    set tables {}
    if {[dict exists $figures arcs]} {
        foreach arc [dict get $figures arcs] {
            lappend tables [dict get $arc rise_transition] [dict get $arc fall_transition]
        }
    } else {
        lappend tables [dict get $figures rise_transition] [dict get $figures fall_transition]
    }
    if {[llength $tables] == 0} {
        error "no transition table"
    }
    return [lmap table $tables {lindex $table end end}]
}

# a searched max_capacitance must leave the slowest transition at the limit
# within its rounding: at most the limit, and short of it by no more than
# one rounding step of load, in proportion, and half a percent
proc char::checkLimit {slews limit maxCapacitance} {
    variable limitRound
    set worst [lindex $slews [slowestIndex $slews]]
    if {$worst eq ""} {
        error "a transition at max_capacitance has no slew"
    }
    set short [expr {$limitRound / $maxCapacitance + 0.005}]
    if {$worst > $limit * 1.002} {
        error "at max_capacitance $maxCapacitance pF the slowest transition is $worst ns, over $limit ns"
    }
    if {$worst < $limit * (1 - $short)} {
        error "at max_capacitance $maxCapacitance pF the slowest transition is $worst ns,\
            short of $limit ns by more than its rounding"
    }
    return $worst
}

proc char::gridIndex {index} {
    variable points
    if {![string is integer -strict $index] || $index < 0 || $index >= $points} {
        error "table index $index lies outside 0 to [expr {$points - 1}]"
    }
    return $index
}

# table is a list of rows, one per transition
proc char::tableValue {table row column} {
    return [lindex $table [gridIndex $row] [gridIndex $column]]
}

# functions

# a Liberty function in Tcl expr form, with pin values read from the array v
proc char::expression {function pins} {
    if {[regexp {[^A-Za-z0-9_!&|^() ]} $function character]} {
        error "function '$function' has the unsupported character '$character'"
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$name ni $pins} {
            error "function '$function' names '$name', which is no input"
        }
    }
    set text [string map {& " && " | " || " ^ " ^ " ! " !"} $function]
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $text {$v(&)} text
    return $text
}

proc char::evaluate {function values} {
    set pins [dict keys $values]
    array set v $values
    if {[catch {expr [expression $function $pins]} result]} {
        error "cannot evaluate '$function': $result"
    }
    return [expr {$result ? 1 : 0}]
}

# every assignment of the pins, the first pin as the most significant bit
proc char::states {pins} {
    set count [llength $pins]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set state $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend states $state
    }
    return $states
}

proc char::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# timing arcs of a cell: one per input and output that the input can toggle,
# with its sense and every side state that lets it through
proc char::arcs {cell} {
    set inputs [dict get $cell inputs]
    set arcs {}
    dict for {output spec} [dict get $cell outputs] {
        set function [dict get $spec function]
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            set senses {}
            set sides {}
            foreach side [states $others] {
                set low [evaluate $function [dict merge $side [list $input 0]]]
                set high [evaluate $function [dict merge $side [list $input 1]]]
                if {$low == $high} {
                    continue
                }
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend sides $side
            }
            if {[llength $sides] == 0} {
                continue
            }
            set senses [lsort -unique $senses]
            if {[llength $senses] > 1} {
                error "$input to $output is not unate"
            }
            lappend arcs [dict create input $input output $output \
                sense [lindex $senses 0] sides $sides]
        }
    }
    return $arcs
}

# one block of simulations for each arc and side state
proc char::blocks {cell} {
    set blocks {}
    foreach arc [arcs $cell] {
        foreach side [dict get $arc sides] {
            lappend blocks [dict replace $arc side $side]
        }
    }
    return $blocks
}

# the output edge that an input edge causes
proc char::outputEdge {sense inputEdge} {
    if {$sense eq "positive_unate"} {
        return $inputEdge
    }
    return [expr {$inputEdge eq "rise" ? "fall" : "rise"}]
}

# netlist

proc char::subcktPorts {text cellName} {
    set words {}
    set inside 0
    foreach line [split $text \n] {
        if {$inside} {
            if {[string index $line 0] ne "+"} {
                break
            }
            lappend words {*}[string range $line 1 end]
        } elseif {[string equal -nocase [lindex $line 0] .subckt]
                && [lindex $line 1] eq $cellName} {
            set words [lrange $line 2 end]
            set inside 1
        }
    }
    if {!$inside} {
        error "no .subckt $cellName in the netlist"
    }
    set ports {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    return $ports
}

# node of each port in the deck
proc char::portNodes {ports cell} {
    set signals [concat [dict get $cell inputs] [dict keys [dict get $cell outputs]]]
    if {[dict exists $cell clock]} {
        lappend signals [dict get $cell clock]
    }
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend nodes supply}
            VGND - VNB {lappend nodes 0}
            default {
                if {$port ni $signals} {
                    error "port $port is neither a pin of the cell table nor a supply"
                }
                lappend nodes $port
            }
        }
    }
    foreach signal $signals {
        if {$signal ni $ports} {
            error "pin $signal is no port of the netlist"
        }
    }
    return $nodes
}

# deck

proc char::settle {load maxCapacitance} {
    variable settleFloor
    variable settleAtMaxLoad
    return [expr {$settleFloor + $settleAtMaxLoad * $load / $maxCapacitance}]
}

proc char::num {value} {
    return [format %.6g $value]
}

# an input's levels before and after its edge; ngspice reads the deck's
# parameter names in lower case, and a command typed into its pipe as sent
proc char::levelSetup {pin before after} {
    set name [string tolower $pin]
    return [list "alterparam ${name}_lo = $before" "alterparam ${name}_hi = $after"]
}

# the side inputs of a block at their levels
proc char::sideSetup {item inputs vdd} {
    set lines {}
    foreach pin $inputs {
        if {$pin ne [dict get $item input]} {
            set value [num [expr {[dict get $item side $pin] * $vdd}]]
            lappend lines {*}[levelSetup $pin $value $value]
        }
    }
    return $lines
}

proc char::edgeSetup {input inputEdge vdd} {
    if {$inputEdge eq "rise"} {
        return [levelSetup $input 0 $vdd]
    }
    return [levelSetup $input $vdd 0]
}

# 20 to 80 % time of an output edge, as an ngspice measurement
proc char::slewMeasure {output edge vdd} {
    variable thresholds
    set low [num [expr {[dict get $thresholds low] * $vdd}]]
    set high [num [expr {[dict get $thresholds high] * $vdd}]]
    if {$edge eq "rise"} {
        return "trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
    }
    return "trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
}

# one ngspice deck for a cell at a corner; models is the model library or ""
proc char::deck {name cell corner netlistPath ports models} {
    variable thresholds
    variable start
    variable maxStep

    set vdd [dict get $corner vdd]
    set inputs [dict get $cell inputs]
    set outputs [dict keys [dict get $cell outputs]]
    set nodes [portNodes $ports $cell]
    set mid [num [expr {[dict get $thresholds delay] * $vdd}]]

    set lines [list "* generated by char/char.tcl, $name at [dict get $corner name], do not edit"]
    if {$models ne ""} {
        lappend lines ".lib \"$models\" [dict get $corner process]"
    }
    lappend lines ".include \"$netlistPath\"" ".temp [dict get $corner temp]"
    set parameters {tr=0.01n cl=0.5f}
    foreach input $inputs {
        lappend parameters ${input}_lo=0 ${input}_hi=0
    }
    lappend lines ".param [join $parameters]" "" "vsupply supply 0 $vdd"
    set t1 [num $start]
    foreach input $inputs {
        lappend lines "v$input $input 0 pwl(0 {${input}_lo} $t1 {${input}_lo}\
            {$t1+tr/0.6} {${input}_hi})"
    }
    lappend lines "xcell [join $nodes] $name"
    foreach output $outputs {
        lappend lines "cload$output $output 0 {cl}"
    }

    lappend lines "" ".control" "set noaskquit" "echo \"cell $name\" > result.txt"
    foreach output $outputs {
        lappend lines "echo \"limit:$output [format %.9g [dict get $cell outputs $output max_capacitance]]\"\
            >> result.txt"
    }

    # leakage of every input state
    set index 0
    foreach state [states $inputs] {
        dict for {pin level} $state {
            set value [num [expr {$level * $vdd}]]
            lappend lines {*}[levelSetup $pin $value $value]
        }
        lappend lines reset op "let current = -i(vsupply)" \
            "echo \"leakage:$index \$&current\" >> result.txt" "destroy all"
        incr index
    }

    # one block for each arc and side state, over the whole grid
    set transitions [lmap value [transitions] {num [expr {$value * 1e-9}]}]
    set block 0
    foreach item [blocks $cell] {
        set input [dict get $item input]
        set output [dict get $item output]
        set sense [dict get $item sense]
        set maxCapacitance [dict get $cell outputs $output max_capacitance]
        set loads [loads $maxCapacitance]
        set settles [lmap load $loads {num [settle $load $maxCapacitance]}]
        set loads [lmap load $loads {num [expr {$load * 1e-12}]}]

        # each edge starts from the DC state, as no internal node of a
        # stack settles within a window
        lappend lines "" "* block $block: $input to $output, [when [dict get $item side]]" \
            {*}[sideSetup $item $inputs $vdd] \
            "compose transitions values [join $transitions]" \
            "compose loads values [join $loads]" \
            "compose settles values [join $settles]"
        foreach inputEdge {rise fall} {
            set edge [outputEdge $sense $inputEdge]
            set slew [slewMeasure $output $edge $vdd]
            lappend lines {*}[edgeSetup $input $inputEdge $vdd]
            lappend lines \
                "let row = 0" \
                "while row < [llength $transitions]" \
                "  let column = 0" \
                "  while column < [llength $loads]" \
                "    let tr = transitions\[row\]" \
                "    let load = loads\[column\]" \
                "    let t2 = $t1 + tr / 0.6 + settles\[column\]" \
                "    let tstop = t2 + 10e-12" \
                "    alterparam tr = \$&tr" \
                "    alterparam cl = \$&load" \
                "    reset" \
                "    tran 1p \$&tstop 0 [num $maxStep]" \
                "    rusage trantime" \
                "    meas tran delay trig v($input) val=$mid $inputEdge=1\
                    targ v($output) val=$mid $edge=1" \
                "    meas tran slew $slew" \
                "    meas tran charge integ i(v$input) from=$t1 to=\$&t2" \
                "    meas tran supply integ i(vsupply) from=$t1 to=\$&t2" \
                "    meas tran final find v($output) at=\$&t2"
            foreach quantity {delay slew charge supply final} {
                lappend lines "    echo \"$quantity:$block:\$&row:\$&column:$edge \$&$quantity\"\
                    >> result.txt"
            }
            lappend lines \
                "    destroy all" \
                "    let column = column + 1" \
                "  end" \
                "  let row = row + 1" \
                "end"
        }
        incr block
    }
    lappend lines "echo \"end $name\" >> result.txt" quit .endc .end
    return "[join $lines \n]\n"
}

# a session's folder with its deck, on one thread
proc char::prepareSession {folder deck} {
    file mkdir $folder
    foreach {name text} [list deck.spice $deck .spiceinit \
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    file delete [file join $folder result.txt]
    set ::env(OMP_NUM_THREADS) 1
}

# CPU time, wall time and peak memory that /usr/bin/time wrote
proc char::readUsage {folder} {
    set channel [open [file join $folder usage.txt]]
    set usage [read $channel]
    close $channel
    if {![regexp {peak_kb (\d+)} $usage -> peak]
            || ![regexp {cpu_s (\S+) (\S+)} $usage -> user system]
            || ![regexp {wall_s (\S+)} $usage -> wall]} {
        error "unreadable [file join $folder usage.txt]"
    }
    return [dict create cpu_s [expr {$user + $system}] wall_s $wall peak_kb $peak]
}

# one ngspice session in its own folder; returns the run count, the summed
# transient time and the process's CPU time and peak memory
proc char::session {folder deck} {
    prepareSession $folder $deck
    set here [pwd]
    cd $folder
    set status [catch {
        exec /usr/bin/time -o usage.txt -f "peak_kb %M\ncpu_s %U %S\nwall_s %e" \
            ngspice -b deck.spice > ngspice.log 2>@1
    } message]
    cd $here
    if {$status} {
        error "ngspice failed ($message), see [file join $folder ngspice.log]"
    }

    set transient 0.0
    set runs 0
    set channel [open [file join $folder ngspice.log]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^Transient analysis time = (\S+)} $line -> seconds]} {
            set transient [expr {$transient + $seconds}]
            incr runs
        }
    }
    close $channel
    return [dict merge [dict create runs $runs transient_s $transient] [readUsage $folder]]
}

# a gate's session through a pipe: max_capacitance of each output that the
# cell table leaves open is searched first, and the grid of the deck runs
# on its result; returns the usage, and the cell with its limits

# the lines of a deck before its control section, and those inside it
proc char::deckParts {text} {
    set lines [split [string trimright $text \n] \n]
    set first [lsearch -exact $lines .control]
    set last [lsearch -exact $lines .endc]
    if {$first < 0 || $last < $first} {
        error "the deck has no control section"
    }
    set control [lsearch -all -inline -exact -not [lrange $lines $first+1 $last-1] quit]
    return [list "[join [concat [lrange $lines 0 $first-1] .end] \n]\n" $control]
}

# the slew in ns of one block's output at the largest input transition
# and a load in pF, or "" where the output has not reached its 80 % point
# by the end of the window
proc char::gateSlew {cell corner candidate load} {
    variable thresholds
    variable start
    variable maxStep
    variable lastTransition
    variable limitWindow
    lassign $candidate block inputEdge
    set item [lindex [blocks $cell] $block]
    set vdd [dict get $corner vdd]
    set input [dict get $item input]
    set output [dict get $item output]
    set edge [outputEdge [dict get $item sense] $inputEdge]
    set stop [expr {$start + [ramp $lastTransition] + $limitWindow}]
    ask {*}[sideSetup $item [dict get $cell inputs] $vdd] {*}[edgeSetup $input $inputEdge $vdd] \
        "alterparam tr = [num [expr {$lastTransition * 1e-9}]]" \
        "alterparam cl = [num [expr {$load * 1e-12}]]" \
        reset "tran 1p [num [expr {$stop + 10e-12}]] 0 [num $maxStep]" \
        "meas tran slew [slewMeasure $output $edge $vdd]" \
        "meas tran final find v($output) at=[num $stop]"
    set values [fetch {slew final}]
    ask "destroy all"
    return [limitSlew $values $edge $vdd]
}

# a probe's slew in ns; a missing slew stands for a slow edge only where
# the output is still short of its 80 % point
proc char::limitSlew {values edge vdd} {
    variable thresholds
    set slew [dict get $values slew]
    if {$slew ne ""} {
        return [expr {$slew * 1e9}]
    }
    set final [dict get $values final]
    set share [expr {$edge eq "rise" ? [dict get $thresholds high] : [dict get $thresholds low]}]
    if {$final eq "" || ($edge eq "rise" ? $final >= $share * $vdd : $final <= $share * $vdd)} {
        error "no slew of the $edge edge, which ends at [expr {$final eq "" ? "no value" : "$final V"}]"
    }
    return ""
}

# outputs whose max_capacitance the cell table leaves to the search
proc char::searchedOutputs {cell} {
    set outputs {}
    dict for {output spec} [dict get $cell outputs] {
        if {![dict exists $spec max_capacitance]} {
            lappend outputs $output
        }
    }
    return $outputs
}

proc char::gateSession {name cell corner netlistPath ports models folder} {
    variable lastTransition
    variable limitBounds
    set provisional $cell
    foreach output [searchedOutputs $cell] {
        dict set provisional outputs $output max_capacitance [lindex $limitBounds 1]
    }
    lassign [deckParts [deck $name $provisional $corner $netlistPath $ports $models]] circuit
    pipeOpen $folder $circuit
    set status [catch {
        foreach output [searchedOutputs $cell] {
            set candidates {}
            set block 0
            foreach item [blocks $cell] {
                if {[dict get $item output] eq $output} {
                    lappend candidates [list $block rise] [list $block fall]
                }
                incr block
            }
            if {[llength $candidates] == 0} {
                error "output $output has no arc, so its max_capacitance cannot be searched"
            }
            dict set cell outputs $output max_capacitance \
                [searchLimit $candidates [list char::gateSlew $provisional $corner] $lastTransition]
        }
        ask {*}[lindex [deckParts [deck $name $cell $corner $netlistPath $ports $models]] 1]
    } message]
    set usage [pipeClose]
    if {$status} {
        error $message
    }
    return [list $usage $cell]
}

# results

# every result name of a combinational cell
proc char::combinationalKeys {cell} {
    variable points
    set keys [lmap output [dict keys [dict get $cell outputs]] {string cat limit: $output}]
    for {set state 0} {$state < (1 << [llength [dict get $cell inputs]])} {incr state} {
        lappend keys leakage:$state
    }
    for {set block 0} {$block < [llength [blocks $cell]]} {incr block} {
        foreach quantity {delay slew charge supply final} {
            for {set row 0} {$row < $points} {incr row} {
                for {set column 0} {$column < $points} {incr column} {
                    foreach edge {rise fall} {
                        lappend keys $quantity:$block:$row:$column:$edge
                    }
                }
            }
        }
    }
    return $keys
}

proc char::resultKeys {cell} {
    if {[dict exists $cell clock]} {
        return [flopKeys $cell]
    }
    return [combinationalKeys $cell]
}

# every line 'name value', between 'cell NAME' and 'end NAME'; a missing,
# repeated, unknown or unparsable line fails; absent, where given, is the
# word that stands for a value that was not measured
proc char::parseNamed {text cellName keys {absent ""}} {
    set expected [dict create]
    foreach key $keys {
        dict set expected $key 1
    }
    set values [dict create]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "cell $cellName"} {
        error "results do not begin with 'cell $cellName'"
    }
    if {[lindex $lines end] ne "end $cellName"} {
        error "results stop before 'end $cellName'"
    }
    set number 1
    foreach line [lrange $lines 1 end-1] {
        incr number
        set words [split [string trim $line]]
        if {[llength $words] != 2} {
            error "line $number is not 'name value': $line"
        }
        lassign $words key value
        if {![dict exists $expected $key]} {
            error "line $number has an unknown name: $line"
        }
        if {![string is double -strict $value] && ($absent eq "" || $value ne $absent)} {
            error "line $number has no number: $line"
        }
        if {[dict exists $values $key]} {
            error "line $number repeats $key"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "no result $key"
        }
    }
    return $values
}

# the cell with the max_capacitance of each output that its session used;
# a value that the cell table fixes must be the one the session used
proc char::withLimits {cell values} {
    dict for {output spec} [dict get $cell outputs] {
        set used [dict get $values limit:$output]
        if {$used <= 0} {
            error "max_capacitance of $output is $used pF"
        }
        if {[dict exists $spec max_capacitance]
                && abs([dict get $spec max_capacitance] - $used) > 1e-9 * $used} {
            error "the session used max_capacitance $used pF for $output, the cell table gives\
                [dict get $spec max_capacitance] pF"
        }
        dict set cell outputs $output max_capacitance $used
    }
    return $cell
}

proc char::parseResults {text cellName cell} {
    return [parseNamed $text $cellName [resultKeys $cell]]
}

proc char::readResults {path cellName cell} {
    if {![file readable $path]} {
        error "$path: no results"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {parseResults $text $cellName $cell} values]} {
        error "$path: $values"
    }
    return $values
}

# reduction

# element-wise greatest of tables, with the index of the table that won
proc char::slowest {tables} {
    if {[llength $tables] == 0} {
        error "no tables"
    }
    set result [lindex $tables 0]
    set winners [lmap row $result {lmap value $row {list 0}}]
    set index 0
    foreach table $tables {
        set rowIndex 0
        foreach row $table {
            set columnIndex 0
            foreach value $row {
                if {$value > [lindex $result $rowIndex $columnIndex]} {
                    lset result $rowIndex $columnIndex $value
                    lset winners $rowIndex $columnIndex $index
                }
                incr columnIndex
            }
            incr rowIndex
        }
        incr index
    }
    return [list $result $winners]
}

proc char::mean {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# a table of results named PREFIX:ROW:COLUMNSUFFIX, scaled
proc char::collect {values prefix suffix rows columns scale} {
    set table {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [expr {[dict get $values $prefix:$row:$column$suffix] * $scale}]
        }
        lappend table $line
    }
    return $table
}

# the cell's Liberty figures, in ns, pF, pJ and nW
proc char::reduce {values cell corner} {
    variable points
    variable reference
    variable settledShare
    set vdd [dict get $corner vdd]
    set inputs [dict get $cell inputs]
    set blocks [blocks $cell]

    # leakage power of each input state
    set leakage {}
    set index 0
    foreach state [states $inputs] {
        set current [dict get $values leakage:$index]
        lappend leakage [list $state [expr {$vdd * $current * 1e9}]]
        incr index
    }

    # settling at the end of every window
    set block 0
    foreach item $blocks {
        foreach edge {rise fall} {
            set target [expr {$edge eq "rise" ? $vdd : 0.0}]
            set finals [collect $values final:$block :$edge $points $points 1]
            foreach row $finals {
                foreach value $row {
                    if {abs($value - $target) > $settledShare * $vdd} {
                        error "block $block ($edge): output ends at $value V, not settled to $target V"
                    }
                }
            }
        }
        incr block
    }

    # timing and energy of each arc
    set arcs {}
    foreach arc [arcs $cell] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set maxCapacitance [dict get $cell outputs $output max_capacitance]
        set loads [loads $maxCapacitance]
        set members {}
        set block 0
        foreach item $blocks {
            if {[dict get $item input] eq $input && [dict get $item output] eq $output} {
                lappend members $block
            }
            incr block
        }
        set record [dict create input $input output $output sense [dict get $arc sense] \
            loads $loads sides [dict get $arc sides]]
        foreach edge {rise fall} {
            set inputEdge [expr {[dict get $arc sense] eq "positive_unate" ? $edge
                : ($edge eq "rise" ? "fall" : "rise")}]
            set delays {}
            set slews {}
            set energies {}
            foreach block $members {
                set side [dict get [lindex $blocks $block] side]
                set endState [dict merge $side [list $input [expr {$inputEdge eq "rise"}]]]
                set endLeakage [leakageOf $leakage $endState]
                lappend delays [collect $values delay:$block :$edge $points $points 1e9]
                lappend slews [collect $values slew:$block :$edge $points $points 1e9]
                set table {}
                for {set row 0} {$row < $points} {incr row} {
                    set line {}
                    for {set column 0} {$column < $points} {incr column} {
                        set load [expr {[lindex $loads $column] * 1e-12}]
                        set window [expr {[lindex [transitions] $row] * 1e-9 / 0.6
                            + [settle [lindex $loads $column] $maxCapacitance]}]
                        set charge [dict get $values supply:$block:$row:$column:$edge]
                        lappend line [internalEnergy $vdd $charge $load $edge \
                            [expr {$endLeakage * 1e-9}] $window]
                    }
                    lappend table $line
                }
                lappend energies $table
            }
            lassign [slowest $delays] delay winners
            dict set record cell_$edge $delay
            dict set record side_$edge [lmap index [lsort -unique -integer [concat {*}$winners]] {
                when [lindex [dict get $arc sides] $index]
            }]
            dict set record ${edge}_transition [lindex [slowest $slews] 0]
            dict set record ${edge}_power [meanTables $energies]
        }
        lappend arcs $record
    }

    # input capacitance from the source charge at the reference point
    set capacitance {}
    foreach input $inputs {
        foreach edge {rise fall} {
            set charges {}
            set block 0
            foreach item $blocks {
                if {[dict get $item input] eq $input} {
                    set outputEdge [outputEdge [dict get $item sense] $edge]
                    lappend charges [abs [dict get $values \
                        charge:$block:[lindex $reference 0]:[lindex $reference 1]:$outputEdge]]
                }
                incr block
            }
            if {[llength $charges] == 0} {
                error "input $input has no arc"
            }
            dict set capacitance $input $edge \
                [expr {[tcl::mathfunc::max {*}$charges] / $vdd * 1e12}]
        }
    }
    return [dict create leakage $leakage arcs $arcs capacitance $capacitance]
}

proc char::abs {value} {
    return [expr {abs($value)}]
}

proc char::leakageOf {leakage state} {
    foreach pair $leakage {
        lassign $pair candidate power
        set match 1
        dict for {pin level} $state {
            if {[dict get $candidate $pin] != $level} {
                set match 0
            }
        }
        if {$match} {
            return $power
        }
    }
    error "no leakage for [when $state]"
}

proc char::meanTables {tables} {
    variable points
    set result {}
    for {set row 0} {$row < $points} {incr row} {
        set line {}
        for {set column 0} {$column < $points} {incr column} {
            lappend line [mean [lmap table $tables {lindex $table $row $column}]]
        }
        lappend result $line
    }
    return $result
}

# energy in pJ of one output edge: supply energy, less the load's CV^2 where
# the supply charges it, less leakage over the window; charge is the integral
# of the supply source's current, negative while it delivers
proc char::internalEnergy {vdd charge load edge leakage window} {
    set energy [expr {-$vdd * $charge}]
    if {$edge eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    set energy [expr {$energy - $leakage * $window}]
    return [expr {$energy * 1e12}]
}
