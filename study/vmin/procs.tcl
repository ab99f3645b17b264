namespace eval vmin {
    variable flops {DFF_TG_X1 DFF_SP18_X1 sky130_fd_sc_hd__dfxtp_1}
    variable raceCell DFF_SP18_X1
    variable corners {tt ff ss sf fs}
    variable frequencies {100k 100e3 2M 2e6}
    variable frequencyNames {100k {100 kHz} 2M {2 MHz}}
    variable lowest 0.30
    variable stepSize 0.05
    variable stepCount 34
    variable confirm 2
    variable sequence {0 1 1 0 0}
    variable raceCapture 3
    variable band 0.1
    variable edgeStep 0.01
    variable dataEdge 0.05
}

proc vmin::temperatures {} {
    set temps {}
    for {set temp -40} {$temp <= 125} {incr temp 5} {
        lappend temps $temp
    }
    return $temps
}

proc vmin::supply {index} {
    variable lowest
    variable stepSize
    return [format %.2f [expr {$lowest + $stepSize * $index}]]
}

proc vmin::period {frequency} {
    variable frequencies
    if {![dict exists $frequencies $frequency]} {
        error "unknown frequency $frequency"
    }
    return [expr {1e9 / [dict get $frequencies $frequency]}]
}

# bench

# points every step ns along a linear edge, because ngspice takes a
# breakpoint at each point of a pwl source and so never steps further
# across the edge
proc vmin::edgePoints {start duration from to step} {
    set count [expr {max(1, int(ceil($duration / $step - 1e-9)))}]
    set points {}
    for {set point 0} {$point <= $count} {incr point} {
        set fraction [expr {$from + ($to - $from) * double($point) / $count}]
        lappend points [format %.4fn [expr {$start + $duration * $point / $count}]] \
            [format "{vdd*%.6g}" $fraction]
    }
    return $points
}

proc vmin::pwl {name plus minus points} {
    set lines {}
    set line "$name $plus $minus pwl("
    foreach {time value} $points {
        if {[string length $line] > 100} {
            lappend lines $line
            set line "+"
        }
        append line " $time $value"
    }
    lappend lines "$line )"
    return $lines
}

# subcircuit ports from the netlist's .subckt line, tied by name
proc vmin::instance {netlistText cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $netlistText -> ports]} {
        error "no .subckt $cell"
    }
    set nets {CLK clk D d Q q VGND 0 VNB 0 VPB vpwr VPWR vpwr}
    set line "xflop"
    foreach port [regexp -all -inline {\S+} $ports] {
        if {![dict exists $nets $port]} {
            error "$cell has a port $port that the bench does not drive"
        }
        append line " " [dict get $nets $port]
    }
    if {[llength [regexp -all -inline {\S+} $ports]] != [dict size $nets]} {
        error "$cell does not have the ports [dict keys $nets]"
    }
    return "$line $cell"
}

# edge times in ns: rising edges of CLK begin half a period in and then
# every period; D changes a quarter period after a rising edge, while CLK
# is high, and Q is judged from the end of the falling edge until the next
# rising edge begins
proc vmin::timing {frequency edge} {
    variable sequence
    set period [period $frequency]
    set ramp [expr {$edge / 0.6}]
    set rises {}
    for {set index 0} {$index <= [llength $sequence]} {incr index} {
        lappend rises [expr {$period / 2 + $index * $period}]
    }
    return [dict create period $period ramp $ramp rises $rises stop [lindex $rises end]]
}

proc vmin::sources {frequency edge step} {
    variable sequence
    variable dataEdge
    set timing [timing $frequency $edge]
    dict with timing {}
    set clock {0 0}
    foreach rise [lrange $rises 0 end-1] {
        lappend clock {*}[edgePoints $rise $ramp 0 1 $step]
        lappend clock {*}[edgePoints [expr {$rise + $period / 2}] $ramp 1 0 $step]
    }
    lappend clock [format %.4fn $stop] 0

    # din is inverted by the driver
    set level [expr {1 - [lindex $sequence 0]}]
    set data [list 0 "{vdd*$level}"]
    for {set index 0} {$index < [llength $sequence] - 1} {incr index} {
        set next [expr {1 - [lindex $sequence $index+1]}]
        if {$next != $level} {
            set change [expr {[lindex $rises $index] + $period / 4}]
            lappend data {*}[edgePoints $change $dataEdge $level $next $step]
            set level $next
        }
    }
    lappend data [format %.4fn $stop] "{vdd*$level}"
    return [concat [pwl vclk clk 0 $clock] [pwl vdin din 0 $data]]
}

