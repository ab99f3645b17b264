set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root flow files.tcl]
source [file join $root char procs.tcl]
source [file join $root char liberty.tcl]
source [file join $root study sizing raceprocs.tcl]
source [file join $here procs.tcl]

set usage "usage: tclsh study/vmin/vmin.tcl session FLOP FREQUENCY CORNER TEMP
       tclsh study/vmin/vmin.tcl fill ?-jobs N?
       tclsh study/vmin/vmin.tcl page ?-target NAME?
       tclsh study/vmin/vmin.tcl point ?-jobs N?"

proc fail {message} {
    puts stderr "vmin: $message"
    exit 1
}

proc usage {} {
    puts stderr $::usage
    exit 2
}

proc options {arguments defaults} {
    set options $defaults
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {![string match -* $option] || ![dict exists $defaults $key] || $value eq ""} {
            usage
        }
        dict set options $key $value
    }
    if {[dict exists $options jobs]
            && (![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1)} {
        usage
    }
    return $options
}

proc inputs {} {
    global root
    if {[catch {race::inputs $root} found]} {
        fail $found
    }
    lassign $found models - edge
    set netlists [dict create]
    foreach cell [concat $vmin::flops INV_X1] {
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        dict set netlists $cell $path
    }
    return [list $models $netlists $edge]
}

proc folder {base cell frequency corner temp} {
    return [file join $base $cell $frequency $corner $temp]
}

proc readFolder {folder cell} {
    return [vmin::readResult [file join $folder result.txt] $cell]
}

# every session of one corner: the climb and any fill
proc cornerSessions {base cell frequency corner temp} {
    set folder [folder $base $cell $frequency $corner $temp]
    set sessions [list [readFolder $folder $cell]]
    foreach fill [lsort [glob -nocomplain -type d -directory $folder fill-*]] {
        lappend sessions [readFolder $fill $cell]
    }
    return $sessions
}

proc point {base cell frequency temp corners} {
    set result [dict create]
    foreach corner $corners {
        if {[catch {vmin::corner [cornerSessions $base $cell $frequency $corner $temp]} found]} {
            error "$cell, $frequency, $corner, $temp C: $found"
        }
        dict set result $corner $found
    }
    return $result
}

proc startFrom {base cell frequency corner temp} {
    set below [expr {$temp - 5}]
    if {$below < -40} {
        return 0
    }
    set neighbour [readFolder [folder $base $cell $frequency $corner $below] $cell]
    set minimum [vmin::cornerMinimum [vmin::corner [list $neighbour]]]
    if {$minimum eq ""} {
        return 0
    }
    return [vmin::startBelow $minimum]
}

proc runSession {folder cell corner temp frequency plan {step ""}} {
    lassign [inputs] models netlists edge
    file delete -force [file join $folder result.txt]
    spill [file join $folder deck.spice] \
        [vmin::deck $cell $netlists $models $corner $temp $frequency $plan $edge $step]
    vmin::runAll [list $folder] 1
    vmin::keep $folder $cell
}

# fill sessions from their plan files
proc runPlans {folders jobs} {
    lassign [inputs] models netlists edge
    set cells [dict create]
    foreach folder $folders {
        lassign [slurp [file join $folder plan.txt]] cell corner temp frequency
        set steps [lrange [slurp [file join $folder plan.txt]] 4 end]
        spill [file join $folder deck.spice] \
            [vmin::deck $cell $netlists $models $corner $temp $frequency [list fixed {*}$steps] $edge]
        dict set cells $folder $cell
    }
    vmin::runAll $folders $jobs $cells
}

# missing steps of every point, run as fixed plans until the reduction
# needs none; a round can only add steps, so the count of rounds is bounded.
# Fill sessions that a stopped run left without a result run first.
proc fillAll {base cells frequencies temps jobs} {
    set unfinished [vmin::unfinished $base]
    if {[llength $unfinished] > 0} {
        puts "vmin: [llength $unfinished] fill sessions of a stopped run"
        runPlans $unfinished $jobs
    }
    for {set round 0} {$round <= $vmin::stepCount} {incr round} {
        set folders {}
        foreach cell $cells {
            foreach frequency $frequencies {
                foreach temp $temps {
                    set corners [point $base $cell $frequency $temp $vmin::corners]
                    dict for {corner steps} [dict get [vmin::reduce $corners] need] {
                        set folder [file join [folder $base $cell $frequency $corner $temp] \
                            fill-[join $steps -]]
                        if {[file exists [file join $folder result.txt]]} {
                            error "$folder ran, and its steps are still missing"
                        }
                        spill [file join $folder plan.txt] "$cell $corner $temp $frequency [join $steps]\n"
                        lappend folders $folder
                    }
                }
            }
        }
        if {[llength $folders] == 0} {
            return
        }
        puts "vmin: round [expr {$round + 1}], [llength $folders] fill sessions"
        runPlans $folders $jobs
    }
    error "the reduction still needs steps after $round rounds"
}

