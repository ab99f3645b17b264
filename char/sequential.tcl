# flip-flops: clock to Q, setup, hold, pulse width, pin energy and leakage,
# measured by driving one ngspice session through a pipe

namespace eval char {
    variable bisectionSteps 10
    variable degrade 1.1
    variable settledOutput 0.1
}

# ngspice session in pipe mode

proc char::pipeOpen {folder deck} {
    prepareSession $folder $deck
    set here [pwd]
    cd $folder
    set channel [open [list | /usr/bin/time -o usage.txt \
        -f "peak_kb %M\ncpu_s %U %S\nwall_s %e" ngspice -p deck.spice 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line
    set log [open [file join $folder ngspice.log] w]
    variable pipe [dict create channel $channel log $log folder $folder transient 0.0 last 0.0 \
        runs 0]
}

# send commands, and return what ngspice printed up to a marker
proc char::ask {args} {
    variable pipe
    set channel [dict get $pipe channel]
    foreach command $args {
        puts $channel $command
    }
    puts $channel "echo @@end"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice stopped, see [file join [dict get $pipe folder] ngspice.log]"
        }
        puts [dict get $pipe log] $line
        if {$line eq "@@end"} {
            break
        }
        # the count runs on from one transient to the next, as no reset
        # comes between them
        if {[regexp {^Transient analysis time = (\S+)} $line -> seconds]} {
            set last [dict get $pipe last]
            set added [expr {$seconds >= $last ? $seconds - $last : $seconds}]
            dict set pipe transient [expr {[dict get $pipe transient] + $added}]
            dict set pipe last $seconds
            dict incr pipe runs
        }
        lappend lines $line
    }
    return $lines
}

# values of measured vectors; a measurement that failed gives ""
proc char::fetch {names} {
    set lines [ask {*}[lmap name $names {string cat "echo @@value $name \$&$name"}]]
    set values [dict create]
    foreach name $names {
        dict set values $name ""
    }
    foreach line $lines {
        if {[regexp {^@@value (\S+) ?(.*)$} $line -> name value]} {
            set value [string trim $value]
            dict set values $name [expr {[string is double -strict $value] ? $value : ""}]
        }
    }
    return $values
}

proc char::pipeClose {} {
    variable pipe
    set channel [dict get $pipe channel]
    puts $channel quit
    set status [catch {close $channel} message]
    close [dict get $pipe log]
    if {$status && ![string match "*exited abnormally*" $message]} {
        error "ngspice failed: $message"
    }
    return [dict merge [dict create runs [dict get $pipe runs] \
        transient_s [dict get $pipe transient]] [readUsage [dict get $pipe folder]]]
}

# bisection