proc vmin::measures {cell frequency edge} {
    variable sequence
    variable raceCell
    variable raceCapture
    set timing [timing $frequency $edge]
    dict with timing {}
    set lines [list "meas tran supply find v(vpwr) at=1n"]
    set index 0
    foreach bit $sequence {
        set from [expr {[lindex $rises $index] + $period / 2 + $ramp}]
        set to [lindex $rises $index+1]
        lappend lines [format "meas tran q%d %s v(q) from=%.4fn to=%.4fn" $index \
            [expr {$bit ? "min" : "max"}] $from $to]
        incr index
    }
    if {$cell eq $raceCell} {
        set rise [lindex $rises $raceCapture]
        lappend lines [format "meas tran l1min min v(xflop.l1) from=%.4fn to=%.4fn" \
            [expr {$rise - 1}] [expr {$rise + $period / 4}]]
    }
    return [concat $lines [verdict]]
}

proc vmin::verdict {} {
    variable sequence
    variable band
    set terms {}
    set index 0
    foreach bit $sequence {
        lappend terms [expr {$bit ? "(q$index gt high)" : "(q$index lt low)"}]
        incr index
    }
    return [list "let high = [expr {1 - $band}] * supply" "let low = $band * supply" \
        "let ok = [join $terms { and }]"]
}

proc vmin::names {cell} {
    variable sequence
    variable raceCell
    set names supply
    for {set index 0} {$index < [llength $sequence]} {incr index} {
        lappend names q$index
    }
    if {$cell eq $raceCell} {
        lappend names l1min
    }
    return [concat $names ok]
}

# control section

proc vmin::stepBody {simulation names} {
    set lines [list "let level = [vmin::supply 0] + [set vmin::stepSize] * \$index" \
        "alterparam vdd = \$&level" reset {*}$simulation "echo \"run:\$run:step \$index\" >> raw.txt"]
    foreach name $names {
        lappend lines "echo \"run:\$run:$name \$&$name\" >> raw.txt"
    }
    lappend lines "let nextrun = \$run + 1" "set run = \"\$&nextrun\""
    return $lines
}

# plan is {climb START} or {fixed INDEX ...}; a climb whose first step
# passes above the lowest starts again from the lowest, and every climb
# stops after three passes in a row or at the top
proc vmin::control {cell plan simulation names} {
    variable stepCount
    variable confirm
    lassign $plan kind
    set lines [list .control "echo \"cell $cell\" > raw.txt" "echo \"plan $plan\" >> raw.txt" "set run = 0"]
    switch -- $kind {
        climb {
            set start [lindex $plan 1]
            lappend lines "set index = $start" "set probe = [expr {$start > 0}]" "set streak = 0" \
                "while \$index < $stepCount" {*}[stepBody $simulation $names] \
                "if \$probe = 1" "set probe = 0" "if ok > 0.5" "set index = 0" "destroy all" continue \
                end end \
                "if ok > 0.5" "let count = \$streak + 1" "set streak = \"\$&count\"" else "set streak = 0" end \
                "destroy all" "if \$streak > $confirm" break end \
                "let following = \$index + 1" "set index = \"\$&following\"" end
        }
        fixed {
            foreach index [lrange $plan 1 end] {
                lappend lines "set index = $index" {*}[stepBody $simulation $names] "destroy all"
            }
        }
        default {
            error "unknown plan $plan"
        }
    }
    lappend lines "echo \"end $cell\" >> raw.txt" quit .endc
    return $lines
}

