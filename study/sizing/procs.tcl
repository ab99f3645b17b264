namespace eval sizing {
    variable grid {
        width {first 0.42 last 3.0 step 0.02}
        vdd {first 0.50 last 1.95 step 0.05}
        temp {first -40 last 125 step 15}
    }
    variable wn 0.36
}

# grid axes

proc sizing::count {axis} {
    dict with axis {}
    return [expr {int(round(($last - $first) / $step)) + 1}]
}

proc sizing::points {axis} {
    dict with axis {}
    set values {}
    for {set index 0} {$index < [count $axis]} {incr index} {
        lappend values [expr {$first + $index * $step}]
    }
    return $values
}

# index of a value on an axis, or an error when it lies off the axis
proc sizing::onGrid {value axis} {
    if {![string is double -strict $value]} {
        error "not a number: $value"
    }
    dict with axis {}
    set index [expr {int(round(($value - $first) / $step))}]
    set nearest [expr {$first + $index * $step}]
    if {$index < 0 || $index >= [count $axis]
            || abs($nearest - $value) > 1e-6 * max(1.0, abs($step))} {
        error "$value is not on the grid $first to $last step $step"
    }
    return $index
}

# session result parser

proc sizing::numbers {words line} {
    foreach word $words {
        if {![string is double -strict $word]} {
            error "unparsable value '$word' in line: $line"
        }
    }
    return $words
}

proc sizing::parseSession {text} {
    set session [dict create vm [dict create]]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([a-z]+)\s+(\S.*)$} $line -> name rest]
                || ![string is list $rest]} {
            error "line $number unparsable: $line"
        }
        set words [numbers $rest $line]
        switch -- $name {
            temp {
                if {[dict exists $session temp]} {
                    error "line $number repeats the temperature"
                }
                if {[llength $words] != 1} {
                    error "line $number needs one temperature: $line"
                }
                dict set session temp [lindex $words 0]
            }
            vdd {
                if {[dict exists $session vdd]} {
                    error "line $number repeats the supply points"
                }
                dict set session vdd $words
            }
            vm {
                set width [lindex $words 0]
                set key [format %.4f $width]
                if {[dict exists $session vm $key]} {
                    error "line $number repeats width $width"
                }
                dict set session vm $key [lrange $words 1 end]
            }
            default {
                error "line $number has unknown name '$name'"
            }
        }
    }

    foreach name {temp vdd} {
        if {![dict exists $session $name]} {
            error "no $name line"
        }
    }
    set size [llength [dict get $session vdd]]
    dict for {key values} [dict get $session vm] {
        if {[llength $values] != $size} {
            error "width $key has [llength $values] points, the supply has $size"
        }
    }
    return $session
}

proc sizing::readSession {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {parseSession $text} session]} {
        error "$path: $session"
    }
    return $session
}

# grid checks

proc sizing::checkSession {session grid} {
    set supply [dict get $session vdd]
    if {[llength $supply] != [count [dict get $grid vdd]]} {
        error "[llength $supply] supply points, the grid has [count [dict get $grid vdd]]"
    }
    set index 0
    foreach value $supply {
        if {[onGrid $value [dict get $grid vdd]] != $index} {
            error "supply point $index is $value"
        }
        incr index
    }

    set seen {}
    foreach key [dict keys [dict get $session vm]] {
        set index [onGrid $key [dict get $grid width]]
        if {$index in $seen} {
            error "width $key appears twice"
        }
        lappend seen $index
    }
    set missing {}
    set widths [points [dict get $grid width]]
    for {set index 0} {$index < [llength $widths]} {incr index} {
        if {$index ni $seen} {
            lappend missing [format %.2f [lindex $widths $index]]
        }
    }
    if {[llength $missing] > 0} {
        error "widths missing at [dict get $session temp] C: $missing"
    }
}

proc sizing::checkGrid {sessions grid} {
    set seen {}
    foreach session $sessions {
        set temp [dict get $session temp]
        set index [onGrid $temp [dict get $grid temp]]
        if {$index in $seen} {
            error "temperature $temp appears twice"
        }
        lappend seen $index
        checkSession $session $grid
    }
    if {[llength $seen] != [count [dict get $grid temp]]} {
        error "[llength $seen] temperatures, the grid has [count [dict get $grid temp]]"
    }
}