# sessions, transient runs and CPU time under base
proc tally {base} {
    set sessions 0
    set runs 0
    set cpu 0.0
    foreach path [exec find $base -name result.txt] {
        set folder [file dirname $path]
        incr sessions
        set text [slurp $path]
        incr runs [regexp -all -line {^run:\d+:ok } $text]
        set cpu [expr {$cpu + [vmin::sessionTime $folder]}]
    }
    return [list $sessions $runs $cpu]
}

set command [lindex $argv 0]
set arguments [lrange $argv 1 end]
set base [file join $root build vmin]
switch -- $command {
    session {
        if {[llength $arguments] != 4} {
            usage
        }
        lassign $arguments cell frequency corner temp
        if {$cell ni $vmin::flops || $corner ni $vmin::corners || $temp ni [vmin::temperatures]
                || ![dict exists $vmin::frequencies $frequency]} {
            usage
        }
        if {[catch {
            set start [startFrom $base $cell $frequency $corner $temp]
            runSession [folder $base $cell $frequency $corner $temp] $cell $corner $temp $frequency \
                [list climb $start]
        } message]} {
            fail $message
        }
    }
    fill {
        set options [options $arguments [dict create jobs [exec env -u OMP_NUM_THREADS nproc]]]
        if {[catch {fillAll $base $vmin::flops [dict keys $vmin::frequencies] [vmin::temperatures] \
                [dict get $options jobs]} message]} {
            fail $message
        }
    }
    page {
        set options [options $arguments [dict create target vmin]]
        source [file join $here page.tcl]
        if {[catch {page::write $base [dict get $options target]} message]} {
            fail $message
        }
    }
    point {
        set options [options $arguments [dict create jobs [exec env -u OMP_NUM_THREADS nproc]]]
        set base [file join $root build vmin-point]
        set cells {DFF_TG_X1 DFF_SP18_X1}
        set temp 125
        set frequency 2M
        file delete -force $base
        set start [clock milliseconds]
        if {[catch {
            lassign [inputs] models netlists edge

            # climbs start by the rule of a session, from the committed
            # page's value and limiting corners 5 C colder
            set page [file join $root doc vmin.rst]
            set below [expr {$temp - 5}]
            set starts [dict create]
            foreach cell $cells {
                set column "$cell [dict get $vmin::frequencyNames $frequency]"
                dict set starts $cell [vmin::pointStarts $page $below $column]
                puts "vmin point: $cell climbs from\
                    [join [lmap {corner step} [dict get $starts $cell] {
                        format "%s %s V" $corner [vmin::supply $step]
                    }] {, }], by the $below C row of doc/vmin.rst"
            }

            set folders {}
            set folderCells [dict create]
            foreach corner {ss fs tt sf ff} {
                foreach cell $cells {
                    set folder [folder $base $cell $frequency $corner $temp]
                    spill [file join $folder deck.spice] [vmin::deck $cell $netlists $models $corner $temp \
                        $frequency [list climb [dict get $starts $cell $corner]] $edge]
                    lappend folders $folder
                    dict set folderCells $folder $cell
                }
            }
            vmin::runAll $folders [dict get $options jobs] $folderCells
            fillAll $base $cells $frequency $temp [dict get $options jobs]
            set results [dict create]
            foreach cell $cells {
                set result [vmin::reduce [point $base $cell $frequency $temp $vmin::corners]]
                dict set results $cell $result
                puts "vmin point: $cell at $temp C and [dict get $vmin::frequencyNames $frequency],\
                    [vmin::label $result] V"
            }

            # the same edges in 5 ps points must judge the steps either
            # side of the answer alike, in a corner that fails below it
            set cell DFF_SP18_X1
            set corners [point $base $cell $frequency $temp $vmin::corners]
            set value [dict get $results $cell value]
            if {$value eq ""} {
                error "$cell has no minimum supply at $temp C"
            }
            set steps [expr {$value > 0 ? [list [expr {$value - 1}] $value] : 0}]
            set limiting tt
            foreach corner $vmin::corners {
                if {[vmin::outcome [dict get $corners $corner] [lindex $steps 0]] eq "0"} {
                    set limiting $corner
                    break
                }
            }
            set folder [file join $base halved $cell $limiting]
            runSession $folder $cell $limiting $temp $frequency [list fixed {*}$steps] \
                [expr {$vmin::edgeStep / 2}]
            foreach run [dict get [readFolder $folder $cell] runs] {
                set index [dict get $run step]
                set before [vmin::outcome [dict get $corners $limiting] $index]
                puts "vmin point: $cell $limiting at [vmin::supply $index] V,\
                    pass [dict get $run pass] with 5 ps edge points, $before with 10 ps"
                if {$before ne [dict get $run pass]} {
                    error "halving the edge points changes $cell $limiting at [vmin::supply $index] V"
                }
            }
        } message]} {
            fail $message
        }
        lassign [tally $base] sessions runs cpu
        puts [format "vmin point: %d sessions, %d runs, %.1f s CPU, %.1f s wall" $sessions $runs $cpu \
            [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    default {
        usage
    }
}