proc vmin::deck {cell netlists models corner temp frequency plan edge {step ""}} {
    variable edgeStep
    if {$step eq ""} {
        set step $edgeStep
    }
    set timing [timing $frequency $edge]
    set maximum [expr {min(10.0, [dict get $timing period] / 250)}]
    set netlistText [slurp [dict get $netlists $cell]]
    set lines [list "* minimum supply bench of $cell at $corner, $temp C, $frequency Hz" \
        ".lib \"$models\" $corner"]
    foreach path [lsort -unique [list [dict get $netlists $cell] [dict get $netlists INV_X1]]] {
        lappend lines ".include \"$path\""
    }
    lappend lines ".temp $temp" ".param vdd=[supply 0]" \
        "vpwr vpwr 0 {vdd}" "vdrive vdrive 0 {vdd}" "vload vload 0 {vdd}" \
        {*}[sources $frequency $edge $step] \
        "xdrive din 0 0 vdrive vdrive d INV_X1" [instance $netlistText $cell]
    for {set load 1} {$load <= 4} {incr load} {
        lappend lines "xload$load q 0 0 vload vload load$load INV_X1"
    }
    set simulation [list [format "tran %.4fn %.4fn 0 %.4fn" $maximum [dict get $timing stop] $maximum] \
        {*}[measures $cell $frequency $edge]]
    lappend lines "" {*}[control $cell $plan $simulation [names $cell]] .end
    return "[join $lines \n]\n"
}

# climb rule, as the control section runs it; state is index, probe,
# streak and done
proc vmin::climbStart {start} {
    return [list $start [expr {$start > 0}] 0 0]
}

proc vmin::climbNext {state pass} {
    variable stepCount
    variable confirm
    lassign $state index probe streak done
    if {$probe && $pass} {
        return [list 0 0 0 0]
    }
    set streak [expr {$pass ? $streak + 1 : 0}]
    if {$streak > $confirm} {
        return [list $index 0 $streak 1]
    }
    incr index
    return [list $index 0 $streak [expr {$index >= $stepCount}]]
}

# a climb above -40 C starts two steps below the answer 5 C colder
proc vmin::startBelow {index} {
    return [expr {max(0, $index - 2)}]
}

# the steps a climb runs when outcome(index) is given by a list
proc vmin::climb {start outcomes} {
    set state [climbStart $start]
    set runs {}
    while {![lindex $state 3]} {
        set index [lindex $state 0]
        lappend runs $index
        set state [climbNext $state [lindex $outcomes $index]]
    }
    return $runs
}

# results

proc vmin::judge {values} {
    variable sequence
    variable band
    set supply [dict get $values supply]
    set index 0
    foreach bit $sequence {
        set value [dict get $values q$index]
        if {$bit ? $value <= (1 - $band) * $supply : $value >= $band * $supply} {
            return 0
        }
        incr index
    }
    return 1
}

# race or other for a failing run of DFF_SP18_X1: the race when only the
# capture of 0 after 1 fails and l1 dipped below mid-rail at that edge
proc vmin::cause {values} {
    variable sequence
    variable band
    variable raceCapture
    set supply [dict get $values supply]
    set failing {}
    set index 0
    foreach bit $sequence {
        set value [dict get $values q$index]
        if {$bit ? $value <= (1 - $band) * $supply : $value >= $band * $supply} {
            lappend failing $index
        }
        incr index
    }
    if {$failing eq $raceCapture && [dict get $values l1min] < $supply / 2} {
        return race
    }
    return other
}

# one session's results, every run complete, judged alike by ngspice and
# here, at the supply of its step and in the order of its plan
proc vmin::readSession {text cell} {
    variable stepCount
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "cell $cell"} {
        error "results do not begin with 'cell $cell'"
    }
    if {[lindex $lines end] ne "end $cell"} {
        error "results stop before 'end $cell'"
    }
    if {![regexp {^plan (climb|fixed)((?: \d+)+)$} [lindex $lines 1] -> kind indices]} {
        error "line 2 is not a plan: [lindex $lines 1]"
    }
    set plan [list $kind {*}$indices]
    if {$kind eq "climb" && [llength $indices] != 1} {
        error "line 2 gives a climb more than one start: [lindex $lines 1]"
    }
    foreach index $indices {
        if {$index >= $stepCount} {
            error "line 2 names step $index of $stepCount: [lindex $lines 1]"
        }
    }
    set names [concat step [names $cell]]
    set runs {}
    set values [dict create]
    set expected 0
    set number 2
    foreach line [lrange $lines 2 end-1] {
        incr number
        if {![regexp {^run:(\d+):(\w+) (\S+)$} $line -> run name value]} {
            error "line $number is not 'run:N:name value': $line"
        }
        if {$run != [llength $runs]} {
            error "line $number belongs to run $run during run [llength $runs]: $line"
        }
        if {$name ne [lindex $names $expected]} {
            error "line $number gives $name where [lindex $names $expected] belongs: $line"
        }
        if {![string is double -strict $value]} {
            error "line $number has no number: $line"
        }
        dict set values $name $value
        incr expected
        if {$expected == [llength $names]} {
            lappend runs [checkRun $values $number]
            set values [dict create]
            set expected 0
        }
    }
    if {$expected != 0} {
        error "run [llength $runs] stops after [lindex $names $expected-1]"
    }
    checkPlan $plan $runs
    return [dict create plan $plan runs $runs]
}

