namespace eval race {
    variable cell DFF_SP18_X1
    variable corners {tt ss ff sf fs}
    variable temps {-40 125}
    variable supplies {1.6 1.8 1.95}
    variable samples 30
    variable firstSeed 1
    variable band 0.1
    variable load 8e-15
}

# the CLK max_transition of the cell in ns, or the library's default while
# the cell has no Liberty yet
proc race::clockLimit {text cell} {
    set library [char::readLiberty $text [list $cell]]
    set found [char::children $library cell $cell]
    if {[llength $found] == 1} {
        set pin [char::child [lindex $found 0] pin CLK]
        if {[dict exists $pin attributes max_transition]} {
            return [dict get $pin attributes max_transition]
        }
    }
    if {![dict exists $library attributes default_max_transition]} {
        error "no max_transition for CLK of $cell"
    }
    return [dict get $library attributes default_max_transition]
}

# total width in um of each half of the NAND pull-down, the devices that
# touch n1, grouped by gate
proc race::nandGroups {text cell} {
    set groups [dict create]
    set index 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && "n1" in [string tolower [lrange $words 1 3]]} {
            if {![regexp {\mw=(\S+)} $line -> drawn]} {
                error "no width in: $line"
            }
            dict lappend groups [string tolower [lindex $words 2]] [list $index $drawn]
        }
        incr index
    }
    if {[lsort [dict keys $groups]] ne {clk l1}} {
        error "the NAND pull-down of $cell has gates [dict keys $groups], not CLK and L1"
    }
    return $groups
}

proc race::nandWidth {text cell} {
    set members [dict get [nandGroups $text $cell] clk]
    return [tcl::mathop::+ {*}[lmap member $members {lindex $member 1}]]
}

# the extracted netlist with the NAND pull-down, every device that touches
# n1, scaled to width um per half; ad and as scale with it
proc race::scaleNand {text cell width} {
    set lines [split $text \n]
    dict for {gate members} [nandGroups $text $cell] {
        set total [tcl::mathop::+ {*}[lmap member $members {lindex $member 1}]]
        set factor [expr {$width / $total}]
        foreach member $members {
            lassign $member index drawn
            set line [lindex $lines $index]
            foreach key {w ad as} {
                if {[regexp "\\m$key=(\\S+)" $line -> value]} {
                    regsub "\\m$key=\\S+" $line "$key=[format %.6g [expr {$value * $factor}]]" line
                }
            }
            lset lines $index $line
        }
    }
    return [join $lines \n]
}

# the rising-edge case: xrise stores 1, then D falls while CLK is low and
# CLK rises slowly; riseStart and riseEnd bound that edge
namespace eval race {
    variable riseStart 25.0
}

proc race::deckHead {title models corner netlistPath temp edge} {
    variable cell
    variable supplies
    variable load
    variable riseStart
    set riseEnd [expr {$riseStart + $edge / 0.6}]
    return [list "* $title" \
        ".lib \"$models\" $corner" ".include \"$netlistPath\"" ".temp $temp" \
        ".param vdd=[lindex $supplies 0]" "vsupply supply 0 {vdd}" \
        "vrisec risec 0 pwl(0 0 5n 0 5.02n {vdd} 15n {vdd} 15.02n 0 ${riseStart}n 0 ${riseEnd}n {vdd})" \
        "vrised rised 0 pwl(0 {vdd} 17n {vdd} 17.05n 0)" \
        "xrise risec rised riseq 0 0 supply supply $cell" \
        "crise riseq 0 $load"]
}

proc race::riseMeasures {edge} {
    variable riseStart
    set riseEnd [expr {$riseStart + $edge / 0.6}]
    return [list \
        "meas tran rise max v(riseq) from=[expr {$riseEnd + 3}]n to=45n" \
        "meas tran l1min min v(xrise.l1) from=[expr {$riseStart - 1}]n to=[expr {$riseEnd + 3}]n"]
}