# reduction

proc sizing::fom {values} {
    set size [llength $values]
    if {$size == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $size}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / $size)}]
    return [list $mean $sigma [expr {$mean + 3.0 * $sigma}]]
}

# one row {width mean sigma fom} per width, in width order
proc sizing::table {sessions} {
    set first [lindex $sessions 0]
    set rows {}
    foreach key [lsort -real [dict keys [dict get $first vm]]] {
        set bias {}
        foreach session $sessions {
            foreach vdd [dict get $session vdd] vm [dict get $session vm $key] {
                lappend bias [expr {abs($vm - $vdd / 2.0)}]
            }
        }
        lappend rows [list $key {*}[fom $bias]]
    }
    return $rows
}

# the first row of least figure of merit
proc sizing::least {rows} {
    if {[llength $rows] == 0} {
        error "no rows"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 3] < [lindex $best 3]} {
            set best $row
        }
    }
    return $best
}

# transfer curve

proc sizing::parseTransfer {text} {
    set curve [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(vin|vout)\s+(\S.*)$} $line -> name rest]
                || ![string is list $rest]} {
            error "unparsable line: $line"
        }
        if {[dict exists $curve $name]} {
            error "repeated $name line"
        }
        dict set curve $name [numbers $rest $line]
    }
    foreach name {vin vout} {
        if {![dict exists $curve $name]} {
            error "no $name line"
        }
    }
    if {[llength [dict get $curve vin]] != [llength [dict get $curve vout]]} {
        error "vin and vout differ in length"
    }
    set pairs {}
    foreach vin [dict get $curve vin] vout [dict get $curve vout] {
        lappend pairs [list $vin $vout]
    }
    return $pairs
}

# input voltage at which vout = vin, interpolated linearly between points
proc sizing::crossing {pairs} {
    if {[llength $pairs] < 2} {
        error "a transfer curve needs at least two points"
    }
    set found {}
    set previous {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "not a (vin, vout) point: $pair"
        }
        lassign [numbers $pair $pair] vin vout
        set difference [expr {$vout - $vin}]
        if {$previous ne ""} {
            lassign $previous lastVin lastDifference
            if {$vin <= $lastVin} {
                error "vin does not rise at $vin"
            }
            if {$lastDifference != 0 && $difference != 0
                    && ($lastDifference < 0) != ($difference < 0)} {
                lappend found [expr {$lastVin + $lastDifference
                    / ($lastDifference - $difference) * ($vin - $lastVin)}]
            }
        }
        if {$difference == 0} {
            lappend found $vin
        }
        set previous [list $vin $difference]
    }
    if {[llength $found] != 1} {
        error "the curve crosses vout = vin [llength $found] times"
    }
    return [lindex $found 0]
}

# the race study's summary: the clock edge, the drawn width and a summary
# for the drawn layout and each NAND width tried
proc sizing::parseRace {text} {
    set race [dict create rows {}]
    foreach line [split [string trim $text] \n] {
        if {![string is list $line] || [llength $line] != 2} {
            error "unparsable race line: $line"
        }
        lassign $line key value
        switch -- $key {
            edge - width {
                if {![string is double -strict $value]} {
                    error "unparsable race line: $line"
                }
                dict set race $key $value
            }
            default {
                if {![string is list $value] || [llength $value] % 2 != 0
                        || ![dict exists $value cases] || ![dict exists $value passed]
                        || ![dict exists $value worst]} {
                    error "unparsable race line: $line"
                }
                dict lappend race rows [list $key $value]
            }
        }
    }
    foreach key {edge width} {
        if {![dict exists $race $key]} {
            error "no $key in the race summary"
        }
    }
    if {[llength [dict get $race rows]] == 0 || [lindex [dict get $race rows] 0 0] ne "drawn"} {
        error "no drawn row in the race summary"
    }
    return $race
}