proc vmin::checkRun {values number} {
    variable stepCount
    set index [dict get $values step]
    if {![string is integer -strict $index] || $index < 0 || $index >= $stepCount} {
        error "line $number: no step $index"
    }
    if {abs([dict get $values supply] - [supply $index]) > 1e-4} {
        error "line $number: step $index ran at [dict get $values supply] V, not [supply $index] V"
    }
    set pass [judge $values]
    if {[dict get $values ok] != $pass} {
        error "line $number: ngspice judged step $index [dict get $values ok], the values give $pass"
    }
    return [dict set values pass $pass]
}

proc vmin::checkPlan {plan runs} {
    set indices [lmap run $runs {dict get $run step}]
    if {[lindex $plan 0] eq "fixed"} {
        if {$indices ne [lrange $plan 1 end]} {
            error "the plan has steps [lrange $plan 1 end], the results $indices"
        }
        return
    }
    set state [climbStart [lindex $plan 1]]
    foreach run $runs {
        if {[lindex $state 3]} {
            error "the climb runs on after it should have stopped, at step [dict get $run step]"
        }
        if {[dict get $run step] != [lindex $state 0]} {
            error "the climb runs step [dict get $run step] where the rule gives step [lindex $state 0]"
        }
        set state [climbNext $state [dict get $run pass]]
    }
    if {![lindex $state 3]} {
        error "the climb stops at step [lindex $indices end] before its rule does"
    }
}

# a corner of one temperature: floor, below which every step fails,
# because its climb began with a failing step there, and the pass of
# every step run
proc vmin::corner {sessions} {
    set floor 0
    set steps [dict create]
    foreach session $sessions {
        set plan [dict get $session plan]
        set runs [dict get $session runs]
        if {[lindex $plan 0] eq "climb" && [lindex $plan 1] > 0 && ![dict get [lindex $runs 0] pass]} {
            set floor [lindex $plan 1]
        }
        foreach run $runs {
            set index [dict get $run step]
            set pass [dict get $run pass]
            if {[dict exists $steps $index] && [dict get $steps $index] != $pass} {
                error "step $index passes in one run and fails in another"
            }
            dict set steps $index $pass
        }
    }
    return [dict create floor $floor steps $steps]
}

# 1 pass, 0 fail, empty when not run
proc vmin::outcome {corner index} {
    if {$index < [dict get $corner floor]} {
        return 0
    }
    if {[dict exists $corner steps $index]} {
        return [dict get $corner steps $index]
    }
    return ""
}

# the lowest step of its own climb rule, three passes in a row, or empty
proc vmin::cornerMinimum {corner} {
    variable stepCount
    variable confirm
    for {set index 0} {$index < $stepCount} {incr index} {
        set held 1
        for {set above $index} {$above <= min($index + $confirm, $stepCount - 1)} {incr above} {
            if {[outcome $corner $above] ne "1"} {
                set held 0
                break
            }
        }
        if {$held} {
            return $index
        }
    }
    return ""
}