# the least value that passes, to a fixed number of steps; passes is a
# command prefix that takes the value and returns 1 or 0, and must pass at
# high and fail at low
proc char::bisect {passes low high steps} {
    if {![{*}$passes $high]} {
        error "fails at the upper end $high"
    }
    if {[{*}$passes $low]} {
        error "passes at the lower end $low"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$passes $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# clock, data and output pin of a flip-flop
proc char::flopPins {cell} {
    return [list [dict get $cell clock] [lindex [dict get $cell inputs] 0] \
        [lindex [dict keys [dict get $cell outputs]] 0]]
}

# waveforms

# a piecewise-linear source from a start level and a list of edges
# {start_seconds ramp_seconds level}, as an ngspice vector
proc char::pwl {level edges} {
    if {[llength $edges] == 0} {
        return "\[ 0 [num $level] 1 [num $level] \]"
    }
    set points [list 0 $level]
    set last 0.0
    foreach edge $edges {
        lassign $edge start ramp next
        if {$start <= $last} {
            error "edge at $start does not follow $last"
        }
        lappend points $start $level [expr {$start + $ramp}] $next
        set last [expr {$start + $ramp}]
        set level $next
    }
    return "\[ [join [lmap value $points {num $value}]] \]"
}

# one transient of a flip-flop; clock and data are {level edges}, and
# measures is a list {name command} of ngspice measurements to return
proc char::flopRun {cell clock data load stop measures {step ""}} {
    variable maxStep
    if {$step eq ""} {
        set step $maxStep
    }
    lassign [flopPins $cell] clockPin dataPin
    set commands [list \
        "alter @v$clockPin\[pwl\] = [pwl {*}$clock]" \
        "alter @v$dataPin\[pwl\] = [pwl {*}$data]"]
    foreach output [dict keys [dict get $cell outputs]] {
        lappend commands "alter cload$output = [num [expr {$load * 1e-12}]]"
    }
    lappend commands "tran 1p [num [expr {$stop + 10e-12}]] 0 [num $step]" "rusage trantime"
    foreach {name command} $measures {
        lappend commands "meas tran $name $command"
    }
    ask {*}$commands
    set values [fetch [dict keys $measures]]
    ask "destroy all"
    return $values
}

# deck of a flip-flop session: sources and load only, as the runs are sent
# through the pipe
proc char::flopDeck {name cell corner netlistPath ports models} {
    set vdd [dict get $corner vdd]
    set lines [list "* generated by char/char.tcl, $name at [dict get $corner name], do not edit"]
    if {$models ne ""} {
        lappend lines ".lib \"$models\" [dict get $corner process]"
    }
    lappend lines ".include \"$netlistPath\"" ".temp [dict get $corner temp]" \
        "vsupply supply 0 $vdd"
    foreach input [concat [dict get $cell clock] [dict get $cell inputs]] {
        lappend lines "v$input $input 0 pwl(0 0 1 0)"
    }
    lappend lines "xcell [join [portNodes $ports $cell] ] $name"
    foreach output [dict keys [dict get $cell outputs]] {
        lappend lines "cload$output $output 0 1f"
    }
    lappend lines .end
    return "[join $lines \n]\n"
}

# timing of the runs, in seconds

namespace eval char {
    # a first clock pulse stores the opposite of the value under test; it
    # stays high longer with a heavier Q, because DFF_SP18_X1 loses the value
    # that it stores when CLK falls before Q has crossed
    variable firstRise 0.1e-9
    variable firstHigh 1e-9
    variable firstHighAtMaxLoad 6e-9
    variable margin 0.5e-9
    variable leakageRun {100e-6 20e-6 1e-6}
    variable ample {setup 1.5e-9 hold 1.5e-9 high 8e-9 low 8e-9}
    variable lowest {setup -0.75e-9 hold -1.5e-9}
}

proc char::ramp {transition} {
    return [expr {$transition * 1e-9 / 0.6}]
}

proc char::fastRamp {} {
    variable firstTransition
    return [ramp $firstTransition]
}

# times of the first pulse's edges and of the first move of D after it
proc char::firstPulse {load maxCapacitance} {
    variable firstRise
    variable firstHigh
    variable firstHighAtMaxLoad
    set fall [expr {$firstRise + $firstHigh + $firstHighAtMaxLoad * $load / $maxCapacitance}]
    return [dict create rise $firstRise fall $fall move [expr {$fall + 0.2e-9}]]
}

# CLK and D of one capture of value: setup and hold place the D edge at
# offset from the clock's 50 % point, high and low make a clock pulse of
# width offset between 50 % points
proc char::waves {kind vdd value offset clockRamp dataRamp firstPulse} {
    variable margin
    set dataMove [dict get $firstPulse move]
    set level [expr {$value * $vdd}]
    set other [expr {(1 - $value) * $vdd}]
    set first [list [list [dict get $firstPulse rise] [fastRamp] $vdd]]
    set firstLow [concat $first [list [list [dict get $firstPulse fall] [fastRamp] 0]]]
    switch -- $kind {
        setup {
            set clockStart [expr {$dataMove + $margin + max($offset, 0.0) + $dataRamp}]
            set clockMid [expr {$clockStart + $clockRamp / 2}]
            set dataStart [expr {$clockMid - $offset - $dataRamp / 2}]
            set data [list [list $dataStart $dataRamp $level]]
            set clock [concat $firstLow [list [list $clockStart $clockRamp $vdd]]]
            set end [expr {max($clockStart + $clockRamp, $dataStart + $dataRamp)}]
        }
        hold {
            set clockStart [expr {$dataMove + [fastRamp] + $margin + max(-$offset, 0.0) + $dataRamp}]
            set clockMid [expr {$clockStart + $clockRamp / 2}]
            set dataStart [expr {$clockMid + $offset - $dataRamp / 2}]
            set data [list [list $dataMove [fastRamp] $level] [list $dataStart $dataRamp $other]]
            set clock [concat $firstLow [list [list $clockStart $clockRamp $vdd]]]
            set end [expr {max($clockStart + $clockRamp, $dataStart + $dataRamp)}]
        }
        high {
            set clockStart [expr {$dataMove + $margin}]
            set clockMid [expr {$clockStart + $clockRamp / 2}]
            set data [list [list $dataMove [fastRamp] $level]]
            set clock [concat $firstLow [list [list $clockStart $clockRamp $vdd] \
                [list [expr {$clockStart + $offset}] $clockRamp 0]]]
            set end [expr {$clockStart + $offset + $clockRamp}]
        }
        low {
            set fallStart [expr {$dataMove + $margin}]
            set clockStart [expr {$fallStart + $offset}]
            set clockMid [expr {$clockStart + $clockRamp / 2}]
            set data [list [list $dataMove [fastRamp] $level]]
            set clock [concat $first [list [list $fallStart $clockRamp 0] \
                [list $clockStart $clockRamp $vdd]]]
            set end [expr {$clockStart + $clockRamp}]
        }
        default {
            error "unknown capture $kind"
        }
    }
    return [dict create clock [list 0 $clock] data [list $other $data] \
        clockStart $clockStart clockMid $clockMid end $end]
}

# clock to Q of a capture, with the whole window for energy
proc char::clockToQ {cell corner value clockTransition load kind offset
        dataTransition} {
    variable thresholds
    set vdd [dict get $corner vdd]
    lassign [flopPins $cell] clock data output
    set maxCapacitance [dict get $cell outputs $output max_capacitance]
    set waves [waves $kind $vdd $value $offset [ramp $clockTransition] [ramp $dataTransition] \
        [firstPulse $load $maxCapacitance]]
    set stop [expr {[dict get $waves end] + [settle $load $maxCapacitance]}]
    set from [num [dict get $waves clockStart]]
    set mid [num [expr {[dict get $thresholds delay] * $vdd}]]
    set low [num [expr {[dict get $thresholds low] * $vdd}]]
    set high [num [expr {[dict get $thresholds high] * $vdd}]]
    if {$value} {
        set edge rise
        set slew "trig v($output) val=$low rise=1 td=$from targ v($output) val=$high rise=1 td=$from"
    } else {
        set edge fall
        set slew "trig v($output) val=$high fall=1 td=$from targ v($output) val=$low fall=1 td=$from"
    }
    set values [flopRun $cell [dict get $waves clock] [dict get $waves data] $load $stop \
        [list \
            delay "trig v($clock) val=$mid rise=1 td=$from targ v($output) val=$mid $edge=1 td=$from" \
            slew $slew \
            supply "integ i(vsupply) from=$from to=[num $stop]" \
            clock "integ i(v$clock) from=$from to=[num $stop]" \
            final "find v($output) at=[num $stop]"]]
    dict set values window [expr {$stop - [dict get $waves clockStart]}]
    return $values
}

# pass rule of a capture: Q is on the value's side of 50 % at the check
# time, stays there, and ends within 10 % of the value's rail
proc char::passRule {value vdd late extreme final} {
    variable settledOutput
    foreach item [list $late $extreme $final] {
        if {![string is double -strict $item]} {
            return 0
        }
    }
    if {$value} {
        return [expr {$late > $vdd / 2 && $extreme > $vdd / 2 && $final >= (1 - $settledOutput) * $vdd}]
    }
    return [expr {$late < $vdd / 2 && $extreme < $vdd / 2 && $final <= $settledOutput * $vdd}]
}

# one trial of a constraint: the capture must finish within the degraded
# reference delay; the run goes on for twice that delay more, so that a
# heavily loaded Q can reach its rail
proc char::trial {cell corner value clockTransition dataTransition load kind
        reference offset} {
    set values [trialValues $cell $corner $value $clockTransition $dataTransition $load $kind \
        $reference $offset]
    return [passRule $value [dict get $corner vdd] [dict get $values late] \
        [dict get $values extreme] [dict get $values final]]
}

# Q of a trial at the check time, its extreme after it and its end value,
# and any further measurements asked for
proc char::trialValues {cell corner value clockTransition dataTransition load kind
        reference offset {measures {}}} {
    variable degrade
    variable margin
    set vdd [dict get $corner vdd]
    lassign [flopPins $cell] clock data output
    set waves [waves $kind $vdd $value $offset [ramp $clockTransition] [ramp $dataTransition] \
        [firstPulse $load [dict get $cell outputs $output max_capacitance]]]
    set check [num [expr {[dict get $waves clockMid] + $degrade * $reference}]]
    set stop [expr {max([dict get $waves end], $check) + 2 * ($margin + $reference)}]
    return [flopRun $cell [dict get $waves clock] [dict get $waves data] $load $stop \
        [concat [list \
            late "find v($output) at=$check" \
            extreme "[expr {$value ? "min" : "max"}] v($output) from=$check to=[num $stop]" \
            final "find v($output) at=[num $stop]"] $measures]]
}

# least setup, hold or pulse width, by bisection against the delay at an
# ample value; a pulse that passes at the shortest full-swing width, 1 ps
# more than the clock ramp, gives that width
proc char::constraint {cell corner value clockTransition dataTransition load kind} {
    variable ample
    variable lowest
    variable bisectionSteps
    set values [clockToQ $cell $corner $value $clockTransition $load $kind \
        [dict get $ample $kind] $dataTransition]
    set reference [dict get $values delay]
    if {![string is double -strict $reference]} {
        error "no capture of $value with ample $kind at clock transition $clockTransition"
    }
    set passes [list char::trial $cell $corner $value $clockTransition \
        $dataTransition $load $kind $reference]
    if {$kind in {high low}} {
        set low [expr {[ramp $clockTransition] + 1e-12}]
        if {[{*}$passes $low]} {
            return $low
        }
    } else {
        set low [dict get $lowest $kind]
    }
    return [bisect $passes $low [dict get $ample $kind] $bisectionSteps]
}

# Q load of a setup or hold trial, the reference load, and of a pulse
# width, max_capacitance
proc char::constraintLoad {cell kind} {
    variable reference
    lassign [flopPins $cell] clock data output
    set loads [loads [dict get $cell outputs $output max_capacitance]]
    if {$kind in {high low}} {
        return [lindex $loads end]
    }
    return [lindex $loads [lindex $reference 1]]
}

# energy runs with no capture: a clock pulse with D held, or a D pulse with
# the clock held; each edge has a window of its own
proc char::pinPulse {cell corner pin level transition load} {
    variable margin
    set vdd [dict get $corner vdd]
    lassign [flopPins $cell] clock data output
    set maxCapacitance [dict get $cell outputs $output max_capacitance]
    set edgeRamp [ramp $transition]
    set window [expr {$edgeRamp + [settle $load $maxCapacitance]}]
    set firstPulse [firstPulse $load $maxCapacitance]
    set rise [expr {[dict get $firstPulse move] + $margin}]
    set fall [expr {$rise + $window}]
    set stop [expr {$fall + $window}]
    set first [list [list [dict get $firstPulse rise] [fastRamp] $vdd]]
    set firstLow [concat $first [list [list [dict get $firstPulse fall] [fastRamp] 0]]]
    set pulse [list [list $rise $edgeRamp $vdd] [list $fall $edgeRamp 0]]
    if {$pin eq $clock} {
        set held [expr {$level * $vdd}]
        set clockWave [list 0 [concat $firstLow $pulse]]
        set dataWave [list $held {}]
        set expected $level
    } else {
        set clockWave [list 0 [expr {$level ? $first : $firstLow}]]
        set dataWave [list 0 $pulse]
        set expected 0
    }
    set measures [list]
    foreach edge {rise fall} from [list $rise $fall] to [list $fall $stop] {
        lappend measures supply_$edge "integ i(vsupply) from=[num $from] to=[num $to]" \
            pin_$edge "integ i(v$pin) from=[num $from] to=[num $to]"
    }
    lappend measures final "find v($output) at=[num $stop]"
    set values [flopRun $cell $clockWave $dataWave $load $stop $measures]
    if {![passRule $expected $vdd [dict get $values final] [dict get $values final] \
            [dict get $values final]]} {
        error "$pin pulse with the other input at $level moved Q"
    }
    dict set values window $window
    return $values
}

# supply current in a state of CLK, D and Q; the inner nodes of a stack
# settle through devices that are off, so the run lasts 100 us with steps of
# up to 1 us and the current is averaged over its last 20 us
proc char::flopLeakage {cell corner state} {
    variable leakageRun
    set vdd [dict get $corner vdd]
    lassign [flopPins $cell] clock data output
    set stored [dict get $state $output]
    set maxCapacitance [dict get $cell outputs $output max_capacitance]
    set load [lindex [loads $maxCapacitance] 0]
    set firstPulse [firstPulse $load $maxCapacitance]
    set dataMove [dict get $firstPulse move]
    set first [list [list [dict get $firstPulse rise] [fastRamp] $vdd]]
    if {![dict get $state $clock]} {
        lappend first [list [dict get $firstPulse fall] [fastRamp] 0]
    }
    lassign $leakageRun stop average step
    set values [flopRun $cell [list 0 $first] \
        [list [expr {$stored * $vdd}] [list [list $dataMove [fastRamp] \
            [expr {[dict get $state $data] * $vdd}]]]] \
        $load $stop \
        [list current "avg i(vsupply) from=[num [expr {$stop - $average}]] to=[num $stop]" \
            final "find v($output) at=[num $stop]"] $step]
    set final [dict get $values final]
    if {![passRule $stored $vdd $final $final $final]} {
        error "Q does not hold $stored in state [when $state]"
    }
    return [expr {-[dict get $values current]}]
}

# the states of a flip-flop's leakage, clock first
proc char::flopStates {cell} {
    return [states [flopPins $cell]]
}

# the slew in ns of Q storing value with the largest clock transition and
# a load in pF, or "" where Q has not reached its 80 % point
proc char::flopSlew {cell corner value load} {
    variable lastTransition
    variable firstTransition
    variable ample
    set output [lindex [flopPins $cell] 2]
    dict set cell outputs $output max_capacitance $load
    set values [clockToQ $cell $corner $value $lastTransition $load setup [dict get $ample setup] \
        $firstTransition]
    return [limitSlew $values [expr {$value ? "rise" : "fall"}] [dict get $corner vdd]]
}

# every figure of a flip-flop at one corner, as result lines; returns the
# usage, and the cell with the max_capacitance that its session searched
proc char::flopSession {name cell corner folder netlistPath ports models} {
    variable reference
    variable ample
    variable constraintTransitions
    variable lastTransition
    pipeOpen $folder [flopDeck $name $cell $corner $netlistPath $ports $models]
    lassign [flopPins $cell] clock data output
    if {$output in [searchedOutputs $cell]} {
        dict set cell outputs $output max_capacitance \
            [searchLimit {1 0} [list char::flopSlew $cell $corner] $lastTransition]
    }
    set loads [loads [dict get $cell outputs $output max_capacitance]]
    set referenceLoad [lindex $loads [lindex $reference 1]]
    set transitions [transitions]
    set lines [list "cell $name" "limit:$output [dict get $cell outputs $output max_capacitance]"]

    set index 0
    foreach state [flopStates $cell] {
        lappend lines "leakage:$index [flopLeakage $cell $corner $state]"
        incr index
    }

    # clock to Q
    foreach value {1 0} edge {rise fall} {
        set row 0
        foreach transition $transitions {
            set column 0
            foreach load $loads {
                set values [clockToQ $cell $corner $value $transition $load setup \
                    [dict get $ample setup] [lindex $transitions 0]]
                foreach quantity {delay slew supply clock final window} {
                    lappend lines "cq:$edge:$row:$column:$quantity [dict get $values $quantity]"
                }
                incr column
            }
            incr row
        }
    }

    # setup and hold, against the clock and D transitions; a hold with D
    # rising stores 0
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set value [expr {($edge eq "rise") == ($kind eq "setup")}]
            set row 0
            foreach clockTransition $constraintTransitions {
                set column 0
                foreach dataTransition $constraintTransitions {
                    set found [constraint $cell $corner $value $clockTransition $dataTransition \
                        [constraintLoad $cell $kind] $kind]
                    lappend lines "$kind:$edge:$row:$column $found"
                    incr column
                }
                incr row
            }
        }
    }

    # pulse widths at the largest load, for both stored values
    foreach kind {high low} {
        set row 0
        foreach clockTransition $constraintTransitions {
            foreach value {0 1} {
                set found [constraint $cell $corner $value $clockTransition \
                    [lindex $transitions 0] [constraintLoad $cell $kind] $kind]
                lappend lines "width:$kind:$row:$value $found"
            }
            incr row
        }
    }

    # pin energy and capacitance with Q held
    foreach pin [list $clock $data] kind {clockpin datapin} {
        foreach level {0 1} {
            set row 0
            foreach transition $transitions {
                set values [pinPulse $cell $corner $pin $level $transition $referenceLoad]
                foreach quantity {supply_rise pin_rise supply_fall pin_fall window} {
                    lappend lines "$kind:$level:$row:$quantity [dict get $values $quantity]"
                }
                incr row
            }
        }
    }

    lappend lines "end $name"
    set usage [pipeClose]
    set channel [open [file join $folder result.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return [list $usage $cell]
}

# every result name of a flip-flop
proc char::flopKeys {cell} {
    variable points
    variable constraintTransitions
    set keys [list limit:[lindex [flopPins $cell] 2]]
    for {set index 0} {$index < [llength [flopStates $cell]]} {incr index} {
        lappend keys leakage:$index
    }
    foreach edge {rise fall} {
        for {set row 0} {$row < $points} {incr row} {
            for {set column 0} {$column < $points} {incr column} {
                foreach quantity {delay slew supply clock final window} {
                    lappend keys cq:$edge:$row:$column:$quantity
                }
            }
        }
    }
    set count [llength $constraintTransitions]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            for {set row 0} {$row < $count} {incr row} {
                for {set column 0} {$column < $count} {incr column} {
                    lappend keys $kind:$edge:$row:$column
                }
            }
        }
    }
    foreach kind {high low} {
        for {set row 0} {$row < $count} {incr row} {
            foreach value {0 1} {
                lappend keys width:$kind:$row:$value
            }
        }
    }
    foreach kind {clockpin datapin} {
        foreach level {0 1} {
            for {set row 0} {$row < $points} {incr row} {
                foreach quantity {supply_rise pin_rise supply_fall pin_fall window} {
                    lappend keys $kind:$level:$row:$quantity
                }
            }
        }
    }
    return $keys
}