# the race cases at one process corner and temperature, for every supply:
# the rising-edge case, and xhold1 and xhold0, which see D change while CLK
# is high and then a slow falling edge
proc race::gridDeck {netlistPath models corner temp edge} {
    variable cell
    variable supplies
    variable load
    set ramp [expr {$edge / 0.6}]
    set fallStart [expr {15.0 - $ramp / 2}]
    set lines [deckHead "race cases of $cell at $corner, $temp C, $edge ns clock edges" \
        $models $corner $netlistPath $temp $edge]
    lappend lines \
        "vholdc holdc 0 pwl(0 0 5n 0 5.02n {vdd} ${fallStart}n {vdd} [expr {$fallStart + $ramp}]n 0\
            35n 0 35.02n {vdd})" \
        "vhold1d hold1d 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)" \
        "xhold1 holdc hold1d hold1q 0 0 supply supply $cell" \
        "chold1 hold1q 0 $load" \
        "vhold0d hold0d 0 pwl(0 0 8n 0 8.05n {vdd})" \
        "xhold0 holdc hold0d hold0q 0 0 supply supply $cell" \
        "chold0 hold0q 0 $load" \
        "" ".control" "echo \"cell $cell\" > result.txt"
    set index 0
    foreach vdd $supplies {
        lappend lines "alterparam vdd = $vdd" reset "tran 10p 45n 0 10p" {*}[riseMeasures $edge] \
            "meas tran hold1 min v(hold1q) from=10n to=34.9n" \
            "meas tran hold0 max v(hold0q) from=10n to=34.9n"
        foreach name {rise l1min hold1 hold0} {
            lappend lines "echo \"$name:$index \$&$name\" >> result.txt"
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines "echo \"end $cell\" >> result.txt" quit .endc .end
    return "[join $lines \n]\n"
}

# the rising-edge case under local mismatch at sf and -40 C, with a fixed
# seed for each sample
proc race::mismatchDeck {netlistPath models edge} {
    variable cell
    variable supplies
    variable samples
    variable firstSeed
    set lines [deckHead "rising-edge race of $cell under mismatch at sf, -40 C, $edge ns clock edges" \
        $models sf_mm $netlistPath -40 $edge]
    lappend lines "" ".control" "echo \"cell $cell\" > result.txt"
    set index 0
    foreach vdd $supplies {
        lappend lines "alterparam vdd = $vdd"
        for {set sample 0} {$sample < $samples} {incr sample} {
            lappend lines "setseed [expr {$firstSeed + $sample}]" reset "tran 10p 45n 0 10p" \
                {*}[riseMeasures $edge]
            foreach name {rise l1min} {
                lappend lines "echo \"$name:$index:$sample \$&$name\" >> result.txt"
            }
            lappend lines "destroy all"
        }
        incr index
    }
    lappend lines "echo \"end $cell\" >> result.txt" quit .endc .end
    return "[join $lines \n]\n"
}

proc race::readGrid {text} {
    variable cell
    variable supplies
    set keys {}
    for {set index 0} {$index < [llength $supplies]} {incr index} {
        foreach name {rise l1min hold1 hold0} {
            lappend keys $name:$index
        }
    }
    return [char::parseNamed $text $cell $keys]
}

proc race::readMismatch {text} {
    variable cell
    variable supplies
    variable samples
    set keys {}
    for {set index 0} {$index < [llength $supplies]} {incr index} {
        for {set sample 0} {$sample < $samples} {incr sample} {
            lappend keys rise:$index:$sample l1min:$index:$sample
        }
    }
    return [char::parseNamed $text $cell $keys]
}

# one case: Q within 10 % of its rail over its window; the margin of the
# rising-edge race is how far L1 stays above mid-rail, that of a hold case
# how far Q stays inside its band
proc race::judge {kind vdd value} {
    variable band
    switch -- $kind {
        rise {
            return [expr {$value < $band * $vdd}]
        }
        hold1 {
            return [expr {$value > (1 - $band) * $vdd}]
        }
        hold0 {
            return [expr {$value < $band * $vdd}]
        }
    }
    error "unknown case $kind"
}

proc race::margin {kind vdd value} {
    variable band
    switch -- $kind {
        l1min {
            return [expr {$value - $vdd / 2}]
        }
        hold1 {
            return [expr {$value - (1 - $band) * $vdd}]
        }
        hold0 {
            return [expr {$band * $vdd - $value}]
        }
    }
    error "unknown margin $kind"
}

proc race::judgeGrid {values corner temp} {
    variable supplies
    set cases {}
    set index 0
    foreach vdd $supplies {
        set where [format "%s:%s:%.2f" $corner $temp $vdd]
        lappend cases [dict create name $where:rise kind rise \
            pass [judge rise $vdd [dict get $values rise:$index]] \
            margin [margin l1min $vdd [dict get $values l1min:$index]]]
        foreach kind {hold1 hold0} {
            set value [dict get $values $kind:$index]
            lappend cases [dict create name $where:$kind kind $kind \
                pass [judge $kind $vdd $value] margin [margin $kind $vdd $value]]
        }
        incr index
    }
    return $cases
}

proc race::judgeMismatch {values} {
    variable supplies
    variable samples
    set cases {}
    set index 0
    foreach vdd $supplies {
        for {set sample 0} {$sample < $samples} {incr sample} {
            lappend cases [dict create name [format "sf_mm:-40:%.2f:rise:%d" $vdd $sample] \
                kind mismatch pass [judge rise $vdd [dict get $values rise:$index:$sample]] \
                margin [margin l1min $vdd [dict get $values l1min:$index:$sample]]]
        }
        incr index
    }
    return $cases
}

# case count, pass count and the least margin of each kind with its case
proc race::summary {cases} {
    set passed 0
    set worst [dict create]
    foreach case $cases {
        incr passed [dict get $case pass]
        set kind [dict get $case kind]
        set margin [dict get $case margin]
        if {![dict exists $worst $kind] || $margin < [lindex [dict get $worst $kind] 0]} {
            dict set worst $kind [list $margin [dict get $case name]]
        }
    }
    return [dict create cases [llength $cases] passed $passed worst $worst]
}

# failing cases against the rows race:CASE of the pending list: a listed
# failure is a known miss, a listed case that passes or does not exist fails
proc race::misses {cases pendingText} {
    set known {}
    foreach line [split $pendingText \n] {
        if {[regexp {^race:(\S+)} $line -> name]} {
            lappend known $name
        }
    }
    set outcome [dict create]
    foreach case $cases {
        dict set outcome [dict get $case name] [dict get $case pass]
    }
    set misses {}
    set failures {}
    dict for {name pass} $outcome {
        if {$pass} {
            continue
        }
        if {$name in $known} {
            lappend misses $name
        } else {
            lappend failures "$name fails"
        }
    }
    foreach name $known {
        if {![dict exists $outcome $name]} {
            lappend failures "signoff/pending lists race:$name, which does not exist"
        } elseif {[dict get $outcome $name]} {
            lappend failures "signoff/pending lists race:$name, which passes"
        }
    }
    return [list $misses $failures]
}

# ngspice sessions in parallel, each in its own folder on one thread
proc race::runAll {folders jobs} {
    set ::env(OMP_NUM_THREADS) 1
    set script {cd "$1" || exit 1
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
exec ngspice -b deck.spice > ngspice.log 2>&1}
    set queue $folders
    set running [dict create]
    set failures {}
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[dict size $running] < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            set channel [open |[list sh -c $script sh $folder] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list race::finished $channel]
            dict set running $channel $folder
        }
        vwait race::done
        set channel $race::done
        set folder [dict get $running $channel]
        dict unset running $channel
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            lappend failures "$folder: ngspice failed, see [file join $folder ngspice.log]"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

proc race::finished {channel} {
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        set race::done $channel
    }
}