# reduction over the corners of one flip-flop, frequency and temperature:
# the lowest step at which every corner passes, and the two above it; a
# corner that fails at the top is left out and stars the temperature
proc vmin::reduce {corners} {
    variable stepCount
    variable confirm
    set top [expr {$stepCount - 1}]
    set starred {}
    set counted {}
    dict for {name corner} $corners {
        if {[outcome $corner $top] eq "0"} {
            lappend starred $name
        } else {
            lappend counted $name
        }
    }
    set nonmonotonic 0
    set result [dict create value "" starred $starred nonmonotonic 0 need {}]
    if {[llength $counted] == 0} {
        return $result
    }
    for {set index 0} {$index < $stepCount} {incr index} {
        set steps [list $index]
        for {set above [expr {$index + 1}]} {$above <= min($index + $confirm, $top)} {incr above} {
            lappend steps $above
        }
        set need [dict create]
        set failed 0
        foreach name $counted {
            set outcome [outcome [dict get $corners $name] $index]
            if {$outcome eq "0"} {
                set failed 1
            }
        }
        if {$failed} {
            continue
        }
        foreach name $counted {
            foreach step $steps {
                if {[outcome [dict get $corners $name] $step] eq ""} {
                    dict lappend need $name $step
                }
            }
        }
        if {[dict size $need] > 0} {
            return [dict replace $result need $need nonmonotonic $nonmonotonic]
        }
        set held 1
        foreach name $counted {
            foreach step [lrange $steps 1 end] {
                if {![outcome [dict get $corners $name] $step]} {
                    set held 0
                }
            }
        }
        if {$held} {
            return [dict replace $result value $index nonmonotonic $nonmonotonic]
        }
        set nonmonotonic 1
    }
    return [dict replace $result nonmonotonic $nonmonotonic]
}

proc vmin::label {result} {
    set value [dict get $result value]
    if {$value eq ""} {
        set text none
    } elseif {$value == 0} {
        set text "[supply 0] or less"
    } else {
        set text [supply $value]
    }
    if {[llength [dict get $result starred]] > 0} {
        append text " *"
    }
    if {[dict get $result nonmonotonic]} {
        append text " (n)"
    }
    return $text
}

# sessions in parallel, each in its own folder on one thread, with the
# shell's CPU time of its children kept beside its results; a folder named
# in cells is kept as result.txt as soon as its session ends, so that a
# stopped run loses only the sessions still running
proc vmin::runAll {folders jobs {cells {}}} {
    variable done
    set ::env(OMP_NUM_THREADS) 1
    set script {cd "$1" || exit 1
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
rm -f raw.txt
ngspice -b deck.spice > ngspice.log 2>&1
status=$?
times > times.txt
exit $status}
    set queue $folders
    set running [dict create]
    set failures {}
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[dict size $running] < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            set channel [open |[list sh -c $script sh $folder] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list vmin::finished $channel]
            dict set running $channel $folder
        }
        vwait vmin::done
        set channel $done
        set folder [dict get $running $channel]
        dict unset running $channel
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            lappend failures "$folder: ngspice failed, see [file join $folder ngspice.log]"
        } elseif {[dict exists $cells $folder] && [catch {keep $folder [dict get $cells $folder]} message]} {
            lappend failures "$folder: $message"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

proc vmin::finished {channel} {
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        set vmin::done $channel
    }
}

proc vmin::sessionTime {folder} {
    return [race::shellTimes [slurp [file join $folder times.txt]]]
}

proc vmin::readResult {path cell} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    if {[catch {readSession [slurp $path] $cell} session]} {
        error "$path: $session"
    }
    return $session
}

# a finished session's raw results are checked, then kept as result.txt
proc vmin::keep {folder cell} {
    set text [slurp [file join $folder raw.txt]]
    readSession $text $cell
    spill [file join $folder result.txt.part] $text
    file rename -force [file join $folder result.txt.part] [file join $folder result.txt]
}

# fill sessions under base that a stopped run planned but did not finish:
# a plan without a result; a fill folder without a plan fails
proc vmin::unfinished {base} {
    set folders {}
    foreach folder [lsort [glob -nocomplain -type d [file join $base * * * * fill-*]]] {
        if {![file exists [file join $folder plan.txt]]} {
            error "$folder has no plan.txt"
        }
        if {![file exists [file join $folder result.txt]]} {
            lappend folders $folder
        }
    }
    return $folders
}