# reduction

# the Liberty figures of a flip-flop, in ns, pF, pJ and nW
proc char::reduceFlop {values cell corner} {
    variable points
    variable reference
    variable constraintTransitions
    variable settledShare
    set vdd [dict get $corner vdd]
    lassign [flopPins $cell] clock data output
    set loads [loads [dict get $cell outputs $output max_capacitance]]
    set count [llength $constraintTransitions]

    set leakage {}
    set index 0
    foreach state [flopStates $cell] {
        lappend leakage [list $state [expr {$vdd * [dict get $values leakage:$index] * 1e9}]]
        incr index
    }

    # clock to Q and its energy
    set figures [dict create leakage $leakage loads $loads]
    foreach edge {rise fall} value {1 0} {
        set target [expr {$value * $vdd}]
        for {set row 0} {$row < $points} {incr row} {
            for {set column 0} {$column < $points} {incr column} {
                set final [dict get $values cq:$edge:$row:$column:final]
                if {abs($final - $target) > $settledShare * $vdd} {
                    error "clock to Q ($edge, point $row $column) ends at $final V, not settled"
                }
            }
        }
        dict set figures cell_$edge [collect $values cq:$edge :delay $points $points 1e9]
        dict set figures ${edge}_transition [collect $values cq:$edge :slew $points $points 1e9]
        set energy {}
        for {set row 0} {$row < $points} {incr row} {
            set line {}
            for {set column 0} {$column < $points} {incr column} {
                lappend line [internalEnergy $vdd [dict get $values cq:$edge:$row:$column:supply] \
                    [expr {[lindex $loads $column] * 1e-12}] $edge [stateLeakage $leakage $cell 1 $value $value] \
                    [dict get $values cq:$edge:$row:$column:window]]
            }
            lappend energy $line
        }
        dict set figures ${edge}_power $energy
    }

    # constraints in ns
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            dict set figures $kind:$edge [collect $values $kind:$edge "" $count $count 1e9]
        }
    }
    foreach kind {high low} {
        set widths {}
        for {set row 0} {$row < $count} {incr row} {
            lappend widths [expr {1e9 * max([dict get $values width:$kind:$row:0],
                [dict get $values width:$kind:$row:1])}]
        }
        dict set figures width:$kind $widths
    }

    # pins with Q held: capacitance at the reference transition, energy
    # for each level of the other input
    set row [lindex $reference 0]
    foreach kind {clockpin datapin} pin [list $clock $data] {
        foreach edge {rise fall} {
            set charges [lmap level {0 1} {
                expr {abs([dict get $values $kind:$level:$row:pin_$edge])}
            }]
            dict set figures capacitance $pin $edge \
                [expr {[tcl::mathfunc::max {*}$charges] / $vdd * 1e12}]
        }
        foreach level {0 1} {
            foreach edge {rise fall} {
                set energy {}
                for {set index 0} {$index < $points} {incr index} {
                    if {$kind eq "clockpin"} {
                        set leakPower [stateLeakage $leakage $cell [expr {$edge eq "rise"}] \
                            $level $level]
                    } else {
                        set leakPower [stateLeakage $leakage $cell $level \
                            [expr {$edge eq "rise"}] 0]
                    }
                    lappend energy [internalEnergy $vdd \
                        [dict get $values $kind:$level:$index:supply_$edge] 0 fall \
                        $leakPower [dict get $values $kind:$level:$index:window]]
                }
                dict set figures energy $pin $level $edge $energy
            }
        }
    }
    return $figures
}

# leakage power in W of one state of CLK, D and Q
proc char::stateLeakage {leakage cell clockLevel dataLevel stored} {
    lassign [flopPins $cell] clock data output
    set state [list $clock $clockLevel $data $dataLevel $output $stored]
    return [expr {[leakageOf $leakage $state] * 1e-9}]
}