# the text of one cell of a table in the Results section of a page that
# page.tcl wrote, by the table's place in the section (0 for the values, 1
# for the corners that set them), temperature and column header
proc vmin::tableText {path table temp column} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set lines [split [slurp $path] \n]
    set heading [lsearch -exact $lines Results]
    if {$heading < 0 || [lindex $lines $heading+1] ne "-------"} {
        error "$path has no Results section"
    }
    set names {"Results table" "table of limiting corners"}
    set name [lindex $names $table]

    # the tables of the section, each a list of rows cut at the columns of
    # its rules
    set tables {}
    set number [expr {$heading + 2}]
    while {[llength $tables] <= $table} {
        while {$number < [llength $lines] && ![regexp {^=+(  =+)*$} [lindex $lines $number]]} {
            if {[regexp {^-+$} [lindex $lines $number]]} {
                set number [llength $lines]
                break
            }
            incr number
        }
        if {$number >= [llength $lines]} {
            error "$path has no $name"
        }
        set rule [lindex $lines $number]
        if {[lindex $lines $number+2] ne $rule} {
            error "$path: the $name does not begin at line [expr {$number + 1}]"
        }
        set spans [regexp -all -indices -inline {=+} $rule]
        set rows {}
        for {set at [expr {$number + 1}]} {$at < [llength $lines]} {incr at} {
            set line [lindex $lines $at]
            if {$line eq $rule} {
                if {$at == $number + 2} {
                    continue
                }
                break
            }
            if {[string length $line] > [string length $rule]} {
                error "$path: line [expr {$at + 1}] runs past the table"
            }
            set cells {}
            set gap 0
            foreach span $spans {
                lassign $span first last
                if {[string trim [string range $line $gap $first-1]] ne ""} {
                    error "$path: line [expr {$at + 1}] has text between columns"
                }
                lappend cells [string trim [string range $line $first $last]]
                set gap [expr {$last + 1}]
            }
            lappend rows $cells
        }
        if {$at >= [llength $lines]} {
            error "$path: the [lindex $names [llength $tables]] has no closing rule"
        }
        lappend tables $rows
        set number [expr {$at + 1}]
    }
    set rows [lindex $tables $table]
    set header [lindex $rows 0]

    set columns [lsearch -exact -all $header $column]
    if {[llength $columns] != 1} {
        error "$path: the $name has [llength $columns] columns '$column'"
    }
    set found [lsearch -exact -all -index 0 [lrange $rows 1 end] $temp]
    if {[llength $found] != 1} {
        error "$path: the $name has [llength $found] rows for $temp C"
    }
    return [lindex $rows [lindex $found 0]+1 [lindex $columns 0]]
}

# a value of the Results table, as a step
proc vmin::tableStep {path temp column} {
    variable stepCount
    variable stepSize
    set text [tableText $path 0 $temp $column]

    # labels as vmin::label writes them, where none is no supply
    if {![regexp {^(\d\.\d\d)( or less)?(?: \*)?(?: \(n\))?$} $text -> value less]} {
        error "$path: '$column' at $temp C is '$text', not a supply"
    }
    set index [expr {round(($value - [supply 0]) / $stepSize)}]
    if {$index < 0 || $index >= $stepCount || [supply $index] ne $value || ($less ne "" && $index != 0)} {
        error "$path: '$column' at $temp C is '$text', not a supply step"
    }
    return $index
}

# the corners that set a value of the Results table, from the table below
# it; a dash, where the value is the first step, names none
proc vmin::tableCorners {path temp column} {
    variable corners
    set text [tableText $path 1 $temp $column]
    if {$text eq "-"} {
        return {}
    }
    set names [regexp -all -inline {\S+} $text]
    if {[llength $names] == 0 || [llength [lsort -unique $names]] != [llength $names]} {
        error "$path: the corners of '$column' at $temp C are '$text'"
    }
    foreach name $names {
        if {$name ni $corners} {
            error "$path: the corners of '$column' at $temp C are '$text'"
        }
    }
    return $names
}

# the climb's start of each corner at a temperature 5 C above a row of the
# page: two steps under the value where the corner set it, because there
# its own minimum is the value, and the lowest step elsewhere, because the
# page keeps no other corner minimum
proc vmin::pointStarts {path temp column} {
    variable corners
    set step [tableStep $path $temp $column]
    set limiting [tableCorners $path $temp $column]
    set starts [dict create]
    foreach corner $corners {
        dict set starts $corner [expr {$corner in $limiting ? [startBelow $step] : 0}]
    }
    return $starts
}
